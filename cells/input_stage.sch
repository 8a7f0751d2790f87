v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 120 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 180 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 240 0 0 {name=p5 lab=isnk_in}
C {iopin.sym} -400 300 0 0 {name=p6 lab=isrc_in}
C {iopin.sym} -400 360 0 0 {name=p7 lab=dn_p}
C {iopin.sym} -400 420 0 0 {name=p8 lab=dn_n}
C {iopin.sym} -400 480 0 0 {name=p9 lab=dp_p}
C {iopin.sym} -400 540 0 0 {name=p10 lab=dp_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPD l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=isnk_in}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=isnk_in}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {one tail unit as diode, 7 uA} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPT1 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=isnk_in}
C {lab_pin.sym} 320 30 2 0 {name=l7 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {7 units for 49 uA, Vdsat 0.15 V at slow_hot} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPT2 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=isnk_in}
C {lab_pin.sym} 620 30 2 0 {name=l11 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 620 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {tail unit, as MPT1} 660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPT3 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=isnk_in}
C {lab_pin.sym} 920 30 2 0 {name=l15 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 920 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {tail unit, as MPT1} 960 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPT4 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=isnk_in}
C {lab_pin.sym} 1220 30 2 0 {name=l19 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1220 0 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {tail unit, as MPT1} 1260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPT5 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=isnk_in}
C {lab_pin.sym} 1520 30 2 0 {name=l23 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1520 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {tail unit, as MPT1} 1560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPT6 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=isnk_in}
C {lab_pin.sym} 1820 30 2 0 {name=l27 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1820 0 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {tail unit, as MPT1} 1860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPT7 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=isnk_in}
C {lab_pin.sym} 2120 30 2 0 {name=l31 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 2120 0 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {tail unit, as MPT1} 2160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPP l=1u w=250u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 2 0 {name=l33 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 430 2 0 {name=l35 sig_type=std_logic lab=dp_p}
C {lab_pin.sym} 20 400 2 0 {name=l36 sig_type=std_logic lab=tail_p}
T {250 um2, gm/I 16 at 25 uA} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MPN l=1u w=250u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 2 0 {name=l37 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 280 400 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 430 2 0 {name=l39 sig_type=std_logic lab=dp_n}
C {lab_pin.sym} 320 400 2 0 {name=l40 sig_type=std_logic lab=tail_p}
T {matches MPP} 360 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MSW l=1u w=210u ng=21 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 2 0 {name=l41 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 580 400 0 0 {name=l42 sig_type=std_logic lab=isrc_in}
C {lab_pin.sym} 620 430 2 0 {name=l43 sig_type=std_logic lab=steer}
C {lab_pin.sym} 620 400 2 0 {name=l44 sig_type=std_logic lab=tail_p}
T {W/L 210, Vdsat 0.18 V at slow_hot} 660 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNP l=3u w=190u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 2 0 {name=l45 sig_type=std_logic lab=dn_p}
C {lab_pin.sym} -20 800 0 0 {name=l46 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 830 2 0 {name=l47 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 20 800 2 0 {name=l48 sig_type=std_logic lab=vss}
T {570 um2, gm matches PMOS pair} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MNN l=3u w=190u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 2 0 {name=l49 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 280 800 0 0 {name=l50 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 830 2 0 {name=l51 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 320 800 2 0 {name=l52 sig_type=std_logic lab=vss}
T {matches MNP} 360 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MND1 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 2 0 {name=l53 sig_type=std_logic lab=steer}
C {lab_pin.sym} -20 1200 0 0 {name=l54 sig_type=std_logic lab=steer}
C {lab_pin.sym} 20 1230 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 2 0 {name=l56 sig_type=std_logic lab=vss}
T {4 input units, Vdsat 0.18 V at slow_hot} 60 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=MND2 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 2 0 {name=l57 sig_type=std_logic lab=steer}
C {lab_pin.sym} 280 1200 0 0 {name=l58 sig_type=std_logic lab=steer}
C {lab_pin.sym} 320 1230 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1200 2 0 {name=l60 sig_type=std_logic lab=vss}
T {input unit, as MND1} 360 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MND3 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 2 0 {name=l61 sig_type=std_logic lab=steer}
C {lab_pin.sym} 580 1200 0 0 {name=l62 sig_type=std_logic lab=steer}
C {lab_pin.sym} 620 1230 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 2 0 {name=l64 sig_type=std_logic lab=vss}
T {input unit, as MND1} 660 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=MND4 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 2 0 {name=l65 sig_type=std_logic lab=steer}
C {lab_pin.sym} 880 1200 0 0 {name=l66 sig_type=std_logic lab=steer}
C {lab_pin.sym} 920 1230 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1200 2 0 {name=l68 sig_type=std_logic lab=vss}
T {input unit, as MND1} 960 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MNT1 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 2 0 {name=l69 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1180 1200 0 0 {name=l70 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1220 1230 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 2 0 {name=l72 sig_type=std_logic lab=vss}
T {4 output units, k = 1} 1260 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1200 0 0 {name=MNT2 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 2 0 {name=l73 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1480 1200 0 0 {name=l74 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1520 1230 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1200 2 0 {name=l76 sig_type=std_logic lab=vss}
T {output unit, as MNT1} 1560 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=MNT3 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 2 0 {name=l77 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1780 1200 0 0 {name=l78 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1820 1230 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1200 2 0 {name=l80 sig_type=std_logic lab=vss}
T {output unit, as MNT1} 1860 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=MNT4 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 2 0 {name=l81 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 2080 1200 0 0 {name=l82 sig_type=std_logic lab=steer}
C {lab_pin.sym} 2120 1230 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1200 2 0 {name=l84 sig_type=std_logic lab=vss}
T {output unit, as MNT1} 2160 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MR1 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 2 0 {name=l85 sig_type=std_logic lab=isrc_in}
C {lab_pin.sym} -20 1600 0 0 {name=l86 sig_type=std_logic lab=isrc_in}
C {lab_pin.sym} 20 1630 2 0 {name=l87 sig_type=std_logic lab=ref_1}
C {lab_pin.sym} 20 1600 2 0 {name=l88 sig_type=std_logic lab=vss}
T {two weak-inversion diodes, Vref 1.46 V} 60 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1600 0 0 {name=MR2 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 2 0 {name=l89 sig_type=std_logic lab=ref_1}
C {lab_pin.sym} 280 1600 0 0 {name=l90 sig_type=std_logic lab=ref_1}
C {lab_pin.sym} 320 1630 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1600 2 0 {name=l92 sig_type=std_logic lab=vss}
T {lower diode, as MR1} 360 1530 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2000 0 0 {name=Cw_tail_p value=12f m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l93 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 0 2030 0 0 {name=l94 sig_type=std_logic lab=vss}
T {about 120 um of wire} 30 1930 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2000 0 0 {name=Cw_tail_n value=10f m=1}
C {lab_pin.sym} 300 1970 0 0 {name=l95 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 300 2030 0 0 {name=l96 sig_type=std_logic lab=vss}
T {about 100 um of wire} 330 1930 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2000 0 0 {name=Cw_steer value=15f m=1}
C {lab_pin.sym} 600 1970 0 0 {name=l97 sig_type=std_logic lab=steer}
C {lab_pin.sym} 600 2030 0 0 {name=l98 sig_type=std_logic lab=vss}
T {about 150 um of wire} 630 1930 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2000 0 0 {name=Cw_isrc_in value=8f m=1}
C {lab_pin.sym} 900 1970 0 0 {name=l99 sig_type=std_logic lab=isrc_in}
C {lab_pin.sym} 900 2030 0 0 {name=l100 sig_type=std_logic lab=vss}
T {about 80 um of wire} 930 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MNF l=2u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 2 0 {name=l101 sig_type=std_logic lab=refill_gate}
C {lab_pin.sym} -20 2400 0 0 {name=l102 sig_type=std_logic lab=steer}
C {lab_pin.sym} 20 2430 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2400 2 0 {name=l104 sig_type=std_logic lab=vss}
T {2 input units, half the steered current} 60 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2400 0 0 {name=RF w=2u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2370 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 2430 0 0 {name=l106 sig_type=std_logic lab=refill_top}
T {25 kOhm, as RFP} 340 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2400 0 0 {name=MPF l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2370 2 0 {name=l107 sig_type=std_logic lab=refill_top}
C {lab_pin.sym} 580 2400 0 0 {name=l108 sig_type=std_logic lab=refill_gate}
C {lab_pin.sym} 620 2430 2 0 {name=l109 sig_type=std_logic lab=refill_gate}
C {lab_pin.sym} 620 2400 2 0 {name=l110 sig_type=std_logic lab=vdd}
T {refill mirror input} 660 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2400 0 0 {name=RFP w=2u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2370 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 2430 0 0 {name=l112 sig_type=std_logic lab=refill_p}
T {25 kOhm, 0.6 V at tt, so its 4kT/R is all the refill adds} 940 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2400 0 0 {name=MPFP l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 2 0 {name=l113 sig_type=std_logic lab=refill_p}
C {lab_pin.sym} 1180 2400 0 0 {name=l114 sig_type=std_logic lab=refill_gate}
C {lab_pin.sym} 1220 2430 2 0 {name=l115 sig_type=std_logic lab=dp_p}
C {lab_pin.sym} 1220 2400 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {puts back into dp_p what the switch took from MPP} 1260 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2400 0 0 {name=RFN w=2u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2370 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 2430 0 0 {name=l118 sig_type=std_logic lab=refill_n}
T {matched to RFP} 1540 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2400 0 0 {name=MPFN l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 2 0 {name=l119 sig_type=std_logic lab=refill_n}
C {lab_pin.sym} 1780 2400 0 0 {name=l120 sig_type=std_logic lab=refill_gate}
C {lab_pin.sym} 1820 2430 2 0 {name=l121 sig_type=std_logic lab=dp_n}
C {lab_pin.sym} 1820 2400 2 0 {name=l122 sig_type=std_logic lab=vdd}
T {matched to MPFP} 1860 2330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2000 0 0 {name=Cw_refill_gate value=10f m=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l123 sig_type=std_logic lab=refill_gate}
C {lab_pin.sym} 1200 2030 0 0 {name=l124 sig_type=std_logic lab=vss}
T {about 100 um of wire} 1230 1930 0 0 0.2 0.2 {}
