# fujin-halver

fujin-halver is a divide-by-two injection-locked frequency divider hard macro on SKY130. It takes the 4.2 to 4.8 GHz differential clock of a SerDes PLL and gives the 2.1 to 2.4 GHz half-rate clock of a 5 Gb/s optical lane. An NMOS cross-coupled LC oscillator with a 4-bit MIM bank is locked by tail injection through a series peaking coil. A CML divide-by-16 prescaler and a CML-to-CMOS converter give the test logic a clock at f_in/32, so a tester can map which bank codes lock. The macro runs from one 1.71 to 1.89 V supply from -40 to 95 C, and it has a power-down pin.

```
 clk_in_p/n --> [inbuf] --AC--> [ilfd_support] --> inj_g         vdda
                   ^                                 |              |
 pd --> [bias] ----+ tail lines      code[3:0] --> [ilfd_support] --> cg, bk
          |                                          |         [tank coil, centre tap]
          |                  [peaking coil Lp]       |           |               |
          |                     | inj_d    cs        v         out_p           out_n ---> lane clock buffer
          v                     +------- [ilfd_core: pair, bank, M_inj, drawn] ---+
     [cml2cmos] <-- [prescaler /16] <--AC-- out_p/out_n
          |
          v div_clk (f_in/32)
```

Every analog block is a hand-written SPICE subcircuit under `ip/`, one block a file, on nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The two coils are pi models of met5 spirals over a patterned shield in `ip/coils.spice`, with their winding and shield capacitance, and the top level is `ip/halver.spice`. The input takes 0.5 to 1.2 Vppd from 50 ohm a side through a preamplifier and a limiting pair, and each output drives 31 to 100 fF.

The ILFD core is drawn. `layout/ilfd_core.py` draws `ip/ilfd_core.spice` with klayout.db: the cross-coupled pair (common-centroid, with dummies), M_inj on the tank's axis, its drain trim MIM, the 4-bit bank (MIMs, switches, pull-downs and bank-node resistors, mirrored about the axis), the fixed tank MIMs and the tank shunt. The core measures 76.5 by 66.6 um, and every DC path in it is within the kit's electromigration limits at 95 C. `make merged` extracts it with Magic and writes the netlist that every bench simulates (`halver/merged.py`): parallel fingers merged into copies of one finger, and the met4 over each MIM, which Magic counts against the MIM's met3 plate, taken out. Three more leaf blocks are drawn on the same primitives (`layout/primitives.py`) and signed off each in a configuration of its own: the core's support block (`layout/ilfd_support.py`, 66.9 by 64.6 um, M_inj's replica at its north edge on the core's axis, the code slices in bit order), the input buffer (`layout/inbuf.py`, 69.8 by 56.5 um, both pairs common-centroid and its signal path mirrored) and the prescaler (`layout/prescaler.py`, 84.1 by 77.0 um, its eight latches in mirrored master-slave pairs). The bias (`layout/bias.py`, 87.6 by 28.2 um, the multiplier common-centroid and the line units in one symmetric row) and the converter (`layout/cml2cmos.py`, 14.6 by 14.7 um) are drawn and signed off the same way. The macro's configuration simulates all six drawn blocks from their merged netlists, with no wire estimates inside them, and estimates only the wires between blocks from the floorplan.

The datasheet, the design review table and the note of design failures met so far (Design failures) are kept in `doc/`.

## Quick start

Run the whole circuit at tt from pd release at 4.5 GHz, with the code that the model picks (2.6 minutes on six cores on a fresh clone of commit 24acb1b, with the two-core CI run beside it). It prints the lock verdict, the settle time, the swing at the prescaler input and the supply current, and draws the wake-up into build/sweeps/wake.png:

    make wake

It installs NumPy and matplotlib where they are missing, draws and extracts every drawn block, runs the model's parameter runs for the two codes on either side of the input, and then the macro from pd release for 70 ns. On a fresh clone of commit 24acb1b with an empty HOME it printed code 7, locked, 11.82 ns to 5 degrees (the model said 14.4 ns), 1946 mVpp and 8.682 mA, and drew the plot.

## Results

Every figure below is from one run: `.ci/run` on a clean clone of commit 24acb1b, which ran `signoff run` on every configuration in `signoff/`. All seven ended SIGNOFF PASS. In the macro's rows the six drawn blocks (core, support block, input buffer, prescaler, converter and bias) are simulated from their extracted layouts (capacitance only, fingers merged), the wires between blocks are estimated from the floorplan, and the coils are pi models of met5 spirals. The last column says which blocks each row simulates from their layouts. The model's rows compare the real-number model (with parameters from runs of the extracted macro) with the extracted transistors, and the logic rows come from the logic bench and the routed logic. The worst corner is given.

| row | limit | worst | where | from layouts |
| --- | --- | --- | --- | --- |
| lock at 4.2, 4.5 and 4.8 GHz from pd release, with the model's code | locked | locked | every corner | all six blocks |
| whole circuit: locked with f_in/32 at div_clk | 1 | 1 | every corner | all six blocks |
| locking range, code 0 / 8 / 15 | at least 5% | 7.88 / 8.80 / 9.15% | tt | all six blocks |
| code 8 range with Lp over Lp shorted | at least 1.5 | 1.921 | tt | all but the core, which is its schematic |
| differential swing at the prescaler input, locked | at least 400 mVpp | 1256 mVpp | ss_cold | all six blocks |
| differential swing at the prescaler input, code 15 free-running | at least 400 mVpp | 827 mVpp | ss_cold | the core, in its own configuration |
| pd release to phase within 5 degrees | at most 50 ns | 19.70 ns | ss_cold | all six blocks |
| supply current, locked at 4.5 GHz | at most 18 mA | 8.68 mA | tt | all six blocks |
| power-down current | at most 10 uA | 5.62 uA | ff_hot | all six blocks |
| model against transistors, ranges of codes 0, 8, 15 | at most 15% | 4.38% | ss_cold | all six blocks, and the model fitted on them |
| lock map against per-code transistor runs, 4.2 / 4.5 / 4.8 GHz | 0 | 0 | tt | all six blocks, and the model fitted on them |
| reference current after a supply ramp, 10 samples | at least 5 uA | 44.6 uA | ss_cold | the bias alone |
| reference current 20 ns after wake-up, 10 samples | at least 5 uA | 44.7 uA | ss_cold | the bias alone |
| logic bench around the model, failed checks | 0 | 0 | | none (logic) |
| reset test in Icarus, unknown outputs | 0 | 0 | | none (logic) |
| setup / hold slack, slow and fast, 5% derate | at least 0 ns | 0.161 / 0.150 ns | slow / fast | routed logic |
| routing and antenna violations | 0 | 0 | | routed logic |
| drawn core: DRC in KLayout's deck and Magic's full rules, LVS | 0 errors, match | 0 errors, match | | the core |

Stretch rows and the project's own rows and goals, every one on all six drawn blocks' layouts:

| row | limit | worst | where |
| --- | --- | --- | --- |
| band covered, low edge (code 15) | at most 4.0 GHz | 3.821 GHz | tt |
| band covered, high edge (code 0) | at least 5.0 GHz | 5.310 GHz | tt |
| wake-up | at most 25 ns | 12.31 ns | tt |
| whole circuit at 4.2 and 4.8 GHz with the kit's mismatch, 10 samples | 1 in every sample | 1 in every sample | ss_cold |
| largest device voltage, every lock run including 1.2 Vppd (goal) | at most 1.95 V | 1.936 V | ff_hot |
| pair current with Lp over Lp shorted (goal) | at least 1.3 | 2.11 | tt |
| lock at 4.2 and 4.8 GHz with 0.5 Vppd (goal) | locked | locked | ss_cold |
| lock at 4.2 and 4.8 GHz with 1.2 Vppd (goal) | locked | locked | ff_hot |
| lock at 4.8 GHz with 100 fF a side (goal) | locked | locked | ss_cold |
| lock at 4.2 GHz with the lane's 31 fF a side alone (goal) | locked | locked | ff_hot |
| code 15 in power-down, the model's code from pd release, to 5 degrees of the steady run (goal) | at most 50 ns | 22.8 ns | ss_cold |

Four planted faults are caught: a start-up slip in the bias (startup rows), a lock-compare slip in the test logic (logic bench), a bank MIM drawn at the next bit's size (LVS of the core), and M_inj's replica drawn twice as wide, which halves the tail (the core's swing row). The run took 151.6 CPU minutes (user plus sys, with an empty HOME) and 22.4 minutes on 8 cores, and 78.4 minutes (152.3 CPU minutes) pinned to two cores with HALVER_JOBS=2, with the same figures.

Each drawn block is signed off alone in a configuration of its own, with zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match and its locked row, around its extracted layout with the other blocks on their schematics. From the same CI run of commit 24acb1b:

| block | row | limit | figure | corner | area (um2) | wiring (fF) |
| --- | --- | --- | --- | --- | --- | --- |
| ilfd_core | swing at the prescaler input, code 15 free-running | at least 400 mVpp | 826.7 mVpp | ss_cold | 5093 | 230.0 |
| ilfd_support | code change at pd release to 5 degrees of the steady lock | at most 50 ns | 27.64 ns | ss_cold | 4319 | 230.9 |
| inbuf | lock at 4.8 GHz with 0.5 Vppd and 100 fF a side | locked | locked | ss_cold | 3944 | 182.9 |
| prescaler | div_clk at f/16 from 400 mVpp at 2.1 and 2.4 GHz | 1 | 1 | every corner | 6468 | 558.1 |
| cml2cmos | the same, with the converter drawn | 1 | 1 | every corner | 213 | 40.6 |
| bias | latest line to 98% after pd falls, 10 samples | at most 25 ns | 12.41 ns (tt); 17.25 ns at ss_cold in the project's own row at every corner | tt | 2474 | 315.3 |

A planted layout fault in the bias, its multiplier's last K unit drawn one finger short, is caught by LVS.

`signoff/pending`, which CI prints, is empty: every block is drawn and meets its own row, and the macro's rows hold on all six layouts. The model's window edges lie within 3.0 MHz of the transistors' at tt, where the lock map is taken, and up to 9.3 MHz from them elsewhere (lockrange, code 0's low edge at ss_cold), against the plan's edge budget of 1 MHz. The lockrange bench prints every edge's error in each run, and the datasheet's model section gives the method and its limits. The bank is placed so that at tt every edge lies at least 13.5 MHz from the lock map's test frequencies.

## Use

The whole circuit at typical, from pd release at 4.2, 4.5 and 4.8 GHz with the model's codes, with the model's parameter runs, as the lock bench does at tt:

    make typical

Run the unit tests and then the whole sign-off on every configuration in `signoff/`:

    make test

Other targets:

| target | what it does |
| --- | --- |
| `make layout` | draws every drawn block into build/gds/ |
| `make merged` | draws and extracts every drawn block, and writes the merged netlists in build/merged/ that the benches simulate |
| `make layout-png` | draws every drawn block and renders its picture in doc/ |
| `make sim BENCH=lockrange CORNER=ss_cold` | one bench at one corner |
| `make flow` | the test logic through the OpenROAD flow on sky130hd, with its slack and violations |
| `make tuning` | every code's free-running frequency on the schematic, Magic's netlist and the merged netlist, at the three corners |
| `make windows` | codes 0, 8 and 15 searched on the core's schematic at tt |
| `make bandmap` | every code's window from the model at the three corners, against the band |
| `make searches CORNER=tt` | every code's window searched on transistors at one corner, beside the model's, in MHz |
| `make ripple` | the locked output phase against 10 mV of supply ripple from 21 MHz to 3.1 GHz, at ss_cold and ff_hot |
| `make spread` | the bias currents over 100 mismatch samples at ss_cold |
| `make crossed` | each block's shortest bench at the crossed corners |
| `make cosim F_IN=4.5` | the test logic, in Verilator through ngspice's d_cosim, scanning every code of the whole macro at tt and shifting out its lock map |

`make wake` and the last eight run outside CI, from `sweeps/halver_sweeps.toml`, and all but `make cosim` print markdown tables. The plots in `doc/` are made by `python3 doc/plots.py` from the outputs of a signoff run and of `make tuning` and `make bandmap` in `build/`, with matplotlib.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), Python 3 with NumPy and matplotlib, Icarus Verilog and Verilator for the model and the test logic, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for the logic's flow, and the SKY130 PDK under `$PDK_ROOT`. `signoff run` judges every row of the specification at every corner and prints a verdict as its last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, which CI prints.
