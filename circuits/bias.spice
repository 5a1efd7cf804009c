* Constant-gm bias with start-up, and the VREF/R_U reference for the trim DAC

.subckt bias VDD VSS PD VREF PBIAS PDAC

* power-down complement
XMpdn pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMpdp pdb PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* beta multiplier, PMOS core at the OTA input pair's density
XM1 pg pg VDD VDD sg13_lv_pmos w=1.84u l=1u $ pair's density at 0.38 uA, gm/ID near 20 [size core_ref]
XM2 vcn pg sb sb sg13_lv_pmos w=7.36u l=1u ng=4 $ 4x core_ref, own well so its source drop sets gm [size core_deg]
XRB1 VDD rb1 VSS rhigh w=1u l=17.5u
XRB2 rb1 rb2 VSS rhigh w=1u l=17.5u
XRB3 rb2 rb3 VSS rhigh w=1u l=17.5u
XRB4 rb3 rb4 VSS rhigh w=1u l=17.5u
XRB5 rb4 rb5 VSS rhigh w=1u l=17.5u
XRB6 rb5 sb VSS rhigh w=1u l=17.5u
XM3 c3 ng n3 VSS sg13_lv_nmos w=0.25u l=10u $ gm/ID near 6, so its 2.5 mV sigma costs under 2% of current [size core_mirror]
XM4 c4 ng n4 VSS sg13_lv_nmos w=0.25u l=10u $ same as core_mirror [size core_diode]
XM3C pg vcn c3 VSS sg13_lv_nmos w=0.5u l=2u $ cascode, the NMOS drain current moves 14% from 0.3 to 0.7 V without it [size core_casc]
XM4C ng vcn c4 VSS sg13_lv_nmos w=0.5u l=2u $ same as core_casc [size core_casc_diode]
XS3 n3 pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XS4 n4 pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* cascode bias: core_deg's current through 15 resistor units lifts vcn about 0.16 V
* above ng, so the mirrors' drains sit near 0.12 V at every corner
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

* start-up: kick is high from power-up or PD until the core's NMOS line carries current
XMst_kick pg kick nk VSS sg13_lv_nmos w=0.3u l=2u
XMst_en nk pdb ng VSS sg13_lv_nmos w=0.3u l=0.13u
XMst_sense kick ng ns VSS sg13_lv_nmos w=0.25u l=10u $ copy of core_diode, flips the latch well before the final current [size start_sense]
XMst_cut ns pdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMst_hold kick kickb VDD VDD sg13_lv_pmos w=0.15u l=20u
XMst_pd kick pdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMst_invn kickb kick VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMst_invp kickb kick VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMst_ck VDD kick VDD VDD sg13_lv_pmos w=1u l=1u
XMst_ckb VSS kickb VSS VSS sg13_lv_nmos w=1u l=1u

* NMOS line for the PBIAS sink and the thresholds, kept off the core's loop so the core settles fast
XMnl_src nl pg nls VDD sg13_lv_pmos w=1.84u l=1u $ copy of core_ref [size line_source]
XSnl nls PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMnlc nl vcn nlb VSS sg13_lv_nmos w=0.5u l=2u $ same as core_casc [size line_casc]
XMnl nlb nl nln VSS sg13_lv_nmos w=0.25u l=10u $ same as core_diode [size line_diode]
XSnl2 nln pdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* PBIAS diode, a copy of the OTA's 2u/2u reference
XM5 c5 nl n5 VSS sg13_lv_nmos w=1.5u l=10u ng=6 $ 6x core_diode [size pbias_sink]
XM5C PBIAS vcn c5 VSS sg13_lv_nmos w=3u l=2u ng=6 $ 6x core_casc [size pbias_casc]
XS5 n5 pdb VSS VSS sg13_lv_nmos w=1u l=0.13u
XM6 PBIAS PBIAS VDD VDD sg13_lv_pmos w=1.87u l=2u $ a 2u/2u device at PBIAS carries 2.5 uA [size pbias_diode]

* PBIAS slew boost, latched off once the diode carries about half its current
XMq_sense yq PBIAS VDD VDD sg13_lv_pmos w=0.5u l=2u $ quarter of pbias_diode [size pboost_sense]
XMq_ref yq ng nq VSS sg13_lv_nmos w=0.15u l=4u $ 0.3 uA threshold [size pboost_ref]
XMq_cut nq enq VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMq_pd yq PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMq_invn enq yq VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMq_invp enq yq VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMq_cy VSS yq VSS VSS sg13_lv_nmos w=1u l=1u
XMq_ce VDD enq VDD VDD sg13_lv_pmos w=1u l=1u
XMpb_sw PBIAS enq npb VSS sg13_lv_nmos w=0.5u l=0.13u
XMpb_i npb ng npb2 VSS sg13_lv_nmos w=0.5u l=1u $ about 2.5 uA, short to keep the core's NMOS line light [size pboost_sink]
XMpb_cut npb2 pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* VREF/R_U reference: 32 DAC units into R_U, held at VREF by a current-mirror OTA
XMref rs PDAC VDD VDD sg13_lv_pmos w=0.5u l=20u m=32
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
XRU12 ru11 VSS VSS rhigh w=1u l=17.5u

XMt tail pg nt VDD sg13_lv_pmos w=1.2u l=1u $ 0.25 uA [size loop_tail]
XSt nt PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMa da ru tail tail sg13_lv_pmos w=2u l=4u $ 1.1 mV offset sigma as a pair [size loop_pair_a]
XMb db VREF tail tail sg13_lv_pmos w=2u l=4u $ same as loop_pair_a [size loop_pair_b]
XMna ca da VSS VSS sg13_lv_nmos w=0.15u l=8u $ gm/ID near 9 to keep mirror offset low [size loop_diode_a]
XMnac da vcn ca VSS sg13_lv_nmos w=0.2u l=2u $ core_casc's density [size loop_casc_a]
XMnb cb db VSS VSS sg13_lv_nmos w=0.15u l=8u $ same as loop_diode_a [size loop_diode_b]
XMnbc db vcn cb VSS sg13_lv_nmos w=0.2u l=2u $ same as loop_casc_a [size loop_casc_b]
XMno co da nno VSS sg13_lv_nmos w=0.6u l=8u ng=4 $ 4x loop_diode_a [size loop_sink]
XMnoc PDAC vcn co VSS sg13_lv_nmos w=0.8u l=2u ng=4 $ 4x loop_casc_a [size loop_sink_casc]
XSno nno pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMnc cc db nnc VSS sg13_lv_nmos w=0.15u l=8u $ same as loop_diode_a [size loop_copy]
XMncc dc vcn cc VSS sg13_lv_nmos w=0.2u l=2u $ same as loop_casc_a [size loop_copy_casc]
XSnc nnc pdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMpc dc dc VDD VDD sg13_lv_pmos w=0.3u l=4u $ short enough to keep its pole above 4 MHz [size loop_pdiode]
XMpo PDAC dc VDD VDD sg13_lv_pmos w=1.2u l=4u ng=4 $ 4x loop_pdiode [size loop_source]

* PDAC slew boost, latched off once a short copy of the DAC unit carries about half its current
XMds zz1 PDAC VDD VDD sg13_lv_pmos w=1.4u l=2u $ 28 units' W/L at nearly the 20u unit's threshold, trips near a third of the final current [size dboost_sense]
XMds_cut zz PD zz1 VDD sg13_lv_pmos w=0.3u l=0.13u
XMdt zz ng nzt VSS sg13_lv_nmos w=0.15u l=4u $ 0.15 uA threshold [size dboost_ref]
XMdt_cut nzt den VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMdt_pd zz PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMd_invn den zz VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMd_invp den zz VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMd_cz VSS zz VSS VSS sg13_lv_nmos w=1u l=1u
XMd_cd VDD den VDD VDD sg13_lv_pmos w=1u l=1u
XMbs PDAC den nb VSS sg13_lv_nmos w=0.5u l=0.13u
XMbi nb ng nb2 VSS sg13_lv_nmos w=2u l=2u $ 4 to 12 uA over the corners, slews PDAC near 1 V/us [size dboost_sink]
XMbc nb2 pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* power-down pull-ups
XSpg pg pdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSng ng PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSpb PBIAS pdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSpdac PDAC pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSdc dc pdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u

.ends bias
