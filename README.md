# ostinato-sense

ostinato-sense is a low-side current-sense front end for IHP SG13G2 (sg13_lv devices). It
amplifies the drop across an on-die metal shunt by 20 V/V, so that OUT = 20 (SENSEP - SENSEN)
+ VREF into a 2 pF ADC sampling load, and it trims its own input offset at power-up with a
6-bit current DAC found by a SAR search. The trim code is held in logic that stays powered,
and the amplifier runs in short bursts between power-down intervals.

```
            S_P        R3 (CF across R4)      R4
 SENSEP ---/ ---+----/\/\/---+ tapp -----/\/\/---- VREF
               S_G           +--- S_D ---- INP
            S_N        R1                        OTA ---+------ OUT (2 pF)
 SENSEN ---/ ---+----/\/\/---+ tapn --- S_FB -- INN     |
               S_G           +-------/\/\/-------------+
                                      R2 (CF across R2)

 bias (constant gm) -> OTA, refloop (VREF/R_U on PDAC) -> trim DAC -> OTA first stage
 comparator (OUT against VREF) -> CMP -> sar_cal -> TRIM[5:0] HALF CAL OPEN CMPCLK DONE
 por -> RSTN
```

## Blocks

| Block | File | What it is |
|---|---|---|
| Bias | circuits/bias.spice | Beta multiplier with start-up, PMOS core like the input pair, cascoded PBIAS diode and its cascode gate line PCAS |
| DAC reference | circuits/refloop.spice | VREF held across R_U by a small OTA that drives PDAC, the DAC units' gate line, with its slew boost |
| Power-on reset | circuits/por.spice | Clears the logic, no static current |
| OTA | circuits/ota.spice | Two-stage Miller OTA, PMOS pair into a folded-cascode first stage, cascoded tail, PMOS output driver |
| Trim DAC | circuits/trimdac.spice | 6 binary-weighted bits of PMOS units steered between the folding nodes, plus a half-LSB cell |
| Core | circuits/core.spice | OTA and DAC, the drawn block |
| Core layout | layout/core.py | KLayout script that draws the core from the kit's PCells into build/gds/core.gds, with a common-centroid input pair and DAC array (picture: doc/core_layout.png) |
| Comparator | circuits/comparator.spice | PMOS-input StrongARM with an SR latch |
| Calibration switches | circuits/calswitch.spice | S_P, S_N, S_G, S_FB, S_SH, S_D and the 150 ns end of the open-loop phase |
| Network | circuits/resnet.spice | rhigh units, 20 a long arm, 0.3 pF MIM across R2 and R4 (written by circuits/resnet.py) |
| Analog top | circuits/sense_afe.spice | The blocks wired together |
| SAR logic | rtl/sar_cal.sv | The calibration search, 10 flip-flops and the kit clock gate |
| Model | model/sense_model.sv | Real-number SystemVerilog model, whose parameters model/dc_bench.py measures on the transistors and whose DC transfer it compares with theirs (see the model design notes) |
| Logic verification | rtl/tb/ | Self-checking SAR testbench around the model, and the reset test on the RTL and the gate netlist, both in Icarus |
| Logic flow | flow/ | The stock OpenROAD flow on sar_cal, with its constraints and hooks |

Every transistor is sized by its inversion level. sizing/ sweeps the kit's devices at the
three corners, extracts the EKV slope factor and current factor, and writes W into the marked
device lines from the tables in sizing/tables (see the document Sizing by inversion factor).

## Results

The datasheet (Current-sense front end) gives every row at every corner with its source, the
block interfaces and the main curves. The short version below comes from the whole sign-off run
that `.ci/run` made on a clean clone of commit f313280 with an empty HOME (28.4 minutes for all
of CI on 8 cores, 174 CPU-minutes). "Extracted core" means the amplifier core extracted from
its layout (capacitance only) with the other blocks as schematics, and ranges are over the
mismatch samples of each corner.

| Row | Limit | tt | ss_cold | ff_hot | Source | Met |
|---|---|---|---|---|---|---|
| Calibrated input offset, whole circuit with the SAR logic | at most 250 uV | 6.7 to 150.4 | 29.9 to 112.1 | 0.4 to 94.5 | extracted core | yes |
| DONE after the start of a 1 us supply ramp | at most 20 us | 14.5 | 15.5 | 14.5 | extracted core | yes |
| Gain, 10 samples | 19.7 to 20.3 | 19.92 to 19.97 | 19.92 to 19.97 | 19.88 to 19.94 | extracted core | yes |
| Gain at 1.08 and 1.32 V, nominal and 10 samples (own rows) | 19.7 to 20.3 | | | 19.84 to 19.94 | extracted core | yes |
| Wake-up to 1% of final | at most 3 us | 1.17 | 1.91 | 1.13 | extracted core | yes |
| Loop phase margin, 2 pF on OUT (double injection) | at least 55 deg | 68.4 | 72.8 | 62.7 | extracted core | yes |
| Loop gain margin (own row) | at least 10 dB | 18.0 | 17.7 | 18.7 | extracted core | yes |
| Loop 0 dB crossings up to 1 GHz (own row) | at most 1 | 1 | 1 | 1 | extracted core | yes |
| Tail current from 1.08 to 1.32 V (own row) | at most 1% | 0.71 | 0.74 | 0.92 | extracted core | yes |
| Active supply current | at most 360 uA | 194.6 | | | extracted core | yes |
| Power-down current, VDD and VREF, logic included | at most 2 uA | | | 1.61 | extracted core | yes |
| Model against transistors, DC transfer, 3 samples | at most 1 mV | 0.26 to 0.51 | 0.41 to 0.82 | 0.09 to 0.16 | model against the extracted core | yes |
| SAR testbench around the model, failed checks | 0 | 0 | | | model with the RTL | yes |
| Reset test, unknown outputs | 0 | 0 | | | RTL and gate netlist | yes |
| Routed logic, setup and hold slack, slow and fast with 5% derate | at least 0 ns | 399.3 and 0.139 | | | routed gate netlist | yes |
| Routed logic, routing and DRC violations | 0 | 0 | | | routed gate netlist | yes |
| Input-referred noise (stretch) | at most 30 uV | 25.9 | | | extracted core | yes |
| PSRR at 100 kHz (stretch) | at least 40 dB | 50.4 | 47.1 | 55.0 | extracted core | yes |
| Mid-scale DNL with mismatch (own row) | at most 0.1 LSB | 0.028 to 0.101 | 0.043 to 0.118 | 0.008 to 0.082 | extracted core | no, pending |

The four planted faults (the bias start-up device left open, the feedback arm one unit short,
one DAC unit drawn on the wrong bit line, and PD left out of the logic's abort) were each
caught in the same run. The run of signoff/core.toml ends SIGNOFF PASS. The run of
signoff/sense.toml ends SIGNOFF OPEN, because the mid-scale DNL row is missed and stands in
signoff/pending. The DAC has not changed, but the resized first stage changed the extracted
core's device order and with it the mismatch draws. The DAC's unit sigma is about 0.8%, twice
its budget, so the DNL's 3 sigma is near 0.18 LSB at ss_cold and the six-sample row had been
met by its earlier draws (trim DAC design notes). The drawn core is 166.9 um by 109.9 um, with
no DRC violation and an LVS match.

Records outside CI are written up in their own documents: the crossings of the ranges, the
calibrated offset over 30 transistor samples a corner and over 100 model draws a corner, the
whole circuit after a 100 us ramp and after a PD pulse, the offset with the trim code held from
one end of the temperature range to the other, and the trim step over VREF. Every row holds at
the eight crossings, on the nominal sample and on the first two mismatch samples where a row
takes samples (`make crossings` at f313280). The model record was made again on the resized
first stage (`make model-record` on the parameters of `make model-params` and the spreads of
the sign-off run above). The transistor records were made before the first stage's cascodes and
driver were resized for the gain at fast devices, 100 C and 1.08 V, and have not been run
again. The trim step holds its window for VREF from 0.2952 to 0.3105 V (`make vref-window` at
8934896). With the code held from one end of the temperature range to the other, the offset
can exceed 250 uV. The drift record reads up to 247.4 uV on its five samples a process at 1.2 V
(`make drift-record` at 8934896). The tail of the calibrated offset distribution, abs(mean) + 3
sigma of 265.6 to 282.9 uV over 30 samples a corner (`make offset-record` at 8934896), stands in
signoff/pending with its figures.

## Tools

The project needs the `signoff` command, which is the project's sign-off. Its last line is
the verdict, and only SIGNOFF PASS is signed off. Rows not met yet are listed in
signoff/pending, which the sign-off run prints. It also needs ngspice 45 with the IHP
SG13G2 PDK under PDK_ROOT, KLayout with the PDK's PCells, Verilator, Icarus Verilog 13 and
Yosys with read_slang, all of which the machine provides, and Python 3 with the packages in
requirements.txt (the klayout module among them), which `make setup` installs into .venv.
The sign-off command runs the kit's DRC deck, Magic and netgen for the drawn core. The
logic flow needs OpenROAD-flow-scripts under FLOW_HOME (/opt/orfs/flow by default) with
OpenROAD and Yosys on the PATH.

## Running

On a fresh machine two commands do all the set-up and the work. Both create the Python
environment and build the logic from source first.

| Command | What it does |
|---|---|
| `make calibrate` | Runs the whole front end calibrating itself at the typical corner and prints its figures |
| `make check` | Draws the core, runs the unit tests, the rule measurement and the whole sign-off run of both configurations, then prints signoff/pending |

`.ci/run` installs the system packages that are missing (python3-venv, make, patch, rsync)
and calls `make check`. Other targets:

| Target | What it does |
|---|---|
| `make test` | Unit tests only |
| `make signoff` | Both sign-off runs (signoff/sense.toml and signoff/core.toml) alone |
| `make layout` | Draws build/gds/core.gds |
| `make layout-png` | Draws doc/core_layout.png from the GDS |
| `make flow` | The SAR logic through the stock OpenROAD flow into build/flow, printing its worst slack and violations (see the document Logic flow of the SAR calibration) |
| `make rules` | The project's own measurement of the kit rules LU.b and wide-line spacing on the core |
| `make crossings` | Each block's shortest bench at the crossings of the ranges, into doc/crossings.rst (outside CI) |
| `make offset-record` | The calibrated offset over 30 mismatch samples a corner, into doc/offset_record.rst (outside CI) |
| `make records` | The whole front end after a 100 us supply ramp with PD held and with a 300 ns PD pulse in the search, into doc/records.rst (outside CI) |
| `make drift-record` | The offset calibrated at 0 C and read at 100 C with the code held, and the reverse, at tt, ss and ff with 4 mismatch samples, into doc/drift_record.rst (outside CI) |
| `make vref-window` | The trim step over VREF at the three corners with 2 mismatch samples, and the VREF window that keeps it within 0.26 to 0.28 mV, into doc/vref_window.rst (outside CI) |
| `make model-params` | The model's parameters at each corner's nominal sample, from the model bench, into model/params |
| `make model-record` | The real-number model's calibrated offset with the RTL over 100 draws a corner, into doc/model_record.rst (outside CI) |
| `make curves` | The datasheet's curves from the benches at each corner's nominal sample, into doc/curves |
| `make datasheet RUN="..."` | The datasheet's table of figures from the sign-off run in build/signoff, into doc/datasheet_figures.rst |
| `make sizing`, `make charts`, `make apply-sizing` | Device sweeps and EKV tables, their charts, and W from the tables into the netlists |
