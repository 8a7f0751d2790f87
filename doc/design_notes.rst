Design notes
============

Every figure below names the run that made it and says which blocks in it were
schematics and which were extracted layouts. "Block bench" is the deck of that block in
benches/blocks. Until the current limit it was a plain deck run with ngspice on the
schematic, and every block-bench figure in the sections before "Output current limit"
comes from such a run. Since then it runs through ``signoff sim
crossings/kerbuf_crossings.toml BENCH --corner C`` on the extracted block (section
"Crossings"). "signoff sim" is ``signoff sim signoff/kerbuf.toml BENCH --corner C`` on the
whole amplifier. Since the bias generator's layout landed, signoff sim simulates the
extracted bias generator unless ``--schematic`` is given, and since the two stages were
drawn it simulates all three blocks extracted, with their fingers merged.

Bias generator
--------------

Reference gm and R_S (R1)
~~~~~~~~~~~~~~~~~~~~~~~~~

- gm1 R_S at tt, code 8: 0.863, with R_S = 8.63 kOhm (V(rs_top) over the M2 current) and
  gm1 = 100.03 uS at Iref = 6.80 uA, gm1/Iref = 14.7 /V. Bias_generator block bench, tt.
- The square law with n = 1.27 gives gm1 R_S = 2(1 - 1/sqrt(4))/1.27 = 0.79. The
  schematic's 0.863 is 9% higher because M1 runs in moderate inversion.
- Chosen R_S: fixed rppd 2u x 55.1u (7.2 kOhm) plus 15 units of 2u x 1.35u (about
  210 Ohm each, head resistance included), 7 units in circuit at code 8.

Trim span and step (R2)
~~~~~~~~~~~~~~~~~~~~~~~

- gm(15)/gm(0) = 119.05/84.71 = 1.405, largest step 2.70% (code 14 to 15). Bias_generator
  block bench, tt.
- Other corners, same bench: span 1.39 and step 2.60% at slow_hot; span 1.41 and
  step 2.83% at fast_cold. The design target of R2 is set at tt. The step of 2.83% at
  fast_cold leaves a residual of at most 1.42% there.
- Switch on-resistance, all four on: 0.21% of R_S at slow_cold (limit 0.4%), 0.26% at tt.
  Bias_generator block bench. The switches are drawn as 15 fingers of 20 um (300u/0.45u as
  before), so that each fits beside its segment.
- With 15 equal units, a span of at least 1.40 and a largest step of at most 2.8% leave
  the unit between 2.67% and 2.80% of the fixed part. The window is narrow because the
  largest step is at code 15, where R_S is smallest.

Reference unit and trimmed mismatch (RV3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim nulls the monitor, while the amplifier is biased from M1, so the monitor to M1
gm mismatch goes straight into the trimmed gm. With 100 um2 units it was 0.85% sigma over
10 samples, against 0.4% budgeted. The unit was grown at constant W/L, so Iref and the
inversion coefficient stay where they were. Runs: ``signoff sim signoff/kerbuf.toml trim
--corner tt --samples 10``, schematic.

===================  ==================  ======================  ===================
unit                 monitor to M1 gm    trimmed gm error,       trimmed gm error,
                     mismatch, sigma     worst of 10             sigma
===================  ==================  ======================  ===================
40u/2.5u, 100 um2    0.85%               2.03%                   0.61%
80u/5u, 400 um2      0.42%               1.55%                   0.47%
120u/7.5u, 900 um2   0.28%               1.42%                   0.35%
===================  ==================  ======================  ===================

- We kept 120u/7.5u. The rest of the worst error is the quantisation residual (up to
  1.1% between codes 8 and 9), which only more trim bits would shrink.
- On the extracted bias generator, the ``signoff run`` in .ci/run on a clean clone of
  commit c01e192 gives a worst of 1.24% and a sigma of 0.36% over the same 10 samples
  (gm_trimmed_mismatch). Magic extracts one device per finger, and each finger draws its
  own mismatch, so these are other samples of the same spread.
- At code 8 and tt, M1's gm moved from 100.03 to 99.50 uS. The span stays 1.407 and the
  largest step 2.71% (trim bench at tt, schematic). The larger gate area on vbn slows the
  start-up to 3.52 us at slow_cold and 3.30 us at slow_hot after a 1 us ramp (signoff sim
  startup_fast, schematic), against 20 us.

Junction areas
~~~~~~~~~~~~~~

The schematics leave as and ad at zero, so the kit's MOS subcircuits compute them from W
and ng. The netlist expanded in a signoff sim run of the first cut showed it, for example
as = 10.6 um2 and ad = 7.6 um2 on the first 40u/2.5u M1 (ng = 4). The extracted bias
generator has the drawn junction areas of each finger instead.

Noise by device group (R4)
--------------------------

Input-referred noise at 100 kHz, unity gain, code 8, at the worst common-mode point of
each corner (3.0 V at tt, 2.7 V at slow_hot), from the contributions of the noise bench:
figures noise_*_nv of the ``signoff run`` in .ci/run on a clean clone of commit abb387c,
with the three blocks extracted and their fingers merged. The groups are found by their
devices' connections (section "Stage devices found by their connections"). The clean
clone of commit c01e192, with the stages as schematics, gave the same figures within
0.01 nV/rtHz.

=================================  ==========  ==========
group                              tt          slow_hot
=================================  ==========  ==========
input pairs                        8.70        10.49
summing current sources            9.50        11.64
1 kOhm source resistor             4.07        4.57
input refill mirror                2.55        3.11
bias generator                     0.17        0.23
cascodes, class-AB, output pair    0.13        0.17
input tails, switch, mirror        0.01        0.02
load                               0.00        0.00
total                              13.75       16.62
=================================  ==========  ==========

The summing sources give more than the architecture's budget (6.4 and 8.2 nV/rtHz). The
input_noise row is still met: 16.62 nV/rtHz at slow_hot, the worst corner, against 18.
The input stage alone (row input_stage_noise of signoff/kerbuf_input.toml, outputs held at
the output stage's folding-node voltages, worst of 41 common-mode points) gives
10.07 nV/rtHz at tt and 11.94 at slow_hot in the same CI run, extracted.

Inner loop of the output stage
------------------------------

The signal current reaches the two gate nodes gate_p and gate_n through the cascodes
MPCR and MNCR, and the floating pair MABP and MABN joins the two nodes. With the
cascodes' output conductances G_p and G_n and the pair's a (MABP, seen from gate_p) and
b (MABN, seen from gate_n), the determinant of the two nodes is
G_p G_n + G_p b + G_n a, positive whatever the pair's gm, as long as every current that
leaves one node through the pair arrives at the other. The low-frequency gain is set by
that determinant.

MABN does not keep that current. Its drain sits on gate_p and its source on gate_n, so at
3.6 V it has 2.2 V across it, and impact ionisation sends part of its drain current into
the substrate. That current falls when gate_n rises (MABN's gate-source voltage falls),
which acts as a conductance f at gate_n that is negative. We found it by holding both
gate nodes at their operating voltages, breaking the main loop at inn, and splitting
every connection of the two nodes and MABN's bulk through its own sensing source; the
slopes of a DC sweep of each node by 1 mV give each device's share (scratch runs on the
open_loop netlist at code 8 and mid-supply, stages as schematics, extracted bias
generator):

==========  ===============  ==============================  ==========================
corner      MNCR at gate_n   MABN substrate current, f       MABN substrate current
            (nS)             before the repair (nS)          after the repair (nS)
==========  ===============  ==============================  ==========================
tt          38.7             -7.7                            under 0.01 in size
slow_cold   38.7             -0.07                           under 0.01 in size
slow_hot    36.1             -0.23                           under 0.01 in size
fast_cold   46.6             -90.8                           under 0.01 in size
fast_hot    68.4             -147.6                          +0.19
==========  ===============  ==============================  ==========================

At fast_cold f is twice G_n, G_n + f is -44 nS and the determinant turns negative. At
fast_hot it is nearly cancelled, and at every corner part of the gain came from that
cancellation.

The repair is MABD, a diode-connected PMOS (10u/1u) in MABN's drain, in MABP's n-well on
gate_p. Its source-gate voltage of about 0.7 V comes off MABN's drain-source voltage (2.2
to 1.4 V at fast_cold), and MABN's substrate current no longer shows at any corner. At
slow_cold MABN keeps 0.47 V across it against a saturation voltage (the model's vdss) of
0.085 V, and at slow_hot 0.58 V against 0.14 V (operating points at code 8 and
mid-supply, scratch runs on the schematic stages). A listing of every MOS of both stages at
the same points shows each above its vdss at both slow corners; the thinnest are MNL and
MNR, by 60 mV at slow_cold and 82 mV at slow_hot, the same as on the output stage before
the repair (scratch listing on both netlists). A PMOS was chosen because holes ionise far less than electrons, and its bulk
shares the well that MABP already has on gate_p.

The gate_conductance bench gives the net conductance of each gate node with the other
node free (the determinant over the other node's own admittance, from the currents of
two holding sources in two 1 Hz ac runs). Before and after, at code 8 (scratch runs of
the bench deck on the output stage of commit 20d6c4e and of e686958, stages as
schematics, extracted bias generator):

==========  =======================  =======================
corner      before: gate_p, gate_n   after: gate_p, gate_n
            (nS)                     (nS)
==========  =======================  =======================
tt          40.0, 51.7               49.1, 54.9
slow_cold   54.3, 42.2               67.0, 42.0
slow_hot    35.1, 51.3               39.0, 50.0
fast_cold   -16.9, -17.5             67.6, 59.0
fast_hot    35.8, 62.1               99.4, 154.9
==========  =======================  =======================

The open-loop gain now comes from the cascodes. Over the six common-mode points at code
8 (scratch copies of the open_loop deck, same netlists), the gain spanned 93.3 to
135.5 dB before the repair, the highest figures at fast_cold and fast_hot where the
determinant was nearly cancelled, and spans 92.4 to 105.9 dB after it. The phase at 1 Hz
is within 1 deg of 0 at every corner and point after the repair, against -178 deg at
mid-supply and -29 deg at 1.58 V at fast_cold before it (and, at code 3, 157 deg from 0
at the switch centre at fast_hot; section "Sign of the loop"). UGF and phase margin moved by
at most 0.6 deg and 0.24 MHz. Other rows after the repair, from signoff sim on the
schematic stages: input_noise 16.61 nV/rtHz at slow_hot, step_settling 0.52 us and
swing_high 18.7 mV (was 14.0) at slow_cold, open_loop_gain 97.7 dB and phase_margin
65.2 deg at fast_cold.

The project's own row inner_loop_conductance holds the smaller of the two conductances
above zero at every corner and both codes, and loop_phase_1hz holds the loop's phase at
1 Hz within 45 deg of 0 at every common-mode point.

Layout of the bias generator
----------------------------

.. image:: bias_generator_layout.png

layout/bias_generator.tcl places the kit's Magic device generators at fixed coordinates
and wires them by hand. ``make layout`` writes build/gds/bias_generator.gds and adds the
EXTBlock layer over each rppd (layout/add_extblock.py). The picture is drawn from that GDS
by layout/plot_layout.py.

Floorplan (392 um by 98.5 um, 38,626 um2):

- Bottom: the NMOS reference row, every 120u/7.5u unit as fingers of 30 um. From the left:
  a dummy, MK1, MK2, M2A, M2B, then M1 and the monitor interleaved finger by finger as
  MON M1 M1 MON MON M1 M1 MON, then M2C, M2D, MK3, MK4, MNB and a dummy. The M2 units and
  the sink copies sit symmetrically around the common-centroid core.
- Left, above the row: R_S. The fixed 55.1 um strip stands beside one row of 17 equal
  2 um strips (a dummy, the fifteen units of bits 3 to 0, a dummy). The four switches
  sit above their segments in the same order, and the trim and monitor pins leave on the
  left edge.
- Middle: the NMOS cascodes, the start-up devices MS1 and MS2, and MNW.
- Top, in one n-well: the PMOS mirror row with a dummy at each end, MP1 and MP2
  interdigitated finger by finger as A B A B B A B A at its centre, the copies as whole
  units on both sides, and the cascode row under it with each cascode below its mirror
  device. MS3 runs along the top. The current lines leave on the right edge.
- Wiring: every source and drain strip is the generator's Metal2; Metal3 tracks run
  across the rows and drop a via on each strip of their own net; each gate bar goes up on
  a Metal2 stub to its net's track above the row; Metal4 columns join the tracks of one
  net between rows. The script stops when two tracks or two columns of different nets
  would touch.
- Ties: a substrate tie row under and over every NMOS row and an n-well tie row under and
  over every PMOS row, each lifted to a Metal3 line on vss or vdd. Our rule script
  (``make rules``) gives a largest distance of 16.93 um from N+ to a substrate tie
  (LU.b, 20 um) and no wide line on Metal3 to TopMetal2.

``signoff run signoff/kerbuf_bias.toml`` gives zero DRC errors, an LVS match, and
bias_reference_supply met at every corner on the extracted netlist. ``signoff extract
signoff/kerbuf_bias.toml bias_generator`` on the same drawing gives 212 devices and
2.52 pF of wiring capacitance. The extracted cell holds one device per finger, and each draws
its own mismatch.

The placement procedures (a device at a centre, a tie row, a via, a track, a column) were
moved out of this script into layout/place.tcl, which the three layout scripts source, and
the n-well tie now takes its well's net. An XOR of build/gds/bias_generator.gds built
before and after the move (klayout.db, every layer of the flattened cell) differs on none of
its 21 layers, so the drawing is unchanged.

Merged fingers in the amplifier benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts one device per finger: 212 devices in the bias generator, 270 in the input
stage and 287 in the output stage. With the bias generator and the input stage per finger,
step took 2 min 46 s and startup_fast 2 min 55 s at slow_cold (one signoff sim each, both
codes), against the architecture's 3 CPU minutes for a bench. ``make merged`` therefore
takes each drawn block's extraction from ``signoff extract`` and merges the fingers that
share model, gate, bulk, channel nets and length into one device with the summed width,
the finger count and the summed junction areas (kerbuf/merge_fingers.py), and
signoff/kerbuf.toml simulates those netlists (``extracted``). The wiring capacitances are
kept as extracted. The bias generator goes from 194 MOS fingers to 39 devices, the input
stage from 265 to 20, the output stage from 257 to 24. With the input stage merged, step
and startup_fast at slow_cold took 1 min 46 s and 1 min 28 s, and gave 0.5289 us against
0.5288 us per finger, and 3.8028 us both; with the bias generator merged too, step took
34 s and gave 0.5289 us again. Mismatch differs in one respect: a merged device
draws one mismatch sample for its whole area instead of one for each finger, which has
the same spread.

Once both stages were drawn we ran noise, open_loop and model at tt on the per-finger
extractions of ``signoff extract`` as well (a scratch copy of kerbuf.toml whose stages
point at build/extracted, the bias generator merged). Each bench found its stage devices
by their connections and gave its figures: input noise 13.67 nV/rtHz against 13.75 on the
merged netlists and the input pairs' group 8.61 against 8.70 (noise); 97.41 dB, 9.64 MHz,
73.8 deg and 0.84 deg at 1 Hz against 97.41 dB, 9.63 MHz, 73.9 deg and 0.84 deg
(open_loop); 13.59 against 13.60 nV/rtHz between model and transistors, 0.0014 dB
(model). The small differences come from
the kit's finger-count terms (gate resistance and fringe capacitance follow each
instance's ng).

The offset bench (30 mismatch samples at tt, seeds as in CI) gave 0.88 mV on the merged
extractions in the CI run on abb387c, 0.71 mV on the per-finger extractions and 0.59 mV
with the stages as schematics (two signoff sim runs on commit 533ab92, the circuits
unchanged since abb387c). The circuit is the same in all three; each sample's draws go
to the devices in netlist order, so each netlist gives another set of 30 parts. For 30
samples the estimate of a sigma lies within -26% and +26% of the true value with 95%
confidence, which covers all three around 0.72 mV; the model gives 0.63 mV.

Schematics
----------

The three leaf cells are wired xschem drawings: vdd at the top and vss at the bottom,
the signal from left to right, each mirror, pair and cascode drawn as such, with labels
for the ports, the long bias lines and one name tag on each inner net that the benches
probe. ``make compare`` on commit e3ec776 compares their netlists with those built from
the earlier drawings of commit 7bd0cd0, by netgen with the kit's setup and by every
device's size parameters. It gives "same circuit and sizes" for bias_generator,
input_stage and output_stage; the netlists that xschem writes are also identical line
for line apart from the path comment.

Model of noise, offset and trim error
-------------------------------------

kerbuf/model.py holds the equations and kerbuf/model_bench.py (the ``model`` bench) feeds
them from block runs at the corner being judged. The bench runs, in this order:

- the bias generator alone, with kit diodes on its lines: the line currents at the
  corner's supply and temperature (code 8), the tester's two monitor points at every code,
  a third monitor point at code 8 for the gm curvature, and M1's gm at every code, supply
  and temperature,
- the input stage alone, fed with those line currents, its folding nodes held by voltage
  sources at the voltages that the output stage run sets: its transconductance into the
  sum of the four folding node currents at 100 kHz, the noise current of each device group
  into that sum (.noise), and the gm, current and source resistor of each device whose
  current reaches a folding node,
- the output stage alone, fed with its line currents and with a stand-in for the input
  stage that pushes the measured currents and transconductances into the folding nodes (a
  loop closed at dc only, through an inductor): the noise of its own groups, referred to
  the stand-in's input,
- the whole amplifier at mid-supply and code 8, in unity gain from 1 kOhm into the rated
  load, with .noise from 10 Hz to 1 MHz.

The input and output stage runs are each made twice, the second time with the folding
node voltages and currents of the first.

Noise at 100 kHz
~~~~~~~~~~~~~~~~

The summing circuit adds each folding node current to the output with a weight of one,
so each group's noise current density i_g is referred to the input by the input stage's
transconductance G_m (both pairs):

.. math::

   v_n^2 = 4 k T R_{source} + \sum_g \left( \frac{i_g}{G_m} \right)^2

with R_source the 1 kOhm source. The groups are the input pairs, the refill mirror, the input
tails, switch and steering mirror, the summing sources with the top mirror and their
degeneration resistors, the cascodes with the class-AB control and output pair, and the
load. The bias generator's noise is left out, because the block runs feed the stages from
ideal currents; its group gives 0.18 nV/rtHz at tt in the amplifier's own .noise, about
0.02% of the total power.

The agreement is close by construction: the block runs hold the same devices at nearly
the same bias, and the model adds their noise as uncorrelated with unit weights. The row
model_noise therefore checks those two assumptions, and that no group outside the model
matters at 100 kHz.

Offset before trim
~~~~~~~~~~~~~~~~~~

Each device k whose current reaches a folding node (both pairs, the refill copies MPFP
and MPFN, the summing sources MNL and MNR and the top mirror MPL and MPR) adds a current
error with

.. math::

   \sigma_{I,k}^2 = \frac{(g_{m,k}\,\sigma_{V_T,k})^2 + (I_k\,\sigma_{\beta,k})^2}{(1 + g_{m,k} R_k)^2},
   \qquad \sigma_{V_{OS}}^2 = \frac{\sum_k \sigma_{I,k}^2}{G_m^2}

where R_k is the source resistor (zero for the pairs), measured as its voltage over the
device current. The Pelgrom terms are those of the kit's mismatch parameters, read from
its mismatch file at run time: sigma of V_T is 7 mV um (NMOS) and 4.5 mV um (PMOS) over
the root of W L, sigma of beta is 0.5% um and 0.4% um over the same root, and W and L each
have 3 nm. The rppd mismatch of the source resistors is not modelled, and neither are the
cascodes and the class-AB control.

Trim error
~~~~~~~~~~

The trim model draws 20,000 samples with a fixed seed (7). Each sample scales the
corner's monitor and M1 curves by a factor spread evenly, in log, over one trim step
around the corner's own, picks the code nearest 100 uS on the scaled monitor curve as the
trim procedure does, and multiplies M1's gm at that code by a normal monitor-to-M1 error.
Its sigma comes from the Pelgrom terms of M1 and the monitor (each with its fingers
summed), with the threshold term turned into a gm error by the gm curvature
(dgm/dVgs)/gm from three monitor points 10 mV apart. The spread of each sample is M1's gm
at the chosen code over the nine points of 3.0, 3.3 and 3.6 V and -40, 27 and 105 C,
relative to 27 C and 3.3 V. trim_yield_pct is the share of samples within 3% of the
target at 27 C and 3.3 V, and trim_spread_yield_pct the share within 8% at every supply
and temperature point.

Model figures at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the model bench in the ``signoff run`` inside .ci/run on a clean clone of commit
abb387c, with the three blocks extracted and their fingers merged. The noise
figures are at mid-supply and code 8, the transistor column from the whole amplifier's
.noise in the same bench. The trim columns are at 27 C and 3.3 V with the corner's
process, so the two slow corners and the two fast corners share them.

=========  =====  =========  ===========  ======  ==========  =========  ====  =====
corner     G_m    noise,     noise,       error   offset      monitor    trim  trim
           (uS)   model      transistors  (dB)    sigma,      to M1      step  yield
                  (nV/rtHz)  (nV/rtHz)            model (mV)  sigma (%)  (%)   (%)
=========  =====  =========  ===========  ======  ==========  =========  ====  =====
tt         408.0  13.68      13.68        0.0013  0.63        0.33       2.30  100
slow_cold  384.7  11.86      11.86        0.0008  0.57        0.34       2.52  100
slow_hot   407.1  14.63      14.63        0.0003  0.53        0.34       2.52  100
fast_cold  441.9  11.82      11.82        0.0006  0.65        0.32       2.16  100
fast_hot   430.6  15.31      15.31        0.0001  0.70        0.32       2.16  100
=========  =====  =========  ===========  ======  ==========  =========  ====  =====

- The worst of the 20,000 trimmed samples is 2.37% from the target (ss process), so
  every sample is within 3% and within 8% over supply and temperature.
- The model's offset sigma at tt (0.63 mV) is below the offset bench's 0.88 mV over 30
  mismatch samples of the whole amplifier (see "Merged fingers in the amplifier
  benches" for the spread of that estimate). The model leaves out the rppd mismatch of the
  source resistors, the cascodes and the class-AB control.

Planted fault on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault summing_mirror_without_degeneration (tests/faults) leaves out RTL and RTR, so
the sources of the top summing mirror MPL and MPR sit on vdd. Its currents stay the same
(42.54 uA in MPL with and without the fault), while its gm is no longer divided by
1 + gm R. Runs: ``signoff sim signoff/kerbuf.toml model noise --corner tt,slow_hot`` on
commit fd24084 and on a copy of it with the patch applied, with the extracted bias
generator and the stages as schematics.

===============================  =============  ==========
figure                           without fault  with fault
===============================  =============  ==========
vn_100k_nv_model, tt             13.67          15.78
model_summing_sources_nv, tt     9.45           12.31
vos_sigma_mv_model, tt           0.62           0.93
noise_error_db, tt               0.0015         0.0000
vn_100k_nv (noise bench), tt     13.75          16.02
vn_100k_nv (noise bench),        16.61          19.45
slow_hot
===============================  =============  ==========

The model's noise at tt rises by 2.11 nV/rtHz (1.25 dB) and its offset sigma by 0.31 mV.
The input_noise row fails at slow_hot (19.45 against 18), which is how the fault is
caught. The two noise bench figures without the fault are those of the CI run on commit
c01e192.

Failures met while building
---------------------------

Start-up device left on at fast_cold
    Codes 0 to 7 gave the same gm1 (108.4 uS) at fast_cold, and Iref moved 8.6% from 3.0
    to 3.6 V at slow_cold. Cause: MS2 (4u/1u) could not hold the start-up node low against
    MS3 (0.5u/60u, 1.2 uA at fast_cold), so MS1 kept driving current into vbn. Fix: MS2
    20u/1u and MS3 0.5u/150u; MS3 now carries 0.48 uA at fast_cold and the supply change
    is 0.05% at slow_cold. Bias_generator block bench, first cut and fix.

Trim units too long, then span and step at the edge of their window
    Units of 2u x 1.6u came out at 243 Ohm (head resistance included), giving a span of
    1.91 and a largest step of 6.0%. Cause: the unit was sized from the sheet resistance
    alone. Fix: the unit length was set from the simulated span. 1.25 um gave a span of
    1.381, 1.40 um a step of 2.81%, and 1.35 um gives 1.405 and 2.70%. Bias_generator
    block bench, tt.

Trim switches too small
    With four 100u/0.45u switches the total on-resistance was 54 Ohm, 1.5% of R_S at tt.
    Fix: 300u/0.45u, 0.21% at slow_cold.

Operating point of the whole amplifier failed at fast_cold
    Gmin and source stepping both failed, ngspice fell back to a transient operating point,
    and that left the bias loop at zero current. The start-up benches refused the run
    ("final current 6.503 uA against -0.000 uA at the operating point: the bias did not
    start"). Fix: ``.options rshunt=1e12`` (1 TOhm from every node to ground) in every
    amplifier bench and in the trim bench. With it the operating point converges at every
    corner. signoff sim startup_fast at fast_cold, before and after.

Figures lost between analyses
    open_loop, swing and the start-up benches printed nothing at first. Cause: every
    analysis opens a new plot, and vectors made with ``let`` in the old plot are gone.
    Fix: carry values in shell variables (``set``), or print each figure before the next
    analysis.

Noise bench read nothing
    ``meas`` does not read a noise plot, the integrated-noise plot is current after a
    noise run, and a ``save`` of one device current before the switch-edge sweep left the
    noise run without its vectors. Fix: ``setplot previous``, the 100 kHz point read by
    index with a check of its frequency, and ``save all`` before the noise runs.

Trim bench sign
    The monitor's drain current was read with the wrong sign and every gm came out
    negative; the bench stopped on its own check ("the monitor is not conducting"). Fix:
    the current through the forcing source is the drain current as it stands.

Follow bench stopped at fast_cold
    With a 50 ns largest step the transient stopped on a too-small time step at 18.8 us,
    where the input crosses the current switch's lower edge. With a 10 ns largest step the
    same run passes (1.52 mV). The follow row is judged at tt only; the bench now uses
    10 ns. signoff sim follow at fast_cold.

PMOS cascode of the M2 branch in triode at the hot corners
    Found by listing vds against the saturation voltage vdss of every MOS (ngspice
    ``show``) at the operating point of the noise bench's decks, slow_cold and slow_hot,
    codes 8 and 12, and at tt, fast_cold and fast_hot, code 8. MPC2 had vds = 0.067 V
    against vdss = 0.178 V at slow_hot, and 0.026 V against 0.264 V at fast_hot. Cause:
    the vbpc diode MPB (4u/8u, W/L 1/20 of MP) set vbpc so low that MP2 took most of the
    room, and MPC2, whose drain is MP2's gate, was left with Vsg(MP2) - Vsd(MP2). Fix:
    MPB 8u/4u (W/L 1/5 of MP). In the bias generator's own operating point with the lines
    at 1.0 V (sinks) and 1.7 V (sources), at slow_cold, slow_hot, fast_cold and fast_hot,
    every saturated device now has vds above vdss: MP units by 0.10 V or more, MPC2 by
    0.21 V or more. The gm figures and the trim span and step above did not move at the
    precision given. The same listing on the whole amplifier after the fix, at slow_cold
    and slow_hot, codes 8 and 12, shows the bias generator clean. For the output stage,
    see the open findings below.

Failed measures inside a loop could have been skipped
    Found by reading the noise and open_loop decks, not in a run. A meas or a noise run
    that failed at one common-mode point would have left that point out of the worst, or
    let it read the previous point's plot. Fix: each measure starts from a sentinel
    value, each point's plots are destroyed before the next, and a failed point or edge
    prints no figure.

Slow start-up bench stopped at fast_cold
    With a 100 ns largest step, the 1 ms ramp run at code 8 stopped on a too-small time
    step at 331 us (vdd about 1.2 V). The same deck ran through with 50 ns and with
    200 ns. The bench now uses 50 ns. signoff sim startup_slow at fast_cold.

Slow but live start-ups were refused as dead
    The final current was first averaged from 20 to 70 us after the ramp, so a start-up
    that takes longer than 20 us was refused as "did not start" instead of giving its
    t99. Fix: the runs go on to 200 us after the ramp and the last 50 us give the final
    current; the test case startup_slow_start covers it.

Input stage (from its block bench while it was designed)
    The first Vref stack set the switch edges too high and was fixed with wider diodes.
    The total gm was first unequal at the two ends of the common-mode range and was fixed
    by resizing the pairs with a mirror ratio of 1. The mirror's Vdsat was too large and
    was fixed with 60u units. The operating point failed at slow_cold and was fixed with
    rshunt. The total gm of both pairs spans 395 to 480 uS over the common mode at tt, a
    spread of 21.5% against the architecture's aim of 10%. That aim is not a locked row
    and stays as it is here.

Output stage, first cut
    No failure record was kept while it was first designed. Its block bench at tt, with
    an ideal stand-in for the input stage that is used only in that bench, gave an output
    quiescent current of 450 uA, an output gm of 8.89 mS, 101 dB of gain, 7.1 MHz and
    75 deg. The repair of RV1 and RV2 is described in its own section below.

Mirror-side floating source collapsed at low common mode
    The floating current fell to 2 Iref with the PMOS pair alone, and MFP, biased from
    isnk_ab with the mirror's Vsg on its source, passed all of it in triode. Fix: a
    constant floating current (the refill) and MFN alone in the mirror branch.

MPCL in triode at the hot corners
    The top cascode bias is Iref times RCP, which grows 1.6 times from 27 C to 105 C,
    while the wide MPL's Vsg falls. Fix: a narrower MPL and a smaller RCP.

Slew-limited step at the top of the common-mode range
    With the refill at the old 5.5 Iref of bottom current, the floating current (2 Iref)
    was all that could pull gate_p down for a rising step, and step_settling came out at
    0.81 us at slow_cold and fast_cold (scratch runs on edited netlists). Fix: 6.5 Iref in
    the bottom sources, 0.60 us.

Switch edges of the input stage block bench
    With the refill, the current through the bottom folding-node sources is no longer the
    PMOS pair current. The bench now reads the pair current from MPP and MPN.

Metal2 spacing errors in joined gates
    On a test cell, the generator's ``conn_gates 1`` put its gate bar 0.15 um from the
    Metal2 of the source and drain strips (M2.b in the kit's deck). Fix: the gates are
    left apart and each gate bar goes up on its own Metal2 stub.

Metal2 area of MS3
    MS3 is 0.5 um wide, so its source and drain strips have 0.088 um2 of Metal2 against
    0.144 um2 (M2.d, on the same test cell). Fix: a Metal2 patch on the outer side of each
    strip.

Ports shorted to the substrate net
    The first extraction shorted vdd, vss, vbn and isrc_in together. Cause: a gate stub
    went up to every track of its net above it, so the gates of the middle row reached
    tracks in the PMOS band. Found by tracing Metal1 to Metal4 connectivity with the
    klayout module, one Metal2 shape that touched two Metal3 nets at a time. Fix: each gate
    goes up once, to the first track of its net above its bar, at most 12 um away.

EXTBlock space
    The kit's deck reported 16 EXTB.b errors: the EXTBlock of neighbouring strips, each
    grown 0.18 um, left 0.12 um against 0.31 um. Fix: the EXTBlock step closes gaps below
    0.32 um, so the strips of one array share one EXTBlock.

Trim strip reached vss only through the substrate
    LVS refused strip 15, whose vss end went to the guard ring through the dummy strip's
    Metal1 strap. Fix: a Metal3 vss track on the joint of strips 15 and 16, joined to a vss
    column.

Missed Metal1 spacing in the kit's deck
    Two 0.35 um Metal1 lines 0.20 um apart over a 2 um run give no M1.e error in the
    kit's deck (its run_drc.py with KLayout 0.30.12, on a two-line test cell), and the same
    cell with one line 0.2 um wide gives one. Our rule script flags both. M1.f, Mn.e, Mn.f and TM2.bR use the same construction and were not tried. The
    bias generator has no such spacing, and ``make rules`` measures the rule on it.

Model bench lost the summing mirror's source nets under the planted fault
    The first model bench read the voltages of top_degen_left and top_degen_right by
    name. With RTL and RTR left out those nets no longer exist, so the bench stopped and
    the fault's move of the model could not be shown. Fix: each device's source net is
    taken from the netlist, and a source on its rail counts as no resistor (case D2 of the
    design review).

netgen passed a changed finger count
    With the kit's setup, netgen matched the output stage netlist against a copy with
    MOP at 20 fingers in place of 40, and its last line reads "Circuits match uniquely"
    even when a width differs. Fix: ``make compare`` reads the whole report and also
    compares every device's size parameters (case D1).

Noise bench stopped under the summing-mirror fault
    Once the noise groups were found by their connections, the planted fault that leaves
    RTL and RTR out of the schematic made the noise bench stop ("the schematic of
    output_stage has no xrtl"), and signoff counts a crash as no catch. Cause: every
    member of a named group was looked for in the schematic. Fix: a member that the
    schematic leaves out is not looked for, while one that it holds must still be found
    whole (tests/test_stages.py); the fault is caught again (case E1 of the design review).

Input stage noise deck read the wrong plot
    The first cut of benches/input_stage_noise.sp gave no figure: after a one-point .noise
    without a summary there is only the spectrum plot, and ``setplot previous`` moved away
    from it. Fix: the vector is read from the current plot. Its figure at tt (10.07 nV/rtHz
    at its worst common-mode point) is close to the root sum of squares of the model's
    pairs, refill and source terms at mid-supply (8.64, 2.54 and 4.07, giving 9.88).

Output stage: inverted open-loop gain at low frequency at fast_cold
    The open-loop phase at mid-supply started at -180 deg at fast_cold and reached -90 deg
    near 300 Hz (datasheet curve, open_loop bench at both codes): a right-half-plane pole
    near 30 Hz. Cause: the substrate current of MABN, whose drain-source voltage is
    2.2 V at 3.6 V, acts as a negative conductance at gate_n that outweighs the cascode's
    (section "Inner loop of the output stage"). Fix: the PMOS diode MABD in MABN's drain.

Output and input stage repair (RV1, RV2)
----------------------------------------

The floating current of both class-AB branches was the bottom summing current less the
PMOS pair's half current, so it moved from 2 Iref with the PMOS pair alone to 5.5 Iref
with the NMOS pair alone. Before the repair, the whole amplifier at tt gave an output
quiescent current of 317 uA at vdd/2 and 213 to 553 uA from 0.3 to 3.0 V with the rated
load. MFP was in triode and MFN off at 0.3 V at every corner, MPCL in triode at 0.3 V at
the hot corners, and the phase margin followed the output gm (57.2 deg at the upper switch
edge at fast_cold).

The design now:

- The input stage gives back to each bottom folding node the half of the PMOS tail that
  the switch takes. MNF (two units of the steering mirror) copies half the switch current
  into a PMOS mirror (MPF, MPFP, MPFN) with 25 kOhm rppd in every source. Each bottom
  folding node then carries 3.5 Iref at every common mode (49.6 to 51.7 uA for both nodes
  over 0.3 to 3.0 V, input stage block bench at tt). The refill is common to both nodes,
  so only the noise and the mismatch of MPFP and MPFN with their resistors reach the
  output.
- The bottom summing sources carry 6.5 Iref (MNL and MNR are 13 units of MBS), so the
  floating current is 3 Iref at every common mode.
- MABP, MABN and their replicas D2P and D2N run in weak inversion, so that the idle output
  device keeps most of its current when the other one drives the load.
- The mirror-side floating source is MFN alone, twice MABN, because MFP could not conduct
  once the mirror input was narrowed.
- MPL and MPR are 80u/1u with 2.3 kOhm degeneration, RCP is 47 kOhm, MNCL and MNCR are
  100u/0.5u, RCN is 55 kOhm, and MOP is 320u/0.4u with D1P 5u/0.4u.
- The Miller capacitors are 3.2 pF with 2.9 kOhm nulling resistors, which place the
  left half-plane zero near 18 MHz.

Each aim was met at its first recorded attempt. The runs are on the schematic bias
generator, before the layout was merged.

- RV1 (saturation and output current). A scratch listing of vds against vdss of every MOS
  in the whole amplifier in unity gain (1 kOhm source, rated load), at the five corners,
  codes 8 and 12 or 3, and the five common-mode points of the noise bench, shows no
  output-stage device below vdss. The thinnest margins are MOP 10.9 mV at vdd - 0.3 V at
  fast_hot, code 8, MNCR 20.7 mV at the same point and MPCR 36.7 mV at 0.3 V. The output
  quiescent current at tt (the smaller of the MOP and MON currents) is 441 uA at vdd/2
  and 326 to 443 uA from 0.3 to 3.0 V with the rated load (-25.9% and +0.5%).
- RV2 (phase margin and UGF). signoff sim open_loop gives at least 67.9 deg (fast_cold,
  code 3) and at least 7.72 MHz (slow_hot, code 8) at every corner and both codes.
  With the RV1 change alone it gave 64.4 deg and 6.03 MHz. Since the bench also runs at
  the switch centre (C1 of the design review), the CI run of c01e192 gives 65.3 deg at
  fast_cold, code 3, still above the aim of 60 deg.

The sizes were found with scratch sweeps on edited copies of the netlists, run with the
project's bench decks but not through signoff. They showed that more summing current and
weak-inversion class-AB devices alone do not hold the output current within 30%: without
the refill, with the bottom sources at 7 Iref, the current at tt rose from 383 to 504 uA
(+31.5%, load returned to the input) and MPL and MPR fell below vdss at the upper
common-mode points. An earlier sweep of that case had read the refill from the netlists
by mistake and was discarded.

Benches at the trimmed code
---------------------------

Every amplifier bench runs at code 8 and at the code that the trim procedure picks from a
simulated tester measurement of the same process and mismatch sample, and the worse
figure counts (kerbuf.coded_bench). The trim procedure picks code 8 at tt, 12 at ss and
3 at ff. For example, from the open_loop bench of the ``signoff run`` in .ci/run on a
clean clone of commit c01e192 (extracted bias generator, schematic stages): at slow_hot
94.57 dB, 7.84 MHz and 80.3 deg at code 8, and 95.01 dB, 8.70 MHz and 80.9 deg at
code 12; at fast_cold 99.43 dB, 11.20 MHz and 65.4 deg at code 8, and 97.74 dB, 9.80 MHz
and 65.3 deg at code 3.

Step settling against the input
-------------------------------

kerbuf/settle.py used to time each step to the output's own final value, the mean of the
segment's last 20%, so an output stuck at mid-supply or one that settled 50 mV from its
input read as settled (a dead output gave 0 us). Each step is now timed to a +-10 mV band
around the source's level in its segment, and the bench gives no figure unless the
output's final value lies within 10 mV of that level and the source holds flat after its
10 ns edge, which also rejects a record with the source and out columns swapped. At tt
the step bench gave 0.3927 us by both rules, since the output ends within microvolts of
its input (signoff sim at tt on the extracted blocks before the current limit).

Crossings
---------

The block benches at the crossings run on the extracted leaves with their fingers merged
(build/merged), as the amplifier benches do. Each deck in benches/blocks holds only its
circuit and its measurements. signoff gives it the corner's models, temperature,
``.param vdd`` and the cells, and ``kerbuf.crossings block`` puts signoff's header and
cells first. A deck names stage devices by their schematic names in tokens such as
``{ids:xm1}`` and ``{vdss:xmpt1}``. kerbuf/stages.py finds them by their connections,
checks them against the schematic's width and length and sums their fingers. The input
and output stage benches take their bias current from the bias generator's M1 at the same
corner. A run fails if the deck keeps its own corner lines, or if a figure it prints is
missing or not a number. No block bench stays on a schematic: every inner net that the
decks read keeps its name in the merged extraction. At slow_cold_typical, before the
current limit, the extracted bias generator and input stage gave the schematic's figures
apart from the bias generator's start-up (t99 after a 1 us ramp 3.29 us against
3.04 us), and the output stage a gain of 100.18 dB against 100.45 dB and a phase margin
of 84.9 deg against 84.2 deg (one signoff sim of each bench at that corner, with and
without ``--schematic``). A block bench runs alone by ``signoff sim
crossings/kerbuf_crossings.toml BENCH --corner C``, with ``--schematic`` for the schematic.

``make crossings JOBS=3`` on the circuit of commit 620f05c (about 11 min, while other runs
shared the machine; its table is build/crossings/results.md) ran each block bench and the
amplifier's open_loop, gate_conductance, supply_sweep, startup_fast, step and short once
at six crossing corners, one bench at one corner a run, with no mismatch samples, all on
the three extracted blocks with their fingers merged. Every run gave its figures, and no row
is missed. The worse of code 8 and the trimmed code:

==================  =====================  =====  =====  =====  =====  =====  ======  =====  =====  ===========  ========
crossing            process, passives,     gain   UGF    PM     phase  gate   Iref    t99,   step   short,       recovery
                    supply, temperature    dB     MHz    deg    1 Hz   nS     change  1 us   us     largest and  us
                                                                deg                   us            smallest mA
==================  =====================  =====  =====  =====  =====  =====  ======  =====  =====  ===========  ========
slow_cold_typical   ss, typical, 3.0, -40  99.8   9.77   76.7   1.28   28.0   0.032%  3.61   0.42   7.54, 6.38   0.74
fast_hot_3v0        ff, typical, 3.0, 105  92.4   9.30   75.8   0.47   76.4   0.117%  3.19   0.32   7.87, 7.32   0.58
slow_bcs_cold       ss, bcs, 3.0, -40      98.1   10.48  70.6   1.01   33.3   0.028%  3.59   0.38   8.59, 6.80   0.67
slow_bcs_hot        ss, bcs, 3.0, 105      92.5   9.76   70.6   0.68   39.9   0.049%  3.41   0.28   9.63, 8.20   0.44
fast_wcs_cold       ff, wcs, 3.6, -40      100.3  7.92   79.8   1.40   21.3   0.072%  3.59   0.64   8.31, 5.62   1.52
fast_wcs_hot        ff, wcs, 3.6, 105      91.9   7.89   80.1   0.57   58.3   0.137%  3.46   0.43   8.79, 6.69   0.98
==================  =====================  =====  =====  =====  =====  =====  ======  =====  =====  ===========  ========

The phase at 1 Hz is the worst over the six common-mode points of open_loop, and "gate"
is the smaller net conductance of the two gate nodes (row inner_loop_conductance). The
short's overshoot is 0.23% at most (slow_bcs_cold). The crossings keep the limit between
5.62 and 9.63 mA, inside the five corners' 5.68 to 12.08 mA, because the sink limit's
largest term, MON's current at 3.6 V, needs the ff process at 3.6 V and bcs passives
together, and no crossing has both.

The trim picks code 9 at slow_cold_typical, 8 at fast_hot_3v0, 4 with ss and bcs
passives and 11 with ff and wcs passives. Two aims of the architecture, which are not
rows of the specification, are just passed at the crossings (bias generator block
bench): the largest trim step is 2.835% with ss and bcs passives at -40 C (aim 2.8%,
residual 1.42%), and the four switches' on-resistance is 0.401% of R_S with ss and bcs
passives at 105 C (aim 0.4%). Both stay as they are. The input stage's gm spread is
18.5% to 29.2% over the six crossings (input stage block bench). These three figures are
the same as on the schematics in the earlier run on commit d86d0a1. That run and the one
on commit ae0f80a, before the inner loop was repaired, are in the history of this file.

Stage devices found by their connections (M1)
---------------------------------------------

Magic renumbers every device and extracts one per finger, so no bench may find a stage
device by its schematic name. kerbuf/stages.py takes the stage's schematic netlist from
build/netlist as the reference: devices of identical model, channel nets, gate and bulk
form one class (XMPT1 to XMPT7 are one), and in the simulated netlist every device of the
class is found, its widths summed, and the total and the length checked against the
schematic's. An rppd resistor is found by its two ends, w and l; only the resistors of the
named noise groups must be found whole, since a drawn strip may be cut into segments. The
same look-up works when the macro is extracted flat, with the stage's inner nets named
xinput_steer and its ports on the top-level nets of cells/kerbuf.spice.

- The coded bench finds the switch XMSW and writes the save line and the summed current of
  its fingers into noise.sp and open_loop.sp in place of {switch_vectors} and
  {switch_current}.
- The noise groups of the noise bench and of the model bench follow from the devices
  found. Every other device of a stage falls to that stage's remaining group.
- The model bench sums gm and current over the fingers of each offset device and reads
  its source voltage at the schematic's source net. Its stage runs place each stage
  alone, so it needs the stages as subcircuits of their own.

We proved it before any stage is drawn on two copies of the stage netlists, written by
tests/cases/make_stage_cases.py: one renumbered (devices renamed X0, X1, ... and shuffled),
and one split into fingers of w/ng, every second finger with drain and source swapped
and each with its share of the junction areas. The three benches were run by their
command lines at tt with the header and cells of a ``signoff sim`` run (extracted bias
generator), the stage subcircuits replaced. Trim code 8 in every run.

==============================  ==========  ===========  ==========
figure                          schematic   renumbered   fingers
==============================  ==========  ===========  ==========
vn_100k_nv (noise)              13.7485     13.7485      13.6652
noise_input_pairs_nv            8.7012      8.7012       8.6112
noise_summing_sources_nv        9.4967      9.4967       9.4585
gain_db (open_loop)             97.608      97.608       97.6072
ugf_mhz                         9.56161     9.56161      9.53263
pm_deg                          73.7189     73.7189      72.5006
phase_1hz_deg                   0.830742    0.830742     0.831315
vn_100k_nv_model (model)        13.6727     13.6727      13.5904
vn_100k_nv_transistors          13.6751     13.6751      13.5928
noise_error_db                  0.0015      0.0015       0.0015
vos_sigma_mv_model              0.6247      0.6247       0.6247
gm_input_us                     407.9770    407.9770     407.9780
==============================  ==========  ===========  ==========

The renumbered copy gives every figure of the three benches unchanged. The finger copy
is not quite the same circuit, because the kit's gate resistance (rgo, rshg) and bulk
and well resistances (rbulko and rwello, 0.002 ng/w) are set per instance, and the NMOS
fringe capacitance cfrw is divided by ng. Its channel, flicker and induced gate noise of
the input pairs are equal to five digits (6.6889, 3.9732 and 3.6766 nV/rtHz at out),
while the gate resistance noise falls from 1.08 to 0.27 nV/rtHz and the bulk and well
noise from 0.49 to 0.11 nV/rtHz each. A plain deck with no look-up shows the same shift
of the loop at mid-supply (9.5616 to 9.5326 MHz). A Magic extraction writes one-finger
devices too, so the drawn stages show these differences in their own right (section
"Merged fingers in the amplifier benches" for the runs on the real extractions).

Sign of the loop (M2)
---------------------

open_loop writes the loop gain of each common-mode point, and a post step
(kerbuf/loop_gain.py) reads it against its phase at 1 Hz. It prints phase_1hz_deg, the
largest distance of that phase from 0 deg (0 for a loop of the right sign, about 180 for
an inverted one). Past 45 deg it gives no gain, UGF or phase margin and fails. Otherwise
the phase is unwrapped from its 1 Hz value, PM = 180 + phase at the UGF, and the UGF is
interpolated between points as ngspice's meas does, so the figures of a normal loop are
those of the old deck. Row loop_phase_1hz holds the figure to 45 deg at every corner.

Before the inner loop was repaired, the loop at mid-supply was inverted at fast_cold at
both codes, and at fast_hot the loop at the switch centre was inverted at code 3, so the
row failed at both corners. Figures of the ``signoff run`` of signoff/kerbuf.toml on
commit b11c7c2 (extracted bias generator, stages as schematics, before the repair):

=========  ====  ===============  =======================  =========  =========  ========
corner     code  common mode (V)  1 Hz phase from 0 (deg)  gain (dB)  UGF (MHz)  PM (deg)
=========  ====  ===============  =======================  =========  =========  ========
fast_cold  3     0.300            0.39                     97.74      12.27      86.2
fast_cold  3     1.379            0.82                     104.70     12.32      72.7
fast_cold  3     1.470            1.22                     108.70     12.81      65.3
fast_cold  3     1.800            176.56                   none       none       none
fast_cold  3     1.559            2.31                     112.86     10.87      68.3
fast_cold  3     3.300            0.48                     99.07      12.00      84.0
fast_cold  8     0.300            0.42                     99.43      14.28      86.9
fast_cold  8     1.396            1.35                     110.11     14.30      72.6
fast_cold  8     1.491            2.67                     116.52     14.92      65.4
fast_cold  8     1.800            177.82                   none       none       none
fast_cold  8     1.583            29.31                    135.54     12.53      69.0
fast_cold  8     3.300            0.48                     99.90      13.57      83.7
fast_hot   3     0.300            0.25                     92.67      10.22      83.3
fast_hot   3     1.140            4.15                     117.66     10.75      74.1
fast_hot   3     1.288            156.99                   none       none       none
fast_hot   3     1.800            1.45                     107.91     9.61       75.2
fast_hot   3     1.433            9.48                     124.56     10.14      70.5
fast_hot   3     3.300            0.19                     90.15      10.42      83.4
fast_hot   8     0.300            0.24                     93.28      11.66      83.7
fast_hot   8     1.164            4.73                     119.84     12.35      74.2
fast_hot   8     1.317            4.71                     120.59     13.27      68.1
fast_hot   8     1.800            0.79                     103.62     10.95      76.0
fast_hot   8     1.467            1.53                     109.87     11.68      71.4
fast_hot   8     3.300            0.18                     90.52      11.64      83.4
=========  ====  ===============  =======================  =========  =========  ========

At fast_hot and code 3 the old measurement had printed 133.0 dB, 11.46 MHz and 67.7 deg at
the switch centre and passed.

The points are 0.3 V, the switch's 10% edge, its centre, mid-supply, its 90% edge and
vdd - 0.3 V, in the bench's order. Note the 135.5 dB and 29.3 deg at the upper switch
edge at fast_cold at code 8, next to the inverted point, and the 117.7 and 124.6 dB either
side of the inverted point at fast_hot: the inner loop's gain was close to one there too. A loop of the right sign with a UGF near 10 MHz and more than about 140 dB at 1 Hz (a
dominant pole below 1 Hz) would also read more than 45 deg. After the repair the figure
is at most 1.51 deg at every corner, at 0.90 deg at fast_cold, in the CI run on abb387c
with the three blocks extracted.

Open findings
-------------

Noise groups: plain resistors inside the cells are not counted
    kerbuf/noise_groups.py takes an element's total from the names of kit MOS devices,
    rppd resistors and the bench's own resistors, so a plain resistor inside a cell, such
    as the 1e15 Ohm body ties (rfloat) that the extraction puts on each rppd body node, is
    left out of every group. Each gives about 1e-17 V/rtHz at out, and the groups are held
    to within 1% of ngspice's own total, which they meet. Not changed.

Input stage: total gm over the common mode
    21.5% spread at tt against the architecture's aim of 10% (see above). Listed in
    signoff/pending (input_gm_flatness). The total gm is flat at both ends (405 to
    417 uS) and peaks at the centre of the current switch, where each pair carries half
    the tail. With gm rising as the current to a power x, the peak over the ends is
    2^(1-x) whatever the mirror ratio, because a ratio that equalises the ends scales both
    halves of the centre alike. The measured peak of 1.19 (480 against 405 uS) gives x
    of about 0.75, as expected of moderate inversion at the pairs' gm/Id of 16.3 /V
    (PMOS) and 15.6 /V (NMOS). Meeting 10% needs x of at least 0.86, close to weak
    inversion. Three attempts, each a scratch run of the input
    stage block bench at tt on a copy of the schematic netlist with the change:

    ==============================  ===============  ===============  ==========
    attempt                         gm/Id P, N (/V)  total gm (uS)    spread
    ==============================  ===============  ===============  ==========
    as built                        16.3, 15.6       395 to 480       21.5%
    pairs twice as wide             19.2, 19.4       477 to 554       16.1%
    pairs four times as wide        21.6, 23.2       536 to 618       15.2%
    NMOS pair at L = 1 um           16.3, 22.8       406 to 608       49.9%
    ==============================  ===============  ===============  ==========

    None was kept. Four times the width (a 1 mm PMOS pair device) still leaves 15.2%,
    and a shorter NMOS pair unbalances the ends. The aim is out of reach with a current
    switch as the gm control at this bias current; only another control (for example
    one that takes current away near the switch centre) would meet it.

Input stage layout
------------------

.. image:: input_stage_layout.png

layout/input_stage.tcl draws the input stage in the way of the bias generator, with the
same placement procedures (layout/place.tcl). ``make layout`` writes
build/gds/input_stage.gds, and ``make doc/input_stage_layout.png`` draws the picture.
Every device keeps the schematic's W and L in fingers of 10 um. The pairs and the PMOS of
the refill mirror are drawn as single fingers so that they can be interleaved, and LVS
merges the parallel fingers.

Floorplan (210 um by 79.6 um, 16,716 um2), from the bottom:

- Row A, NMOS at L = 2 um: three rows side by side, each with a dummy at both ends. MR1
  and MR2 are on the left, MNF on the right, and the steering mirror in the middle with
  its units in the order MNT1 MND1 MNT2 MND2 MND3 MNT3 MND4 MNT4.
- Row B: the NMOS pair.
- Row C: RFP, RF and RFN are the middle strips of one rppd array of five straight
  2u x 190u strips laid along the cell, with a dummy strip on each side. Their vdd ends
  are joined on the left and the refill ends leave on the right.
- Row D, in one n-well on tail_p: MSW on the left and the PMOS pair on the right.
- Row E, in one n-well on vdd: the tail mirror on the left in units of 8 fingers
  (MPT1 MPT2 MPT3 MPD MPT4 MPT5 MPT6 MPT7, a dummy at each end), the refill mirror on the
  right.
- Substrate tie rows lie under row A, between rows A and B and over row B, and the
  resistors' guard ring is strapped to the last one. Each PMOS row has an n-well tie row
  under and over it on its own well's net. Our rule script gives 6.93 um as the largest
  distance from N+ to a substrate tie (LU.b, 20 um).

==========================  ======  ======
ports                       edge    metal
==========================  ======  ======
vdd, vss, isnk_in, isrc_in  left    Metal3
inp, inn                    bottom  Metal4
dn_p, dn_n, dp_p, dp_n      right   Metal3
==========================  ======  ======

The finger orders, with P for a finger of the device on inp (MNP, MPP), N for one on
inn (MNN, MPN) and - for a dummy:

- NMOS pair: ``-PNNPPNNPPNNPPNNPPNN-PPNNPPNNPPNNPPNNPPN-``
- PMOS pair: ``-PNNPPNNPPNNPPNNPPNNPNPNPP-NNPPNNPPNNPPNNPPNNPPNNPPN-``
- Refill mirror, with P for MPFP, N for MPFN and F for MPF: ``-PNFFNP-``

In the NMOS pair the right half is the left half mirrored with P and N exchanged, so both
centroids fall on the centre dummy. With 25 fingers a side the same construction leaves
the two PMOS centroids 2/25 of a finger pitch apart, so fingers 21 and 22 of that row
are exchanged. Its centroids then coincide and the second moments differ by 0.3%. The three
refill devices share one centroid at the centre of their row.

inp and inn run side by side over both pairs, on tracks and Metal4 columns of equal
length. In the first drawing inn lay above inp in both pair rows, next to a vss track in
row B and a tail_p track in row D, and the extraction gave 217.5 fF on inn against
203.7 fF on inp. The two now change places between the rows, and each pair of tracks has
a shield 1.2 um away on its open side, which gives 218.9 and 218.8 fF.

``signoff run signoff/kerbuf_input.toml --only drc,lvs,pex`` gives zero DRC errors in
the kit's deck, an LVS match of 30 devices and 10 ports, and 1.53 pF of wiring
capacitance, in about 11 s. ``signoff extract signoff/kerbuf_input.toml input_stage``
gives 270 devices: 247 MOS fingers, 18 dummy MOS, the three refill resistors and two
dummy strips. The first build already passed DRC and LVS, so no failure of either is
recorded. ``signoff run signoff/kerbuf_input.toml`` in the CI run on abb387c gives
input_stage_noise 10.07 nV/rtHz at tt and 11.94 at slow_hot on this extraction.

Output stage layout
-------------------

.. image:: output_stage_layout.png

layout/output_stage.tcl draws the stage with the placement procedures of layout/place.tcl,
as the bias generator is drawn. ``make layout`` writes build/gds/output_stage.gds. The
cell is 402.0 um by 68.0 um (27,432 um2 as signoff measures it) since the current limit
was added. It was 325.5 um by 68.0 um before.

Floorplan, from left to right:

- The long bias resistors, each a set of straight 2 um strips in series joined on Metal2
  at alternate ends: RCP 6 x 60 um, RCN 8 x 52.5 um and RBS 4 x 49.85 um, which add up to
  the schematic's 360, 420 and 199.4 um. The folding nodes and the six bias lines enter
  on the left edge and cross this block on Metal3.
- Four device rows with vss at the bottom: MBS with the bottom sources MNL and MNR; MCN,
  the NMOS cascodes, MFN, MABN and D2N; MCP, MPS and the PMOS cascodes in the vdd well,
  MABD and MABP in a well on gate_p, D2P in its own well on ab_p_mid; the summing mirror
  MPL and MPR on top. RBL and RBR stand at the right end of their row, RTL and RTR at the
  right end of theirs outside the well, each pair side by side between two dummy strips.
- The two 46 um by 46 um cmim capacitors side by side above the bottom sources, between
  the class-AB devices and the output pair. Their Metal5 bottom plates are joined and
  taken to out. RZP stands at the left of CMP and RZN at the right of CMN, and each top
  plate comes down to Metal3 through a TopMetal1 tab and a via stack beside its plate.
- The current limit (section "Output current limit"): RSP and RSN as one array of
  straight 60 um strips, RLN as four 15 um strips above RBL and RBR, and four short rows
  (the mirrors MN1 to MN3 with MBD and MBN, MLN with MTN and MTND, MTP and MTPD each in a
  well on its own source with MBP and MBQ, MLP with MP1 to MP3).
- The output pair inside a substrate tie ring: MON at the bottom with D1N and the copy MSN
  beside it, MOP at the top with D1P and the copy MSP beside it in the same well, each
  single finger between dummies. vss and vdd run as plates under and over the pair, and
  out leaves on the right edge on Metal4.

Each n-well tie is on its well's net (gate_p, ab_p_mid, vdd elsewhere). The kit's Magic
generator limits cap_cmim to 30 um a side, while MIM.g allows 5625 um2 in one device, so
the capacitors are drawn with wmax and lmax raised to 46 um. MCN (26.5u in three fingers,
8.83 um each, off the grid) is drawn as five fingers of 5.3 um.

Matching patterns, one letter for each single-finger device (L for MNL or MPL, R for MNR
or MPR); the right half of each row is drawn as the mirror image of the left:

- Bottom sources, 52 fingers of 10u/2u: MBS, dummy, (L R R L) x 13, dummy.
- Summing mirror, 16 fingers of 10u/1u: dummy, (L R R L) x 4, dummy.
- Each translinear diode stands beside the device it copies, at its length and with its
  gates parallel to the copy's: D1P by MOP, D1N by MON, D2P by MABP, D2N by MABN.

Output current and wire widths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paths were first sized for 6 mA, six times the largest current of the step bench
into the rated load (1.005 mA at fast_hot, code 8). Since the current limit they carry
15 mA, the top of its window, and their table is in the section "Output current limit".

Checks
~~~~~~

These are the checks of the first drawing. Those of the stage with the current limit are
in the section "Output current limit".

``signoff run signoff/kerbuf_output.toml --only drc,lvs,pex`` (13 s) gives no error in the
kit's DRC deck, an LVS match of 33 devices and 13 ports, and 1513 fF of wiring
capacitance. ``signoff extract signoff/kerbuf_output.toml output_stage`` gives 257 MOS
finger devices, 28 rppd strips (four of them shorted dummies), the two cmim and 631 wiring
capacitors. Our rule script (layout/check_rules.py on build/gds/output_stage.gds) gives
a largest distance of 14.34 um from N+ to a substrate tie (LU.b) and no wide-metal
spacing below its limit. The planted fault
summing_mirror_without_degeneration now patches the drawing as well, and its patched copy
builds and matches in LVS (31 devices).

With the extracted stage in place of its schematic (a scratch copy of kerbuf.toml with
the stage's layout key), ``signoff sim ... open_loop`` gives 97.4 dB, 9.90 MHz and
66.7 deg at fast_cold (code 3), and 94.4 dB, 7.93 MHz and 81.0 deg at slow_hot (code 8),
the worse code of each corner.

Failures met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~

Drain bands on the wrong device
    Magic's own check gave 824 errors on the first build, most of them via2 spacing and
    Metal2 enclosure of via2. Cause: the procedure that draws a Metal3 band with via2
    arrays over the output devices picked strips by x alone, so MON's band dropped vias
    at MOP's strip positions and MOP's band at MON's. Fix: a via is placed only where
    its strip spans it.

N-well ties too near the well edge
    NW.e1 (0.62 um of NWell around an HV n-tap): the tie rows stood 0.53 um inside their
    wells. Fix: each well grows to 0.63 um around its ties, and the substrate tie row
    under the PMOS rows moves 0.2 um down to keep NW.f1.

MABP gate stubs into the RTL and RTR pads
    23 M2.b errors at the bottom pads of RTL and RTR. Cause: MABP's gate stubs rose to
    the isnk_ab track that runs under those pads, and several of them overlapped a pad,
    which shorted isnk_ab to top_degen_left, top_degen_right and the dummy strips. Fix:
    MABP and D2P reach an isnk_ab track of their own 1.2 um lower, joined to the port
    track by a Metal4 column.

MCP and D1P 0.5 um above their rows
    An M2.d error on D1P's gate pad, which its diode strap no longer reached. The
    instance origins read back from the GDS showed MCP and D1P 0.5 um above their
    centres. Cause: the mos procedure halves w in Tcl integer arithmetic when w is an
    odd integer (9 and 5 um here). Fix: the two widths are written as 9.0 and 5.0, and
    the procedure now takes w as a real number. The three drawings are the same on every
    layer before and after that change (XOR of the GDS files).

After these fixes the kit's DRC deck and LVS passed at their first run.

Macro
-----

.. image:: kerbuf_layout.png

layout/kerbuf.tcl assembles the macro from the three drawn blocks. It reads their built
GDS files read-only, so that each block is written back unchanged with the EXTBlock layer
that was added to its rppd cells, places them as the instances xbias, xinput and xoutput,
and wires them with straight Metal3 and Metal4. ``make layout`` writes
build/gds/kerbuf.gds and build/lef/kerbuf.lef. The macro is 1050.5 um by 116.5 um
(0.1224 mm2, against the 0.15 mm2 budget) since the current limit widened the output
stage. It was 974 um wide before.

Floorplan
~~~~~~~~~

The blocks stand in one row in signal order: the bias generator at x = 12 um, the input
stage at x = 418.48 um and the output stage at x = 644.5 um, with out on the right edge.
Every block has its vss track along its bottom edge, and the three tracks lie on one vss
strap. The input stage sits 0.4 um lower than the other two for that, because its track
is 0.4 um higher in the cell.

- Gap between the bias generator and the input stage (14 um): isnk_in and isrc_in go
  straight to the input stage's left edge, each with one Metal4 column. The six lines to
  the output stage rise on their own Metal4 columns to a channel of six Metal3 tracks at
  1.2 um pitch above the input stage.
- Channel above the input stage: about 228 um of the six bias lines, between the input
  stage's top edge and the vdd strap. Only the input stage's vdd column crosses them, at
  their left end, so the lines couple to each other and to vdd and to no signal net.
- Gap between the input stage and the output stage (16 um): the four folding-node nets on
  the four columns nearest the input stage, then the six bias lines dropping to the
  output stage's left edge. Each net has its own column and its own tracks, so no two
  nets share a Metal3 height or a Metal4 column.
- Wires from a block port to the channel or to the next block are 0.38 um Metal3 and
  0.3 um Metal4, as inside the blocks. Their lengths are 50 to 60 um for the folding
  nodes and 300 to 340 um for each line to the output stage.

Supplies
~~~~~~~~

vss and vdd are 8 um Metal3 straps along the bottom and the top edge of the macro, each
reaching both side edges, so 16 mA at 2 mA/um (the current-density rule of the output
stage section), which also carries the 15 mA of a short. vss reaches the output stage
through the stage's Metal3 vss plate under MON, which overlaps the strap by 65.2 um. vdd
reaches the output stage through a Metal4 riser 8 um wide from the strap down onto the
stage's Metal4 sheet over MOP, with 256 via3 at the strap. The bias generator and the input stage draw
well under 1 mA together and reach the vdd strap each through one 0.6 um Metal4 column.
Where the vss strap joins the output stage's vss rail the two form a Metal3 area over
10 um in both directions, whose nearest neighbour (the out band of MON) is 0.6 um away,
exactly the M3.f space.

Substrate ties
~~~~~~~~~~~~~~

A 0.8 um substrate tie ring runs 0.6 um inside the macro's edge, and a vertical strip in
the gap before the output stage closes a second ring around the output stage, inside
which the stage has its own ring around the output pair. The ring and the strip are
low-voltage ties, so that the top cell holds no thick oxide (see the failures below). The bottom side of the ring lies
under the vss strap and is tied up to it every 10 um through via1 and via2. The other
sides reach vss through the ring's Metal1 and the blocks' own ties.

Pins
~~~~

Every port is a pin at the macro edge on a routing track of its layer (Metal3 at a
0.42 um pitch, Metal4 at 0.48 um), labelled on metal in the top cell:

- The tester pins on the left edge, where the bias generator has its trim, vbn and
  monitor lines. Each pin's track lies at most 0.14 um from its line, so each joins its
  line in one jog on Metal3.
- inp and inn on the bottom edge on Metal4, 0.96 um apart, next to the input stage's own
  inp and inn columns, which they meet with a 0.08 um jog each. They are 440 um from out
  and 530 um from the tester pins.
- out on the right edge: a Metal3 pad 8 um wide from the end of the output stage's
  Metal4 out strap to the edge, with 112 via3.
- vdd and vss at both ends of their straps.

The LEF abstract is written by Magic's ``lef write -hide`` at the end of the same script,
after the pin directions and uses and the outline (FIXED_BBOX) are set, and gets one first
line that names the script. lef/kerbuf.lef is that file as committed. signoff's rebuilt
check holds it equal to the one make writes, and its lef check finds 12 pins, a size of
1050.5 by 116.5 um and no metal outside a PIN or OBS.

Wire loads of the top level
~~~~~~~~~~~~~~~~~~~~~~~~~~~

cells/kerbuf.spice, which the amplifier benches of signoff/kerbuf.toml simulate with the
three extracted blocks, carries the wiring between the blocks as estimated loads. The
extracted macro holds each net between blocks whole. kerbuf/wire_loads.py takes the
macro's capacitance on each net (a coupling capacitor counted on both its nets) less
what the three block extractions hold on the same net, and tests/test_wire_loads.py
fails where an estimate is below that share. From ``make merged`` on commit fe12263:

===================  =============  ==================
net                  estimate (fF)  macro wiring (fF)
===================  =============  ==================
isnk_in, isrc_in     15             4.0, 5.5
six output lines     30, now 45     30.1 to 39.5
dn_p to dp_n         12             5.7 to 7.4
inp, inn             8              1.4
out                  40             4.1
tester pins          10             0.9 to 2.5
===================  =============  ==================

The six lines to the output stage were the only estimates below the drawn figure, and
were raised to 45 fF each.

Checks
~~~~~~

The figures of this section are those of the macro before the current limit. Its checks
with the limit are in the section "Output current limit".

signoff/kerbuf_macro.toml lists the cell kerbuf alone. Its schematic is
build/netlist/kerbuf.spice, which make writes from the three leaf netlists and the top
level with the estimated wire loads left out, because an ideal capacitor fails LVS
(tests/test_macro_netlist.py sees that every subcircuit is defined and no capacitor line
is left). In the CI run on commit fe12263 the kit's DRC deck finds no error, LVS matches
119 devices and 12 ports, the extraction holds 5906 fF of wiring, and the lef and
rebuilt checks pass. The benches simulate the macro's extraction with parallel fingers
merged (716 fingers into 81 devices). Our rule script gives 16.93 um as the largest
distance from N+ to a substrate tie (LU.b, in the bias generator) and no wide-metal space
below its rule. Magic reports "parent and child disagree on CIF" for the thick-oxide
layer three times when it writes the macro, because the substrate ring's tie carries
ThickGateOx in the top cell while the blocks are read-only; the kit's DRC deck finds no
error on that layer.

macro_open_loop runs the amplifier's open_loop deck on the extracted macro, with the
loop-phase gate of kerbuf/loop_gain.py and the project's own row macro_loop_phase_1hz.
The trim code comes from the tester's 32 readings taken through the macro's own vbn,
gm_gate, gm_drain and trim pins, with the amplifier in unity gain at mid-supply into the
rated load. The procedure picks the same codes as on the bias generator alone (8 at tt,
12 at both slow corners, 3 at both fast corners). CI run on commit fe12263, each figure
the worse of code 8 and the trimmed code, beside the same deck on the three extracted
blocks with the estimated wire loads (signoff/kerbuf.toml):

=========  ==============  ==============  ================  ================
corner     UGF macro       UGF blocks      PM macro (deg)    PM blocks (deg)
           (MHz)           (MHz)
=========  ==============  ==============  ================  ================
tt         9.635           9.631           73.87             73.91
slow_cold  8.482           8.483           78.51             78.49
slow_hot   7.934           7.930           80.27             80.27
fast_cold  9.899           9.894           65.69             65.82
fast_hot   9.721           9.719           68.07             68.14
=========  ==============  ==============  ================  ================

The phase at 1 Hz is within 1.51 deg of 0 at every corner on both. The two agree within
0.13 deg and 0.005 MHz, so the estimated loads stand for the drawn wiring as far as
stability goes.

Failures met while assembling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extraction refused for want of its own output
    ``signoff extract`` refused kerbuf_macro.toml while its ``extracted`` key named
    build/merged/kerbuf.spice, the file that make merges from that very extraction.
    Fix: the key reads a [vars] entry, and make extracts with that entry set empty.

vdd and vss pins at one end of their straps
    The first LEF gave vdd and vss one pin shape each, at the left end, although the
    straps are labelled at both ends. Cause: Magic's LEF writer takes a pin from the
    ports only, and the right-hand labels were plain labels. Fix: they are made ports
    of the same index.

Bias lines above their estimate
    The first extraction gave 30.1 to 39.5 fF of top-level wiring on the six lines to the
    output stage, against 30 fF estimated in cells/kerbuf.spice. Fix: the estimates were
    raised to 45 fF. Every row of signoff/kerbuf.toml is met with them.

Thick-oxide sliver at 1050 um
    Once the output stage grew and the macro became 1050.5 um wide, the kit's deck
    failed TGO.e and TGO.f twice each: with the kit's high-voltage substrate ties in the
    ring, Magic wrote a 0.1 um ThickGateOx sliver 0.3 um above the ring's bottom side,
    which it did not write at 974 or 1000 um. Fix: the ring and the strip are drawn as
    low-voltage ties, which hold no thick oxide. The ring holds no device.

After the first build the kit's DRC deck and LVS passed at their first run.

Output current limit
--------------------

The output pair had no limit of its own: with out shorted through 1 Ohm the three
extracted blocks sourced 41 to 104 mA and sank 59 to 121 mA over the corners. Each output
device now has a sensed-copy current limit. A copy of one output finger carries 1/64 of
the device's current, a current-matched common-gate pair holds the copy's drain at out so
that the copy follows the output device into triode, and the copy current is compared
with a current offset plus the drop across an rppd resistor. Once the drop passes a
threshold a single comparator transistor pulls the Miller node of the gate (miller_p or
miller_n) towards its rail, which turns the output device back. In normal use the
comparator sees no gate drive at all, because the offset holds the compare node at its
rail. The limit needs no bias line of its own beyond isnk_sum, and the stage's ports are
unchanged.

Source side (the sink side is its mirror image, with the devices in brackets):

- MSP (MSN) copies one finger of MOP (MON) at the same width, length and orientation,
  beside it in its row.
- MTP and MTPD (MTN and MTND) are the Vds equalizer. MTP carries the copy from copy_p to
  the mirror, and MTPD carries an equal current out of out, so their gate-source voltages
  match and copy_p sits at out. MTP's body is copy_p and MTPD's is out, each in its own
  well, so that the pair also matches in body effect.
- MN1 to MN3 (MP1 to MP3) mirror the copy 1:1:1 into MTPD and into the compare node.
- MBP (MBQ, MBD and MBN) sources an offset of 4 Iref (2 Iref) into the compare node from
  isnk_sum. RSP (RSN) carries the rest of the copy current.
- MLP (MLN) is the comparator and clamp. Its drain is on the Miller node.

=====  ==============  =====================================================================
name   size            reason
=====  ==============  =====================================================================
MSP    5u/0.4u         one MOP finger, copy ratio 1:64 (66.1 to 66.5 in the short)
MSN    2.5u/0.45u      one MON finger, copy ratio 1:64 (73 to 132 in the short)
MTP    10u/0.5u        common gate at up to 150 uA, matched to MTPD
MTPD   10u/0.5u        MTP's twin
MTN    5u/0.5u         as MTP, NMOS
MTND   5u/0.5u         MTN's twin
MN1-3  10u/1u          1:1:1 mirror of the source copy
MP1-3  20u/1u          1:1:1 mirror of the sink copy
RSP    2u x 120u       15.6 kOhm, the threshold's resistor part at about 90 uA
RSN    2u x 180u       23 kOhm, longer than RSP because MON's current climbs above 3 V
MBP    40u/1u          4 Iref offset, four times MPS
MBQ    10u/1u          Iref into MBD
MBD    20u/1u          diode for MBN
MBN    40u/1u          2 Iref offset
MLP    5u/1u           comparator and clamp, about 0.7 V of overdrive at 40 uA
MLN    2.5u/1u         comparator and clamp
RLN    2u x 60u        7.8 kOhm, lowers the sink loop's crossover
=====  ==============  =====================================================================

MOP and MON keep their widths and lengths and are drawn as 64 fingers (5 um and 2.5 um),
the finger of their copy and of their translinear diode, so that each strip carries at
most 0.47 mA at 15 mA (C3).

Window budget (C2)
~~~~~~~~~~~~~~~~~~

The limit is the copy ratio times the copy current at which the comparator takes over
the gate drive. That current is the offset plus the threshold drop over the resistor.
Terms from an operating point of each short (out through 1 Ohm to the rail, input
0.3 V from the other rail) at the five corners and both codes of the amplifier benches,
a scratch run on the output stage's schematic with the bias generator and input stage
extracted:

==========================================  =================  =================
term                                        source             sink
==========================================  =================  =================
offset, 4 Iref or 2 Iref                    20.8 to 37.8 uA    11.0 to 21.1 uA
threshold drop (comparator, RLN on sink)    1.23 to 1.53 V     1.42 to 2.11 V
resistor current, drop over RSP or RSN      80 to 103 uA       61 to 94 uA
copy current at the limit                   101 to 141 uA      72 to 116 uA
spread of the copy current                  1.40               1.61
copy ratio in the short                     66.1 to 66.5       73.4 to 132.4
limit (copy ratio times copy current)       6.5 to 8.9 mA      5.6 to 12.0 mA
==========================================  =================  =================

Iref grows with temperature while the comparator's threshold falls, so the two parts of
the copy current partly cancel: at fast_hot the offset is highest and the drop lowest.
The untrimmed R_S enters through Iref only, and the trimmed code moves the limit by 5 to
20% against code 8. The source copy ratio stays within 0.6%, since MOP's current barely
depends on its Vds. MON's current rises about 70% between 3.0 and 3.6 V of Vds at
fast_cold (impact ionisation in the short channel), while the equalizer cannot hold the
copy above vdd less MTN's gate-source voltage (about 2.3 V at 3.6 V), so the sink copy
ratio grows to 132 at fast_cold. That term is why the sink offset is half the source
offset and RSN is longer than RSP.

Mismatch, from 30 samples of the short bench at slow_cold and fast_hot (a scratch run
outside CI, extracted blocks, each sample at its own trimmed code and at code 8):

==========  =====  =============================  =============================  ===========
corner      codes  source at code 8, mean and     sink at code 8, mean and       range, both
                   sigma (mA)                     sigma (mA)                     codes (mA)
==========  =====  =============================  =============================  ===========
slow_cold   12-13  6.44, 0.17 (2.7%)              5.68, 0.18 (3.2%)              5.32 to 7.27
fast_hot    3-4    8.87, 0.22 (2.5%)              10.79, 0.35 (3.2%)             7.83 to 11.47
==========  =====  =============================  =============================  ===========

The sigma is close to the estimate from the kit's A_VT for the copy alone (MSN at
2.5u/0.45u, about 3 to 4% at its gm/Id in the short), so the copy's mismatch is the
largest mismatch term. No sample overshot by more than 0.01% or took more than 0.98 us
to recover. One sample at slow_cold stalled ngspice after the first release at 10 ns
time steps; the bench now steps by at most 5 ns, and that sample then ran.

The window holds every term. Over the five corners and both codes the limit runs from
5.68 mA (sink, slow_cold, code 8) to 12.08 mA (sink, fast_cold, code 8), and three sigma
of mismatch (about 10%) take these to 5.1 and 13.3 mA, inside 2.5 to 15 mA.

Limit loop (C4)
~~~~~~~~~~~~~~~

With out held by the short, the clamp drives the Miller node. Seen from there the
Miller capacitor goes to out, so the node integrates the clamp current with no zero
after it, and the gate follows through RZP with MOP's (MON's) gate capacitance, a pole
near 100 MHz. The Miller capacitor is the loop's dominant pole on purpose. The loop's
gain is set by the comparator's transconductance: MLP runs at about 0.7 V of overdrive,
and MLN, whose NMOS would run at under half of that, is degenerated by RLN. Loop gain
with the loop broken at the comparator's gate by 1 MH and 1 F, in each short at code 8
(a scratch ac run on the output stage's schematic, the other blocks extracted):

=========  ==================  ==================
corner     source: crossover,  sink: crossover,
           margin              margin
=========  ==================  ==================
tt         16.7 MHz, 74 deg    17.3 MHz, 67 deg
slow_cold  13.0 MHz, 86 deg    17.4 MHz, 65 deg
slow_hot   9.9 MHz, 92 deg     12.2 MHz, 72 deg
fast_cold  21.7 MHz, 72 deg    23.4 MHz, 63 deg
fast_hot   17.6 MHz, 74 deg    13.7 MHz, 78 deg
=========  ==================  ==================

Before RLN the sink loop crossed at 37 to 50 MHz with 37 to 40 deg. The short bench's
overshoot figure read only 3 to 7% on that loop, so the figure sees a ring only well
below 40 deg, and these runs give the margin itself.

Normal operation
~~~~~~~~~~~~~~~~

In use each copy carries 1/64 of its output device's current, under 25 uA at the
common-mode ends, which is under or near the offset, so the compare nodes sit within
0.11 V of their rails and the comparators carry leakage only (under 0.2 nA at fast_hot
with out at 0.3 V and 3.3 V, a scratch operating point on the schematic). The limit adds
to the gate and Miller nodes only the copies' gates and the comparators' drains, and to
out the equalizer's wells and drains.

An operating point at mid-supply with the rated load, code 8, at slow_cold and slow_hot
(a scratch run on the output stage's schematic, the other blocks extracted) leaves every
device of the stage in saturation except MBP and MBN, which sit in triode on purpose,
with 22 to 38 mV across them, holding the compare nodes at their rails. They saturate
only when a short pulls the compare node away. The thinnest margin is MNL's and MNR's
(60 mV at slow_cold, as before the limit), and among the new devices MP2's (271 mV at
slow_hot). MLP and MLN carry
under 11 pA.

Before, from the CI run on commit b466131, and after:

==================================  ====================  ====================
figure                              before (CI, b466131)  after (620f05c)
==================================  ====================  ====================
phase margin, fast_cold             65.82 deg             68.31 deg
loop phase at 1 Hz, fast_cold       0.90 deg              0.86 deg
UGF, slow_hot                       7.93 MHz              7.82 MHz
swing from vdd, slow_cold           18.7 mV               19.0 mV
swing from vss, slow_cold           5.8 mV                6.4 mV
open-loop gain, worst corner        91.8 dB (fast_hot)    91.0 dB (fast_hot)
gate-node conductance, worst        39.5 nS (slow_hot)    23.9 nS (slow_cold)
power, tt                           2.41 mW               2.95 mW
==================================  ====================  ====================

"after" is the ``signoff run signoff/kerbuf.toml`` on commit 620f05c, three extracted
blocks, the worse of code 8 and the trimmed code. The CI run on a clean clone of commit
dea8336 gave the same values. The power rose because the output
pair's quiescent current rose (the output stage alone from 1.80 to 2.35 mW at tt): with
MON and MOP drawn in the fingers of D1N and D1P, the translinear loop now copies the
diodes' current density exactly, while the old 10 um and 8 um fingers carried less current
per um than the single-finger diodes. The higher quiescent current also raised the phase
margin. The limit's own current is about 3 times each copy's share (the copy, MTPD or
MTND, and the compare node), under 20 uA a side in use.

Paths (C3)
~~~~~~~~~~

out, vdd and vss are sized for 15 mA, the top of the window, by the rule of the SG13G2
Process Specification (Rev. 1.2, section 2.15, Maximum Current Densities): 1 mA/um on
Metal1, 2 mA/um on Metal2 to Metal5 above 0.3 um of width and 0.4 mA for each Via1 to
Via4, with 0.6 mA on a 0.2 um strip. Widths and via counts were counted in the built
GDS as the stage was drawn, before RLN was added, which carries none of these currents:

===========================================  ======  ====================  =========  ========
path                                         metal   width or vias         current    limit
===========================================  ======  ====================  =========  ========
macro vss strap                              Metal3  8.0 um                15 mA      16 mA
strap onto the stage's vss plate             Metal3  65.2 um of overlap    15 mA      130 mA
vss plate under the MON row                  Metal3  65.2 um               15 mA      130 mA
vss plate to MON's source extensions         Via2    192                   15 mA      76.8 mA
MON source strips and extensions             Metal2  32 x 0.2 um           0.47 mA    0.6 mA
MON drain strips                             Metal2  33 x 0.2 um           0.47 mA    0.6 mA
inside one MON strip                         Via1    6                     0.47 mA    2.4 mA
MON drains to the out band                   Via2    132                   15 mA      52.8 mA
out band over MON                            Metal3  2.45 um               0.5 mA     4.9 mA
out band to the out strap                    Via3    428                   15 mA      171 mA
out strap over MON to the right edge         Metal4  8.25 um               15 mA      16.5 mA
out column, strap to MOP's plate             Metal4  8.0 um                15 mA      16 mA
out plate under MOP, Metal3 and Metal4       Metal3  4.0 + 4.0 um          15 mA      16 mA
MOP drains to the out plate                  Via2    264                   15 mA      105.6 mA
MOP drain and source strips                  Metal2  33 and 32 x 0.2 um    0.47 mA    0.6 mA
inside one MOP strip                         Via1    11                    0.47 mA    4.4 mA
vdd band to MOP's sources                    Via2    288                   15 mA      115 mA
vdd band over MOP                            Metal3  4.72 um               0.5 mA     9.4 mA
vdd band to the vdd sheet                    Via3    1107                  15 mA      443 mA
vdd sheet over MOP                           Metal4  10.4 um               15 mA      20.8 mA
macro vdd strap                              Metal3  8.0 um                15 mA      16 mA
vdd strap to the riser                       Via3    256                   15 mA      102 mA
macro vdd riser onto the stage's sheet       Metal4  8.0 um                15 mA      16 mA
macro out pad                                Metal3  8.0 um                15 mA      16 mA
out pad to the stage's out strap             Via3    112                   15 mA      44.8 mA
===========================================  ======  ====================  =========  ========

A band over a row is fed by via3 every 0.5 um, so it carries under 0.5 mA between two of
them. The stage's own vdd rail (Metal3, 3.95 um) carries only the other blocks' current
in the macro. The Metal5 strip to the Miller capacitors is not on a 15 mA path.

Checks
~~~~~~

On commit 620f05c: ``signoff run signoff/kerbuf_output.toml`` passes drc, lvs (54 devices
and 13 ports), pex (1872 fF of wiring) and output_stage_power (2.35 mW). ``signoff run
signoff/kerbuf_macro.toml`` passes drc, lvs (140 devices and 12 ports), pex (6275 fF),
lef (12 pins, 1050.5 by 116.5 um), rebuilt and its stability rows. The merged extraction
of the output stage holds 85 devices. ``make rules`` gives 8.03 um as the largest distance
from N+ to a substrate tie in the output stage (LU.b), and 0.600 um against the 0.6 um
rule as the smallest space of a wide Metal4 plate there (M4.f) and of the wide Metal3 in
the macro (M3.f). Magic no longer prints "parent and child disagree on CIF" when it
writes the macro, since the ring carries no thick oxide. The wire-load test finds every
estimate of cells/kerbuf.spice at or above the drawn macro (out: 40 fF estimated, 1.4 fF
of top-level wiring drawn).

Short bench
~~~~~~~~~~~

benches/short.sp removes the load and shorts out through 1 Ohm to vss with the input at
vdd - 0.3 V from 3 to 13 us, releases it, moves the input to 0.3 V at 23 us and shorts
out to vdd from 26 to 36 us, and releases it again. The short's resistance falls from
1 MOhm to 1 Ohm in equal decades over 50 ns. The same deck runs once more with no short,
which gives where out must end after each release, and twice more with one short held
from the start and its source stepped by 100 mV with a 1 ns edge at 0.1 ns time steps.
A dc sweep of each short's source gives the datasheet's curve. kerbuf/short_circuit.py
takes the currents over the last 1 us of each short, the overshoot as the current's
swing back past its value at the end of the step run over its first swing, and the
recovery as the time from each release until out stays within 1 mV of the run with no
short. It gives no recovery unless out ends within 10 mV of its input and the supply
current within 2% of the run with no short (C1).

Figures of the short bench in the same run (signoff/kerbuf.toml on commit 620f05c),
at code 8 and at the trimmed code:

=========  ====  ==============  ============  =========  ==========
corner     code  source (mA)     sink (mA)     overshoot  recovery
                                               (%)        (us)
=========  ====  ==============  ============  =========  ==========
tt         8     7.45            7.19          0          0.81
slow_cold  8     6.52            5.68          0          0.93
slow_cold  12    6.93            6.10          0          0.78
slow_hot   8     7.64            6.81          0          0.62
slow_hot   12    8.05            7.46          0          0.54
fast_cold  8     7.41            12.08         0          0.95
fast_cold  3     6.90            9.65          0          1.15
fast_hot   8     8.96            10.82         0          0.64
fast_hot   3     8.23            9.53          0          0.77
=========  ====  ==============  ============  =========  ==========

Before the limit, operating points of the same shorts on the three extracted blocks of
commit b466131 at code 8 (a scratch run) gave 74.1 and 88.0 mA at tt, 56.5 and 71.3 at
slow_cold, 41.5 and 59.4 at slow_hot, 104.1 and 121.0 at fast_cold and 88.1 and
101.9 mA at fast_hot, sourced and sunk. The chip now dissipates at most 45.1 mW in a
short (fast_cold, code 8, short to vdd), against 0.44 W in one device before. The
planted fault copy_mirror_output_on_equal_p takes the source short to 47 to 117 mA and
is caught by short_circuit_current at every corner.

Failures met
~~~~~~~~~~~~

Copy saturated while the output device is in triode
    The first copy drained into its resistor directly, so near a rail it stayed
    saturated while MON was in triode and read far more than MON's share. The limit
    engaged in normal use: open_loop's gain at 0.3 V and fast_cold fell to 77.7 dB and
    the low swing at slow_cold grew from 5.8 to 43.5 mV. An equalizer whose diode ran on
    a fixed bias current then held the copy's drain about 1 V above out at the limit
    current, and left no limit within about 1.1 V of the far rail (29 to 34 mA at tt
    with out at 2.2 to 2.8 V, a scratch dc sweep). The equalizer now carries the copy
    current on both sides, so the copy's drain sits at out at every current.

Operating point lost in open_loop
    With the equalizer's PMOS bodies on vdd, ngspice fell back to a transient operating
    point at one common-mode point at fast_cold, which left inn and out apart across the
    loop-break inductor and a flat -36 dB loop. With each body on its own source the pair
    matches at every out and every operating point converges.

Comparator leakage at fast_hot
    Referred to the plain resistor drop, MLP conducted 18 nA at fast_hot with out at
    3.3 V, and the gain there fell to 75.7 dB. The current offset holds the compare node
    at its rail in use and the leakage fell to 0.15 nA.

Sink limit high at fast_cold
    MON's current at 3.6 V of Vds took the sink limit to 13.5 mA at fast_cold with a
    4 Iref offset. The sink offset is now 2 Iref.

Sink loop margin
    Without RLN the sink loop had 37 to 40 deg of margin. RLN raised it to at least
    63 deg.

Solver stall when the short closes
    A switch, or a conductance ramped linearly over 10 ns, moved out in well under 1 ns
    and ngspice stopped with "timestep too small" at fast_cold and fast_hot. The
    resistance now falls in equal decades over 50 ns.

Copy ratio with MON's old fingers
    A 2.5 um copy against 10 um fingers read a ratio far from 64 (45 against 32 uA per um
    of width at fast_cold, a scratch run of the devices alone), because of the narrow
    width effect. MON and MOP are drawn with their copy's finger.

Own-well ties too close to the well edge
    The first ties of MTP's and MTPD's own wells, and of the MOP row's well, failed
    NW.e1 (the well reached 0.63 um past the tie). The wells now reach 0.76 um past the
    short ties.

Floating MOP row well
    LVS found three PMOS bodies off vdd. The row's band was drawn before its n-well tie,
    and a band puts vias only on strips that exist, so none landed on the tie. The tie is
    drawn first.

Single fingers 0.5 um off their taps
    ab_n_mid, ab_p_mid and copy_p came out split in LVS, because the centres of the
    single fingers in the output rows had been worked out 0.5 um left of where the
    placement procedure puts them. Recomputed.

RLN's lead on RBL's lead
    RLN first took its lead down to a track at 32 um, across the top pad of RBL and RBR,
    whose own leads run down from there, and LVS found bottom_degen_left merged with
    clamp_degen_n. The track is at 35.6 um, above the pair.

A two-finger diode drawn as a dummy
    MBD at 20 um was first drawn as two fingers with the dummy's gate strap, which ties
    each gate to the strip on its left, so the second gate went to vss. Its gates now go
    up to the offset_bias track as any gate does.
