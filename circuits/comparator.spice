* StrongARM comparator with PMOS inputs and a NAND hold latch

.subckt comparator VDD VSS CLK INP INN CMP

* clock: the tail conducts and the resets release while CLK is high
XMckn clkb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XMckp clkb CLK VDD VDD sg13_lv_pmos w=2u l=0.13u

* Input isolation. The tail's rise kicks about 50 fC into each gate, and INP (2 pF behind
* the OTA) and INN (10 ohm VREF) would take it differently, as an input offset.
* Each gate gets its own 0.5 pF behind 28 kohm, so the kick is common mode at the decision.
XRinp INP inp_gate VSS rhigh w=0.5u l=10u
XRinn INN inn_gate VSS rhigh w=0.5u l=10u
XCinp inp_gate VSS cap_cmim w=18u l=18u
XCinn inn_gate VSS cap_cmim w=18u l=18u

* StrongARM. The INN side's output (outp) rises first when INP is above INN.
XMtail tail clkb VDD VDD sg13_lv_pmos w=1u l=1u $ limits the pair current so its drains integrate for about 1 ns [size tail]
XMinp xn inp_gate tail VDD sg13_lv_pmos w=16u l=1u ng=4 $ 0.55 mV sigma each, about 0.8 mV as a pair [size pair_p]
XMinn xp inn_gate tail VDD sg13_lv_pmos w=16u l=1u ng=4 $ same as pair_p [size pair_n]
XMlpn outn outp xn VDD sg13_lv_pmos w=4u l=0.5u $ 1.6 mV sigma, divided by the pair's gain [size latch_p]
XMlpp outp outn xp VDD sg13_lv_pmos w=4u l=0.5u $ same as latch_p [size latch_p2]
XMlnn outn outp VSS VSS sg13_lv_nmos w=4u l=0.5u $ 2.8 mV sigma, divided by the pair's gain [size latch_n]
XMlnp outp outn VSS VSS sg13_lv_nmos w=4u l=0.5u $ same as latch_n [size latch_n2]

* precharge to VSS while CLK is low
XMrxn xn clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMrxp xp clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMron outn clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMrop outp clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* equal loads on both outputs, active low set and reset
XMbnn setb outp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMbnp setb outp VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMbrn resetb outn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMbrp resetb outn VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* NAND latch, CMP = NAND(setb, hold)
XMq1n CMP setb q1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMq2n q1 hold VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMq1p CMP setb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMq2p CMP hold VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMh1n hold resetb h1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMh2n h1 CMP VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMh1p hold resetb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMh2p hold CMP VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* wiring estimate
Xwire_tail tail VSS cparasitic c=2f
Xwire_outn outn VSS cparasitic c=1f
Xwire_outp outp VSS cparasitic c=1f
Xwire_cmp CMP VSS cparasitic c=2f
.ends comparator
