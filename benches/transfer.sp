Gain, slope of OUT from 2 mV to 18 mV at the shunt
.include circuits/sense_afe.spice
.include benches/board.inc

Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo
Xdut vdd 0 vref sensep sensen lo out hi lo lo lo lo lo lo lo lo lo cmp rstn sense_afe

.control
dc vshunt 0.002 0.018 0.016
let sense = v(sensep) - v(sensen)
let gain = (v(out)[1] - v(out)[0]) / (sense[1] - sense[0])
print gain
.endc
.end
