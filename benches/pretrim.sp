Pre-trim offset, trim code at mid-scale
.include circuits/sense_afe.spice
.include benches/board.inc

Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo
Xdut vdd 0 vref sensep sensen lo out hi lo lo lo lo lo lo lo lo lo cmp rstn sense_afe

.control
op
let offset_uv = abs(v(out) - v(vref)) / 20 * 1e6
print offset_uv
.endc
.end
