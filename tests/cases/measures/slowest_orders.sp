Slowest of three in every order of 1.1, 2.2 and 3.3
Vnone none 0 0
Rnone none 0 1k
.control
op
let first = 1.1
let second = 2.2
let third = 3.3
.include ../../../benches/measure/slowest.inc
let slowest_0 = slowest
let first = 1.1
let second = 3.3
let third = 2.2
.include ../../../benches/measure/slowest.inc
let slowest_1 = slowest
let first = 2.2
let second = 1.1
let third = 3.3
.include ../../../benches/measure/slowest.inc
let slowest_2 = slowest
let first = 2.2
let second = 3.3
let third = 1.1
.include ../../../benches/measure/slowest.inc
let slowest_3 = slowest
let first = 3.3
let second = 1.1
let third = 2.2
.include ../../../benches/measure/slowest.inc
let slowest_4 = slowest
let first = 3.3
let second = 2.2
let third = 1.1
.include ../../../benches/measure/slowest.inc
let slowest_5 = slowest
print slowest_0 slowest_1 slowest_2 slowest_3 slowest_4 slowest_5
.endc
.end
