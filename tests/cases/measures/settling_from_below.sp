Settling: rises to 0.95 V, then to 1.0 V from 2.2 to 3.2 us, inside 1% from 3.0 us, twake 2 us
Vwave a 0 pwl(0 0 2.1u 0.95 2.2u 0.95 3.2u 1.0 8u 1.0)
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
