# fujin-halver datasheet

fujin-halver divides a 4.2 to 4.8 GHz differential clock by two with an injection-locked LC oscillator. The input is buffered by a resistor-loaded nfet pair and injected at the oscillator's tail through a 10 nH peaking coil, whose resonance with the drain trim at inj_d nearly doubles the injected current reaching the pair. A 4-bit binary MIM bank places the free-running frequency so that every input in the band has a code whose window covers it at every corner. A CML divide-by-16 prescaler and a CML-to-CMOS converter give div_clk at f_in/32, and a test sequencer on sky130_fd_sc_hd counts its edges against the tester's reference to map which codes lock. A real-number SystemVerilog model gives each code's window, pulled frequency, swing and wake-up time.

The core (pair, M_inj, bank, fixed tank MIMs, drain trim and tank shunt) is drawn, and every figure below that involves it comes from its extracted layout, with the other blocks as schematics with junction areas and estimated wire loads. The exceptions are named where they appear: the peaking comparison stays on the core's schematic, the start-up figures come from the bias alone, the model's figures come from the model with parameters from extracted runs, and the schematic columns of the tuning table come from the core's schematic with its wiring as estimated before it was drawn.

Unless a section names another run, figures are from the run named in the README (`.ci/run` on a clean clone of commit 3682b0b).

## Pins

| pin | direction | function |
| --- | --- | --- |
| clk_in_p, clk_in_n | in | 4.2 to 4.8 GHz clock, at least 600 mVppd from 50 ohm a side; AC-coupled inside |
| pd | in | power-down, high = off; 1.8 V logic |
| code0 to code3 | in | bank code, code0 the LSB; code 0 is the highest frequency; 1.8 V logic |
| out_p, out_n | out | half-rate tank outputs to the lane's clock buffer, DC level vdda |
| div_clk | out | f_in/32, rail to rail; held low in power-down |
| vdda, vssa | supply | 1.71 to 1.89 V |

The test logic's pins are in the Test logic section below.

## Operation

After pd falls the bias lines settle within 7 to 14 ns, depending on the corner, and the oscillator builds up from its own noise. The input pulls it into one of two lock states 180 degrees apart, either of which is correct for a divide-by-two. The bank code is the one whose window centre, from the model at the corner, lies nearest the input. The converter gives one spurious rising edge 0.2 to 1.3 ns after pd falls (0.3 ns at tt), before the prescaler runs. Its period is f_in/32 from 13 to 19 ns after pd falls.

In power-down the bias, every tail and the converter are off. Three resistive dividers stay on (the buffer's input common mode, the prescaler's clock common mode and the bank's mid-rail), so that wake-up waits for no coupling network. They draw most of the 5.8 uA that the macro takes in power-down at ff_hot.

## Specification rows

Each row at its worst corner. Lock, swing and wake-up come from the whole circuit started at pd release with the model's code.

| row | limit | worst | corner | from |
| --- | --- | --- | --- | --- |
| lock at 4.2, 4.5 and 4.8 GHz, model's code | locked | locked | every corner | extracted core |
| locking range, codes 0 / 8 / 15 | at least 5% | 7.97 / 9.75 / 10.64% | tt | extracted core |
| code 8 range with the peaking coil over with it shorted | at least 1.5 | 1.590 | tt | core's schematic |
| swing at the prescaler input | at least 400 mVpp | 1179 mVpp | ss_cold | extracted core |
| pd release to 5 degrees | at most 50 ns | 15.40 ns | ss_cold | extracted core |
| supply current | at most 18 mA | 7.74 mA | tt | extracted core |
| power-down current | at most 10 uA | 5.76 uA | ff_hot | extracted core |
| model against transistors, ranges of codes 0, 8, 15 | at most 15% | 3.65% | ff_hot | model and extracted core |
| lock map against per-code transistor runs | 0 codes | 0 | tt | model, logic and extracted core |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | logic around the model |
| setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.161 and 0.150 ns | slow, fast | routed logic |
| routing and antenna violations | 0 | 0 | | routed logic |
| reference current after a supply ramp and after wake-up, 10 samples | at least 5 uA | 45.1 and 45.1 uA | ss_cold | bias alone |
| band covered, low and high edge (stretch) | 4.0 and 5.0 GHz | 3.680 and 5.174 GHz | tt | extracted core |
| wake-up (stretch) | at most 25 ns | 13.49 ns | tt | extracted core |

The project's own rows and goals hold the device voltage to 1.95 V (1.927 V at ff_hot), the injection path's current gain over a shorted coil to 1.3 (1.77 at tt), the whole chain over mismatch (every one of 10 samples at ss_cold) and the core's free-running swing at code 15 to 400 mVpp (657 mVpp at ss_cold).

## Results by corner

Each lock run starts at pd release with 600 mVppd at the input, at the code that the model picks.

| figure | ss_cold | tt | ff_hot |
| --- | --- | --- | --- |
| free-running frequency, code 15 and code 0 (GHz) | 1.846 and 2.384 | 1.951 and 2.498 | 2.058 and 2.611 |
| model's code at 4.2 / 4.5 / 4.8 GHz | 6 / 3 / 0 | 9 / 5 / 2 | 13 / 8 / 4 |
| swing at the prescaler input, least locked run (mVpp) | 1179 | 1684 | 2242 |
| swing at the prescaler input, code 15 free-running (mVpp) | 657 | 1126 | 1801 |
| pd release to 5 degrees, worst (ns) | 15.40 | 13.49 | 11.35 |
| the model's wake-up at the same codes, worst (ns) | 18.6 | 14.9 | 15.2 |
| div_clk at f_in/32 after pd release, worst (ns) | 19.0 | 18.0 | 13.7 |
| supply current at 4.5 GHz (mA) | 5.07 | 7.74 | 11.45 |
| M_inj current, locked at 4.5 GHz (mA) | 1.15 | 1.76 | 2.66 |
| least V(inj_d) minus M_inj's Vdsat (mV) | 395 | 282 | 190 |
| largest device voltage (V) | 1.735 | 1.837 | 1.927 |
| largest device voltage, code 0 at 4.8 GHz (V) | 1.421 | 1.650 | 1.721 |
| bias lines, time to 98% (ns) | 11.6 to 14.3 | 6.6 to 7.8 | 9.4 to 10.7 |
| vbias_inj line, time to 98% (ns) | 12.2 | 11.0 | 10.6 |

At tt the injection path's current gain over a shorted coil is 1.92 at 4.2 GHz, 1.89 at 4.5 GHz and 1.77 at 4.8 GHz. Power-down current at ff_hot is 5.76 uA.

## Real-number model

`model/halver_model.sv` describes each bank code by its locking relation. With p = 2 theta_out - phi_in, the phase of the tank against the input at the input pins, a locked tank runs at

    f_in / 2 = f_c + K g(q),   g(q) = sin(q) / (1 + m cos(q)),   q = p - p0 - 2 pi tau (f_in - f_mid)

with its own K below and above the centre f_c. This is the large-injection relation of a tail current I(1 + n cos(2wt)) commuted by a hard-switched pair (m = n/3), and tau is the delay of the buffer, coupling and peaking network. The relation peaks at K / sqrt(1 - m^2) where cos(q) = -m, which sets each code's window. Outside the window the model integrates the slip of p to give the pulled tank frequency, and for the wake-up it adds the bias start-up, the oscillation build-up and the phase pull-in at N sqrt(wL^2 - dw^2) (Hong and Hajimiri, A General Theory of Injection Locking and Pulling in Electrical Oscillators, Part II) from a 90 degree start to 5 degrees. Its div_clk runs at the mean tank frequency over 16.

The parameters come from runs of the whole macro at the same corner, never from a window search:

| parameter | from |
| --- | --- |
| free-running frequency | one free-running run of code 0 that steps to code 15 at 32 ns, with 1/f^2 linear in the code |
| f_c, p0, m, K below and above, tau | one stepped run a code: the clock starts at twice the free-running frequency, locks, then steps with its phase continuous to 7 offsets above (1 to 4.6%) and 8 below (1 to 5.8%), 5 ns each. Steps that slip are left out, as is the first step below, which relocks from the last step above, and the rest are fitted |
| swing | the locked tank swing at the end of the first step |
| bias start-up and build-up | the same run: the replica's current settled to 2%, and the tank at 90% of its locked swing |

A bench that needs the model runs the parameter runs of the codes that it needs itself: lock the two codes on either side of each input, lockrange codes 0, 8 and 15, and lockmap all 16.

## Lock windows

Each edge is the last input frequency that locked in a bisection about the model's edge. Every search run locks at the window's centre and then steps to the frequency under test with its phase continuous, so the windows are holding ranges. The last step is about 10 MHz, and the first point of each bisection is the model's own edge, so a searched edge equal to the model's says only that the model's edge locked and a point about 10 MHz further out did not. The model's windows are beside them, in GHz with each range.

| code | ss_cold searched | ss_cold model | tt searched | tt model | ff_hot searched | ff_hot model |
| --- | --- | --- | --- | --- | --- | --- |
| code 0 | 4.552 to 4.970 (8.78%) | 4.532 to 4.959 (9.00%) | 4.778 to 5.174 (7.97%) | 4.778 to 5.174 (7.97%) | 5.053 to 5.373 (6.15%) | 5.041 to 5.373 (6.38%) |
| code 8 | 3.869 to 4.309 (10.76%) | 3.860 to 4.290 (10.54%) | 4.087 to 4.506 (9.75%) | 4.078 to 4.506 (9.98%) | 4.358 to 4.681 (7.14%) | 4.358 to 4.681 (7.14%) |
| code 15 | 3.479 to 3.877 (10.80%) | 3.472 to 3.868 (10.80%) | 3.680 to 4.093 (10.64%) | 3.680 to 4.084 (10.41%) | 3.959 to 4.263 (7.41%) | 3.959 to 4.263 (7.41%) |
| largest difference in range | | 2.55% | | 2.30% | | 3.65% |

The band's ends are searched at every corner. At ss_cold code 0's window reaches 4.970 GHz, 170 MHz above the band's top. At ff_hot code 15's window reaches down to 3.959 GHz, 241 MHz below the band's bottom.

In the peaking bench, on the core's schematic at tt, the code 8 window is 4.186 to 4.643 GHz (10.36%) with the coil and 4.326 to 4.617 GHz (6.52%) with it shorted, a ratio of 1.590. Searched from pd release in place of from lock, the previous landing's windows were 2 to 11 MHz wider at the low edge (Design failures, Model and test logic, has the comparison).

## Every code against its search

`make searches CORNER=tt` at commit 13cffb5 searched every code's window on transistors at tt beside the model's, in brackets halved three times (about 3.4 MHz). Every high edge of the model lay inside the searched one, by up to 9.3 MHz, and every low edge within one bisection step (3.4 MHz) of the searched one. The ranges agreed within 2.1%.

| code | searched (GHz) | model (GHz) | model low edge less searched (MHz) | model high edge less searched (MHz) | searched range | range difference |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 4.7746 to 5.1783 | 4.7782 to 5.1745 | 3.58 | -3.88 | 8.112% | 1.85% |
| 1 | 4.6736 to 5.0815 | 4.6736 to 5.0815 | 0 | 0 | 8.364% | 0% |
| 2 | 4.5732 to 4.9881 | 4.5698 to 4.9843 | -3.43 | -3.74 | 8.678% | 0% |
| 3 | 4.4845 to 4.9047 | 4.4811 to 4.8974 | -3.36 | -7.35 | 8.951% | 0.835% |
| 4 | 4.3844 to 4.8107 | 4.3844 to 4.8035 | 0 | -7.21 | 9.272% | 1.61% |
| 5 | 4.3084 to 4.7329 | 4.3051 to 4.7329 | -3.23 | 0 | 9.391% | 0.796% |
| 6 | 4.2311 to 4.6582 | 4.2279 to 4.6547 | -3.17 | -3.49 | 9.611% | 0% |
| 7 | 4.1597 to 4.5891 | 4.1597 to 4.5823 | 0 | -6.87 | 9.817% | 1.52% |
| 8 | 4.0798 to 4.5093 | 4.0768 to 4.5059 | -3.06 | -3.38 | 10% | 0% |
| 9 | 4.0164 to 4.4463 | 4.0134 to 4.4396 | -3.01 | -6.66 | 10.16% | 0.736% |
| 10 | 3.9542 to 4.3804 | 3.9513 to 4.3739 | -2.96 | -6.56 | 10.23% | 0.731% |
| 11 | 3.8962 to 4.3201 | 3.8933 to 4.3136 | -2.92 | -6.47 | 10.32% | 0.724% |
| 12 | 3.8318 to 4.2554 | 3.8318 to 4.249 | 0 | -6.37 | 10.48% | 1.43% |
| 13 | 3.7784 to 4.1984 | 3.7784 to 4.1921 | 0 | -6.29 | 10.53% | 1.42% |
| 14 | 3.727 to 4.1455 | 3.727 to 4.1362 | 0 | -9.31 | 10.63% | 2.11% |
| 15 | 3.678 to 4.0937 | 3.678 to 4.0906 | 0 | -3.07 | 10.7% | 0.699% |

## Band map

`make bandmap` at commit 13cffb5 ran the model's parameter runs for all 16 codes at each corner. Every frequency of the band lies inside at least two codes' windows at every corner, and the best code keeps at least 121 MHz from its window's nearer edge (ff_hot). At 4.8 GHz and ss_cold only codes 0 and 1 cover the input. The ss_cold fits are the least good (a residual of 0.3 to 0.65 MHz in the tank frequency, against 0.1 to 0.35 MHz at tt), and code 1's window there is about 40 MHz wider at its low edge than its neighbours suggest, so the ss_cold column is good to about 20 MHz.

![Every code's window from the model at three corners, against the band](bandmap.png)

| code | ss_cold window (GHz) | tt window (GHz) | ff_hot window (GHz) |
| --- | --- | --- | --- |
| 0 | 4.532 to 4.959 | 4.778 to 5.175 | 5.041 to 5.373 |
| 1 | 4.376 to 4.868 | 4.674 to 5.082 | 4.946 to 5.276 |
| 2 | 4.336 to 4.773 | 4.57 to 4.984 | 4.846 to 5.179 |
| 3 | 4.246 to 4.684 | 4.481 to 4.897 | 4.762 to 5.096 |
| 4 | 4.146 to 4.595 | 4.384 to 4.803 | 4.663 to 4.993 |
| 5 | 4.063 to 4.523 | 4.305 to 4.733 | 4.585 to 4.918 |
| 6 | 4 to 4.446 | 4.228 to 4.655 | 4.508 to 4.84 |
| 7 | 3.93 to 4.372 | 4.16 to 4.582 | 4.441 to 4.77 |
| 8 | 3.859 to 4.3 | 4.077 to 4.506 | 4.358 to 4.681 |
| 9 | 3.796 to 4.231 | 4.013 to 4.44 | 4.297 to 4.619 |
| 10 | 3.736 to 4.166 | 3.951 to 4.374 | 4.233 to 4.552 |
| 11 | 3.679 to 4.104 | 3.893 to 4.314 | 4.178 to 4.493 |
| 12 | 3.617 to 4.042 | 3.832 to 4.249 | 4.11 to 4.426 |
| 13 | 3.566 to 3.985 | 3.778 to 4.192 | 4.059 to 4.37 |
| 14 | 3.515 to 3.93 | 3.727 to 4.136 | 4.006 to 4.314 |
| 15 | 3.47 to 3.876 | 3.678 to 4.091 | 3.959 to 4.263 |

## Tuning, schematic and extracted

From `make tuning` at commit 3b0eca8, free-running frequencies in GHz. The schematic columns simulate the core's schematic with the wiring estimated before it was drawn (30 fF on each tank node). The Magic columns simulate Magic's own netlist of the drawn core, which counts the met4 over each MIM against its met3 plate, and the merged columns the netlist that every bench simulates, without those terms (Extraction, above). The merged core runs 1.3 to 1.8% faster than Magic's netlist and 1.8 to 3.5% slower than the schematic.

| code | ss_cold schematic | ss_cold Magic | ss_cold merged | tt schematic | tt Magic | tt merged | ff_hot schematic | ff_hot Magic | ff_hot merged |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 2.473 | 2.372 | 2.403 | 2.600 | 2.485 | 2.520 | 2.732 | 2.597 | 2.638 |
| 1 | 2.413 | 2.323 | 2.354 | 2.540 | 2.437 | 2.472 | 2.672 | 2.550 | 2.591 |
| 2 | 2.359 | 2.276 | 2.307 | 2.485 | 2.389 | 2.424 | 2.615 | 2.501 | 2.543 |
| 3 | 2.308 | 2.234 | 2.265 | 2.433 | 2.347 | 2.383 | 2.562 | 2.460 | 2.502 |
| 4 | 2.260 | 2.188 | 2.219 | 2.382 | 2.299 | 2.334 | 2.507 | 2.409 | 2.450 |
| 5 | 2.215 | 2.150 | 2.181 | 2.336 | 2.261 | 2.297 | 2.461 | 2.372 | 2.413 |
| 6 | 2.174 | 2.113 | 2.144 | 2.294 | 2.223 | 2.259 | 2.416 | 2.333 | 2.375 |
| 7 | 2.134 | 2.079 | 2.110 | 2.253 | 2.189 | 2.225 | 2.375 | 2.300 | 2.342 |
| 8 | 2.099 | 2.042 | 2.073 | 2.214 | 2.149 | 2.185 | 2.331 | 2.255 | 2.297 |
| 9 | 2.062 | 2.011 | 2.042 | 2.177 | 2.118 | 2.154 | 2.294 | 2.225 | 2.266 |
| 10 | 2.028 | 1.980 | 2.011 | 2.142 | 2.086 | 2.121 | 2.258 | 2.193 | 2.234 |
| 11 | 1.995 | 1.951 | 1.982 | 2.108 | 2.058 | 2.093 | 2.224 | 2.165 | 2.206 |
| 12 | 1.964 | 1.921 | 1.951 | 2.074 | 2.025 | 2.060 | 2.189 | 2.131 | 2.172 |
| 13 | 1.933 | 1.894 | 1.924 | 2.044 | 1.999 | 2.034 | 2.158 | 2.105 | 2.146 |
| 14 | 1.905 | 1.868 | 1.898 | 2.014 | 1.972 | 2.007 | 2.127 | 2.078 | 2.119 |
| 15 | 1.877 | 1.843 | 1.873 | 1.986 | 1.947 | 1.983 | 2.099 | 2.054 | 2.095 |

At ss_cold twice code 0's frequency is 4.806 GHz, just above the band's top, and at ff_hot twice code 15's is 4.190 GHz, just below the band's bottom. The lock windows below show the margin that is left at each end.

## Test logic

`rtl/halver_test.sv` steps the bank while TEST is high. For each code it waits 32 reference cycles, counts div_clk edges over W = 8 * 2^win reference cycles and marks the code locked when the count is within one of W. After code 15 it shifts out the 16-bit map, code 0 first, one bit a reference cycle with map_valid high, and any_lock stays set from the first locked code until TEST falls. The tester drives ref_clk at exactly f_in/32 and repeats the scan at each input frequency.

| pin | direction | function |
| --- | --- | --- |
| rst_n | in | asynchronous reset, released through a two-flop synchroniser |
| ref_clk | in | tester reference, f_in/32 |
| test | in | high: step codes 0 to 15 and build the map |
| win[3:0] | in | window W = 8 * 2^win reference cycles |
| code_in[3:0] | in | mission-mode bank code |
| div_clk | in | converter output |
| code[3:0] | out | bank code: code_in when test is low |
| map_out, map_valid | out | the map, code 0 first |
| any_lock | out | set when any code locked, cleared when test falls |

The counter runs in the div_clk domain. The reference side holds it clear for the first 4 cycles after each code change, enables it through a two-flop synchroniser, and reads it 4 reference cycles after the enable falls. A stopped div_clk therefore reads zero. A code pulled just outside its window drifts by W times its mean frequency error, so a map needs W of 4096 or more, and shorter windows only screen the chain.

The self-checking bench (tests/logic/halver_test_tb.sv, in Verilator) runs the sequencer around the model and takes each expected bit from the model's own mean frequency: the count is W times 2 f_out / f_in. It covers every code locked, none, one, a band of locked codes, a code 0.3% outside its window (4029 of 4096 at W = 4096 reads unlocked, 7.87 of 8 at W = 8 reads locked), div_clk stopped by pd after a locked code (reads unlocked), TEST falling mid-scan and a following full scan, and the map's order and length. In the CI run it made 461 checks with no failure. The reset test in Icarus finds no unknown output after reset, with div_clk running or stopped and TEST low or high. A planted slip in the lock compare (a count of W + 2 accepted) fails 6 checks.

`benches/flow.py` takes the sequencer through OpenROAD-flow-scripts on sky130hd (flow/config.mk, flow/constraint.sdc) with ref_clk at 6.5 ns and div_clk at 6.0 ns, 10% above the fastest pulled code, and times the routed result at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) libraries with a 5% derate. The count read into the reference domain is bounded by one reference period.

| figure | result |
| --- | --- |
| cells, with buffers and the clock tree | 682, and 1,376 fill, decap and tap cells |
| die | 119 by 119 um |
| worst setup slack, slow corner | 0.161 ns (win[0] into the window compare) |
| worst hold slack, fast corner | 0.150 ns (reset removal) |
| detailed-routing DRC and antenna violations | 0 |

## Lock map

The lockmap bench runs the model's parameter runs for all 16 codes at tt, then the test logic around the model in Icarus at W = 4096 at 4.2, 4.5 and 4.8 GHz, and one transistor run at each frequency that steps the code pins from 0 to 15 as the sequencer does. Each code holds 60 ns where the model puts an edge within 1% of the input, 30 ns where it puts the input deep inside, and 16 ns where it puts it more than 1% outside. All 48 bits agree.

| input | logic around the model (code 0 first) | transistors |
| --- | --- | --- |
| 4.2 GHz | 0000000111111000 | 0000000111111000 |
| 4.5 GHz | 0001111110000000 | 0001111110000000 |
| 4.8 GHz | 1111100000000000 | 1111100000000000 |

`make cosim` at commit 79ce1b2 ran the test logic in Verilator through ngspice's d_cosim with the whole macro, around the extracted core, at tt and 4.5 GHz with win = 0 (W = 8). The full scan took 5.19 us of simulated time, 47.6 CPU minutes. It shifted out 1111111111111111, with any_lock set. That map is the short window's expected reading, not a fault: a count within one of 8 passes any div_clk within about 12% of f_in/32. Measured from the logic's own waveforms, codes 3 to 8 ran at exactly f_in/32, as in the lock map above, and the others from 0.87 to 1.10 times it. A map needs W of 4096 or more, whose scan would take hours of transistor time.

## Mismatch

The whole circuit was run from pd release at each end of the band in 10 mismatch samples at ss_cold, samples 1 and 2 among them (the mismatch bench in the CI run). Every sample locked, with f_in/32 at div_clk, at both ends.

| figure, 10 samples at ss_cold | 4.2 GHz | 4.8 GHz |
| --- | --- | --- |
| code | 6 or 7 | 0 |
| pd release to 5 degrees (ns) | 15.5 mean, 14.0 to 18.3 | 14.6 mean, 13.9 to 16.6 |
| swing at the prescaler input (mVpp) | 1171 mean, 1044 to 1289, 6.5% sigma | 1520 mean, 1363 to 1655, 5.8% sigma |
| M_inj current (mA) | 1.135 mean, 5.7% sigma | 1.137 mean, 5.8% sigma |
| largest device voltage (V) | 1.729 to 1.731 | 1.358 to 1.466 |

The bias currents over 100 samples at ss_cold, from `make spread` at commit ff399f8:

| current | mean (uA) | sigma over mean | least to largest (uA) |
| --- | --- | --- | --- |
| reference, after a supply ramp | 48.1 | 4.0% | 43.8 to 52.5 |
| inbuf line | 65.2 | 5.3% | 57.2 to 72.0 |
| vbias_inj line | 194.6 | 5.0% | 168.8 to 213.4 |
| prescaler lines 1 to 4 | 65.0 to 65.2 | 4.9 to 5.1% | 54.8 to 73.4 |
| converter line | 32.6 | 5.5% | 27.7 to 36.1 |

The reference settles to 98% in 10.5 ns on average after pd falls, 8.5 to 12.1 ns over the samples.

## Crossed corners

Each block's shortest bench was run once, without mismatch, at the crossings that the specification's ranges allow, by `make crossed` at commit 22d2db4. The mismatch bench stands for the whole chain (both band ends, with f_in/32 at div_clk), the core bench for the swing floor (code 15 free-running), the start-up deck for the bias, and the injection and power-down decks for their figures.

| corner | process, supply, temperature, R and C |
| --- | --- |
| ss_hot | ss, 1.71 V, 95 C, high |
| ff_hot_low | ff, 1.71 V, 95 C, low |
| ff_cold | ff, 1.89 V, -40 C, low |
| ss_low_rc | ss, 1.71 V, -40 C, low |
| ff_high_rc | ff, 1.89 V, 95 C, high |
| sf | sf, 1.8 V, 27 C, typical |
| fs | fs, 1.8 V, 27 C, typical |

| corner | reference after ramp / wake (uA) | reference t98 (ns) | chain | settle 4.2 / 4.8 GHz (ns) | swing 4.2 GHz (mVpp) | stress 4.2 / 4.8 GHz (V) | code 15 free (GHz) | code 15 swing (mVpp) | injection gain | power-down (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot | 68.0 / 68.0 | 11.6 | 1 | 14.5 / 15.1 | 1509 | 1.744 / 1.477 | 1.847 | 865 | 1.77 | 3.83 |
| ff_hot_low | 96.1 / 96.1 | 9.7 | 1 | 12.1 / 10.1 | 1910 | 1.734 / 1.743 | 2.061 | 1507 | 1.57 | 5.12 |
| ff_cold | 74.5 / 74.5 | 6.8 | 1 | 7.8 / 7.0 | 2135 | 1.910 / 1.916 | 2.062 | 1648 | 1.42 | 5.64 |
| ss_low_rc | 69.5 / 69.5 | 8.8 | 1 | 12.6 / 11.0 | 1357 | 1.727 / 1.736 | 2.068 | 991 | 2.01 | 5.46 |
| ff_high_rc | 69.5 / 69.5 | 2.9 | 1 | 11.6 / 10.1 | 2057 | 1.924 / 1.739 | 1.844 | 1250 | 1.45 | 4.44 |
| sf | 71.5 / 71.5 | 7.0 | 1 | 12.1 / 10.5 | 1722 | 1.824 / 1.836 | 1.952 | 1144 | 1.77 | 4.60 |
| fs | 72.7 / 72.7 | 4.5 | 1 | 13.5 / 10.5 | 1675 | 1.825 / 1.837 | 1.950 | 1102 | 1.77 | 4.61 |

Nothing failed at the crossings. The least margins are the device voltage at ff_high_rc (1.924 V against the 1.95 V goal, 4.2 GHz) and the injection gain at ff_cold (1.42 against 1.3). The 4.2 GHz stress column was read from the same run's mismatch logs (build/sweeps/crossed_mismatch), which the printed table leaves out.

## Phase noise, an estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate from .noise. The lock bench's .noise run at tt gives 11.4 pA/sqrt(Hz) across the tank at 2.25 GHz, input-referred, at the operating point with pd low. With the 8 nH differential coil the tank holds 0.63 pF, and at the 2.2 Vpp locked swing of code 5 its charge swing is 0.70 pC. Taking Hajimiri's impulse sensitivity as a sine (Gamma_rms squared of 1/2), the free-running tank would give about -118 dBc/Hz at 1 MHz and -138 dBc/Hz at 10 MHz from 2.25 GHz. Locked, the injection pulls the tank's phase back at N sqrt(wL^2 - dw^2), about 2 pi times 210 MHz at the window's centre, so the tank's own noise is suppressed by about 46 dB at 1 MHz, and the output follows the input's phase noise less 6 dB out to offsets near 100 MHz. The prescaler and converter were not included.

## Layout

![The drawn ILFD core, 76.5 by 66.6 um](layout.png)

The core is 76.5 by 66.6 um. The pair is one strip of 16 fingers in the order ABBABAAB, in pairs sharing a drain, with a shorted dummy at each end, and it lies on the tank's axis with M_inj and its drain trim below it. Every pair finger is contacted at both ends of its gate. The bank's p-side and n-side MIMs, pull-downs and bank-node resistors mirror each other about that axis, with each bit's switch on the axis as two half strips, the n half mirroring the p half, so that both bank nodes carry the same diffusion (1.74, 2.58, 4.26 and 7.62 um2 for bits 0 to 3). The tank nodes run as equal met4 straps down each column. In the CI run it has no DRC error in the kit's KLayout deck or in Magic's full rules, and netgen matches it to `ip/ilfd_core.spice`. A planted fault (one n-side bank MIM drawn at the next bit's size) is caught by LVS. Antenna and density rules were not run, because signoff's checks of a drawn block leave out antennas and run density only on a finished tile.

Each pair device's gate resistance is about 26 ohm by hand (13.4 ohm of poly and 12.7 ohm of gate contacts), against its 99 ohm 1/gm. Magic's resistance extraction, used as a probe at commit 7c4bc2a, gives 65 ohm, against 111 ohm when each finger was contacted at one end.

### Current density

Every DC path of the core is within the kit's electromigration limits at 95 C with ff_hot's tail current. The tail is M_inj's current, which flows from vdda through the tank coil's centre tap into out_p and out_n, through the pair to cs, through the peaking coil to inj_d and through M_inj to vssa. The bank switches, pull-downs, bank resistors and shunt carry no DC. The limits are the average DC figures of the kit's tech LEF (sky130_fd_sc_hd, nom), given at a junction temperature of 90 C, and we derate them by 0.8 for 95 C (Black's equation with a current exponent of 2 and an activation energy of 0.9 eV gives 0.82). The kit gives no figure for licon or li1, so those are not listed. The current is the core bench's M_inj current at ff_hot, 2.726 mA (commit 7c4bc2a), and the last column scales to 3.0 mA. A metal row gives the narrowest section that carries the current named, and a strap's current past its last via counts every contact beyond it.

| path segment | drawn | current at ff_hot (mA) | limit at 95 C (mA) | ratio | ratio at 3.0 mA |
| --- | --- | --- | --- | --- | --- |
| met4, tank block to its column | 8.36 um | 1.363 | 45.5 | 0.03 | 0.03 |
| via3 and via2, tank block | 39 cuts each | 1.363 | 15.0 | 0.09 | 0.10 |
| met2, out_p or out_n band at the strip's end | 1.88 um | 1.363 | 4.21 | 0.32 | 0.36 |
| via1, one pair drain or cs strap (2 fingers) | 3 cuts | 0.341 | 0.696 | 0.49 | 0.54 |
| met1, pair drain or cs strap | 0.26 um | 0.341 | 0.582 | 0.59 | 0.64 |
| mcon, one pair drain or cs column | 10 cuts | 0.341 | 2.88 | 0.12 | 0.13 |
| met2, cs band beside its via2 (9 of 16 fingers) | 1.10 um | 1.533 | 2.46 | 0.62 | 0.68 |
| via2, cs band to met3 | 12 cuts | 2.726 | 4.61 | 0.59 | 0.65 |
| met3, cs to the core's edge | 2.40 um | 2.726 | 13.1 | 0.21 | 0.23 |
| met4, inj_d strap and trim MIM top plate | 1.20 um | 2.726 | 6.53 | 0.42 | 0.46 |
| via3 and via2, inj_d stack at M_inj | 12 cuts each | 2.726 | 4.61 | 0.59 | 0.65 |
| met2, M_inj drain band beside the stack (2 of 3 drains) | 1.70 um | 1.817 | 3.81 | 0.48 | 0.53 |
| via1, one M_inj drain or inner source strap (2 fingers) | 5 cuts | 0.909 | 1.16 | 0.78 | 0.86 |
| met1, M_inj drain or source strap past its last via1 | 0.285 um | 0.545 | 0.638 | 0.85 | 0.94 |
| mcon, one M_inj drain or source column | 10 cuts | 0.909 | 2.88 | 0.32 | 0.35 |
| met2, source plate on each side of M_inj | 1.095 um | 1.363 | 2.45 | 0.56 | 0.61 |
| via2, source plate to each vssa line | 8 cuts | 1.363 | 3.07 | 0.44 | 0.49 |
| met3, vssa line | 1.80 um | 1.363 | 9.79 | 0.14 | 0.15 |

The vssa rows assume that the level above ties both vssa lines, which are labelled at the core's south edge. If one line carried the whole tail, its via2 would run at 0.89 and its met3 at 0.28. M_inj keeps six fingers of 4 um, with its drain current taken out through met2 over the lower half of the strip and its source current through met2 over the upper half. Twelve fingers of 2 um would also meet the limits, but the kit's narrow-width effect acts on each extracted finger and takes 9% off the tail at tt (Design failures, Drawn core).

### Source resistance

The extraction is capacitance only, so the layout's wiring resistance is not in the netlist, but the kit's nfet_01v8 holds a source resistance of its own. In the combined models that signoff simulates (models_fet.spice under libs.tech/combined/continuous), every instance gets nrs = 0.14/w squares of rsh = 89.1 nf/w + 443.5 ohm, outside the channel (rdsmod = 0, so the model's rdsw of 66 ohm um is part of the channel's own current law and is not counted here). That is 16.3 ohm for each 4 um finger, 2.72 ohm for M_inj's six, both as the merged netlist writes it (one finger with 6 copies) and as the schematic does (w = 24 with nf = 6). The replica, a schematic device (w = 4.8 with nf = 3), gets 14.6 ohm. Operating points at tt with 1 V on M_inj's drain (ngspice decks of these devices alone, with signoff's tt header, run at commit 7f60dff) show that the resistance acts as a plain resistor outside the channel: at gate voltages from 0.9 to 1.1 V, six fingers with nrs = 0 and 2.72 ohm outside draw the default device's current, 1.1 to 3.1 mA, to 1 part in 10^6. With 300 uA into the replica, its own resistance cancels most of M_inj's: M_inj draws 1.745 mA with both as the kit gives them, 1.752 mA with neither (0.4% more) and 1.806 mA with the replica's alone (3.5% more).

By hand (185 ohm a licon and 120 ohm/sq n+ diffusion from Magic's sky130A tech file, metal and via resistances from the same file and the kit's tech LEF) the drawn source path is about 6.7 ohm. 5.1 ohm of it is the licons, diffusion and li1, with 4.67 ohm the 11 licons of each of the four source columns, and 1.6 ohm is the wiring from the mcons on (2.2 ohm if one vssa line carried the whole tail). Magic's resistance extraction, as a probe at commit 7c4bc2a, gives 7.46 ohm for the whole path. The kit's 2.72 ohm gives each finger a source end of its own, while the layout's six fingers share four columns, the two inner ones carrying two fingers each, so the drawn contacts and diffusion come to 2.4 ohm more than the kit's. What the simulation leaves out is therefore about 4.0 ohm (4.6 ohm on one vssa line): the wiring and that excess.

With 4.0 ohm between M_inj's source and vssa in a copy of the merged netlist, the core bench gave the figures below, each beside the same bench on the merged netlist itself, run at commit 7f60dff on the same machine (`signoff sim signoff/ilfd_core.toml core --corner CORNER`, with `-D core_netlist=` naming the copy).

| corner, netlist | inj_dc_ma | swing_mvpp | tank_swing_mvpp | free_ghz |
| --- | --- | --- | --- | --- |
| ff_hot, merged | 2.729 | 1848 | 2221 | 2.095 |
| ff_hot, 4.0 ohm in M_inj's source | 2.605 | 1774 | 2135 | 2.096 |
| ff_hot, 4.6 ohm in M_inj's source | 2.588 | 1764 | 2122 | 2.096 |
| ss_cold, merged | 1.052 | 678.1 | 783.3 | 1.873 |
| ss_cold, 4.0 ohm in M_inj's source | 1.011 | 647.8 | 748.8 | 1.873 |

The simulated figures therefore overstate the tail by about 4.5% at ff_hot and 4% at ss_cold, and the swing at the prescaler input by 4 to 4.5%. The replica holds the kit's resistance but nothing beyond it, so none of the 4.0 ohm is cancelled in the mirror. tt and the whole-macro benches were not run with the resistance.

## Extraction

The core is simulated from a netlist that `make merged` writes at build time from Magic's (`halver/merged.py`), and both configurations give it to signoff through the core's `extracted` key, whose LVS matches it to the schematic. Three things are changed from Magic's netlist.

- Parallel fingers with the same nets and length become one finger with m copies, and with the kit's mult, which sizes the mismatch draw by the whole area. The 98 devices become 44. Merging into one device of summed width with nf fingers would move the slow and fast corners, because the kit sizes its corner threshold shift by an instance's width (Design failures, Drawn core).
- Magic keeps capm on a plane of its own and counts the met4 over every MIM against that MIM's met3 plate, at 84.03 aF/um2 (its tech file's met4 over met3 overlap). The kit's MIM model holds the measured stack with its fringe, in one capacitor from the top plate to the bottom (2.0 fF/um2 with each side grown by 0.15 um at nominal), and over the capm's area the capm plate, tied to met4 through via3, screens met4 from the met3 plate. The met4 top plate is drawn exactly over the capm, so each term is 84.03 aF/um2 times the capm's area, 4.2% of the model's area capacitance. These terms, 58.2 fF on each tank node and 4.1 fF on inj_d, are subtracted (`python3 -m halver.merged --keep-mim` keeps them).
- Magic gives one shorted dummy of the pair the whole cs node (12.4 um2) as its source, on top of each finger's share. That source keeps only what the rest of the node leaves.

The core's 350.8 fF of wiring capacitance in Magic's netlist becomes 230.3 fF. What is left between each bank MIM's plates (0.5 to 1.1 fF) is the edge capacitance of the straps and tabs beyond the capm.

Over their copies the merged devices carry each node's total ad, as, pd and ps, the convention of `ip/ilfd_core.spice` (perimeters with the gate edge, as BSIM4's permod = 1 reads them). Read from the netlist that `make merged` writes at commit 7f60dff, M_inj's and the bank switches' areas and perimeters equal the schematic's, and the pull-downs' lie within 0.06 um2 and 0.04 um of it, their inner diffusions being drawn 0.28 um wide where the schematic takes 0.29. Each pair device has 4.48 um2 of drain and 4.48 um2 of source against the schematic's 4.64 and 5.8, because the layout shares every cs diffusion between an XMp and an XMn finger where the schematic gives each device five of its own. With the dummies' 3.44 um2, cs carries the drawn 12.4 um2 against the schematic's 11.6. The schematic's devices with nf are binned by their fingers' width, because signoff's start-up file and `halver/bench.py` both set ngbehavior=hsa.

`-D core_netlist=build/extracted/ilfd_core.spice` runs any bench on Magic's own netlist in place of the merged one. `make merged` deletes the old merged netlist before extracting, and signoff extract writes nothing for a layout that fails LVS, so a stale netlist is never simulated. A planted fault's copy of the project gets a copy of build/, merged netlist included, and for that reason the bank-MIM fault builds with `make layout` and is caught by LVS: built with `make merged`, its build would fail, which signoff counts as no catch.

The merge alone reproduces Magic's netlist. With Magic's MIM terms kept and the dummy's double count left in, lockrange at tt (commit f4588fe) gave exactly the model's edges of codes 0, 8 and 15 that Magic's netlist gave, and the lock bench at ss_cold (on the layout before the current-density repair, commit bba0457) gave the same codes, lock verdicts, settle times, swings and model edges. The dummy's correction alone moves code 0's high edge at tt by 6 MHz (5.149 to 5.143 GHz) and the other edges by 1 to 3 MHz. The lock bench at ss_cold took 674 CPU s on the merged netlist, with Magic's MIM terms kept, against 1013 s on Magic's (`signoff sim signoff/halver.toml lock --corner ss_cold -D core_netlist=NETLIST`, pinned to two cores, commit 0317438 on the layout of commit bba0457), a third less.

The MIM terms are the larger change: without them the tank runs 1.5 to 1.8% faster, so every code's window and the model's picks move up by as much. The band's ends lock on both netlists with the model's code:

| case | Magic's netlist (commit bf13ffb) | merged netlist (CI run) |
| --- | --- | --- |
| 4.8 GHz at ss_cold | code 0, locked, 13.26 ns | MERGED_SS |
| 4.2 GHz at ff_hot | code 13, locked, 10.16 ns | MERGED_FF |

## Curves

![Free-running frequency against bank code at three corners, extracted and schematic](tuning.png)

![Lock windows at tt, searched and from the model, and on the core's schematic with and without the peaking coil](windows.png)

![Tank voltage and phase error after pd release at 4.5 GHz, tt](wake.png)

## Run time

The run named above took 22.4 minutes on eight cores and 158.9 CPU minutes (user plus sys of `.ci/run`, on a clean clone with an empty HOME). A second clean clone, of commit b050c05, which adds two unit tests, gave the same figures in 24.5 minutes and 175.0 CPU minutes, against the 190 that CI is given. signoff runs the benches and corners side by side, and every ngspice run of every command bench takes one of a pool of slots, one a core.

| bench | corners | runs |
| --- | --- | --- |
| lock | ss_cold, tt, ff_hot | 1 free-running run of 52 ns over both bank ends, the model's runs of the 2 codes on either side of each input (99 ns), then 3 lock runs of 70 ns and a 60 ns code 0 run (2 more lock runs at tt) |
| lockrange | ss_cold, tt, ff_hot | 1 free-running run, the model's runs of codes 0, 8 and 15, then 2 to 4 search runs of 74 ns an edge for 6 edges |
| lockmap | tt | 1 free-running run, the model's runs of all 16 codes, 3 code-stepping runs of 0.42 to 0.44 us, and the logic around the model in Icarus |
| peaking | tt | 1 free-running run, then 4 to 6 search runs of 74 ns an edge for 4 edges, on the core's schematic |
| mismatch | 10 samples at ss_cold | 1 free-running run of 52 ns and 2 lock runs of 70 ns a sample |
| core | ss_cold, tt, ff_hot | 1 free-running run |
| startup | 10 samples at each corner | the bias alone, 13.5 us |
| powerdown, injection | ff_hot, tt | 50 ns transient, AC |
| logic, flow | none | Verilator and Icarus, OpenROAD-flow-scripts on 2 cores |

The largest bench at one corner, lockmap at tt, took 24.3 CPU minutes on one thread (HALVER_JOBS=1, `signoff sim signoff/halver.toml lockmap --corner tt -j 1`, commit 3682b0b), with `make wake` beside it for its first 2 minutes.

Every ngspice run of a command bench records its own CPU time beside its deck (run.cpu beside run.sp), and every command bench ends its log with its CPU time, children included, and its count of ngspice runs. `python3 -m halver.runtime OUT...` prints a table of them from signoff's output folders, and `.ci/run` prints it after the sign-off; `--runs` lists every run with its kind. The startup, powerdown and injection decks run inside signoff, and ngspice prints no resource summary after their .control sections, so the table lists them as not accounted. With HALVER_JOBS unset the pool takes the process's CPU affinity, so `taskset -c 6,7` gives two slots.

What one run costs at tt:

| run | length | CPU s, quiet | CPU s, loaded |
| --- | --- | --- | --- |
| noise sizing (.noise) | | 2.1 | 2.3 |
| free-running, one code | 40 ns | 37 | 57 |
| free-running, code 0 stepped to code 15 | 52 ns | 39 to 42 (ss_cold, ff_hot) | 49 to 56 |
| model parameter run | 99 ns | 82 | 102 |
| lock run | 70 ns | 84 | 91 |
| search run | 74 ns | 51, estimate | 79 |
| search run on the core's schematic (peaking) | 74 ns | 29, estimate | 45 |
| lock map code-stepping scan | 0.40 to 0.47 us | 209, estimate | 322 |
| startup deck, bias alone | 13.5 us | 27 | 27 |
| powerdown deck | 50 ns | 98 | 98 |
| injection deck (AC) | | 5 | 5 |

These are from the records above, at commit 0fd686d (the stepped run at f1e35ce), on Magic's own netlist of the layout of commit bba0457, pinned to two cores: `taskset -c 6,7 signoff sim signoff/halver.toml BENCH --corner tt -j 2` with HALVER_JOBS=2 for the lockrange, lockmap, peaking and injection benches, the same with `--samples 2` for the startup bench and with `--corner ss_cold --samples 2` for the mismatch bench, and the same for the core bench in signoff/ilfd_core.toml and the wake sweep in sweeps/halver_sweeps.toml. The powerdown deck's command was not recorded. The loaded column is the median of the first measurements, made while other runs loaded the machine, and the quiet one was measured later on a nearly idle machine; its search and scan figures are estimates, the loaded ones times 0.65, the ratio seen on the free-running and model runs. The deck figures are signoff sim's own times, since the decks leave no record, and the startup deck's is from before its 1 ns step cap. The merged netlist has since made every extracted run cheaper: on it the core bench's 40 ns free-running run at tt took 15.1 CPU s (`signoff sim signoff/ilfd_core.toml core --corner tt`, commit 7f60dff, unpinned, with about eight runs to the machine's eight cores), against 37 s quiet above. The other kinds were not measured again.

The cuts since the CI run named above, each compared on the same cases before it went in (Design failures, Benches and measurement, has the comparisons):

| cut | commit | saving |
| --- | --- | --- |
| the core simulated from the finger-merged netlist, one finger with m copies | f4588fe | a third of the lock bench at ss_cold (Extraction) |
| both ends of the tuning line from one 52 ns run that steps code 0 to code 15, in the mismatch bench, then in lock, lockrange and lockmap | f1e35ce, 2dc733b | 42%: with sample 1's mismatch at ss_cold two 40 ns runs took 89.1 CPU s and the stepped run 52.1 s, run side by side at commit f1e35ce. The mismatch bench went from 4.83 and 5.03 to 3.30 and 3.17 CPU minutes for samples 1 and 2 (the command above, at 0fd686d and f1e35ce, under different loads) |
| peaking brackets of 1.25% about the measured edges, halved four times | 2dc733b | four runs on the core's schematic |
| the start-up deck's step capped at 1 ns in place of 0.5 ns | 53928b4 | half of every start-up deck |

Left out: start-up step caps of 2 ns, and of 5 ns with a 0.5 ns grid from just before the pd pulse, which moved a time to 98% by 0.75 and 0.28 ns; and free-running runs shorter than 40 ns, because at ss_cold code 15 is still 0.7 MHz off at 35 ns and the mismatch bench's code pick at 4.2 GHz has under 1 MHz of margin. Not done: running the bias_startup fault on a short command of its own (one corner and two samples, under a CPU minute by the unit costs above, an estimate, in place of 30 start-up decks), because such a fault would show that the short command catches the slip, not that the startup_wake row does. The stepped run was not tried at the crossed corners, where code 15 may build up more slowly than at ss_cold.
