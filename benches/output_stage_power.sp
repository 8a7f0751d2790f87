* output_stage_power: idle power of the output stage alone, output at mid-supply, rated load
.include ../build/netlist/bias_generator.spice
.include ../build/netlist/input_stage.spice

* SUPPLIES: the output stage on its own source, so that its current is read alone
vsupply vdd 0 {vdd}
vstage vdd_stage 0 {vdd}
vground vss 0 0

* BIAS LINES FROM THE BIAS GENERATOR AT CODE 8, tester pins as in use
xbias vdd vss vdd vss vss vss vbn vss vss isnk_in isrc_in isnk_sum isrc_sum
+ isnk_casc isrc_casc isnk_ab isrc_ab bias_generator

* SUMMING INPUTS FROM THE INPUT STAGE, in unity gain through 1 kOhm at mid-supply
vsource source 0 {vdd/2}
rsource source inp 1k
xinput vdd vss inp out isnk_in isrc_in dn_p dn_n dp_p dp_n input_stage

xdut vdd_stage vss dn_p dn_n dp_p dp_n out isnk_sum isrc_sum isnk_casc isrc_casc isnk_ab isrc_ab
+ output_stage

* RATED LOAD
cload out 0 50p
rload out mid 2k
vmid mid 0 {vdd/2}

.options method=gear reltol=1e-4 rshunt=1e12
.save i(vstage) v(vdd_stage) v(out) v(mid)
.control
set num_threads=1
* transient, because a failed operating point would fall back to one silently
tran 50n 60u
let stage_power = -v(vdd_stage) * i(vstage)
meas tran average_power avg stage_power from=40u to=60u
meas tran out_offset avg v(out) from=40u to=60u
let total_mw = average_power * 1000
let out_offset_mv = (out_offset - v(mid)[0]) * 1000
echo "total_mw = $&total_mw"
echo "out_offset_mv = $&out_offset_mv"
.endc
.end
