demo block for the sizing script tests
.subckt demo VDD VSS INP INN OUT PBIAS
XM1 x INP tail VDD sg13_lv_pmos w=20u l=1u ng=2 $ pair, gm/ID 19 at 5 uA [size pair]
XM2 OUT INN tail VDD sg13_lv_pmos w=20u l=1u ng=2 $ pair, gm/ID 19 at 5 uA [size pair]
XM3 x x VSS VSS sg13_lv_nmos w=1u l=1.5u $ load, I_F 4 for headroom [size load]
XM4 OUT x VSS VSS sg13_lv_nmos w=1u l=1.5u $ load, I_F 4 for headroom [size load]
XM5 tail PBIAS VDD VDD sg13_lv_pmos w=2u l=2u m=4 $ tail, strong inversion for matching [size tail]
* XM6 is a fixed-size switch and carries no marker
XM6 OUT VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
