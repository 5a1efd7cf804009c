# Comparator design notes

## Kickback made a 10 mV offset

When the tail switch turns on, the tail node rises by about 0.7 V and couples some 50 fC into
each input gate. INP sits on the amplifier's 2 pF and INN on the 10 ohm VREF source, so only
INP moved, and the comparator's offset with these sources was -9.7 mV at tt (hand deck with a
1 kohm and 2 pF INP). Each input now reaches its gate through 28 kohm of rhigh with 0.5 pF of
MIM at the gate, so both gates take the same kick during the decision and recover in about
15 ns. The offset with the real sources is now a few microvolts at every corner.

## Decision set by numerical noise

With a 4 um minimum-length tail switch the pair charged its drains to the latch threshold in
about 50 ps, the integration gain was near 5, and the outcome for inputs within 2 mV of the
threshold changed from run to run of the input value (not monotonic). A 1 um by 1 um tail
limits the pair current so the drains integrate for about a nanosecond, and decisions are
monotonic down to 0.25 mV. The bench also needs a 0.2 ns maximum step: with 1 ns the same
circuit gave non-monotonic decisions again.

## Leakage at ff_hot

The first bound on the comparator's static current was 0.1 uA. At ff_hot the comparator
draws 0.16 uA late in evaluation (`signoff sim signoff/sense.toml comparator --corner
ff_hot`), which is subthreshold leakage of the latched stage and not a bias path, since it
is 4 nA at tt. The row now bounds the current at 0.5 uA, well under any standing bias
current, and the leakage is counted again in the power-down current. The same run with six
mismatch samples gave offsets from -2.82 to 1.86 mV, a sample sigma of 1.94 mV against the
1.5 mV budget. The offset reaches the input divided by the integration gain of at least 110,
so this term's sigma at the input grows from 14 to about 18 uV.
