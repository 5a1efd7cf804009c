Input-referred noise from 100 Hz to 1 MHz, from .noise
.include circuits/sense_afe.spice
.include benches/board.inc
.param vin=0.01

Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo
Xdut vdd 0 vref sensep sensen lo out hi lo lo lo lo lo lo lo lo lo cmp rstn sense_afe

* KLU gives wrong .noise results here, so the sparse solver is used.
.options sparse
.control
alter vshunt ac = 1
noise v(out) vshunt dec 20 100 1meg
setplot noise2
let in_uvrms = inoise_total * 1e6
let out_uvrms = onoise_total * 1e6
print in_uvrms out_uvrms
.endc
.end
