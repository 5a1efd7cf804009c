* 6-bit binary-weighted current trim DAC with half-LSB cell
.include circuits/dacunit.spice

.subckt trimdac VDD VSS PD PDAC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF OUTL OUTR

* unit groups, bit k from 2^k units
Xbit5 source5 PDAC VDD dac_units32
Xbit4 source4 PDAC VDD dac_units16
Xbit3 source3 PDAC VDD dac_units8
Xbit2 source2 PDAC VDD dac_units4
Xbit1 source1 PDAC VDD dac_units2
Xbit0 source0 PDAC VDD VDD dac_unit

* Two units in series give half a unit, so HALF moves the input by half an LSB.
Xhalf source_half PDAC VDD PD VSS dac_half

* A set bit steers its units into OUTR, which lowers OUT. HALF steers the half cell into OUTL.
Xsteer5 VDD VSS source5 TRIM5 OUTL OUTR trimdac_steer
Xsteer4 VDD VSS source4 TRIM4 OUTL OUTR trimdac_steer
Xsteer3 VDD VSS source3 TRIM3 OUTL OUTR trimdac_steer
Xsteer2 VDD VSS source2 TRIM2 OUTL OUTR trimdac_steer
Xsteer1 VDD VSS source1 TRIM1 OUTL OUTR trimdac_steer
Xsteer0 VDD VSS source0 TRIM0 OUTL OUTR trimdac_steer
Xsteer_half VDD VSS source_half HALF OUTR OUTL trimdac_steer

.ends trimdac

.subckt trimdac_steer VDD VSS SOURCE SEL OUTL OUTR
XML OUTL SEL SOURCE VDD sg13_lv_pmos w=0.5u l=0.13u $ steering, under 1 uA
XMR OUTR select_n SOURCE VDD sg13_lv_pmos w=0.5u l=0.13u
XMN select_n SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP select_n SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends trimdac_steer
