# Convergence notes

## Static benches at ss_cold

The DC benches (transfer, headroom, psrr and the operating point of the others) failed to
find an operating point at ss_cold, where the power-down switches and the long rhigh strings
leave nodes that only a junction's reverse leakage ties to a supply. ngspice's default gmin
stepping gave up on them. Every run now sets `rshunt=1e12` in the sign-off configuration's
[spice] options. This adds 1 Tohm from every node to ground, which is 0.3 pA at VREF and far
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
