* Figures of the SAR logic checks
.csparam supply={vdd}
.csparam tstop={tstop}
.tran 50n {tstop}

.control
set num_threads=1
run
let half_vdd = supply/2
let t_end = tstop - 10n
meas tran done_at when v(done)=half_vdd rise=1
meas tran t5 find v(trim5) at=$&t_end
meas tran t4 find v(trim4) at=$&t_end
meas tran t3 find v(trim3) at=$&t_end
meas tran t2 find v(trim2) at=$&t_end
meas tran t1 find v(trim1) at=$&t_end
meas tran t0 find v(trim0) at=$&t_end
let final_code = 32*(t5 gt half_vdd) + 16*(t4 gt half_vdd) + 8*(t3 gt half_vdd) + 4*(t2 gt half_vdd) + 2*(t1 gt half_vdd) + (t0 gt half_vdd)
let done_us = done_at * 1e6
echo "code = $&final_code"
echo "done_us = $&done_us"
set wr_singlescale
set wr_vecnames
wrdata sar_check.data v(clk) v(rstn) v(pd) v(cmp) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(half) v(cal) v(open) v(cmpclk) v(done)
.endc
