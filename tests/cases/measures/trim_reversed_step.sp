Trim: the mid-scale step goes the wrong way by one LSB
Vnone none 0 0
Rnone none 0 1k
.control
op
set offset_0 = 8.5e-3
set offset_31 = -0.13492e-3
set offset_32 = 0.13492e-3
set offset_63 = -8.5e-3
.include ../../../benches/measure/trim.inc
print dnl_lsb
.endc
.end
