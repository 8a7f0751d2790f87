# kerbuf

kerbuf is a trimmed, low-noise, rail-to-rail class-AB buffer amplifier for IHP SG13G2,
built on sg13_hv devices and sold as an analog hard macro. It comes with the procedure a
tester follows to trim it ([doc/trim_procedure.rst](doc/trim_procedure.rst)). All of its
gm follow one trimmed rppd resistor through a constant-gm beta multiplier. It runs from
3.0 to 3.6 V and drives 50 pF in parallel with 2 kOhm to mid-supply.

The three blocks are xschem schematics, and each is drawn in Magic, checked in DRC and
LVS, and extracted. Every amplifier bench simulates the three extracted blocks, with the
parallel fingers of each extraction merged. The blocks are assembled into the kerbuf
macro, 1050.5 um by 116.5 um, with its pins at the edges, supply straps, substrate tie rings
and a LEF abstract, and the stability row is judged again on the extracted macro.

## Block diagram

```
                 trim3..trim0      vbn   gm_gate  gm_drain
                      |             |       |        |
        +-------------v-------------v-------v--------v-------+
        |                   bias_generator                    |
        |  beta multiplier M1 x1, M2 x4, R_S (4-bit rppd trim) |
        |  cascoded mirrors, start-up, gm monitor              |
        +------+----------------+------------------------------+
               | isnk_in         | isnk_sum isrc_sum isnk_casc
               | isrc_in         | isrc_casc isnk_ab isrc_ab
        +------v---------+   +---v---------------------------+
 inp -->|  input_stage   |   |        output_stage           |
 inn -->|  NMOS + PMOS   +-->+  folded-cascode summing,      +--> out
        |  pairs, current|   |  floating class-AB control,   |
        |  switch        |   |  output pair, Miller cmim,    |
        |                |   |  current limit                |
        +----------------+   +-------------------------------+
        dn_p dn_n dp_p dp_n: the pairs' drain currents into the summing circuit
```

- Leaf cells (xschem, drawn by hand as wired schematics):
  [cells/bias_generator.sch](cells/bias_generator.sch),
  [cells/input_stage.sch](cells/input_stage.sch) and
  [cells/output_stage.sch](cells/output_stage.sch).
- Symbol for users' schematics: [cells/kerbuf.sym](cells/kerbuf.sym).
- Top level (hand-written SPICE, with estimated wire loads between the blocks):
  [cells/kerbuf.spice](cells/kerbuf.spice).
- Layouts (Magic Tcl, the kit's device generators placed and wired by hand, with the
  placement procedures of [layout/place.tcl](layout/place.tcl)):
  [layout/bias_generator.tcl](layout/bias_generator.tcl),
  [layout/input_stage.tcl](layout/input_stage.tcl) and
  [layout/output_stage.tcl](layout/output_stage.tcl), and the macro that places and wires
  the three, [layout/kerbuf.tcl](layout/kerbuf.tcl).

![bias generator layout](doc/bias_generator_layout.png)

![input stage layout](doc/input_stage_layout.png)

![output stage layout](doc/output_stage_layout.png)

The pictures are drawn from the built GDS by [layout/plot_layout.py](layout/plot_layout.py)
(`make doc/CELL_layout.png`): the bias generator (392 um by 98.5 um), the input stage
(210 um by 79.6 um), the output stage (402 um by 68 um) and the macro (1050.5 um by
116.5 um). The floorplans and the matching patterns are described in the design notes.

## The macro

![kerbuf macro layout](doc/kerbuf_layout.png)

The macro is one cell, kerbuf, with the bias generator, the input stage and the output
stage in a row, 8 um vdd and vss straps along the top and bottom edges, and every port as
a pin at the edge on a routing track (pin table in the
[datasheet](doc/datasheet.rst)). Its views:

| View | File | Made by |
|---|---|---|
| GDS | build/gds/kerbuf.gds (not committed) | `make layout` (layout/kerbuf.tcl) |
| LEF abstract | [lef/kerbuf.lef](lef/kerbuf.lef) | `make layout`, Magic's `lef write`; the committed file must equal the built one |
| LVS netlist | build/netlist/kerbuf.spice | `make netlists`, the leaf netlists and the top level without its wire loads |
| Simulation top level | [cells/kerbuf.spice](cells/kerbuf.spice) | hand-written, with the wiring between blocks as estimated loads |
| xschem symbol | [cells/kerbuf.sym](cells/kerbuf.sym) | hand-written |
| Verilog stub | [verilog/kerbuf.v](verilog/kerbuf.v) | hand-written; tests/test_verilog_stub.py checks its port order |

`make layout` builds the three blocks and then the macro from their GDS files, and writes
the LEF beside it.

## Results

The table comes from the `signoff run` inside `.ci/run` on a clean clone of commit
dea8336 with an empty HOME (13 min 31 s on 8 cores), in which all five configurations ended
SIGNOFF PASS.

signoff/kerbuf.toml met all 20 spec items (the locked rows, the project's own rows
loop_phase_1hz, inner_loop_conductance and the four short-circuit rows, and the three
stretch rows) and caught its three planted faults. signoff/kerbuf_bias.toml,
kerbuf_input.toml and kerbuf_output.toml each passed lock, drc, lvs, pex and spec, and
kerbuf_bias.toml caught its layout fault. signoff/kerbuf_macro.toml passed lock, drc,
lvs, pex, lef, rebuilt and spec on the whole macro. Every amplifier figure simulates the
three drawn blocks, extracted, with the parallel fingers of each extraction merged, and
the estimated wiring between them. The macro rows simulate the extracted macro itself.
The trim rows and bias_reference_supply simulate the extracted bias generator alone, and
the two stage rows their extracted stage alone. The amplifier benches run at code 8 and
at the code that the trim procedure picks for the corner's process and sample, and each
figure is the worse of the two. Only model_noise compares a model figure (with the
transistors' own, at mid-supply and code 8).

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| input_noise (100 kHz) | at most 18 nV/rtHz | 13.75 | 16.62 (slow_hot) |
| input_stage_noise (input stage alone) | at most 18 nV/rtHz | 10.07 | 11.94 (slow_hot) |
| open_loop_gain | at least 72 dB | 97.6 | 91.0 (fast_hot) |
| unity_gain_frequency | at least 5 MHz | 9.66 | 7.82 (slow_hot) |
| phase_margin | at least 55 deg | 75.8 | 68.3 (fast_cold) |
| macro_unity_gain_frequency (extracted macro) | at least 5 MHz | 9.66 | 7.82 (slow_hot) |
| macro_phase_margin (extracted macro) | at least 55 deg | 75.8 | 68.2 (fast_cold) |
| macro_loop_phase_1hz (extracted macro, own row) | at most 45 deg | 0.92 | 1.64 (slow_cold) |
| loop_phase_1hz (own row) | at most 45 deg | 0.92 | 1.64 (slow_cold) |
| inner_loop_conductance (own row) | at least 0 nS | 32.7 | 23.9 (slow_cold) |
| short_circuit_current (own row) | at most 15 mA | 7.45 | 12.08 (fast_cold) |
| short_circuit_drive (own row) | at least 2.5 mA | 7.19 | 5.68 (slow_cold) |
| short_circuit_overshoot (own row) | at most 25% | 0 | 0 (every corner) |
| short_circuit_recovery (own row) | at most 5 us | 0.81 | 1.15 (fast_cold) |
| reference_supply (3.0 to 3.6 V) | at most 1% | 0.051 | 0.127 (fast_hot) |
| bias_reference_supply (bias generator alone) | at most 1% | 0.051 | 0.102 (fast_hot) |
| gm_trimmed | at most 3% | 0.50 | 0.99 (fast_cold) |
| gm_trimmed_mismatch (10 samples) | at most 3% | 1.46 | judged at tt only |
| gm_spread | at most 8% | 3.42 | 3.77 (fast_cold) |
| startup_ramp_1us | at most 20 us | 3.36 | 3.80 (slow_cold) |
| startup_ramp_1ms | at most 20 us | 0 | 0 (every corner) |
| power | at most 5 mW | 2.95 | judged at tt only |
| output_stage_power (output stage alone) | at most 5 mW | 2.35 | judged at tt only |
| follow_typical | at most 10 mV | 1.03 | judged at tt only |
| step_settling | at most 1 us | 0.39 | 0.52 (slow_cold) |
| offset_sigma (30 samples, stretch) | at most 1.5 mV | 0.84 | judged at tt only |
| swing_high (stretch) | at most 150 mV | not judged | 19.0 at slow_cold, the corner judged |
| swing_low (stretch) | at most 150 mV | not judged | 6.4 at slow_cold, the corner judged |
| model_noise (model against transistors) | at most 1.5 dB | 0.0014 | 0.0014 (tt) |

The four short-circuit rows are the output current limit's (design notes, "Output current
limit"): out shorted through 1 Ohm to each rail with the load removed, its current read
late in each short, a 100 mV step of the shorting source, and the recovery after each
release.

The model of noise, offset and trim error, fed by block runs at each corner, gives at
tt 13.68 nV/rtHz at 100 kHz against 13.68 from the transistors (mid-supply, code 8), an
offset sigma of 0.63 mV before trim, and a trim yield of 100% against 3% over 20,000
samples (worst sample 2.37%, ss). Its figures at every corner are in the design notes.

The three drawn blocks and the macro have zero DRC errors in the kit's KLayout deck and
match their schematics in LVS. The four planted faults are caught: the start-up hold
capacitor (startup_ramp_1us, 36.7 us at slow_cold), the top summing mirror without its
source resistors, left out of the schematic and the drawing alike (input_noise,
19.46 nV/rtHz at slow_hot), the copy mirror's output drawn on the wrong net
(short_circuit_current, 47 to 117 mA), and the M2 unit strapped to vss in the drawing
(lvs). Our own measurement (`make rules`) gives the largest distance from N+ to a
substrate tie as 16.93 um in the bias generator and in the macro, 6.93 um in the input
stage and 8.03 um in the output stage, against 20 um (LU.b), and no space beside a wide
line below its rule. The crossing corners, run outside CI with `make crossings`, are
recorded in the design notes: every row is met at all six, with the phase at 1 Hz at most
1.40 deg from 0 and the short-circuit current between 5.62 and 9.63 mA.

The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives the pins, operating
conditions, electrical characteristics, typical curves and the macro's outline and pin
places. What is still open is listed in [signoff/pending](signoff/pending): the input
stage's gm flatness aim, shown out of reach.
The design notes ([doc/design_notes.rst](doc/design_notes.rst)) give the bias figures, the
noise by device group, the trace and repair of the output stage's inner loop, the
layouts, the output current limit, and the failures met while building. The review table is in
[doc/design_review.rst](doc/design_review.rst).

## Tools

- `signoff`, the project's sign-off command, is a tool the project needs. Its last line
  is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
  everything that failed is on the pending list.
- ngspice 45, xschem, Magic 8.3, GNU make, and the IHP SG13G2 kit under `PDK_ROOT`
  (default `/opt/pdk`).
- netgen, for `make compare` and its tests.
- Icarus Verilog, for the test of the Verilog stub.
- Python 3 with NumPy 2, pytest, matplotlib and the klayout module. `.ci/run` installs
  all four.

## Commands

- `make check` builds the netlists, the four GDS files and their merged extractions,
  runs the tests and our own measurement of LU.b and the wide-metal spacing rules on each
  GDS, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.
  `.ci/run` calls it on a clean checkout.
- `make signoff` runs the main job: every configuration with `-v`, each followed by its
  results table.
- `make test` runs only the tests of the Python measurement code, the trim procedure and
  the views. Two of them read the built macro (its LVS netlist and its extraction), so
  they fail until `make netlists merged` has run.
- `make netlists` builds the leaf netlists from the xschem sources in build/netlist, and
  the macro's LVS netlist build/netlist/kerbuf.spice from them and the top level.
- `make layout` builds build/gds/bias_generator.gds, input_stage.gds and
  output_stage.gds, then the macro build/gds/kerbuf.gds and its LEF
  build/lef/kerbuf.lef; `make rules` measures LU.b and the wide-metal spacing on each
  (layout/check_rules.py).
- `make merged` takes each drawn block's and the macro's extraction from
  `signoff extract` and merges its parallel fingers (kerbuf/merge_fingers.py) into
  build/merged, which the amplifier benches of signoff/kerbuf.toml and the macro's bench
  simulate.
- `python3 -m kerbuf.wire_loads` compares the top level's estimated wire loads with the
  extracted macro's wiring between the blocks (tests/test_wire_loads.py runs it on the
  build).
- `make compare` (outside CI) compares each leaf netlist with the one built from the schematics of an
  earlier commit (COMPARE_BASE), by netgen and by every device's size parameters, and
  fails on any difference.
- `make curves` (outside CI) runs the benches behind the datasheet's typical curves with `signoff sim`
  and draws them into doc/ (kerbuf/curves.py).
- `make crossings` runs, outside CI, each block bench and the amplifier's open_loop,
  gate_conductance, supply_sweep, startup_fast, step and short at the six crossing
  corners of crossings/kerbuf_crossings.toml, and writes build/crossings/results.md. The
  block benches run on the extracted blocks, one at one corner by `signoff sim
  crossings/kerbuf_crossings.toml BENCH --corner C`.

## Repository

- `cells/`: the schematics, the symbol and the top level.
- `benches/`: one plain ngspice deck per figure group (bias_supply.sp,
  input_stage_noise.sp and output_stage_power.sp are the drawn blocks' own);
  `benches/blocks/`: each block's own bench, run at the crossing corners on the extracted
  block.
- `kerbuf/`: the trim procedure (`trim.py`), the trim bench, the coded bench (code 8 and
  the trimmed code), the look-up of stage devices by their connections (`stages.py`),
  the measures of start-up time, settling time, loop gain, noise by group and the short
  circuit (`short_circuit.py`), the model
  of noise, offset and trim error (`model.py`) with its bench (`model_bench.py`), the
  schematic comparison, the merging of extracted fingers (`merge_fingers.py`), the wire
  loads against the drawn macro (`wire_loads.py`), the datasheet curves and the
  crossings runner.
- `layout/`: the layout scripts of the three blocks and of the macro, their placement
  procedures, the EXTBlock step, the picture script and the rule measurement.
- `lef/`: the macro's LEF abstract. `verilog/`: the stub of its ports.
- `signoff/`: the five configurations (kerbuf.toml for the amplifier, kerbuf_bias.toml,
  kerbuf_input.toml and kerbuf_output.toml for the three drawn blocks, kerbuf_macro.toml
  for the macro), the project's copies of the locked limits, and the pending list. `crossings/`: the configuration of the crossing corners, run by `make crossings`.
- `tests/`: pytest tests; `tests/cases/`: their inputs (hand-written, or written by one of
  the `tests/cases/make_*.py` scripts where the file says so); `tests/faults/`: the planted
  faults.
