bias_generator block bench

* signoff gives the corner, vdd and the cell, and kerbuf.crossings the device probes
.options method=gear reltol=1e-4

* SUPPLY AND TRIM
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
eload vload 0 vdd 0 1
etrim3 trim3 0 vdd 0 1
etrim2 trim2 0 vdd 0 0
etrim1 trim1 0 vdd 0 0
etrim0 trim0 0 vdd 0 0

xbias vdd 0 trim3 trim2 trim1 trim0 vbn 0 0
+ isnk_in isrc_in isnk_sum isrc_sum isnk_casc isrc_casc isnk_ab isrc_ab bias_generator

* LOADS
.subckt sink_load pin supply
xdiode pin pin supply supply sg13_hv_pmos w=16u l=4u ng=2
.ends
.subckt source_load pin
xdiode pin pin 0 0 sg13_hv_nmos w=36u l=3u ng=4
.ends

vsnk_in isnk_in snk_in 0
vsnk_sum isnk_sum snk_sum 0
vsnk_casc isnk_casc snk_casc 0
vsnk_ab isnk_ab snk_ab 0
vsrc_in isrc_in src_in 0
vsrc_sum isrc_sum src_sum 0
vsrc_casc isrc_casc src_casc 0
vsrc_ab isrc_ab src_ab 0
xl_snk_in snk_in vload sink_load
xl_snk_sum snk_sum vload sink_load
xl_snk_casc snk_casc vload sink_load
xl_snk_ab snk_ab vload sink_load
xl_src_in src_in source_load
xl_src_sum src_sum source_load
xl_src_casc src_casc source_load
xl_src_ab src_ab source_load

.control
set num_threads=1

* OPERATING POINT, CODE 8
op
let supply = v(vdd)
let iref = {ids:xm1}
let gm1 = {gm:xm1}
let im2 = {ids:xm2a}
let rs_kohm = v(xbias.rs_top) / im2 / 1000
let iref_ua = iref * 1e6
let gm1_us = gm1 * 1e6
let gm1_rs = gm1 * rs_kohm * 1000
let gm_over_id = gm1 / iref
let startup_ua = {ids:xms3} * 1e6
let supply_ua = -i(vdd) * 1e6
let vbn = v(vbn)
let vbnc = v(xbias.vbnc)
let vbp = v(xbias.vbp)
let vbpc = v(xbias.vbpc)
let startup_node = v(xbias.startup)
* a failed op falls back to a transient op and leaves the loop at zero current
if vbn < 0.3
  echo "Error: operating point not found, vbn is $&vbn"
end
echo "iref_ua = $&iref_ua"
echo "gm1_us = $&gm1_us"
echo "gm_over_id = $&gm_over_id"
echo "rs_kohm = $&rs_kohm"
echo "gm1_rs = $&gm1_rs"
echo "vbn = $&vbn"
echo "vbnc = $&vbnc"
echo "vbp = $&vbp"
echo "vbpc = $&vbpc"
echo "startup_node = $&startup_node"
echo "startup_ua = $&startup_ua"
echo "supply_ua = $&supply_ua"

* OUTPUT LINES
let line_isnk_in = -i(vsnk_in) * 1e6
let line_isnk_sum = -i(vsnk_sum) * 1e6
let line_isnk_casc = -i(vsnk_casc) * 1e6
let line_isnk_ab = -i(vsnk_ab) * 1e6
let line_isrc_in = i(vsrc_in) * 1e6
let line_isrc_sum = i(vsrc_sum) * 1e6
let line_isrc_casc = i(vsrc_casc) * 1e6
let line_isrc_ab = i(vsrc_ab) * 1e6
let isnk_pin = v(isnk_in)
let isrc_pin = v(isrc_in)
echo "isnk_in_ua = $&line_isnk_in"
echo "isnk_sum_ua = $&line_isnk_sum"
echo "isnk_casc_ua = $&line_isnk_casc"
echo "isnk_ab_ua = $&line_isnk_ab"
echo "isrc_in_ua = $&line_isrc_in"
echo "isrc_sum_ua = $&line_isrc_sum"
echo "isrc_casc_ua = $&line_isrc_casc"
echo "isrc_ab_ua = $&line_isrc_ab"
echo "isnk_pin_v = $&isnk_pin"
echo "isrc_pin_v = $&isrc_pin"
set supply_value = "$&supply"

* TRIM CODES
* every op opens a new plot, so results are carried in shell variables
set gm_list = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code / 8)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  alter etrim3 gain = $&bit3
  alter etrim2 gain = $&bit2
  alter etrim1 gain = $&bit1
  alter etrim0 gain = $&bit0
  op
  let value = {gm:xm1} * 1e6
  echo "gm1_code$code = $&value"
  set gm_list = ( $gm_list $&value )
end
* code 15 is still loaded, so rs_seg3 carries the drop of all four switches
let im2 = {ids:xm2a}
let switch_ohm = v(xbias.rs_seg3) / im2
let switch_pct = 100 * v(xbias.rs_seg3) / v(xbias.rs_top)
echo "switch_total_ohm = $&switch_ohm"
echo "switch_pct_of_rs = $&switch_pct"

let step_max = 0
let previous = 0
let first = 0
foreach value $gm_list
  let present = $value
  if previous > 0
    let step = 100 * (present / previous - 1)
    if abs(step) > step_max
      let step_max = abs(step)
    end
  else
    let first = present
  end
  let previous = present
end
let span = previous / first
echo "gm_span = $&span"
echo "gm_step_max_pct = $&step_max"
alter etrim3 gain = 1
alter etrim2 gain = 0
alter etrim1 gain = 0
alter etrim0 gain = 0

* SUPPLY CHANGE
alter vdd dc = 3.0
op
let iref_low = {ids:xm1} * 1e6
set iref_low = "$&iref_low"
alter vdd dc = 3.6
op
let iref_high = {ids:xm1} * 1e6
let iref_change_pct = 100 * (iref_high / $iref_low - 1)
echo "iref_3v0_ua = $iref_low"
echo "iref_3v6_ua = $&iref_high"
echo "iref_change_pct = $&iref_change_pct"
alter vdd dc = $supply_value

* START-UP, 1 US RAMP
save v(vdd) {ids:xm1}
tran 10n 81u uic
let iref_t = {ids:xm1}
meas tran t_three when v(vdd)=3.0 rise=1
meas tran i_final avg iref_t from=31u to=81u
let band = abs(iref_t / i_final - 1)
meas tran t_exit when band=0.01 cross=last
* a current that settles before vdd reaches 3.0 V counts as t99 = 0
let t99_us = (t_exit - t_three) * 1e6
let band_entry_us = t_exit * 1e6
if t99_us < 0
  let t99_us = 0
end
echo "band_entry_1us_ramp_us = $&band_entry_us"
echo "t99_1us_ramp_us = $&t99_us"

* START-UP, 1 MS RAMP
alter @vdd[pwl] = [ 0 0 1m $supply_value ]
tran 0.1u 1.08m 0 0.1u uic
let iref_t = {ids:xm1}
meas tran t_three when v(vdd)=3.0 rise=1
meas tran i_final avg iref_t from=1.03m to=1.08m
let band = abs(iref_t / i_final - 1)
meas tran t_exit when band=0.01 cross=last
* a current that settles before vdd reaches 3.0 V counts as t99 = 0
let t99_us = (t_exit - t_three) * 1e6
let band_entry_us = t_exit * 1e6
if t99_us < 0
  let t99_us = 0
end
echo "band_entry_1ms_ramp_us = $&band_entry_us"
echo "t99_1ms_ramp_us = $&t99_us"
.endc
.end
