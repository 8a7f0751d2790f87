v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 200 0 0 {name=p3 lab=dn_p}
C {iopin.sym} -400 300 0 0 {name=p4 lab=dn_n}
C {iopin.sym} -400 400 0 0 {name=p5 lab=dp_p}
C {iopin.sym} -400 500 0 0 {name=p6 lab=dp_n}
C {opin.sym} -400 600 0 0 {name=p7 lab=out}
C {iopin.sym} -400 700 0 0 {name=p8 lab=isnk_sum}
C {iopin.sym} -400 800 0 0 {name=p9 lab=isrc_sum}
C {iopin.sym} -400 900 0 0 {name=p10 lab=isnk_casc}
C {iopin.sym} -400 1000 0 0 {name=p11 lab=isrc_casc}
C {iopin.sym} -400 1100 0 0 {name=p12 lab=isnk_ab}
C {iopin.sym} -400 1200 0 0 {name=p13 lab=isrc_ab}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTL w=2u l=17u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=top_degen_left}
T {2.3 kOhm, source gm/I 5 at 42 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RTR w=2u l=17u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=top_degen_right}
T {matched to RTL} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPL l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=top_degen_left}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {mirror input, narrow so that its Vsg holds MPL and MPCL at 105 C} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPR l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=top_degen_right}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=dn_p}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {matched to MPL} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPS l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=isnk_sum}
C {lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=isnk_sum}
C {lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {isnk_sum termination only, top pair is a mirror} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPCL l=0.5u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=isnk_casc}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {wide, Vsg moves little with current} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MPCR l=0.5u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 sig_type=std_logic lab=dn_p}
C {lab_pin.sym} 180 200 0 0 {name=l22 sig_type=std_logic lab=isnk_casc}
C {lab_pin.sym} 220 230 0 0 {name=l23 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 220 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {matched to MPCL} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RCP w=2u l=360u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 230 0 0 {name=l26 sig_type=std_logic lab=cascode_p_source}
T {47 kOhm, top folding node 0.34 V below vdd} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MCP l=0.5u w=27u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l27 sig_type=std_logic lab=cascode_p_source}
C {lab_pin.sym} 580 200 0 0 {name=l28 sig_type=std_logic lab=isnk_casc}
C {lab_pin.sym} 620 230 0 0 {name=l29 sig_type=std_logic lab=isnk_casc}
C {lab_pin.sym} 620 200 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {MPCL density at Iref} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MFN l=1u w=180u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l35 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 180 400 0 0 {name=l36 sig_type=std_logic lab=isrc_ab}
C {lab_pin.sym} 220 430 0 0 {name=l37 sig_type=std_logic lab=float_low}
C {lab_pin.sym} 220 400 0 0 {name=l38 sig_type=std_logic lab=vss}
T {alone in the mirror branch, twice MABN, so float_low follows gate_n} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MABP l=1u w=180u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l39 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 380 400 0 0 {name=l40 sig_type=std_logic lab=isnk_ab}
C {lab_pin.sym} 420 430 0 0 {name=l41 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 420 400 0 0 {name=l42 sig_type=std_logic lab=gate_p}
T {density of D2P at 1.5 Iref, weak inversion, own well} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MABN l=1u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l43 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 580 400 0 0 {name=l44 sig_type=std_logic lab=isrc_ab}
C {lab_pin.sym} 620 430 0 0 {name=l45 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 620 400 0 0 {name=l46 sig_type=std_logic lab=vss}
T {density of D2N at 1.5 Iref, weak inversion} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=D1P l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l48 sig_type=std_logic lab=ab_p_mid}
C {lab_pin.sym} 820 430 0 0 {name=l49 sig_type=std_logic lab=ab_p_mid}
C {lab_pin.sym} 820 400 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {MOP over 64, sets quiescent current} 840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=D2P l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l51 sig_type=std_logic lab=ab_p_mid}
C {lab_pin.sym} 980 400 0 0 {name=l52 sig_type=std_logic lab=isnk_ab}
C {lab_pin.sym} 1020 430 0 0 {name=l53 sig_type=std_logic lab=isnk_ab}
C {lab_pin.sym} 1020 400 0 0 {name=l54 sig_type=std_logic lab=ab_p_mid}
T {MABP replica at Iref, own well} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=D2N l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l55 sig_type=std_logic lab=isrc_ab}
C {lab_pin.sym} 1180 400 0 0 {name=l56 sig_type=std_logic lab=isrc_ab}
C {lab_pin.sym} 1220 430 0 0 {name=l57 sig_type=std_logic lab=ab_n_mid}
C {lab_pin.sym} 1220 400 0 0 {name=l58 sig_type=std_logic lab=vss}
T {MABN replica at Iref} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=D1N l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l59 sig_type=std_logic lab=ab_n_mid}
C {lab_pin.sym} 1380 400 0 0 {name=l60 sig_type=std_logic lab=ab_n_mid}
C {lab_pin.sym} 1420 430 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l62 sig_type=std_logic lab=vss}
T {MON over 64, sets quiescent current} 1440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNCL l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l63 sig_type=std_logic lab=float_low}
C {lab_pin.sym} -20 600 0 0 {name=l64 sig_type=std_logic lab=isrc_casc}
C {lab_pin.sym} 20 630 0 0 {name=l65 sig_type=std_logic lab=dp_n}
C {lab_pin.sym} 20 600 0 0 {name=l66 sig_type=std_logic lab=vss}
T {wide for Vdsat near 0.14 V at 105 C} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MNCR l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l67 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 180 600 0 0 {name=l68 sig_type=std_logic lab=isrc_casc}
C {lab_pin.sym} 220 630 0 0 {name=l69 sig_type=std_logic lab=dp_p}
C {lab_pin.sym} 220 600 0 0 {name=l70 sig_type=std_logic lab=vss}
T {matched to MNCL} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MCN l=0.5u w=26.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l71 sig_type=std_logic lab=isrc_casc}
C {lab_pin.sym} 380 600 0 0 {name=l72 sig_type=std_logic lab=isrc_casc}
C {lab_pin.sym} 420 630 0 0 {name=l73 sig_type=std_logic lab=cascode_n_source}
C {lab_pin.sym} 420 600 0 0 {name=l74 sig_type=std_logic lab=vss}
T {MNCL density at Iref} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RCN w=2u l=420u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l75 sig_type=std_logic lab=cascode_n_source}
C {lab_pin.sym} 600 630 0 0 {name=l76 sig_type=std_logic lab=vss}
T {55 kOhm, bottom folding node 0.38 V} 640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNL l=2u w=260u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l77 sig_type=std_logic lab=dp_n}
C {lab_pin.sym} -20 800 0 0 {name=l78 sig_type=std_logic lab=isrc_sum}
C {lab_pin.sym} 20 830 0 0 {name=l79 sig_type=std_logic lab=bottom_degen_left}
C {lab_pin.sym} 20 800 0 0 {name=l80 sig_type=std_logic lab=vss}
T {13 units of MBS, 6.5 Iref} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MNR l=2u w=260u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l81 sig_type=std_logic lab=dp_p}
C {lab_pin.sym} 180 800 0 0 {name=l82 sig_type=std_logic lab=isrc_sum}
C {lab_pin.sym} 220 830 0 0 {name=l83 sig_type=std_logic lab=bottom_degen_right}
C {lab_pin.sym} 220 800 0 0 {name=l84 sig_type=std_logic lab=vss}
T {matched to MNL} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RBL w=2u l=30.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l85 sig_type=std_logic lab=bottom_degen_left}
C {lab_pin.sym} 400 830 0 0 {name=l86 sig_type=std_logic lab=vss}
T {4 kOhm, source gm/I 4.2 at 44 uA} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RBR w=2u l=30.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l87 sig_type=std_logic lab=bottom_degen_right}
C {lab_pin.sym} 600 830 0 0 {name=l88 sig_type=std_logic lab=vss}
T {matched to RBL} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MBS l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l89 sig_type=std_logic lab=isrc_sum}
C {lab_pin.sym} 780 800 0 0 {name=l90 sig_type=std_logic lab=isrc_sum}
C {lab_pin.sym} 820 830 0 0 {name=l91 sig_type=std_logic lab=sum_diode_degen}
C {lab_pin.sym} 820 800 0 0 {name=l92 sig_type=std_logic lab=vss}
T {2 units, mirror ratio 6.5} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RBS w=2u l=199.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l93 sig_type=std_logic lab=sum_diode_degen}
C {lab_pin.sym} 1000 830 0 0 {name=l94 sig_type=std_logic lab=vss}
T {RBL times 6.5} 1040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MOP l=0.4u w=320u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l96 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 1030 0 0 {name=l97 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1000 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {gm_out above 8.5 mS at tt, saturated at vdd - 0.3 V into the load} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MON l=0.45u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l99 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 1000 0 0 {name=l100 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 220 1030 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l102 sig_type=std_logic lab=vss}
T {gm_out above 8.5 mS at tt, swing follows} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CMP model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l103 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 1030 0 0 {name=l104 sig_type=std_logic lab=miller_p}
T {3.2 pF Miller, UGF above 6 MHz at slow_hot} 440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RZP w=2u l=22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=l105 sig_type=std_logic lab=miller_p}
C {lab_pin.sym} 600 1030 0 0 {name=l106 sig_type=std_logic lab=gate_p}
T {2.9 kOhm, left half-plane zero near 18 MHz} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=CMN model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l107 sig_type=std_logic lab=out}
C {lab_pin.sym} 800 1030 0 0 {name=l108 sig_type=std_logic lab=miller_n}
T {3.2 pF Miller, UGF above 6 MHz at slow_hot} 840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=RZN w=2u l=22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l109 sig_type=std_logic lab=miller_n}
C {lab_pin.sym} 1000 1030 0 0 {name=l110 sig_type=std_logic lab=gate_n}
T {2.9 kOhm, left half-plane zero near 18 MHz} 1040 1040 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw_gate_p m=1 value=20f}
C {lab_pin.sym} 0 1170 0 0 {name=l111 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 0 1230 0 0 {name=l112 sig_type=std_logic lab=vss}
T {wire about 200 um} 40 1240 0 0 0.2 0.2 {}
C {capa.sym} 200 1200 0 0 {name=Cw_gate_n m=1 value=20f}
C {lab_pin.sym} 200 1170 0 0 {name=l113 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 200 1230 0 0 {name=l114 sig_type=std_logic lab=vss}
T {wire about 200 um} 240 1240 0 0 0.2 0.2 {}
C {capa.sym} 400 1200 0 0 {name=Cw_mirror_gate m=1 value=10f}
C {lab_pin.sym} 400 1170 0 0 {name=l115 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 400 1230 0 0 {name=l116 sig_type=std_logic lab=vss}
T {wire about 100 um} 440 1240 0 0 0.2 0.2 {}
C {capa.sym} 600 1200 0 0 {name=Cw_float_low m=1 value=5f}
C {lab_pin.sym} 600 1170 0 0 {name=l117 sig_type=std_logic lab=float_low}
C {lab_pin.sym} 600 1230 0 0 {name=l118 sig_type=std_logic lab=vss}
T {wire about 50 um} 640 1240 0 0 0.2 0.2 {}
C {capa.sym} 800 1200 0 0 {name=Cw_isnk_casc m=1 value=10f}
C {lab_pin.sym} 800 1170 0 0 {name=l119 sig_type=std_logic lab=isnk_casc}
C {lab_pin.sym} 800 1230 0 0 {name=l120 sig_type=std_logic lab=vss}
T {wire about 100 um} 840 1240 0 0 0.2 0.2 {}
C {capa.sym} 1000 1200 0 0 {name=Cw_isrc_casc m=1 value=10f}
C {lab_pin.sym} 1000 1170 0 0 {name=l121 sig_type=std_logic lab=isrc_casc}
C {lab_pin.sym} 1000 1230 0 0 {name=l122 sig_type=std_logic lab=vss}
T {wire about 100 um} 1040 1240 0 0 0.2 0.2 {}
C {capa.sym} 1200 1200 0 0 {name=Cw_isrc_sum m=1 value=10f}
C {lab_pin.sym} 1200 1170 0 0 {name=l123 sig_type=std_logic lab=isrc_sum}
C {lab_pin.sym} 1200 1230 0 0 {name=l124 sig_type=std_logic lab=vss}
T {wire about 100 um} 1240 1240 0 0 0.2 0.2 {}
C {capa.sym} 1400 1200 0 0 {name=Cw_isnk_ab m=1 value=8f}
C {lab_pin.sym} 1400 1170 0 0 {name=l125 sig_type=std_logic lab=isnk_ab}
C {lab_pin.sym} 1400 1230 0 0 {name=l126 sig_type=std_logic lab=vss}
T {wire about 80 um} 1440 1240 0 0 0.2 0.2 {}
C {capa.sym} 1600 1200 0 0 {name=Cw_isrc_ab m=1 value=8f}
C {lab_pin.sym} 1600 1170 0 0 {name=l127 sig_type=std_logic lab=isrc_ab}
C {lab_pin.sym} 1600 1230 0 0 {name=l128 sig_type=std_logic lab=vss}
T {wire about 80 um} 1640 1240 0 0 0.2 0.2 {}
