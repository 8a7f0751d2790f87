* kerbuf noise: input noise at 100 kHz in unity gain, worst of six common-mode points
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

* SOURCE THROUGH 1 kOhm, its noise included
vsource source 0 dc {vdd/2} ac 1
rsource source inp 1k

xdut vdd vss inp out out trim3 trim2 trim1 trim0 vbn gm_gate gm_drain kerbuf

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
echo "switch_edge_low_v = $&edge_low"
echo "switch_edge_high_v = $&edge_high"
set edge_low = "$&edge_low"
set edge_high = "$&edge_high"
set edge_centre = "$&edge_centre"

set worst = 0
set worst_cm = $middle
* the sweep above saved the switch currents only; the noise run needs its own vectors
save all
foreach cm 0.3 $edge_low $edge_centre $middle $edge_high $top
  alter vsource dc=$cm
  noise v(out) vsource dec 10 10k 1Meg
  * the spectrum plot comes before the integrated-noise plot
  setplot previous
  * point 10 of the decade sweep from 10 kHz is 100 kHz (meas does not read noise plots)
  let density = 0
  let density = inoise_spectrum[10]
  if abs(frequency[10] / 100k - 1) > 1e-6
    echo "error: point 10 of the noise sweep is not 100 kHz"
    let density = 0
  end
  echo "noise at $cm V: $&density V/rtHz"
  if density <= 0
    set failed = 1
  end
  if density > $worst
    set worst = "$&density"
    set worst_cm = $cm
  end
  * no plot of this point is left for a failed run at the next point to read
  destroy all
end
if $failed = 1
  echo "error: a measure failed; no figure printed"
else
  let vn_100k_nv = $worst * 1e9
  echo "vn_100k_nv = $&vn_100k_nv"
end

* contributions of every noise source at the worst common-mode point, grouped by the post step
echo "noise contributions at $worst_cm V"
alter vsource dc=$worst_cm
noise v(out) vsource lin 1 100k 100k 1
print all > contributions.txt
.endc
.end
