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
| Bias | circuits/bias.spice | Beta multiplier with start-up, PMOS core like the input pair |
| DAC reference | circuits/refloop.spice | VREF held across R_U by a small OTA that drives PDAC, the DAC units' gate line, with its slew boost |
| Power-on reset | circuits/por.spice | Clears the logic, no static current |
| OTA | circuits/ota.spice | Two-stage Miller OTA, PMOS pair into a folded-cascode first stage, PMOS output driver |
| Trim DAC | circuits/trimdac.spice | 6 binary-weighted bits of PMOS units steered between the folding nodes, plus a half-LSB cell |
| Core | circuits/core.spice | OTA and DAC, the drawn block |
| Core layout | layout/core.py | KLayout script that draws the core from the kit's PCells into build/gds/core.gds, with a common-centroid input pair and DAC array (picture: doc/core_layout.png) |
| Comparator | circuits/comparator.spice | PMOS-input StrongARM with an SR latch |
| Calibration switches | circuits/calswitch.spice | S_P, S_N, S_G, S_FB, S_SH, S_D and the 150 ns end of the open-loop phase |
| Network | circuits/resnet.spice | rhigh units, 20 a long arm, 0.2 pF MIM across R2 and R4 (written by circuits/resnet.py) |
| Analog top | circuits/sense_afe.spice | The blocks wired together |
| SAR logic | rtl/sar_cal.sv | The calibration search, 10 flip-flops and the kit clock gate |
| Model | model/sense_model.sv | Real-number SystemVerilog model, whose parameters model/dc_bench.py measures on the transistors and whose DC transfer it compares with theirs (see the model design notes) |
| Logic verification | rtl/tb/ | Self-checking SAR testbench around the model, and the reset test on the RTL and the gate netlist, both in Icarus |
| Logic flow | flow/ | The stock OpenROAD flow on sar_cal, with its constraints and hooks |

Every transistor is sized by its inversion level. sizing/ sweeps the kit's devices at the
three corners, extracts the EKV slope factor and current factor, and writes W into the marked
device lines from the tables in sizing/tables (see the document Sizing by inversion factor).

## Results

Every figure below comes from the whole sign-off run that `.ci/run` made on a clean clone of
commit e114283 with an empty HOME (`signoff run signoff/sense.toml` and `signoff run
signoff/core.toml`, 24.9 minutes for all of CI on 8 cores). The amplifier core is simulated
as extracted from its layout (capacitance only), and the other analog blocks as schematics
with estimated wire loads. Benches without the core (start-up, comparator, switches) are
schematic only. Where a row has mismatch samples, the column gives the range over them.

| Row | Limit | tt | ss_cold | ff_hot | View | Met |
|---|---|---|---|---|---|---|
| Calibrated input offset, whole circuit with the SAR logic | at most 250 uV | 5.3 to 137.2 | 8.7 to 152.5 | 7.1 to 107.6 | extracted core | yes |
| DONE after the start of a 1 us supply ramp | at most 20 us | 14.5 | 15.5 | 14.5 | extracted core | yes |
| OUT error at 10 mV after calibration | at most 8 mV | 1.74 | 1.82 | 3.60 | extracted core | yes |
| Gain, 10 samples | 19.7 to 20.3 | 19.85 to 19.98 | 19.85 to 19.98 | 19.82 to 19.94 | extracted core | yes |
| Wake-up to 1% of final, codes 0, 32 and 63 | at most 3 us | 1.27 | 1.70 | 1.14 | extracted core | yes |
| Loop phase margin, 2 pF on OUT (both configurations) | at least 55 deg | 64.7 | 68.1 | 61.1 | extracted core | yes |
| Input pair headroom, gates at ground | at least 0 mV | 205.8 | 273.2 | 65.0 | extracted core | yes |
| Trim span at the OTA input | at least 8 mV | 8.42 | 8.43 | 8.50 | extracted core | yes |
| Bias settling after a 1 us or 100 us ramp | at most 3 us | 0 to 0.57 | 0 to 0.74 | 0 to 0.58 | schematic | yes |
| Active supply current | at most 360 uA | 133.0 | | | extracted core | yes |
| Power-down current, VDD and VREF, logic included | at most 2 uA | | | 1.19 | extracted core | yes |
| Pre-trim offset at mid-scale, 10 samples (reported) | none | 67 to 1978 uV | 108 to 1940 uV | 192 to 1973 uV | extracted core | reported |
| Input-referred noise, 100 Hz to 1 MHz (stretch) | at most 30 uV | 39.1 | | | extracted core | no |
| PSRR at 100 kHz (stretch) | at least 40 dB | 49.5 | 46.3 | 54.1 | extracted core | yes |
| Trim span with mismatch, 6 samples (own row) | at least 8 mV | 8.23 to 8.48 | 8.22 to 8.49 | 8.34 to 8.51 | extracted core | yes |
| Trim step with mismatch, 6 samples (own row) | 0.26 to 0.28 mV | 0.2614 to 0.2691 | 0.2611 to 0.2698 | 0.2658 to 0.2710 | extracted core | yes |
| Mid-scale DNL with mismatch, 6 samples (own row) | at most 0.1 LSB | 0.009 to 0.112 | 0.006 to 0.135 | 0.010 to 0.075 | extracted core | no |
| Reference loop overshoot after a 3 mV VREF step (own row) | at most 15% | 0.0006 | 0.0004 | 0 | extracted core | yes |
| Comparator decision time (own row) | at most 100 ns | 5.3 | 7.3 | 5.0 | schematic | yes |
| Comparator offset with mismatch, 6 samples (own row) | within 4.5 mV | -1.66 to 1.32 | | | schematic | yes |
| Comparator static current (own row) | at most 0.5 uA | 0.004 | 0.001 | 0.16 | schematic | yes |
| OPEN delay after the strobe (own row) | 100 to 300 ns | 170 | 248 | 121 | schematic | yes |
| S_P on resistance (own row) | at most 10 ohm | 6.3 | 7.6 | 6.6 | schematic | yes |

Figures are in the limit's unit. The model, the SAR testbench and the reset test do not
exist yet, and the logic flow (`make flow`) is not in the sign-off configuration yet, so
their rows are not measured. They, the DNL row and the findings of
the records below stand in signoff/pending, so the run of signoff/sense.toml ends SIGNOFF
OPEN. The run of signoff/core.toml ends SIGNOFF PASS.

The drawn core is 166.9 um by 91.0 um (15,183 um2, core.area_um2 in the same run) with about
915 fF of wiring (core.wiring_fF from `signoff run signoff/core.toml --only drc,lvs,pex`). The
kit's DRC deck finds nothing in it, and LVS matches its 120 devices and 15 ports. The
project's own rule measurement (`make rules`, in the same CI run) gives 8.93 um as the
farthest distance from N+ diffusion to a substrate tie against the 20 um of LU.b. The only
lines wide enough for the wide-line spacing rules are the Miller capacitor's plates on Metal5,
whose nearest neighbour is more than 0.48 um away (limit 0.24 um, and 1.2 um against 0.6 um
beside lines over 10 um). No Metal1 neighbour of a line over 0.3 um runs beside it for more
than 1 um within 0.44 um, and no line on Metal2 to Metal4 or TopMetal2 is wide enough for the
rules to apply.

Two records run outside CI. The crossings ran on the configuration of the sign-off run, and
the offset record ran on it before rshunt went from 1e12 to 1e11 (see the convergence design
notes), which moves only leakage-sized currents in its transient. The calibrated offset over 30 samples a corner (Calibrated offset record) met 250 uV in
all 90 samples, with the worst at 175.7 uV, but its abs(mean) + 3 sigma is 272 to 291 uV
because half-LSB quantisation dominates. The document Crossings of the ranges found the trim
step outside its window at fast, hot and low supply and at slow, cold and high supply, since
the tail current follows the supply, and the mid-scale DNL above 0.1 LSB on two mismatch
samples. Both are in signoff/pending and in the design review table, with their causes.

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
| `make model-params` | The model's parameters at each corner's nominal sample, from the model bench, into model/params |
| `make model-record` | The real-number model's calibrated offset with the RTL over 100 draws a corner, into doc/model_record.rst (outside CI) |
| `make curves` | The datasheet's curves from the benches at each corner's nominal sample, into doc/curves |
| `make datasheet RUN="..."` | The datasheet's table of figures from the sign-off run in build/signoff, into doc/datasheet_figures.rst |
| `make sizing`, `make charts`, `make apply-sizing` | Device sweeps and EKV tables, their charts, and W from the tables into the netlists |
