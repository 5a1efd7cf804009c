* Power-on reset for the calibration logic

.subckt por VDD VSS RSTN

* Supply detector. The stack conducts the resistor's current near VDD = 0.75 V, where its
* weak-inversion overdrive rises with temperature as the threshold falls. RSTN cuts the
* resistor, so nothing flows once the reset is released.
XMcut rtop RSTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRdet rtop sense VSS rhigh w=0.5u l=50u
XMd1 sense VDD s1 VSS sg13_lv_nmos w=0.15u l=0.13u $ six in series trip near 0.75 V in weak inversion [size detector]
XMd2 s1 VDD s2 VSS sg13_lv_nmos w=0.15u l=0.13u $ six in series trip near 0.75 V in weak inversion [size detector]
XMd3 s2 VDD s3 VSS sg13_lv_nmos w=0.15u l=0.13u $ six in series trip near 0.75 V in weak inversion [size detector]
XMd4 s3 VDD s4 VSS sg13_lv_nmos w=0.15u l=0.13u $ six in series trip near 0.75 V in weak inversion [size detector]
XMd5 s4 VDD s5 VSS sg13_lv_nmos w=0.15u l=0.13u $ six in series trip near 0.75 V in weak inversion [size detector]
XMd6 s5 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ six in series trip near 0.75 V in weak inversion [size detector]

* trip
XMtn trip sense VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMtp trip sense VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* delay, rppd and MIM because both hold within 10% over the corners
XRd trip delay VSS rppd w=0.5u l=650u
XCd delay VSS cap_cmim w=40u l=40u

* output
XMbn delayb delay VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMbp delayb delay VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMon RSTN delayb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMop RSTN delayb VDD VDD sg13_lv_pmos w=1u l=0.13u

* wiring estimate
Xwire_sense sense VSS cparasitic c=2f
Xwire_delay delay VSS cparasitic c=3f
.ends por
