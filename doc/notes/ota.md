# OTA design notes

Failures met while designing circuits/ota.spice, with what fixed each one.

## No room for a diode load under the input pair

The input pair's gates sit at ground when the sense input is near zero, so the pair's drains
must stay near 0.15 V. A plain NMOS mirror load would need a gate-source drop there, and an
sg13_lv_nmos at l = 1 um has an intrinsic gain of only about 25, which left the open-loop gain
far short of the 74 dB that the gain-error budget needs. OUT also sits at VREF (0.3 V), which
rules out an NMOS cascode at the output. The first stage is now folded. The pair's drains land
on the sources of NMOS cascodes over wide NMOS sinks, and a cascoded wide-swing PMOS mirror
closes the stage. The second stage is a PMOS driver, which keeps the first-stage output a
PMOS source-gate drop below VDD, over an NMOS sink that stays in weak inversion at OUT.

## Sinks out of saturation when hot

At ff_hot the sinks' saturation voltage grew while the cascode gate line, a diode over a
weak NMOS, did not follow, and the pair's drains pressed against the sinks. The sinks were
widened to 24 um at l = 2 um for a lower saturation voltage, and the weak NMOS under the
cascode diode became an rhigh resistor. The bias current through it grows with temperature
as the saturation voltage does, so the cascode keeps its margin at every corner. The headroom
bench prints this margin as load_margin_mv.

## Output sink short of its current

The output sink's drain sits at OUT, well above the VBN diode's drain, and an l = 2 um NMOS
carries noticeably more current at a higher drain voltage even in weak inversion. Ratioed by
width alone, the output stage current came out off its target, so the sink and the diode
were re-ratioed (64 um in 8 fingers against a 4 um diode) for about 50 uA at OUT = VREF.

## Wide PMOS fingers lose their current

A 48 um wide sg13_lv_pmos at l = 1 um drawn as one finger carries far less current than the
same width in four fingers. An operating-point deck of the kit's PMOS at tt (source-gate 0.5 V,
source-drain 0.6 V) gives 2.2 uA for one 48 um finger, 25 uA in two fingers, 49.2 uA in four
and 50.4 uA in eight. The current per um is flat up to about 15 um a finger and falls to 80%
at 20 um and 52% at 24 um. The model does not hold for wide single fingers, so every PMOS
here is drawn with fingers of at most 12 um (the pair is 48 um in four fingers).

## OUT floating in power-down

With the driver's gate pulled to VDD in power-down, nothing held OUT, and the feedback arm
and the ADC input drifted. A small NMOS now pulls OUT to ground while PD is high.

## Tail current follows the supply

At the crossing of fast devices, 100 C and the low supply (ff_hot_low in `make crossings`) the
trim step at the OTA input came out at 0.2935 mV, above the 0.28 mV that the offset budget
allows, while ff_hot at 1.32 V gave 0.271 mV. The DAC unit current held, but the tail carried
38.1 uA at 1.08 V and 43.6 uA at 1.32 V, and the pair's gm moved with it. The PBIAS diode in
the bias sits at a source-drain voltage equal to its own source-gate drop, while the tail's
drain is held near 0.5 V by the pair, so the tail's source-drain voltage followed VDD.

The tail (XM5) and the PBIAS diode now each have a PMOS cascode on a common gate line, PCAS,
which the bias makes and the core takes on a new port. Both main devices then see the same
source-drain voltage at any supply. They were also widened to 32 um at the same current, so
that their saturation voltage leaves room for the cascode at ff and 1.08 V, where only 0.61 V
lies between VDD and the pair's sources. PCAS is a narrow diode fed from the core's NMOS line,
and sets the tail's source-drain voltage near its saturation voltage plus 50 to 100 mV at every
corner. The devices on PBIAS that make VBN and VCN were doubled with the diode's width.

The cascode alone left the tail 10.7% apart between 1.08 and 1.32 V at ff (hand deck of the trim
bench at both supply ends, schematic core, scratch folder outside the repository), because the
bias core itself moved (see the bias notes). With both fixed the tail moves 0.7% at tt, 0.58% at
ss and 0.81% at ff from 1.08 to 1.32 V, and the nominal trim step is 0.2658 to 0.2701 mV over
tt, ss_cold, ff_hot and the four supply and passive crossings (same hand deck).

## Input noise over the stretch row

The noise bench gave 39.1 uVrms from 100 Hz to 1 MHz at tt, against the stretch row's 30 uVrms.
A split of the .noise result by device (the noise bench with a summary point, schematic, scratch
folder) shows where it comes from, referred to the sense input:

| Source | uVrms | Flicker share |
|---|---|---|
| Input pair | 22.1 | 69% |
| Folding sinks | 20.7 | 71% |
| PMOS mirror | 14.9 | 70% |
| R1 and R3 | 18.5 | none |
| Trim DAC units | 4.5 | |
| R2 and R4 | 4.3 | none |
| Calibration switches | 2.6 | |

Note that R1 and R3 alone take 18.5 uV, since each is 10 kOhm, while the budget in
Architecture of the current-sense front end (Version 2, step 1) counts 10.3 uV for both. That leaves the OTA about 18.5 uV inside a 27 uV budget. The input-referred split of
ngspice's noise summary is misaligned by one entry, so these figures come from the
output-referred entries divided by the gain.

Three attempts, each on the whole front end with the tail, sinks, mirror, cascodes and Miller
capacitor scaled together in current and area, and the pair in area (same deck):

| Attempt | First stage | Pair area | Noise | Supply, noise deck |
|---|---|---|---|---|
| 1 | 2.5x | 2.5x | 28.71 uV | 210 uA |
| 2 | 2.5x | 3.5x | 27.14 uV | 210 uA |
| 3 | 2.5x | 4.5x | 26.20 uV | 210 uA |

A wider pair at the same current goes deeper into weak inversion, where its gm still rises, and
that also shrinks the sinks' and the mirror's share at the input. Stretching the sinks and the
mirror in length gave nothing, because their current rose with the lower threshold of the
longer NMOS. The netlist takes attempt 3: a 216u/1u pair in 18 fingers, the first stage at
2.5 times its current, and Cc three times its area so that the loop's crossing stays. The
pair's gm grew 2.93 times, and the DAC unit current follows it (see the trim DAC notes).

## Phase margin after the scaling

With the wider pair and CF at 0.2 pF, Tian's reading of the loop gave 59.5 degrees at tt and
53.9 at ff_hot (loop bench, schematic), under the locked 55 at ff_hot. The pair's larger input
capacitance at the tap had moved the network's pole. CF is the divider's compensating capacitor,
about the tap's capacitance over 20, and the margin moves about 10 degrees for every 40% of it:

| CF | tt | ff_hot | Gain margin at tt |
|---|---|---|---|
| 11.5 um square | 59.5 | 53.9 | 20.9 dB |
| 14 um square | 69.0 | 63.2 | 17.8 dB |
| 16.5 um square | 80.0 | 74.0 | 15.4 dB |

CF is now 14 um square, about 0.3 pF, which gave 67.9, 72.3 and 62.1 degrees at tt, ss_cold and
ff_hot on the extracted core (sign-off run of 2a8ea5b) with more than 17 dB of gain margin and
one crossing.

## Pair headroom at ff_hot

The wider pair sits at a smaller source-gate drop, so its source-drain margin with the gates at
ground came down at ff_hot from 58 mV to 24 mV (headroom bench, schematic). The pair keeps 234 mV at ss_cold and the load 71 mV at ff_hot, the two places where the
architecture sets a 50 mV target.

## Gain short at fast devices, 100 C and 1.08 V

The constant-gm bias keeps the pair's gm, not its current. At fast devices, 100 C and fast
passives it carries about 2.3 times its typical current (tail 115 uA against 49 uA at tt),
so every device in strong inversion has about twice its typical saturation voltage. At 1.08 V
the 24 um driver needed a 0.67 V source-gate drop for its 129 uA, which left the first-stage
output at 0.41 to 0.44 V, and the NMOS cascode XM4C, whose source sits near 0.25 V, fell
below saturation. The gain came out at 19.665 V/V on the nominal sample and 19.607 to 19.748
V/V on ten samples (own rows gain_supply_nominal and gain_supply, `signoff sim
signoff/sense.toml transfer --corner ff_hot` at b35bee8, extracted core). The sign-off corners
pair fast devices with 1.32 V only, and the crossings record had run the gain row at that
crossing on two mismatch samples, which read 19.709 and 19.714.

The same operating points showed the mirror cascodes below saturation at every fast, hot
corner, by up to 59 mV at 1.08 V and 91 mV at 1.32 V. VCP comes from a PMOS in triode
(XM17), whose drop grew with the current faster than the mirror needed, so the mirror kept
150 to 220 mV of margin there while its cascode had none.

At that crossing the saturation voltages of the sink, the NMOS cascode, the PMOS cascode and
the mirror add up to about 0.9 V of the 1.08 V, so the rest has to be shared out:

* the NMOS cascodes have three times the W/L (15 um at l = 0.5 um in three fingers, against
  10 um at 1 um), with their bias diode XM13 near their density, which lowers their
  saturation voltage;
* the mirror cascodes are three times wider (90 um in nine fingers), with XM16;
* XM17 is 1.3 um wide instead of 0.7 um, so the mirror's drain drop falls from about 1.55 to
  1.35 times its saturation voltage and its cascode gets a share at the fast, hot end;
* the driver is 32 um in four fingers and runs at about the mirror's source-gate drop, so the
  first-stage output follows the mirror's diode side and sits between the two cascodes'
  limits at every corner.

The NMOS cascodes were first made 30 um wide at l = 1 um. That met the gain as well, but it
raised the power-down current at ff_hot from 1.46 to 1.77 uA (supply bench, extracted core,
first CI run of c090e8e). In power-down the sinks and their cascodes, gates at ground, pass
the leakage that XM18 and the mirror feed from VDD, and a wider cascode leaves the sink more
drain voltage, which doubled the leakage of each branch to about 330 nA. At l = 0.5 um the
cascode's higher threshold limits it again, at the same saturation voltage. The power-down
current is now 1.61 uA, and the shorter cascode's lower output resistance costs 0.02 to
0.03 V/V of gain (supply and transfer benches, extracted core).

Margins (Vds less the model's saturation voltage, in mV) at fast devices, 100 C, fast passives
and 1.08 V, with 2 mV and 18 mV on the shunt, from operating points of the transfer bench's
circuit (schematic, a scratch deck outside the repository, before at b35bee8 and after with
the final sizes):

| Device | Before | After |
|---|---|---|
| First-stage output | 0.41 to 0.44 V | 0.47 to 0.50 V |
| Sinks XM3, XM4 | 53 to 62 | 54 to 56 |
| NMOS cascode XM3C | 30 | 78 |
| NMOS cascode XM4C | -54 to -27 | 52 to 74 |
| Mirror XM7, XM8 | 156 to 164 | 103 |
| Mirror cascode XM7C | -59 | 31 |
| Mirror cascode XM8C | -2 to 25 | 34 to 57 |

Over tt, ss_cold, ff_hot and the four crossings of `make crossings`, the smallest margins in
the same decks are now 16 mV for the mirror cascodes (ff_hot), 46 mV for the mirror (ss_cold),
52 mV for the NMOS cascodes (the crossing above) and 35 mV for the sinks (ss_cold, 47 mV
before). The headroom bench gives the pair 27.5 mV at ff_hot (24.3 mV before), and 12.0 mV at
fast devices, 100 C and 1.08 V (6.8 mV before, `make crossings` at f313280).
