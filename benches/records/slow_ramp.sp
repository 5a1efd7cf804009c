Whole front end calibrating itself after a 100 us supply ramp, PD held high until VDD reaches 1.08 V
.include circuits/sense_afe.spice
.include benches/logic.inc
.param tramp=100u vdd_valid=1.08 vin_cal=0.01
.param tpd={tramp*vdd_valid/vdd} tzero={tpd+21u} tend={tpd+25u}

* supply, reference and clock
Vsupply vdd 0 pwl(0 0 {tramp} {vdd})
Vreference vref_source 0 0.3
Rreference vref_source vref 10
Vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Xclock clk clock_source vdd 0 sg13g2_buf_1

* PD rides the ramp until VDD reaches 1.08 V, the low end of its range, and then falls. The
* ramp is linear, so a straight line to vdd_valid at tpd follows it exactly.
Vpd pd_source 0 pwl(0 0 {tpd} {vdd_valid} {tpd+2n} 0)
Xpd pd pd_source vdd 0 sg13g2_buf_1

* shunt: 10 mV through calibration and the first reading, then 0 mV
Vshunt shunt_hi 0 pwl(0 {vin_cal} {tzero} {vin_cal} {tzero+10n} 0)
Rshunt_p shunt_hi sensep 1
Rshunt_n 0 sensen 1
Xadc out 0 cap_cmim w=36.5u l=36.5u

Xdut vdd 0 vref sensep sensen pd out trim5 trim4 trim3 trim2 trim1 trim0 half cal open cmpclk cmp rstn sense_afe
Xdone_load done_load done vdd 0 sg13g2_inv_1

.tran 5n {tend}
.include benches/measure/calibrate.inc
.include benches/measure/slow_ramp.inc
.end
