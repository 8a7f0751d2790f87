# kerbuf

kerbuf is a trimmed, low-noise, rail-to-rail class-AB buffer amplifier for IHP SG13G2,
built on sg13_hv devices and sold as an analog hard macro. It comes with the procedure a
tester follows to trim it ([doc/trim_procedure.rst](doc/trim_procedure.rst)). All of its
gm follow one trimmed rppd resistor through a constant-gm beta multiplier. It runs from
3.0 to 3.6 V and drives 50 pF in parallel with 2 kOhm to mid-supply.

The three blocks are xschem schematics, simulated at every corner. The bias generator is
also drawn in Magic with its trim array, and every amplifier bench simulates its
extracted netlist. The input and output stages are not drawn yet.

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
        |  switch        |   |  output pair, Miller cmim     |
        +----------------+   +-------------------------------+
        dn_p dn_n dp_p dp_n: the pairs' drain currents into the summing circuit
```

- Leaf cells (xschem, drawn by hand as wired schematics):
  [cells/bias_generator.sch](cells/bias_generator.sch),
  [cells/input_stage.sch](cells/input_stage.sch) and
  [cells/output_stage.sch](cells/output_stage.sch).
- Symbol for users' schematics: [cells/kerbuf.sym](cells/kerbuf.sym).
- Top level (hand-written SPICE, with estimated wire loads):
  [cells/kerbuf.spice](cells/kerbuf.spice).
- Layout of the bias generator (Magic Tcl, the kit's device generators placed and wired
  by hand): [layout/bias_generator.tcl](layout/bias_generator.tcl).

![bias generator layout](doc/bias_generator_layout.png)

The picture is drawn from the built GDS by [layout/plot_layout.py](layout/plot_layout.py)
(`make doc/bias_generator_layout.png`). The floorplan and the matching are described in
the design notes.

## Results

These figures are from the `signoff run` inside `.ci/run` on a clean clone of commit
1c6da62 (2026-12-25), which took 11 min 19 s on 8 cores. A second run on commit 3615c21,
after changes to documents, test cases, the curve reader and the model bench's docstring,
gave the same figures in 12 min 11 s. Both configurations ended
SIGNOFF PASS: signoff/kerbuf.toml with all 14 spec items met (and the three stretch rows
met) and both of its planted faults caught, signoff/kerbuf_bias.toml with lock, drc, lvs,
pex, spec and its layout fault. `signoff run --release` on both configurations in the
clone of 3615c21 also ended SIGNOFF PASS. Every amplifier figure simulates the extracted bias
generator, with the input and output stages as schematics; the trim rows and
bias_reference_supply simulate the extracted bias generator alone. The amplifier benches
run at code 8 and at the code that the trim procedure picks for the corner's process and
sample, and each figure is the worse of the two. Only model_noise compares a model figure
(with the transistors' own, at mid-supply and code 8).

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| input_noise (100 kHz) | at most 18 nV/rtHz | 13.75 | 16.61 (slow_hot) |
| open_loop_gain | at least 72 dB | 97.6 | 90.2 (fast_hot) |
| unity_gain_frequency | at least 5 MHz | 9.56 | 7.84 (slow_hot) |
| phase_margin | at least 55 deg | 73.7 | 65.3 (fast_cold) |
| reference_supply (3.0 to 3.6 V) | at most 1% | 0.051 | 0.128 (fast_hot) |
| bias_reference_supply (bias generator alone) | at most 1% | 0.051 | 0.102 (fast_hot) |
| gm_trimmed | at most 3% | 0.50 | 0.99 (fast_cold) |
| gm_trimmed_mismatch (10 samples) | at most 3% | 1.24 (sigma 0.36) | judged at tt only |
| gm_spread | at most 8% | 3.42 | 3.77 (fast_cold) |
| startup_ramp_1us | at most 20 us | 3.36 | 3.80 (slow_cold) |
| startup_ramp_1ms | at most 20 us | 0 | 0 (every corner) |
| power | at most 5 mW | 2.46 | judged at tt only |
| follow_typical | at most 10 mV | 1.03 | judged at tt only |
| step_settling | at most 1 us | 0.39 | 0.52 (slow_cold) |
| offset_sigma (30 samples, stretch) | at most 1.5 mV | 0.71 | judged at tt only |
| swing_high (stretch) | at most 150 mV | not judged | 14.0 at slow_cold, the corner judged |
| swing_low (stretch) | at most 150 mV | not judged | 5.8 at slow_cold, the corner judged |
| model_noise (model against transistors) | at most 1.5 dB | 0.0015 | 0.0015 (tt) |

The model of noise, offset and trim error, fed by block runs at each corner, gives at
tt 13.67 nV/rtHz at 100 kHz against 13.68 from the transistors (mid-supply, code 8), an
offset sigma of 0.62 mV before trim, and a trim yield of 100% against 3% over 20,000
samples (worst sample 2.37%, ss). Its figures at every corner are in the design notes.

The drawn bias generator has zero DRC errors in the kit's KLayout deck and matches its
schematic in LVS. The three planted faults are caught: the start-up hold capacitor
(startup_ramp_1us, 36.7 us at slow_cold), the top summing mirror without its source
resistors (input_noise, 19.45 nV/rtHz at slow_hot; in the signoff sim runs recorded in the
design notes it raises the model's noise at tt from 13.67 to 15.78 nV/rtHz), and the M2 unit strapped to vss in the drawing (lvs). Our own
measurement gives 16.93 um from N+ to a substrate tie against 20 um (LU.b), and every
space beside a wide Metal1 or Metal2 line above its rule (no wide line on Metal3 to
TopMetal2). The crossing corners, run outside CI with `make crossings`, are recorded in
the design notes.

The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives the pins, operating
conditions, electrical characteristics and typical curves. What is still open is listed
in [signoff/pending](signoff/pending).
The design notes ([doc/design_notes.rst](doc/design_notes.rst)) give the bias figures, the
noise by device group and the failures met while building. The review table is in
[doc/design_review.rst](doc/design_review.rst).

## Tools

- `signoff`, the project's sign-off command, is a tool the project needs. Its last line
  is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
  everything that failed is on the pending list.
- ngspice 45, xschem, Magic 8.3, GNU make, and the IHP SG13G2 kit under `PDK_ROOT`
  (default `/opt/pdk`).
- netgen, for `make compare` and its tests.
- Python 3 with NumPy 2, pytest, matplotlib and the klayout module. `.ci/run` installs
  all four.

## Commands

- `make check` builds the netlists and the bias generator's GDS, runs the tests and our
  own measurement of LU.b and the wide-metal spacing rules on the GDS, runs `signoff run`
  on each configuration in signoff/ and prints signoff/pending. `.ci/run` calls it on a
  clean checkout.
- `make signoff` runs the main job: every configuration with `-v`, each followed by its
  results table.
- `make test` runs only the tests of the Python measurement code and of the trim procedure.
- `make netlists` builds the leaf netlists from the xschem sources in build/netlist.
- `make layout` builds build/gds/bias_generator.gds; `make rules` measures LU.b and the
  wide-metal spacing on it (layout/check_rules.py).
- `make compare` (outside CI) compares each leaf netlist with the one built from the schematics of an
  earlier commit (COMPARE_BASE), by netgen and by every device's size parameters, and
  fails on any difference.
- `make curves` (outside CI) runs the benches behind the datasheet's typical curves with `signoff sim`
  and draws them into doc/ (kerbuf/curves.py).
- `make crossings` runs, outside CI, each block bench and the amplifier's open_loop,
  supply_sweep and startup_fast at the six crossing corners of
  crossings/kerbuf_crossings.toml, and writes build/crossings/results.md.

## Repository

- `cells/`: the schematics, the symbol and the top level.
- `benches/`: one plain ngspice deck per figure group (bias_supply.sp is the drawn bias
  generator's own); `benches/blocks/`: each block's own bench, from when the block was
  designed.
- `kerbuf/`: the trim procedure (`trim.py`), the trim bench, the coded bench (code 8 and
  the trimmed code), the look-up of stage devices by their connections (`stages.py`),
  the measures of start-up time, settling time, loop gain and noise by group, the model
  of noise, offset and trim error (`model.py`) with its bench (`model_bench.py`), the
  schematic comparison, the datasheet curves and the crossings runner.
- `layout/`: the layout script of the bias generator, the EXTBlock step, the picture
  script and the rule measurement.
- `signoff/`: the two configurations (kerbuf.toml for the amplifier, kerbuf_bias.toml for
  the drawn bias generator), the project's copies of the locked limits, and the pending
  list. `crossings/`: the configuration of the crossing corners, run by `make crossings`.
- `tests/`: pytest tests; `tests/cases/`: their inputs (hand-written, or written by
  `tests/cases/make_cases.py` or `tests/cases/make_stage_cases.py` where the file says
  so); `tests/faults/`: the planted faults.
