Settling: overshoot to 1.05 V falling to 1.0 V from 3 to 4 us, inside 1% from 3.8 us, twake 2 us
Vwave a 0 pwl(0 0 2u 0 2.5u 1.05 3u 1.05 4u 1.0 8u 1.0)
Rload a 0 1k
.control
set num_threads=1
tran 5n 8u 0 5n
let twake = 2u
let wave = v(a)
.include ../../../benches/measure/settling.inc
print settle_us
.endc
.end
