* PD pulse, its width and its place in the integrate cycle that it cut
.meas tran pulse_start when v(pd)={0.5*vdd} rise=1
.meas tran pulse_end when v(pd)={0.5*vdd} fall=1
.meas tran integrate_start when v(open)={0.5*vdd} rise=1
.meas tran pulse_width_ns param='(pulse_end - pulse_start) * 1e9'
.meas tran pulse_into_integrate_ns param='(pulse_start - integrate_start) * 1e9'

* trial code when the pulse began
.meas tran cut5 find v(trim5) when v(pd)={0.5*vdd} rise=1
.meas tran cut4 find v(trim4) when v(pd)={0.5*vdd} rise=1
.meas tran cut3 find v(trim3) when v(pd)={0.5*vdd} rise=1
.meas tran cut2 find v(trim2) when v(pd)={0.5*vdd} rise=1
.meas tran cut1 find v(trim1) when v(pd)={0.5*vdd} rise=1
.meas tran cut0 find v(trim0) when v(pd)={0.5*vdd} rise=1
.meas tran code_cut param='floor((32 * cut5 + 16 * cut4 + 8 * cut3 + 4 * cut2 + 2 * cut1 + cut0) / vdd + 0.5)'

* First integrate cycle after the pulse. The pulse clears OPEN, so this is OPEN's second rise.
* A search that starts again tries 100000 there and has six bits to go until DONE, one that
* carries on has five.
.meas tran restart when v(open)={0.5*vdd} rise=2
.meas tran next5 find v(trim5) when v(open)={0.5*vdd} rise=2
.meas tran next4 find v(trim4) when v(open)={0.5*vdd} rise=2
.meas tran next3 find v(trim3) when v(open)={0.5*vdd} rise=2
.meas tran next2 find v(trim2) when v(open)={0.5*vdd} rise=2
.meas tran next1 find v(trim1) when v(open)={0.5*vdd} rise=2
.meas tran next0 find v(trim0) when v(open)={0.5*vdd} rise=2
.meas tran code_restart param='floor((32 * next5 + 16 * next4 + 8 * next3 + 4 * next2 + 2 * next1 + next0) / vdd + 0.5)'
.meas tran bits_after_pulse param='floor((done_s - restart + 1e-6) / 2e-6 + 0.5)'
.meas tran done_from_pulse_us param='(done_s - pulse_end) * 1e6'
