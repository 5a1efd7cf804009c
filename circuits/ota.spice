* Two-stage Miller OTA, PMOS input pair into a folded-cascode first stage

.subckt ota VDD VSS PD PBIAS PCAS INP INN OUT LOADL LOADR

* Tail, cascoded on PCAS like the bias's PBIAS diode, so that its copy of the diode current
* holds over the supply range
XM5 d5 PBIAS VDD VDD sg13_lv_pmos w=80u l=2u ng=10 $ 2.5x pbias_diode in its fingers [size tail]
XM5C tail PCAS d5 VDD sg13_lv_pmos w=120u l=0.5u ng=10 $ 2.5x pbias_cascode in its fingers [size tail_cascode]
XM1 LOADL INN tail VDD sg13_lv_pmos w=216u l=1u ng=18 $ deep in weak inversion, wide for flicker noise and for a gm that dwarfs the sinks' and mirror's [size pair_n]
XM2 LOADR INP tail VDD sg13_lv_pmos w=216u l=1u ng=18 $ same as pair_n [size pair_p]

* Folded first stage. With the pair's gates at ground its drains must sit near 0.15 V,
* so they land on the sources of NMOS cascodes rather than on a diode load.
XM3 LOADL VBN VSS VSS sg13_lv_nmos w=60u l=2u ng=10 $ pair current plus the fold, wide for a low saturation voltage when hot [size sink_n]
XM4 LOADR VBN VSS VSS sg13_lv_nmos w=60u l=2u ng=10 $ same as sink_n [size sink_p]
XM3C fold_l VCN LOADL VSS sg13_lv_nmos w=15u l=0.5u ng=3 $ fold current, wide for a low saturation voltage when hot at 1.08 V, short so that its threshold limits the sinks' leakage in power-down [size casc_n]
XM4C stage1 VCN LOADR VSS sg13_lv_nmos w=15u l=0.5u ng=3 $ same as casc_n [size casc_p]

* cascoded PMOS mirror on top, wide-swing
XM7 mirror_l fold_l VDD VDD sg13_lv_pmos w=20u l=2u ng=2 $ fold current [size mirror_l]
XM8 mirror_r fold_l VDD VDD sg13_lv_pmos w=20u l=2u ng=2 $ same as mirror_l [size mirror_r]
XM7C fold_l VCP mirror_l VDD sg13_lv_pmos w=90u l=0.5u ng=9 $ fold current, wide because it shares the mirror's source-gate drop with XM7 [size mcasc_l]
XM8C stage1 VCP mirror_r VDD sg13_lv_pmos w=90u l=0.5u ng=9 $ same as mcasc_l [size mcasc_r]

* Second stage. OUT sits at VREF at zero input, so the NMOS at OUT must stay in weak
* inversion. The driver is a PMOS whose source-gate drop sets the first-stage output, which
* must stay between the NMOS and PMOS cascodes' saturation limits at 1.08 V and over twice the
* typical bias current, so the driver runs at about the mirror's drop.
XM6 OUT stage1 VDD VDD sg13_lv_pmos w=32u l=1u ng=4 $ the output sink's current at about the mirror's source-gate drop [size driver]
XM9 OUT VBN VSS VSS sg13_lv_nmos w=64u l=2u ng=8 $ 16x the VBN diode, re-ratioed for its higher drain voltage at OUT [size out_sink]

* bias for the sinks
XM10 VBN PBIAS VDD VDD sg13_lv_pmos w=4u l=2u $ an eighth of the tail [size vbn_source]
XM11 VBN VBN VSS VSS sg13_lv_nmos w=4u l=2u $ sink density [size vbn_diode]

* NMOS cascode gate, a gate-source drop plus the sinks' saturation voltage. The drop is
* the bias current through rhigh, which grows with temperature as the saturation voltage does.
XM12 VCN PBIAS VDD VDD sg13_lv_pmos w=4u l=2u $ same as vbn_source [size vcn_source]
XM13 VCN VCN vcn_low VSS sg13_lv_nmos w=3.5u l=0.5u $ near cascode density, set for the pair's headroom at ff_hot [size vcn_top]
XR14 vcn_low VSS VSS rhigh w=0.5u l=22u

* PMOS cascode gate, the same stack upside down
XM15 VCP VBN VSS VSS sg13_lv_nmos w=4u l=2u $ same as vbn_diode [size vcp_sink]
XM16 VCP VCP vcp_high VDD sg13_lv_pmos w=12u l=0.5u ng=3 $ cascode density [size vcp_top]
XM17 vcp_high VCP VDD VDD sg13_lv_pmos w=1.3u l=2u $ weak device sets the mirror's drain drop, split with its cascode at the fast hot corner [size vcp_bottom]

* Miller capacitor, scaled with the pair's gm so that the loop crossing stays
XCC stage1 OUT cap_cmim w=38.8u l=38.8u

* power-down clamp
XM18 stage1 pd_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ narrow and short, keeps the driver off in power-down
XM19 pd_n PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM20 pd_n PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM21 OUT PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds OUT and the feedback arm at ground instead of floating

.ends ota
