* Constant-gm bias with start-up, and the VREF/R_U reference for the trim DAC

.subckt bias VDD VSS PD VREF PBIAS PDAC

* power-down complement
XMpdn pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMpdp pdb PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* Beta multiplier. The core PMOS devices have the OTA input pair's length and current
* density, so the pair's gm follows 1/R_B. R_B, R_C and R_U are 26 kohm units of one rhigh.
XM1 pg pg VDD VDD sg13_lv_pmos w=1.84u l=1u $ the pair's 0.21 uA/um at 0.38 uA, gm/ID near 20 [size core_ref]
XM2 m2d pg sb sb sg13_lv_pmos w=7.36u l=1u ng=4 $ 4x core_ref in its own well, so I R_B is set by the gate-source drops alone [size core_deg]
XRB1 VDD rb1 VSS rhigh w=1u l=17.5u
XRB2 rb1 rb2 VSS rhigh w=1u l=17.5u
XRB3 rb2 rb3 VSS rhigh w=1u l=17.5u
XRB4 rb3 rb4 VSS rhigh w=1u l=17.5u
XRB5 rb4 rb5 VSS rhigh w=1u l=17.5u
XRB6 rb5 sb VSS rhigh w=1u l=17.5u
XSm2 vcn PD m2d VDD sg13_lv_pmos w=1u l=0.13u
XM3 c3 ng n3 VSS sg13_lv_nmos w=0.25u l=10u $ gm/ID near 6, so its 2.5 mV sigma moves the current under 2% [size core_mirror]
XM4 c4 ng n4 VSS sg13_lv_nmos w=0.25u l=10u $ same as core_mirror [size core_diode]
XM3C pg vcn c3 VSS sg13_lv_nmos w=0.5u l=2u $ cascode, an l = 2 um NMOS carries 19% more at 0.7 V than at 0.3 V [size core_casc]
XM4C ng vcn c4 VSS sg13_lv_nmos w=0.5u l=2u $ same as core_casc [size core_casc_diode]
XS3 n3 pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XS4 n4 pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Cascode gate line. The core current through R_C lifts vcn about 0.1 V above ng, which
* puts the mirrors' drains 0.2 to 0.45 V up over the corners.
XRC1 vcn rc1 VSS rhigh w=1u l=17.5u
XRC2 rc1 rc2 VSS rhigh w=1u l=17.5u
XRC3 rc2 rc3 VSS rhigh w=1u l=17.5u
XRC4 rc3 rc4 VSS rhigh w=1u l=17.5u
XRC5 rc4 rc5 VSS rhigh w=1u l=17.5u
XRC6 rc5 rc6 VSS rhigh w=1u l=17.5u
XRC7 rc6 rc7 VSS rhigh w=1u l=17.5u
XRC8 rc7 rc8 VSS rhigh w=1u l=17.5u
XRC9 rc8 rc9 VSS rhigh w=1u l=17.5u
XRC10 rc9 rc10 VSS rhigh w=1u l=17.5u
XRC11 rc10 ng VSS rhigh w=1u l=17.5u

* Start-up. kick is high after power-up and in PD, and pulls pg towards ng until the
* core's own NMOS line carries current, then the latch cuts every path.
XMst_kick pg kick nk VSS sg13_lv_nmos w=0.3u l=2u
XMst_en nk pdb ng VSS sg13_lv_nmos w=0.3u l=0.13u
XMst_sense kick ng ns VSS sg13_lv_nmos w=0.25u l=10u $ copy of core_diode, at least twice the hold's current at every corner [size start_sense]
XMst_cut ns pdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMst_hold kick kickb kh VDD sg13_lv_pmos w=0.15u l=20u
XMst_hold2 kh kickb VDD VDD sg13_lv_pmos w=0.15u l=20u
XMst_pd kick pdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMst_invn kickb kick VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMst_invp kickb kick VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* These capacitors start the latch in the kicking state on a supply ramp.
XMst_ck VDD kick VDD VDD sg13_lv_pmos w=1u l=1u
XMst_ckb VSS kickb VSS VSS sg13_lv_nmos w=1u l=1u

* NMOS line for the PBIAS sink, kept off ng so that the core settles in about 150 ns
XMnl_src nl pg nls VDD sg13_lv_pmos w=1.84u l=1u $ copy of core_ref [size line_source]
XSnl nls PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMnlc nl vcn nlb VSS sg13_lv_nmos w=0.5u l=2u $ same as core_casc [size line_casc]
XMnl nlb nl nln VSS sg13_lv_nmos w=0.25u l=10u $ same as core_diode [size line_diode]
XSnl2 nln pdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* PBIAS diode
XM5 c5 nl n5 VSS sg13_lv_nmos w=1.5u l=10u ng=6 $ 6x core_diode, 2.24 uA [size pbias_sink]
XM5C PBIAS vcn c5 VSS sg13_lv_nmos w=3u l=2u ng=6 $ 6x core_casc [size pbias_casc]
XS5 n5 pdb VSS VSS sg13_lv_nmos w=1u l=0.13u
XM6 PBIAS PBIAS VDD VDD sg13_lv_pmos w=1.8u l=2u $ narrower than 2u so that a 2u/2u device at PBIAS carries 2.5 uA [size pbias_diode]

* PBIAS slew boost, on from PD or power-up until the sense copy passes its threshold
XMq_sense yq1 PBIAS VDD VDD sg13_lv_pmos w=0.5u l=2u $ a quarter of the 2u/2u reference, 0.7 uA when settled [size pboost_sense]
XMq_scut yq PD yq1 VDD sg13_lv_pmos w=0.3u l=0.13u
XMq_ref yq ng nq VSS sg13_lv_nmos w=0.15u l=4u $ 0.6 uA threshold, so the boost stops near 80% of the final current [size pboost_ref]
XMq_cut nq enq VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMq_pd yq PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMq_invn enq yq VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMq_invp enq yq VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMq_cy VSS yq VSS VSS sg13_lv_nmos w=1u l=1u
XMq_ce VDD enq VDD VDD sg13_lv_pmos w=1u l=1u
XMpb_sw PBIAS enq npb VSS sg13_lv_nmos w=0.5u l=0.13u
XMpb_i npb ng npb2 VSS sg13_lv_nmos w=0.5u l=1u $ about 5 uA at tt, short to keep ng light [size pboost_sink]
XMpb_cut npb2 pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* VREF/R_U reference: 32 DAC units into R_U, so each unit carries VREF/R_U/32. R_U is 15
* units (about 390 kohm), so a unit carries about 24 nA and the trim step at the input is near
* 0.27 mV. The low R_U keeps the pole at ru well above the loop's crossing.
Xref rs PDAC VDD bias_units32
XSref ru PD rs VDD sg13_lv_pmos w=0.5u l=0.13u
XRU1 ru ru1 VSS rhigh w=1u l=17.5u
XRU2 ru1 ru2 VSS rhigh w=1u l=17.5u
XRU3 ru2 ru3 VSS rhigh w=1u l=17.5u
XRU4 ru3 ru4 VSS rhigh w=1u l=17.5u
XRU5 ru4 ru5 VSS rhigh w=1u l=17.5u
XRU6 ru5 ru6 VSS rhigh w=1u l=17.5u
XRU7 ru6 ru7 VSS rhigh w=1u l=17.5u
XRU8 ru7 ru8 VSS rhigh w=1u l=17.5u
XRU9 ru8 ru9 VSS rhigh w=1u l=17.5u
XRU10 ru9 ru10 VSS rhigh w=1u l=17.5u
XRU11 ru10 ru11 VSS rhigh w=1u l=17.5u
XRU12 ru11 ru12 VSS rhigh w=1u l=17.5u
XRU13 ru12 ru13 VSS rhigh w=1u l=17.5u
XRU14 ru13 ru14 VSS rhigh w=1u l=17.5u
XRU15 ru14 VSS VSS rhigh w=1u l=17.5u

* Current-mirror OTA that holds V(ru) at VREF and drives PDAC directly. PDAC, with about
* 14 pF of unit gates, is the dominant pole near 0.4 MHz. Every inner node is kept under
* 0.2 pF so that its pole lies above 2 MHz, which bounds the area of the mirrors and so
* their share of the offset.
XMt tail pg nt VDD sg13_lv_pmos w=4u l=1u $ 0.84 uA at the pair's density [size loop_tail]
XSt nt PD VDD VDD sg13_lv_pmos w=1u l=0.13u
XMa da ru tail tail sg13_lv_pmos w=4u l=4u $ 0.8 mV offset sigma as a pair, 0.1 pF on ru [size loop_pair_a]
XMb db VREF tail tail sg13_lv_pmos w=4u l=4u $ same as loop_pair_a [size loop_pair_b]
XMna ca da VSS VSS sg13_lv_nmos w=1u l=10u $ gm/ID near 9, pole near 4 MHz [size loop_diode_a]
XMnac da vcn ca VSS sg13_lv_nmos w=1u l=2u [size loop_casc_a]
XMnb cb db VSS VSS sg13_lv_nmos w=1u l=10u $ same as loop_diode_a [size loop_diode_b]
XMnbc db vcn cb VSS sg13_lv_nmos w=1u l=2u [size loop_casc_b]
XMno co da nno VSS sg13_lv_nmos w=1u l=10u $ same as loop_diode_a [size loop_sink]
XMnoc PDAC vcn co VSS sg13_lv_nmos w=1u l=2u [size loop_sink_casc]
XSno nno pdb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMnc cc db nnc VSS sg13_lv_nmos w=1u l=10u $ same as loop_diode_a [size loop_copy]
XMncc dc vcn cc VSS sg13_lv_nmos w=1u l=2u [size loop_copy_casc]
XSnc nnc pdb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMpc dc dc VDD VDD sg13_lv_pmos w=1u l=5u $ pole near 8 MHz [size loop_pdiode]
XMpo PDAC dc VDD VDD sg13_lv_pmos w=1u l=5u $ same as loop_pdiode [size loop_source]

* PDAC slew boost. A 2 um PMOS settles far faster than ru, so it senses PDAC itself and stops
* the boost once the line is within about 10 mV of its final value.
XMds zz1 PDAC VDD VDD sg13_lv_pmos w=2.8u l=2u $ W/L of 28 units, 0.67 uA when settled, so the boost stops near 90% [size dboost_sense]
XMds_cut zz PD zz1 VDD sg13_lv_pmos w=0.3u l=0.13u
XMdt zz ng nzt VSS sg13_lv_nmos w=0.15u l=4u $ 0.6 uA threshold [size dboost_ref]
XMdt_cut nzt den VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMdt_pd zz PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMd_invn den zz VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMd_invp den zz VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMd_cz VSS zz VSS VSS sg13_lv_nmos w=1u l=1u
XMd_cd VDD den VDD VDD sg13_lv_pmos w=1u l=1u
XMbs PDAC den nb VSS sg13_lv_nmos w=1u l=0.13u
XMbi nb ng nb2 VSS sg13_lv_nmos w=2u l=1u $ about twice the old 12 uA on the same gate area, so ng is no heavier [size dboost_sink]
XMbc nb2 pdb VSS VSS sg13_lv_nmos w=1u l=0.13u

* power-down pull-ups
XSpg pg pdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSng ng PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSpb PBIAS pdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSpdac PDAC pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSdc dc pdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* wiring estimate
Xwire_pg pg VSS cparasitic c=3f
Xwire_ng ng VSS cparasitic c=3f
Xwire_vcn vcn VSS cparasitic c=3f
Xwire_ru ru VSS cparasitic c=3f
.ends bias

* One reference unit, the DAC unit's device, each its own instance for its own mismatch
.subckt bias_unit DRAIN GATE SOURCE WELL
XM DRAIN GATE SOURCE WELL sg13_lv_pmos w=1u l=20u $ same as the DAC unit [size ref_unit]
.ends bias_unit

* binary groups of reference units
.subckt bias_units2 DRAIN GATE VDD
Xa DRAIN GATE VDD VDD bias_unit
Xb DRAIN GATE VDD VDD bias_unit
.ends bias_units2

.subckt bias_units4 DRAIN GATE VDD
Xa DRAIN GATE VDD bias_units2
Xb DRAIN GATE VDD bias_units2
.ends bias_units4

.subckt bias_units8 DRAIN GATE VDD
Xa DRAIN GATE VDD bias_units4
Xb DRAIN GATE VDD bias_units4
.ends bias_units8

.subckt bias_units16 DRAIN GATE VDD
Xa DRAIN GATE VDD bias_units8
Xb DRAIN GATE VDD bias_units8
.ends bias_units16

.subckt bias_units32 DRAIN GATE VDD
Xa DRAIN GATE VDD bias_units16
Xb DRAIN GATE VDD bias_units16
.ends bias_units32
