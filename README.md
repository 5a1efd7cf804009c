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

Every transistor is sized by its inversion level. sizing/ sweeps the kit's devices at the
three corners, extracts the EKV slope factor and current factor, and writes W into the marked
device lines from the tables in sizing/tables (see the document Sizing by inversion factor).

## Results

Every figure below comes from the whole sign-off run that `.ci/run` made on a clean clone of
commit 7a9f881 (`signoff run signoff/sense.toml`, 13.6 minutes for all of CI on 8 cores). It
is on the schematic, that is kit devices with estimated wire loads and nothing extracted,
because nothing is drawn yet. Rows with samples give the worst of their mismatch samples at
the corners listed.

| Row | Limit | Worst | Where | Range | Met |
|---|---|---|---|---|---|
| Calibrated input offset, whole circuit with the SAR logic | at most 250 uV | 171.1 uV | tt | 11.3 to 171.1 uV, 6 samples at 3 corners | yes |
| DONE after the start of a 1 us supply ramp | at most 20 us | 15.50 us | ss_cold | 14.50 to 15.50 us | yes |
| OUT error at 10 mV after calibration, tt | at most 8 mV | 1.51 mV | tt | | yes |
| OUT error at 10 mV after calibration, every corner | at most 8 mV | 3.11 mV | ff_hot | 1.51 to 3.11 mV | yes |
| Gain | 19.7 to 20.3 | 19.86 | ff_hot | 19.86 to 19.97, 10 samples at 3 corners | yes |
| Wake-up to 1% of final, codes 0, 32 and 63 | at most 3 us | 1.63 us | ss_cold | 1.22 to 1.63 us | yes |
| Loop phase margin, 2 pF on OUT | at least 55 deg | 61.6 deg | ff_hot | 61.6 to 68.6 deg | yes |
| Input pair headroom, gates at ground | at least 0 mV | 58.3 mV | ff_hot | 58.3 to 263.7 mV | yes |
| Trim span at the OTA input | at least 8 mV | 8.42 mV | tt | 8.42 to 8.50 mV | yes |
| Bias settling after a 1 us or 100 us ramp | at most 3 us | 0.76 us | ss_cold, 1 us ramp | 0 to 0.76 us | yes |
| Active supply current | at most 360 uA | 133.2 uA | tt | | yes |
| Power-down current, VDD and VREF, logic included | at most 2 uA | 1.19 uA | ff_hot | | yes |
| Pre-trim offset at mid-scale (reported) | none | 1.95 mV | tt | 0.01 to 1.95 mV, 10 samples at 3 corners | reported |
| Input-referred noise, 100 Hz to 1 MHz (stretch) | at most 30 uV | 39.1 uV | tt | | no |
| PSRR at 100 kHz (stretch) | at least 40 dB | 46.8 dB | ss_cold | 46.8 to 54.6 dB | yes |
| Trim span with mismatch (own row) | at least 8 mV | 8.32 mV | ss_cold | 8.32 to 8.62 mV, 6 samples at 3 corners | yes |
| Trim step with mismatch (own row) | 0.26 to 0.28 mV | 0.2644 mV | ss_cold | 0.2644 to 0.2749 mV | yes |
| Mid-scale DNL with mismatch (own row) | at most 0.1 LSB | 0.104 LSB | ss_cold | 0.013 to 0.104 LSB | no |
| Reference loop overshoot after a 3 mV VREF step (own row) | at most 15% | 0.02% | ss_cold | | yes |
| Comparator decision time (own row) | at most 100 ns | 7.3 ns | ss_cold | 5.0 to 7.3 ns | yes |
| Comparator offset with mismatch (own row) | within 4.5 mV | -1.66 mV | tt | -1.66 to 1.32 mV | yes |
| Comparator static current (own row) | at most 0.5 uA | 0.16 uA | ff_hot | | yes |
| OPEN delay after the strobe (own row) | 100 to 300 ns | 121 ns | ff_hot | 121 to 248 ns | yes |
| S_P on resistance (own row) | at most 10 ohm | 7.6 ohm | ss_cold | 6.3 to 7.6 ohm | yes |

The model, the SAR testbench, the reset test and the logic flow do not exist yet, so their
rows are not measured. They and the DNL row stand in signoff/pending, and the sign-off run
ends SIGNOFF OPEN.

## Tools

The project needs the `signoff` command, which is the project's sign-off. Its last line is
the verdict, and only SIGNOFF PASS is signed off. Rows not met yet are listed in
signoff/pending, which the sign-off run prints. It also needs ngspice 45 with the IHP
SG13G2 PDK under PDK_ROOT, KLayout with the PDK's PCells, Verilator and Yosys with
read_slang, all of which the machine provides, and Python 3 with the packages in
requirements.txt (the klayout module among them), which `make setup` installs into .venv.
The sign-off command runs the kit's DRC deck, Magic and netgen for the drawn core.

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
| `make rules` | The project's own measurement of the kit rules LU.b and wide-line spacing on the core |
| `make crossings` | Each block's shortest bench at the crossings of the ranges, into doc/crossings.rst (outside CI) |
| `make offset-record` | The calibrated offset over 30 mismatch samples a corner, into doc/offset_record.rst (outside CI) |
| `make sizing`, `make charts`, `make apply-sizing` | Device sweeps and EKV tables, their charts, and W from the tables into the netlists |
