Headroom of the input pair and the first-stage sinks, 0 mV in
.include circuits/sense_afe.spice
.include benches/board.inc

Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo
Xdut vdd 0 vref sensep sensen lo out hi lo lo lo lo lo lo lo lo lo cmp rstn sense_afe

* The pair's gates sit at VREF/21 in normal mode. Pulling them to ground would lower the
* sources by as much with the drains fixed, so that drop is taken off the margin.
.control
op
let gate_n = v(xdut.inn)
let gate_p = v(xdut.inp)
let margin_n = v(xdut.xcore.xota.tail) - v(xdut.xcore.loadl) - @n.xdut.xcore.xota.xm1.nsg13_lv_pmos[vdss] - gate_n
let margin_p = v(xdut.xcore.xota.tail) - v(xdut.xcore.loadr) - @n.xdut.xcore.xota.xm2.nsg13_lv_pmos[vdss] - gate_p
let margin_mv = 500 * (margin_n + margin_p - abs(margin_n - margin_p))
let load_d = v(xdut.xcore.loadl) - @n.xdut.xcore.xota.xm3.nsg13_lv_nmos[vdss]
let load_m = v(xdut.xcore.loadr) - @n.xdut.xcore.xota.xm4.nsg13_lv_nmos[vdss]
let load_margin_mv = 500 * (load_d + load_m - abs(load_d - load_m))
let load_gate_mv = 1000 * v(xdut.xcore.xota.vbn)
print margin_mv load_margin_mv load_gate_mv
.endc
.end
