* kerbuf short: out shorted through 1 Ohm to each rail and released, and a 100 mV step in each short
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

* RUNS
* shorted=0 is the same run with no short, which gives where out must end after each
* release. held=1 closes one short from the start, to vss (low=1) or to vdd (low=0), for
* the step of its source and for the curve of output current against out.
.param shorted=1 held=0 low=1
.param high_in={vdd-0.3} low_in=0.3
.param first_in={held ? (low ? high_in : low_in) : high_in}
.param second_in={held ? (low ? high_in : low_in) : low_in}
.param close_low={held ? low : 0} close_high={held ? 1-low : 0}
.param open_low={held ? low : shorted} open_high={held ? 1-low : shorted}

* SOURCE: vdd - 0.3 V for the short to vss and its release, 0.3 V from 23 us
vsource source 0 pwl(0 {first_in} 23u {first_in} 23.01u {second_in})
rsource source inp 1k

xdut vdd vss inp out out trim3 trim2 trim1 trim0 vbn gm_gate gm_drain kerbuf

* SHORTS
* to vss from 3 to 13 us and to vdd from 26 to 36 us, each through 1 Ohm. The resistance
* falls from 1 MOhm to 1 Ohm in equal decades over a 50 ns edge. A linear ramp of
* conductance or a switch moves out in well under 1 ns, and a 10 ns edge stalled the
* solver at fast_hot.
vclose_low closed_low 0 pwl(0 {close_low} 3u {close_low} 3.05u {open_low} 13u {open_low} 13.05u {close_low})
vclose_high closed_high 0 pwl(0 {close_high} 26u {close_high} 26.05u {open_high} 36u {open_high} 36.05u {close_high})
bshort_low out rail_low i=v(closed_low)*pow(1e6,v(closed_low)-1)*(v(out)-v(rail_low))
bshort_high out rail_high i=v(closed_high)*pow(1e6,v(closed_high)-1)*(v(out)-v(rail_high))

* the shorting sources step by 100 mV at 0.5 us with a 1 ns edge in a held short
vlow rail_low 0 pwl(0 0 0.5u 0 0.501u {0.1*held})
vhigh rail_high 0 pwl(0 {vdd} 0.5u {vdd} 0.501u {vdd-0.1*held})

.options method=gear reltol=1e-4 rshunt=1e12
.save v(vdd) v(out) v(inp) i(vsupply) i(vlow) i(vhigh)
.control
set num_threads=1
op
let top = v(vdd)
set top = "$&top"
* short to vss, release, short to vdd, release, end of run, step of the held shorts
echo "3e-6 13e-6 23e-6 26e-6 36e-6 46e-6 0.5e-6" > short.times

* steps of at most 5 ns: at 10 ns one mismatch sample at slow_cold stalled the solver
* after the first release
tran 10n 46u 0 5n
wrdata short.dat v(inp) v(out) i(vsupply) i(vlow) i(vhigh)
alterparam shorted=0
reset
tran 10n 46u 0 5n
wrdata short_reference.dat v(inp) v(out) i(vsupply) i(vlow) i(vhigh)

* the step in each held short, at a time step of 0.1 ns
alterparam held=1
alterparam low=1
reset
tran 0.1n 1.2u 0 0.1n
wrdata short_step_low.dat i(vlow)
alterparam low=0
reset
tran 0.1n 1.2u 0 0.1n
wrdata short_step_high.dat i(vhigh)

* output current against out for the datasheet
alterparam low=1
reset
dc vlow 0 $top 0.02
wrdata curve_short_source.txt v(out) i(vlow)
alterparam low=0
reset
dc vhigh $top 0 -0.02
wrdata curve_short_sink.txt v(out) i(vhigh)
.endc
.end
