# Power-on reset design notes

## One threshold was too low

A single short NMOS against a rhigh pull-up tripped between 0.32 V (ff_hot) and 0.55 V
(ss_cold). A stack of six minimum devices against about 150 kohm trips in weak inversion with
an overdrive that rises with temperature while the threshold falls, which narrows the spread
to 0.67 to 0.86 V over the corners and the crossings of supply and temperature.

## Delay on a slow ramp

On a 100 us ramp the delay runs at VDD near 0.75 V, where the output inverter switches later
in its RC charge, and the first delay (rppd 770 um) reached 1.05 us at ss_cold. The resistor is
now 650 um long, and the delay is 0.56 to 0.97 us over both ramps and all corners.
