v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 2 0 {name=p1 lab=vdd}
C {iopin.sym} 0 1170 2 0 {name=p2 lab=vss}
C {iopin.sym} 0 600 2 0 {name=p3 lab=inp}
C {iopin.sym} 0 640 2 0 {name=p4 lab=inn}
C {iopin.sym} 0 180 2 0 {name=p5 lab=isnk_in}
C {iopin.sym} 0 800 2 0 {name=p6 lab=isrc_in}
C {iopin.sym} 2900 680 0 0 {name=p7 lab=dn_p}
C {iopin.sym} 2900 720 0 0 {name=p8 lab=dn_n}
C {iopin.sym} 2900 570 0 0 {name=p9 lab=dp_p}
C {iopin.sym} 2900 530 0 0 {name=p10 lab=dp_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 100 0 0 {name=MPD l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 100 0 1 {name=MPT1 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 100 0 1 {name=MPT2 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 100 0 1 {name=MPT3 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 1 {name=MPT4 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 100 0 1 {name=MPT5 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 100 0 1 {name=MPT6 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 100 0 1 {name=MPT7 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 460 0 0 {name=MPP l=1u w=250u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2030 460 0 1 {name=MPN l=1u w=250u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 800 0 0 {name=MSW l=1u w=210u ng=21 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 800 0 0 {name=MNP l=3u w=190u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2030 800 0 1 {name=MNN l=3u w=190u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1060 0 0 {name=MND1 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1110 1060 0 0 {name=MND2 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1060 0 0 {name=MND3 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1410 1060 0 0 {name=MND4 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1060 0 1 {name=MNT1 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1830 1060 0 1 {name=MNT2 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 1060 0 1 {name=MNT3 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2210 1060 0 1 {name=MNT4 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 900 0 0 {name=MR1 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 990 0 0 {name=MR2 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1060 0 0 {name=MNF l=2u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2260 210 0 1 {name=RF w=2u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 320 0 0 {name=MPF l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2460 130 0 1 {name=RFP w=2u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 320 0 1 {name=MPFP l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2700 50 0 1 {name=RFN w=2u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 320 0 1 {name=MPFN l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 200 100 200 0 {}
N 160 100 160 180 {}
N 200 130 200 180 {}
N 400 100 400 0 {}
N 440 100 440 180 {}
N 560 100 560 0 {}
N 600 100 600 180 {}
N 560 130 560 150 {}
N 720 100 720 0 {}
N 760 100 760 180 {}
N 720 130 720 150 {}
N 880 100 880 0 {}
N 920 100 920 180 {}
N 880 130 880 150 {}
N 1040 100 1040 0 {}
N 1080 100 1080 180 {}
N 1040 130 1040 150 {}
N 1200 100 1200 0 {}
N 1240 100 1240 180 {}
N 1200 130 1200 150 {}
N 1360 100 1360 0 {}
N 1400 100 1400 180 {}
N 1360 130 1360 150 {}
N 0 180 1400 180 {}
N 400 150 1360 150 {}
N 400 130 400 390 {}
N 1770 460 1770 390 {}
N 1770 490 1770 570 {}
N 1770 570 2900 570 {}
N 2010 460 2010 390 {}
N 2010 490 2010 530 {}
N 2010 530 2900 530 {}
N 400 390 2010 390 {}
N 0 600 1730 600 {}
N 1730 460 1730 800 {}
N 0 640 2050 640 {}
N 2050 460 2050 800 {}
N 1770 770 1770 680 {}
N 1770 680 2900 680 {}
N 1770 830 1770 870 {}
N 2010 770 2010 720 {}
N 2010 720 2900 720 {}
N 2010 830 2010 870 {}
N 1770 800 1780 800 {}
N 1780 800 1780 760 {}
N 1780 760 2000 760 {}
N 2000 760 2000 800 {}
N 2000 800 2010 800 {}
N 1890 760 1890 1170 {}
N 580 800 580 390 {}
N 580 830 580 1000 {}
N 0 800 540 800 {}
N 220 870 220 800 {}
N 180 900 170 900 {}
N 170 900 170 800 {}
N 220 900 230 900 {}
N 230 900 230 860 {}
N 230 860 330 860 {}
N 330 860 330 1170 {}
N 220 930 220 960 {}
N 180 990 170 990 {}
N 170 990 170 950 {}
N 170 950 220 950 {}
N 220 990 220 1170 {}
N 980 1060 980 1170 {}
N 980 1030 980 1000 {}
N 940 1060 930 1060 {}
N 930 1060 930 1000 {}
N 1130 1060 1130 1170 {}
N 1130 1030 1130 1000 {}
N 1090 1060 1080 1060 {}
N 1080 1060 1080 1000 {}
N 1280 1060 1280 1170 {}
N 1280 1030 1280 1000 {}
N 1240 1060 1230 1060 {}
N 1230 1060 1230 1000 {}
N 1430 1060 1430 1170 {}
N 1430 1030 1430 1000 {}
N 1390 1060 1380 1060 {}
N 1380 1060 1380 1000 {}
N 1660 1060 1660 1170 {}
N 1660 1030 1660 870 {}
N 1700 1060 1710 1060 {}
N 1710 1060 1710 1000 {}
N 1810 1060 1810 1170 {}
N 1810 1030 1810 870 {}
N 1850 1060 1860 1060 {}
N 1860 1060 1860 1000 {}
N 2040 1060 2040 1170 {}
N 2040 1030 2040 870 {}
N 2080 1060 2090 1060 {}
N 2090 1060 2090 1000 {}
N 2190 1060 2190 1170 {}
N 2190 1030 2190 870 {}
N 2230 1060 2240 1060 {}
N 2240 1060 2240 1000 {}
N 1660 870 2190 870 {}
N 2360 1060 2360 1170 {}
N 2320 1060 2310 1060 {}
N 2310 1060 2310 1000 {}
N 2360 1030 2360 970 {}
N 580 1000 2310 1000 {}
N 2260 0 2260 180 {}
N 2260 240 2260 290 {}
N 2460 0 2460 100 {}
N 2460 160 2460 290 {}
N 2700 0 2700 20 {}
N 2700 80 2700 290 {}
N 2260 320 2270 320 {}
N 2270 320 2270 280 {}
N 2270 280 2300 280 {}
N 2300 280 2300 200 {}
N 2460 320 2450 320 {}
N 2450 320 2450 280 {}
N 2450 280 2420 280 {}
N 2420 280 2420 200 {}
N 2700 320 2690 320 {}
N 2690 320 2690 280 {}
N 2690 280 2660 280 {}
N 2660 280 2660 200 {}
N 2300 200 2780 200 {}
N 2780 200 2780 0 {}
N 2220 320 2210 320 {}
N 2210 320 2210 370 {}
N 2210 370 2260 370 {}
N 2260 370 2260 350 {}
N 2260 370 2750 370 {}
N 2500 320 2510 320 {}
N 2510 320 2510 370 {}
N 2740 320 2750 320 {}
N 2750 320 2750 370 {}
N 2460 350 2460 570 {}
N 2700 350 2700 530 {}
N 0 0 2780 0 {}
N 0 1170 2360 1170 {}
C {lab_pin.sym} 400 330 0 0 {name=l1 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 170 950 0 0 {name=l2 sig_type=std_logic lab=ref_1}
C {lab_pin.sym} 1660 870 0 0 {name=l3 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 2360 970 0 0 {name=l4 sig_type=std_logic lab=refill_gate}
C {lab_pin.sym} 580 1000 0 0 {name=l5 sig_type=std_logic lab=steer}
C {lab_pin.sym} 2260 270 0 0 {name=l6 sig_type=std_logic lab=refill_top}
C {lab_pin.sym} 2460 240 2 0 {name=l7 sig_type=std_logic lab=refill_p}
C {lab_pin.sym} 2700 240 2 0 {name=l8 sig_type=std_logic lab=refill_n}
C {lab_pin.sym} 2210 370 0 0 {name=l9 sig_type=std_logic lab=refill_gate}
T {kerbuf input stage} -100 -90 0 0 0.2 0.2 {}
T {one tail unit as
diode, 7 uA} 210 10 0 0 0.2 0.2 {}
T {7 units for 49 uA,
Vdsat 0.15 V at
slow_hot} 410 10 0 0 0.2 0.2 {}
T {tail unit, as MPT1} 570 30 0 0 0.2 0.2 {}
T {tail unit, as MPT1} 730 30 0 0 0.2 0.2 {}
T {tail unit, as MPT1} 890 30 0 0 0.2 0.2 {}
T {tail unit, as MPT1} 1050 30 0 0 0.2 0.2 {}
T {tail unit, as MPT1} 1210 30 0 0 0.2 0.2 {}
T {tail unit, as MPT1} 1370 30 0 0 0.2 0.2 {}
T {250 um2, gm/I 16 at 25 uA} 1550 410 0 0 0.2 0.2 {}
T {matches MPP} 2070 480 0 0 0.2 0.2 {}
T {570 um2, gm matches
PMOS pair} 1560 760 0 0 0.2 0.2 {}
T {matches MNP} 2070 830 0 0 0.2 0.2 {}
T {W/L 210, Vdsat 0.18 V
at slow_hot} 410 730 0 0 0.2 0.2 {}
T {about 120 um of wire} 700 700 0 0 0.2 0.2 {}
T {two weak-inversion
diodes, Vref 1.46 V} 10 840 0 0 0.2 0.2 {}
T {lower diode,
as MR1} 10 980 0 0 0.2 0.2 {}
T {about 80 um of wire} 400 910 0 0 0.2 0.2 {}
T {4 input units,
Vdsat 0.18 V at
slow_hot} 990 1100 0 0 0.2 0.2 {}
T {input unit,
as MND1} 1140 1100 0 0 0.2 0.2 {}
T {input unit,
as MND1} 1290 1100 0 0 0.2 0.2 {}
T {input unit,
as MND1} 1440 1100 0 0 0.2 0.2 {}
T {4 output units,
k = 1} 1550 1100 0 0 0.2 0.2 {}
T {output unit,
as MNT1} 1700 1100 0 0 0.2 0.2 {}
T {output unit,
as MNT1} 1930 1100 0 0 0.2 0.2 {}
T {output unit,
as MNT1} 2080 1100 0 0 0.2 0.2 {}
T {2 input units,
half the steered
current} 2370 1100 0 0 0.2 0.2 {}
T {about 150 um of wire} 810 1110 0 0 0.2 0.2 {}
T {about 100 um
of wire} 1950 950 0 0 0.2 0.2 {}
T {about 100 um of wire} 2520 1050 0 0 0.2 0.2 {}
T {25 kOhm,
as RFP} 2310 220 0 0 0.2 0.2 {}
T {25 kOhm, 0.6 V at tt,
so its 4kT/R is all
the refill adds} 2490 100 0 0 0.2 0.2 {}
T {matched to RFP} 2790 30 0 0 0.2 0.2 {}
T {refill mirror input} 2220 380 0 0 0.2 0.2 {}
T {puts back into dp_p what
the switch took from MPP} 2470 380 0 0 0.2 0.2 {}
T {matched to MPFP} 2710 380 0 0 0.2 0.2 {}
