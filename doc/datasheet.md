# fujin-halver datasheet

fujin-halver divides a 4.2 to 4.8 GHz differential clock by two with an injection-locked LC oscillator. The input is buffered by a resistor-loaded nfet pair and injected at the oscillator's tail through a 10 nH peaking coil, whose resonance with the drain trim at inj_d nearly doubles the injected current reaching the pair. A 4-bit binary MIM bank places the free-running frequency so that every input in the band has a code whose window covers it at every corner. A CML divide-by-16 prescaler and a CML-to-CMOS converter give div_clk at f_in/32 for the test logic.

The core (pair, M_inj, bank, fixed tank MIMs, drain trim and tank shunt) is drawn, and every figure below that involves it comes from its extracted layout, with the other blocks as schematics with junction areas and estimated wire loads. The exceptions are named where they appear: the peaking comparison stays on the core's schematic, the start-up figures come from the bias alone, and the schematic columns of the tuning and window tables come from the core's schematic with its wiring as estimated before it was drawn.

## Pins

| pin | direction | function |
| --- | --- | --- |
| clk_in_p, clk_in_n | in | 4.2 to 4.8 GHz clock, at least 600 mVppd from 50 ohm a side; AC-coupled inside |
| pd | in | power-down, high = off; 1.8 V logic |
| code0 to code3 | in | bank code, code0 the LSB; code 0 is the highest frequency; 1.8 V logic |
| out_p, out_n | out | half-rate tank outputs to the lane's clock buffer, DC level vdda |
| div_clk | out | f_in/32, rail to rail; held low in power-down |
| vdda, vssa | supply | 1.71 to 1.89 V |

## Operation

After pd falls the bias lines settle within 7 to 14 ns, depending on the corner, and the oscillator builds up from its own noise. The input pulls it into one of two lock states 180 degrees apart, either of which is correct for a divide-by-two. The bank code must be chosen so that half the input frequency lies inside the code's window. Until the real-number model exists, the code is the one nearest half the input on the tuning line through the free-running frequencies of codes 0 and 15 (1/f^2 linear in the code). The converter gives one spurious rising edge 0.2 to 1.3 ns after pd falls (0.3 ns at tt), before the prescaler runs. Its period is f_in/32 from 13 to 19 ns after pd falls.

In power-down the bias, every tail and the converter are off. Three resistive dividers stay on (the buffer's input common mode, the prescaler's clock common mode and the bank's mid-rail), so that wake-up waits for no coupling network. They draw most of the 5.8 uA that the macro takes in power-down at ff_hot.

## Results by corner

From the run named in the README (`.ci/run` on commit 0d1e57d), with the extracted core. Each lock run starts at pd release with 600 mVppd at the input.

| figure | ss_cold | tt | ff_hot |
| --- | --- | --- | --- |
| free-running frequency, code 15 and code 0 (GHz) | 1.846 and 2.384 | 1.951 and 2.498 | 2.058 and 2.611 |
| code used at 4.2 / 4.5 / 4.8 GHz | 6 / 3 / 0 | 10 / 5 / 2 | 13 / 9 / 5 |
| swing at the prescaler input, least locked run (mVpp) | 1179 | 1704 | 2241 |
| swing at the prescaler input, code 15 free-running (mVpp) | 657 | 1126 | 1801 |
| pd release to 5 degrees, worst (ns) | 15.40 | 13.35 | 13.14 |
| div_clk at f_in/32 after pd release, worst (ns) | 19.0 | 18.0 | 18.1 |
| supply current at 4.5 GHz (mA) | 5.07 | 7.74 | 11.45 |
| M_inj current, locked at 4.5 GHz (mA) | 1.15 | 1.76 | 2.66 |
| least V(inj_d) minus M_inj's Vdsat (mV) | 395 | 282 | 172 |
| largest device voltage (V) | 1.735 | 1.837 | 1.923 |
| largest device voltage, code 0 at 4.8 GHz (V) | 1.421 | 1.650 | 1.721 |
| bias lines, time to 98% (ns) | 11.6 to 14.3 | 6.6 to 7.8 | 9.4 to 10.7 |
| vbias_inj line, time to 98% (ns) | 12.2 | 11.0 | 10.6 |

At tt the injection path's current gain over a shorted coil is 1.92 at 4.2 GHz, 1.89 at 4.5 GHz and 1.77 at 4.8 GHz. Power-down current at ff_hot is 5.76 uA. The phase noise is not estimated yet.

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

## Lock windows

The extracted windows are from the CI run. The schematic ones are from `make windows` at commit ff399f8, and the shorted-coil window from the CI run's peaking bench, which stays on the core's schematic. Each edge is the last input frequency that locked in a bisection whose last step is about 2 MHz.

| window at tt | extracted (GHz) | range | schematic (GHz) | range |
| --- | --- | --- | --- | --- |
| code 0 | 4.769 to 5.180 | 8.25% | 4.970 to 5.399 | 8.27% |
| code 8 | 4.073 to 4.512 | 10.21% | 4.176 to 4.643 | 10.59% |
| code 15 | 3.671 to 4.094 | 10.89% | 3.727 to 4.173 | 11.27% |
| code 8, Lp shorted | | | 4.324 to 4.621 | 6.63% |

In the CI run's peaking bench the code 8 window on the schematic is 4.175 to 4.643 GHz (10.61%) with the coil, so the coil widens it 1.600 times.

The band's ends are searched at the corner that moves toward them. At ss_cold code 0's window reaches 4.968 GHz, 168 MHz above the band's top. At ff_hot code 15's window reaches down to 3.955 GHz, 245 MHz below the band's bottom.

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

## Layout

![The drawn ILFD core, 76.5 by 66.6 um](layout.png)

The core is 76.5 by 66.6 um. The pair is one strip of 16 fingers in the order ABBABAAB, in pairs sharing a drain, with a shorted dummy at each end, and it lies on the tank's axis with M_inj and its drain trim below it. The bank's p-side and n-side MIMs, pull-downs and bank-node resistors mirror each other about that axis, with each bit's switch on the axis, and the tank nodes run as equal met4 straps down each column. In the CI run it has no DRC error in the kit's KLayout deck or in Magic's full rules, and netgen matches it to `ip/ilfd_core.spice`. Its extraction in that run puts 341 fF of wiring capacitance in the core, 40.7 fF of it from out_p and 40.4 fF from out_n to ground. A planted fault (one n-side bank MIM drawn at the next bit's size) is caught by LVS. Antenna and density rules were not run, because signoff's checks of a drawn block leave out antennas and run density only on a finished tile, and the tank wiring's current density was not checked against the kit's electromigration limits.

## Curves

![Free-running frequency against bank code at three corners, extracted and schematic](tuning.png)

![Lock windows at tt, extracted and on the schematic, and with the peaking coil shorted](windows.png)

![Tank voltage and phase error after pd release at 4.5 GHz, tt](wake.png)

## Run time

The run named above took 16.0 minutes on eight cores and 118.2 CPU minutes (user plus sys of `.ci/run`, on a clean clone with an empty HOME). signoff runs the benches and corners side by side, and every ngspice run of every command bench takes one of a pool of slots, one a core.

| bench | corners | runs of the whole macro |
| --- | --- | --- |
| lock | ss_cold, tt, ff_hot | 2 free-running runs of 40 ns, then 3 lock runs of 80 ns and a 60 ns code 0 run (2 more lock runs at tt) |
| lockrange | tt | 3 free-running runs, then 6 runs of 100 ns an edge for 6 edges |
| lockrange | ss_cold, ff_hot | 1 free-running run, then 5 runs of 100 ns for one band end |
| peaking | tt | 1 free-running run, then 6 runs of 100 ns an edge for 4 edges, on the core's schematic |
| mismatch | 10 samples at ss_cold | 2 free-running runs and 2 lock runs of 70 ns a sample |
| core | ss_cold, tt, ff_hot | 1 free-running run |
| startup | 10 samples at each corner | the bias alone, 13.5 us |
| powerdown, injection | ff_hot, tt | 50 ns transient, AC |

The largest bench at one corner, lockrange at tt, took 35.3 CPU minutes on one thread alone (HALVER_JOBS=1, `signoff sim signoff/halver.toml lockrange --corner tt -j 1`, commit 0d1e57d).
