* 6-bit binary-weighted current trim DAC with half-LSB cell

.subckt trimdac VDD VSS PD PDAC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF OUTL OUTR

* unit groups, bit k from 2^k units
Xbit5 source5 PDAC VDD trimdac_units32
Xbit4 source4 PDAC VDD trimdac_units16
Xbit3 source3 PDAC VDD trimdac_units8
Xbit2 source2 PDAC VDD trimdac_units4
Xbit1 source1 PDAC VDD trimdac_units2
Xbit0 source0 PDAC VDD VDD trimdac_unit

* Two units in series give half a unit, so HALF moves the input by half an LSB.
Xhalf_top half_stack PDAC VDD VDD trimdac_unit
Xhalf_bottom source_half PDAC half_stack VDD trimdac_unit

* A set bit steers its units into OUTR, which lowers OUT. HALF steers the half cell into OUTL.
Xsteer5 VDD VSS source5 TRIM5 OUTL OUTR trimdac_steer
Xsteer4 VDD VSS source4 TRIM4 OUTL OUTR trimdac_steer
Xsteer3 VDD VSS source3 TRIM3 OUTL OUTR trimdac_steer
Xsteer2 VDD VSS source2 TRIM2 OUTL OUTR trimdac_steer
Xsteer1 VDD VSS source1 TRIM1 OUTL OUTR trimdac_steer
Xsteer0 VDD VSS source0 TRIM0 OUTL OUTR trimdac_steer
Xsteer_half VDD VSS source_half HALF OUTR OUTL trimdac_steer

.ends trimdac

* One current unit. Every unit is its own instance because the kit draws one dw, dl and
* threshold error per instance, and an m= line would give all its copies the same error.
.subckt trimdac_unit DRAIN GATE SOURCE WELL
XM DRAIN GATE SOURCE WELL sg13_lv_pmos w=1u l=20u $ 1 um keeps the 4 nm width error at 0.4%, 20 um keeps the channel quick at wake-up [size unit]
.ends trimdac_unit

* binary groups of units
.subckt trimdac_units2 DRAIN GATE VDD
Xa DRAIN GATE VDD VDD trimdac_unit
Xb DRAIN GATE VDD VDD trimdac_unit
.ends trimdac_units2

.subckt trimdac_units4 DRAIN GATE VDD
Xa DRAIN GATE VDD trimdac_units2
Xb DRAIN GATE VDD trimdac_units2
.ends trimdac_units4

.subckt trimdac_units8 DRAIN GATE VDD
Xa DRAIN GATE VDD trimdac_units4
Xb DRAIN GATE VDD trimdac_units4
.ends trimdac_units8

.subckt trimdac_units16 DRAIN GATE VDD
Xa DRAIN GATE VDD trimdac_units8
Xb DRAIN GATE VDD trimdac_units8
.ends trimdac_units16

.subckt trimdac_units32 DRAIN GATE VDD
Xa DRAIN GATE VDD trimdac_units16
Xb DRAIN GATE VDD trimdac_units16
.ends trimdac_units32

.subckt trimdac_steer VDD VSS SOURCE SEL OUTL OUTR
XML OUTL SEL SOURCE VDD sg13_lv_pmos w=0.5u l=0.13u $ steering, under 1 uA
XMR OUTR select_n SOURCE VDD sg13_lv_pmos w=0.5u l=0.13u
XMN select_n SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP select_n SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends trimdac_steer
