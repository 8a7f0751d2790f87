* base.spice with the output device in one finger (netgen does not compare ng)
.subckt mirror vdd vss input output
XM1 input input vss vss sg13_hv_nmos w=10u l=2u ng=2
XM2 output input vss vss sg13_hv_nmos w=10u l=2u ng=1
XR1 vdd input vss rppd w=2u l=20u b=0
C1 output vss 10f m=1
.ends
