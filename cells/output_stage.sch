v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_stage: folded-cascode summing circuit, floating class-AB control, output pair, current limit} 0 -100 0 0 0.5 0.5 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 400 0 0 {name=MOP l=0.4u w=320u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3420 0 3420 370 {lab=vdd}
N 3420 370 3420 400 {lab=vdd}
N 3420 430 3420 750 {lab=out}
T {gm_out above 8.5 mS at tt,
saturated at vdd - 0.3 V
into the load; 64 fingers of
5 um keep each strip under
0.6 mA at 15 mA} 3530 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 780 0 0 {name=MON l=0.45u w=160u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3420 780 3420 810 {lab=vss}
N 3420 810 3420 1160 {lab=vss}
T {gm_out above 8.5 mS at tt,
swing follows; 64 fingers of
2.5 um keep each strip under
0.6 mA at 15 mA} 3530 750 0 0 0.2 0.2 {}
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
T {SOURCE CURRENT LIMIT} 3900 40 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 160 0 0 {name=MSP l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 130 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3920 190 0 1 {name=l102 sig_type=std_logic lab=copy_p}
C {lab_pin.sym} 3880 160 0 0 {name=l103 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 3960 160 0 1 {name=l104 sig_type=std_logic lab=vdd}
N 3920 160 3960 160 {lab=vdd}
T {one MOP finger,
copy at 1/64} 4010 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 320 0 0 {name=MTP l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 290 0 1 {name=l105 sig_type=std_logic lab=copy_p}
C {lab_pin.sym} 3920 350 0 1 {name=l106 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 3880 320 0 0 {name=l107 sig_type=std_logic lab=equal_p}
C {lab_pin.sym} 3960 320 0 1 {name=l108 sig_type=std_logic lab=copy_p}
N 3920 320 3960 320 {lab=copy_p}
T {matched to MTPD, holds
copy_p at out} 4010 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 320 0 0 {name=MTPD l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 290 0 1 {name=l109 sig_type=std_logic lab=out}
C {lab_pin.sym} 4520 350 0 1 {name=l110 sig_type=std_logic lab=equal_p}
C {lab_pin.sym} 4480 320 0 0 {name=l111 sig_type=std_logic lab=equal_p}
C {lab_pin.sym} 4560 320 0 1 {name=l112 sig_type=std_logic lab=out}
N 4520 320 4560 320 {lab=out}
T {MTP's twin, carries
the copy from out} 4610 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 520 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 490 0 1 {name=l113 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 3920 550 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 520 0 0 {name=l115 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 3960 520 0 1 {name=l116 sig_type=std_logic lab=vss}
N 3920 520 3960 520 {lab=vss}
T {copy mirror 1:1:1} 4010 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 520 0 0 {name=MN2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 490 0 1 {name=l117 sig_type=std_logic lab=equal_p}
C {lab_pin.sym} 4520 550 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 520 0 0 {name=l119 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 4560 520 0 1 {name=l120 sig_type=std_logic lab=vss}
N 4520 520 4560 520 {lab=vss}
T {feeds MTPD} 4610 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 520 0 0 {name=MN3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 490 0 1 {name=l121 sig_type=std_logic lab=compare_p}
C {lab_pin.sym} 5120 550 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5080 520 0 0 {name=l123 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 5160 520 0 1 {name=l124 sig_type=std_logic lab=vss}
N 5120 520 5160 520 {lab=vss}
T {copy into RSP} 5210 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5100 200 0 0 {name=RSP w=2u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5100 170 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5100 230 0 1 {name=l126 sig_type=std_logic lab=compare_p}
T {15.6 kOhm, Vth part
of the limit} 5160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 200 0 0 {name=MBP l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 170 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 230 0 1 {name=l128 sig_type=std_logic lab=compare_p}
C {lab_pin.sym} 5380 200 0 0 {name=l129 sig_type=std_logic lab=isnk_sum}
C {lab_pin.sym} 5460 200 0 1 {name=l130 sig_type=std_logic lab=vdd}
N 5420 200 5460 200 {lab=vdd}
T {4 Iref offset, holds
compare_p at vdd in use} 5510 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 360 0 0 {name=MLP l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 330 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5120 390 0 1 {name=l132 sig_type=std_logic lab=miller_p}
C {lab_pin.sym} 5080 360 0 0 {name=l133 sig_type=std_logic lab=compare_p}
C {lab_pin.sym} 5160 360 0 1 {name=l134 sig_type=std_logic lab=vdd}
N 5120 360 5160 360 {lab=vdd}
T {comparator and clamp,
0.8 V overdrive at 50 uA} 5210 320 0 0 0.2 0.2 {}
T {SINK CURRENT LIMIT} 3900 680 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 1100 0 0 {name=MSN l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1070 0 1 {name=l135 sig_type=std_logic lab=copy_n}
C {lab_pin.sym} 3920 1130 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 1100 0 0 {name=l137 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 3960 1100 0 1 {name=l138 sig_type=std_logic lab=vss}
N 3920 1100 3960 1100 {lab=vss}
T {one MON finger,
copy at 1/64} 4010 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 940 0 0 {name=MTN l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 910 0 1 {name=l139 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 3920 970 0 1 {name=l140 sig_type=std_logic lab=copy_n}
C {lab_pin.sym} 3880 940 0 0 {name=l141 sig_type=std_logic lab=equal_n}
C {lab_pin.sym} 3960 940 0 1 {name=l142 sig_type=std_logic lab=vss}
N 3920 940 3960 940 {lab=vss}
T {matched to MTND, holds
copy_n at out} 4010 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 940 0 0 {name=MTND l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 910 0 1 {name=l143 sig_type=std_logic lab=equal_n}
C {lab_pin.sym} 4520 970 0 1 {name=l144 sig_type=std_logic lab=out}
C {lab_pin.sym} 4480 940 0 0 {name=l145 sig_type=std_logic lab=equal_n}
C {lab_pin.sym} 4560 940 0 1 {name=l146 sig_type=std_logic lab=vss}
N 4520 940 4560 940 {lab=vss}
T {MTN's twin, returns
the copy to out} 4610 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 780 0 0 {name=MP1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 750 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3920 810 0 1 {name=l148 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 3880 780 0 0 {name=l149 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 3960 780 0 1 {name=l150 sig_type=std_logic lab=vdd}
N 3920 780 3960 780 {lab=vdd}
T {copy mirror 1:1:1} 4010 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 780 0 0 {name=MP2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 750 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 810 0 1 {name=l152 sig_type=std_logic lab=equal_n}
C {lab_pin.sym} 4480 780 0 0 {name=l153 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 4560 780 0 1 {name=l154 sig_type=std_logic lab=vdd}
N 4520 780 4560 780 {lab=vdd}
T {feeds MTND} 4610 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 780 0 0 {name=MP3 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 750 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5120 810 0 1 {name=l156 sig_type=std_logic lab=compare_n}
C {lab_pin.sym} 5080 780 0 0 {name=l157 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 5160 780 0 1 {name=l158 sig_type=std_logic lab=vdd}
N 5120 780 5160 780 {lab=vdd}
T {copy into RSN} 5210 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5100 1060 0 0 {name=RSN w=2u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5100 1030 0 1 {name=l159 sig_type=std_logic lab=compare_n}
C {lab_pin.sym} 5100 1090 0 1 {name=l160 sig_type=std_logic lab=vss}
T {23 kOhm, Vth part of the
limit, longer than RSP since
MON climbs above 3 V} 5160 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 1060 0 0 {name=MBN l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1030 0 1 {name=l161 sig_type=std_logic lab=compare_n}
C {lab_pin.sym} 5420 1090 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5380 1060 0 0 {name=l163 sig_type=std_logic lab=offset_bias}
C {lab_pin.sym} 5460 1060 0 1 {name=l164 sig_type=std_logic lab=vss}
N 5420 1060 5460 1060 {lab=vss}
T {2 Iref offset, holds
compare_n at vss in use} 5510 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 780 0 0 {name=MBQ l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 750 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6020 810 0 1 {name=l166 sig_type=std_logic lab=offset_bias}
C {lab_pin.sym} 5980 780 0 0 {name=l167 sig_type=std_logic lab=isnk_sum}
C {lab_pin.sym} 6060 780 0 1 {name=l168 sig_type=std_logic lab=vdd}
N 6020 780 6060 780 {lab=vdd}
T {Iref from the
summing line} 6110 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 940 0 0 {name=MBD l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 910 0 1 {name=l169 sig_type=std_logic lab=offset_bias}
C {lab_pin.sym} 6020 970 0 1 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5980 940 0 0 {name=l171 sig_type=std_logic lab=offset_bias}
C {lab_pin.sym} 6060 940 0 1 {name=l172 sig_type=std_logic lab=vss}
N 6020 940 6060 940 {lab=vss}
T {diode for MBN at half
its width} 6110 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 920 0 0 {name=MLN l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 890 0 1 {name=l173 sig_type=std_logic lab=miller_n}
C {lab_pin.sym} 5120 950 0 1 {name=l174 sig_type=std_logic lab=clamp_degen_n}
C {lab_pin.sym} 5080 920 0 0 {name=l175 sig_type=std_logic lab=compare_n}
C {lab_pin.sym} 5160 920 0 1 {name=l176 sig_type=std_logic lab=vss}
N 5120 920 5160 920 {lab=vss}
T {comparator and clamp; RLN
sets the sink loop's crossover} 5210 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5700 1060 0 0 {name=RLN w=2u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5700 1030 0 1 {name=l200 sig_type=std_logic lab=clamp_degen_n}
C {lab_pin.sym} 5700 1090 0 1 {name=l201 sig_type=std_logic lab=vss}
T {7.8 kOhm, halves MLN's
gm at 50 uA} 5760 1040 0 0 0.2 0.2 {}
