* bias_generator supply_sweep alone: reference current from 3.0 to 3.6 V through the gm monitor

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0
* TRIM CODE: 8, the untrimmed centre
.param code=8
etrim3 trim3 0 vdd 0 {floor(code/8)}
etrim2 trim2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
etrim1 trim1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
etrim0 trim0 0 vdd 0 {code-2*floor(code/2)}

* MONITOR: gate tied to vbn, drain held at vbn, current read in vmonitor
vtie gm_gate vbn 0
emonitor monitor_force 0 vbn 0 1
vmonitor monitor_force gm_drain 0

xbias vdd vss trim3 trim2 trim1 trim0 vbn gm_gate gm_drain isnk_in isrc_in isnk_sum isrc_sum
+ isnk_casc isrc_casc isnk_ab isrc_ab bias_generator

* LOADS: the receiving devices of the input and output stages, same sizes
xmpd isnk_in isnk_in vdd vdd sg13_hv_pmos w=80u l=1u ng=8
xmr1 isrc_in isrc_in ref_1 vss sg13_hv_nmos w=40u l=2u ng=4
xmr2 ref_1 ref_1 vss vss sg13_hv_nmos w=40u l=2u ng=4
xmps isnk_sum isnk_sum vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmbs isrc_sum isrc_sum sum_diode_degen vss sg13_hv_nmos w=40u l=2u ng=4
xrbs sum_diode_degen vss vss rppd w=2u l=199.4u b=0
xmcp isnk_casc isnk_casc cascode_p_source vdd sg13_hv_pmos w=27u l=0.5u ng=3
xrcp vdd cascode_p_source vss rppd w=2u l=360u b=0
xmcn isrc_casc isrc_casc cascode_n_source vss sg13_hv_nmos w=26.5u l=0.5u ng=3
xrcn cascode_n_source vss vss rppd w=2u l=420u b=0
xd2p isnk_ab isnk_ab ab_p_mid ab_p_mid sg13_hv_pmos w=120u l=1u ng=12
xd1p ab_p_mid ab_p_mid vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1
xd2n isrc_ab isrc_ab ab_n_mid vss sg13_hv_nmos w=60u l=1u ng=6
xd1n ab_n_mid ab_n_mid vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1

* rshunt (1 TOhm on every node) lets the operating point converge at fast_cold
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
dc vsupply 3.0 3.6 0.01
let iref = i(vmonitor)
meas dc iref_low min iref
meas dc iref_high max iref
meas dc iref_mid find iref at=3.3
let iref_change_pct = 100 * (iref_high - iref_low) / iref_mid
let iref_ua = iref_mid * 1e6
echo "iref_ua = $&iref_ua"
echo "iref_change_pct = $&iref_change_pct"
.endc
.end
