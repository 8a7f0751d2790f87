* kerbuf open_loop: loop broken at inn, rated load, worst of six common-mode points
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

* LOOP BREAK: closed at DC through lbreak, driven at AC through cbreak
lbreak out inn 1e6
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1

xdut vdd vss inp inn out trim3 trim2 trim1 trim0 vbn gm_gate gm_drain kerbuf

* RATED LOAD
cload out 0 50p
rload out mid 2k
vmid mid 0 {vdd/2}

* rshunt (1 TOhm on every node) lets the operating point converge at fast_cold
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
* every analysis opens a new plot, so figures are carried in shell variables
op
let top = v(vdd) - 0.3
let middle = v(vdd) / 2
set top = "$&top"
set middle = "$&middle"

* switch edges and centre: 10%, 90% and 50% of the current that the switch takes from the
* PMOS tail; both pairs conduct at the centre, where the total gm peaks. The coded bench
* writes in the switch's fingers, found in the netlist by their connections.
save {switch_vectors}
dc vsource 0.3 $top 0.01
let switch = {switch_current}
let switch_max = vecmax(switch)
* a failed meas leaves its zero, and a failed point or measure prints no figure
set failed = 0
let edge_low = 0
let edge_high = 0
let edge_centre = 0
meas dc edge_low when switch=0.1*switch_max cross=1
meas dc edge_high when switch=0.9*switch_max cross=1
meas dc edge_centre when switch=0.5*switch_max cross=1
if edge_low <= 0 | edge_high <= 0 | edge_centre <= 0
  set failed = 1
end
set edge_low = "$&edge_low"
set edge_high = "$&edge_high"
set edge_centre = "$&edge_centre"

* loop gain at each point for the post step (kerbuf.loop_gain), which measures it
set point = 0
save all
if $failed = 0
  foreach cm 0.3 $edge_low $edge_centre $middle $edge_high $top
    alter vsource dc=$cm
    ac dec 20 1 1G
    let loop = -v(out) / v(inn)
    let loop_real = real(loop)
    let loop_imag = imag(loop)
    let common = loop_real * 0 + $cm
    let index = $point + 1
    set point = "$&index"
    wrdata loop_{$point}.dat loop_real loop_imag common
    * no plot of this point is left for a failed run at the next point to read
    destroy all
  end
end

* loop gain curve at mid-supply for the datasheet
alter vsource dc=$middle
ac dec 20 1 1G
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let phase = 180 / pi * cph(loop)
let phase = phase - 360 * floor((phase[0] + 180) / 360)
wrdata curve_open_loop.txt loop_db phase
destroy all

* the post step reads the number of points from this file, so it is written last
if $failed = 1
  echo "error: a switch edge was not found; no loop gain written"
else
  echo "$point" > loop_points.dat
end
.endc
.end
