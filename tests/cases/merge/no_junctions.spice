* fingers without junction areas
.subckt cell vss a b g
X0 a g b vss sg13_hv_nmos w=10u l=1u
X1 a g b vss sg13_hv_nmos w=10u l=1u
.ends cell
