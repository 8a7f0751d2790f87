* a device that is already two fingers
.subckt cell vss a b g
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u ng=2
.ends cell
