kerbuf datasheet
================

kerbuf is a trimmed, low-noise, rail-to-rail class-AB buffer amplifier for IHP SG13G2,
built on sg13_hv devices and delivered as an analog hard macro. It is meant to buffer the
laser-bias and monitor-photodiode nodes of an optical-link transceiver in unity gain. A
constant-gm beta multiplier with a trimmed rppd resistor sets every bias current, so the
gm of every stage, and with it the bandwidth, follows that one resistor and not the
supply. A tester trims the resistor once, at 27 C and 3.3 V, through four static pins.

- Input stage: NMOS and PMOS pairs in parallel, with a current switch that hands the PMOS
  tail to the NMOS pair at high common mode, and a refill mirror that keeps the summing
  currents constant.
- Output stage: folded-cascode summing circuit, floating class-AB control of a common-
  source output pair, and Miller compensation (3.2 pF with a 2.9 kOhm nulling resistor on
  each output device). A current limit on each output device holds a short to either
  rail between 5.7 and 12.1 mA.
- Bias generator: cascoded beta multiplier with start-up circuit, a 4-bit trim of R_S and a
  gm monitor for the tester.

Pins
----

=========  =========  ========================================================================
Pin        Direction  Function
=========  =========  ========================================================================
vdd        supply     3.0 to 3.6 V
vss        supply     ground
inp        input      non-inverting input
inn        input      inverting input; tie to out for unity gain
out        output     buffer output, current limited in a short to either rail
trim3..0   input      R_S trim code, static levels at vss or vdd; trim3 is the MSB
vbn        test       M1's gate and drain, read by the tester only; leave open in use
gm_gate    test       gate of the gm monitor; tie to vss in use
gm_drain   test       drain of the gm monitor; tie to vss in use
=========  =========  ========================================================================

The symbol cells/kerbuf.sym places the macro in an xschem schematic, and the Verilog stub
verilog/kerbuf.v declares it for a digital flow. Both follow the pin order of the
subcircuit in cells/kerbuf.spice, which includes the three leaf netlists. The pins'
places on the macro are given under Macro.

Operating conditions
--------------------

=============================  =======================================================
Supply                         3.0 to 3.6 V
Temperature                    -40 to 105 C
Load                           50 pF in parallel with 2 kOhm to mid-supply
Configuration                  unity gain (inn tied to out), driven from 1 kOhm
Input common mode              0.3 V to vdd - 0.3 V
Trim                           code chosen once at 27 C and 3.3 V, held static
=============================  =======================================================

Electrical characteristics
--------------------------

Minimum and maximum are over the five corners (tt; ss with wcs passives at 3.0 V and
-40 C or 105 C; ff with bcs passives at 3.6 V and -40 C or 105 C); typical is tt at 3.3 V
and 27 C. Every figure comes from the ``signoff run`` inside .ci/run on a clean clone of
commit dea8336 (13 min 31 s on 8 cores). The last column names the bench and the source
of the figure: E for the amplifier with its three drawn blocks extracted (the parallel
fingers of each extraction merged), L for the extracted bias generator alone, S for the
extracted stage alone, M for the model. The amplifier benches run at code 8 and at the
code that the trim procedure picks, and the worse figure is given.

.. list-table::
   :header-rows: 1
   :widths: 22 30 7 7 7 8 12 11

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Input noise density at 100 kHz
     - worst of six common-mode points from 0.3 V to vdd - 0.3 V, codes 8 and trimmed, 1 kOhm source included
     - 12.50
     - 13.75
     - 16.62
     - nV/rtHz
     - at most 18
     - noise, E
   * - Input noise density at 100 kHz, mid-supply
     - code 8; transistors (.noise)
     - 11.82
     - 13.68
     - 15.31
     - nV/rtHz
     - 
     - model, E
   * - Input noise density at 100 kHz, mid-supply, model
     - code 8; model fed by block runs
     - 11.82
     - 13.68
     - 15.31
     - nV/rtHz
     - 
     - model, M
   * - Model against transistors
     - noise at 100 kHz, mid-supply, magnitude of the ratio
     - 0.0001
     - 0.0014
     - 0.0014
     - dB
     - at most 1.5
     - model, M
   * - Input noise density at 100 kHz, input stage alone
     - worst of 41 common-mode points from 0.3 V to vdd - 0.3 V, code 8, outputs held at the folding-node voltages, 1 kOhm source included
     - 8.46
     - 10.07
     - 11.94
     - nV/rtHz
     - at most 18
     - input_stage_noise, S
   * - Open-loop gain
     - 1 Hz, worst of six common-mode points
     - 91.0
     - 97.6
     - 99.9
     - dB
     - at least 72
     - open_loop, E
   * - Unity-gain frequency
     - open loop, worst common mode
     - 7.82
     - 9.66
     - 9.81
     - MHz
     - at least 5
     - open_loop, E
   * - Phase margin
     - open loop, worst common mode, phase read from its value at 1 Hz
     - 68.3
     - 75.8
     - 81.8
     - deg
     - at least 55
     - open_loop, E
   * - Open-loop phase at 1 Hz
     - distance from 0 deg, worst of six common-mode points
     - 0.40
     - 0.92
     - 1.64
     - deg
     - at most 45 (own row)
     - open_loop, E
   * - Net conductance at the output stage's gate nodes
     - 1 Hz, mid-supply, the smaller of the two nodes
     - 23.9
     - 32.7
     - 70.3
     - nS
     - at least 0 (own row)
     - gate_conductance, E
   * - Settling to 1%
     - 1 V steps, 10 ns edges, worst step
     - 0.33
     - 0.39
     - 0.52
     - us
     - at most 1
     - step, E
   * - Tracking error
     - 10 kHz triangle from 0.3 V to vdd - 0.3 V, tt only
     - 
     - 1.03
     - 
     - mV
     - at most 10
     - follow, E
   * - Input offset sigma before trim
     - 30 mismatch samples, tt
     - 
     - 0.84
     - 
     - mV
     - at most 1.5 (stretch)
     - offset, E
   * - Input offset sigma before trim, model
     - Pelgrom terms of the devices at the folding nodes
     - 0.53
     - 0.63
     - 0.70
     - mV
     - 
     - model, M
   * - Output drop from vdd
     - rated load, slow_cold only
     - 
     - 
     - 19.0
     - mV
     - at most 150 (stretch)
     - swing, E
   * - Output drop from vss
     - rated load, slow_cold only
     - 
     - 
     - 6.4
     - mV
     - at most 150 (stretch)
     - swing, E
   * - Power
     - input at mid-supply, rated load, tt only
     - 
     - 2.95
     - 
     - mW
     - at most 5
     - power, E
   * - Power, output stage alone
     - output at mid-supply, rated load, tt only
     - 
     - 2.35
     - 
     - mW
     - at most 5
     - output_stage_power, S
   * - Reference current change
     - supply from 3.0 to 3.6 V, whole amplifier
     - 0.032
     - 0.051
     - 0.127
     - %
     - at most 1
     - supply_sweep, E
   * - Reference current change, bias generator alone
     - supply from 3.0 to 3.6 V
     - 0.030
     - 0.051
     - 0.102
     - %
     - at most 1
     - bias_supply, L
   * - Reference gm error after trim
     - 27 C, 3.3 V, code chosen by the trim procedure
     - 0.50
     - 0.50
     - 0.99
     - %
     - at most 3
     - trim, L
   * - Reference gm error after trim, mismatch
     - 10 mismatch samples at tt; sample sigma of the ten magnitudes 0.37%
     - 0.20
     - 0.58 (mean)
     - 1.46
     - %
     - at most 3
     - trim, L
   * - Trim yield, model
     - share of 20,000 model samples within 3% (worst sample 2.37%)
     - 100
     - 100
     - 100
     - %
     - 
     - model, M
   * - Reference gm spread
     - 3.0 to 3.6 V, -40 to 105 C, with the code chosen at 27 C and 3.3 V
     - 3.42
     - 3.42
     - 3.77
     - %
     - at most 8
     - trim, L
   * - Start-up to 99% of the bias current
     - after a 1 us supply ramp, from the supply reaching 3.0 V
     - 3.29
     - 3.36
     - 3.80
     - us
     - at most 20
     - startup_fast, E
   * - Start-up to 99% of the bias current
     - after a 1 ms supply ramp
     - 0
     - 0
     - 0
     - us
     - at most 20
     - startup_slow, E

Output current limit
--------------------

Each output device has its own current limit, so out survives a short to either rail
with its input driven to the other rail. The figures come from the short bench with the
load removed, out through 1 Ohm to the rail, read over the last 1 us of a 10 us short, in
the same signoff run as the table above (E). Both codes are given where the trim picks
another code than 8.

=========  ====  =================  =================  ==================  =============
corner     code  sourced into a     sunk from a        power in the chip,  recovery (us)
                 short to vss (mA)  short to vdd (mA)  worse short (mW)
=========  ====  =================  =================  ==================  =============
tt         8     7.45               7.19               26.1                0.81
slow_cold  8     6.52               5.68               20.6                0.93
slow_cold  12    6.93               6.10               21.9                0.78
slow_hot   8     7.64               6.81               24.2                0.62
slow_hot   12    8.05               7.46               25.6                0.54
fast_cold  8     7.41               12.08              45.1                0.95
fast_cold  3     6.90               9.65               36.1                1.15
fast_hot   8     8.96               10.82              41.1                0.64
fast_hot   3     8.23               9.53               36.2                0.77
=========  ====  =================  =================  ==================  =============

The limits of the project's own rows are at most 15 mA and at least 2.5 mA at every
corner and code. The power is the supply current times vdd, plus the sunk current times
vdd in a short to vdd. The recovery is the time from the release of a short until out
stays within 1 mV of where it settles with no short, the worse of the two releases
(limit 5 us). A 100 mV step of the shorting source, with a 1 ns edge, sends the current
back to its limited value without swinging past it at any corner (limit 25%). Without the
limit the same shorts drew 41 to 104 mA sourced and 59 to 121 mA sunk. The limit acts
over the whole output range, not only at the rails:

.. image:: curve_short.png

Output current against out with the input at vdd - 0.3 V (sourcing) and at 0.3 V
(sinking), the shorting source swept from rail to rail through 1 Ohm, at the code that
the trim picks at each corner (``make curves``, the same runs as the typical curves). The current changes sign where out passes the input. The dashed lines
are the limits of 2.5 and 15 mA.

Mismatch moves the limit with a sigma of 2.5 to 3.2% (30 samples at slow_cold and at
fast_hot, a run outside CI, design notes).

Trim procedure
--------------

For each code from 0 to 15, the tester forces gm_drain to the voltage of vbn and gm_gate to
vbn - 10 mV and vbn + 10 mV, and reads the two drain currents. ``python3 -m kerbuf.trim
FILE`` takes the monitor's gm of each code from that file and chooses the code nearest
100 uS; a code at either end of the range (0 or 15) is flagged, and the part is rejected.
The procedure and the file format are given in full in the trim procedure note
(doc/trim_procedure.rst).

Typical curves
--------------

The curves are drawn by kerbuf/curves.py (``make curves``) from ``signoff sim`` runs of
the project's benches on the circuit of commit 620f05c, with the three drawn blocks
extracted and their fingers merged. They are simulations, not measurements. The curve of
the output current limit is under Output current limit.

.. image:: curve_open_loop.png

Open-loop gain and phase at mid-supply input, at the code that the trim procedure picks at
each corner. The phase starts within 2 deg of 0 at every corner.

.. image:: curve_input_noise.png

Input noise from 10 Hz to 1 MHz at tt, mid-supply, code 8, with the 1 kOhm source
included, and the model's figure at 100 kHz.

.. image:: curve_step.png

Steps in unity gain at tt: 1 V about mid-supply, then at both ends of the common-mode
range.

.. image:: curve_trim.png

M1's gm against trim code at 27 C and 3.3 V for the tt, ss and ff processes. The trim
procedure chooses the code nearest the 100 uS target.

.. image:: curve_startup.png

Bias current after supply ramps of 1 us and 1 ms to 3.3 V at tt, read as the current of
the gm monitor with its gate and drain held at vbn, where it copies M1.

Macro
-----

.. image:: kerbuf_layout.png

The macro is 1050.5 um wide and 116.5 um high (0.1224 mm2). The bias generator, the input
stage and the output stage stand in one row from left to right inside a substrate tie
ring, with a second ring around the output stage. vss and vdd run as 8 um Metal3 straps
along the bottom and the top edge and are pinned at both side edges. Every pin lies on
a routing track of its layer (Metal3 pitch 0.42 um, Metal4 pitch 0.48 um), and each
position below is the centre of the pin, from the macro's lower left corner.

==========  ======  ======  ===============================  ==========
Pin         Side    Layer   Position (um)                    Width (um)
==========  ======  ======  ===============================  ==========
vdd         left    Metal3  y = 112.14, also on the right    8
vss         left    Metal3  y = 4.62, also on the right      8
inp         bottom  Metal4  x = 530.40                       0.3
inn         bottom  Metal4  x = 531.36                       0.3
out         right   Metal3  y = 17.20                        8
trim3       left    Metal3  y = 75.60                        0.38
trim2       left    Metal3  y = 76.44                        0.38
trim1       left    Metal3  y = 77.28                        0.38
trim0       left    Metal3  y = 78.12                        0.38
vbn         left    Metal3  y = 14.28                        0.38
gm_gate     left    Metal3  y = 41.58                        0.38
gm_drain    left    Metal3  y = 15.54                        0.38
==========  ======  ======  ===============================  ==========

The supply straps and the out pad are 8 um wide, good for 16 mA by the kit's current-density
rule, and every path of out, vdd and vss inside the output stage carries the 15 mA top of
the current limit's window (design notes). Views of the macro:

- GDS: build/gds/kerbuf.gds, built by ``make layout`` from layout/kerbuf.tcl and the
  three block scripts. It is not committed.
- LEF abstract: lef/kerbuf.lef, CLASS BLOCK, each pin on its own metal with its direction
  and use, the rest under OBS. It is written by the same make step, and CI checks that
  the committed file equals the one built.
- Netlist for LVS: build/netlist/kerbuf.spice, built by ``make netlists`` from the three
  leaf netlists and the top level without its estimated wire loads.
- Simulation model: cells/kerbuf.spice with the three leaf netlists, the wiring between
  the blocks as estimated loads, each at least the drawn macro's.
- xschem symbol: cells/kerbuf.sym.
- Verilog stub of the ports, for integrators: verilog/kerbuf.v.

The macro passes the kit's DRC deck and LVS (140 devices and 12 ports). The blocks pass
on their own too: the bias generator with its trim array (392 um by 98.5 um), the input
stage (210 um by 79.6 um) and the output stage with its current limit (402 um by 68 um). The amplifier figures
above simulate the three extracted blocks. The stability row is also judged on the
extracted macro as a whole (the amplifier's open_loop deck, codes 8 and trimmed, the
tester's readings for the trim taken through the macro's own pins):

=========  ==========  ========
Corner     UGF (MHz)   PM (deg)
=========  ==========  ========
tt         9.66        75.8
slow_cold  8.39        81.8
slow_hot   7.82        81.3
fast_cold  9.81        68.2
fast_hot   9.74        68.9
=========  ==========  ========

The limits are at least 5 MHz and 55 deg. The phase at 1 Hz lies within 1.64 deg of 0 at
every corner.

Not characterised
-----------------

Power-supply and common-mode rejection, distortion and slew rate have not been simulated. The offset figure is a mismatch sigma before trim over 30 samples
at tt; the trim does not reduce the input offset.
