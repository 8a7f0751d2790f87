input_stage block bench

* signoff gives the corner, vdd and the cell, and kerbuf.crossings iref and the device probes
.options method=gear reltol=1e-4
* At slow_cold the idle steering mirror and NMOS tail carry only femtoamps and the op falls back to a
* transient op. A 1 TOhm shunt on every node lets the op converge and leaves the printed figures unchanged.
.options rshunt=1e12

* SUPPLY AND BIAS LINES
Vsup vdd 0 {vdd}
Vline line 0 {vdd}
Isnk isnk_in 0 {iref}
Isrc line isrc_in {iref}

* Rforce is open in normal runs. The window sweeps close it to pin the switch gate (isrc_in) at vss or vdd.
Rforce isrc_in force 1e12
Vforce force 0 0

* INPUT
Vcm cm 0 {vdd/2}
Vid inp cm dc 0.5m ac 1
Vinn inn cm 0

* FOLDING NODES
Vdnp dn_p 0 {vdd-0.4}
Vdnn dn_n 0 {vdd-0.4}
Vdpp dp_p 0 0.4
Vdpn dp_n 0 0.4

xinput vdd 0 inp inn isnk_in isrc_in dn_p dn_n dp_p dp_n input_stage

* Differential output current into 1 kOhm, for the noise analysis only
Hsum sum 0 poly(4) Vdnp Vdnn Vdpp Vdpn 0 -1k 1k -1k 1k

.control
set num_threads=1

* MID-SUPPLY OPERATING POINT
op
let vdd_v = v(vdd)
set vdd_s = $&vdd_v
let vref_v = v(isrc_in)
let v_isnk_in = v(isnk_in)
let v_tail_p = v(xinput.tail_p)
let v_tail_n = v(xinput.tail_n)
let i_vdd_ua = -i(Vsup)*1e6
let i_isrc_ua = -i(Vline)*1e6
let i_dn_p_ua = -i(Vdnp)*1e6
let i_dn_n_ua = -i(Vdnn)*1e6
let i_dp_p_ua = i(Vdpp)*1e6
let i_dp_n_ua = i(Vdpn)*1e6
let i_supply_ua = i_vdd_ua + i_isrc_ua + i_dn_p_ua + i_dn_n_ua
let i_refill_p_ua = {ids:xmpfp}*1e6
let i_refill_n_ua = {ids:xmpfn}*1e6
echo "MID-SUPPLY"
print vref_v v_isnk_in v_tail_p v_tail_n
print i_vdd_ua i_isrc_ua i_supply_ua
print i_dn_p_ua i_dn_n_ua i_dp_p_ua i_dp_n_ua
print i_refill_p_ua i_refill_n_ua

* NOISE AT MID-SUPPLY
noise v(sum) Vid dec 10 10k 1meg 1
setplot noise1
let noise_100k_nv = inoise_spectrum[10]*1e9
let noise_freq = frequency[10]
print noise_freq noise_100k_nv

* OPERATING POINTS NEAR BOTH RAILS
* Each tail, switch and mirror device is checked where it carries the full steered current
alter Vcm dc = 0.3
op
let p_tail_vdsat_v = abs({vdss:xmpt1})
let p_pair_gm_over_id = {gm:xmpp} / {ids:xmpp}
let p_pair_id_ua = {ids:xmpp}*1e6
echo "VCM 0.3 V"
print p_tail_vdsat_v p_pair_gm_over_id p_pair_id_ua
alter Vcm dc = $vdd_s - 0.3
op
let switch_vdsat_v = abs({vdss:xmsw})
let mirror_in_vdsat_v = {vdss:xmnd1}
let mirror_out_vdsat_v = {vdss:xmnt1}
let n_pair_gm_over_id = {gm:xmnp} / {ids:xmnp}
let n_pair_id_ua = {ids:xmnp}*1e6
echo "VCM VDD-0.3 V"
print switch_vdsat_v mirror_in_vdsat_v mirror_out_vdsat_v n_pair_gm_over_id n_pair_id_ua

* GM SWEEP
* Inner sweep is Vcm, so the first half of each vector has vid = -0.5 mV and the second half +0.5 mV
save all {ids:xmsw} {ids:xmpp} {ids:xmpn}
alter Vid dc = 0
dc Vcm 0 $vdd_s 0.01 Vid -0.5m 0.5m 1m
let n = length(v(cm))/2
let last = 2*n - 1
let vcm = v(cm)[0,n-1]
let dn_diff = -vdnp#branch + vdnn#branch
let dp_diff = -vdpp#branch + vdpn#branch
let gm_n = (dn_diff[n,last] - dn_diff[0,n-1]) / 1m
let gm_p = (dp_diff[n,last] - dp_diff[0,n-1]) / 1m
let gm_t = (gm_n + gm_p)*1e6
* the bottom folding nodes also carry the refill current, so the pair current is read from the pair
let id_pp = {ids:xmpp}
let id_pn = {ids:xmpn}
let i_p_pair = id_pp[n,last] + id_pn[n,last]
let i_bottom = vdpp#branch[n,last] + vdpn#branch[n,last]
let i_n_pair = -vdnp#branch[n,last] - vdnn#branch[n,last]
let id_switch = {ids:xmsw}
let i_switch = id_switch[n,last]
let share_switch = i_switch / (i_switch + i_p_pair)
let i_supply = -vsup#branch[n,last] - vline#branch[n,last] + i_n_pair

* SWITCH EDGES AND CENTRE
* Edges are where the switch carries 10 % and 90 % of the PMOS tail
let vcm_lo = 0.3
let vcm_hi = $vdd_s - 0.3
let sw_edge_low_v = 0
let sw_edge_high_v = 0
let sw_centre_v = 0
let gm_t_min_us = 1e9
let gm_t_max_us = 0
let i_supply_max_ua = 0
let bottom_min_ua = 1e9
let bottom_max_ua = 0
let j = 1
while j < n
  if share_switch[j-1] < 0.1 and share_switch[j] >= 0.1
    let sw_edge_low_v = vcm[j]
  end
  if share_switch[j-1] < 0.5 and share_switch[j] >= 0.5
    let sw_centre_v = vcm[j]
  end
  if share_switch[j-1] < 0.9 and share_switch[j] >= 0.9
    let sw_edge_high_v = vcm[j]
  end
  if vcm[j] > vcm_lo - 1e-6 and vcm[j] < vcm_hi + 1e-6
    if gm_t[j] < gm_t_min_us
      let gm_t_min_us = gm_t[j]
    end
    if gm_t[j] > gm_t_max_us
      let gm_t_max_us = gm_t[j]
    end
    if i_bottom[j]*1e6 < bottom_min_ua
      let bottom_min_ua = i_bottom[j]*1e6
    end
    if i_bottom[j]*1e6 > bottom_max_ua
      let bottom_max_ua = i_bottom[j]*1e6
    end
  end
  if i_supply[j]*1e6 > i_supply_max_ua
    let i_supply_max_ua = i_supply[j]*1e6
  end
  let j = j + 1
end
let gm_t_spread_pct = 100*(gm_t_max_us - gm_t_min_us)/gm_t_min_us
let gm_t_deviation_pct = 100*(gm_t_max_us - gm_t_min_us)/(gm_t_max_us + gm_t_min_us)

* Step is 10 mV, so the index is Vcm in units of 10 mV
let gm_t_0p3_us = gm_t[30]
let gm_t_mid_us = gm_t[floor(n/2)]
let gm_t_top_us = gm_t[n - 31]
let gm_t_sw_low_us = gm_t[floor(sw_edge_low_v*100 + 0.5)]
let gm_t_sw_high_us = gm_t[floor(sw_edge_high_v*100 + 0.5)]
echo "GM SWEEP"
print sw_edge_low_v sw_centre_v sw_edge_high_v
print gm_t_0p3_us gm_t_sw_low_us gm_t_mid_us gm_t_sw_high_us gm_t_top_us
print gm_t_min_us gm_t_max_us gm_t_spread_pct gm_t_deviation_pct
print i_supply_max_ua
print bottom_min_ua bottom_max_ua

* WINDOW WITH BOTH TAILS HELD
* A tail is held while its unit device has Vds above the model saturation voltage vdss
* Switch gate pinned at vss, so the NMOS pair carries the steered tail at every common mode
alter Rforce = 1
alter Vforce dc = 0
save all {vds:xmnt1} {vdss:xmnt1} {vds:xmpt1} {vdss:xmpt1}
dc Vcm 0 $vdd_s 0.01
let vcm = v(cm)
let n = length(vcm)
let n_tail_margin = {vds:xmnt1} - {vdss:xmnt1}
let window_low_v = 0
let j = 1
while j < n
  if n_tail_margin[j-1] < 0 and n_tail_margin[j] >= 0
    let window_low_v = vcm[j]
  end
  let j = j + 1
end
set window_low = $&window_low_v

* Switch gate pinned at vdd, so the PMOS pair keeps the tail at every common mode
alter Vforce dc = $vdd_s
dc Vcm 0 $vdd_s 0.01
let vcm = v(cm)
let n = length(vcm)
let p_tail_margin = abs({vds:xmpt1}) - abs({vdss:xmpt1})
let window_high_v = 0
let j = 1
while j < n
  if p_tail_margin[j-1] >= 0 and p_tail_margin[j] < 0
    let window_high_v = vcm[j]
  end
  let j = j + 1
end
let window_low_v = $window_low
let window_centre_v = (window_low_v + window_high_v)/2
echo "WINDOW"
print window_low_v window_high_v window_centre_v
.endc
.end
