Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation. The first
review gave R1 to R10 and the second gave S1 to S3. Each finding is kept here with the run or
test that now covers it. A status of "open" means the covering run exists but the finding is not
yet closed by it; "not built" means the part it concerns does not exist yet. Figures in the
status column are from the run named in the README (.ci/run on a clean clone of commit c5b73bb).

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
       switches and the stage-1 clock pair (stress_max_v), held to 1.95 V by a goal.
     - closed on the schematic: worst stress 1.93 V at ff_hot (bank switch gate to drain), least swing 1310 mV at ss_cold
   * - R2
     - high
     - Peaking tuned against the cs node does almost nothing, because M_inj drives inj_d as a
       current source. The range ratio came out near 1.2 against 1.5.
     - Lp and the capacitance at inj_d (M_inj's drain plus a MIM trim) are sized together as a
       network.
     - The injection bench gives the pair current with Lp in over Lp shorted at 4.2, 4.5 and
       4.8 GHz, held to 1.3 by a goal. The lock bench prints the least V(inj_d) minus M_inj's Vdsat.
     - closed on the schematic: least current gain ratio 1.79 at tt, range ratio 1.61, least M_inj headroom 411 mV at ss_cold
   * - R3
     - high
     - A model built from a derived injection ratio cannot meet 15% agreement or a clean lock map.
     - Locking strength measured per code and per side from locked runs.
     - Model tests and the model_agreement and lock_map rows.
     - not built
   * - R4
     - medium
     - A code pulled just outside its window reads locked at short windows, and a stopped div_clk
       leaves the last count in place.
     - Windows of 4096 reference cycles or more for the map; counter cleared from the reference
       side before each window.
     - Logic bench cases.
     - not built
   * - R5
     - medium
     - Nothing breaks the latches' symmetry in a noiseless transient.
     - Seeded noise currents, sized from .noise, across the tank and every latch output pair.
     - The lock bench prints the first div_clk edge after pd release, and at tt runs 4.5 GHz with
       three seeds, each of which must give f_in/32.
     - closed: the three seeds at tt each give f_in/32, with the converter settled 12.6 to 15.0 ns after pd release; its first edge, 0.2 ns after release, is a spurious one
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
     - Bias near 0.5 mA; line settling budgeted at ss_cold.
     - The lock bench prints each line's time to 98% after pd release (t98_ns_*), at every corner.
     - open: six lines settle in 8.1 to 8.8 ns at ss_cold, but vbias_inj takes 20.9 ns because it charges both injection coupling networks; wake-up is still 19.8 ns
   * - R8
     - medium
     - The window and peaking benches left out the bias and the buffer, so ideal sources stood
       between blocks, and stage 1 lacked its load.
     - Every bench runs the whole macro with its bench loads, stage 1 is loaded by stage 2, and Lp
       is shorted by a parameter of the same netlist.
     - Every bench instantiates the top level. M_inj's DC current is printed by the lock bench
       (inj_dc_ma).
     - closed: M_inj carries 1.71 mA in code 8 free-running in both the lock and window benches at tt
   * - R9
     - medium
     - The CPU budget was about 60% low.
     - Searches start near the edge and take a fixed count of steps; each command bench runs
       only its share of the cores.
     - A whole timed run on eight cores, with each bench's time, in the datasheet.
     - closed: the whole run and each bench are timed in the datasheet
   * - R10
     - low
     - The fixed-capacitance bound was stated against the smallest tank capacitance.
     - Stated against the largest.
     - The free-running sweep at each corner (free_min_ghz, free_max_ghz) covers 2.1 to 2.4 GHz.
     - closed at tt (1.99 to 2.60 GHz); at ff_hot code 15 runs at 2.10 GHz, with no margin below the band
   * - S1
     - high
     - The stress goal never saw code 0 with the input driven, the highest swing a tester's scan
       gives.
     - The lock bench runs code 0 at 4.8 GHz with full drive at every corner, and its stress is in
       the goal.
     - stress_v_code0_4g8 in the lock bench.
     - closed on the schematic: 1.79 V at ff_hot for that run
   * - S2
     - high
     - A sine relation for the model puts lock edges over 10 MHz off, against a 1 MHz budget.
     - Fit the large-injection divide-by-two relation to several locked runs a side.
     - The model's own tests, when it is built.
     - not built
   * - S3
     - medium
     - A bisection inside a fixed bracket converges on the bracket's end when the edge lies
       outside it, which hides a model error.
     - Both ends of every bracket are simulated, the bracket widens until one end locks and the
       other does not, and the search fails if that never happens.
     - Unit tests of the window search (far end inside the window, no edge within the widenings,
       unlocked near end).
     - closed
