Supply rejection at 100 kHz, against the signal gain at the same frequency
.include circuits/sense_afe.spice
.include benches/board.inc
.param vin=0.01

Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo
Xdut vdd 0 vref sensep sensen lo out hi lo lo lo lo lo lo lo lo lo cmp rstn sense_afe

.control
op
alter vsupply ac = 1
ac lin 1 100k 100k
let supply_gain = abs(v(out))
set supply_gain = $&supply_gain
alter vsupply ac = 0
alter vshunt ac = 1
ac lin 1 100k 100k
let signal_gain = abs(v(out) / (v(sensep) - v(sensen)))
let psrr_db = 20 * log10(signal_gain / $supply_gain)
print psrr_db
.endc
.end
