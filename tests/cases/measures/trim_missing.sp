Trim: the offset at code 63 never arrives
Vnone none 0 0
Rnone none 0 1k
.control
op
set offset_0 = 8.5e-3
set offset_31 = 0.1e-3
set offset_32 = -0.17e-3
.include ../../../benches/measure/trim.inc
print span_mv lsb_mv dnl_lsb
.endc
.end
