Settling: a negative final value, -0.6 V to -0.5 V from 2 to 4 us, inside 1% from 3.9 us, twake 1 us
Vwave a 0 pwl(0 0 1u 0 1.5u -0.6 2u -0.6 4u -0.5 8u -0.5)
Rload a 0 1k
.control
set num_threads=1
tran 5n 8u 0 5n
let twake = 1u
let wave = v(a)
.include ../../../benches/measure/settling.inc
print settle_us
.endc
.end
