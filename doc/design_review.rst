Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation. The first
review gave R1 to R10 and the second gave S1 to S3. The review of the first landing gave T1 to
T4. The review of the drawn core at commit 65e7198 gave N1 and U1 to U8, and the review of
the plan's next step (operating ranges and every block drawn) gave V1 to V4. The review of commit 7f60dff
gave M1 to M3, on the model's window edges, the searches and M_inj's source resistance, and the lock map on the drawn macro gave W1. Each
finding is kept here with the run or test that now covers it. Figures in the status column of R1
to S3 are from the run of commit 3682b0b and those of T1 to T4 from the run of commit 0d1e57d,
with the core extracted. N1 to M3 give their own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R1
     - high
     - Tails run 1.8x typical at ff_hot and the coil's parallel resistance rises as f^2, so code 0
       could put about 2.5 V across the off pair device, past 1.95 V. At ss_cold the 400 mVpp
       floor must still hold.
     - Tail sized at ff_hot, code 0, 1.89 V. A res_high_po shunt across the tank flattens the
       parallel resistance. The swing row runs at every corner, ss_cold included.
     - The lock bench prints the largest \|Vgd\|, \|Vgs\| and \|Vds\| of the pair, M_inj, the bank
       switches and the stage-1 clock pair (stress_max_v), held to 1.95 V by a goal. The core
       bench gives the swing of code 15 free-running at every corner.
     - closed. The worst stress is 1.927 V at ff_hot (a bank switch, gate to source, at 4.8 GHz),
       and 1.924 V at the crossed corner ff_high_rc in the crossed-corner run. The least swing is 1179 mVpp
       locked and 657 mVpp free-running at code 15, both at ss_cold.
   * - R2
     - high
     - Peaking tuned against the cs node does almost nothing, because M_inj drives inj_d as a
       current source. The range ratio came out near 1.2 against 1.5.
     - Lp and the capacitance at inj_d (M_inj's drain plus a MIM trim) are sized together as a
       network.
     - The injection bench gives the pair current with Lp in over Lp shorted at 4.2, 4.5 and
       4.8 GHz, held to 1.3 by a goal. The lock bench prints the least V(inj_d) minus M_inj's Vdsat.
     - closed. The least current gain ratio is 1.77 at tt, the range ratio 1.590, and the least
       M_inj headroom 190 mV at ff_hot.
   * - R3
     - high
     - A model built from a derived injection ratio cannot meet 15% agreement or a clean lock map.
     - Locking strength measured per code and per side, from one stepped locked run a code at the same corner, fitted to the large-injection relation with the injection path's delay. No parameter comes from a window search.
     - The model's tests (known relation, sides, shape, pulling, wake-up, pick), the model_agreement row at all three corners, the lock_map row at tt, and make searches, which compares all 16 model edges with searches in MHz.
     - closed. The ranges agree within 3.65% (ss_cold, tt, ff_hot), and the lock map at 4.2, 4.5 and 4.8 GHz matches the transistors in all 48 bits. In make searches at tt the model's edges lie within 9.3 MHz of the searched ones, all high edges inside, against the plan's 1 MHz budget (M1 below has the present figures). At ss_cold the fits are weaker: in the run of commit 8c7180d, which searched in 3.4 MHz steps, the model's edges there lay 5 to 17 MHz below the searched ones.
   * - R4
     - medium
     - A code pulled just outside its window reads locked at short windows, and a stopped div_clk
       leaves the last count in place.
     - Windows of 4096 reference cycles or more for the map, and a counter cleared from the
       reference side before each window.
     - Logic bench cases: a code 0.3% outside its window at W = 4096 and at W = 8, and div_clk stopped by pd after a locked code. The full-scan co-simulation at W = 8 (make cosim).
     - closed. At W = 4096 the pulled code counts 4029 and reads unlocked, and at W = 8 it counts 7.87 and reads locked, as the model's frequency says. The stopped div_clk reads unlocked. In the co-simulation at W = 8 every code read locked, while only codes 3 to 8 ran at f_in/32.
   * - R5
     - medium
     - Nothing breaks the latches' symmetry in a noiseless transient.
     - Seeded noise currents, sized from .noise, across the tank and every latch output pair,
       through the first 18 ns after pd release.
     - The lock bench prints the first div_clk edge after pd release, and at tt runs 4.5 GHz with
       three seeds, each of which must give f_in/32.
     - closed. The three seeds at tt each give f_in/32, with the converter settled 13.1 to 18.0 ns
       after pd release. Its first edge, 0.3 ns after release at tt and 1.3 ns at ss_cold, is a
       spurious one.
   * - R6
     - medium
     - The lock judge breaks at the 0/180 degree seam.
     - Every phase difference is wrapped into (-90, 90] before the drift, settle and final-value
       tests.
     - Unit tests at 179.5 +/- 0.9 degrees (locked, known settle time) and at 0.5 degrees drifting
       3 degrees per 20 ns (unlocked).
     - closed
   * - R7
     - medium
     - The bias budget contradicted its own lines, and line settling was budgeted at the wrong
       corner.
     - Bias near 0.5 mA, with line settling budgeted at ss_cold. The wider matched bias of T1 was kept for its matching, and the wake-up row, not the plan's 10 ns line budget, holds the bias start-up.
     - The lock bench prints each line's time to 98% after pd release (t98_ns_*), at every corner.
     - closed. The lines settle in 11.6 to 14.3 ns at ss_cold, against the plan's 10 ns, and wake-up there is 15.4 ns against 50 ns.
   * - R8
     - medium
     - The window and peaking benches left out the bias and the buffer, so ideal sources stood
       between blocks, and stage 1 lacked its load.
     - Every bench of the whole circuit runs the macro with its bench loads, stage 1 is loaded by
       stage 2, and Lp is shorted by a parameter of the same netlist.
     - Every bench of the whole circuit instantiates the top level. The start-up deck runs the
       bias alone, with receiving diodes of the real loads. M_inj's DC current is printed by the
       lock, mismatch and core benches.
     - closed. Free-running at tt M_inj carries 1.740 and 1.692 mA at codes 0 and 15 in the lock
       bench and 1.692 mA at code 15 in the core bench.
   * - R9
     - medium
     - The CPU budget was about 60% low.
     - Searches start near the edge and take a fixed count of steps, and one pool of slots holds
       every command bench's ngspice runs to the cores.
     - A whole timed run, with the bench plan, in the datasheet.
     - closed by T3. The run named above took 158.9 CPU minutes on 8 cores, against the 190 that
       the model, the lock map and the logic are given.
   * - R10
     - low
     - The fixed-capacitance bound was stated against the smallest tank capacitance.
     - Stated against the largest.
     - The band map from the model at every corner (make bandmap), and the lockrange searches of codes 0 and 15 at every corner.
     - closed. Every frequency of the band lies inside at least two codes' windows at every corner, with at least 121 MHz to the best code's nearer edge. At ss_cold code 0's window reaches 4.970 GHz, and at ff_hot code 15's reaches down to 3.959 GHz.
   * - S1
     - high
     - The stress goal never saw code 0 with the input driven, the highest swing a tester's scan
       gives.
     - The lock bench runs code 0 at 4.8 GHz with full drive at every corner, and its stress is in
       the goal.
     - stress_v_code0_4g8 in the lock bench.
     - closed. 1.721 V at ff_hot for that run.
   * - S2
     - high
     - A sine relation for the model puts lock edges over 10 MHz off, against a 1 MHz budget.
     - The model fits the large-injection divide-by-two relation, K sin(q) / (1 + m cos(q)) with p twice the output phase, its offset, a strength on each side and the injection path's delay, to the locked steps of one run a code on both sides.
     - The model's tests (a relation with a known answer, either side and either sense), the model_agreement row and make searches.
     - closed. m comes out at 0.5 to 0.65, so the windows are 1.16 to 1.32 times the strength that a sine fit would take for their width.
   * - S3
     - medium
     - A bisection inside a fixed bracket converges on the bracket's end when the edge lies
       outside it, which hides a model error.
     - Every reported edge is a pair of simulated points, one locked and one not. An end of the
       bracket that no run has confirmed is run after the bisection, and if it proves wrong the
       bracket moves past it and the bisection starts again, a bounded number of times.
     - Unit tests of the window search (edge beyond the outside end, edge inside the inner end,
       returned ends simulated, no edge within the moves).
     - closed
   * - T1
     - high
     - Mismatch at ss_cold stops the divide-by-16. The beta multiplier (four 1.4 by 0.35 um units,
       about 0.1 V across its resistor) and M_inj's 1.6 by 0.15 um replica spread the tails by 18
       to 21%. In the ss_cold 4.8 GHz deck at code 1, samples 1 and 2 give a div_clk period 39% and
       75% off, with stage 3 toggling at stage 2's rate.
     - The multiplier and its distribution nfets are one 11.2 by 0.7 um unit at 72 uA, with
       9.6 by 1 um pfets and a wide resistor. The replica is three 1.6 um fingers on a 300 uA line,
       and every prescaler line is 100 uA into a two-finger diode.
     - The mismatch_chain row (the whole circuit at 4.2 and 4.8 GHz from pd release in 10 samples
       at ss_cold, samples 1 and 2 among them), and make spread.
     - closed. Every sample locks with f_in/32 at both band ends. Over 100 samples at ss_cold the
       reference spreads by 4.0% and the lines by 4.9 to 5.5% (make spread, commit ff399f8).
   * - T2
     - medium
     - False lock at the window edges. Search runs of 60 ns judged on their last 20 ns pass points
       that slip later, such as code 0 at 5.400 GHz at tt.
     - A lock verdict needs two consecutive 20 ns windows at one phase, and search runs are 100 ns.
     - A unit test of an Adler slip whose bottleneck fills the last window, which one window
       passes and two windows fail. The lockrange and peaking benches.
     - closed. On the first landing's design, the lockrange deck rerun by hand for 200 ns locks at
       5.394 GHz and slips every 70 ns at 5.400 GHz. On the core's schematic the search now ends at 5.399 GHz, locked with
       0.1 degree of drift over its last 40 ns, against 5.401 GHz slipping (make windows, commit
       ff399f8), so the code 0 range on the schematic is 8.27%.
   * - T3
     - medium
     - CI took 348 CPU minutes on 8 cores, with lockrange at 45 of its 60 minutes a corner, so it
       could not run on 2 cores within 120 minutes.
     - Noise currents only through start-up, the tuning line from codes 0 and 15, edges bisected
       inside a bracket from the windows measured so far, band-end searches only away from tt,
       KLU for the transients, and one pool of ngspice runs for every command bench. Each change
       that could cost accuracy was compared on the same cases (Design failures, Benches and measurement).
     - The timed CI run in the datasheet, with CPU time, wall time and core count.
     - closed. 118.2 CPU minutes and 16.0 minutes on 8 cores, against 150 CPU minutes. lockrange at tt, the largest bench at one corner, took 35.3 CPU minutes alone on one thread.
   * - T4
     - low
     - Documents, comments and tests. Wrong figures in this table, RC time constants called
       settling times, a wrong mirror current, M_inj's current put down to rectification, wrong
       diode perimeters in the start-up deck, one-order and missing tests, a CI install that fails
       on a stock Debian python, and style.
     - Each corrected where it stood. Block files open with their subcircuit, the latch's
       parameters have whole-word names, one inline comment marker is used, and the pip install
       falls back to Debian's rules.
     - Unit tests of swing_mv's least cycle in both orders and of crossings at a level. The CI
       run on a clean clone.
     - closed
   * - N1
     - medium
     - On a fresh clone of commit 65e7198, `make wake`, the README's first command, ran the model's
       runs and the lock run and then stopped in doc/plots.py with no module named matplotlib,
       exit status 2 and no wake.png. Nothing installed matplotlib, and CI never imported the
       plotting code.
     - `make wake` and `make unit` first install NumPy, matplotlib and KLayout's module where
       they are missing, with the same step that .ci/run uses.
     - tests/test_plots.py draws the wake-up plot with doc/plots.py's own code from a known wave in
       tests/cases and checks the picture, so CI fails when plotting stops working. `make wake` on a
       fresh clone.
     - closed. On a fresh clone of commit 9c865e6 with an empty HOME, `make wake` extracted the
       core, ran the model's runs and the lock run, printed code 6, locked, 12.91 ns, 1899 mVpp and
       7.745 mA, and drew its plot.
   * - U2
     - high
     - All of M_inj's current reached the met3 vssa lines through 4 via2 cuts, 0.67 mA a cut at
       ff_hot against the kit's 0.48 mA at 90 C, and its inner met1 source straps carried 3.4 mA/um
       against 2.8. The path also put several ohms of metal in M_inj's source, which the
       capacitance-only extraction never sees.
     - M_inj keeps six fingers of 4 um, because twelve of 2 um lose 9% of the extracted tail to
       the narrow-width effect. Its drain current leaves through met2 over the lower half of the
       strip and its source current through met2 over the upper half, into a met1 and met2 plate
       with 8 via2 at each of two 1.8 um vssa lines, and cs reaches met3 through 12 via2 (its 6
       were also over). Limits are the tech LEF's, derated by 0.8 for 95 C.
     - The datasheet's current-density table (every DC path of the core at ff_hot), and core
       bench runs at ff_hot and ss_cold with the source resistance that the kit's model does not
       hold put in M_inj's source.
     - closed. The worst segment runs at 0.85 of its derated limit (M_inj's met1 straps), 0.94 at
       3.0 mA. The source path is about 6.7 ohm by hand and 7.46 ohm in Magic's resistance probe,
       but the kit's nfet_01v8 already holds 2.72 ohm of it (nrs times rsh, 16.3 ohm a 4 um
       finger), and the schematic replica holds its own 14.6 ohm likewise. About 4.0 ohm is left:
       1.6 ohm of wiring from the mcons on and 2.4 ohm of contacts beyond the kit's figure, since
       the six fingers share four source columns. 4.0 ohm in a copy of the merged netlist took the
       core bench's tail from 2.729 to 2.605 mA at ff_hot and from 1.052 to 1.011 mA at ss_cold
       (commit 7f60dff).
   * - U4
     - medium
     - Magic keeps capm on its own plane and counts the met4 over every MIM against its met3
       plate, 58 fF on each tank node of the core's 341 fF, so the extracted tank ran 1.4 to 1.7%
       slower than the layout would, and the model and code picks followed it.
     - Checked against the kit's MIM model (one capacitor from plate to plate with its fringe) and
       the tech file (84.03 aF/um2 met4 over met3 overlap). The core is signed off on a netlist
       written from Magic's at build time, through the `extracted` key, that subtracts that term
       from each MIM's plate-to-plate capacitor.
     - A unit test of the correction on a known area. `make tuning` on the schematic, Magic's
       netlist and the merged netlist. The band's ends with the model's code on both netlists.
     - closed. 4.8 GHz at ss_cold locks at code 0 on both netlists (13.26 ns on Magic's at commit
       bf13ffb, 16.78 ns on the merged one in the CI run of commit 9c865e6), and 4.2 GHz at ff_hot
       at code 13 on Magic's (10.16 ns) and code 15 on the merged one (10.16 ns). The merged core
       runs 1.3 to 1.8% faster than Magic's netlist in `make tuning` (commit 3b0eca8).
   * - U7
     - low
     - Each pair finger, 4 by 0.15 um, was contacted at one end, about 78 ohm of gate resistance a
       device against the pair's 99 ohm 1/gm, which no simulation saw.
     - Every pair finger is contacted at both ends, with one gate bar segment to each run of like
       units, so ABBABAAB and the dummies stay.
     - DRC and LVS of the core in CI, and Magic's resistance extraction as a probe.
     - closed. About 26 ohm a device by hand, 65 ohm in Magic's probe against 111 ohm before
       (commit 7c4bc2a).
   * - U8
     - low
     - Each bank switch had an even finger count, so both end diffusions sat on its n-side node:
       b_n carried 0.9 um2 more diffusion than b_p and out_n 4.3 fF more than out_p at code 0. The
       schematic copied it, so LVS could not see it.
     - Each switch is two half strips, the n half mirroring the p half with the nodes swapped, and
       the schematic gives equal ad and as.
     - LVS of the core (sizes within 1%), and the extracted diffusion of each bank node.
     - closed. b_p and b_n carry 1.74, 2.58, 4.26 and 7.62 um2 each for bits 0 to 3.
   * - U1
     - medium
     - The pin table gave no load limit. At ss_cold, 4.8 GHz, code 0, the macro locked with 80 fF
       more on each tank side, at 82 degrees, and lost lock with 110 fF, while the bench's lane
       load is 31 fF a side.
     - The outputs take 31 to 100 fF a side, wire included. The fixed tank MIMs give up 36 fF a
       side beyond the tank coil's share, so that both load ends reach the band.
     - The lock bench's heavy-load case (4.8 GHz at ss_cold with 100 fF a side, at the code
       nearest half the input with that load) under the project's lock_heavy_load row, and its
       4.2 GHz run at ff_hot with the lane load alone under lock_light_load.
     - closed. At ss_cold the code nearest 4.8 GHz with 100 fF a side is 1 (code 0 free-running at 2.429 GHz with that load), and it locks in 13.68 ns; at ff_hot code 15 locks 4.2 GHz with the lane's load alone (CI run of commit 2cc43fb).
   * - U3
     - high
     - Both coils were lumped series L-R, so the peaking network resonated at inj_d on about
       125 fF, the order of a real coil's own capacitance. With 60 fF from each end of Lp to ground
       the pair current over a short fell to 1.31 at tt and 1.25 at ss_cold, 4.8 GHz.
     - The coils' pi models of V2, with Lp and the drain trim chosen again with the coil's ends in
       the network and the fixed tank MIMs cut by what the tank coil brings.
     - The injection deck at the three corners, the peaking row at tt, and every row again.
     - closed. See V2. Every row holds with the coils' pi models (CI run of commit 2cc43fb).
   * - U5
     - medium
     - With code 15 in power-down and 0 from pd release (ss_cold, 4.8 GHz), the lock phase stayed
       8.9 degrees from the steady-code run's at 50 ns and 8.4 degrees at 385 ns, because the
       rectified tank swing held the off bits' bank nodes near 0 V against 93 kohm and a driver
       that gives 0.1 uA at ss_cold. The settle measure passed it, since it compares each run
       with its own final phase.
     - Each off bit has a divider of its own while awake, switched at both rails and off in
       power-down, which costs about 80 uA at code 0 and nothing in power-down. The lock bench
       changes the code from 15 to the model's 4.8 GHz code at pd release and judges the phase
       against the steady run's (measure.code_wake, with unit tests).
     - The project's code_change_wake row at ss_cold, and the codewake bench at any corner
       (`signoff sim sweeps/halver_sweeps.toml codewake`).
     - closed. Code 15 to code 2 at 4.8 GHz, ss_cold: within 5 degrees of the steady run's phase from 22.0 ns, 2.21 degrees off at the end (CI run of commit 2cc43fb). Before the dividers the codewake bench gave no settling at all at ss_cold and 55.9 ns at tt.
   * - U6
     - high
     - The pin table gave only a minimum input. At ff_hot, 4.8 GHz, code 4, M_inj's drain reached
       2.041 V at 1.2 Vppd on every wake (202 ps above 1.95 V while carrying 1.0 mA), because the
       buffer's single pair did not limit there.
     - The input takes 0.5 to 1.2 Vppd from 50 ohm a side. A preamplifier switches a limiting
       pair fully from 0.5 Vppd at every corner, so the drive at ff_hot rises 12.5% from 0.6 to
       1.2 Vppd where it rose 63%.
     - The lock bench's small-input runs at ss_cold and large-input runs at ff_hot, under the
       project's lock_small_input and lock_large_input rows, with their stress in device_stress;
       code 0 at 4.8 GHz runs with 1.2 Vppd at every corner.
     - closed. At ff_hot with 1.2 Vppd both band ends lock and the largest device voltage is 1.930 V (a bank switch, which follows the tank's swing); at ss_cold with 0.5 Vppd both ends lock within 15.9 ns (CI run of commit 2cc43fb).
   * - V1
     - high
     - Extracting every block breaks the CPU budget. Pinned to two cores, CI on a clean clone of
       commit 65e7198 took 156 minutes and 297 CPU minutes, over its 120-minute limit, and Magic's
       finger-per-device netlist made every run of the core about 22% slower.
     - Each drawn block is simulated from a finger-merged netlist written at build time
       (halver/merged.py, with unit tests), which must match the schematic in signoff's LVS. Every
       command bench records the CPU time of each of its ngspice runs, and CI prints a table of them.
       The mismatch samples pick their codes from one free-running run in place of two.
     - Clean-clone CI on all cores of an idle machine (CPU minutes) and pinned to two cores (wall
       time), in the datasheet's run-time section, and the comparison of the merged netlist with
       Magic's on the same cases.
     - closed. On clean clones of commit 9c865e6 with an empty HOME, CI took 13.5 minutes and 98.0
       CPU minutes on all eight cores of an idle machine, and 51.8 minutes (99.6 CPU minutes)
       pinned to two cores with HALVER_JOBS=2. The largest bench at one corner, lockmap at tt, took
       14.5 CPU minutes.
   * - V2
     - high
     - A coil whose Q of 10 sits in its series R alone, with substrate loss added on top, is not
       the specification's coil. With a substrate resistance of about 80 ohm to 2.7 kohm an end,
       the injection gain falls to 1.37 to 1.55 and the code 8 range ratio to about 1.25 to 1.37.
     - Both coils are pi models of met5 spirals over a patterned poly shield (Yue and Wong), with
       each end's capacitance to the shield and the underpass capacitance from the kit's layer
       stack and no substrate resistance, and R sets the whole model's Q to 10. Lp is 8 nH and the
       drain trim a 5 um MIM, chosen with the coil's 59 fF ends in the network. The fixed tank
       MIMs give up the tank coil's 182 fF a side (Coils, in the datasheet).
     - The injection deck at three corners, then the peaking row.
     - closed. The least pair-current ratio over the band is 2.08 at tt, 2.22 at ss_cold and 1.79
       at ff_hot (injection deck, commit ef3d3b6), and in the CI run of commit 2cc43fb it is 2.10
       at tt and the code 8 range ratio is 1.955 on the core's schematic. With the coil's ends
       taken away with it in place of a strap, the ratio came to 1.51 (one peaking run on a copy
       of the model, not kept).
   * - V3
     - high
     - The buffer did not limit at ff_hot, so 1.2 Vppd would take the 1.927 V stress to about 2.0 V.
     - The limiting buffer of U6. The ff_hot swing was not cut, because the buffer limits.
     - The stress goal over the 1.2 Vppd runs from pd release at 4.2 and 4.8 GHz at ff_hot.
     - closed. 1.930 V at 4.8 GHz and 1.926 V at 4.2 GHz from pd release with 1.2 Vppd at ff_hot (CI run of commit 2cc43fb).
   * - V4
     - medium
     - Three locked block rows could not fail for their own blocks: a free-running swing at
       code 15 exercises none of the support's bank drivers, a lock at a window's centre holds
       until the buffer's drive falls to 11 to 26%, and the bias row watched a reference at
       45 uA against 5 uA while the lines that set wake-up went unmeasured.
     - ilfd_support: lock after the code changes at pd release, judged against the steady
       code's phase (ss_cold). inbuf: lock at the band's top at ss_cold with the smallest input
       and the largest load. bias: the latest line's time to 98% after pd falls, 10 samples, with
       each line loaded by the gates that it feeds.
     - support_rest (codewake bench), inbuf_lock (drive bench) and bias_lines (start-up deck),
       each in its drawn block's configuration, with the bias's figure held at every corner by a
       row of the project's own because the locked row samples tt alone.
     - closed for each block alone: 25.54 ns at ss_cold (support, commit 7fd6afc), locked in
       13.47 ns (buffer, commit 9330296) and 17.25 ns at worst over 30 samples (bias, commit
       5415553). The macro's own configuration simulates all six drawn blocks' layouts (CI run
       of commit 24acb1b).
   * - M1
     - high
     - The model's edges lay up to 9 MHz (code 15, 9 to 19 MHz) inside the transistors'. The fit
       took the mean of steps that were still converging as settled points, let a slow slip pass
       as held (code 5's +4.6% step at tt, 0.198 rad against a 0.2 rad test), and extrapolated the
       high edges of codes 7 and 9 to 15 past the last step, so code 9's window ended 0.2 MHz below
       the lock map's 4.5 GHz, where the transistors lock.
     - Each side of the parameter run is walked out to its first step whose phase increments do
       not die out. Converging steps are fitted at their settled phase and half the input, the
       slowest cycle of the first high step that slips is added as a point near the relation's
       peak, each edge is clamped between the last converging step and the first slipping one,
       and steps at +5.1%, +5.6% and -6.4% bracket every edge.
     - Unit tests on the converging and slipping steps of codes 9 and 5 at tt, typed from the
       lock map's runs into tests/cases, on a synthetic first-order record with known edges
       (within 1 MHz), and on the walk, the clamp and the slowest cycle. The lock_map row at tt,
       the model_agreement row at every corner, and lockrange's and `make searches`' edge errors.
     - open. On the six drawn blocks the lock map matches in all 48 bits, the edges of codes 0,
       8 and 15 lie 1.7 to 3.0 MHz from the searched ones at tt and up to 9.3 MHz at ss_cold, and
       the ranges agree within 4.4% (CI run of commit 24acb1b). A low edge walk in fine steps
       places each low edge, because the relation does not. The low edge depends on how it is
       approached, and three other methods did no better (Design failures, Model and test logic).
       The budget is the plan's, not a row, and lockrange prints every edge's error in each CI
       run.
   * - W1
     - high
     - With every block drawn, the lock map missed code 6 at 4.8 GHz.
     - A low edge walk; fixed MIMs 15 um.
     - lock_map on the drawn macro.
     - closed, 13.5 MHz margin (CI run of commit 24acb1b).
   * - M2
     - medium
     - lockrange halved a 0.45% bracket about the model's edge twice, leaving cells of about
       11 MHz, and its first probe was the model's edge, so an error of 0 meant only "within one
       cell". Its runs were judged from 10 ns after the step, so near a low edge a lock that
       still rang read unlocked, and codes 0 and 8 seemed to fail at the model's low edges.
     - Two runs 1 MHz either side of each model edge, and where one fails a bisection beyond it
       in a 0.3% bracket, to 2 MHz at tt and 4 MHz elsewhere, in at most 12 runs. The runs are
       judged from 30 ns after the step (94 ns), which gave the verdicts of 224 ns runs at 52 of
       53 points near the edges at tt. Each edge's bracket is printed beside its error.
     - Unit tests of the search on a known window (2 runs within 1 MHz, a factor of 2 in the
       probe offset, swapped probes, edges 3 to 27 MHz off, a moved bracket, the run budget and
       garbled inputs). lockrange at the three corners and `make searches` at tt.
     - closed. At tt the six brackets of codes 0, 8 and 15 are 1.3 to 2.0 MHz wide, and at
       ss_cold and ff_hot 2.0 to 3.8 MHz (CI run of commit 9c865e6).
   * - M3
     - low
     - The layout notes put 4.95 ohm of contacts and diffusion in M_inj's source as if none were
       simulated, and said that the replica's schematic had no contact resistance, but the kit's
       nfet_01v8 holds nrs times rsh (2.72 ohm for M_inj, 14.6 ohm for the replica).
     - Only the wiring (1.6 ohm) and the contacts' excess over the kit's lumped figure (2.4 ohm,
       because six fingers share four source columns) are counted, 4.0 ohm in all, and the notes
       are corrected.
     - The core bench at ff_hot and ss_cold with 4.0 ohm in M_inj's source in a copy of the merged
       netlist, beside the merged netlist itself (commit 7f60dff).
     - closed. The tail falls from 2.729 to 2.605 mA at ff_hot and from 1.052 to 1.011 mA at
       ss_cold, so the simulated tail is about 4.5% high (datasheet, Layout, Source resistance).
