v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_stage: folded-cascode summing circuit, floating class-AB control, output pair} 0 -100 0 0 0.5 0.5 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 1160 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 620 0 1 {name=p3 lab=dn_p}
C {iopin.sym} 0 580 0 1 {name=p4 lab=dn_n}
C {iopin.sym} 0 920 0 1 {name=p5 lab=dp_p}
C {iopin.sym} 0 880 0 1 {name=p6 lab=dp_n}
C {opin.sym} 3560 590 0 0 {name=p7 lab=out}
C {iopin.sym} 0 260 0 1 {name=p8 lab=isnk_sum}
C {iopin.sym} 0 820 0 1 {name=p9 lab=isrc_sum}
C {iopin.sym} 0 520 0 1 {name=p10 lab=isnk_casc}
C {iopin.sym} 0 720 0 1 {name=p11 lab=isrc_casc}
C {iopin.sym} 0 400 0 1 {name=p12 lab=isnk_ab}
C {iopin.sym} 0 660 0 1 {name=p13 lab=isrc_ab}
N 0 0 3420 0 {lab=vdd}
N 0 1160 3420 1160 {lab=vss}
N 0 260 120 260 {lab=isnk_sum}
N 0 400 320 400 {lab=isnk_ab}
N 0 520 780 520 {lab=isnk_casc}
N 0 720 780 720 {lab=isrc_casc}
C {sg13g2_pr/rppd.sym} 1400 80 0 0 {name=RTL w=2u l=17u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1400 0 1400 50 {lab=vdd}
N 1400 110 1400 170 {lab=top_degen_left}
C {lab_pin.sym} 1400 140 0 0 {name=l1 sig_type=std_logic lab=top_degen_left}
T {2.3 kOhm, source gm/I 5
at 42 uA} 1530 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 80 0 0 {name=RTR w=2u l=17u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2300 0 2300 50 {lab=vdd}
N 2300 110 2300 170 {lab=top_degen_right}
C {lab_pin.sym} 2300 140 0 0 {name=l2 sig_type=std_logic lab=top_degen_right}
T {matched to RTL} 2430 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 200 0 1 {name=MPL l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1340 200 1400 200 {lab=vdd}
C {lab_pin.sym} 1340 200 0 0 {name=l3 sig_type=std_logic lab=vdd}
N 1440 200 2260 200 {lab=mirror_gate}
N 1400 230 1400 310 {lab=dn_n}
C {lab_pin.sym} 1400 270 0 0 {name=l4 sig_type=std_logic lab=dn_n}
T {narrow, its Vsg holds
MPL and MPCL at 105 C} 1120 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 200 0 0 {name=MPR l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2300 200 2360 200 {lab=vdd}
C {lab_pin.sym} 2360 200 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 2300 230 2300 310 {lab=dn_p}
C {lab_pin.sym} 2300 270 0 0 {name=l6 sig_type=std_logic lab=dn_p}
T {matched to MPL} 2420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 200 0 0 {name=MPS l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 180 0 180 170 {lab=vdd}
N 180 170 180 200 {lab=vdd}
N 180 230 180 260 {lab=isnk_sum}
N 120 260 180 260 {lab=isnk_sum}
N 120 200 120 260 {lab=isnk_sum}
N 120 200 140 200 {lab=isnk_sum}
T {isnk_sum termination only} 120 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 340 0 0 {name=MPCL l=0.5u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 340 1460 340 {lab=vdd}
C {lab_pin.sym} 1460 340 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 1400 370 1400 550 {lab=mirror_gate}
C {lab_pin.sym} 1400 410 0 0 {name=l8 sig_type=std_logic lab=mirror_gate}
N 1400 460 1700 460 {lab=mirror_gate}
N 1700 200 1700 460 {lab=mirror_gate}
T {wide, Vsg moves little
with current} 1520 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 340 0 1 {name=MPCR l=0.5u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2240 340 2300 340 {lab=vdd}
C {lab_pin.sym} 2240 340 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 2340 340 2360 340 {lab=isnk_casc}
C {lab_pin.sym} 2360 340 0 1 {name=l10 sig_type=std_logic lab=isnk_casc}
N 2300 370 2300 430 {lab=gate_p}
C {lab_pin.sym} 2300 420 0 0 {name=l11 sig_type=std_logic lab=gate_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 460 0 0 {name=MABD l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2300 460 2320 460 {lab=gate_p}
N 2320 400 2320 460 {lab=gate_p}
N 2260 460 2260 490 {lab=ab_drain}
N 2260 490 2300 490 {lab=ab_drain}
N 2300 490 2300 550 {lab=ab_drain}
C {lab_pin.sym} 2300 520 0 0 {name=l70 sig_type=std_logic lab=ab_drain}
T {takes a Vsg off MABN's drain,
so its substrate current
stays small} 2040 430 0 0 0.2 0.2 {}
N 2300 400 3380 400 {lab=gate_p}
T {matched to MPCL} 2370 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 80 0 1 {name=RCP w=2u l=360u model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 0 780 50 {lab=vdd}
N 780 110 780 310 {lab=cascode_p_source}
C {lab_pin.sym} 780 220 0 1 {name=l12 sig_type=std_logic lab=cascode_p_source}
T {47 kOhm, top folding node
0.34 V below vdd} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 340 0 1 {name=MCP l=0.5u w=27u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 340 780 340 {lab=vdd}
C {lab_pin.sym} 720 340 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 820 340 1360 340 {lab=isnk_casc}
N 780 370 780 520 {lab=isnk_casc}
N 780 420 840 420 {lab=isnk_casc}
N 840 340 840 420 {lab=isnk_casc}
T {MPCL density at Iref} 860 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 580 0 1 {name=MFN l=1u w=180u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1340 580 1400 580 {lab=vss}
C {lab_pin.sym} 1340 580 0 0 {name=l14 sig_type=std_logic lab=vss}
N 1440 580 2260 580 {lab=isrc_ab}
N 1400 610 1400 790 {lab=float_low}
C {lab_pin.sym} 1400 650 0 0 {name=l15 sig_type=std_logic lab=float_low}
T {twice MABN, so float_low
follows gate_n} 1120 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 580 0 1 {name=MABP l=1u w=180u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2520 400 2520 550 {lab=gate_p}
N 2520 550 2520 580 {lab=gate_p}
N 2520 610 2520 780 {lab=gate_n}
N 2560 580 2580 580 {lab=isnk_ab}
C {lab_pin.sym} 2580 580 0 1 {name=l16 sig_type=std_logic lab=isnk_ab}
T {D2P density at 1.5 Iref,
weak inversion, own well} 2570 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 580 0 0 {name=MABN l=1u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2300 580 2360 580 {lab=vss}
C {lab_pin.sym} 2360 580 0 1 {name=l17 sig_type=std_logic lab=vss}
N 2300 610 2300 790 {lab=gate_n}
C {lab_pin.sym} 2300 680 0 0 {name=l18 sig_type=std_logic lab=gate_n}
N 2300 780 3380 780 {lab=gate_n}
T {D2N density at 1.5 Iref,
weak inversion} 2330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 200 0 0 {name=D1P l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 0 380 170 {lab=vdd}
N 380 170 380 200 {lab=vdd}
N 380 230 380 310 {lab=ab_p_mid}
C {lab_pin.sym} 380 290 0 1 {name=l19 sig_type=std_logic lab=ab_p_mid}
N 320 200 340 200 {lab=ab_p_mid}
N 320 200 320 270 {lab=ab_p_mid}
N 320 270 380 270 {lab=ab_p_mid}
T {MOP over 64, sets the
quiescent current} 490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 340 0 0 {name=D2P l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 310 380 340 {lab=ab_p_mid}
N 380 370 380 400 {lab=isnk_ab}
N 320 400 380 400 {lab=isnk_ab}
N 320 340 320 400 {lab=isnk_ab}
N 320 340 340 340 {lab=isnk_ab}
T {MABP replica at Iref,
own well} 490 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 700 0 0 {name=D2N l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 580 1820 670 {lab=isrc_ab}
N 1760 700 1780 700 {lab=isrc_ab}
N 1760 580 1760 700 {lab=isrc_ab}
C {lab_pin.sym} 1820 620 0 1 {name=l20 sig_type=std_logic lab=isrc_ab}
N 1820 700 1880 700 {lab=vss}
C {lab_pin.sym} 1880 700 0 1 {name=l21 sig_type=std_logic lab=vss}
N 1820 730 1820 830 {lab=ab_n_mid}
T {MABN replica at Iref} 1940 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 860 0 0 {name=D1N l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1760 860 1780 860 {lab=ab_n_mid}
N 1760 790 1760 860 {lab=ab_n_mid}
N 1760 790 1820 790 {lab=ab_n_mid}
C {lab_pin.sym} 1760 830 0 0 {name=l22 sig_type=std_logic lab=ab_n_mid}
N 1820 860 1820 890 {lab=vss}
N 1820 890 1820 1160 {lab=vss}
T {MON over 64, sets the
quiescent current} 1940 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 820 0 0 {name=MNCL l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 820 1460 820 {lab=vss}
C {lab_pin.sym} 1460 820 0 1 {name=l23 sig_type=std_logic lab=vss}
N 820 820 1360 820 {lab=isrc_casc}
N 1400 850 1400 930 {lab=dp_n}
C {lab_pin.sym} 1400 890 0 0 {name=l24 sig_type=std_logic lab=dp_n}
T {wide for Vdsat near
0.14 V at 105 C} 1520 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 820 0 1 {name=MNCR l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2240 820 2300 820 {lab=vss}
C {lab_pin.sym} 2240 820 0 0 {name=l25 sig_type=std_logic lab=vss}
N 2340 820 2360 820 {lab=isrc_casc}
C {lab_pin.sym} 2360 820 0 1 {name=l26 sig_type=std_logic lab=isrc_casc}
N 2300 850 2300 930 {lab=dp_p}
C {lab_pin.sym} 2300 890 0 0 {name=l27 sig_type=std_logic lab=dp_p}
T {matched to MNCL} 2370 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 820 0 1 {name=MCN l=0.5u w=26.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 820 780 820 {lab=vss}
C {lab_pin.sym} 720 820 0 0 {name=l28 sig_type=std_logic lab=vss}
N 780 720 780 790 {lab=isrc_casc}
N 780 720 840 720 {lab=isrc_casc}
N 840 720 840 820 {lab=isrc_casc}
N 780 850 780 930 {lab=cascode_n_source}
C {lab_pin.sym} 780 890 0 0 {name=l29 sig_type=std_logic lab=cascode_n_source}
T {MNCL density at Iref} 860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 960 0 1 {name=RCN w=2u l=420u model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 990 780 1160 {lab=vss}
T {55 kOhm, bottom folding
node 0.38 V} 460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 960 0 0 {name=MNL l=2u w=260u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 960 1460 960 {lab=vss}
C {lab_pin.sym} 1460 960 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1120 960 1360 960 {lab=isrc_sum}
N 1400 990 1400 1050 {lab=bottom_degen_left}
C {lab_pin.sym} 1400 1020 0 1 {name=l31 sig_type=std_logic lab=bottom_degen_left}
T {13 units of MBS,
6.5 Iref} 1520 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 960 0 1 {name=MNR l=2u w=260u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2240 960 2300 960 {lab=vss}
C {lab_pin.sym} 2240 960 0 0 {name=l32 sig_type=std_logic lab=vss}
N 2340 960 2360 960 {lab=isrc_sum}
C {lab_pin.sym} 2360 960 0 1 {name=l33 sig_type=std_logic lab=isrc_sum}
N 2300 990 2300 1050 {lab=bottom_degen_right}
C {lab_pin.sym} 2300 1020 0 0 {name=l34 sig_type=std_logic lab=bottom_degen_right}
T {matched to MNL} 2370 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1080 0 0 {name=RBL w=2u l=30.2u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1400 1110 1400 1160 {lab=vss}
T {4 kOhm, source gm/I 4.2
at 44 uA} 1530 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 1080 0 0 {name=RBR w=2u l=30.2u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2300 1110 2300 1160 {lab=vss}
T {matched to RBL} 2430 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 960 0 1 {name=MBS l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 960 1080 960 {lab=vss}
C {lab_pin.sym} 1020 960 0 0 {name=l35 sig_type=std_logic lab=vss}
N 1080 880 1080 930 {lab=isrc_sum}
N 1080 880 1140 880 {lab=isrc_sum}
N 1140 880 1140 960 {lab=isrc_sum}
C {lab_pin.sym} 1080 880 0 0 {name=l36 sig_type=std_logic lab=isrc_sum}
N 1080 990 1080 1050 {lab=sum_diode_degen}
C {lab_pin.sym} 1080 1020 0 0 {name=l37 sig_type=std_logic lab=sum_diode_degen}
T {2 units, mirror ratio 6.5} 1100 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1080 0 1 {name=RBS w=2u l=199.4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1080 1110 1080 1160 {lab=vss}
T {RBL times 6.5} 860 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 400 0 0 {name=MOP l=0.4u w=320u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3420 0 3420 370 {lab=vdd}
N 3420 370 3420 400 {lab=vdd}
N 3420 430 3420 750 {lab=out}
T {gm_out above 8.5 mS at tt,
saturated at vdd - 0.3 V
into the load} 3530 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 780 0 0 {name=MON l=0.45u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3420 780 3420 810 {lab=vss}
N 3420 810 3420 1160 {lab=vss}
T {gm_out above 8.5 mS at tt,
swing follows} 3530 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 560 0 0 {name=CMP model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
N 3000 590 3420 590 {lab=out}
N 3420 590 3560 590 {lab=out}
T {3.2 pF Miller, UGF above
6 MHz at slow_hot} 2740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 480 2 1 {name=RZP w=2u l=22u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3000 400 3000 450 {lab=gate_p}
N 3000 510 3000 530 {lab=miller_p}
C {lab_pin.sym} 3000 510 0 0 {name=l38 sig_type=std_logic lab=miller_p}
T {2.9 kOhm, left half-plane
zero near 18 MHz} 3120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 620 2 1 {name=CMN model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
T {3.2 pF Miller, UGF above
6 MHz at slow_hot} 2740 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 700 0 0 {name=RZN w=2u l=22u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3000 650 3000 670 {lab=miller_n}
C {lab_pin.sym} 3000 670 0 0 {name=l39 sig_type=std_logic lab=miller_n}
N 3000 730 3000 780 {lab=gate_n}
T {2.9 kOhm, left half-plane
zero near 18 MHz} 3120 680 0 0 0.2 0.2 {}
