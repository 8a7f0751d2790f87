output_stage block bench

* signoff gives the corner, vdd and the cell, and kerbuf.crossings iref and the device probes
.param mid={vdd/2}
.param feedback=1
.param drive=0
.param idn=12u
.param idp=12u
.param refill=12.5u
.param gmn=100u
.param gmp=100u
.options method=gear reltol=1e-4

* SUPPLY AND BIAS LINES
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {mid}
isnk_sum isnk_sum 0 {iref}
isnk_casc isnk_casc 0 {iref}
isnk_ab isnk_ab 0 {iref}
isrc_sum 0 isrc_sum {iref}
isrc_casc 0 isrc_casc {iref}
isrc_ab 0 isrc_ab {iref}

* INPUT STAGE STAND-IN
* Pin currents follow iref like the input stage tails. The gm per device
* (gmn, gmp) is held apart from the current, so total gm stays 400 uS at
* every common mode as in the real constant-gm stage. Each bottom pin also
* gets the refill current, so that it carries half the PMOS tail at every
* common mode as in the real input stage.
vinp inp mid dc {drive} ac 1
.param scale={iref/7u}
.param satn={max(idn*scale,1n)}
.param satp={max(idp*scale,1n)}
bdn_p dn_p 0 i={idn*scale}+{satn}*tanh({gmn/satn}*(v(inp)-v(inn)))
bdn_n dn_n 0 i={idn*scale}-{satn}*tanh({gmn/satn}*(v(inp)-v(inn)))
bdp_p 0 dp_p i={(idp+refill)*scale}-{satp}*tanh({gmp/satp}*(v(inp)-v(inn)))
bdp_n 0 dp_n i={(idp+refill)*scale}+{satp}*tanh({gmp/satp}*(v(inp)-v(inn)))

* LOOP BREAK
* closed at dc through lbreak, open at ac through cbreak
* feedback=0 holds inn at mid for the swing test
efeedback feedback_tap mid out mid {feedback}
lbreak feedback_tap inn 1e6
cbreak inn 0 10

* LOAD
rload out mid 2k
cload out 0 50p

xoutput vdd vss dn_p dn_n dp_p dp_n out isnk_sum isrc_sum isnk_casc isrc_casc isnk_ab isrc_ab output_stage

.control
set num_threads=1

* OPERATING POINT, BOTH PAIRS ON
op
let idd_ua = -i(vdd)*1e6
let iq_out_ua = {ids:xmon}*1e6
let out_offset_mv = (v(out)-v(mid))*1e3
let gm_out_ms = ({gm:xmop}+{gm:xmon})*1e3
let top_fold_drop_mv = (v(vdd)-v(dn_p))*1e3
let bottom_fold_mv = v(dp_p)*1e3
print idd_ua iq_out_ua out_offset_mv gm_out_ms top_fold_drop_mv bottom_fold_mv
print v(isnk_sum) v(isnk_casc) v(isnk_ab) v(isrc_sum) v(isrc_casc) v(isrc_ab)

ac dec 20 1 1g
let gain = db(v(out))
let phase = 180/pi*cph(v(out))
meas ac gain_1hz find gain at=1
meas ac crossover find frequency when gain=0
meas ac phase_crossover find phase when gain=0
let gain_db = gain_1hz
let ugf_mhz = crossover/1e6
let pm_deg = 180+phase_crossover
print gain_db ugf_mhz pm_deg

* stand-in sources are noiseless, so this is the block's own input noise
noise v(out) vinp lin 1 100k 100k
let in_noise_nv = inoise_spectrum*1e9
print in_noise_nv

* ONLY THE PMOS PAIR ON
alterparam idn=0
alterparam gmn=0
alterparam idp=24.5u
alterparam refill=0
alterparam gmp=200u
reset
op
let iq_low_cm_ua = {ids:xmon}*1e6
print iq_low_cm_ua
ac dec 20 1 1g
let gain = db(v(out))
let phase = 180/pi*cph(v(out))
meas ac gain_1hz find gain at=1
meas ac crossover find frequency when gain=0
meas ac phase_crossover find phase when gain=0
let gain_low_cm_db = gain_1hz
let pm_low_cm_deg = 180+phase_crossover
print gain_low_cm_db pm_low_cm_deg

* ONLY THE NMOS PAIR ON, MIRROR RATIO 1
alterparam idn=24.5u
alterparam gmn=200u
alterparam idp=0
alterparam refill=24.5u
alterparam gmp=0
reset
op
let iq_high_cm_ua = {ids:xmon}*1e6
print iq_high_cm_ua
ac dec 20 1 1g
let gain = db(v(out))
let phase = 180/pi*cph(v(out))
meas ac gain_1hz find gain at=1
meas ac crossover find frequency when gain=0
meas ac phase_crossover find phase when gain=0
let gain_high_cm_db = gain_1hz
let pm_high_cm_deg = 180+phase_crossover
print gain_high_cm_db pm_high_cm_deg

* OUTPUT SWING
alterparam idn=12u
alterparam gmn=100u
alterparam idp=12u
alterparam refill=12.5u
alterparam gmp=100u
alterparam feedback=0
alterparam drive=0.5
reset
op
let high_drop_mv = (v(vdd)-v(out))*1e3
print high_drop_mv
alterparam drive=-0.5
reset
op
let low_drop_mv = v(out)*1e3
print low_drop_mv
.endc
.end
