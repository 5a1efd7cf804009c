Settling: the vector wave is never made
Vwave a 0 pwl(0 0 2u 0 2.5u 1.0 8u 1.0)
Rload a 0 1k
.control
set num_threads=1
tran 5n 8u 0 5n
let twake = 2u
.include ../../../benches/measure/settling.inc
print settle_us
.endc
.end
