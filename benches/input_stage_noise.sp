* input_stage_noise: input noise at 100 kHz of the input stage alone, worst over the common mode
.include ../build/netlist/bias_generator.spice

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* TAILS FED BY THE BIAS GENERATOR AT CODE 8, tester pins as in use
xbias vdd vss vdd vss vss vss vbn vss vss isnk_in isrc_in isnk_sum isrc_sum
+ isnk_casc isrc_casc isnk_ab isrc_ab bias_generator
* the output stage's bias diodes, so that the other lines carry their own currents
xmps isnk_sum isnk_sum vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmbs isrc_sum isrc_sum sum_degen vss sg13_hv_nmos w=40u l=2u ng=4
xrbs sum_degen vss vss rppd w=2u l=199.4u b=0
xmcp isnk_casc isnk_casc cascode_p_source vdd sg13_hv_pmos w=27u l=0.5u ng=3
xrcp vdd cascode_p_source vss rppd w=2u l=360u b=0
xmcn isrc_casc isrc_casc cascode_n_source vss sg13_hv_nmos w=26.5u l=0.5u ng=3
xrcn cascode_n_source vss vss rppd w=2u l=420u b=0
xd2p isnk_ab isnk_ab ab_p_mid ab_p_mid sg13_hv_pmos w=120u l=1u ng=12
xd1p ab_p_mid ab_p_mid vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1
xd2n isrc_ab isrc_ab ab_n_mid vss sg13_hv_nmos w=60u l=1u ng=6
xd1n ab_n_mid ab_n_mid vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1

* SOURCE THROUGH 1 kOhm, its noise included; inn held at the common mode
vcommon common 0 {vdd/2}
vinput source common dc 0 ac 1
rsource source inp 1k
vinverting inn common 0

xdut vdd vss inp inn isnk_in isrc_in dn_p dn_n dp_p dp_n input_stage

* RECEIVING DEVICES
* The folding nodes feed the sources of the summing circuit's cascodes, whose input
* resistance (about 2 kOhm) is small beside the pairs' output resistance, so each node is
* held at the output stage's folding-node voltage and its current summed into fold (A to V).
vdn_p dn_p 0 {vdd-0.3}
vdn_n dn_n 0 {vdd-0.3}
vdp_p dp_p 0 0.4
vdp_n dp_n 0 0.4
hfold fold 0 poly(4) vdn_p vdn_n vdp_p vdp_n 0 -1 1 -1 1

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
op
let top = v(vdd) - 0.3
set top = "$&top"

* common mode on a grid of 41 points from 0.3 V to vdd - 0.3 V, so that the edges and the
* centre of the current switch are passed without looking up the switch itself
let step = (v(vdd) - 0.6) / 40
set step = "$&step"
set cm = 0.3
set points = 0
set worst = 0
set worst_cm = 0
set failed = 0
repeat 41
  alter vcommon dc = $cm
  noise v(fold) vinput lin 1 100k 100k
  let density = 0
  let density = inoise_spectrum
  if density <= 0
    set failed = 1
  end
  if density > $worst
    set worst = "$&density"
    set worst_cm = $cm
  end
  let next = $cm + $step
  set cm = "$&next"
  let count = $points + 1
  set points = "$&count"
  * no plot of this point is left for a failed run at the next point to read
  destroy all
end
echo "worst at $worst_cm V of $points points"
if $failed = 1 | $points < 41
  echo "error: a noise point failed; no figure printed"
else
  let vn_100k_nv = $worst * 1e9
  let worst_cm_v = $worst_cm
  echo "vn_100k_nv = $&vn_100k_nv"
  echo "worst_cm_v = $&worst_cm_v"
end
.endc
.end
