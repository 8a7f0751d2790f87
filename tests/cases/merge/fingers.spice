* four fingers of one device, two of them turned, beside devices that must stay apart
.subckt cell vdd vss a b g
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=10p pd=40u as=20p ps=60u w=10u l=1u pre_layout=0
Cw0 a b 1.5e-15
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X3 b g a vss sg13_hv_nmos
+ ad=10p pd=40u as=20p ps=60u w=10u l=1u pre_layout=0
X4 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=2u pre_layout=0
X5 a vss b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X6 a b vss rppd l=20u w=2u
X7 vdd g a vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
Rfloat0 net_1 0 1e15
.ends cell
