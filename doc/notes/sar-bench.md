# SAR testbench and reset test

The SAR logic is checked in Icarus in two ways. The testbench (rtl/tb/sar_bench.sv) closes the calibration loop through the real-number model of the front end, so that every trial code moves the model's residual and the model's comparator answers the logic. The reset test (rtl/tb/reset_test.sv) drives the logic alone, once as RTL and once as the gate netlist on the kit's Verilog cell models, and counts unknown outputs. Both run through `sh rtl/tb/run.sh sar` and `sh rtl/tb/run.sh reset`, which print the figures of the benches sar and reset (`failures = N`, `unknowns = N`) and exit non-zero when a file is missing or a compilation or simulation fails.

## Testbench around the model

The bench runs CLK at 1 MHz with rising edges at 0.5 us + k us, holds SENSEP and SENSEN at 0 V and VREF at 0.3 V, and takes the model's parameters from tests/cases/sar/nominal.params. That file holds the design values: ratios of 20 in normal mode and 19.6 in calibration, an OTA gain of 5000, bit weights of 0.27 mV times 2^i at the OTA input, -0.135 mV for the half cell (negative, because the half cell raises the residual where the bits lower it), 1 MHz closed-loop bandwidth, a wake-up delay of 0.3 us followed by a 0.25 us settling, and a swing of 0.05 to 1 V.

Each case starts with a power-up. RSTN is low and PD high for 1 us, then PD falls and RSTN rises 1 to 2 us later, at a phase that changes from case to case. In every fifth offset case RSTN rises first and PD falls later, as when PD is held through a slow supply ramp. The pre-trim offset of a case is given at code 32 with HALF low, as the pretrim bench measures it, so the model's offset_v at code 0 is that offset plus the weight of bit 5.

| Check | When | Condition |
|---|---|---|
| strobe | every CMPCLK rise | PD low, DONE low, inside a search |
| restart from the MSB | first strobe after each start | trial code 100000 |
| trial order | every strobe | the lowest 1 in TRIM is bit 5 - n at strobe n |
| bit decision | the next strobe, and DONE | the bit just tried equals CMP at the end of its integrate cycle |
| strobe sign | every strobe | OUT - VREF has the sign of the trial code's residual wherever that residual is above the comparator's resolution |
| DONE time | DONE rising | at the 14th rising CLK edge after the start, within 15 us of the start and, for a power-up, within 20 us of it |
| strobe count | DONE rising | six strobes since the start |
| outputs after DONE | DONE rising | CAL, HALF and OPEN low |
| final code | after DONE | within one code of the code whose residual with HALF low is nearest zero, searched over 0 to 63 |
| abort | 1 ns after PD rises in a search | CAL, OPEN and CMPCLK low |
| PD after DONE | during a PD pulse after DONE and 2 us after it | TRIM and DONE kept, CAL, HALF and OPEN low |

The comparator's resolution is taken as 1 mV at OUT, where the decision time is specified. At the strobe OUT has moved by about 1 + ratio_cal_n + 2 pi bandwidth_hz (1 + ratio_n) 0.5 us times the residual, which is 85 with the nominal parameters, so the sign is checked for residuals above about 12 uV at the OTA input. A PD pulse that starts exactly as CLK falls in an integrate cycle gives CMPCLK a zero-width pulse, because the abort clears integrate in the same instant. The bench does not count it as a strobe.

PD falling while CLK is high makes a clock edge through the clock stop and the kit's clock gate, which sets the first synchroniser stage, so DONE then comes at the 13th rising edge after PD falls. The bench accepts 13 edges in that case only (see Findings).

| Group | Cases | Content |
|---|---|---|
| Pre-trim offset | 49 | -12 to +12 mV at the OTA input in 0.5 mV steps |
| Near carries | 63 | 0.07 mV steps, 11 around each of codes 32, 16 and 48, and 5 around each of codes 8, 56, 24, 40 and the span's ends (codes 1 and 63) |
| Comparator offset | 20 | -4.5, -2, +2 and +4.5 mV at OUT, with pre-trim offsets of -6.1, -0.2, 0.1, 0.3 and 3.7 mV |
| Mid-scale DNL | 18 | bit 5 at 32.1 and 31.9 LSB (a DNL of about 0.1 LSB), offsets from -0.4 to +0.4 mV |
| Slow loop | 8 | 0.7 MHz bandwidth, 1 V/us slew, the loop closing 250 ns after the strobe, offsets of 3.5 to 12 mV either way |
| PD in the search | 78 | 2 ns to 6 us, after each edge of the search from the synchroniser's to bit 0's integrate cycle, 2 ns after the rising edge, mid-phase high, 3 ns before and after the falling edge, mid-phase low and 2 ns before the next rising edge |
| PD at the start | 3 | 2 ns, 300 ns and 6 us, 2 ns after the release |
| Short PD | 26 | 3 ns, mid-phase in both halves of every cycle |
| PD on clock edges | 4 | PD rising exactly on a rising or falling edge, for 500 ns or 1 us |
| Two PD pulses | 2 | 3 ns and 300 ns, repeated in the restarted search |

Every offset case also ends with a PD pulse after DONE, of 2 ns, 40 ns, 400 ns or 2.5 us in turn. Each failing check is printed as `FAIL case: check: detail (at time)`, and a failing case stays in the list. The runner splits the 271 cases into two halves, one vvp process each, and a run takes about one minute.

## Reset test

Four copies of sar_cal run side by side, each with its own RSTN, PD and CMP. Every register starts unknown, and so does every input until 1 ns. CLK then runs from 1 ns, RSTN stays low until 3.3 us, and a comparator stand-in gives CMP, which is unknown until the first strobe and then keeps a trial bit while the trial code is at or below the copy's target. PD pulses for 2 us after DONE in every copy.

| Copy | PD | Target |
|---|---|---|
| PD low | low throughout | 45 |
| PD high until after the reset | high until 5.2 us, 1.9 us after RSTN rises | 18 |
| PD falling during the reset | high until 1.8 us | 63 |
| PD low, CLK unknown at first | low, with CLK unknown until 0.4 us | 0 |

Every bit of TRIM, HALF, CAL, OPEN, CMPCLK and DONE is checked every 25 ns from 0.1 us to 26 us, and each X or Z bit counts as one unknown. The figure is the sum over the RTL run and the gate run. A copy whose search has not finished, or that ends on another code than its target, makes the run fail, since it has not shown the outputs after DONE. The gate run takes build/sar/sar_cal_gates.v from `make sar`, and the runner refuses a netlist older than rtl/sar_cal.sv or rtl/synth.tcl.

## Figures of the last runs

| Command | Figure | Wall time |
|---|---|---|
| `sh rtl/tb/run.sh sar` | failures = 0 | 59 s |
| `sh rtl/tb/run.sh reset` | unknowns = 0 (RTL 0, gates 0) | under 1 s |
| `signoff sim signoff/sense.toml sar` | sar_bench met, 0 | 56 s |
| `signoff sim signoff/sense.toml reset` | sar_reset met, 0 | 2 s |
| `sh rtl/tb/run.sh sar` on a copy with tests/faults/sar_no_pd_abort.patch applied | failures = 788 | 50 s |
| `SAR_PARAMS=tests/cases/sar/slow_wake.params sh rtl/tb/run.sh sar` | failures = 6 | 55 s |
| `SAR_PARAMS=tests/cases/sar/narrow_loop.params sh rtl/tb/run.sh sar` | failures = 74 | 57 s |
| `make model-record` | Model offset record | 72 s |

With the nominal parameters 269 of the 271 final codes are on the nearest code and 2 are one code above it. Under the planted fault 788 checks fail, among them the restart from the MSB, the abort and the final code. The narrow-loop run (0.3 MHz closed-loop bandwidth, so that the reset cycle no longer clears the last integration from OUT) gave 59 strobe-sign and 15 final-code misses, which shows that the sign check sees a reset-cycle error of the kind found in the design review (DR-2).

## Failures met

**The model's parameter file is not applied in Icarus.** The first runs went on with the model's defaults, and a test file showed ratio_p set to the last value in the file while offset_v and the weights kept their defaults. The model's loader picks the name with a case on a string, which Icarus 13 compiles so that every line matches the first item, and vvp printed `%cmp/u operand width mismatch` without failing. The loader now compares the names in an if chain and refuses an unknown one, and the benches call it (model.load). The runner also fails a run whose log holds any such error.

**Registers stay unknown with PD high from time zero.** The synchroniser's clear is an edge of start_n in RTL, and with PD high and RSTN low from time zero there is no edge, so integrate stayed unknown and CMPCLK went unknown when CLK fell. Both benches start every input unknown and give it its value at 1 ns, as the supply and the reset come up, so the clear sees an edge. The Verilator build needs --x-initial-edge for the same reason (SAR logic design notes).

**CMPCLK rose in power-down.** Two cases with PD rising exactly on the falling edge of an integrate cycle failed the strobe check, on the zero-width pulse described above. That pulse is not a strobe, and the check still fails any CMPCLK rise while PD has been high for longer.

## Findings

**HALF moved the model's residual the wrong way.** The model subtracts weight_half_v from the residual with HALF high, as a trim bit does, while the DAC steers the half cell into the opposite folding node (trim DAC netlist), so that HALF raises OUT. With a positive half weight the search in the model ended with a residual of 0.5 to 1.5 LSB with HALF low instead of -0.5 to +0.5 LSB, one code below the nearest code except where the code was clamped at the ends of the span. The final-code check allows one code and passed, but the calibrated offset was about one LSB too high (model record means of 291, 280 and 287 uV at tt, ss_cold and ff_hot). The model bench measures the half weight with the same sign convention as the bits and finds it negative, so the parameter files and the model's default now carry -0.135 mV.

**The MSB can be decided before the OTA has woken after PD.** When PD falls while CLK is high, the clock-stop edge sets the first synchroniser stage, so the bit 5 reset cycle starts 0.5 to 1 us after PD falls, its integrate cycle 1.5 to 2 us after it and its strobe 2 to 2.5 us after it. When PD falls while CLK is low, the reset cycle starts 1 to 1.5 us after PD falls and the strobe comes 2.5 to 3 us after it. The wake-up budget is 2.2 us, and the wakeup row measured 1.14 to 1.70 us to 1% in the sign-off run of commit 68e26e1 on a clean clone. With the nominal model (settled within about 1.5 us) nothing fails. With a model that wakes in about 2.4 us (slow_wake.params, 0.8 us delay and 0.35 us settling) three cases decided bit 5 wrong, two power-ups with PD falling after RSTN and one PD pulse, and ended 2 to 4 codes low. The same holds at power-up whenever PD is held through a slow ramp. rtl/sar_cal.sv is unchanged.

## Planted fault

tests/faults/sar_no_pd_abort.patch clears the synchroniser with RSTN alone, as if the abort on PD had been left out. PD then only stops the logic's clock, and the search carries on after PD with the bits it had. The [[fault]] entry in signoff/sense.toml expects the sar_bench row to fail on it, and on a patched copy of the project the bench gave 803 failed checks.
