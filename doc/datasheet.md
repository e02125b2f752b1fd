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
| free-running frequency | free-running runs of codes 0 and 15, with 1/f^2 linear in the code |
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

From `make tuning` at commit 22d2db4. The schematic columns simulate the core's schematic with the wiring estimated before it was drawn (30 fF on each tank node). The extracted layout adds about 40 fF from each tank node to ground and as much again in coupling, most of it the met4-over-met3 overlap of the MIMs, so code 0 runs 4% slower and code 15 2% slower.

| code | ss_cold schematic | ss_cold extracted | tt schematic | tt extracted | ff_hot schematic | ff_hot extracted |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 2.475 | 2.384 | 2.602 | 2.498 | 2.734 | 2.611 |
| 1 | 2.415 | 2.333 | 2.541 | 2.448 | 2.673 | 2.563 |
| 2 | 2.361 | 2.285 | 2.486 | 2.399 | 2.616 | 2.513 |
| 3 | 2.309 | 2.242 | 2.434 | 2.356 | 2.563 | 2.470 |
| 4 | 2.261 | 2.196 | 2.383 | 2.308 | 2.509 | 2.419 |
| 5 | 2.216 | 2.157 | 2.337 | 2.269 | 2.462 | 2.381 |
| 6 | 2.175 | 2.119 | 2.294 | 2.230 | 2.417 | 2.342 |
| 7 | 2.134 | 2.084 | 2.253 | 2.196 | 2.375 | 2.307 |
| 8 | 2.100 | 2.049 | 2.215 | 2.156 | 2.332 | 2.264 |
| 9 | 2.063 | 2.017 | 2.177 | 2.124 | 2.295 | 2.232 |
| 10 | 2.029 | 1.985 | 2.142 | 2.092 | 2.259 | 2.199 |
| 11 | 1.995 | 1.956 | 2.108 | 2.063 | 2.224 | 2.171 |
| 12 | 1.964 | 1.925 | 2.075 | 2.030 | 2.189 | 2.137 |
| 13 | 1.933 | 1.898 | 2.044 | 2.003 | 2.158 | 2.110 |
| 14 | 1.905 | 1.872 | 2.014 | 1.976 | 2.128 | 2.083 |
| 15 | 1.877 | 1.846 | 1.986 | 1.951 | 2.099 | 2.058 |

All values are free-running frequencies in GHz. At ss_cold code 0 now runs at 2.384 GHz, below the band's top, so 4.8 GHz locks inside code 0's window rather than near its centre. The band's ends below show the margin that is left.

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

The core is 76.5 by 66.6 um. The pair is one strip of 16 fingers in the order ABBABAAB, in pairs sharing a drain, with a shorted dummy at each end, and it lies on the tank's axis with M_inj and its drain trim below it. The bank's p-side and n-side MIMs, pull-downs and bank-node resistors mirror each other about that axis, with each bit's switch on the axis, and the tank nodes run as equal met4 straps down each column. In the CI run it has no DRC error in the kit's KLayout deck or in Magic's full rules, and netgen matches it to `ip/ilfd_core.spice`. Its extraction in that run puts 341 fF of wiring capacitance in the core, 40.7 fF of it from out_p and 40.4 fF from out_n to ground. A planted fault (one n-side bank MIM drawn at the next bit's size) is caught by LVS. Antenna and density rules were not run, because signoff's checks of a drawn block leave out antennas and run density only on a finished tile, and the tank wiring's current density was not checked against the kit's electromigration limits.

## Curves

![Free-running frequency against bank code at three corners, extracted and schematic](tuning.png)

![Lock windows at tt, searched and from the model, and on the core's schematic with and without the peaking coil](windows.png)

![Tank voltage and phase error after pd release at 4.5 GHz, tt](wake.png)

## Run time

The run named above took 22.4 minutes on eight cores and 158.9 CPU minutes (user plus sys of `.ci/run`, on a clean clone with an empty HOME). A second clean clone, of commit b050c05, which adds two unit tests, gave the same figures in 24.5 minutes and 175.0 CPU minutes, against the 190 that CI is given. signoff runs the benches and corners side by side, and every ngspice run of every command bench takes one of a pool of slots, one a core.

| bench | corners | runs |
| --- | --- | --- |
| lock | ss_cold, tt, ff_hot | 2 free-running runs of 40 ns, the model's runs of the 2 codes on either side of each input (99 ns), then 3 lock runs of 70 ns and a 60 ns code 0 run (2 more lock runs at tt) |
| lockrange | ss_cold, tt, ff_hot | 2 free-running runs, the model's runs of codes 0, 8 and 15, then 2 to 4 search runs of 74 ns an edge for 6 edges |
| lockmap | tt | 2 free-running runs, the model's runs of all 16 codes, 3 code-stepping runs of about 0.5 us, and the logic around the model in Icarus |
| peaking | tt | 1 free-running run, then about 6 search runs of 74 ns an edge for 4 edges, on the core's schematic |
| mismatch | 10 samples at ss_cold | 2 free-running runs and 2 lock runs of 70 ns a sample |
| core | ss_cold, tt, ff_hot | 1 free-running run |
| startup | 10 samples at each corner | the bias alone, 13.5 us |
| powerdown, injection | ff_hot, tt | 50 ns transient, AC |
| logic, flow | none | Verilator and Icarus, OpenROAD-flow-scripts on 2 cores |

The largest bench at one corner, lockmap at tt, took 24.3 CPU minutes on one thread (HALVER_JOBS=1, `signoff sim signoff/halver.toml lockmap --corner tt -j 1`, commit 3682b0b), with `make wake` beside it for its first 2 minutes.

