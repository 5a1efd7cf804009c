# Trim DAC design notes

Failures met while designing circuits/trimdac.spice and its VREF/R_U reference
(circuits/refloop.spice, once the end of circuits/bias.spice), with what fixed each one. Figures named with a bench come from
`signoff sim signoff/sense.toml BENCH --corner CORNER`. Hand decks ran in scratch folders
outside the repository.

## One mismatch draw for a whole bit

Each bit was one instance with m=32 down to m=1. The kit draws delvto, factuo, dw and dl once
per instance, so all 32 units of bit 5 shared one width error, 0.8% for a 0.5 um unit. The
mid-scale DNL over six mismatch samples was 0.10 to 0.47 LSB (trim, tt) and 0.10 to 0.51 LSB
over the three corners in the first whole sign-off run. Every unit is now its own instance,
grouped in a binary tree of subcircuits (dac_units2 up to dac_units32) in one file that the
DAC and the bias both include, so the 32 reference units are the same device as the DAC's.

## Unit size against wake-up

At 24 nA a 0.5 um x 20 um unit has about 1.2% current sigma (0.8% from the 4 nm width draw
and 0.87% from the threshold), against the 0.4% that a 0.1 LSB mid-scale DNL needs. The
first fix was a unit of three 1.5 um x 20 um segments in series, about 0.31% a unit. It gave
a DNL of 0.0004 to 0.026 LSB (trim, tt), but wake-up took 4.5 to 4.7 us at codes 0 and 63
(hand deck of the wakeup bench, tt). An AC run of one stack showed the drain current lagging
the gate by 28 degrees at 100 kHz and 80 degrees at 316 kHz. A long channel in weak inversion
has a transit time of microseconds, which the kit's quasi-static model shows only when the
channel is split into segments.

The unit is now one 1 um x 20 um device. The 1 um width brings the width share to 0.4%, and
the 20 um length keeps the channel as quick as the first design's. The DNL over six samples
is 0.020 to 0.100 LSB at tt, 0.028 to 0.108 LSB at ss_cold and 0.014 to 0.087 LSB at ff_hot
(trim), so one sample at ss_cold is 8% over the 0.1 LSB row. A unit of 1 um x 20 um still
hides part of its transit time in the quasi-static model.

## Reference loop rang with large mirrors

The reference loop OTA first had 0.15 um x 8 um NMOS mirrors, which gave V(ru) minus VREF
from -5.9 to +5.4 mV over 11 seeds at tt, 1.3% of the unit current. Mirrors of 37 um2 in five
fingers cut the offset but put 1.4 pF of pair gate on ru and about 2.6 pF on each mirror node.
With three poles between 0.1 and 0.5 MHz the loop oscillated after a 3 mV step on VREF
(refloop, tt, 6 mV peak to peak at about 600 kHz). The loop is now laid out by its poles.
PDAC carries about 14 pF of unit gates and is the dominant pole. R_U is back to 15 units with
32 reference units, the pair is 4 um x 4 um, and every mirror node stays under 0.2 pF, so the
inner poles lie above 2 MHz. The step response has no overshoot and settles to 1% in 1.13 us
(refloop, tt).

## PDAC boost stopped past the final value

The boost pulls PDAC down from VDD at about 1.7 V/us and stops when a 2 um long PMOS on PDAC
carries more than a threshold current taken from ng. With the sense device scaled by W/L from
the units, it carried 0.58 uA at the settled PDAC against a 0.60 uA threshold (hand deck at
tt), because a 2 um device carries less per square than a 20 um one. The boost stopped 14 mV
below the final PDAC, the units carried about 60% too much, and the 0.42 uA loop output
needed microseconds to pull PDAC back. The sense device is now 3.6 um wide, which
moves the threshold to about 80% of the final unit current. PDAC still passes its final value
by about 14 mV at tt, because the latch turns the 24 uA boost off some 40 ns late, and the loop
pulls it back within about 1.2 us (hand deck of one part of the wakeup bench, tt).

## Wake-up transient stalled

After the units became separate instances, the wakeup bench stalled at steps of 1e-21 s and
the startup bench ran for minutes. In power-down PDAC sits at VDD, both units of the half cell
are off, and the node between them is held only by the 1 Tohm shunt of every run. A
thick-oxide NMOS now holds that node at VSS in power-down (16 pA off leakage at ff_hot, hand
deck), and the wakeup bench at tt runs in under three minutes with the default shunt,
giving 1.23 us.

## Unit current for the wider pair

The step at the OTA input is the unit current over the pair's gm. The noise work made the pair's
gm 2.93 times larger, so with the reference unchanged the step fell to 0.091 mV (hand deck of the
trim bench, nominal, scratch folder). The unit current is VREF over R_U and the number of
reference units, and only their product counts. R_U's 15 units could not be halved, so the
reference first became 18 units over 9 R_U units (2.96 times the current). Once the bias core was
retuned (see the bias notes) the pair's gm settled lower, and 17 units over 9 give a nominal step
of 0.2698 mV at tt. A unit now carries about 75 nA at tt instead of 24 nA, which brings it closer
to moderate inversion, where a given threshold error moves its current less.

## PDAC boost stopped early at ss_cold

With three times the unit current PDAC settles about 70 mV lower, so the boost's 2 um sense on
PDAC crossed its threshold at a third of the final unit current. The wake-up bench gave
3.04 us at tt, from PDAC's slow approach under the loop's 0.4 uA output. Shrinking the sense
to a third mended tt (1.68 us) but left ss_cold at 3.35 us. Traces of the startup bench after PD
(scratch copies of its deck) showed the boost stopping at 84% of the final current at tt, 52%
at ss_cold and 111% at ff_hot. Two things set that spread. The threshold device on ng was 4 um
long against the 10 um core NMOS, and in weak inversion the threshold difference between those
lengths divides by n UT, so at cold the threshold fell further than the core current. The
threshold also follows the constant-gm current, which rises with absolute temperature, while
the unit current is VREF over R_U.

The threshold device is now 10 um long at the same W/L as before, so it follows the core at
every temperature, and the sense is 0.6u/1u. Its threshold difference against the 20 um units
grows at heat, which offsets the threshold's rise there. The loop OTA's tail is twice as wide,
which doubles every gm in the loop and its crossing, so the loop finishes what the boost leaves
in half the time. Tripling it rang at ff_hot. PDAC then settles within 1% 1.39 us after PD at
tt (startup bench, schematic), and the wake-up bench gives 1.00, 1.87 and 1.15 us at tt, ss_cold
and ff_hot.

## Mid-scale DNL on the second core

With the units at three times the current, the mid-scale DNL over six samples came out at most
0.0635 LSB at tt (trim bench, extracted core), 0.069 LSB at ss_cold and 0.043 LSB at ff_hot
(schematic core), inside the 0.1 LSB row at every corner. Note that the samples are new draws,
since the bias and reference gained devices ahead of the DAC in the netlist.

## Mid-scale DNL after the first stage's resizing

The first stage's cascodes and driver changed their finger counts in the drawn core (OTA design
notes), so the extracted core draws new mismatch samples again. The DNL row then read 0.101 LSB
at tt and 0.110 and 0.118 LSB at ss_cold on three of its 18 samples (sign-off run of f313280,
extracted core). The DAC itself is unchanged, and the same 12 schematic samples at ss_cold give 0.0047 to
0.121 LSB on the circuit of 39d9401 and on the resized one alike, so the row had been met by its
earlier draws. The rms of those 12 samples is 0.061 LSB. The mid-scale step weighs 63 units, so
that is a unit sigma of about 0.8% against the 0.4% of the budget, and a 3 sigma DNL near
0.18 LSB. The six samples a corner of the sign-off run give 0.066, 0.079 and 0.051 LSB rms at tt,
ss_cold and ff_hot. The row stands in signoff/pending. The unary top segments of the trim's
second version, which halve the carry's mismatch, are the fix.
