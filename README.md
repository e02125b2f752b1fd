# fujin-halver

fujin-halver is a divide-by-two injection-locked frequency divider hard macro on SKY130. It takes the 4.2 to 4.8 GHz differential clock of a SerDes PLL and gives the 2.1 to 2.4 GHz half-rate clock of a 5 Gb/s optical lane. An NMOS cross-coupled LC oscillator with a 4-bit MIM bank is locked by tail injection through a series peaking coil. A CML divide-by-16 prescaler and a CML-to-CMOS converter give the test logic a clock at f_in/32, so a tester can map which bank codes lock. The macro runs from one 1.71 to 1.89 V supply from -40 to 95 C, and it has a power-down pin.

```
 clk_in_p/n --> [inbuf] --AC--> M_inj gate                     vdda
                   ^               |                              |
 pd --> [bias] ----+ tail lines    | inj_d               [tank coil, centre tap]
          |                  [peaking coil Lp]             |               |
          |                        | cs                  out_p           out_n ---> lane clock buffer
          v                        +---- [ilfd_core: pair, 4-bit bank, M_inj] <-- code[3:0]
     [cml2cmos] <-- [prescaler /16] <--AC-- out_p/out_n
          |
          v div_clk (f_in/32)
```

Every analog block is a hand-written SPICE subcircuit under `ip/`, one block a file, on nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The two coils are lumped models in `ip/coils.spice`. The top level is `ip/halver.spice`. The datasheet is `doc/datasheet.md`, the design review table `doc/design_review.rst`, and the design failures met so far `doc/failures.md`.

## Results

Every figure below is from one run: `.ci/run` on a clean clone of commit c5b73bb, which ran `signoff run signoff/halver.toml` at tt, ss_cold and ff_hot and ended SIGNOFF OPEN (not signed off). All are schematic simulations with junction areas and estimated wire loads. The core is not drawn yet, so the rows that the specification sets on the extracted core are met on the schematic only. The worst corner is given.

| row | limit | worst | where |
| --- | --- | --- | --- |
| lock at 4.2, 4.5 and 4.8 GHz, from pd release | locked | locked | every corner |
| whole circuit: locked with f_in/32 at div_clk | 1 | 1 | every corner |
| locking range, code 0 / 8 / 15 | at least 5% | 8.3% / 10.6% / 11.1% | tt |
| code 8 range with Lp over Lp shorted | at least 1.5 | 1.61 | tt |
| differential swing at the prescaler input | at least 400 mVpp | 1310 mVpp | ss_cold |
| pd release to phase within 5 degrees | at most 50 ns | 19.8 ns | ss_cold |
| supply current, locked at 4.5 GHz | at most 18 mA | 7.24 mA | tt |
| power-down current | at most 10 uA | 5.76 uA | ff_hot |
| reference current after a supply ramp, 10 samples | at least 5 uA | 8.68 uA | ss_cold |
| reference current 20 ns after wake-up, 10 samples | at least 5 uA | 8.68 uA | ss_cold |
| model against transistors, codes 0, 8, 15 | at most 15% | not built | |
| lock map against per-code sweeps | 0 | not built | |
| test logic bench, reset test, slack, routing | | not built | |

Stretch rows and the project's own goals:

| row | limit | worst | where |
| --- | --- | --- | --- |
| band covered, low edge (code 15) | at most 4.0 GHz | 3.734 GHz | tt |
| band covered, high edge (code 0) | at least 5.0 GHz | 5.400 GHz | tt |
| wake-up | at most 25 ns | 13.97 ns | tt |
| largest device voltage (goal) | at most 1.95 V | 1.927 V | ff_hot |
| pair current with Lp over Lp shorted (goal) | at least 1.3 | 1.79 | tt |

What is not built yet is listed in `signoff/pending`, which CI prints.

## Use

Run the whole circuit at typical, from pd release, at 4.2, 4.5 and 4.8 GHz, after its free-running sweep (15 minutes in the run named above, beside the other benches):

    make typical

Run the unit tests and then the whole sign-off on every configuration in `signoff/`:

    make test

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Python 3 with NumPy, and the SKY130 PDK under `$PDK_ROOT`. `signoff run` judges every row of the specification at every corner and prints a verdict as its last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, which CI prints.

The plots in `doc/` are made by `python3 doc/plots.py` from the outputs of a signoff run in `build/`, with matplotlib.
