* Trim DAC current unit and its binary groups, shared by the DAC and its VREF/R_U reference
* The bias and the DAC both include this file, and ngspice ignores the second copy of each
* subcircuit in a deck that holds both.

* Every unit is its own instance because the kit draws one dw, dl and threshold error per
* instance, and an m= line would give all its copies the same error.
.subckt dac_unit DRAIN GATE SOURCE WELL
XM DRAIN GATE SOURCE WELL sg13_lv_pmos w=1u l=20u $ 1 um keeps the 4 nm width error at 0.4%, 20 um keeps the channel quick at wake-up [size unit]
.ends dac_unit

.subckt dac_units2 DRAIN GATE VDD
Xa DRAIN GATE VDD VDD dac_unit
Xb DRAIN GATE VDD VDD dac_unit
.ends dac_units2

.subckt dac_units4 DRAIN GATE VDD
Xa DRAIN GATE VDD dac_units2
Xb DRAIN GATE VDD dac_units2
.ends dac_units4

.subckt dac_units8 DRAIN GATE VDD
Xa DRAIN GATE VDD dac_units4
Xb DRAIN GATE VDD dac_units4
.ends dac_units8

.subckt dac_units16 DRAIN GATE VDD
Xa DRAIN GATE VDD dac_units8
Xb DRAIN GATE VDD dac_units8
.ends dac_units16

.subckt dac_units32 DRAIN GATE VDD
Xa DRAIN GATE VDD dac_units16
Xb DRAIN GATE VDD dac_units16
.ends dac_units32

* Half unit: two units in series. In power-down both are off and the middle node would float,
* which stalls the transient solver, so an NMOS holds it at VSS. A thick-oxide device leaks
* 16 pA at ff_hot, about 0.1% of the half unit, where a thin-oxide one leaks nanoamps.
.subckt dac_half DRAIN GATE VDD PD VSS
Xtop middle GATE VDD VDD dac_unit
Xbottom DRAIN GATE middle VDD dac_unit
XMkeep middle PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends dac_half
