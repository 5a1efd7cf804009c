# Bias design notes

Failures met while designing circuits/bias.spice, with what fixed each one. The runs
were hand decks under the bias run folder and, at the end, `signoff sim signoff/sense.toml
startup`.

## PDAC boost stopped late and overshot

The first slew boost for PDAC compared V(ru) with VREF in a small comparator. After PD fell,
the loop OTA's tail coupled a 0.4 V spike into ru, which tripped the comparator at once, and
once that was blanked the comparator still needed about 120 ns to charge its diode node from
zero. PDAC ran 150 mV past its final value and the DAC unit current went to three times its
final value, with a slow recovery through the 0.3 uA loop output. The boost now senses PDAC
directly with a 2 um long PMOS, whose threshold is within about 8 mV of the 20 um unit's,
against a threshold taken from the core, and latches itself off. PDAC settles in 0.9 to
1.2 us after PD falls instead of 1.5 to 2.5 us.

## Mirror fingers of unequal width

The loop OTA's 1:4 NMOS mirror used one 0.5 um device against one 2 um device. At ss_cold
the copy carried 5.4 times the diode current instead of 4, and V(ru) sat 14 mV above VREF
(4.7% on the DAC unit current). Every ratioed pair in the block now uses fingers of one width
(ng), and V(ru) is within 3 mV of VREF at every corner.

## NMOS drain current depends on Vds

An sg13_lv_nmos at l = 2 um carries 19% more current at Vds = 0.7 V than at 0.3 V, and 14%
more at l = 4 um, even in weak inversion. The plain core mirror moved IB by 6.5% between
1.08 and 1.32 V. The NMOS mirrors are now low-voltage cascodes whose gate line vcn is the core
diode's drop plus the core current through 11 rhigh units, so the bias tracks the corners
without another branch. The supply sensitivity is now about 1.6% over the same range.

## Start-up released too early

The first start-up latch sensed the core through a PMOS on pg while the kick device also
pulled pg. The sense saw the kick rather than the core, released it within 20 ns, and the core
crept up from nearly zero current for microseconds. The kick now connects pg to ng, which
limits itself as the two lines meet, and the latch senses ng through a copy of the core diode.

## Slow core line

The PBIAS sink (six core-diode fingers at l = 10 um) and the boost thresholds hung on ng, and
the core settled with a 250 ns time constant (measured by an AC current into ng). They now sit
on their own line nl, fed by a PMOS copy of the core, and the core line settles in about
150 ns.

## Boost latch floated on a fast ramp

On a 1 us supply ramp at ss_cold the PDAC boost latch node rose with VDD to mid-supply, the
boost never turned on, and PDAC took 3.6 us to settle. A small MOS capacitor now holds each
boost latch in its enabled state at power-up (zz to VSS, den to VDD, and the same on the PBIAS
boost). PDAC now settles 1.0 us after the end of that ramp.

## Loop bandwidth is set by the 20 um reference units

The reference units have their transit frequency near 0.8 MHz, and their charge partition
adds phase lag in the feedback path near the loop's crossover. The loop crosses at 0.77 to
0.85 MHz with 46 to 56 degrees of phase margin. A faster loop would need reference devices
unlike the DAC units, which would break the current ratio.
