# Trim DAC design notes

Failures met while designing circuits/trimdac.spice and the VREF/R_U reference at the end of
circuits/bias.spice, with what fixed each one. Hand decks ran under the dac run folder. The
figures named with a command came from `signoff sim signoff/sense.toml`.

## One mismatch draw for a whole bit

Each bit was one instance with m=32 down to m=1. The kit draws delvto, factuo, dw and dl once
per instance, so all 32 units of bit 5 shared one dw error of 0.8%. Mid-scale DNL over the 6
mismatch samples was 0.10 to 0.47 LSB (sigma 0.13) in `trim --corner tt`. Every unit is now
its own instance, grouped in a binary tree of subcircuits (trimdac_units2 up to
trimdac_units32), and the reference has its own tree (bias_units2 up to bias_units16). With
the larger unit below, the same run gives 0.0004 to 0.026 LSB (sigma 0.009).

## Unit too small for 0.4%

A 0.5 um x 20 um unit has about 1.2% current sigma at 24 nA. The unit is now three
1.5 um x 20 um segments in series. The stack behaves as one 1.5 um x 60 um device (gm/ID 11.9,
Cgg 0.75 pF at 24 nA, tt), and because each segment draws its own dw, the dw share falls by
the square root of three. The estimate is 0.31% a unit. The segments also keep every length
inside the sizing sweep, which ends at 20 um.

## Reference units on the heavy line

With 1.5 um x 60 um units, 32 reference units would add 24 pF to PDAC. The reference now has
16 units into an R_U of 30 rhigh units of the R_B geometry, which keeps the unit current and
the loop gain and leaves about 61 pF on the line (63 DAC units, the half cell and 16
reference units).

## Loop OTA offset

The loop OTA's 0.15 um x 8 um NMOS mirrors gave V(ru) minus VREF from -5.9 to +5.4 mV over
11 seeds at tt, about 4 mV sigma or 1.3% of VREF, which the trim step carries. The OTA now
runs 0.65 uA a side with 1:1 mirrors whose NMOS devices are 37 um2 and whose PMOS devices are
38 um2, all in five fingers of one width. The hand estimate is near 1 mV sigma, about
0.3% of VREF. It has not yet been measured over seeds.

## Wake-up is set by the units' turn-on

The trim step needs long units, and long units are slow. An AC run of one unit stack at
24 nA shows the drain current lagging the gate by 28 degrees at 100 kHz and 80 degrees at
316 kHz, nearly a 0.75 us delay, which caps the VREF/R_U loop's crossing near 0.1 MHz. In the
wake-up transient the stacks are worse than that. Their inner nodes start at VDD from power
down, and the unit current appears about 1 us after PDAC reaches its final value and then
needs about 3 us more. A single 1.5 um x 60 um device would hide this, since the kit's PSP
model is quasi-static, but a real 60 um channel in weak inversion has a transit time of
microseconds.

The boost now draws about twice its old current on the same ng gate area, and its sense PMOS
is wider so that it stops about 10 mV above the final PDAC, where it used to stop past it.
PDAC reaches within 11 mV of its final value 0.44 us after PD falls at tt. OUT still settles
within 1% only after 4.7 us at code 63 and 4.5 us at code 0 (hand deck of the wakeup bench,
tt). The 3 us limit is not met.

Two directions remain. One keeps PDAC at its operating point and opens both steering switches
in power-down, so that the units' channels are already formed at wake-up. It needs a keeper
that fits in the power-down budget. The other trades unit sigma for speed with shorter
units, for example two 2 um x 20 um segments near 0.40%, which would turn on in under half
the time.

## Operating point at ss_cold with mismatch

`trim --corner ss_cold` gives span 8.17 mV, step 0.259 mV and DNL 0.009 LSB on the nominal
schematic, and 7.96 and 8.73 mV span, 0.253 and 0.277 mV step and 0.033 and 0.016 LSB DNL in
two samples that converged. Three of the six samples end with the operating point not found
after gmin and source stepping, and a fourth gives NaN on every node. This is open. The
nominal ss_cold run also needs gmin stepping, so the next step is to find the node that
stalls, likely in the loop OTA or the unit stacks' inner nodes, and to give it a defined
path in the netlist rather than ease the bench.

At ff_hot (`trim --corner ff_hot`) the six samples give span 8.43 to 9.31 mV, step 0.269 to
0.297 mV and DNL 0.001 to 0.018 LSB. The step's spread there and at tt comes mostly from the
bias core, which is being changed separately.
