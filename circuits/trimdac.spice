* 6-bit binary-weighted current trim DAC with half-LSB cell

.subckt trimdac VDD VSS PD PDAC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF OUTL OUTR

* unit sources, 10 um2 each so that a unit's sigma stays near 0.4%
XMU5 source5 PDAC VDD VDD sg13_lv_pmos w=0.5u l=20u m=32 $ 32 units [size unit5]
XMU4 source4 PDAC VDD VDD sg13_lv_pmos w=0.5u l=20u m=16 $ 16 units [size unit4]
XMU3 source3 PDAC VDD VDD sg13_lv_pmos w=0.5u l=20u m=8 $ 8 units [size unit3]
XMU2 source2 PDAC VDD VDD sg13_lv_pmos w=0.5u l=20u m=4 $ 4 units [size unit2]
XMU1 source1 PDAC VDD VDD sg13_lv_pmos w=0.5u l=20u m=2 $ 2 units [size unit1]
XMU0 source0 PDAC VDD VDD sg13_lv_pmos w=0.5u l=20u $ one unit, IU [size unit0]
XMUH1 half_stack PDAC VDD VDD sg13_lv_pmos w=0.5u l=20u $ two units in series give half a unit, so HALF moves the input by half an LSB [size half_top]
XMUH2 source_half PDAC half_stack VDD sg13_lv_pmos w=0.5u l=20u $ second of the stack [size half_bottom]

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
