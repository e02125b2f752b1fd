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

Every analog block is a hand-written SPICE subcircuit under `ip/`, one block a file, on nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The two coils are lumped models in `ip/coils.spice`, and the top level is `ip/halver.spice`.

The ILFD core is drawn. `layout/ilfd_core.py` draws `ip/ilfd_core.spice` with klayout.db: the cross-coupled pair (common-centroid, with dummies), M_inj on the tank's axis, its drain trim MIM, the 4-bit bank (MIMs, switches, pull-downs and bank-node resistors, mirrored about the axis), the fixed tank MIMs and the tank shunt. The parts around it stay a schematic leaf, `ip/ilfd_support.spice`: M_inj's replica, its coupling MIM and bias resistor, the code-line filters, the mid-rail divider and the bank drivers. The core measures 76.5 by 66.6 um.

The datasheet is `doc/datasheet.md`, the design review table `doc/design_review.rst`, and the design failures met so far `doc/failures.md`.

## Results

Every figure below is from one run: `.ci/run` on a clean clone of commit 0d1e57d, which ran `signoff run` on `signoff/halver.toml` and `signoff/ilfd_core.toml`. The first ended SIGNOFF OPEN (not signed off) and the second SIGNOFF PASS. The core is simulated from its extracted layout (capacitance only) with the other blocks as schematics, with junction areas and estimated wire loads. The peaking row stays on the core's schematic, and the start-up rows run the bias alone. The worst corner is given.

| row | limit | worst | where | core |
| --- | --- | --- | --- | --- |
| lock at 4.2, 4.5 and 4.8 GHz from pd release, with the code nearest on the free-running tuning line (until the model picks it) | locked | locked | every corner | extracted |
| whole circuit: locked with f_in/32 at div_clk | 1 | 1 | every corner | extracted |
| locking range, code 0 / 8 / 15 | at least 5% | 8.25% / 10.21% / 10.89% | tt | extracted |
| code 8 range with Lp over Lp shorted | at least 1.5 | 1.600 | tt | schematic |
| differential swing at the prescaler input, locked | at least 400 mVpp | 1179 mVpp | ss_cold | extracted |
| differential swing at the prescaler input, code 15 free-running | at least 400 mVpp | 657 mVpp | ss_cold | extracted |
| pd release to phase within 5 degrees | at most 50 ns | 15.40 ns | ss_cold | extracted |
| supply current, locked at 4.5 GHz | at most 18 mA | 7.74 mA | tt | extracted |
| power-down current | at most 10 uA | 5.76 uA | ff_hot | extracted |
| reference current after a supply ramp, 10 samples | at least 5 uA | 45.1 uA | ss_cold | bias alone |
| reference current 20 ns after wake-up, 10 samples | at least 5 uA | 45.1 uA | ss_cold | bias alone |
| drawn core: DRC in KLayout's deck and Magic's full rules, LVS | 0 errors, match | 0 errors, match | | drawn |
| model against transistors, codes 0, 8, 15 | at most 15% | not built | | |
| lock map against per-code sweeps | 0 | not built | | |
| test logic bench, reset test, slack, routing | | not built | | |

Stretch rows and the project's own rows and goals:

| row | limit | worst | where |
| --- | --- | --- | --- |
| band covered, low edge (code 15) | at most 4.0 GHz | 3.671 GHz | tt |
| band covered, high edge (code 0) | at least 5.0 GHz | 5.180 GHz | tt |
| wake-up | at most 25 ns | 13.35 ns | tt |
| whole circuit at 4.2 and 4.8 GHz with the kit's mismatch, 10 samples | 1 in every sample | 1 in every sample | ss_cold |
| largest device voltage (goal) | at most 1.95 V | 1.923 V | ff_hot |
| pair current with Lp over Lp shorted (goal) | at least 1.3 | 1.77 | tt |

What is not built yet is listed in `signoff/pending`, which CI prints. The run took 118.2 CPU minutes (user plus sys, with an empty HOME) and 16.0 minutes on 8 cores.

## Use

Run the whole circuit at typical, from pd release, at 4.2, 4.5 and 4.8 GHz (about 8 CPU minutes, 3 on 8 cores):

    make typical

Run the unit tests and then the whole sign-off on every configuration in `signoff/`:

    make test

Other targets:

| target | what it does |
| --- | --- |
| `make layout` | draws the core into build/gds/ilfd_core.gds |
| `make layout-png` | draws the core and renders doc/layout.png |
| `make sim BENCH=lockrange CORNER=ss_cold` | one bench at one corner |
| `make tuning` | every code's free-running frequency, schematic and extracted, at the three corners |
| `make windows` | codes 0, 8 and 15 searched on the core's schematic at tt |
| `make spread` | the bias currents over 100 mismatch samples at ss_cold |
| `make crossed` | each block's shortest bench at the crossed corners |
| `make cosim F_IN=4.5` | the test logic, in Verilator through ngspice's d_cosim, scanning every code of the whole macro at tt and shifting out its lock map |

The last five run outside CI, from `sweeps/halver_sweeps.toml`, and all but `make cosim` print markdown tables. The plots in `doc/` are made by `python3 doc/plots.py` from the outputs of a signoff run and of `make tuning` and `make windows` in `build/`, with matplotlib.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), Python 3 with NumPy, Verilator for `make cosim`, and the SKY130 PDK under `$PDK_ROOT`. `signoff run` judges every row of the specification at every corner and prints a verdict as its last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, which CI prints.
