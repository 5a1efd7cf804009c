Whole front end calibrating itself from a 1 us supply ramp, with a 300 ns PD pulse in the integrate cycle of bit 5
.include circuits/sense_afe.spice
.include benches/logic.inc
.param tramp=1u vin_cal=0.01 tzero=25u tend=29u
.param pulse_delay=100n pulse_width=300n

* supply, reference, clock and power-down
Vsupply vdd 0 pwl(0 0 {tramp} {vdd})
Vreference vref_source 0 0.3
Rreference vref_source vref 10
Vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Xclock clk clock_source vdd 0 sg13g2_buf_1
Xpd pd pd_source vdd 0 sg13g2_buf_1

* shunt: 10 mV through calibration and the first reading, then 0 mV
Vshunt shunt_hi 0 pwl(0 {vin_cal} {tzero} {vin_cal} {tzero+10n} 0)
Rshunt_p shunt_hi sensep 1
Rshunt_n 0 sensen 1
Xadc out 0 cap_cmim w=36.5u l=36.5u

Xdut vdd 0 vref sensep sensen pd out trim5 trim4 trim3 trim2 trim1 trim0 half cal open cmpclk cmp rstn sense_afe
Xdone_load done_load done vdd 0 sg13g2_inv_1

* PD pulse
* The first rise of OPEN opens bit 5's integrate cycle, and the pulse is timed from it. The
* reset releases a clock cycle later at ss_cold than at tt, so a pulse at a fixed time would
* land in a different phase of the search at each corner.
Aone logic_one pulse_high
.model pulse_high d_pullup
Aarm logic_one d_open NULL NULL pulse_armed NULL pulse_arm
.model pulse_arm d_dff clk_delay={pulse_delay} rise_delay=1n fall_delay=1n
Aexpire pulse_armed pulse_expired_n pulse_expire
.model pulse_expire d_inverter rise_delay={pulse_width} fall_delay={pulse_width}
Apulse [pulse_armed pulse_expired_n] pulse_on pulse_gate
.model pulse_gate d_and rise_delay=1n fall_delay=1n
Apd_bridge [pulse_on] [pd_source] pd_bridge
.model pd_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

.tran 5n {tend}
.include benches/measure/calibrate.inc
.include benches/measure/pd_pulse.inc
.end
