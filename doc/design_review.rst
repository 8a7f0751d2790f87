Design review
=============

The plan was reviewed before design work by hand calculation against the kit's model
parameters. No simulation was run in the review. A second reading of the plan added cases
S1 and S2, which held for the plan as it then stood. Each row names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M2's bulk is on vss, so body effect divides gm1 R_S by n (about 1.27) and M1 sits in
       moderate inversion. With R_S from the square law, code 8 gives about 85 uS at tt and
       even code 15 stays 12% low at the slow corners.
     - serious
     - M2's bulk stays on vss. R_S at code 8 is set from the gm1 R_S of the tt schematic, and
       the target stays 100 uS.
     - bias_generator block bench (gm1 R_S at tt); trim rows gm_trimmed and gm_spread at
       every corner
   * - R2
     - A 4-bit series array in 1.9% steps spans only 1.285, while rppd, gm R_S over process
       and M1 to M2 mismatch need about 1.40.
     - serious
     - Span gm(15)/gm(0) of at least 1.40 with the largest step at most 2.8%. M1, M2 and
       monitor units of at least 100 um2.
     - bias_generator block bench (span and largest step); trim bench at every corner and
       gm_trimmed_mismatch over 10 samples
   * - R3
     - The mismatch row would read the monitor that the trim nulls, so it could never fail,
       although the amplifier is biased from M1.
     - serious
     - The trim procedure trims on the monitor as a tester does. The rows read M1's own gm,
       found in the simulated netlist by its connections.
     - gm_trimmed_mismatch; tests of the M1 look-up on a known and a garbled netlist
   * - R4
     - Folded-cascode sources at M1's gm/I add as much noise as the input pairs, giving
       18.2 nV/rtHz at slow_hot before flicker and 21 with it.
     - serious
     - Summing sources on their own bias lines at gm/I of at most 5 /V, branches of at most
       40 uA, input pairs of at least 400 and 200 um2.
     - input_noise at every corner, worst of five common-mode points; noise by device group
       in the design notes
   * - R5
     - Overdrives grow 1.45 times from 27 to 105 C under constant gm, so the common-mode
       window where both pairs hold their tails shrinks to 0.2 V at slow_hot.
     - serious
     - gm devices at an inversion coefficient of about 3, tails and cascodes at Vdsat of at
       most 0.2 V at 105 C, switch reference centred for slow_hot.
     - every row at slow_hot; noise, open_loop and step at five common-mode points;
       crossings run (not run yet)
   * - R6
     - 0.3 mA of output quiescent current gives 6 mS and a second pole near 17 MHz with the
       gate capacitance, too close to a 12 MHz GBW at fast_cold.
     - moderate
     - Output quiescent current of 0.45 mA and output gm of at least 8.5 mS.
     - phase_margin and step_settling at every corner
   * - R7
     - For a 1 ms ramp the bias settles near 2.5 V, before vdd reaches 3.0 V, so a measure
       that starts at 3.0 V finds no crossing and fails a working circuit.
     - moderate
     - t99 is the last exit from the 1% band less the time at which vdd reaches 3.0 V,
       floored at zero.
     - startup_ramp_1us and startup_ramp_1ms at every corner; tests of the t99 measure
   * - S1
     - A loop stuck in its zero-current state leaves only leakage on the monitor. Leakage
       stops moving when vdd stops, so t99 comes out near zero and both start-up rows pass
       with a dead amplifier.
     - serious
     - The final current is averaged over the last 50 us of a run that goes on to 200 us
       after the ramp ends, so the window starts well past 20 us after it. The run fails
       unless that current lies within 2% of the operating-point Iref and above 2 uA.
     - startup_fast and startup_slow; test of the measure on a dead-bias record. The
       check stopped a real case: at fast_cold the operating point once fell back to the
       zero-current state, and the start-up runs refused it.
   * - S2
     - The benches run at code 8 only, but a slow_hot part ships trimmed to 100 uS, which
       raises Iref by 25 to 30% and cuts headroom and output resistance, so gain can miss
       72 dB on the shipped part while the row passes.
     - moderate
     - Run the amplifier benches at each corner at code 8 and at the code that the trim
       procedure selects for that corner's process and mismatch sample, and print the
       worst.
     - every amplifier row at every corner, through the coded bench; tests of the coded
       bench (trim pins against the code, worst in both orders, missing figure)

Layout plan and repairs
-----------------------

The layout plan of the bias generator was read against the landed circuit before it was
drawn (L1 to L5). Reading the landed netlists and runs gave the repairs RV1 to RV6. Each
row names the run that covers it; "extracted" means the amplifier benches simulate the
extracted bias generator.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The drawn block had no locked limits, so bias_reference_supply had no limit and the
       block no configuration of kind analog.
     - serious
     - The locked limits file of the drawn block, copied into signoff/ and included by
       signoff/kerbuf_bias.toml.
     - ``signoff run signoff/kerbuf_bias.toml`` in CI (lock, drc, lvs, pex, spec, faults)
   * - L2
     - Magic extracts M1 as four renumbered finger devices, some with drain and source
       swapped, so a look-up that expects one diode-connected device raises or reads a
       quarter of the gm.
     - serious
     - The look-up takes every device with M1's connections in either orientation, sums
       their widths and checks the total and the length against the schematic's M1. The
       trim bench sums their gm.
     - tests of the look-up (a renumbered four-finger case with a known sum, a stray
       device of another size, a garbled and an empty netlist); trim rows on the
       extracted netlist
   * - L3
     - The start-up fault patched only the schematic, while the benches simulate the
       extraction of the unpatched drawing, so the fault would no longer be caught.
     - serious
     - See RV6.
     - faults check of ``signoff run signoff/kerbuf.toml``
   * - L4
     - With M2 M2 M1 MON M2 M2, M1 and the monitor sit a whole pitch apart, and a gradient
       between them goes straight into the trimmed gm.
     - serious
     - M1 and the monitor interleaved finger by finger (MON M1 M1 MON MON M1 M1 MON) at
       the centre of the reference row, the M2 units symmetric around them.
     - layout/bias_generator.tcl and the layout picture; LVS merges the fingers
   * - L5
     - One clean and one violating case cannot pin width, run and space, a tie-reach
       check that only touches the reach passes a long diffusion tied at one end, and N+
       read from a layer that IHP does not draw reports zero.
     - serious
     - Cases on both sides of every threshold, a long N+ bar with one tie, N+ derived as
       the kit's deck does, and a failure when NMOS gates are found without N+.
     - tests/test_check_rules.py; ``make rules`` on the built GDS in make check
   * - RV1
     - At slow_cold with the input at vdd/2 the mirror-side floating source had MFN off
       and MFP in triode, and the output quiescent current moved from 319 uA (NMOS pair
       alone) to 698 uA (PMOS pair alone), because the floating current was the bottom
       summing current less the PMOS pair's half current.
     - moderate
     - A refill mirror in the input stage gives each bottom folding node back the half of
       the PMOS tail that the switch takes; bottom sources at 6.5 Iref, class-AB devices in
       weak inversion, MFN alone as the mirror-side floating source, resized top mirror
       and output PMOS.
     - a scratch listing of vds against vdss at five corners, both codes and five
       common-mode points (not committed, not in CI); every amplifier row at every corner
   * - RV2
     - PM 57.2 deg at fast_cold and UGF 5.46 MHz at slow_hot left 2.2 deg and 9% of
       margin.
     - moderate
     - The RV1 repair holds the output gm over the common mode; Miller capacitors of
       3.2 pF with 2.9 kOhm nulling resistors.
     - phase_margin and unity_gain_frequency at every corner, worst of five common-mode
       points and both codes
   * - RV3
     - The worst trimmed gm of 10 samples was 2.03%: the monitor to M1 gm mismatch was
       0.85% sigma with 100 um2 units against 0.4% budgeted.
     - moderate
     - NMOS reference unit 120u/7.5u (900 um2) at the same W/L, so Iref and the
       inversion coefficient stay. A 400 um2 unit gave 1.55% and was not kept.
     - gm_trimmed_mismatch (10 samples at tt), on the extracted netlist
   * - RV4
     - The bias generator schematic carried ideal wire capacitors, which a drawn block
       must not keep because LVS refuses them and the extraction brings the real ones.
     - moderate
     - Wire capacitors removed from the bias generator; the top level keeps its loads
       between blocks.
     - lvs of signoff/kerbuf_bias.toml
   * - RV5
     - See L2.
     - serious
     - See L2.
     - See L2.
   * - RV6
     - See L3.
     - serious
     - The start-up fault patches both the schematic and the layout script (a 10 pF gate
       capacitor on the start-up node), and its build remakes the netlists and the GDS.
     - faults check of ``signoff run signoff/kerbuf.toml`` (startup_ramp_1us)

Review of the stage repair
--------------------------

The repair of RV1 and RV2 adds a refill mirror to the input stage, which changes the
architecture, so it was reviewed like the plan by a reviewer who had no part in it and
got only the requirements, the plan, the changed schematics and their record. It worked
cases by hand and with short scratch simulations (schematic stages, extracted bias
generator) and reported the faults below. It found no row that fails.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The phase margin is lowest at the centre of the current switch, where both pairs
       conduct and the total gm peaks, and the benches sampled only its 10% and 90% edges:
       at fast_cold a sweep found 65.2 deg at 1.48 V against 68.3 deg reported.
     - minor
     - open_loop and noise also run at the switch centre (50% of the current that the
       switch takes), six common-mode points in all.
     - phase_margin at every corner (65.3 deg at fast_cold, signoff sim open_loop)
   * - C2
     - The quiescent output gm is 8.10 mS at slow_cold and code 8 (292 uA in each output
       device), under the 8.5 mS of the output gm budget.
     - minor
     - None. The budget sets the second pole at fast_cold, where the output gm is 9.99 mS;
       at slow_cold the GBW is lower and the phase margin is 80 deg.
     - phase_margin at slow_cold; output stage block bench gm_out_ms
   * - C3
     - The noise by device group was read at vdd/2, while the worst point at slow_hot is
       vdd - 0.3 V, where the refill carries its full current: summing sources 11.64 and
       refill 3.11 nV/rtHz there against 9.76 and 2.56 at vdd/2.
     - minor
     - The noise bench writes the contributions at the worst common-mode point it finds.
     - input_noise figures noise_*_nv at every corner
   * - C4
     - A folder of run output had been committed by mistake at the project root.
     - minor
     - Removed.
     - the repository listing

Checked and found to hold: the refill mirror's mismatch alone gives 0.10 mV of input
offset sigma (30 scratch samples at tt) and the offset bench sees it; at the common-mode
ends the refill carries under 0.1 uA (0.3 V) or matches the PMOS half-current within
-2.8% to +7.9% (vdd - 0.3 V); no device is below vdsat at any corner and code (thinnest
MOP, 10 mV at fast_hot); the whole amplifier starts after a 1 us supply ramp at slow_cold,
slow_hot and fast_cold; power at tt is 2.46 mW.

Model, drawn schematics and datasheet
-------------------------------------

Failing cases met while building the model, redrawing the three schematics and drawing the
datasheet's curves. None of this work changes the circuit: every netlist is the same as
before (``make compare``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - netgen with the kit's setup reports a match when a device's ng changes (40 to 20
       fingers on MOP, tried on the output stage netlist), and ends with "Circuits match
       uniquely" even when a width or a wire load differs.
     - moderate
     - ``make compare`` reads the whole report and fails on any property error, and also
       compares every device's w, l, ng, m, b and value between the two netlists.
     - tests/test_compare.py (a width, a finger count, a connection and a wire load
       changed)
   * - D2
     - The model bench first named the nets at the source resistors of the summing mirror.
       With the resistors left out, as in the planted fault, those nets vanish and the
       bench could not run, so the fault could not be shown to move the model.
     - minor
     - The bench takes each device's source net from the netlist, and a source on its
       rail has no resistor.
     - tests/test_model_bench.py; the fault's model figures in the design notes
   * - D3
     - At fast_cold the open-loop phase at mid-supply starts at -180 deg and rises to
       -90 deg by about 300 Hz, in the amplifier (open_loop bench, both codes) and in the
       output stage alone (the model bench's output stage run with an ac sweep, a scratch
       run). The output stage's dc gain is inverted there, a right-half-plane pole near
       30 Hz from an inner loop with a gain just above one.
     - minor
     - None. In unity gain the loop is stable (one counter-clockwise encirclement for
       the one open-loop pole in the right half-plane). A scratch step run at fast_cold
       and tt that drives the input to vss and to vdd for 5 us each recovers to
       mid-supply within 1 us. The cause in the output stage was not traced.
     - step_settling and follow at every corner; the open-loop curve of the datasheet
   * - D4
     - The model feeds the stages from ideal currents, so the bias generator's noise is
       not in it. Its group gives 0.18 nV/rtHz at tt in the amplifier's own .noise.
     - minor
     - None; it is under 0.1% of the noise power.
     - model_noise at every corner
   * - D5
     - xschem exits with status 10 after writing a good netlist of a user's sheet that
       holds the kerbuf symbol and no ports (the leaf cells exit with 0), and without a
       message, so its status cannot tell a failed netlist from a good one.
     - minor
     - The symbol test reads the netlist itself, as the Makefile's netlist rule already
       does.
     - tests/test_symbol.py

Stage layout plan
-----------------

The plan to repair the output stage's inner loop, draw both stages and assemble the macro
was read against the built netlists, the benches and a recorded CI run. Rows M1 to M5 are
its findings. Rows E1 and E2 are failing cases met while drawing the stages, and E3 to E5
failing cases met while assembling the macro.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - noise and open_loop placed their common-mode points from the switch current by its
       schematic name, and the noise groups and the model bench matched device names.
       Magic renumbers every device and extracts one per finger, so those rows would fail
       or the groups would read 0 once a stage is extracted, and the flat macro has no
       xinput level at all.
     - serious
     - Each device is found by its model, channel nets, gate, bulk and length, and its
       fingers' widths are summed and checked against the schematic (kerbuf/stages.py),
       in the stage's own subcircuit or under the flat macro's names. The coded bench
       writes the switch current, summed over the fingers found, into the decks.
     - tests/test_stages.py (renumbered fingers, flat names, a missing device, a stray
       device); noise, open_loop and model on renumbered and per-finger stage netlists
       (design notes); macro_open_loop on the flat extracted macro, whose trim code comes
       from the tester's readings through the macro's own pins (tests/test_trim_bench.py)
   * - M2
     - open_loop wrapped the 1 Hz phase and took PM = 180 + phase at the UGF, so the
       inverted loop at fast_cold printed 97 dB and 65.3 deg and passed, and a plainly
       inverted loop would print a PM near 245 deg.
     - serious
     - A post step (kerbuf/loop_gain.py) reads each point's loop gain, prints how far the
       1 Hz phase lies from 0 deg and, past 45 deg, gives no gain, UGF or PM and fails.
       Otherwise PM is read from the phase unwrapped from its 1 Hz value. Row
       loop_phase_1hz holds the figure to 45 deg at every corner.
     - tests/test_loop_gain.py (one and two poles, an inverted pole, worst in both
       orders, missing and garbled files); loop_phase_1hz at every corner
   * - M2, trace
     - The plan's first lead, the floating pair, cannot turn the sign on its own. The
       trace (design notes, "Inner loop of the output stage") found the negative
       conductance at gate_n: MABN's substrate current, from 2.2 V across it at 3.6 V,
       falls as gate_n rises, -90.8 nS at fast_cold against the cascode's +46.6 nS.
     - serious
     - MABD, a diode-connected PMOS in MABN's drain in MABP's well, takes about 0.7 V off
       MABN's drain-source voltage. The 1 Hz phase is within 1 deg of 0 at every corner
       and point, and the open-loop gain spans 92 to 106 dB instead of 93 to 136 dB.
     - inner_loop_conductance (both gate nodes' net conductance above 0) and
       loop_phase_1hz at every corner and both codes; ``make crossings``
   * - M3
     - The macro's LVS netlist would carry the top level's 22 ideal wire capacitors.
     - serious
     - make writes build/netlist/kerbuf.spice from the three leaf netlists and the top
       level with every capacitor line left out. The top level keeps its loads for the
       benches of signoff/kerbuf.toml, each at least the drawn macro's wiring on its net.
     - tests/test_macro_netlist.py; lvs of signoff/kerbuf_macro.toml (119 devices and 12
       ports match); tests/test_wire_loads.py
   * - M4
     - The schematic listed out first on both cap_cmim, whose first pin is the top plate,
       while the drawing puts the bottom plate on out.
     - serious
     - The schematic lists miller_p and miller_n first. A line diff of the netlists
       against the repaired circuit (commit e686958) shows only those two lines and the
       removed wire loads; netgen with the kit's setup takes the two plates as
       interchangeable, so ``make compare`` shows only the wire loads.
     - lvs of signoff/kerbuf_output.toml (33 devices and 13 ports match)
   * - M5
     - Per-finger extraction triples the devices of the amplifier benches: step and
       startup_fast at slow_cold took 2 min 46 s and 2 min 55 s with only the bias
       generator and the input stage drawn.
     - serious
     - ``make merged`` merges the parallel fingers of each drawn block's extraction
       (kerbuf/merge_fingers.py), and signoff/kerbuf.toml simulates those netlists
       (``extracted``), which signoff holds to the schematic and to Magic's capacitance.
       Step at slow_cold then takes 34 s with the same figure.
     - tests/test_merge_fingers.py; the CI time on a clean clone (README)
   * - E1
     - Once the noise groups were found by their connections, the planted fault that
       leaves RTL and RTR out of the schematic stopped the noise bench ("the schematic
       of output_stage has no xrtl"), and a crash is no catch.
     - serious
     - A group member that the schematic leaves out is not looked for; one that the
       schematic holds must still be found whole.
     - tests/test_stages.py; the faults check of signoff/kerbuf.toml (input_noise
       19.46 nV/rtHz at slow_hot)
   * - E2
     - The placement procedure halved an odd whole width in integer arithmetic, which
       placed MCP and D1P 0.5 um off their rows.
     - minor
     - The procedure takes the width as a real number. An XOR of all three drawings
       before and after differs on no layer.
     - DRC of the three drawn blocks
   * - E3
     - The first extraction of the macro gave 30.1 to 39.5 fF of top-level wiring on the
       six bias lines to the output stage, which run about 320 um through the channel
       above the input stage, against 30 fF estimated in the top level.
     - moderate
     - The six estimates were raised to 45 fF. Every row of signoff/kerbuf.toml is met
       with them, and the macro's UGF and PM agree with the blocks' within 0.005 MHz and
       0.13 deg.
     - tests/test_wire_loads.py on every build; signoff/kerbuf.toml and
       signoff/kerbuf_macro.toml in CI
   * - E4
     - signoff extract refused the macro's configuration while its ``extracted`` key named
       the merged netlist that make builds from that extraction.
     - minor
     - The key reads a [vars] entry, which make sets empty when it extracts.
     - ``make merged`` in CI
   * - E5
     - The first LEF had one pin shape for each of vdd and vss, at the left end of its
       strap, because the labels at the right end were not ports.
     - minor
     - The right-hand labels are ports of the same index, and each supply pin now has a
       shape at both edges.
     - lef and rebuilt checks of signoff/kerbuf_macro.toml

Output current limit
--------------------

The plan for the output current limit was read against the output stage's schematic, the
design notes' current-density table and the open-loop benches before any design work.
Rows C1 to C4 are its findings. Rows F1 to F7 are failing cases met while designing and
drawing the limit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A recovery figure timed to the output's own final value reads an output that
       never recovers as recovered: after the short to vdd a latched clamp leaves out at
       a rail, or the load carries it to mid-supply, and either settles at once.
     - serious
     - The short bench times each release to the same bench run with no short, and gives
       no figure unless out ends within 10 mV of its input and the supply current within
       2% of the run with no short. Both releases are timed and the worse is printed.
     - tests/test_short_circuit.py (records flat at mid-supply and held at vdd give no
       figure); short_circuit_recovery at every corner
   * - C2
     - A reference that follows Iref spreads about 3.5 times over the corners and fills
       the 2.5 to 15 mA window before the copy's Vds error and its mismatch are counted.
     - serious
     - The copy current is compared with a threshold drop across an rppd plus a current
       offset of 4 Iref (source) or 2 Iref (sink). The two parts move in opposite
       directions with temperature, so the copy current at the limit spreads 1.40 and 1.61
       times. The design notes budget each term, and the load is removed in the bench.
     - short_circuit_current and short_circuit_drive at every corner and both codes; 30
       mismatch samples at slow_cold and fast_hot, outside CI, in the design notes
   * - C3
     - MON's 16 fingers of 10 um gave 1.4 mA on a source strip at an 11 mA short, against
       the 0.6 mA allowed on a 0.2 um strip.
     - serious
     - MON and MOP are drawn as 64 fingers (2.5 um and 5 um), so a strip carries at most
       0.47 mA at 15 mA. out, vdd and vss in the stage and the macro are sized for 15 mA,
       and the design notes list every path, strip and via row.
     - the path table in the design notes, counted in the built GDS; open_loop and
       macro_open_loop at every corner in CI
   * - C4
     - With out held by the short, the limit loop runs through the gate node, which looks
       like RZP above the Miller zero, so an undamped clamp would cross over past 100 MHz
       with little margin, and a settling figure over a long window reads a decaying ring
       as settled.
     - serious
     - The clamp drains into the Miller node (miller_p, miller_n), where the Miller
       capacitor is the loop's dominant pole with no zero after it, and the sink clamp is
       degenerated by RLN. The loop crosses over at 10 to 23 MHz with at least 63 deg of
       margin. The bench steps the shorting source by 100 mV with a 1 ns edge at time steps
       of 0.1 ns and prints the current's swing back past its final value.
     - short_circuit_overshoot at every corner; the loop-gain runs in the design notes
   * - F1
     - A copy held in saturation while MON sits in triode near vss read far more than
       MON's share, engaged the limit in normal use, and cut the gain at the 0.3 V point of
       open_loop at fast_cold to 77.7 dB, against 97.3 dB once repaired. The low swing at
       slow_cold grew from 5.8 to 43.5 mV (scratch runs of both benches).
     - serious
     - Each copy's drain is held at out by a common-gate pair that carries the copy current
       on both sides (MTP and MTPD, MTN and MTND), so the copy follows the output device
       into triode.
     - open_loop and swing at every corner
   * - F2
     - With the equalizer's PMOS bodies on vdd, the operating point at a common-mode point
       of open_loop fell back to a transient operating point at fast_cold, which left inn
       and out apart across the loop-break inductor and gave a flat loop gain of -36 dB.
     - moderate
     - MTP's body is its source (copy_p) and MTPD's is out, each in a well of its own, so
       the pair matches at every out and the operating point converges.
     - open_loop at every corner (the loop-sign gate rejects a flat loop)
   * - F3
     - A comparator referred to the plain resistor drop conducted 18 nA at fast_hot with
       out at 3.3 V. By hand estimate that loads the gate node with about 0.5 uS, and the
       gain at that point fell to 75.7 dB.
     - serious
     - A current offset (MBP, MBN) holds the compare node at its rail in normal use, so
       the comparator sees no gate drive until the copy current passes the offset.
     - open_loop gain at every corner; inner_loop_conductance
   * - F4
     - MON's drain current rises 70% from 3.0 to 3.6 V of Vds at fast_cold, while the
       copy sits near 2.3 V, so the sink limit reached 13.5 mA at fast_cold.
     - moderate
     - The sink offset is 2 Iref instead of 4 Iref, which lowers the sink limit and the
       sink loop's gain.
     - short_circuit_current at fast_cold and both codes
   * - F5
     - The undegenerated sink comparator crossed over at 37 to 50 MHz with 37 to 40 deg
       of margin, while the overshoot figure read only 3 to 7%.
     - moderate
     - RLN (7.8 kOhm) degenerates MLN. The sink loop now crosses at 12 to 23 MHz with at
       least 63 deg. The figure sees a ring only well below 40 deg, so the loop-gain runs
       stand beside it in the design notes.
     - the loop-gain runs in the design notes; short_circuit_overshoot
   * - F6
     - A switch, or a linear ramp of conductance over 10 ns, moved out in well under 1 ns
       when the short closed, and ngspice stopped with "timestep too small" at fast_cold
       and fast_hot.
     - moderate
     - The short's resistance falls from 1 MOhm to 1 Ohm in equal decades over 50 ns.
     - the short bench at every corner in CI
   * - F7
     - The sink copy, one 2.5 um finger, against MON's 10 um fingers read a ratio far
       from 64 because of the narrow-width effect (45 against 32 uA/um at fast_cold).
     - moderate
     - MON is drawn as 64 fingers of 2.5 um, the copy's and D1N's own finger, and MOP as 64
       fingers of 5 um, MSP's and D1P's.
     - the short bench; the copy ratio in the design notes' budget

