* Stimulus and comparator stand-in for the SAR logic checks

.param vdd=1.2 target=45 pd_on=100u pd_off=101u tstop=15.5u

Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Vrstn rstn_src 0 PWL(0 0 1.3u 0 1.305u {vdd})
Vpd pd_src 0 PWL(0 0 {pd_on} 0 {pd_on+5n} {vdd} {pd_off} {vdd} {pd_off+5n} 0)
Rclk clk_src clk 1k
Rrstn rstn_src rstn 1k
Rpd pd_src pd 1k
Cclk clk 0 20f
Crstn rstn 0 20f
Cpd pd 0 20f

* Comparator stand-in
* CMP keeps a trial bit while the trial code is at or below the target, so a correct
* search ends on the target code exactly.
* It ramps over a tenth of the supply rather than stepping, so that the solver sees no
* discontinuity from it.
Bcode trial_code 0 V = 32*bit(v(trim5)) + 16*bit(v(trim4)) + 8*bit(v(trim3))
+ + 4*bit(v(trim2)) + 2*bit(v(trim1)) + bit(v(trim0))
Bcmp cmp_src 0 V = {vdd} * max(0, min(1, 2*({target} + 0.5 - v(trial_code))))
.func bit(x) {max(0, min(1, (x - 0.45*vdd)/(0.1*vdd)))}
Rcmp cmp_src cmp 1k
Ccmp cmp 0 20f

* Output loads
Ctrim5 trim5 0 10f
Ctrim4 trim4 0 10f
Ctrim3 trim3 0 10f
Ctrim2 trim2 0 10f
Ctrim1 trim1 0 10f
Ctrim0 trim0 0 10f
Chalf half 0 10f
Ccal cal 0 10f
Copen open 0 10f
Ccmpclk cmpclk 0 10f
Cdone done 0 10f
