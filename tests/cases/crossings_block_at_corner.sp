input_stage block bench at fast_wcs_hot
.include /run/header.spice
.include /run/cells.spice
.param iref=7.25e-06

* hand-written case: a short block deck with the device tokens of benches/blocks
.options method=gear reltol=1e-4

* SUPPLY AND BIAS LINES
Vsup vdd 0 {vdd}
Vline line 0 {vdd}
Isnk isnk_in 0 {iref}
Isrc line isrc_in {iref}
Vcm cm 0 {vdd/2}
Vid inp cm dc 0.5m ac 1
Vinn inn cm 0
Vdnp dn_p 0 {vdd-0.4}
Vdnn dn_n 0 {vdd-0.4}
Vdpp dp_p 0 0.4
Vdpn dp_n 0 0.4

xinput vdd 0 inp inn isnk_in isrc_in dn_p dn_n dp_p dp_n input_stage

.control
set num_threads=1
op
let vref_v = v(isrc_in)
let i_vdd_ua = -i(Vsup)*1e6
let i_refill_p_ua = (abs(@n.xinput.x55.nsg13_hv_pmos[ids]) + abs(@n.xinput.x225.nsg13_hv_pmos[ids]))*1e6
let refill_gm_over_id = (@n.xinput.x55.nsg13_hv_pmos[gm] + @n.xinput.x225.nsg13_hv_pmos[gm]) / (abs(@n.xinput.x55.nsg13_hv_pmos[ids]) + abs(@n.xinput.x225.nsg13_hv_pmos[ids]))
let mirror_out_vdsat_v = @n.xinput.x4.nsg13_hv_nmos[vdss]
print vref_v i_vdd_ua
echo "i_refill_p_ua = $&i_refill_p_ua"
save all @n.xinput.x55.nsg13_hv_pmos[ids] @n.xinput.x225.nsg13_hv_pmos[ids] @n.xinput.x4.nsg13_hv_nmos[vds]
alter Vcm dc = 1
op
print vref_v
.endc
.end
