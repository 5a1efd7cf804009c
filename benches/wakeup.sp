Wake-up from PD falling to OUT within 1% of its final value, 10 mV in
.include circuits/sense_afe.spice
.include benches/board.inc
.param vin=0.01 twake=2u

* PD falls at twake. Three parts run side by side at trim codes 0, 32 and 63, because a
* code at either end makes the DAC's own settling show on OUT.
Vpd pd_source 0 pwl(0 {vdd} {twake} {vdd} {twake+2n} 0)
Xpd pd pd_source vdd 0 sg13g2_buf_1
Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo
Xmid vdd 0 vref sensep sensen pd out hi lo lo lo lo lo lo lo lo lo cmp rstn sense_afe
Xlow vdd 0 vref sensep sensen pd out_low lo lo lo lo lo lo lo lo lo lo cmp_low rstn_low sense_afe
Xhigh vdd 0 vref sensep sensen pd out_high hi hi hi hi hi hi lo lo lo lo cmp_high rstn_high sense_afe
Xadc_low out_low 0 cap_cmim w=36.5u l=36.5u
Xadc_high out_high 0 cap_cmim w=36.5u l=36.5u
Xcmp_low cmp_low_load cmp_low vdd 0 sg13g2_inv_1
Xcmp_high cmp_high_load cmp_high vdd 0 sg13g2_inv_1
Xrstn_low rstn_low_load rstn_low vdd 0 sg13g2_inv_1
Xrstn_high rstn_high_load rstn_high vdd 0 sg13g2_inv_1

.control
tran 5n 14u
let twake = 2u

* last time that each output was outside 1% of its value at the end
let final = v(out)[length(time) - 1]
let outside = abs(v(out) - final) gt 0.01 * abs(final)
let wake_mid_us = (vecmax(outside * time) - twake) * 1e6
let final = v(out_low)[length(time) - 1]
let outside = abs(v(out_low) - final) gt 0.01 * abs(final)
let wake_low_us = (vecmax(outside * time) - twake) * 1e6
let final = v(out_high)[length(time) - 1]
let outside = abs(v(out_high) - final) gt 0.01 * abs(final)
let wake_high_us = (vecmax(outside * time) - twake) * 1e6

* slowest of the three
let wake_us = wake_mid_us
if wake_low_us gt wake_us
  let wake_us = wake_low_us
end
if wake_high_us gt wake_us
  let wake_us = wake_high_us
end
print wake_mid_us wake_low_us wake_high_us wake_us
.endc
.end
