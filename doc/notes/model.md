# Real-number model and its comparison bench

The real-number model (model/sense_model.sv) treats the OTA as a gain A with an input
residual Vres, which is the offset at code 0 less one weight for each set trim bit and for
HALF. The four-resistor network is written as two ratios, so in normal mode
OUT = VREF + A (V+ - V- + Vres) with V+ = (alpha Vp + VREF) / (1 + alpha) and
V- = (beta Vn + OUT) / (1 + beta). A single pole, a slew limit and a wake-up made of a
delay and a first-order settling give it time. Its parameters come from a file of
"name = value" lines (+model_params=FILE), and an unknown name stops the run.

The model bench (model/dc_bench.py with the deck model/dc_bench.sp) measures every parameter
from the transistors and then compares the model's DC transfer with theirs. It is the
command bench `model` in the sign-off configuration, and its figure model.dc_error_mv is held
to at most 1 mV by the row model_dc, at three mismatch samples at tt, ss_cold and ff_hot.

## One session, one sample

The kit draws each device's mismatch in the order the devices are expanded, so a seed gives
the same sample only in the same netlist. The bench therefore has one sense_afe instance on
the usual board (supply, VREF through 10 ohm, the shunt through 1 ohm each side, 2 pF on OUT,
kit inverters on CMP and RSTN), with every code bit, HALF, CAL, OPEN, CMPCLK and PD driven
from a source through a kit buffer. One ngspice session then changes only source levels
with `alter` and runs op, dc, ac and tran. The core is the extracted one, the other blocks are
schematics with their wire loads.

As a guard, the offset at code 0 in calibration is measured first and again as the last
step. dc_bench.py prints both (offset_first_uv, offset_again_uv) and fails when they differ
by more than 2 uV. In every run so far they agreed to the last printed digit.

## How each parameter is measured

The residual at the OTA input of any closed-loop point is
Vres = (OUT - VREF) / A - (V+ - V-), with V+ and V- read at the OTA's own inputs (inp and
inn of sense_afe, behind S_D and S_FB).

| Parameter | Configuration | How |
|---|---|---|
| gain_ota | normal mode, code 33, 0 mV and 20 mV | slope of OUT against V+ - V- between the two points |
| ratio_p, ratio_n | the same two points | incremental ratios from the changes of V+, V-, OUT and the sense pins, sense switches included |
| tap_offset_v | the same 0 mV point | what is left of V+ - V- after the two ratios, the network's own offset at the OTA input |
| bandwidth_hz | ac at code 33, 0 mV | first -3 dB point of OUT against SENSEP - SENSEN |
| offset_v | calibration (CAL high, OPEN low), code 0 | Vres |
| weight0_v to weight5_v | calibration, each bit alone | offset_v - Vres |
| weight_half_v | calibration, HALF alone | offset_v - Vres |
| ratio_cal_p, ratio_cal_n | calibration, code 32 | from the tap voltages, ground ends through S_G |
| swing_high_v, swing_low_v | calibration, OPEN high, CMPCLK low, codes 0 and 63 | OUT at either rail |
| wake_delay_s, wake_tau_s, slew_v_per_s | transient, PD falling through its buffer, normal mode, code 32, 10 mV | delay plus first order fitted from the 50% time and the last time outside 1% of the step, tau = (t99 - t50) / ln 50, and the largest dOUT/dt |

The compared transfer is normal mode with HALF low, at 0, 5, 10, 15 and 20 mV on the shunt,
at codes 31 and 32. Code 32 is the mid-scale carry, so between the two codes every weight is
used. The model gets the sense pins and VREF that the transistors saw at each point, and the
DC testbench (model/dc_tb.sv) holds each point for 20 us in Icarus. The small-signal gain at
code 33 is printed as gain_ac for the record and is not used. pd_tau_s, open_delay_s,
cmp_offset_v and cmp_delay_s keep the model's defaults, since no DC point depends on them.

Each operating point is found by source stepping alone (`option gminsteps=0`), which takes
about a third of the iterations of ngspice's default. Every closed-loop point is checked
(OTA inputs within 30 mV, OUT off the rails) and found again with gmin stepping if it fails.
The deck prints a "retry" line for each, and the bench counts them in the figure retries.

## Results

Run with `signoff sim signoff/sense.toml model --corner CORNER -j 2` for tt, ss_cold and
ff_hot, on commit 4f15947. Errors are in mV at OUT, and the CPU time is that of ngspice,
Icarus and the script for one run.

| Corner | Sample | dc_error_mv | gain_ota | offset_uv | lsb_uv | tap_offset_uv | bandwidth_khz | wake_us | retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.297 | 6405 | 8440 | 271.1 | -0.64 | 2160 | 1.132 | 0 | 40.9 |
| tt | 2 | 0.189 | 6413 | 6604 | 269.2 | -0.52 | 2144 | 1.134 | 0 | 33.5 |
| tt | 3 | 0.306 | 6519 | 8827 | 265.6 | -0.48 | 2178 | 1.129 | 0 | 34.0 |
| ss_cold | 1 | 0.501 | 6683 | 8430 | 271.4 | 2.24 | 1483 | 1.366 | 0 | 49.9 |
| ss_cold | 2 | 0.324 | 6455 | 6607 | 269.3 | 2.26 | 1469 | 1.394 | 0 | 47.3 |
| ss_cold | 3 | 0.515 | 6751 | 8791 | 265.3 | 2.28 | 1498 | 1.365 | 0 | 43.2 |
| ff_hot | 1 | 0.101 | 4097 | 8557 | 276.3 | -11.97 | 3623 | 0.764 | 0 | 30.6 |
| ff_hot | 2 | 0.090 | 4381 | 6807 | 275.2 | -9.72 | 3591 | 0.765 | 2 | 69.6 |
| ff_hot | 3 | 0.099 | 4396 | 8953 | 271.4 | -11.33 | 3640 | 0.758 | 0 | 34.7 |

The row holds at every corner and sample, with 0.515 mV at ss_cold sample 3 the largest.
At tt and ss_cold the largest error is at code 31, where it is nearly the same at all five
inputs (-0.30 mV at tt sample 3, -0.51 mV at ss_cold sample 3). At code 32 the error stays
within 0.04 mV at tt and ss_cold and 0.09 mV at ff_hot. The run at ff_hot sample 2 took
70 s because two of its operating points went through ngspice's transient fallback before
the retry. The others took 31 to 50 s.

## Problems met on the way

**The parameter file loaded into the wrong parameters.** The model first matched each name
in a `case` on a string. Icarus 13 compiles such a case without an error but matches wrongly
(a line "bogus = 1" set the first parameter in a small test), so an unknown name did not stop
the run either. The loader now compares the names in an if chain. The test with an unknown
name stops the model.

**An operating point away from the circuit's own.** At ff_hot sample 2 source stepping
failed at HALF low, code 2 in calibration, and ngspice's transient fallback ended with OUT at
21 uV and V+ at 0.276 V, a state that the closed loop does not have. The weight of bit 1 came
out as 283 mV and the error as 662 mV. Each closed-loop point is now checked and found again
with gmin stepping when it is off (see above).

**The OTA's gain changes with OUT and with the code.** With the small-signal gain from ac at
code 0 (5757 at tt sample 3), the residual drifted by up to 8 uV at tt and 26 uV at ff_hot
across the compared inputs. A sweep at constant input common mode showed that the drift
follows OUT: the incremental gain at code 32 rose from about 5900 near 0.35 V to 6800 near
0.65 V at tt, and a 19 mV common-mode step moved the residual by only 0.4 uV. The gain also
depends on the code, since the DAC's current moves the first stage's operating point (5757
at code 0 against about 6400 near mid-scale at the same OUT). The model's gain is therefore
the large-signal slope at code 33, next to the compared codes, over the same range of OUT.
With it the largest error fell from 0.49 to 0.32 mV at tt and from at least 0.63 mV to 0.19 mV
at ff_hot (earlier versions of this bench, `signoff sim` at each corner).

**A leakage current into TAPN at ff_hot.** With the ratios from one operating point at
code 0, V- missed the network's equation by +5.8 uV to -2.4 uV across the compared points at
ff_hot. The currents in R1 and in the first unit of R2 (from the voltages across them, in a
scratch copy of the bench at ff_hot sample 1) differ by about 2 nA that does not follow
OUT, so a current of that size enters TAPN from the switch side at 100 C. A ratio taken from
one point's voltages folds that current into beta, which is then wrong everywhere else. The
ratios are now incremental, between 0 mV and 20 mV at code 33, and the model has one new
parameter, tap_offset_v, the offset that the current leaves at the OTA input in normal mode
(-10 to -12 uV at ff_hot, within 2.3 uV elsewhere). With the ratios from code 0, V+ also
missed its equation by 1.7 uV at code 32, where only the code differed, so the OTA inputs
draw a little current that follows V+ - V- (8.8 mV at code 0). At code 33 V+ - V- is small.
The largest error at ff_hot fell from 0.19 to 0.10 mV.

**The mid-scale carry.** The residual at code 31 is larger than the single-bit weights
predict, by 12.8 uV at tt sample 3 and 7.2 uV at tt sample 2 (scratch runs of every code of
interest in calibration). This is the remaining error at code 31 in the table, 21 times that
at OUT. The excess grows with the number of set bits (0.8 uV at code 33, 6.1 uV at code 24,
19.8 uV at code 63 at tt sample 3), and it is larger for samples with a larger offset at
code 0. A cubic of the summed DAC current, as from the input pair's large-signal
characteristic, was tried with its coefficient solved from the residual at code 63. It
brought tt sample 3 down to 0.08 mV but tt sample 2 up from 0.19 to 0.48 mV, where the
coefficient came out negative. Residuals with many bits set sit at OUT near 0.1 V in
calibration, where the output stage loses gain, and fits with codes that keep OUT in range
gave coefficients that changed sign from one pair of codes to the next. The excess is
therefore not a function of the summed current alone, and the cubic was taken out again.
The model stays linear in the bits, with the single-bit weights measured from code 0.

**HALF moves the residual the other way.** The DAC steers a set bit into OUTR, which lowers
OUT, and HALF into OUTL, which raises it. The measured weight_half_v is therefore negative
(-135 to -140 uV), and the model's default for it is now negative too.

## Model bench lost two samples on the second core

The first CI run of the second core (clean clone of 6a06e73) left model_dc unmeasured on two of
nine runs. At tt sample 3 the open-loop point at code 0 came out with OUT at ground and both
inputs at 0.2995 V, the wrong state with S_G off that the closed-loop points were already
checked for. The open-loop check asked only for equal inputs and OUT at either rail, so it let
the point pass and the bench then refused the two rails. At ff_hot sample 2 the closed-loop
points at codes 0 and 1 failed outright under source stepping, and later the transient's own
operating point left every node at NaN, so ngspice exited 1. By hand, the same points converged
when they ran first in a session, and in the full session the failing code moved with what ran
before it.

Each calibration and open-loop point, the wake-up transient and the last calibration now start
from a reset, which keeps the sample (the guard's two offsets still agree) and drops the
sources' values and options, so each sets its own again. The open-loop check also needs the +
tap near ground and OUT on the rail that its code sets. All nine runs then give figures, with
dc_error_mv from 0.100 to 0.690 mV (`signoff sim signoff/sense.toml model --corner
tt,ss_cold,ff_hot`, extracted core), and the run at ff_hot sample 2 takes 43 s by hand instead of
2.7 min, since no point falls back to the transient. ff_hot sample 3 still finds ten points in a
wrong state first and solves them again with gmin stepping, which the bench counts in retries.

## Points lost after the first stage's resizing

With the first stage's wider cascodes and driver (OTA design notes), two CI runs left model_dc
unmeasured on one of nine runs each. On the first (clean clone of c090e8e) the two compared
sweeps ran one after the other without a reset, and the sweep at code 32 lost its first
operating point at ff_hot sample 2: source stepping failed, and the transient fallback stopped
with "timestep too small". Each sweep now starts from a reset, as the calibration points do.
On the second (clean clone of 26cb0de) the open-loop point at code 63 failed the same way at tt
sample 2, and also when it ran first in a session, so it is no history effect. With spice3 gmin
stepping ahead of source stepping (gminsteps=10), gmin stepping itself failed but left a state
from which source stepping found the point, so both open-loop points now take both. All nine
runs then give figures, with dc_error_mv from 0.092 to 0.815 mV (`signoff sim
signoff/sense.toml model`, extracted core). The parameters that `make model-params` writes move
only in the swing figures, by less than 2 uV.
