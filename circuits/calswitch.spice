* Calibration switches of the current-sense front end
.subckt calswitch VDD VSS PD CAL OPEN CMPCLK SENSEP SENSEN R1A R3A TAPN TAPP INN INP

* Sense and ground switches
* sense_on = CAL nor PD, ground_on = CAL and not PD, so in power-down all four are open.
XMcal_n cal_n CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic [size logic_n]
XMcal_p cal_n CAL VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum logic, twice the nmos [size logic_p]

XMsense_nor_n1 sense_on CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic [size logic_n]
XMsense_nor_n2 sense_on PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic [size logic_n]
XMsense_nor_p1 sense_nor_mid CAL VDD VDD sg13_lv_pmos w=2u l=0.13u $ series pair of a NOR, 0.3 pF of switch gate in 5 ns [size nor_p]
XMsense_nor_p2 sense_on PD sense_nor_mid VDD sg13_lv_pmos w=2u l=0.13u $ series pair of a NOR, 0.3 pF of switch gate in 5 ns [size nor_p]
Xsense_wire sense_on VSS cparasitic c=20f

XMground_nor_n1 ground_on cal_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic [size logic_n]
XMground_nor_n2 ground_on PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic [size logic_n]
XMground_nor_p1 ground_nor_mid cal_n VDD VDD sg13_lv_pmos w=2u l=0.13u $ series pair of a NOR [size nor_p]
XMground_nor_p2 ground_on PD ground_nor_mid VDD sg13_lv_pmos w=2u l=0.13u $ series pair of a NOR [size nor_p]

XMS_P R3A sense_on SENSEP VSS sg13_lv_nmos w=100u l=0.13u ng=20 $ S_P, 9 ohm at ss and 100 C against R1/1000, shortest L leaks least [size sense]
XMS_N R1A sense_on SENSEN VSS sg13_lv_nmos w=100u l=0.13u ng=20 $ S_N, 9 ohm at ss and 100 C against R1/1000, shortest L leaks least [size sense]
XMS_G1 R1A ground_on VSS VSS sg13_lv_nmos w=4u l=0.13u $ S_G, 200 ohm, equal on both sides so it cancels [size ground]
XMS_G3 R3A ground_on VSS VSS sg13_lv_nmos w=4u l=0.13u $ S_G, 200 ohm, equal on both sides so it cancels [size ground]

* Strobe delay
* X falls through the rppd resistor once CMPCLK rises and is pulled up again at once
* when it falls. rppd spreads 10% over the corners against 25% for rhigh, which keeps the
* delay between 100 ns (comparator decision) and 300 ns.
XMdelay_p X CMPCLK VDD VDD sg13_lv_pmos w=1u l=0.13u $ recharges 1 pF in a few ns [size delay_p]
XMdelay_n X CMPCLK delay_r VSS sg13_lv_nmos w=1u l=0.13u $ on-resistance far below the delay resistor [size delay_n]
XRdelay delay_r VSS VSS rppd w=0.5u l=355u $ 180 kOhm, with the 1 pF below
XCdelay X VSS cap_cmim w=26u l=26u $ 1 pF, keeps the resistor short
XMstrobed_n strobed X VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic [size logic_n]
XMstrobed_p strobed X VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum logic, twice the nmos [size logic_p]

* Effective open signal
* short_on = OPEN and not strobed, fb_on its complement
XMopen_n open_n OPEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic [size logic_n]
XMopen_p open_n OPEN VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum logic, twice the nmos [size logic_p]
XMshort_nor_n1 short_on open_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic [size logic_n]
XMshort_nor_n2 short_on strobed VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic [size logic_n]
XMshort_nor_p1 short_nor_mid open_n VDD VDD sg13_lv_pmos w=2u l=0.13u $ series pair of a NOR [size nor_p]
XMshort_nor_p2 short_on strobed short_nor_mid VDD sg13_lv_pmos w=2u l=0.13u $ series pair of a NOR [size nor_p]
XMfb_n fb_on short_on VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic [size logic_n]
XMfb_p fb_on short_on VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum logic, twice the nmos [size logic_p]
Xshort_wire short_on VSS cparasitic c=5f
Xfb_wire fb_on VSS cparasitic c=5f

* Input switches
* S_D is always on and matches S_FB, so both OTA inputs see the same resistance and charge.
XMS_FB INN fb_on TAPN VSS sg13_lv_nmos w=4u l=0.13u $ S_FB, 200 ohm, small against R1 in noise [size feedback]
XMS_D INP VDD TAPP VSS sg13_lv_nmos w=4u l=0.13u $ S_D, dummy equal to S_FB [size feedback]
XMS_SH INN short_on INP VSS sg13_lv_nmos w=2u l=0.13u $ S_SH, only shorts the two inputs [size short]
.ends calswitch
