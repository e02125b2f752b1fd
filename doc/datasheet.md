# fujin-halver datasheet

fujin-halver divides a 4.2 to 4.8 GHz differential clock by two with an injection-locked LC oscillator. The input is buffered by a resistor-loaded nfet preamplifier and a limiting pair and injected at the oscillator's tail through an 8 nH peaking coil, whose resonance with the capacitance at inj_d about doubles the injected current reaching the pair. A 4-bit binary MIM bank places the free-running frequency so that every input in the band has a code whose window covers it at every corner. A CML divide-by-16 prescaler and a CML-to-CMOS converter give div_clk at f_in/32, and a test sequencer on sky130_fd_sc_hd counts its edges against the tester's reference to map which codes lock. A real-number SystemVerilog model gives each code's window, pulled frequency, swing and wake-up time.

Every analog block but the coils is drawn (the core, its support block, the input buffer, the prescaler, the converter and the bias), and every figure of the macro below comes from the six blocks' extracted layouts, each simulated from its finger-merged netlist, with the coils as pi models and the wiring between blocks estimated from the floorplan. The exceptions are named where they appear: the peaking comparison puts the core's schematic among the five other extracted blocks, the start-up figures come from the extracted bias alone, a drawn block's own row runs its extracted layout with the other blocks on their schematics, the model's figures come from the model with parameters from runs of the extracted macro, and the schematic columns of the tuning table come from the core's schematic with its wiring as estimated before it was drawn.

Unless a section names another run, figures are from the run named in the README (`.ci/run` on a clean clone of commit 24acb1b).

## Pins

| pin | direction | function |
| --- | --- | --- |
| clk_in_p, clk_in_n | in | 4.2 to 4.8 GHz clock, 0.5 to 1.2 Vppd from 50 ohm a side; AC-coupled inside |
| pd | in | power-down, high = off; 1.8 V logic; hold high for at least 2.5 us after vdda comes up |
| code0 to code3 | in | bank code, code0 the LSB; code 0 is the highest frequency; 1.8 V logic |
| out_p, out_n | out | half-rate tank outputs to the lane's clock buffer, DC level vdda; 31 to 100 fF a side, wire included |
| div_clk | out | f_in/32, rail to rail; held low in power-down |
| vdda, vssa | supply | 1.71 to 1.89 V |

The coils are not drawn. The macro is specified with the coil models of the Coils section below: the tank coil brings 129.6 fF from each output to vssa and 26.2 fF across them, and the peaking coil 59.3 fF from each end. The test logic's pins are in the Test logic section below.

## Operation

After pd falls the bias lines settle within 8 to 19 ns, depending on the corner, and the oscillator builds up from its own noise. The input pulls it into one of two lock states 180 degrees apart, either of which is correct for a divide-by-two. The bank code is the one whose window centre, from the model at the corner, lies nearest the input. The converter gives one spurious rising edge 0.3 to 2.3 ns after pd falls (0.4 ns at tt), before the prescaler runs. Its period is f_in/32 from 10 to 21 ns after pd falls.

The buffer's second pair is switched fully from 0.5 Vppd up at every corner, so the drive at M_inj's gate follows that pair's tail current rather than the input swing. In a run of the buffer with M_inj's gate network alone at ff_hot and 4.8 GHz, the drive rises by 12.5% from 0.6 to 1.2 Vppd, where a single pair gave 63% more.

In power-down the bias, every tail and the converter are off. Three resistive dividers stay on (the buffer's input common mode, the prescaler's clock common mode and the bank's mid-rail), so that wake-up waits for no coupling network. They draw most of the 5.6 uA that the macro takes in power-down at ff_hot. The wake-up figures assume that these dividers have settled. After vdda comes up, pd must stay high for at least 2.5 us. Released sooner, the macro does not lock within 50 ns.

The 2.5 us is the slowest divider's time to settle within 1% (4.6 time constants) at ss_cold, worked by hand from the schematics. There res_high_po of 0.35 um width is about 1.06 kohm per um (12.5% above typical at the slow corner, 3% below at -40 C), and the MIMs carry 2.23 fF/um2.

| divider | source resistance | capacitance on its node | time constant | to 1% |
| --- | --- | --- | --- | --- |
| bank mid-rail (vmid) | 265 kohm, two 500 um arms | 2.0 pF: its 10 um MIM and, with every bit off, both sides of the bank's MIMs through the bit drivers | 0.53 us | 2.4 us |
| buffer input common mode | 303 kohm, 400 and 1000 um arms | 0.78 pF: its 10 um MIM, both 10 um input coupling MIMs and the preamplifier's gates | 0.24 us | 1.1 us |
| prescaler clock common mode | 239 kohm, 300 and 900 um arms | 0.75 pF: its 10 um MIM and both 10 um stage-1 coupling MIMs | 0.18 us | 0.82 us |

An off bank bit rests near mid-rail. In power-down its driver holds it at vmid. While awake each off bit is also held by a divider of its own, switched at both rails, because a bit that turns off at pd release starts from 0 V and the vmid driver alone gives 0.1 uA at ss_cold. Before the dividers, a code step from 15 in power-down to 0 at pd release (4.8 GHz, ss_cold) left the lock phase 8.3 degrees from that of code 0 held throughout, with the MSB's bank nodes still at 0 V after 70 ns. The dividers draw 79 uA at code 0 at tt while awake and nothing in power-down (5.759 uA at ff_hot with code 15, 5.760 uA with code 0, as before). They leave the free-running frequency and swing of codes 0 and 15 at ss_cold unchanged (2.4028 and 1.8735 GHz, 1342 and 783 mVpp).

The codewake bench (`signoff sim sweeps/halver_sweeps.toml codewake --corner CORNER`, commit 40f1b40, merged core) steps the code from 15 to the code nearest half of 4.8 GHz at pd release and compares the phase with the final phase of that code held throughout, with the same input and noise.

| corner | code | pd release to 5 degrees (ns) | offset over the last 20 ns (degrees) | MSB bank nodes at 52 ns / 72 ns (V) |
| --- | --- | --- | --- | --- |
| ss_cold | 0 | 19.70 | 1.87 | 0.37 / 0.49 |
| tt | 2 | 12.61 | 1.14 | 0.46 / 0.58 |

The MSB's nodes charge through its two 93 kohm bank resistors and set the pace. On the core's schematic at ss_cold, halving them took the offset 50 ns after pd release from 1.67 to 1.15 degrees and code 0's free-running swing from 1418.6 to 1412.9 mVpp, so they were left as drawn.

## Coils

Neither coil is drawn. `ip/coils.spice` models each as a square met5 spiral over a patterned poly shield tied to vssa, in the pi form of Yue and Wong (Physical Modeling of Spiral Inductors on Silicon): series L and R, the underpass capacitance across them, and half of the winding's capacitance to the shield at each end. The shield keeps the field out of the substrate, so the model has no substrate resistance. We put the shield in poly because it lies farther below met5 than met1 (7.21 against 9.48 aF/um2). Its 48 ohm/sq costs little, because the winding lies within 56 um of the shield's grounded outer ring: with 2 um fingers at a 2.5 um pitch the shield adds about 1.4 ohm in series with its capacitance, a Q near 200.

The footprints come from the modified Wheeler formula for a square spiral, L = 2.34 mu0 n^2 d_avg / (1 + 2.75 rho) (Mohan et al., Simple Accurate Expressions for Planar Spiral Inductances), at the kit's met5 minimum spacing of 1.6 um. The capacitances come from the nominal extraction table of Magic's sky130A tech file: met5 over poly 7.21 aF/um2 over the trace's area and 39.91 aF/um along the winding's inner and outer edges (the turns shield each other's facing edges), and met5 over met4 68.33 aF/um2 for the underpass, n w^2 as Yue and Wong take it.

| figure | tank coil | peaking coil |
| --- | --- | --- |
| inductance | 8 nH differential, two 4 nH halves to the centre tap | 8 nH |
| turns, trace width | 6, 8 um | 8, 4 um |
| outside and inside size | 208 and 96 um | 139 and 52 um |
| trace length | 3650 um | 3054 um |
| capacitance to the shield, each end | 129.6 fF | 59.3 fF |
| underpass capacitance across | 26.2 fF | 8.75 fF |
| series R for Q = 10 | 9.65 ohm, 4.83 ohm a half | 12.75 ohm |
| self-resonance | 5.90 GHz, differential | 6.82 GHz with cs grounded, 9.1 GHz with both ends free |

R gives the whole model the specification's Q of 10 at its own frequency (2.25 and 4.5 GHz). Q is Im(Z)/Re(Z) of a one-port: the tank coil between out_p and out_n with the centre tap at AC ground, and the peaking coil at inj_d with cs at AC ground. The model's own capacitance stores energy against the coil's, so R comes out below the bare coil's omega L / 10 (11.31 and 22.62 ohm). Note that met5 alone would not reach this Q. Its 29 mohm/sq (Magic's tech file) over the 1.2 um of the kit's tech LEF, with the skin depth in Yue and Wong's form, gives 17.7 ohm for the tank coil at 2.25 GHz and 33.0 ohm for the peaking coil at 4.5 GHz, a Q of about 5.5 and 3.8 with the same capacitance. The models keep the specification's Q.

The tank coil's 8 um trace keeps the metal's Q within 20% of the best that a wider trace gives (6.6 at 15 um, which would bring 286 fF an end and resonate at 3.9 GHz), and its self-resonance lies at 2.5 times the band's top. The peaking coil's trace is narrow because at 4.5 GHz its capacitance matters more than its loss. A 10 nH coil of the same 4 um trace brings 68.5 fF an end. With a 5 to 6 um trace it brings 90 to 120 fF, resonates between 4.4 and 5.0 GHz with cs grounded, and no R gives it a Q of 10 at 4.5 GHz.

The peaking coil resonates at inj_d with M_inj's drain, the 5 um drain trim (53 fF), its own 59.3 fF end and the wiring. We chose 8 nH and the trim together so that the pair current peaks at 4.5 GHz (9.22 mA a volt of input at tt, with the injection deck swept from 3.9 to 5.2 GHz). `peak = 0` puts a strap across the coil, as the peaking comparison needs: the series branch and the underpass capacitance are shorted, and both ends' capacitance stays on the strapped node. If the ends' capacitance went with the coil, as though none were there, the shorted window would widen to 4.393 to 4.677 GHz and the range ratio fall to 1.51 (the peaking bench at tt on a copy of the model with both ends scaled by `peak`), and the least pair-current ratio to 1.88 at tt, 1.99 at ss_cold and 1.63 at ff_hot. The lower R leaves the tank less loss, so the swings rose: code 15 free-running at ss_cold gives 825 mVpp at the prescaler input against 678 mVpp in the CI run named above, and the least locked swing at ff_hot is 2496 against 2248 mVpp. The injection deck takes the pair's current as what the model delivers into cs, the current in the series resistor and the underpass capacitance less that into the cs end's capacitance.

| figure, `signoff sim signoff/halver.toml BENCH --corner CORNER` at commit ef3d3b6 | ss_cold | tt | ff_hot |
| --- | --- | --- | --- |
| pair current with the coil over that with it shorted, 4.2 / 4.5 / 4.8 GHz (injection) | 2.22 / 2.34 / 2.31 | 2.08 / 2.20 / 2.20 | 1.79 / 1.86 / 1.86 |
| code 8 window with the coil and shorted, core's schematic (peaking) | | 4.292 to 4.719 GHz (9.48%), 4.449 to 4.677 GHz (5.00%), ratio 1.895 | |
| least V(inj_d) minus M_inj's Vdsat, locked (lock) | 473.5 mV | | |
| largest device voltage (lock) | 1.738 V | | 1.924 V |
| swing at the prescaler input, code 15 free-running (core, in `signoff/ilfd_core.toml`) | 825.1 mVpp | | |

## Specification rows

Each row at its worst corner, from the CI run of commit 24acb1b. Lock, swing and wake-up come from the whole circuit started at pd release with the model's code, 0.6 Vppd at the input and the lane's load. "Six extracted" means that the core, the support block, the buffer, the prescaler, the converter and the bias are all simulated from their layouts.

| row | limit | worst | corner | from |
| --- | --- | --- | --- | --- |
| lock at 4.2, 4.5 and 4.8 GHz, model's code | locked | locked | every corner | six extracted |
| locking range, codes 0 / 8 / 15 | at least 5% | 7.88 / 8.80 / 9.15% | tt | six extracted |
| code 8 range with the peaking coil over with it shorted | at least 1.5 | 1.921 | tt | core's schematic, five others extracted |
| swing at the prescaler input | at least 400 mVpp | 1256 mVpp | ss_cold | six extracted |
| pd release to 5 degrees | at most 50 ns | 19.70 ns | ss_cold | six extracted |
| supply current | at most 18 mA | 8.68 mA | tt | six extracted |
| power-down current | at most 10 uA | 5.62 uA | ff_hot | six extracted |
| model against transistors, ranges of codes 0, 8, 15 | at most 15% | 4.38% | ss_cold | model and six extracted |
| lock map against per-code transistor runs | 0 codes | 0 | tt | model, logic and six extracted |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | logic around the model |
| setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.161 and 0.150 ns | slow, fast | routed logic |
| routing and antenna violations | 0 | 0 | | routed logic |
| reference current after a supply ramp and after wake-up, 10 samples | at least 5 uA | 44.6 and 44.7 uA | ss_cold | extracted bias alone |
| band covered, low and high edge (stretch) | 4.0 and 5.0 GHz | 3.821 and 5.310 GHz | tt | six extracted |
| wake-up (stretch) | at most 25 ns | 12.31 ns | tt | six extracted |

The project's own rows and goals hold the device voltage to 1.95 V (1.936 V at ff_hot), the injection path's current gain over a shorted coil to 1.3 (2.11 at tt), the whole chain over mismatch (every one of 10 samples at ss_cold), the core's free-running swing at code 15 to 400 mVpp (827 mVpp at ss_cold, in the core's own configuration), and the lock at the ends of the input and load ranges and after a code change at pd release (Operating ranges), all on the six extracted blocks.

## Results by corner

Each lock run starts at pd release with 600 mVppd at the input and the lane's load, at the code that the model picks. From the CI run of commit 24acb1b, on the six extracted blocks.

| figure | ss_cold | tt | ff_hot |
| --- | --- | --- | --- |
| free-running frequency, code 15 and code 0 (GHz) | 1.914 and 2.472 | 2.011 and 2.560 | 2.101 and 2.641 |
| model's code at 4.2 / 4.5 / 4.8 GHz | 8 / 5 / 1 | 11 / 7 / 3 | 15 / 10 / 5 |
| swing at the prescaler input, least locked run (mVpp) | 1256 | 1747 | 2268 |
| swing at the prescaler input, code 15 free-running (mVpp) | 827 | 1394 | 2082 |
| pd release to 5 degrees, worst (ns) | 19.70 | 12.31 | 8.99 |
| the model's wake-up at the same codes, worst (ns) | 18.2 | 14.9 | 13.4 |
| div_clk at f_in/32 after pd release, worst (ns) | 20.3 | 15.3 | 14.0 |
| supply current at 4.5 GHz (mA) | 5.73 | 8.68 | 12.78 |
| M_inj current, locked at 4.5 GHz (mA) | 1.21 | 1.80 | 2.65 |
| least V(inj_d) minus M_inj's Vdsat (mV) | 458 | 383 | 213 |
| largest device voltage (V) | 1.748 | 1.843 | 1.936 |
| largest device voltage, code 0 at 4.8 GHz with 1.2 Vppd (V) | 1.415 | 1.752 | 1.896 |
| bias lines but ib_c2c, time to 98% (ns) | 12.4 to 18.2 | 8.5 to 12.2 | 8.5 to 10.3 |
| vbias_inj line, time to 98% (ns) | 12.4 | 10.6 | 10.3 |

At tt the injection path's current gain over a shorted coil is 2.11 at 4.2 GHz, 2.25 at 4.5 GHz and 2.26 at 4.8 GHz. Power-down current at ff_hot is 5.62 uA. The least headroom above M_inj's Vdsat is 213 mV at ff_hot, where the limited drive is higher than the single pair gave at 0.6 Vppd. The converter's line (ib_c2c) is not in the table: on the extracted converter its current moves with the converter's switching by more than the 2% band, so its time to 98% reads 20.8 ns at ss_cold and 61.1 ns at ff_hot, and at tt it never stays in the band to the end of a run. The converter's own row and the chain's f_in/32 at div_clk show that it works from pd release.

## Operating ranges

The pin table's ranges are held at the band's ends, each at the corner where it hurts most, by the lock bench's extra runs and rows of the project's own. Every run starts at pd release. From the CI run of commit 24acb1b, on the six extracted blocks.

| case | corner | input, code | locked | pd release to 5 degrees | largest device voltage |
| --- | --- | --- | --- | --- | --- |
| 0.5 Vppd, the model's code | ss_cold | 4.2 GHz, code 8 | yes | 16.84 ns | 1.729 V |
| 0.5 Vppd, the model's code | ss_cold | 4.8 GHz, code 1 | yes | 16.16 ns | 1.747 V |
| 100 fF a side, the code nearest half the input with that load | ss_cold | 4.8 GHz, code 0 | yes | 15.14 ns | 1.471 V |
| 1.2 Vppd, the model's code | ff_hot | 4.2 GHz, code 15 | yes | 8.98 ns | 1.924 V |
| 1.2 Vppd, the model's code | ff_hot | 4.8 GHz, code 5 | yes | 8.45 ns | 1.936 V |
| the lane's 31 fF a side alone, the model's code | ff_hot | 4.2 GHz, code 15 | yes | 8.99 ns | 1.921 V |
| 1.2 Vppd, code 0, a tester's scan (60 ns) | ss_cold, tt, ff_hot | 4.8 GHz, code 0 | | | 1.415, 1.752, 1.896 V |

The input takes 0.5 to 1.2 Vppd from 50 ohm a side. The buffer's preamplifier switches its second pair fully from 0.5 Vppd up at every corner, so the drive at M_inj's gate follows that pair's tail current and not the input. The highest device voltage at ff_hot is a bank switch's gate to drain, which follows the tank's swing, and the largest input moves it by at most 2 mV.

The outputs take 31 to 100 fF a side, wire included: the bench's lane buffer is 31 fF a side at 2.4 GHz with its 20 fF wire, and the largest load adds 69 fF a side as a longer wire. The model's windows are taken with the lane's load, so the heavy-load run takes its code from a free-running run with 100 fF a side (code 0 at 2.397 GHz at ss_cold, against 2.472 GHz with the lane's load). The band's bottom at ff_hot is held with the lane's load alone, which is the lock bench's own 4.2 GHz run there.

### Code change at pd release

A code written during power-down and changed at pd release must lock as quickly as a code held throughout. The lock bench steps the code from 15 in power-down to the model's 4.8 GHz code at pd release (code 1 at ss_cold, so bits 1, 2 and 3 turn off) and judges the phase against the final phase of the run that holds that code, with the same input and noise (`measure.code_wake`). In the CI run of commit 24acb1b the phase stayed within 5 degrees of it from 22.8 ns after pd release, against the 50 ns limit of the project's code_change_wake row, and ended 2.21 degrees from it. The MSB's bank nodes are still charging at the end of the 70 ns run, so the phase still moves by 1.55 degrees over the last 40 ns (period 71 ppm short), within the lock judge's 2 degrees and 100 ppm. The Operation section gives the rest dividers that make this possible.

### Supply ripple

A 10 mV (peak) sine on vdda moves the locked output phase at 4.5 GHz by the peak-to-peak figures below (`make ripple` on a fresh clone of commit 24acb1b, on the six extracted blocks, the code nearest half the input at each corner, 2.5 minutes on six cores). Each run is 100 ns long and the phase is read at every rising crossing from 40 ns, so the 21 MHz run holds one whole ripple period. Above half the output frequency the phase samples alias, but their peak-to-peak over the 60 ns still stands.

| ripple frequency | ss_cold, code 5 (degrees pp) | ff_hot, code 10 (degrees pp) |
| --- | --- | --- |
| none, the phase's own spread | 0.087 | 0.058 |
| 21 MHz | 0.464 | 0.077 |
| 63 MHz | 0.550 | 0.117 |
| 210 MHz | 0.349 | 0.068 |
| 630 MHz | 0.214 | 0.157 |
| 1.7 GHz | 0.214 | 0.266 |
| 3.1 GHz | 0.374 | 0.400 |

The lock judge asks that the wrapped phase hold within 2 degrees peak to peak in each of the last two 20 ns windows and that the mean period be within 100 ppm of 2/f_in. A phase that moves with the supply but does not slip is therefore judged locked while its swing stays under 2 degrees, and unlocked above, even though the divider has not lost lock. At 10 mV the largest swing is 0.55 degrees, so every ripple run above reads locked; by linear scaling, which was not run, about 36 mV at the worst frequency would reach the judge's 2 degrees.

At ss_cold the phase follows the supply most from 21 to 63 MHz, and at ff_hot most above 1 GHz. Which paths carry the ripple (the tank's junctions, which sit at vdda, or the bias lines) was not separated.

## Real-number model

`model/halver_model.sv` describes each bank code by its locking relation. With p = 2 theta_out - phi_in, the phase of the tank against the input at the input pins, a locked tank runs at

    f_in / 2 = f_c + K g(q),   g(q) = sin(q) / (1 + m cos(q)),   q = p - p0 - 2 pi tau (f_in - f_mid)

with its own K below and above the centre f_c. This is the large-injection relation of a tail current I(1 + n cos(2wt)) commuted by a hard-switched pair (m = n/3), and tau is the delay of the buffer, coupling and peaking network. The relation peaks at K / sqrt(1 - m^2) where cos(q) = -m, which sets each code's window. Outside the window the model integrates the slip of p to give the pulled tank frequency, and for the wake-up it adds the bias start-up, the oscillation build-up and the phase pull-in at N sqrt(wL^2 - dw^2) (Hong and Hajimiri, A General Theory of Injection Locking and Pulling in Electrical Oscillators, Part II) from a 90 degree start to 5 degrees. Its div_clk runs at the mean tank frequency over 16.

The parameters come from runs of the whole macro, on its six extracted blocks, at the same corner, never from a window search:

| parameter | from |
| --- | --- |
| free-running frequency | one free-running run of code 0 that steps to code 15 at 32 ns, with 1/f^2 linear in the code |
| f_c, p0, m, K below and above, tau | one stepped run a code: the clock starts at twice the free-running frequency, locks, then steps with its phase continuous to 9 offsets above (1 to 5.6%) and 9 below (1 to 6.4%), 5 ns each. Each side is walked out from the centre to its first step that does not converge, the steps inside are fitted, and each edge is held between that step and the last one that converges (Window edges, below). The first step below relocks from the last step above and is left out |
| low edge | one low edge walk a code: from the same start, the stepped run's low steps as far as its last that converged, that step once more, then steps of 0.06% of the first frequency (2.7 MHz at 4.5 GHz) through the stepped run's low bracket, 5 ns each. The low edge is held between the walk's last step that holds and its first that slips |
| swing | the locked tank swing at the end of the first step |
| bias start-up and build-up | the same run: the replica's current settled to 2%, and the tank at 90% of its locked swing |

A bench that needs the model runs the parameter runs of the codes that it needs itself: lock the two codes on either side of each input, lockrange codes 0, 8 and 15, and lockmap all 16.

### Window edges

The plan budgets 1 MHz at the input for each edge, because the lock map compares bits at fixed frequencies. A step of the parameter run near an edge is still moving at the end of its 5 ns, so the edges are taken as follows.

- A step converges when its per-cycle increments of p die out: the last under 0.02 rad and the mean of the last three under half that of the first three. Any other step slips. This also catches a slow slip such as code 5's +4.6% step at tt, whose p moved only 0.198 rad over the last half of the step while its increments stayed near 0.04 rad.
- Each side is walked out from the centre to its first step that slips, so that every edge is bracketed by a converging step inside and a slipping step outside, and the steps beyond are dropped. The steps at +5.1%, +5.6% and -6.4% put a slipping step past every edge measured at the three corners.
- A converging step is fitted at half its input and at the phase that it heads for, its last p plus the rest of a geometric run of its increments. The mean over its last half, which the model used before, still lags the step before. Against 200 ns runs at tt (commit 7f60dff) it put the high edges of codes 0, 5, 8, 9 and 15 1.5 to 10.8 MHz inside.
- The high edge is a saddle-node. Just past it the tank crawls through the relation's peak, and it beats ever slower as the input nears the edge. In 200 ns runs at tt code 0 beat at 64 MHz at 5.235 GHz and at 20 MHz at 5.2275 GHz, under 1 MHz past its edge. The slowest cycle of the first high step that slips is therefore added to the fit as a point near the peak.
- The low edge is not a saddle-node. Within 2.5 MHz past it, stepped from the window's centre, the tank beats at 67 to 111 MHz (codes 0, 5, 8, 9 and 15 at tt, 200 ns runs), and where it lies depends on how it is approached. From the window's centre, as the searches step, code 9 slipped at 4.0668 GHz, but it locked at 4.0635 GHz when the step went through 4.070 GHz first. No point is added on the low side, and the relation does not place the low edge: the last locked phases stop well short of its fold, so the fit put the low edges of codes 0, 8 and 15 at tt 4.7 to 9.5 MHz inside the searched ones, and a parabola through the last three locked points would put them 12 to 28 MHz outside.
- The low edge walk brackets each low edge in 2.7 MHz steps. A fine step starts close to its own lock phase, so its increments are at the noise floor from its first cycle and need not die out, and near the low edge the phase rings after each step and may swing back. A fine step therefore holds when it converges, or when p rises (the sense of a slip below the low edge) by less than 0.005 rad a cycle over its last three cycles, about 1.7 MHz at a 2.1 GHz tank. That limit was set on the walks of codes 0, 8 and 15 at tt against their searched edges.
- Each fitted edge is clamped into its bracket by setting that side's K, the low edge into the walk's.

With this the lock map matches at tt (Lock map), where the model's edges of codes 0, 8 and 15 lie within 3.0 MHz of the searched ones (Lock windows). The bank is placed so that at tt every edge lies at least 13.5 MHz from 4.2, 4.5 and 4.8 GHz. The budget is not met. The walk approaches the low edge more gently than a search's step from the centre, and at ss_cold it puts code 0's low edge 9.3 MHz outside the searched one. In `make searches` at tt (commit 9c865e6, Every code against its search, before the coils, the drawn blocks and the walk) 4 of the 32 edges lay within 1 MHz of the searched ones. Three other methods were tried and are kept in Design failures (Model and test logic).

## Lock windows

Each edge is searched on transistors about the model's edge. A search run locks at the window's centre, steps to the frequency under test with its phase continuous at 24 ns, and is judged on two 20 ns windows from 30 ns after the step, so the windows are holding ranges. Two runs go 1 MHz either side of the model's edge. Where one fails, the edge is bisected beyond it in a bracket reaching 0.3% from the model's edge, to 2 MHz or less at tt and 4 MHz or less at ss_cold and ff_hot, where the edges only enter the ranges. Each edge below is the last frequency that locked and the first that did not, and its error is the model's edge less the bracket's midpoint, 0 where both first runs confirmed the model's edge. The ranges are taken between the last locked frequencies. All are from the CI run of commit 24acb1b, on the six extracted blocks.

| corner | code | low edge (GHz) | error (MHz) | high edge (GHz) | error (MHz) | range | model's window (GHz) | model's range |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 0 | 4.75693 to 4.75363 | -9.3 | 5.11714 to 5.12073 | 2.8 | 7.30% | 4.746 to 5.122 | 7.62% |
| ss_cold | 8 | 4.05025 to 4.04825 | 0 | 4.41952 to 4.42259 | -2.5 | 8.72% | 4.049 to 4.419 | 8.72% |
| ss_cold | 15 | 3.63616 to 3.63369 | -2.2 | 3.97858 to 3.98132 | -2.4 | 8.99% | 3.633 to 3.978 | 9.06% |
| tt | 0 | 4.90800 to 4.90628 | 1.9 | 5.31040 to 5.31227 | -1.9 | 7.88% | 4.909 to 5.309 | 7.84% |
| tt | 8 | 4.22799 to 4.22653 | -1.7 | 4.61698 to 4.61859 | 1.8 | 8.80% | 4.226 to 4.620 | 8.91% |
| tt | 15 | 3.82082 to 3.81951 | -3.0 | 4.18738 to 4.18882 | -1.7 | 9.15% | 3.817 to 4.186 | 9.22% |
| ff_hot | 0 | 5.06221 to 5.05867 | -2.8 | 5.46335 to 5.46719 | -2.9 | 7.62% | 5.058 to 5.462 | 7.69% |
| ff_hot | 8 | 4.41342 to 4.41142 | 0 | 4.78681 to 4.79015 | -2.7 | 8.12% | 4.412 to 4.786 | 8.12% |
| ff_hot | 15 | 4.03122 to 4.02845 | 2.4 | 4.37115 to 4.37418 | 2.5 | 8.09% | 4.032 to 4.375 | 8.16% |

The ranges of the model and the transistors differ by 4.4% of the range at ss_cold, 1.3% at tt and 0.9% at ff_hot. At tt the brackets are 1.3 to 1.9 MHz wide, and the six edges lie 1.7 to 3.0 MHz from the model's, none within the plan's 1 MHz. The searches made 22 runs at ss_cold, 30 at tt and 22 at ff_hot.

The band's ends are searched at every corner. At ss_cold code 0's window reaches 5.117 GHz, 317 MHz above the band's top. At ff_hot code 15's window reaches down to 4.031 GHz, 169 MHz below the band's bottom.

In the peaking bench, on the core's schematic among the five other extracted blocks at tt, the code 8 window is 4.278 to 4.689 GHz (9.16%) with the coil and 4.431 to 4.647 GHz (4.77%) with it shorted, a ratio of 1.921. That bench keeps the bisection from twice the free-running frequency and the 74 ns search runs. Searched from pd release in place of from lock, an earlier landing's windows were 2 to 11 MHz wider at the low edge (Design failures, Model and test logic, has the comparison).

## Every code against its search

`make searches CORNER=tt` at commit 9c865e6 searched every code's window on transistors at tt about the model's, in the lockrange bench's way: probes 1 MHz either side of each model edge, and a bisection to 2 MHz or less where one fails. Each edge is given as the last frequency that locked and the first that did not, and the error is the model's edge less the bracket's midpoint, 0 where both probes confirmed the model's edge. The largest error is 5.2 MHz, and the ranges agree within 1.5%. The bench made 148 search runs and took 79.4 CPU minutes. These figures come from the design before the coils' pi models, the limiting buffer and the bank's re-centring, and were not run again.

| code | low edge, locked to unlocked (GHz) | model | error (MHz) | high edge, locked to unlocked (GHz) | model | error (MHz) | range | agreement |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 4.81456 to 4.81288 | 4.8085 | -5.2 | 5.22573 to 5.22757 | 5.2247 | -1.92 | 8.19% | 1.29% |
| 1 | 4.7179 to 4.71626 | 4.712 | -5.11 | 5.13369 to 5.13549 | 5.1327 | -1.9 | 8.441% | 1.26% |
| 2 | 4.61922 to 4.61722 | 4.6182 | 0 | 5.04053 to 5.04229 | 5.0433 | 1.88 | 8.723% | 0.875% |
| 3 | 4.53447 to 4.5329 | 4.5303 | -3.36 | 4.96095 to 4.96269 | 4.9582 | -3.6 | 8.983% | 0.404% |
| 4 | 4.43408 to 4.43255 | 4.4315 | -1.77 | 4.86504 to 4.86674 | 4.8623 | -3.55 | 9.269% | 0.0188% |
| 5 | 4.35747 to 4.35596 | 4.3519 | -4.77 | 4.7924 to 4.79407 | 4.7897 | -3.51 | 9.507% | 0.745% |
| 6 | 4.2801 to 4.2781 | 4.2791 | 0 | 4.71764 to 4.71929 | 4.715 | -3.46 | 9.726% | 0.335% |
| 7 | 4.21329 to 4.21183 | 4.2108 | -1.73 | 4.65053 to 4.65214 | 4.6463 | -5.04 | 9.866% | 0.332% |
| 8 | 4.12953 to 4.12753 | 4.1285 | 0 | 4.56973 to 4.57132 | 4.5671 | -3.38 | 10.12% | 0.32% |
| 9 | 4.06775 to 4.06635 | 4.0701 | 3.1 | 4.50751 to 4.50908 | 4.5049 | -3.35 | 10.26% | 1.13% |
| 10 | 4.00397 to 4.0026 | 4.0064 | 3.07 | 4.44303 to 4.44457 | 4.4389 | -4.85 | 10.4% | 1.45% |
| 11 | 3.948 to 3.946 | 3.947 | 0 | 4.38394 to 4.38545 | 4.3814 | -3.28 | 10.46% | 0.306% |
| 12 | 3.88374 to 3.88241 | 3.8847 | 1.67 | 4.3177 to 4.31919 | 4.3152 | -3.24 | 10.58% | 0.787% |
| 13 | 3.83188 to 3.83056 | 3.8329 | 1.66 | 4.26304 to 4.26451 | 4.2591 | -4.68 | 10.65% | 1.11% |
| 14 | 3.78015 to 3.77886 | 3.7811 | 1.65 | 4.20806 to 4.20951 | 4.2042 | -4.63 | 10.71% | 1.11% |
| 15 | 3.73227 to 3.73099 | 3.7333 | 1.64 | 4.15746 to 4.1589 | 4.155 | -3.15 | 10.78% | 0.789% |

## Band map

`make bandmap` at commit 9c865e6 ran the model's parameter runs for all 16 codes at each corner. 4.2 GHz lies inside 7, 7 and 4 codes' windows at ss_cold, tt and ff_hot, and 4.8 GHz inside 3, 4 and 4, and at every frequency of the band the best-placed code keeps at least 121 MHz from its window's nearer edge (ff_hot; 170 MHz at tt and 175 MHz at ss_cold). At 4.8 GHz and ss_cold codes 0 to 2 cover the input. The windows are the model's, good to the few MHz that the lockrange and `make searches` comparisons give. These figures come from the design before the coils' pi models, the limiting buffer and the bank's re-centring, and were not run again.

![Every code's window from the model at three corners, against the band](bandmap.png)

| code | ss_cold window (GHz) | tt window (GHz) | ff_hot window (GHz) |
| --- | --- | --- | --- |
| 0 | 4.575 to 5.003 | 4.809 to 5.225 | 5.087 to 5.43 |
| 1 | 4.461 to 4.915 | 4.712 to 5.133 | 4.997 to 5.339 |
| 2 | 4.372 to 4.824 | 4.618 to 5.043 | 4.904 to 5.244 |
| 3 | 4.286 to 4.739 | 4.53 to 4.958 | 4.819 to 5.162 |
| 4 | 4.193 to 4.648 | 4.431 to 4.862 | 4.723 to 5.06 |
| 5 | 4.107 to 4.575 | 4.352 to 4.79 | 4.647 to 4.987 |
| 6 | 4.041 to 4.503 | 4.279 to 4.715 | 4.572 to 4.909 |
| 7 | 3.969 to 4.428 | 4.211 to 4.646 | 4.511 to 4.844 |
| 8 | 3.904 to 4.357 | 4.128 to 4.567 | 4.419 to 4.751 |
| 9 | 3.842 to 4.289 | 4.07 to 4.505 | 4.36 to 4.69 |
| 10 | 3.781 to 4.224 | 4.006 to 4.439 | 4.295 to 4.624 |
| 11 | 3.725 to 4.162 | 3.947 to 4.381 | 4.255 to 4.572 |
| 12 | 3.665 to 4.102 | 3.885 to 4.315 | 4.175 to 4.498 |
| 13 | 3.615 to 4.045 | 3.833 to 4.259 | 4.124 to 4.444 |
| 14 | 3.563 to 3.991 | 3.781 to 4.204 | 4.073 to 4.395 |
| 15 | 3.517 to 3.938 | 3.733 to 4.155 | 4.033 to 4.341 |

## Tuning, schematic and extracted

From `make tuning` at commit 3b0eca8, free-running frequencies in GHz. The schematic columns simulate the core's schematic with the wiring estimated before it was drawn (30 fF on each tank node). The Magic columns simulate Magic's own netlist of the drawn core, which counts the met4 over each MIM against its met3 plate, and the merged columns the netlist that every bench simulates, without those terms (Extraction, above). The merged core runs 1.3 to 1.8% faster than Magic's netlist and 1.8 to 3.5% slower than the schematic. These figures come from the design before the coils' pi models, the limiting buffer and the bank's re-centring, and were not run again.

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

The table predates the coils' pi models. The tank coil now brings 129.6 fF an end and 26.2 fF across, or 182 fF a side in the differential mode, and that was taken out of the fixed MIMs together with 36 fF a side more for the output load range of 31 to 100 fF. XCfp and XCfn became 15 um squares (459 fF at nominal, from 677 fF), a size that, with the drawn blocks' loads, keeps every window edge at tt at least 13.5 MHz from the lock map's test frequencies (Lock map). The coil's capacitance does not follow the MIM corners, so the band moved up more at ss_cold than at ff_hot. The free-running ends below come from the lock bench's runs on the six extracted blocks in the CI run of commit 24acb1b, free-running from pd release at code 0 and stepped to code 15 at 32 ns as `bench.free_ends` does.

| corner, whole load a side | code 0 (GHz) | code 15 (GHz) |
| --- | --- | --- |
| ss_cold, 31 fF | 2.472 | 1.914 |
| ss_cold, 100 fF | 2.397 | not run |
| ff_hot, 31 fF | 2.641 | 2.101 |

The band's top sits at the slow corner with the largest load and its bottom at the fast corner with the smallest. Both lock from pd release in the same run: 4.8 GHz at ss_cold with code 0 and 100 fF a side, drift 0.094 degrees and 5 degrees reached in 15.1 ns, and 4.2 GHz at ff_hot with code 15 and 31 fF a side, drift 0.037 degrees and 9.0 ns. Twice the free-running frequency lies 6 MHz below the input at the top and 2 MHz above it at the bottom.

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

The lockmap bench runs the model's parameter runs for all 16 codes at tt, then the test logic around the model in Icarus at W = 4096 at 4.2, 4.5 and 4.8 GHz, and one transistor run at each frequency that steps the code pins from 0 to 15 as the sequencer does. Each code holds 60 ns where the model puts an edge within 1% of the input, 30 ns where it puts the input deep inside, and 16 ns where it puts it more than 1% outside. The model's runs and the transistor runs are all of the macro on its six extracted blocks. All 48 bits agree in the CI run of commit 24acb1b, so the lock map's figure is 0 differing bits.

| input | logic around the model (code 0 first) | transistors |
| --- | --- | --- |
| 4.2 GHz | 0000000001111110 | 0000000001111110 |
| 4.5 GHz | 0000011111000000 | 0000011111000000 |
| 4.8 GHz | 0011110000000000 | 0011110000000000 |

The nearest model edges to an input are code 15's high edge at 4.186 GHz, code 10's high edge at 4.482 GHz and code 1's low edge at 4.814 GHz, 13.6, 17.7 and 13.5 MHz away, against model edges within 3.0 MHz of the searched ones at tt. The fixed MIMs (15 um squares) place the bank for that margin. With 14.75 um squares and the drawn blocks, code 6's high edge lay at 4.800 GHz and code 5's low edge at 4.499 GHz, and the map missed code 6 at 4.8 GHz (Design failures, Model and test logic).

`make cosim` at commit 79ce1b2 ran the test logic in Verilator through ngspice's d_cosim with the whole macro, around the extracted core, at tt and 4.5 GHz with win = 0 (W = 8). The full scan took 5.19 us of simulated time, 47.6 CPU minutes. It shifted out 1111111111111111, with any_lock set. That map is the short window's expected reading, not a fault: a count within one of 8 passes any div_clk within about 12% of f_in/32. Measured from the logic's own waveforms, codes 3 to 8 ran at exactly f_in/32, as in the lock map above, and the others from 0.87 to 1.10 times it. A map needs W of 4096 or more, whose scan would take hours of transistor time.

## Mismatch

The whole circuit, on its six extracted blocks, was run from pd release at each end of the band in 10 mismatch samples at ss_cold (the mismatch bench in the CI run of commit 24acb1b). Every sample locked, with f_in/32 at div_clk, at both ends.

| figure, 10 samples at ss_cold | 4.2 GHz | 4.8 GHz |
| --- | --- | --- |
| code | 9 | 1 |
| pd release to 5 degrees (ns) | 14.3 mean, 13.5 to 15.2 | 16.3 mean, 15.5 to 17.0 |
| swing at the prescaler input (mVpp) | 1249 mean, 1095 to 1351, 6.2% sigma | 1569 mean, 1379 to 1692, 6.1% sigma |
| M_inj current (mA) | 1.190 mean, 6.2% sigma | 1.197 mean, 6.2% sigma |
| largest device voltage (V) | 1.729 to 1.733 | 1.743 to 1.750 |

The spread of M_inj's current over these 10 samples is 6.2%, against 3.8% in the run of commit 9c865e6. Ten samples give sigma to about a quarter, so the difference is larger than the sampling error, and it was not looked into.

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

Each block's shortest bench was run once, without mismatch, at the crossings that the specification's ranges allow, by `make crossed` at commit 22d2db4. The mismatch bench stands for the whole chain (both band ends, with f_in/32 at div_clk), the core bench for the swing floor (code 15 free-running), the start-up deck for the bias, and the injection and power-down decks for their figures. These figures come from the design before the coils' pi models, the limiting buffer and the bank's re-centring, and were not run again.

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

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate from .noise. The lock bench's .noise run at tt gives 11.4 pA/sqrt(Hz) across the tank at 2.25 GHz, input-referred, at the operating point with pd low. With the 8 nH differential coil the tank holds 0.63 pF, and at the 2.2 Vpp locked swing of code 5, the code at 4.5 GHz in the run of commit 3682b0b, its charge swing is 0.70 pC. Taking Hajimiri's impulse sensitivity as a sine (Gamma_rms squared of 1/2), the free-running tank would give about -118 dBc/Hz at 1 MHz and -138 dBc/Hz at 10 MHz from 2.25 GHz. Locked, the injection pulls the tank's phase back at N sqrt(wL^2 - dw^2), about 2 pi times 210 MHz at the window's centre, so the tank's own noise is suppressed by about 46 dB at 1 MHz, and the output follows the input's phase noise less 6 dB out to offsets near 100 MHz. The prescaler and converter were not included.

## Floorplan

![The macro's floorplan: drawn blocks, the coils' footprints and the pins](floorplan.png)

The floorplan places the drawn blocks around the core's axis, with the core's north edge at y = 0. Every block is drawn, but the blocks are not yet assembled into one layout, and the macro's configuration still simulates every block but the core from its schematic. The coils' footprints are their outside sizes from the coil models (Coils). The drawing is made by `python3 doc/plots.py` from the table in it.

| block | size (um) | place, south-west corner (um) | area (um2) |
| --- | --- | --- | --- |
| ilfd_core | 76.5 by 66.6 | (-38.2, -66.6) | 5093 |
| ilfd_support, abutting the core's south edge | 66.9 by 64.6 | (-29.2, -131.2) | 4319 |
| inbuf, on the axis below the support | 69.8 by 56.5 | (-34.9, -197.7) | 3944 |
| prescaler, mirrored so that stage 1 faces the core | 84.1 by 77.0 | (-132.3, -77.0) | 6468 |
| cml2cmos, beside the prescaler's last stage | 14.6 by 14.7 | (-151.9, -40.0) | 213 |
| bias | 87.6 by 28.2 | (-140.0, -131.2) | 2474 |
| tank coil, north of the core | 208 by 208 | (-104.0, 20.0) | 43264 |
| peaking coil, east of the core and support | 139 by 139 | (48.2, -139.0) | 19321 |

The drawn blocks take 22,511 um2 and the coils 62,585 um2; the macro's outline, with the pins at its edges, is about 360 by 440 um. The clock enters at the south edge under the buffer, out_p and out_n leave at the west edge between the prescaler and the tank coil, and pd, the code pins and div_clk at the west edge.

The wire loads between blocks stay estimates in `ip/halver.spice`, each at or above what the floorplan's Manhattan length gives on met2 to met4 at about 0.085 to 0.1 fF/um (Magic's figures for a 0.3 um track on met3, 17 fF for 200 um):

| net | route | length (um) | estimate (fF) |
| --- | --- | --- | --- |
| out_p, out_n | core's plates up to the tank coil, and west to the prescaler's stage-1 coupling | about 20 and 70 | 15 |
| inj_in | the buffer's north edge to the support's south edge, on the axis | about 10 | 10 |
| vbias_inj | the bias's east end to the support's south edge | about 80 | 20 |
| ib_inbuf | the bias to the buffer's west edge | about 60 | 20 |
| ib_pre1 to ib_pre4 | the bias's north edge up into the prescaler's tails | 30 to 110 | 20 |
| ib_c2c | the bias to the converter | about 100 | 20 |
| pre_p, pre_n | the prescaler's last stage to the converter beside it | under 20 | 5 |
| inj_d, cs | the core's north edge to the peaking coil | about 60 | not yet estimated |

The peaking coil's two wires (inj_d and cs) are not in the estimates yet. At about 6 fF each, by hand, they would add about 4% to inj_d's capacitance (M_inj's drain, the 53 fF trim and the coil's 59 fF end) and lower the peaking network's resonance by about 2%. They are left for the assembled layout, whose extraction will carry them.

## Layout

![The drawn ILFD core, 76.5 by 66.6 um](layout.png)

The core is 76.5 by 66.6 um. The pair is one strip of 16 fingers in the order ABBABAAB, in pairs sharing a drain, with a shorted dummy at each end, and it lies on the tank's axis with M_inj and its drain trim below it. Every pair finger is contacted at both ends of its gate. The bank's p-side and n-side MIMs, pull-downs and bank-node resistors mirror each other about that axis, with each bit's switch on the axis as two half strips, the n half mirroring the p half, so that both bank nodes carry the same diffusion (1.74, 2.58, 4.26 and 7.62 um2 for bits 0 to 3). The tank nodes run as equal met4 straps down each column. Each column starts with its 15 um fixed MIM, and the bank keeps the place that it had below the earlier 18.25 um one, clear of M_inj's gate bar, so only the tank strap crosses the 5.5 um between them. The 5 um drain trim sits on the axis between the two fixed MIMs, joined to their vssa plates by a met3 bridge. In the CI run it has no DRC error in the kit's KLayout deck or in Magic's full rules, and netgen matches it to `ip/ilfd_core.spice`. A planted fault (one n-side bank MIM drawn at the next bit's size) is caught by LVS. Antenna and density rules were not run, because signoff's checks of a drawn block leave out antennas and run density only on a finished tile.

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

### Core support block

![The drawn support block, 66.9 by 64.6 um](ilfd_support.png)

The support block (`layout/ilfd_support.py`) is 66.9 by 64.6 um and spans x = -29.2 to +37.7 um about the core's axis, inside the core's width. Its north edge is meant to abut the core's south edge, and carries inj_g (met3, x = 0), cg0 to cg3 (met3, at the core's x = 1, -1, 2 and -2), vssa (met3 at plus and minus 5.8 um, as on the core) and bk0 to bk3 (met2 at x = -9.5, -15, -20.5 and -26, from which the level above runs met2 up to the core's met1 bk rails). code0 to code3, vbias_inj and inj_in leave at the south edge, vdda and pd at the east edge.

- M_inj's replica (three 1.6 um fingers) sits on the axis at the north edge, facing M_inj, with its gates vertical as M_inj's and no other device within about 8 um.
- The four code slices (driver, rest switches, code filter resistor and rest divider) run westward from the axis in bit order, bit 0 nearest, as translated copies; the code MIMs run eastward in bit order on one vssa plate. Nothing in the block is common-centroid.
- The vmid divider is one chain of 32 segments of 31.25 um east of the axis; Cinj lies on the axis and Cm west of it.

It has no DRC error in the kit's KLayout deck or in Magic's full rules, and netgen matches it to `ip/ilfd_support.spice`, whose replica and XMa3 junction areas are the drawn ones. Its merged netlist has 77 devices (82 in Magic's) and 230.9 fF of wiring (Magic's 264.1 fF less 33.3 fF of MIM met4 over met3 terms); inj_g carries 8.6 fF against the 5 fF estimated before. Its row, the code change at pd release at 4.8 GHz from 15 to the code nearest half the input, around the drawn support with the other blocks on their schematics (`signoff run signoff/ilfd_support.toml` for ss_cold, `signoff sim signoff/ilfd_support.toml codewake --corner CORNER` for the others, commit 7fd6afc):

| corner | code | pd release to 5 degrees of the steady run (ns) | final offset (degrees) |
| --- | --- | --- | --- |
| ss_cold | 3 | 25.54 | 2.34 |
| tt | 5 | 10.55 | 1.09 |
| ff_hot | 7 | 8.66 | 0.53 |

Every DC path is within the kit's electromigration limits at 95 C, derated from the tech LEF's figures as for the core. The currents were taken at ff_hot from the macro at code 0 (all four rest dividers on) and 4.8 GHz, averaged over 30 to 40 ns, with ammeters in a copy of the support's schematic (a run that was not kept). The other rest dividers carry 18.8 uA each, the vmid divider 2.1 uA and the drivers under 2.4 uA at their peak.

| path segment | drawn | current at ff_hot (mA) | limit at 95 C (mA) | ratio |
| --- | --- | --- | --- | --- |
| met2, vbias_inj line to the replica | 0.40 um | 0.447 | 0.896 | 0.50 |
| met2, replica drain bar | 1.15 um | 0.447 | 2.58 | 0.17 |
| via1, replica inner drain strap | 3 cuts | 0.298 | 0.696 | 0.43 |
| met1, replica inner drain or source strap | 0.26 um | 0.298 | 0.582 | 0.51 |
| mcon, replica inner drain or source strap | 3 cuts | 0.298 | 0.864 | 0.34 |
| met1, vssa strip, all of it one way | 0.42 um | 0.447 | 0.941 | 0.48 |
| via1 / via2, vssa stack to one north line | 5 / 4 cuts | 0.447 | 1.16 / 1.54 | 0.39 / 0.29 |
| met1, switched supply of the four rest dividers (XMa3) | 0.30 um | 0.098 at its peak | 0.672 | 0.15 |
| via1, MSB rest divider at each drop | 1 cut | 0.037 | 0.232 | 0.16 |
| met1, MSB rest divider strap | 0.26 um | 0.037 | 0.582 | 0.06 |

### Prescaler

![The drawn prescaler, 84.1 by 77.0 um](prescaler.png)

The prescaler is drawn as one leaf by `layout/prescaler.py` and measures 84.1 by 77.0 um. Its four master-slave stages sit left to right on one vssa rail and substrate tap row, stage 1 at the left. One function draws a latch of `ip/cml_latch.spice` about its own axis, and each stage places it twice, the slave mirrored about the stage's axis, with the line diode on that axis sharing the two tails' gate bar. The vdda rail runs over the loads, and above it a met4 channel carries every net from latch to latch. The coupling MIMs and the ck1 bias resistors sit above stage 1, and the common-mode divider (48 segments of 25 um) and its MIM above the later stages.

Each latch is built up from its tail in rows: the tail, the clock pair, the sense pair, the cross-coupled pair and the loads. Each pair is one strip whose halves mirror each other about the latch axis and share the middle source, with the q_n half on the left. Sources and drains leave the strips on met2 straps, with via1 along the whole of each finger. Nothing is common-centroid. Two things break the mirror inside a latch:

- the cross-coupled pair's gate bars lie on two rows below the strip, the left one lower, so that each crosses to the opposite q column on met3 with the same length;
- hold rises to the cross-coupled pair on a met2 link at the right side, while track meets the sense pair directly (7.4 fF on track, 22.7 fF on hold in stage 1).

Stage 1's tail has 17 fingers, so its cs and vssa regions do not mirror either. The stage-1 clock comes down from the coupling MIMs on the stage's axis and runs on two met4 tracks that are mirror images of each other, between two vdda shield tracks. The master and the slave therefore see the same clock wires, and ck1_p and ck1_n carry 22.8 and 23.1 fF of wiring. A second substrate tap row runs over the clock pairs, because Magic's LU.2 rule wants every n-diffusion within 15 um of a p-tap. It is tied to vssa at both ends of the row.

`signoff run signoff/prescaler.toml` finds no DRC error in the kit's KLayout deck or in Magic's full rules, and netgen matches 83 devices and 10 ports to `ip/prescaler.spice` with `ip/cml_latch.spice`. The merged netlist has 129 devices (291 in Magic's) and 558.1 fF of wiring (prescaler.wiring_fF), Magic's 583.3 fF less 25.2 fF of MIM area terms. The latch's junction areas in the schematic now follow the drawing: inner diffusions 0.28 um wide and the middle source shared by the two halves. Over their copies the merged devices carry exactly the schematic's ad, as, pd and ps in every stage. The schematic's estimated wire loads are gone.

#### Prescaler current density

Every DC path of the prescaler is within the kit's electromigration limits at 95 C with ff_hot's currents. The limits are those of the core's table, the tech LEF's average figures derated by 0.8. The currents come from the prescaler bench's circuit at ff_hot on the schematic, averaged over the last 20 ns of the 2.1 GHz run (the 2.4 GHz run gives the same to 0.1%): tails of 1.149, 0.576, 0.433 and 0.433 mA for stages 1 to 4, and 0.149 mA in each line. A pair device's figure is its own average. The clock pair does not switch fully at 400 mVppd, so stage 1's xmc2 (hold) carries 0.653 mA and xmc1 0.496 mA. Each load carries its side's sense and cross-coupled currents, 0.575 mA in stage 1. Stages 2 to 4 carry less through the same or more cuts.

| path segment | drawn | current at ff_hot (mA) | limit at 95 C (mA) | ratio |
| --- | --- | --- | --- | --- |
| vssa rail at its port, met1 and met2 | 2.41 and 1.99 um | 5.78 | 9.86 | 0.59 |
| vdda rail at its port, met1 and met2 | 2.0 um each | 5.18 | 8.96 | 0.58 |
| met1, stage-1 tail source strap (2 fingers) | 0.26 um | 0.135 | 0.582 | 0.23 |
| mcon, one tail source column | 5 cuts | 0.135 | 1.44 | 0.09 |
| met2, stage-1 cs band beside the clock pair (half the tail) | 0.55 um | 0.575 | 1.23 | 0.47 |
| met2, stage-1 clock drain strap (2 fingers of xmc2) | 0.26 um | 0.327 | 0.582 | 0.56 |
| via1 and mcon, that strap | 8 and 7 cuts | 0.327 | 1.86 and 2.02 | 0.18 and 0.16 |
| met2, stage-1 hold band and link | 0.50 and 0.40 um | 0.653 | 1.12 and 0.90 | 0.58 and 0.73 |
| met2, stage-1 track band | 0.50 um | 0.496 | 1.12 | 0.44 |
| met2, stage-1 sense drain strap (both fingers of xmd1) | 0.26 um | 0.251 | 0.582 | 0.43 |
| via1, that strap | 6 cuts | 0.251 | 1.39 | 0.18 |
| via2, q band to q column, cross-coupled side | 3 cuts | 0.327 | 1.15 | 0.28 |
| met3, q column from the load | 0.40 um | 0.575 | 2.18 | 0.26 |
| via1 and via2, load head to q column | 15 and 12 cuts | 0.575 | 3.48 and 4.61 | 0.17 and 0.12 |
| via1 and via2, line diode's gate stack | 1 cut each | 0.149 | 0.232 and 0.384 | 0.64 and 0.39 |

The rails' rows assume that the level above ties each rail at its labelled end. The load resistors and the divider are not listed, because the kit gives no limit for poly or licon, and the bias resistors and the common-mode divider carry under 2 uA.

#### Prescaler divide test

The prescaler bench (`benches/prescaler.py`) runs the merged prescaler with the bias and the converter on their schematics, loaded by the test logic's input, from pd release. The clock reaches in_p and in_n through the tank's source impedance: its differential resistance at resonance and its capacitance, 697 ohm and 709 fF at 2.1 GHz, 855 ohm and 545 fF at 2.4 GHz. We took both from AC runs of the merged core with the coil models at tt, M_inj off and the bank at each code in turn. The peak of the differential impedance gives R, half the slope of the admittance's imaginary part gives C, and the values are interpolated between the two codes that resonate either side of each frequency. The source is scaled to 400 mVppd at ck1 by an AC run at the operating point, aimed 3% high because the clock pair's large-signal load takes a few percent more, and one more run rescales it if ck1 still falls short. divide_ok is 1 when div_clk's last four periods are 16 tank periods within 0.5% (`measure.divider_check`) and each of them crosses 10% and 90% of vdda, at both frequencies.

| corner | ck1 at 2.1 / 2.4 GHz (mVpp) | f/16 from pd release, 2.1 / 2.4 GHz (ns) | divide_ok | CPU (s) |
| --- | --- | --- | --- | --- |
| tt | 407.3 / 407.7 | 13.2 / 12.2 | 1 | 25.8 |
| ss_cold | 409.2 / 409.2 | 9.0 / 14.8 | 1 | 25.9 |
| ff_hot | 405.3 / 406.3 | 8.3 / 11.3 | 1 | 26.2 |

Each corner takes two 60 ns transients of about 12 CPU s and two AC runs under 0.5 s (`signoff run signoff/prescaler.toml`, HALVER_JOBS=2, pinned to six cores). Each stage's outputs get four 20 uA, 200 ps differential kicks in the first 18 ns after pd release, so that a balanced netlist cannot sit in the latches' metastable state.

### Input buffer

![The drawn input buffer, 69.8 by 56.5 um](inbuf.png)

The input buffer is 69.8 by 56.5 um. The clock enters at the south edge on the input MIMs' top plates (met4), and out_p leaves at the north edge on met4, toward M_inj's coupling MIM in ilfd_support. Every part on the signal path mirrors its twin about the buffer's north-south axis, with the p side (in_p, g_p, pre_n, out_p) to the west.

- Each pair is one strip on the axis in the order ABBA, in pairs of fingers sharing a drain, with a shorted dummy at each end, and every finger is contacted at both ends of its gate. Its two drain bands run equally far over the strip, and its gate joins mirror each other at the strip's ends.
- Each pair's loads mirror each other beside it, and each drain node goes on up from the same place on its load's head.
- Cin_p and Cin_n mirror each other, with Ccm between them on the axis.
- out_p and out_n rise on equal met4 straps to the north edge, where out_n's strap meets the dummy injection gate (Cdum, Rdum and the 40 um Mdum) in the north-east corner.

The tails share one gate bar, with the preamplifier's 24 fingers below it and the limiter's 18 fingers above it, the diode's two beside the middle. Rcm1 and Rcm2 are 28 series segments of 50 um in a column down each side, each Rin inside its column. vdda runs in a met3 strap down each side, the two joined at the south edge, and vssa in a met3 strap down the east side. ib_inbuf enters at the west edge and vbias_inj at the north edge, both on met2. The block has no DRC error in the kit's KLayout deck or in Magic's full rules, and netgen matches its 21 devices and 7 ports to `ip/inbuf.spice`, whose junction areas are the drawn ones (each pair's sources hold half of its dummies' diffusion).

`make merged` writes its merged netlist as for the core: 113 of Magic's devices become 49 (28 of them the divider's segments), and its 216.5 fF of wiring becomes 182.9 fF (signoff's inbuf.wiring_fF) once the four MIMs' met4 over met3 terms, 33.6 fF, are taken out. Magic gives one of Mdum's fingers, whose drain and source are both vssa, the whole vssa diffusion of the block (25.9 um2) as its source, and `halver.merged` treats it as it treats a shorted dummy. In that netlist out_p carries 9.48 fF and out_n 10.67 fF, of which 1.45 fF (0.66 fF to g_dum, 0.79 fF to vssa) is the edge of Cdum's top plate, 40 um of met4 at Magic's 36.7 aF/um, which stands for the edge of the coupling MIM on out_p. pre_p and pre_n carry 12.47 and 12.97 fF, g_p and g_n 13.50 and 13.88 fF.

The buffer's row holds the whole macro from pd release at 4.8 GHz with 0.5 Vppd through 50 ohm a side and 100 fF a side at the outputs, at the code nearest half the input on the tuning line of a free-running run with that load, around the extracted buffer, with every other block on its schematic and the core with its estimated wiring (`signoff sim signoff/inbuf.toml drive --corner CORNER`, commit 9330296; ss_cold is the row's corner).

| corner | code | locked | pd release to 5 degrees | drift over the last 40 ns | tail_pre / tail current |
| --- | --- | --- | --- | --- | --- |
| ss_cold | 2 | yes | 13.47 ns | 0.045 degrees | 0.719 / 0.570 mA |
| tt | 4 | yes | 7.23 ns | 0.034 degrees | 1.104 / 0.869 mA |
| ff_hot | 5 | yes | 8.45 ns | 0.022 degrees | 1.632 / 1.282 mA |

On Magic's own netlist (`-D inbuf_netlist=build/extracted/inbuf.spice`) ss_cold also locks at code 2, in 13.89 ns. The macro's configuration still simulates the buffer's schematic, to which the harness adds the wiring estimated before it was drawn.

Every DC path of the buffer is within the kit's electromigration limits at 95 C, derated from the tech LEF's figures as for the core. The currents are the drive bench's tail currents at ff_hot on the schematic (1.623 mA in the preamplifier's tail and 1.276 mA in the limiter's, commit 9330296), which the extracted buffer matches within 0.6%. Each load carries half of its pair's tail on average, and each two-finger drain or tail strap of a pair a quarter of it. The bias line's diode (about 0.14 mA) and the divider (1.3 uA) are far from every limit, and Cdum, Rdum, Mdum and the input network carry no DC. The kit gives no figure for licon or li1, so those are not listed.

| path segment | drawn | current at ff_hot (mA) | limit at 95 C (mA) | ratio |
| --- | --- | --- | --- | --- |
| met3, vdda strap, one side | 2.0 um | 1.450 | 10.9 | 0.13 |
| via2, vdda strap to a preamplifier load's met2 bar | 20 cuts | 0.812 | 7.68 | 0.11 |
| met2, preamplifier load's vdda bar | 1.76 um | 0.812 | 3.94 | 0.21 |
| via1, a load's top head (preamplifier, limiter) | 40, 48 cuts | 0.812 | 9.28 | 0.09 |
| mcon, a load's head | 48 cuts | 0.812 | 13.8 | 0.06 |
| via1, a load's bottom head to its drain band and pad | 32 cuts | 0.812 | 7.42 | 0.11 |
| met2, preamplifier drain band | 1.0 um | 0.812 | 2.24 | 0.36 |
| via1, one preamplifier drain or tail strap (2 fingers) | 3 cuts | 0.406 | 0.696 | 0.58 |
| met1, preamplifier drain or tail strap | 0.26 um | 0.406 | 0.582 | 0.70 |
| mcon, one pair strap | 9 cuts | 0.406 | 2.59 | 0.16 |
| met2, preamplifier tail band | 1.0 um | 1.623 | 2.24 | 0.72 |
| via2, preamplifier tail band to its riser | 6 cuts | 1.623 | 2.30 | 0.70 |
| met3, tail riser | 1.4 um | 1.623 | 7.62 | 0.21 |
| via2, riser to the mirror's drain band | 9 cuts | 1.623 | 3.46 | 0.47 |
| met2, mirror drain band | 1.5 um | 1.623 | 3.36 | 0.48 |
| via1, one mirror drain strap (2 fingers) | 4 cuts | 0.142 | 0.928 | 0.15 |
| met1, mirror drain or source strap | 0.26 um | 0.142 | 0.582 | 0.24 |
| via1, tap strip to its source bar | 64 or more cuts | 1.623 | 14.8 | 0.11 |
| met2, source bar over each tap | 1.4 um | 1.623 | 3.14 | 0.52 |
| via2, source bar to the vssa strap | 15 cuts | 1.623 | 5.76 | 0.28 |
| met3, vssa strap | 2.0 um | 3.03 | 10.9 | 0.28 |

The limiter's path has the same drawn widths and cuts with its own 1.276 mA, so its ratios are 0.79 times those above, and its loads reach vdda through 48 via1 and 35 via2 onto a 2.16 um met3 bar. The tail bands are counted with the whole tail, though part of it reaches the riser from the other side.

### Bias

![The drawn bias, 87.6 by 28.2 um](bias.png)

The bias (`layout/bias.py`) is 87.6 by 28.2 um. Its seven nfet units lie in one row, common-centroid about XM1 (XMNA, XM2A, XM2B, XM1, XM2C, XM2D, XMNB) with a dummy at each end, and XM3 and XM4 share one strip as ABBA units of two fingers with end dummies. The 59 line units are identical single-finger islands of 1.2/0.5 um in one row that mirrors itself about its centre unit, so every line's units share one centroid, with each line spread evenly along the row and a dummy at each end. The start-up and power-down devices sit west of the multiplier, the lines' pull-downs above the line tracks, and XR1 east of the nfet row. It has no DRC error in either deck and matches `ip/bias.spice` (XR1 is now 8.865 um long, on the 5 nm grid). Its merged netlist has 37 devices (122 in Magic's) and 315.3 fF of wiring.

The start-up deck now loads each line with the gates that it feeds in its block (the buffer's two tails, the replica and M_inj's gate network, the latch tails of each stage, the converter's tail) and 20 fF of wire for a 200 um run, and prints the latest line's time to 98% after pd falls. The locked row samples tt alone, so a row of the project's own holds the same figure over 10 samples at every corner (`signoff run signoff/bias.toml`, commit 5415553): 8.60 to 12.41 ns at tt, 14.84 to 17.25 ns at ss_cold and 8.01 to 9.70 ns at ff_hot, against 25 ns, the vbias_inj line the slowest in every sample. The 30 deck runs took 91.8 CPU s on the drawn bias.

| path segment | drawn | current at ff_hot (mA) | limit at 95 C (mA) | ratio |
| --- | --- | --- | --- | --- |
| met1, vdda rail | 1.21 um | 1.687 | 2.71 | 0.62 |
| met2, vbias_inj track | 0.30 um | 0.447 | 0.672 | 0.67 |
| met2, other line tracks | 0.30 um | 0.149 | 0.672 | 0.22 |
| met2, pfet mirror track and rise | 0.30 um | 0.209 | 0.672 | 0.31 |
| via1, XM4's drains to the nfet gate bar | 1 cut | 0.107 | 0.232 | 0.46 |
| via1, reference rise onto the mirror's gate bar | 1 cut | 0.107 | 0.232 | 0.46 |
| via1, nfet gate bar to XM1's band | 1 cut | 0.107 | 0.232 | 0.46 |
| via1, a multiplier drain strap | 1 cut | 0.053 | 0.232 | 0.23 |
| via1, XR1's head | 2 cuts | 0.107 | 0.464 | 0.23 |
| via1, a line unit's drain | 1 cut | 0.025 | 0.232 | 0.11 |
| met1, vssa rail | 0.91 um | 0.426 | 2.04 | 0.21 |

### Converter

![The drawn converter, 14.6 by 14.7 um](cml2cmos.png)

The converter (`layout/cml2cmos.py`) is 14.6 by 14.7 um. Its input pair is one strip with the shared source in the middle, mirrored, with in_p's gate bar below and in_n's above, the pfet load mirror is ABBA on one strip, and the tail diode sits between the two halves of the tail. It has no DRC error in either deck and matches `ip/cml2cmos.spice`; its merged netlist has 13 devices and 40.6 fF of wiring. Its row, the same divide test as the prescaler's with the converter drawn and the prescaler on its schematic (`signoff run signoff/cml2cmos.toml`, commit 709d4ea), gave divide_ok = 1 at every corner, with 408 to 413 mVpp at the stage-1 clock inputs, in 24 CPU s a corner.

| path segment | drawn | current at ff_hot (mA) | limit at 95 C (mA) | ratio |
| --- | --- | --- | --- | --- |
| via1, pair or load drain to its band | 2 cuts | 0.280 | 0.464 | 0.60 |
| met1, pair drain strap | 0.26 um | 0.280 | 0.582 | 0.48 |
| via1, pair source to its band | 3 cuts | 0.280 | 0.696 | 0.40 |
| met2, mirror line | 0.32 um | 0.280 | 0.717 | 0.39 |
| via2, source and mirror links at each end | 2 cuts | 0.280 | 0.768 | 0.36 |
| via1, a tail half's drain | 2 cuts | 0.140 | 0.464 | 0.30 |
| met1, vssa and vdda rails | 0.66 and 0.61 um | 0.355 and 0.280 | 1.48 and 1.37 | 0.24 and 0.20 |

The converter's currents assume the whole tail (0.280 mA at ff_hot) on one side of the pair.

## Extraction

The core is simulated from a netlist that `make merged` writes at build time from Magic's (`halver/merged.py`), and both configurations give it to signoff through the core's `extracted` key, whose LVS matches it to the schematic. Three things are changed from Magic's netlist.

- Parallel fingers with the same nets and length become one finger with m copies, and with the kit's mult, which sizes the mismatch draw by the whole area. The 98 devices become 44. Merging into one device of summed width with nf fingers would move the slow and fast corners, because the kit sizes its corner threshold shift by an instance's width (Design failures, Drawn core).
- Magic keeps capm on a plane of its own and counts the met4 over every MIM against that MIM's met3 plate, at 84.03 aF/um2 (its tech file's met4 over met3 overlap). The kit's MIM model holds the measured stack with its fringe, in one capacitor from the top plate to the bottom (2.0 fF/um2 with each side grown by 0.15 um at nominal), and over the capm's area the capm plate, tied to met4 through via3, screens met4 from the met3 plate. The met4 top plate is drawn exactly over the capm, so each term is 84.03 aF/um2 times the capm's area, 4.2% of the model's area capacitance. These terms, 48.5 fF on each tank node and 2.1 fF on inj_d, are subtracted (`python3 -m halver.merged --keep-mim` keeps them).
- Magic gives one shorted dummy of the pair the whole cs node (12.4 um2) as its source, on top of each finger's share. That source keeps only what the rest of the node leaves.

The core's 330.3 fF of wiring capacitance in Magic's netlist becomes 230.0 fF (commit 24acb1b). What is left between each bank MIM's plates (0.5 to 1.1 fF) is the edge capacitance of the straps and tabs beyond the capm.

Over their copies the merged devices carry each node's total ad, as, pd and ps, the convention of `ip/ilfd_core.spice` (perimeters with the gate edge, as BSIM4's permod = 1 reads them). Read from the netlist that `make merged` writes at commit 7f60dff, M_inj's and the bank switches' areas and perimeters equal the schematic's, and the pull-downs' lie within 0.06 um2 and 0.04 um of it, their inner diffusions being drawn 0.28 um wide where the schematic takes 0.29. Each pair device has 4.48 um2 of drain and 4.48 um2 of source against the schematic's 4.64 and 5.8, because the layout shares every cs diffusion between an XMp and an XMn finger where the schematic gives each device five of its own. With the dummies' 3.44 um2, cs carries the drawn 12.4 um2 against the schematic's 11.6. The schematic's devices with nf are binned by their fingers' width, because signoff's start-up file and `halver/bench.py` both set ngbehavior=hsa.

`-D core_netlist=build/extracted/ilfd_core.spice` runs any bench on Magic's own netlist in place of the merged one. `make merged` deletes the old merged netlist before extracting, and signoff extract writes nothing for a layout that fails LVS, so a stale netlist is never simulated. A planted fault's copy of the project gets a copy of build/, merged netlist included, and for that reason the bank-MIM fault builds with `make layout` and is caught by LVS: built with `make merged`, its build would fail, which signoff counts as no catch.

The merge alone reproduces Magic's netlist. With Magic's MIM terms kept and the dummy's double count left in, lockrange at tt (commit f4588fe) gave exactly the model's edges of codes 0, 8 and 15 that Magic's netlist gave, and the lock bench at ss_cold (on the layout before the current-density repair, commit bba0457) gave the same codes, lock verdicts, settle times, swings and model edges. The dummy's correction alone moves code 0's high edge at tt by 6 MHz (5.149 to 5.143 GHz) and the other edges by 1 to 3 MHz. The lock bench at ss_cold took 674 CPU s on the merged netlist, with Magic's MIM terms kept, against 1013 s on Magic's (`signoff sim signoff/halver.toml lock --corner ss_cold -D core_netlist=NETLIST`, pinned to two cores, commit 0317438 on the layout of commit bba0457), a third less.

The MIM terms are the larger change: without them the tank runs 1.5 to 1.8% faster, so every code's window and the model's picks move up by as much. The band's ends lock on both netlists with the model's code:

| case | Magic's netlist | merged netlist (CI run) |
| --- | --- | --- |
| 4.8 GHz at ss_cold | code 2, locked, 12.85 ns | code 2, locked, 17.84 ns |
| 4.2 GHz at ff_hot | code 14, locked, 9.22 ns | code 15, locked, 9.68 ns |

Both columns are from commit 2cc43fb: the merged one from its CI run, and Magic's from `signoff sim signoff/halver.toml lock --corner ss_cold,ff_hot -D core_netlist=build/extracted/ilfd_core.spice` on the same design, in which every lock case of the two corners locked (the small and large inputs, the heavy load and the code change too) and the largest device voltage at ff_hot was 1.937 V.

## Curves

The windows and the wake-up below are drawn by `python3 doc/plots.py` from the CI run of commit 24acb1b. The tuning curve is from `make tuning` at commit 3b0eca8, before the coils' pi models, and was not drawn again.

![Free-running frequency against bank code at three corners, extracted and schematic](tuning.png)

![Lock windows at tt, searched and from the model, and on the core's schematic with and without the peaking coil](windows.png)

![Tank voltage and phase error after pd release at 4.5 GHz, tt](wake.png)

## Run time

The CI run of commit 24acb1b, on a clean clone with an empty HOME and all eight cores of an otherwise idle machine, ended SIGNOFF PASS on all seven configurations in 22.4 minutes and 151.6 CPU minutes (user plus sys of `.ci/run`), against the 190 that CI is given. Pinned to two cores (`taskset -c 0,1` with HALVER_JOBS=2, a clean clone with an empty HOME), the same commit took 78.4 minutes and 152.3 CPU minutes, against 100 minutes, with `make wake` and `make ripple` on the six other cores for its first 8 minutes, and gave the same figures. The CI run of commit 2cc43fb, with only the core drawn in the macro and the model's low edges taken from the stepped run alone, took 116.8 CPU minutes. The six extracted blocks make every macro run slower, and the low edge walk adds 43 runs of 99 to 109 ns (31 to 43 CPU s each). A clean clone of commit bfde37e, which differs from its predecessor only in the code-change case, took 106.4 CPU minutes against 116.8, so the same work costs about 10% more from one run to the next. signoff runs the benches and corners side by side, and every ngspice run of every command bench takes one of a pool of slots, one a core.

| bench | corners | runs |
| --- | --- | --- |
| lock | ss_cold, tt, ff_hot | 1 free-running run of 52 ns over both bank ends, the model's runs and low edge walks of the 2 codes on either side of each input (114 ns and 99 to 109 ns), then 3 lock runs of 70 ns and a 60 ns code 0 run with 1.2 Vppd; 2 more lock runs at tt; at ss_cold 2 with 0.5 Vppd, a free-running run and a lock run with 100 fF a side and the code change; at ff_hot 2 with 1.2 Vppd |
| lockrange | ss_cold, tt, ff_hot | 1 free-running run, the model's runs and low edge walks of codes 0, 8 and 15, then 2 to 12 search runs of 94 ns an edge for 6 edges, to 2 MHz at tt and 4 MHz elsewhere |
| lockmap | tt | 1 free-running run, the model's runs and low edge walks of all 16 codes (114 ns and 99 to 109 ns), 3 code-stepping runs of 0.42 to 0.44 us, and the logic around the model in Icarus |
| peaking | tt | 1 free-running run, then 4 to 6 search runs of 74 ns an edge for 4 edges, on the core's schematic with the five other blocks extracted |
| mismatch | 10 samples at ss_cold | 1 free-running run of 52 ns and 2 lock runs of 70 ns a sample |
| core | ss_cold, tt, ff_hot | 1 free-running run |
| startup | 10 samples at each corner | the extracted bias alone, 13.5 us, from a command bench |
| powerdown, injection | ff_hot, tt | 50 ns transient, AC |
| logic, flow | none | Verilator and Icarus, OpenROAD-flow-scripts on 2 cores |

The largest bench at one corner in the CI run of commit 24acb1b, lockmap at tt, took 28.2 CPU minutes, every ngspice run on one thread, against the 40 allowed. In that run a 70 ns lock run took up to 30 CPU s, a 114 ns model parameter run 34 to 44 s, a low edge walk 31 to 43 s, a search run 23 to 37 s and a free-running run 16 to 23 s (`python3 -m halver.runtime --runs`). The whole bench table of that run:

| bench | corner | ngspice runs | CPU minutes |
| --- | --- | --- | --- |
| lock | ss_cold / tt / ff_hot | 23 / 20 / 20 | 11.50 / 10.37 / 10.23 |
| lockrange | ss_cold / tt / ff_hot | 30 / 38 / 30 | 15.70 / 20.25 / 15.96 |
| lockmap | tt | 37 | 28.15 |
| peaking | tt | 18 | 7.03 |
| mismatch | 10 samples at ss_cold | 4 a sample | 1.21 to 1.30 a sample, 12.7 in all |
| core | ss_cold / tt / ff_hot | 2 each | 0.41 / 0.30 / 0.33 |
| startup | 10 samples at each corner | 1 a sample | 0.06 a sample, 1.8 in all |
| flow, logic | | | 3.77, 0.52 |
| powerdown, injection | | decks inside signoff | not accounted |


Every ngspice run of a command bench records its own CPU time beside its deck (run.cpu beside run.sp), and every command bench ends its log with its CPU time, children included, and its count of ngspice runs. `python3 -m halver.runtime OUT...` prints a table of them from signoff's output folders, and `.ci/run` prints it after the sign-off; `--runs` lists every run with its kind. The powerdown and injection decks run inside signoff, and ngspice prints no resource summary after their .control sections, so the table lists them as not accounted. The start-up deck runs from a command bench (`benches/startup.py`), which finds the drawn bias's reference device by its terminals, so it is accounted. With HALVER_JOBS unset the pool takes the process's CPU affinity, so `taskset -c 6,7` gives two slots.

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
