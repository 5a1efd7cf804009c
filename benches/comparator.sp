Comparator offset by a bounded binary search, decision time at 1 mV beyond the offset, static current
* Each search step holds INP - INN for three clocks and reads CMP after the third. The
* decision runs, with the same mismatch draw, then alternate 1 mV below and above the offset.
.param vdiff=0 pattern=0 tclk=1u tedge=0.1n

Vsupply vdd 0 {vdd}
Vclock_supply vdd_clock 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Xclock clk clock_source vdd_clock 0 sg13g2_buf_1

* INP is the amplifier output with its 2 pF, INN is VREF through 10 ohm
Vcommon inp_dc 0 {0.3+vdiff}
Vpattern inp_source inp_dc pwl(0 {-1m*pattern} {1.3*tclk} {-1m*pattern} {1.3*tclk+1n} {1m*pattern}
+ {2.3*tclk} {1m*pattern} {2.3*tclk+1n} {-1m*pattern} {3.3*tclk} {-1m*pattern} {3.3*tclk+1n} {1m*pattern})
Rinp inp_source inp 1k
Xout_load inp 0 cap_cmim w=36.5u l=36.5u
Vreference inn_source 0 0.3
Rreference inn_source inn 10

Xdut vdd 0 clk inp inn cmp comparator
Xcmp_load cmp_load cmp vdd 0 sg13g2_inv_1
Xwire_clk clk 0 cparasitic c=5f

.tran 0.2n 3.4u

.control
* search between -8 mV and +8 mV, 14 steps to 1 uV
let low = -8m
let high = 8m
let step = 0
repeat 14
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  run
  let level = v(cmp)[length(time) - 1] - v(vdd)[length(time) - 1] / 2
  if level gt 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = (low + high) / 2 * 1e3
print offset_mv

* decision: low, high, low, high around the offset
let offset_v = (low + high) / 2
alterparam vdiff = $&offset_v
alterparam pattern = 1
reset
run
let half = v(vdd) / 2
let clk_above = v(clk) - half
let cmp_above = v(cmp) - half
meas tran clock2 when clk_above=0 rise=2
meas tran clock3 when clk_above=0 rise=3
meas tran cmp_up when cmp_above=0 rise=1 td=$&clock2
meas tran cmp_down when cmp_above=0 fall=1 td=$&clock3
let rise_ns = (cmp_up - clock2) * 1e9
let fall_ns = (cmp_down - clock3) * 1e9
let decision_ns = rise_ns
if fall_ns gt rise_ns
  let decision_ns = fall_ns
end
print rise_ns fall_ns decision_ns

* comparator supply, averaged late in the evaluate and the precharge half of the third clock
meas tran i_evaluate avg i(vsupply) from=2.8u to=2.95u
meas tran i_precharge avg i(vsupply) from=3.2u to=3.35u
let static_ua = abs(i_evaluate) * 1e6
if abs(i_precharge) gt abs(i_evaluate)
  let static_ua = abs(i_precharge) * 1e6
end
print static_ua
.endc
.end
