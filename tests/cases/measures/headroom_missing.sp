Headroom: the mirror sink margin has no vdss
Vnone none 0 0
Rnone none 0 1k
.control
op
let tail = 0.75
let load_n = 0.20
let load_p = 0.21
let gate_n = 0.286
let gate_p = 0.290
let vdss_pair_n = 0.06
let vdss_pair_p = 0.05
let vdss_sink_n = 0.12
let sink_bias = 0.285
.include ../../../benches/measure/headroom.inc
print margin_mv load_margin_mv load_gate_mv
.endc
.end
