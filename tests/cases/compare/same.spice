* base.spice redrawn: devices renamed and listed in another order
.subckt mirror vdd vss input output
XR5 vdd input vss rppd w=2u l=20u b=0
Cw_out output vss 10f m=1
XMB output input vss vss sg13_hv_nmos w=10u l=2u ng=2
XMA input input vss vss sg13_hv_nmos w=10u l=2u ng=2
.ends
