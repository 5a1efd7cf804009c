* Saturation margins of the input pair and the sinks, smaller side of each, in mV
let margin_n = tail - load_n - vdss_pair_n - gate_n
let margin_p = tail - load_p - vdss_pair_p - gate_p
let margin_mv = 500 * (margin_n + margin_p - abs(margin_n - margin_p))
let load_d = load_n - vdss_sink_n
let load_m = load_p - vdss_sink_p
let load_margin_mv = 500 * (load_d + load_m - abs(load_d - load_m))
let load_gate_mv = 1000 * sink_bias
