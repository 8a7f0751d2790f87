v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_generator: constant-gm beta multiplier (K = 4) with cascoded mirrors, rppd trim array, start-up and gm monitor} -40 -120 0 0 0.4 0.4 {}
T {long pull-up, standing current
0.5 uA at most (fast_cold)} 240 70 0 0 0.2 0.2 {}
T {turns MS1 off once vbn rises;
strong against MS3 at fast_cold} 140 640 0 0 0.2 0.2 {}
T {pulls vbp down into vbn
while the loop is off} 340 410 0 0 0.2 0.2 {}
T {copy of M1 for the tester;
gate and drain on vss in use} 450 640 0 0 0.2 0.2 {}
T {mirror to the M1 branch,
160 um2 for matching} 520 70 0 0 0.2 0.2 {}
T {cascode, supply change
of Iref 0.06%} 540 250 0 0 0.2 0.2 {}
T {stacked diode, makes vbnc
for the M2 cascode} 520 410 0 0 0.2 0.2 {}
T {reference device, diode on vbn; one 900 um2 unit,
gm/I 14.7, monitor to M1 gm mismatch 0.3% sigma} 830 680 0 0 0.2 0.2 {}
T {mirror input, gate on the cascode drain (wide swing);
Vsd headroom of the 40u/4u unit about 0.2 V} 1270 70 0 0 0.2 0.2 {}
T {cascode, as MPC1} 1270 250 0 0 0.2 0.2 {}
T {as MC1, holds the M2 drain at the M1 drain; the cascodes
are wide and short, so their Vgs moves little with current} 1270 410 0 0 0.2 0.2 {}
T {four M1 units (K = 4), bulk on vss} 1320 680 0 0 0.2 0.2 {}
T {shorts segment 3
when trim3 is high
300u/0.45u: all four on
give 0.21% of R_S at
slow_cold (limit 0.4%)} 1850 1110 0 0 0.2 0.2 {}
T {shorts segment 2
when trim2 is high} 1850 1590 0 0 0.2 0.2 {}
T {shorts segment 1
when trim1 is high} 1850 1830 0 0 0.2 0.2 {}
T {shorts segment 0
when trim0 is high} 1850 1970 0 0 0.2 0.2 {}
T {fixed part of R_S, 7.2 kOhm;
code 8 gives gm1 100 uS at tt} 1220 710 0 0 0.2 0.2 {}
T {units of segment 3, 2 um wide, 210 Ohm each
one unit sets the largest gm step (2.7% at tt),
15 units the span gm(15)/gm(0) (1.41 at tt)} 1190 790 0 0 0.2 0.2 {}
T {units of segment 2, 2 um wide, 210 Ohm each} 1190 1430 0 0 0.2 0.2 {}
T {units of segment 1, 2 um wide, 210 Ohm each} 1190 1750 0 0 0.2 0.2 {}
T {units of segment 0, 2 um wide, 210 Ohm each} 1190 1910 0 0 0.2 0.2 {}
T {Iref copy for the sink cascode line} 2140 70 0 0 0.2 0.2 {}
T {cascode, as MPC1} 2140 250 0 0 0.2 0.2 {}
T {W/L 1/32 of the unit:
sinks work down to
0.5 V at slow_hot} 2140 1890 0 0 0.2 0.2 {}
T {W/L 1/5 of MP: MP and MPC2 both saturated,
0.1 V and 0.2 V spare at worst} 3390 70 0 0 0.2 0.2 {}
T {Iref into the vbpc diode; no cascode,
so it starts with vbn alone} 3390 1920 0 0 0.2 0.2 {}
T {MQ1 to MQ4: MP units, 1 x Iref out of each isrc line} 2450 380 0 0 0.2 0.2 {}
T {MQC1 to MQC4: cascodes on vbpc, lines work up to vdd - 0.3 V} 2450 400 0 0 0.2 0.2 {}
T {MK1 to MK4: M1 units, 1 x Iref into each isnk line} 2450 1610 0 0 0.2 0.2 {}
T {MKC1 to MKC4: cascodes on vbns, lines work down to 0.5 V} 2450 1630 0 0 0.2 0.2 {}
N 120 50 120 0 {}
N 120 80 120 50 {}
N 80 80 0 80 {}
N 0 80 0 2010 {}
N 120 110 120 550 {}
N 120 420 220 420 {}
N 120 580 120 610 {}
N 120 610 120 2010 {}
N 260 390 260 330 {}
N 260 420 270 420 {}
N 270 420 270 380 {}
N 260 450 260 480 {}
N 160 580 160 480 {}
N 160 480 800 480 {}
N 570 480 570 520 {}
N 370 580 400 580 {}
N 440 550 440 510 {}
N 440 580 440 610 {}
N 440 610 440 2010 {}
N 800 50 800 0 {}
N 800 80 800 50 {}
N 800 110 800 230 {}
N 800 260 790 260 {}
N 790 260 790 220 {}
N 800 290 800 340 {}
N 800 340 800 390 {}
N 800 340 860 340 {}
N 860 340 860 420 {}
N 800 420 790 420 {}
N 790 420 790 380 {}
N 800 450 800 480 {}
N 800 480 800 520 {}
N 800 520 800 550 {}
N 800 520 860 520 {}
N 860 520 860 580 {}
N 800 580 800 610 {}
N 800 610 800 2010 {}
N 1140 50 1140 0 {}
N 1140 80 1140 50 {}
N 1140 110 1140 230 {}
N 1140 260 1150 260 {}
N 1150 260 1150 220 {}
N 1140 290 1140 330 {}
N 1140 330 1140 350 {}
N 1140 350 1140 390 {}
N 1140 330 1000 330 {}
N 1000 330 1000 80 {}
N 1140 420 1150 420 {}
N 1150 420 1150 380 {}
N 1140 450 1140 500 {}
N 1140 500 1140 550 {}
N 1140 500 1650 500 {}
N 1310 500 1310 550 {}
N 1480 500 1480 550 {}
N 1650 500 1650 550 {}
N 1140 580 1150 580 {}
N 1150 580 1150 540 {}
N 1310 580 1320 580 {}
N 1320 580 1320 540 {}
N 1480 580 1490 580 {}
N 1490 580 1490 540 {}
N 1650 580 1660 580 {}
N 1660 580 1660 540 {}
N 1100 580 1100 630 {}
N 1100 630 1610 630 {}
N 1270 630 1270 580 {}
N 1440 630 1440 580 {}
N 1610 630 1610 580 {}
N 1140 610 1140 650 {}
N 1310 610 1310 650 {}
N 1480 610 1480 650 {}
N 1140 650 1650 650 {}
N 840 80 1100 80 {}
N 840 260 1100 260 {}
N 920 260 920 220 {}
N 840 420 1100 420 {}
N 840 580 1100 580 {}
N 1650 610 1650 700 {}
N 1650 760 1650 780 {}
N 1650 770 1790 770 {}
N 1650 840 1650 860 {}
N 1650 920 1650 940 {}
N 1650 1000 1650 1020 {}
N 1650 1080 1650 1100 {}
N 1650 1160 1650 1180 {}
N 1650 1240 1650 1260 {}
N 1650 1320 1650 1340 {}
N 1650 1400 1650 1420 {}
N 1650 1410 1790 1410 {}
N 1650 1480 1650 1500 {}
N 1650 1560 1650 1580 {}
N 1650 1640 1650 1660 {}
N 1650 1720 1650 1740 {}
N 1650 1730 1790 1730 {}
N 1650 1800 1650 1820 {}
N 1650 1880 1650 1900 {}
N 1650 1890 1790 1890 {}
N 1650 1960 1650 2010 {}
N 1790 770 1790 1060 {}
N 1790 1120 1790 1410 {}
N 1790 1090 1780 1090 {}
N 1780 1090 1780 1050 {}
N 1830 1090 1860 1090 {}
N 1790 1410 1790 1540 {}
N 1790 1600 1790 1730 {}
N 1790 1570 1780 1570 {}
N 1780 1570 1780 1530 {}
N 1830 1570 1860 1570 {}
N 1790 1730 1790 1780 {}
N 1790 1840 1790 1890 {}
N 1790 1810 1780 1810 {}
N 1780 1810 1780 1770 {}
N 1830 1810 1860 1810 {}
N 1790 1890 1790 1920 {}
N 1790 1980 1790 2010 {}
N 1790 1950 1790 1980 {}
N 1830 1950 1860 1950 {}
N 2020 50 2020 0 {}
N 2020 80 2020 50 {}
N 2020 110 2020 230 {}
N 2020 260 2030 260 {}
N 2030 260 2030 220 {}
N 2020 290 2020 1820 {}
N 2020 1820 2020 1870 {}
N 2020 1870 2020 1900 {}
N 2020 1870 1960 1870 {}
N 1960 1870 1960 1930 {}
N 1960 1930 1980 1930 {}
N 2020 1930 2020 1960 {}
N 2020 1960 2020 2010 {}
N 3270 50 3270 0 {}
N 3270 80 3270 50 {}
N 3270 110 3270 170 {}
N 3270 170 3270 1900 {}
N 3270 1930 3270 1960 {}
N 3270 1960 3270 2010 {}
N 1140 350 1940 350 {}
N 1940 350 1940 130 {}
N 1940 130 3030 130 {}
N 1980 130 1980 80 {}
N 3270 170 1960 170 {}
N 1960 170 1960 260 {}
N 1960 260 1980 260 {}
N 3230 170 3230 80 {}
N 2020 1820 3030 1820 {}
N 2350 1860 3210 1860 {}
N 3210 1860 3210 1930 {}
N 3210 1930 3230 1930 {}
N 2470 50 2470 0 {}
N 2470 80 2470 50 {}
N 2470 110 2470 230 {}
N 2470 260 2480 260 {}
N 2480 260 2480 220 {}
N 2430 130 2430 80 {}
N 2410 170 2410 260 {}
N 2410 260 2430 260 {}
N 2470 290 2470 330 {}
N 2470 1740 2470 1690 {}
N 2470 1770 2480 1770 {}
N 2480 1770 2480 1730 {}
N 2470 1800 2470 1900 {}
N 2430 1820 2430 1770 {}
N 2410 1860 2410 1930 {}
N 2410 1930 2430 1930 {}
N 2470 1930 2470 1960 {}
N 2470 1960 2470 2010 {}
N 2670 50 2670 0 {}
N 2670 80 2670 50 {}
N 2670 110 2670 230 {}
N 2670 260 2680 260 {}
N 2680 260 2680 220 {}
N 2630 130 2630 80 {}
N 2610 170 2610 260 {}
N 2610 260 2630 260 {}
N 2670 290 2670 330 {}
N 2670 1740 2670 1690 {}
N 2670 1770 2680 1770 {}
N 2680 1770 2680 1730 {}
N 2670 1800 2670 1900 {}
N 2630 1820 2630 1770 {}
N 2610 1860 2610 1930 {}
N 2610 1930 2630 1930 {}
N 2670 1930 2670 1960 {}
N 2670 1960 2670 2010 {}
N 2870 50 2870 0 {}
N 2870 80 2870 50 {}
N 2870 110 2870 230 {}
N 2870 260 2880 260 {}
N 2880 260 2880 220 {}
N 2830 130 2830 80 {}
N 2810 170 2810 260 {}
N 2810 260 2830 260 {}
N 2870 290 2870 330 {}
N 2870 1740 2870 1690 {}
N 2870 1770 2880 1770 {}
N 2880 1770 2880 1730 {}
N 2870 1800 2870 1900 {}
N 2830 1820 2830 1770 {}
N 2810 1860 2810 1930 {}
N 2810 1930 2830 1930 {}
N 2870 1930 2870 1960 {}
N 2870 1960 2870 2010 {}
N 3070 50 3070 0 {}
N 3070 80 3070 50 {}
N 3070 110 3070 230 {}
N 3070 260 3080 260 {}
N 3080 260 3080 220 {}
N 3030 130 3030 80 {}
N 3010 170 3010 260 {}
N 3010 260 3030 260 {}
N 3070 290 3070 330 {}
N 3070 1740 3070 1690 {}
N 3070 1770 3080 1770 {}
N 3080 1770 3080 1730 {}
N 3070 1800 3070 1900 {}
N 3030 1820 3030 1770 {}
N 3010 1860 3010 1930 {}
N 3010 1930 3030 1930 {}
N 3070 1930 3070 1960 {}
N 3070 1960 3070 2010 {}
N -40 0 3270 0 {}
N -40 2010 3270 2010 {}
C {iopin.sym} -40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 2010 0 1 {name=p2 lab=vss}
C {iopin.sym} 1860 1090 0 0 {name=p3 lab=trim3}
C {iopin.sym} 1860 1570 0 0 {name=p4 lab=trim2}
C {iopin.sym} 1860 1810 0 0 {name=p5 lab=trim1}
C {iopin.sym} 1860 1950 0 0 {name=p6 lab=trim0}
C {iopin.sym} 570 520 0 0 {name=p7 lab=vbn}
C {iopin.sym} 370 580 0 1 {name=p8 lab=gm_gate}
C {iopin.sym} 440 510 0 0 {name=p9 lab=gm_drain}
C {iopin.sym} 2470 1690 0 0 {name=p10 lab=isnk_in}
C {iopin.sym} 2470 330 0 0 {name=p11 lab=isrc_in}
C {iopin.sym} 2670 1690 0 0 {name=p12 lab=isnk_sum}
C {iopin.sym} 2670 330 0 0 {name=p13 lab=isrc_sum}
C {iopin.sym} 2870 1690 0 0 {name=p14 lab=isnk_casc}
C {iopin.sym} 2870 330 0 0 {name=p15 lab=isrc_casc}
C {iopin.sym} 3070 1690 0 0 {name=p16 lab=isnk_ab}
C {iopin.sym} 3070 330 0 0 {name=p17 lab=isrc_ab}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 580 0 1 {name=M1 l=7.5u w=120u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 420 0 1 {name=MC1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 580 0 0 {name=M2A l=7.5u w=120u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1290 580 0 0 {name=M2B l=7.5u w=120u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 580 0 0 {name=M2C l=7.5u w=120u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1630 580 0 0 {name=M2D l=7.5u w=120u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 420 0 0 {name=MC2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 80 0 1 {name=MP1 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 260 0 1 {name=MPC1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 80 0 0 {name=MP2 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 260 0 0 {name=MPC2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 1930 0 0 {name=MNB l=7.5u w=120u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 80 0 0 {name=MPB l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 80 0 0 {name=MPW l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 260 0 0 {name=MPCW l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1930 0 0 {name=MNW l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 420 0 0 {name=MS1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 580 0 1 {name=MS2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 80 0 0 {name=MS3 l=150u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 580 0 0 {name=MMON l=7.5u w=120u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1650 730 0 1 {name=RF w=2u l=55.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 810 0 1 {name=R3_0 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 890 0 1 {name=R3_1 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 970 0 1 {name=R3_2 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 1050 0 1 {name=R3_3 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 1130 0 1 {name=R3_4 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 1210 0 1 {name=R3_5 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 1290 0 1 {name=R3_6 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 1370 0 1 {name=R3_7 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1810 1090 0 1 {name=SW3 l=0.45u w=300u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1650 1450 0 1 {name=R2_0 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 1530 0 1 {name=R2_1 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 1610 0 1 {name=R2_2 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 1690 0 1 {name=R2_3 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1810 1570 0 1 {name=SW2 l=0.45u w=300u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1650 1770 0 1 {name=R1_0 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 1850 0 1 {name=R1_1 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1810 1810 0 1 {name=SW1 l=0.45u w=300u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1650 1930 0 1 {name=R0_0 w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1810 1950 0 1 {name=SW0 l=0.45u w=300u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 1930 0 0 {name=MK1 l=7.5u w=120u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 1770 0 0 {name=MKC1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 1930 0 0 {name=MK2 l=7.5u w=120u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 1770 0 0 {name=MKC2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 1930 0 0 {name=MK3 l=7.5u w=120u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 1770 0 0 {name=MKC3 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3050 1930 0 0 {name=MK4 l=7.5u w=120u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3050 1770 0 0 {name=MKC4 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 80 0 0 {name=MQ1 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 260 0 0 {name=MQC1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2650 80 0 0 {name=MQ2 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2650 260 0 0 {name=MQC2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 80 0 0 {name=MQ3 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 260 0 0 {name=MQC3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3050 80 0 0 {name=MQ4 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3050 260 0 0 {name=MQC4 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 300 0 0 {name=l1 sig_type=std_logic lab=startup}
C {lab_pin.sym} 260 330 2 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 270 380 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 170 0 0 {name=l4 sig_type=std_logic lab=p1}
C {lab_pin.sym} 790 220 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 340 2 0 {name=l6 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 790 380 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 160 2 0 {name=l8 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1150 220 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 330 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1150 380 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 470 0 0 {name=l12 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1150 540 2 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 540 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 540 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 540 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l17 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1650 680 2 0 {name=l18 sig_type=std_logic lab=rs_top}
C {lab_pin.sym} 1790 770 2 0 {name=l19 sig_type=std_logic lab=rs_seg3}
C {lab_pin.sym} 1650 850 2 0 {name=l20 sig_type=std_logic lab=r3_1}
C {lab_pin.sym} 1650 930 2 0 {name=l21 sig_type=std_logic lab=r3_2}
C {lab_pin.sym} 1650 1010 2 0 {name=l22 sig_type=std_logic lab=r3_3}
C {lab_pin.sym} 1650 1090 2 0 {name=l23 sig_type=std_logic lab=r3_4}
C {lab_pin.sym} 1650 1170 2 0 {name=l24 sig_type=std_logic lab=r3_5}
C {lab_pin.sym} 1650 1250 2 0 {name=l25 sig_type=std_logic lab=r3_6}
C {lab_pin.sym} 1650 1330 2 0 {name=l26 sig_type=std_logic lab=r3_7}
C {lab_pin.sym} 1790 1410 2 0 {name=l27 sig_type=std_logic lab=rs_seg2}
C {lab_pin.sym} 1650 1490 2 0 {name=l28 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 1650 1570 2 0 {name=l29 sig_type=std_logic lab=r2_2}
C {lab_pin.sym} 1650 1650 2 0 {name=l30 sig_type=std_logic lab=r2_3}
C {lab_pin.sym} 1790 1730 2 0 {name=l31 sig_type=std_logic lab=rs_seg1}
C {lab_pin.sym} 1650 1810 2 0 {name=l32 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 1790 1890 2 0 {name=l33 sig_type=std_logic lab=rs_seg0}
C {lab_pin.sym} 1780 1050 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1530 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1770 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l37 sig_type=std_logic lab=pw}
C {lab_pin.sym} 2030 220 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 600 2 0 {name=l39 sig_type=std_logic lab=vbns}
C {lab_pin.sym} 3270 600 2 0 {name=l40 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2350 1860 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2470 200 0 0 {name=l42 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2480 220 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 1730 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2470 1840 0 0 {name=l45 sig_type=std_logic lab=k1}
C {lab_pin.sym} 2670 200 0 0 {name=l46 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2680 220 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1730 2 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2670 1840 0 0 {name=l49 sig_type=std_logic lab=k2}
C {lab_pin.sym} 2870 200 0 0 {name=l50 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2880 220 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 1730 2 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2870 1840 0 0 {name=l53 sig_type=std_logic lab=k3}
C {lab_pin.sym} 3070 200 0 0 {name=l54 sig_type=std_logic lab=q4}
C {lab_pin.sym} 3080 220 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 1730 2 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3070 1840 0 0 {name=l57 sig_type=std_logic lab=k4}
