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
  each output device).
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
out        output     buffer output
trim3..0   input      R_S trim code, static levels at vss or vdd; trim3 is the MSB
vbn        test       M1's gate and drain, read by the tester only; leave open in use
gm_gate    test       gate of the gm monitor; tie to vss in use
gm_drain   test       drain of the gm monitor; tie to vss in use
=========  =========  ========================================================================

The symbol cells/kerbuf.sym places the macro in an xschem schematic. Its netlist line
follows the pin order of the subcircuit in cells/kerbuf.spice, which includes the three
leaf netlists.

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

ELECTRICAL_TABLE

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

CURVES_RUN

.. image:: curve_open_loop.png

Open-loop gain and phase at mid-supply input, at the code that the trim procedure picks at
each corner. At fast_cold the phase starts at -180 deg: the open-loop gain is inverted
below about 30 Hz (see the design notes). The loop is stable in unity gain at every corner.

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

Layout
------

The bias generator with its trim array is drawn (layout/bias_generator.tcl, 392 um by
98.5 um) and passes the kit's DRC deck and LVS. The input and output stages are not drawn
yet, so their figures above come from schematics with estimated wire loads.

Not characterised
-----------------

Power-supply and common-mode rejection, distortion, slew rate and output current limits
have not been simulated. The offset figure is a mismatch sigma before trim over 30 samples
at tt; the trim does not reduce the input offset.
