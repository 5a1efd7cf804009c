Slowest of three with the third never set
Vnone none 0 0
Rnone none 0 1k
.control
op
let first = 1
let second = 2
.include ../../../benches/measure/slowest.inc
print slowest
.endc
.end
