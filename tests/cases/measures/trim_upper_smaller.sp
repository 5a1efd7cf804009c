Trim: offsets 8.5, 0.1, -0.22381 and -8.5 mV, the half from mid-scale to code 63 is the smaller
Vnone none 0 0
Rnone none 0 1k
.control
op
set offset_0 = 8.5e-3
set offset_31 = 0.1e-3
set offset_32 = -0.22381e-3
set offset_63 = -8.5e-3
.include ../../../benches/measure/trim.inc
print span_mv lsb_mv dnl_lsb
.endc
.end
