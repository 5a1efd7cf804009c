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

 bias (constant gm, VREF/R_U for the DAC) -> OTA, trim DAC -> OTA first stage
 comparator (OUT against VREF) -> CMP -> sar_cal -> TRIM[5:0] HALF CAL OPEN CMPCLK DONE
 por -> RSTN
```

## Blocks

| Block | File | What it is |
|---|---|---|
| Bias | circuits/bias.spice | Beta multiplier with start-up, PMOS core like the input pair, and a regulated VREF/R_U branch for the DAC |
| Power-on reset | circuits/por.spice | Clears the logic, no static current |
| OTA | circuits/ota.spice | Two-stage Miller OTA, PMOS pair into a folded-cascode first stage, PMOS output driver |
| Trim DAC | circuits/trimdac.spice | 6 binary-weighted bits of PMOS units steered between the folding nodes, plus a half-LSB cell |
| Core | circuits/core.spice | OTA and DAC, the block that will be drawn |
| Comparator | circuits/comparator.spice | PMOS-input StrongARM with an SR latch |
| Calibration switches | circuits/calswitch.spice | S_P, S_N, S_G, S_FB, S_SH, S_D and the 150 ns end of the open-loop phase |
| Network | circuits/resnet.spice | rhigh units, 20 a long arm, 0.2 pF MIM across R2 and R4 (written by circuits/resnet.py) |
| Analog top | circuits/sense_afe.spice | The blocks wired together |
| SAR logic | rtl/sar_cal.sv | The calibration search, 10 flip-flops and the kit clock gate |

Every transistor is sized by its inversion level. sizing/ sweeps the kit's devices at the
three corners, extracts the EKV slope factor and current factor, and writes W into the marked
device lines from the tables in sizing/tables (see doc/sizing.rst).

## Results

Every figure below is from the schematic (kit devices with estimated wire loads), from
`signoff sim` runs of the benches at the corner named. Nothing is drawn yet.

RESULTS_TABLE

## Tools

The project needs the `signoff` command, which is the project's sign-off. Its last line is
the verdict, and only SIGNOFF PASS is signed off. Rows not met yet are listed in
signoff/pending, which the sign-off run prints. It also needs ngspice 45 with the IHP
SG13G2 PDK under PDK_ROOT, Verilator and Yosys with read_slang, all of which the machine
provides, and Python 3 with the packages in requirements.txt, which `make setup` installs
into .venv.

## Running

On a fresh machine two commands do all the set-up and the work. Both create the Python
environment and build the logic from source first.

| Command | What it does |
|---|---|
| `make calibrate` | Runs the whole front end calibrating itself at the typical corner and prints its figures |
| `make check` | Runs the unit tests and the whole sign-off run, then prints signoff/pending |

`.ci/run` installs the system packages that are missing (python3-venv, make, patch, rsync)
and calls `make check`. Other targets are `make test` (unit tests only), `make signoff` (the
sign-off run alone), `make sizing` (device sweeps and EKV tables), `make charts` and
`make apply-sizing` (writes W from the tables into the netlists).
