Trim: offsets 8.4, 0.2, -0.1 and -8.6 mV, the half from code 0 to mid-scale is the smaller
Vnone none 0 0
Rnone none 0 1k
.control
op
set offset_0 = 8.4e-3
set offset_31 = 0.2e-3
set offset_32 = -0.1e-3
set offset_63 = -8.6e-3
.include ../../../benches/measure/trim.inc
print span_mv lsb_mv dnl_lsb
.endc
.end
