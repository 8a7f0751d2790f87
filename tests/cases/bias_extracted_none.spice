* hand-written case: the extracted form with the source strap of M1 missed, so no finger reaches vss
* bias_generator, extracted by Magic
.subckt bias_generator vdd vss trim3 trim2 trim1 trim0 vbn gm_gate gm_drain isnk_in isrc_in isnk_sum isrc_sum isnk_casc isrc_casc isnk_ab isrc_ab
X0 vss vbn vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2.5u pre_layout=0
X1 gm_drain gm_gate vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2.5u pre_layout=0
X2 vbn vbn a_3102_n1019# vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2.5u pre_layout=0
X3 a_3102_n1019# vbn vbn vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2.5u pre_layout=0
X4 gm_drain gm_gate vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2.5u pre_layout=0
X5 vss gm_gate gm_drain vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2.5u pre_layout=0
X6 vbn vbn a_3102_n1019# vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2.5u pre_layout=0
X7 a_3102_n1019# vbn vbn vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2.5u pre_layout=0
X8 vss gm_gate gm_drain vss sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2.5u pre_layout=0
X9 n2 vbn rs_top vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2.5u pre_layout=0
X10 rs_top vbn n2 vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2.5u pre_layout=0
X11 k1 vbn vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2.5u pre_layout=0
X12 vss vbn k1 vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2.5u pre_layout=0
X13 vbpc vbn vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2.5u pre_layout=0
X14 vbnc vbnc vbn vss sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X15 vbn vbnc vbnc vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X16 startup vbn vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X17 vbn vbn vss vdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2.5u pre_layout=0
Cw0 vbn vss 1.76919e-14
Cw1 vbn vbnc 3.2044e-15
Cw2 gm_gate vss 9.81e-15
.ends bias_generator
