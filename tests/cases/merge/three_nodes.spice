* a MOS line with a node missing
.subckt cell a b g
X0 a g b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u
.ends cell
