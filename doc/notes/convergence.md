# Convergence notes

## Static benches at ss_cold

The DC benches (transfer, headroom, psrr and the operating point of the others) failed to
find an operating point at ss_cold, where the power-down switches and the long rhigh strings
leave nodes that only a junction's reverse leakage ties to a supply. ngspice's default gmin
stepping gave up on them. Every run then set `rshunt=1e12` in the sign-off configuration's
[spice] options (1e11 since the crossings, below). This adds 1 Tohm from every node to ground, which is 0.3 pA at VREF and far
below any current that a bench measures.

## A .control block that ran the transient twice

The first calibrate deck had a `.tran` card and a `run` command inside `.control`, which ran
the whole 20 us transient twice. The deck now measures with `.meas` cards and has no control
block.

## Transient operating point stuck at VREF

After R_U grew from 12 to 15 units, the loop bench at ss_cold no longer found an operating
point. Gmin and source stepping failed as before, and the transient fallback then stopped
with "timestep too small" at the VREF node, which only a 10 ohm source resistance loads.
Every run now also sets `cshunt=1e-16`, 0.1 fF from every node to ground, which gives the
fallback a time constant at every node. The phase margin at ss_cold is 68.33 degrees with it,
against 68.36 degrees from a run without it where a second attempt at the operating point
happened to succeed (hand copies of the sign-off deck).

## Operating point at ss_cold reached only by the transient fallback

At ss_cold every DC bench of the whole front end still fails direct Newton, dynamic and true
gmin stepping and source stepping, and ngspice then finds the operating point by its
transient fallback. We traced it in copies of the headroom deck (scratch folder outside the
repository, op only). Taking out any one of the bias, the comparator or the power-on reset
lets dynamic gmin stepping converge, and taking out the core, the DAC reference, the switches
or the network does not. Those three blocks are the ones with regenerative loops, and at
0 C on slow devices their off transistors leak femtoamps, so nodes such as the comparator's
tail and the reset's cut resistor are tied to a supply only by the 1 Tohm rshunt.

The comparator's NAND hold latch is the state that matters. With CMPCLK low both its inputs
are high, so CMP can hold either level, and a DC solution does not say which. When gmin
stepping does converge (with `.nodeset` on the latch, or with `itl1=1000`), it lands on the
latch's metastable point, CMP and its complement both at 0.527 V. The transient fallback
lands on one of the two stable states, and which one depends on solver settings: with
`gmin=1e-13` CMP came out high, with `abstol=1e-13` low. A nodeset on the latch, inside the
comparator or at the top level, did not move direct Newton to a solution.

We first kept the fallback and added no nodesets, because the DC benches do not depend on that
state (see the next section for the case that changed this). In every variant the start-up latch of the bias was released (its kick node within
9 uV of ground), RSTN was at VDD, and OUT agreed to 5 uV (0.293686 V at 0 mV in). CMP drives
only the inverter that stands for the logic's input, and no DC bench reads a supply current.
The calibrate and supply benches start from a supply ramp, where the latch state comes from
the ramp itself, and the SAR logic only reads CMP after a strobe. The extracted core adds
wiring capacitance and device nodes but no latch.

## A crossing where the fallback failed

At ss_passives_fast (slow devices, 1.08 V, 0 C, fast passives) the trim bench's second
mismatch sample found no operating point at code 31: every stepping method failed and the
transient fallback stopped with "timestep too small" (`make crossings`). In hand copies of
that deck (scratch folder outside the repository) the boost latches were off and the start-up
latch released at the codes that did converge. With `rshunt=1e11` every code converged by
source stepping, with span 8.302 mV and step 0.2636 mV, against 8.299 mV and 0.2635 mV from a
copy with `cshunt=1e-15`, where the fallback succeeded. Source stepping left the comparator's
hold latch on its metastable point (CMP at 0.53 V), as gmin stepping did at ss_cold. A
`.nodeset` on the latch, at the top level or inside the comparator, did not change that. The
whole sign-off run then failed the same way at ss_cold on the trim bench's first mismatch
sample, where `rshunt=1e11` again converged every code by source stepping (span 8.431 mV,
DNL 0.135 LSB). Both configurations now set `rshunt=1e11`, 10 pS from every node to ground.
That is 3 pA at VREF and 12 pA at a node at VDD, a few nanoamps over the whole circuit in
power-down against the 2 uA limit, and far below the currents that the DC benches compare.
With it, 31 of the 32 DC runs at ss_cold (trim, transfer, headroom, loop, psrr, pretrim,
refloop and noise with their samples, `signoff sim ... --corner ss_cold`) converged without
the fallback, and the last (trim, sample 6) converged through it. The comparator's hold latch
sits on its metastable point in those runs, which no DC figure reads. The
offset record and the crossings before this change ran with `rshunt=1e12`. The calibrate
bench starts from a supply ramp at 0 V, where the option moves only leakage-sized currents.
