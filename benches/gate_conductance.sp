* kerbuf gate_conductance: net conductance at the output stage's gate nodes, mid-supply
.include ../cells/kerbuf.spice

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0
* TRIM CODE: 8 untrimmed; the coded bench sets it to the trimmed code for a second run
.param code=8
etrim3 trim3 0 vdd 0 {floor(code/8)}
etrim2 trim2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
etrim1 trim1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
etrim0 trim0 0 vdd 0 {code-2*floor(code/2)}
vgm_gate gm_gate 0 0
vgm_drain gm_drain 0 0

* SOURCE THROUGH 1 kOhm
vsource source 0 dc {vdd/2}
rsource source inp 1k

* LOOP BREAK: closed at DC through lbreak, held at AC through cbreak
lbreak out inn 1e6
cbreak inn 0 1

xdut vdd vss inp inn out trim3 trim2 trim1 trim0 vbn gm_gate gm_drain kerbuf

* RATED LOAD
cload out 0 50p
rload out mid 2k
vmid mid 0 {vdd/2}

* GATE HOLDS: open (1 POhm) for the operating point, then closed at that point's voltages
vhold_p hold_p 0 dc 0 ac 0
rhold_p hold_p xdut.xoutput.gate_p 1e15
vhold_n hold_n 0 dc 0 ac 0
rhold_n hold_n xdut.xoutput.gate_n 1e15

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
op
let gate_p = v(xdut.xoutput.gate_p)
let gate_n = v(xdut.xoutput.gate_n)
set gate_p = "$&gate_p"
set gate_n = "$&gate_n"
alter vhold_p dc = $gate_p
alter vhold_n dc = $gate_n
alter rhold_p = 1e-3
alter rhold_n = 1e-3

* columns of the admittance matrix of the two gate nodes at 1 Hz: the current that each
* hold injects, with 1 V at one node and the other held
alter vhold_n ac = 1
ac lin 1 1 1
let y_pn = -i(vhold_p)
let y_nn = -i(vhold_n)
alter vhold_n ac = 0
alter vhold_p ac = 1
ac lin 1 1 1
let y_pp = -i(vhold_p)
let y_np = -i(vhold_n)

* each node's conductance with the other node free: the determinant over the other node's
* own admittance; a negative one at 1 Hz is the right-half-plane pole of the loop
let det = y_pp * ac1.y_nn - ac1.y_pn * y_np
let gate_n_ns = real(det / y_pp) * 1e9
let gate_p_ns = real(det / ac1.y_nn) * 1e9
echo "gate_p_ns = $&gate_p_ns"
echo "gate_n_ns = $&gate_n_ns"
let worst_ns = min(gate_p_ns, gate_n_ns)
echo "worst_ns = $&worst_ns"
.endc
.end
