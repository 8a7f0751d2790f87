v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@inp @@inn @@out @@trim3 @@trim2 @@trim1 @@trim0 @@vbn @@gm_gate @@gm_drain kerbuf"
template="name=x1"}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 -60 -120 -60 -40 {}
L 4 -60 -40 10 -80 {}
L 4 10 -80 -60 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 20 -120 20 {}
L 4 -140 50 -120 50 {}
L 4 -140 80 -120 80 {}
L 4 -140 110 -120 110 {}
L 4 120 -80 140 -80 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
L 4 120 100 140 100 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=inp dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inn dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=out dir=out}
B 5 -142.5 17.5 -137.5 22.5 {name=trim3 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=trim2 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=trim1 dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=trim0 dir=in}
B 5 137.5 17.5 142.5 22.5 {name=vbn dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=gm_gate dir=inout}
B 5 137.5 97.5 142.5 102.5 {name=gm_drain dir=inout}
T {inp} -115 -106 0 0 0.2 0.2 {}
T {inn} -115 -66 0 0 0.2 0.2 {}
T {trim3} -115 14 0 0 0.2 0.2 {}
T {trim2} -115 44 0 0 0.2 0.2 {}
T {trim1} -115 74 0 0 0.2 0.2 {}
T {trim0} -115 104 0 0 0.2 0.2 {}
T {out} 115 -86 0 1 0.2 0.2 {}
T {vbn} 115 14 0 1 0.2 0.2 {}
T {gm_gate} 115 54 0 1 0.2 0.2 {}
T {gm_drain} 115 94 0 1 0.2 0.2 {}
T {vdd} -10 -136 0 0 0.2 0.2 {}
T {vss} -10 124 0 0 0.2 0.2 {}
T {+} -55 -106 0 0 0.25 0.25 {}
T {-} -55 -66 0 0 0.25 0.25 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -40 20 0 0 0.25 0.25 {}
