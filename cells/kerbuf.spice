* kerbuf top level

* Wire loads stand for the macro's wiring between the blocks, which the block extractions
* do not hold. They were first estimated at about 0.1 fF/um for a 0.5 um Metal3 line and
* 0.2 fF/um for the out line, lengths beside each load. The six lines from the bias
* generator to the output stage were then raised above the drawn macro's figure (30 to
* 40 fF each along the channel over the input stage); kerbuf.wire_loads compares every
* load with the extracted macro.

.subckt kerbuf vdd vss inp inn out trim3 trim2 trim1 trim0 vbn gm_gate gm_drain

* BIAS
xbias vdd vss trim3 trim2 trim1 trim0 vbn gm_gate gm_drain isnk_in isrc_in isnk_sum isrc_sum
+ isnk_casc isrc_casc isnk_ab isrc_ab bias_generator

* INPUT STAGE
xinput vdd vss inp inn isnk_in isrc_in dn_p dn_n dp_p dp_n input_stage

* OUTPUT STAGE
xoutput vdd vss dn_p dn_n dp_p dp_n out isnk_sum isrc_sum isnk_casc isrc_casc isnk_ab isrc_ab
+ output_stage

* WIRE LOADS
cw_isnk_in isnk_in vss 15f       $ 150 um, bias to input stage
cw_isrc_in isrc_in vss 15f       $ 150 um
cw_isnk_sum isnk_sum vss 45f     $ 320 um, bias to output stage over the input stage
cw_isrc_sum isrc_sum vss 45f     $ 320 um
cw_isnk_casc isnk_casc vss 45f   $ 320 um
cw_isrc_casc isrc_casc vss 45f   $ 320 um
cw_isnk_ab isnk_ab vss 45f       $ 320 um
cw_isrc_ab isrc_ab vss 45f       $ 320 um
cw_dn_p dn_p vss 12f             $ 120 um, input pair drains to folding nodes
cw_dn_n dn_n vss 12f             $ 120 um
cw_dp_p dp_p vss 12f             $ 120 um
cw_dp_n dp_n vss 12f             $ 120 um
cw_inp inp vss 8f                $ 80 um from the pin
cw_inn inn vss 8f                $ 80 um from the pin
cw_out out vss 40f               $ 200 um wide line to the pin
cw_vbn vbn vss 10f               $ 100 um test line
cw_gm_gate gm_gate vss 10f       $ 100 um test line
cw_gm_drain gm_drain vss 10f     $ 100 um test line
cw_trim3 trim3 vss 10f           $ 100 um trim line
cw_trim2 trim2 vss 10f           $ 100 um
cw_trim1 trim1 vss 10f           $ 100 um
cw_trim0 trim0 vss 10f           $ 100 um

.ends kerbuf
