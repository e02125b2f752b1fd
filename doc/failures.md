# Design failures

Each entry is a failure that a simulation showed, with its cause and the fix that now stands.

## ILFD core and input buffer

- **Range ratio compressed at the planned drive.** With 0.4 V at the injection input the code 8 window was 9.6% with Lp and 8.4% with Lp shorted, a ratio of 1.14. The tail was already driven hard enough that the window saturated. We lowered the injection to about 0.2 V at the M_inj gate and raised the inj_d trim from 50 fF to 98 fF, which gave 8.1% against 5.0% in the scratch runs.
- **Code 15 would not start at ss_cold.** With a 16 um pair and the tail at 0.55x, the loop gain at 1.9 GHz was under one. The pair is now 32 um, and the fixed tank MIM was cut to return the frequency.
- **2.4 GHz fell outside the tuning range at ss_cold.** Code 0 ran at 2.49 GHz at tt, and the high MIM corner pulls it about 5.5% lower. We cut the fixed MIM and enlarged the bank by 3.7%, so code 0 runs at 2.62 GHz at tt.
- **On bank switches saw 1.88 V at tt.** The on switch's gate sits at the supply while its bank nodes followed the tank's common-mode swing at 2f, and the code pins bounced through the switch's Cgd. Pull-down nfets now ground both bank nodes of an on bit, and a 10k, 100 fF filter holds each switch gate. The worst stress at ff_hot is now 1.93 V.
- **The peaking coil's own capacitance detuned its network.** With 60 fF from each end of the 10 nH Lp to ground and the whole Q of 10 still in its series R, the pair current over a short fell to 1.79, 1.54 and 1.31 at 4.2, 4.5 and 4.8 GHz at tt, and to 1.25 at ss_cold, 4.8 GHz, under the goal of 1.3. Lp is now a pi model whose R gives the whole model the Q of 10, and it is 8 nH with a 5 um drain trim, chosen with its 59 fF ends in the network, which puts the ratio at 2.08 to 2.20 at tt.
- **The input buffer's tail sat in triode.** With the input common mode at 1.08 V the tail had 0.18 V. The divider now sets 1.29 V.
- **1.2 Vppd overstressed M_inj at ff_hot.** The single buffer pair switched fully only near 0.44 V differential at ff_hot, so 1.2 Vppd gave 1.63 times the gate drive of 0.6 Vppd, and M_inj's drain reached 2.04 V from pd release at 4.8 GHz (codes 4 and 5) and 2.01 V at 4.2 GHz (code 15). In a run of the buffer with M_inj's gate network alone, a wider pair (28 to 56 um, with more tail current and smaller loads) cut the ratio of the ff_hot drive at 1.2 Vppd to the ss_cold drive at 0.5 Vppd only from 2.22 to 2.10, and pfet or nfet clamps across or beside the loads lowered every corner alike through their capacitance. A preamplifier now switches a limiting pair fully from 0.5 Vppd at every corner (ratio 1.9). At ff_hot and 1.2 Vppd M_inj's drain now peaks at 1.913 V, and the largest stress is a bank switch's 1.935 V, which the drive hardly moves.
- **A code change at pd release left the lock phase off for microseconds.** With code 15 in power-down and code 0 from pd release (ss_cold, 4.8 GHz), the tank locked 8.3 degrees from the phase of code 0 held throughout, and the MSB's bank nodes were still at 0 V after 70 ns. An off bit's bank nodes rest through 93 kohm to its driver, whose pfet has only vmid across its gate and gives 0.1 uA at ss_cold, less than the tank swing's current rectified by the off switch and the pull-downs, so the driver's own output sat at -0.03 V. At tt the driver is stronger, but vmid's 230 kohm divider sagged to 0.68 V. The settle measure had passed the run, because it compares each run with its own final phase. While awake, each off bit now has a divider of its own, switched at both rails. Two first tries failed. A stiff shared vmid through nfet pass gates stalled near 0.65 V at ss_cold (body effect), still left 1.6 to 2.8 degrees at 50 ns and drew 90 to 180 uA whatever the code. Dividers with one shared low-side node let an on bit's grounded driver pull every off bit down in power-down, so at tt with code 2 the bank nodes sat at 0.06 V and vmid at 0.68 V. The new devices first leaked 54 to 71 nA in power-down at ff_hot, until the inverter's pfet and the shared top switch were lengthened.

## Bias

- **Start-up lockup at ss_cold.** The first start-up device pulled pref toward nref, but at ss_cold pref must sit below nref, so the multiplier rested at 0.6 uA. The kick now pulls pref to vssa and lifts nref through a follower.
- **Wake-up took 60 ns.** The lines hung on the multiplier's own pfet gate, which put about 400 fF inside its loop. The lines now hang on a separate distribution diode, and three kicks fire together at release.
- **Kit bins that abort.** The pfet bin for W of 5 to 7 um at L of 0.25 to 0.5 um aborts with a negative Vsat, and a 0.42 by 20 um pfet aborts at ss with a negative Pclm. Only L = 0.5 um units and a 10 um pull-up are used.
- **Line ratios drifted over corners.** Line pfets of different total width fell into different model bins, so the 100 to 50 uA ratio moved from 1.62 to 1.77. Every line is now built from identical unit devices.
- **The beta multiplier's offset set every tail current.** Only 63 mV lies across XR1 at ss_cold, so the 1.4 by 0.35 um units spread the reference by 18% over mismatch, and XM1's offset reached the lines a second time through the distribution nfet. The tails then spread by 22%, and in two ss_cold samples at 4.8 GHz the stage-3 and stage-4 tails fell about a third low, stage 3 ran at stage 2's rate and div_clk was 39% and 75% off. The multiplier and the distribution nfets are now one 11.2 by 0.7 um unit at 72 uA, with 9.6 by 1 um pfets and a wide resistor, which brings the line spread to 5%.
- **Long units for matching made wake-up slow.** A 4.2 by 1.05 um nfet unit with 3.6 by 1.5 um pfets took 23 ns to settle, and with 7.2 by 3 um pfets 54 ns, because at a fixed overdrive the loop's settling time grows as L squared. The units stay short and wide at a higher current.
- **The 1.6 um replica spread M_inj by 11% on its own.** The replica is now three such fingers on a 300 uA line.
- **Stages 3 and 4 hung on 50 uA into one diode finger,** which added 3% to their tails' spread. Every prescaler line is now 100 uA into two fingers.
- **The start-up bench's diodes had the wrong perimeters.** The inbuf, pre1 and pre2 receiving diodes gave pd 0.58 and ps 5.16 um. They are now 4.58 and 9.16 um, and the replica and pre3 and pre4 diodes follow the real loads.
- **A slow low-current sample.** One ss_cold mismatch sample took 10.6 ns to settle. A stronger XMS2 ends the kick sooner, and the worst sample now takes 8.1 ns.

## Drawn core

- **Vias drawn 0.155 um tall.** Each corner of a via cut was rounded to the 5 nm grid on its own, so some cuts lost 5 nm (KLayout via.1a_b and via.2, Magic via1 spacing). The script now rounds the array's start and adds the exact cut size.
- **Overlapping via1 at M_inj's tap strip.** The strip's own via1 row met the vssa stack's via1. The stack now starts at met2.
- **The first planted bank fault also failed DRC.** The enlarged MIM grew over its own outer tab's via2 (Magic capm.8). The fault now enlarges the MIM through the script's size table, so its tabs move with it and only LVS catches it.
- **The extracted tank runs 4% slower at code 0.** Magic puts the met4-over-met3 overlap of every MIM in parallel with the device, about 40 fF to ground a side besides the coupling to the bank nodes, against the 30 fF estimated before drawing. Code 0 fell from 2.603 to 2.498 GHz at tt and to 2.385 GHz at ss_cold, below the band's top. The band is still covered there, because 4.8 GHz locks inside code 0's window, and the lockrange bench now prints that margin at the slow corner.
- **Magic counted the met4 over every MIM against its met3 plate.** Magic keeps capm on a plane of its own, so it adds 84.03 aF/um2 (its met4 over met3 overlap) between each MIM's plates, in parallel with the kit's MIM model, which already holds the measured stack with its fringe. On silicon the capm plate, tied to met4 through via3, screens met4 from the met3 plate over the capm's whole area. The terms came to 58.2 fF on each tank node and 4.1 fF on inj_d, 120.5 fF of the core's 350.8 fF, and made code 15 run 1.8% slow at tt. The core is now simulated from a netlist that subtracts them (Extraction, in the datasheet).
- **Magic counted the cs diffusion twice.** One shorted dummy of the pair was given the whole cs node (12.4 um2, 94.2 um) as its source, on top of every finger's own share, so Magic's netlist held 23.1 um2 on cs, about 12 fF more than is drawn. The merged netlist gives a shorted dummy's source only what the rest of its node leaves. With Magic's MIM terms kept, this alone moved the model's and the searched high edge of code 0 at tt from 5.149 to 5.143 GHz, and every other edge of codes 0, 8 and 15 by 1 to 3 MHz.
- **Merged fingers with nf moved the slow and fast corners.** The first merged netlist wrote each device as one instance of its summed width with nf fingers. The kit's nfet wrapper sizes its corner threshold shift by the instance's width, so the merged 24 um M_inj got 21.1 mV at ss where each 4 um finger gets 23.9 mV. At ss_cold M_inj then drew 2.4% more than in Magic's netlist, settle times came out 0.42 to 0.48 ns shorter and the model's low edge at 4.8 GHz moved 7 MHz, against 2 MHz allowed. Each merged device is now one finger with m copies and the kit's mult, which sizes the mismatch draw by the whole area, and the lock bench at ss_cold then gave exactly Magic's codes, settle times, swings and model edges.
- **The tail path was over the kit's current limits.** At ff_hot (2.73 mA, limits derated by 0.8 for 95 C) the 4 via2 from M_inj's tap strip to the vssa lines ran at 1.78 times their limit, M_inj's inner met1 source straps at 1.56 and the 6 via2 from the cs band at 1.18. M_inj now takes its drain current out through met2 over the lower half of the strip and its source current through met2 over the upper half, into a met1 and met2 plate with 8 via2 at each 1.8 um vssa line, and cs reaches met3 through 12 via2. The worst segment is now at 0.85. On Magic's netlist the repair (commit 7c4bc2a against bba0457, the core bench at three corners on one machine) moved the tail by under 0.1% and the swing by under 0.3%, and code 15 ran 3 to 4 MHz (0.2%) lower, mostly from the bank switches' added end diffusion and the pair's gate rails.
- **Twelve 2 um fingers for M_inj cut the extracted tail.** The kit's model applies its narrow-width effect to each extracted finger, and hardly at all to the schematic's w with nf. Twelve separate 2 um fingers drew 9% less than six of 4 um at tt in a DC mirror against the replica, and the core bench at ff_hot fell from 2.727 to 2.387 mA and from 1801 to 1601 mVpp. M_inj keeps six 4 um fingers.
- **Wider vssa lines came too near the trim MIM.** Widened towards the axis, their met3 came within 0.95 um of XCd's capm (Magic capm.11 asks 1.34 um). They now widen outwards only.
- **The tank blocks met the vssa stack at the pair's tap.** Grown to reach the pair's new gate rails, each met2 block is wider than 3 um and came within 0.25 um of the stack (KLayout m2.3ab and Magic met2.3b ask 0.28 um). The pair's tap strip moved 0.2 um down.
- **The split bank switches left a gap in nsdm.** Each half strip's own nsdm left 0.02 um between them (nsdm.1). One nsdm now covers both halves.

## Drawn input buffer

- **out_p shorted to vdda in the first LVS.** The preamplifier loads' met2 vdda bar covered the whole top head, whose top edge lies 0.08 um above the bottom of the limiter's out_p band. The bar now stops 0.4 um short of the head's top.
- **The loads' implants came too near each other.** Each load had its own rpm, psdm and npc rectangle, and the preamplifier's and the limiter's on one side lay 0.14 um apart (rpm.2, npc.2, psdm.1). Rdum's came within 0.23 um of the divider column's, which then covered Rin's width over its whole height. Both loads of a side now share one rectangle, and Rin has its own beside the column's.
- **Magic gave one Mdum finger the block's whole vssa diffusion.** Mdum's drain and source are both vssa, and Magic wrote all 25.9 um2 of vssa diffusion, the tails' sources included, as one finger's source. The merged netlist now treats every device with drain and source on one net as it treated the shorted dummies. It changed nothing in the simulation, since that junction lies between vssa and vssa, and it left the core's merged netlist as it was.
- **pre_n carried 1.0 fF more than pre_p.** A's drains lie at both ends of an ABBA strip, so A's drain band ran 1.2 um further over the strip than B's, and each node went on up from its own band, A's 2.4 um below B's. B's band now runs as far over the strip, each node goes on up from a pad at the same place on its load's head, and each tail riser crosses both drain bands. pre_n now carries 0.5 fF more than pre_p (12.97 against 12.47 fF).
- **Two via1 a strap used 0.88 of the limit.** With 0.95 um drain and tail bands each pair strap met its band with two via1, and a preamplifier strap's 0.41 mA at ff_hot was 0.88 of their limit. The bands are now 1.0 um, with three via1 a strap (0.58).

## Drawn support block

- **The first DRC of the support found five slips.** The n-well under the east end of the vdda tap strip was 0.78 um wide against 0.84; the gate-contact bars of XMa1 and XMa3 abutted, so their npc and mcon came too close; Cinj lay 0.6 um from Cc0 against 0.84; the MIM bottom plates and the met3 beside them broke the kit's 1.2 um plate rule and Magic's 1.34 um from capm to other met3; and a via2 sat under Cinj's capm. The well was widened, XMa1 and XMa3 share one pd gate bar, Cc0 moved out to x = 6.6 um, the vssa lines step out below the device rows, the vmid via stack moved 1.2 um clear of Cm's plate, and Cinj's plate reaches past its capm to the via2.

## Prescaler and converter

- **The first latch did not hold a state.** With 6 um sense and cross pairs at 0.8 mA, the cross pair's gain with its load was only about one at 0.4 V swing. The pairs were widened.
- **Stage 1 self-oscillated at ff_hot.** With 18 um sense and cross pairs it oscillated near an 8 GHz input equivalent, and at 400 mVppd it locked to the wrong ratio below 2.4 GHz. A 4 um sense pair with a 24 um cross pair moves the self-oscillation to about 5.5 GHz.
- **The stage-1 tail was squeezed.** The clock common mode at 0.62 vdda left 0.24 V across the tail, so stage 1 drew 1.32 mA instead of 1.6 mA. The common mode is now 0.75 vdda, with 17 tail fingers.
- **The converter's mirror failed at ss_cold.** A 2 um pfet diode needed 1.25 V, which pushed the input pair into triode. The mirror is now 8 um.
- **The first converter power-down drew 300 uA.** The stage-4 outputs rest at vdda in power-down, so current flowed from the mirror through both input devices into the grounded output. A pfet now opens the mirror's supply in power-down.

- **The drawn prescaler opened its tail sources.** A strip's met1 straps that ran down to the tap row did not cover their own contacts, so LVS found the tails' sources open. The strip primitive now runs a raised strap over its contacts in either direction, and the block's own met2 straps were drawn the same way; the core's GDS was unchanged.
- **The prescaler's first DRC and LVS found six more slips.** The gap between split gate bars was under npc's spacing, so one npc now covers both bars; Magic's latch-up rule wanted every n diffusion within 15 um of a tap, so a second tap row runs over the clock pairs; the tails came too near the line diode's nsdm; a via pad at ccm was under met3's minimum area; the first tie from the middle tap row to vssa touched stage 4's clock pad; and a via-cut call with its arguments swapped shorted the outputs to the substrate, which LVS found.
- **The prescaler bench crashed ngspice.** A kick source pointed at a net that the prescaler does not have, which left two floating nodes; with KLU ngspice stopped with "free(): invalid size" or put those nodes 0.8 V above vdda. The kicks now go on the prescaler's output nets.
- **ck1_p and ck1_n first had unequal neighbours.** The two stage-1 clock tracks landed next to different nets in the met4 channel, so vdda shield tracks now flank them, and they carry 22.8 and 23.1 fF.

- **Long-gate strips left their end dummies floating.** With gates over 0.15 um the dummy's gate contact missed the end region, so LVS saw floating dummies in the bias and the converter. The strip primitive now places it by the gate length; the core, support, buffer and prescaler drew identical GDS after the fix.
- **The bias's line pull-downs shorted two lines.** Their drain straps overlapped the line units' straps on met1 and tied ib_pre3 to ib_pre4; each pull-down's drain now sits over a line unit's source. The first placement also put ss_cold's slowest line at 17.1 ns without mismatch, through long channel tracks, and moving the start-up and power-down pfets beside the nfets brought it to 15.2 ns.
- **A via2 fill shorted pd to ib_c2c in the converter.** A via call with its arguments in the wrong order filled the met3 links with via2.

## Benches and measurement

- **The free-running sweep read noise as oscillation.** A tank that had not started still gave zero crossings from the noise currents. A run now counts as oscillating only with at least 100 mVpp of tank swing.
- **A noise current went to a net that does not exist.** The last slave latch drives the prescaler's ports, so its outputs are the top level's pre_p and pre_n, not s4_p and s4_n. ngspice made a floating node without a word. The noise sizing run now rejects a zero density, which caught it.
- **Search runs passed points that slip later.** A 60 ns run judged on its last 20 ns passed code 0 at 5.400 GHz at tt. A 200 ns run of the same deck slips at 95 ns and again at 165 ns, and through the 20 ns before each slip its phase moves under 2 degrees, while 5.394 GHz holds its phase for the whole 200 ns. A verdict now needs two 20 ns windows at one phase. On that 200 ns record, 5.400 GHz is judged unlocked at 70, 90 and 100 ns but locked at 80 ns, where the bottleneck fills both windows, so search runs are 100 ns long.
- **CI took 348 CPU minutes.** The whole macro's runs cost most where the noise currents' 20 ps breakpoints are, and lockrange searched three codes at three corners with one-sided widening. The noise now stops 18 ns after pd release, the lock bench fits the tuning line to codes 0 and 15 in place of a 16-code sweep, each edge is bisected inside a bracket set from the windows measured so far, away from tt lockrange searches only the band's end that the corner moves toward, and every ngspice run of every command bench takes a slot of one pool of the cores. On the lock bench at tt, with the core's schematic, the codes and lock verdicts were unchanged, settle times moved by at most 0.44 ns, swings by 4 mV and the supply current by 0.1%, and the bench's CPU time fell from 714 s to 256 s. Stopping the noise at 20 ns in place of 30 ns then left the lock verdict, final phase, settle time and swing of a tt and an ss_cold mismatch lock run unchanged, and the code 15 free-running frequency at ss_cold within 3 kHz, while the runs took 13 to 16% less time. The code 8 window on the core's schematic came out at 4.176 to 4.643 GHz in 100 ns runs, against 4.175 to 4.640 GHz from the old search, whose last step was 5.6 MHz.
- **CI still took 150 CPU minutes with the drawn core and the mismatch rows.** The extracted core has 70 transistors, one for each finger, where its schematic has 15, and 175 wiring capacitors, which made every run about 22% slower, and the mismatch row adds 40 runs. Two cuts went in. KLU for the harness's transients gave crossings equal to 1e-17 s and ran 6 to 15% sooner, and a low-edge bracket that holds code 15's edge at ff_hot (3.9% below twice the free-running frequency) saved the six runs that moving the bracket had cost. Two more were tried on the six edge pairs of the schematic search at tt and left out. A 7 or 10 ps step moved edges by over 2 MHz (code 0's 5.399 GHz and code 8's 4.643 GHz no longer locked), and 40 or 100 ps noise samples saved 7 or 11% but turned code 0's 4.968 GHz to locked, a 2 MHz move. The whole CI then took 118.2 CPU minutes on 8 cores, at commit 0d1e57d.
- **The shorted-coil window missed its bracket.** The first bracket put its low edge 2.5 to 5% below twice the free-running frequency, but the window lies mostly above, with its low edge 2.4% below. The search moved the bracket once, at the cost of seven runs. The brackets now come from the measured edges.
- **The shorted-coil window missed its bracket again.** With the coil's ends left on the strapped node, the shorted window narrowed to 5.0% with its low edge 1.5% and its high edge 3.5% from twice the free-running frequency, both inside the brackets' inner ends. The search moved both brackets, at the cost of ten runs. The brackets now sit about those edges.
- **make wake stopped without matplotlib.** On a fresh clone the README's first command ran the model's runs and the lock run and then stopped in doc/plots.py, because nothing installed matplotlib and CI never imported the plotting code. `make wake` and `make unit` now install NumPy, matplotlib and KLayout's module where they are missing, with the step that .ci/run uses, and a unit test draws the wake-up plot from a known wave.
- **CI took 121 minutes pinned to two cores with the merged netlist.** The clean clone of commit 0f355c2 on cores 0 and 1 (HALVER_JOBS=2, empty HOME) took 7282 s and 226 CPU minutes, against 100 minutes, though other runs shared the machine for about half of it. The merged netlist had cut a lock run of the whole macro by about a third, but the lock map, the lockrange searches and the model's parameter runs still took most of the time, and the start-up deck and its planted fault took about 27 CPU minutes between them. Three cuts went in, each compared on the same cases. One free-running run that steps code 0 to code 15 replaced the two runs that fit the tuning line in the lock, lockrange, lockmap and mismatch benches. In the mismatch bench (commit f1e35ce) samples 1 and 2 at ss_cold, whose tuning lines put 4.2 GHz within 1.31 and 0.80 MHz (in free-running frequency) of the midpoint between codes 6 and 7, one on each side, kept their codes and every lock figure, and their free-running frequencies moved by at most 20 kHz. The lock bench at ss_cold, tt and ff_hot then gave the same codes, lock verdicts, settle times, swings and model windows, and only the free-running figures moved (M_inj's current by up to 0.3%, swings by 1 mV), and lockrange at tt gave the same edges. The peaking search bisects brackets of 1.25% about the edges measured so far four times in place of 2.5% brackets five times, which keeps its 3.5 MHz step and saved four runs; the ratio moved from 1.571 to 1.565, within that step. The start-up deck caps its step at 1 ns in place of 0.5 ns. Over the 30 samples its currents moved by under 0.01% and every time to 98% by at most 0.07 ns, against 0.02 ns between 0.5 ns and a 0.1 ns reference in the slowest sample, and it runs in half the time. Two other start-up cuts were left out: a 2 ns cap moved one time to 98% by 0.75 ns, and a 5 ns cap with a 0.5 ns grid from just before the pd pulse moved them by up to 0.28 ns, because the state that the ramp leaves matters.
- **The lock bench ran out of time in a whole run.** With 2 ps steps and 10 ps noise samples, the tt lock bench needed over 30 minutes beside the other benches, and signoff stopped it. A 5 ps step and 20 ps noise samples moved the final phase of a 4.5 GHz lock by 0.3 degrees, left its drift and settle time unchanged, and ran 2.3 times faster. The bench may now take an hour.
- **The planted start-up fault stopped being caught once the bias was extracted.** The patch changed only the bias's schematic, so the extracted layout no longer matched it and the row read "not measured", which is no catch. The patch now makes the same slip in `layout/bias.py` as well (XMS2's gate on pref, with the pref track drawn west to reach it), and the fault is built with `make merged`; in a copy the rebuilt layout matched its patched schematic and startup_wake failed at every corner.
- **The start-up deck could not name the drawn bias's reference.** Extraction renumbers XM1, and a deck inside signoff cannot look a device up, so the first start-up run on the extracted bias printed no reference figures. In the macro's configuration the start-up deck is now run by a command bench (`benches/startup.py`) that finds the reference diode by its terminals and hands its name to the unchanged deck.

## Model and test logic

- **The relation alone missed the shape of the locked phase.** Fitted to the locked points of a scratch stepped run at tt, code 8, the large-injection relation left a 460 kHz rms residual in the tank frequency and put the low edge 37 MHz inside the searched one. The phase at the input pins also carries the injection path's delay, which turns p by 0.052 degrees per MHz in the injection bench's AC phase (about 0.15 ns). With a delay term the residual fell to 90 to 350 kHz over the 16 codes, and the edges of codes 0, 8 and 15 came within 2 to 9 MHz of the searches from pd release, all of them inside.
- **One code's fit took a relocking step as a locked point.** At tt, in the lockmap bench at commit b92516b, code 7's first low-side step relocked from the high side's last step, which had slipped, and held its phase to 10 degrees with the tank 7 MHz off half the input. The fit put that code's centre 90 MHz high. That step is now left out, a step must hold p within 0.2 rad, and the delay is kept between 0 and 0.6 ns, which also removed a second fit (code 3) that had traded a negative delay against its shape.
- **Acquisition from pd release and holding from lock give different windows.** At tt the searches that start at pd release put code 8's low edge at 4.073 GHz, and those that start locked at the window's centre and step out at 4.080 GHz. The model is fitted to locked runs, so at tt it agreed with the second within 3.9 MHz on every edge of codes 0, 8 and 15 (lockrange at commit b92516b) and with the first only within 9 MHz (scratch runs). The searches now start locked, and they cost 74 ns a run in place of 100 ns. With the same 2 MHz steps the peaking ratio fell from 1.600 to 1.571, because the coil's window lost 11 MHz at its low edge and the shorted one 2 MHz at its high edge.
- **A parameter file that the model could not read.** The first file written for the model printed NumPy floats by their repr (np.float64(...)), and the model's loader stopped with the line it could not read. The writer now converts every number to a plain float, and a test reads a written file back through the model.
- **The model ran slowly in Verilator.** Its outputs were computed in an always block sensitive to everything it read, so Verilator reevaluated the 720-step pulling integral on every event, and the logic bench took about 50 s. The block now waits on pd, f_in, code and the parameter file only, which gave the same results in 0.6 s.
- **The first planted replica slip stopped the tank.** With the replica three times too wide, M_inj's current fell to a third and no corner oscillated, so the core bench failed and printed no swing. The planted slip now doubles the replica, which still stops code 15 at ss_cold, and the core bench prints the swing of a tank that does not start (0.75 mVpp at ss_cold).
- **CI took 192 CPU minutes with the model, the lock map and the logic.** The clean clone of commit 8c7180d ran in 26.8 minutes on 8 cores and 192.0 CPU minutes, over the 190 that a 2-core machine allows. 45 of lockrange's 63 search runs went to ss_cold and ff_hot, and ss_cold moved two brackets because its model edges lay up to 17 MHz below the searched ones. A first cut (commit d6d6946) halved an even bracket twice away from tt and the peaking search five times in place of six, which took ss_cold from 27 search runs to 15, but that clean clone still took 193.1 CPU minutes, run beside a single-thread lockmap measurement, because a run's CPU time grows when the machine is loaded. The cut that stands drops the two steps of the model's run that lay outside every window (+5.1% and -6.4%), which shortens it from 109 to 99 ns, ends the lock runs at 70 ns in place of 80, bisects every lockrange edge twice in an even 0.9% bracket (about 10 MHz, so the code 8 range at tt reads 9.74% in place of 10.00%), and holds a code near an edge for 60 ns in place of 70 in the lock map's transistor scans. A first version of this cut also dropped the model's +2% and -2% steps. It held at tt, where the lock map still matched, but at ff_hot, where the windows reach only about 3% either side, 5 or 6 steps held, too few for the fit's six parameters, and the lock and lockrange benches stopped there (clean clone of commit faeded2). Those two steps are back. With the cut as it stands, the lock runs at ss_cold and ff_hot gave the same codes, lock verdicts and settle times as before and swings within 1 mVpp, and the lock map at tt still matched in all 48 bits.
- **The MIM correction put a window edge on the lock map's input.** With the met4 terms of the MIMs taken out, every window at tt moved up by about 1.5%, and code 9's high edge in the model came to 4.4998 GHz, 0.2 MHz below the lock map's 4.5 GHz input. The transistors hold code 9 there (a run from lock held 4.5 and 4.503 GHz for 800 ns with under 0.02 degree of drift), so the logic around the model mapped it unlocked where the transistors lock (clean clone of commit 0f355c2). The model's high edges lie up to 9 MHz inside the transistors', because the steps nearest a high edge are still settling at the end of their 5 ns, and the plan's 1 MHz edge budget was never met; the earlier maps matched because no edge lay that near an input. Three refits of the same parameter runs were tried offline: settled steps only moved code 9's edge further in (4.4931 GHz), half the input in place of the measured tank frequency for held steps moved the high edges out by 8 to 14 MHz and most low edges out by 4 to 13 MHz, which put code 5 at 4.8 GHz inside, and a window that holds every held step mended code 9 but also put code 5 at 4.8 GHz inside, whose 4.8018 GHz step held for its 5 ns while the transistors slip at 4.8 GHz. The row stood in the pending list until the edge method below.
- **The model took converging and slowly slipping steps as settled.** It fitted the mean tank frequency and phase over the last half of every step whose p moved under 0.2 rad. Near an edge a step is still converging at the end of its 5 ns (code 9's +4.6% step at tt closed from 9.8 to 1.8 MHz below half the input), so its mean lags the step before and the relation's peak lands inside, and code 5's +4.6% step passed as held with 0.198 rad while it slipped at a steady 0.04 rad a cycle. The high edges of codes 7 and 9 to 15 lay past the last step, so they were extrapolated. Each side is now walked out to its first step whose increments do not die out, converging steps are fitted at their settled phase and half the input, the first high slip adds its slowest cycle, each edge is clamped between the last converging step and the first slipping one, and three steps were added past the edges (Real-number model, Window edges). The lock map matched again in all 48 bits (clean clone of commit b0e2dde).
- **The searches read a ringing lock as a slip near a low edge.** The search runs judged two 20 ns windows from 10 ns after the step from the window's centre. Near a low edge the phase rings for 20 to 30 ns after that step, so points that lock read unlocked. Against 200 ns runs of the same deck (a scratch bench at commit 7f60dff), 14 of 53 points near the edges of codes 0, 5, 8, 9 and 15 at tt read unlocked at 74 ns and locked at 224 ns. That is why codes 0 and 8 seemed to fail at the model's low edges (4.8130 and 4.1286 GHz) and lock 9 to 11 MHz further in; with 200 ns they lock at 4.8138 and 4.1296 GHz. The searches about a model's edge now run to 94 ns, with windows from 30 ns after the step, which gave the 224 ns verdict at 52 of the 53 points (the other lies 0.5 MHz inside code 0's low edge).
- **The model's edges still miss the 1 MHz budget.** With the method above, the edges at tt lie from 5.2 MHz outside to 5.0 MHz inside the searched ones (Every code against its search). Three other ways to the edges were tried on the 200 ns runs and the lock map's parameter runs at tt (commit 7f60dff), against edges bisected to 1 MHz in the 200 ns runs. The slipping runs' beat, put into Adler's relation through the fitted shape, gave high edges 0.2 to 5.6 MHz inside, within 1 MHz only from runs under 1 MHz past the edge (and code 0's from 8 MHz past), and low edges 7 to 18 MHz inside, because just past a low edge the tank beats at 67 to 111 MHz. A first-order phase equation fitted to each near-edge step's trajectory, with one side's strength free, could not reproduce the steps at all: the tank frequency lags the relation by about 1.2 ns (mid-window increments fall by 0.69 a cycle), and a slow mode of about 50 ns remains near every high edge (a late decay rate of 16 to 30 per us from 0.3 to 3 MHz inside). Steps of 10 and 15 ns from +3.6% and -4.0% out (scratch runs of codes 0, 5, 8, 9 and 15 at tt, commit b0e2dde) moved the high edges by up to 2.2 MHz either way and the low edges by up to 13 MHz further out, because longer low steps lock where a step from the centre does not. The high edges' bias is the same sign for every code (1.9 to 5.0 MHz inside but code 2), which points at the tank's lag at the bottleneck, but no correction for it was found that does not rest on the searches themselves.
- **Code 6's high edge came to rest 3 MHz below 4.8 GHz at tt.** With the coils' capacitance in the tank and the bank re-centred for the load range, the CI run of commit e6045be missed the lock map by one bit. The model put code 6's high edge at 4.797 GHz, its last converging step, while the transistors lock at 4.800 GHz and not at 4.806 GHz (200 ns after a step from the window's centre, a scratch run at tt). The model's edges lay 1.8 to 7.1 MHz from the searched ones at tt (lockrange in the same run), so an edge that close to a test frequency leaves the map's bit to that error. The fixed MIMs were cut by a further 15 fF a side (14.75 um squares), which moved every edge at tt by 20 to 30 MHz, and the nearest now lies 11 MHz from a test frequency (code 9's low edge, 4.211 GHz). The lock map then matched in all 48 bits (`signoff sim signoff/halver.toml lockmap --corner tt`, commit bfde37e).
- **With every block extracted, code 6's high edge came back to 4.8 GHz.** Commit 1b5d932 put every drawn block's merged netlist into the macro's configuration (probes found by their terminals, the start-up deck run from a command bench, the estimates zeroed for drawn blocks). Its clean-clone CI passed 22 of 23 rows and every other configuration in 18.4 minutes and 125.2 CPU minutes, but missed the lock map by one bit: the extracted prescaler and buffer load the tank differently, the model put code 6's high edge at 4.800 GHz, and the transistors locked there. The nearest edges then lay 0 and 1 MHz from a test frequency (code 6's high edge, code 5's low edge at 4.499 GHz). The change was reverted, so the macro's configuration again simulates the core's layout with the other blocks' schematics. Placing the bank once more would only hold until the next change of load, so the lasting fix is the model's edge accuracy (the plan's 1 MHz).
- **On the drawn macro the model's low edges lay 5 to 10 MHz inside.** With every drawn block back in the macro's configuration (commit 6116cb0), the lock map again missed code 6 at 4.8 GHz, and lockrange at tt put the model's low edges of codes 0, 8 and 15 5.3, 4.7 and 9.5 MHz inside the searched ones while its high edges lay within 1.9 MHz. The last locked phases on the low side stop well short of the relation's fold, so neither the fit nor a parabola through the last three locked points (12 to 28 MHz outside) places the low edge. A second run a code now walks the low side again and goes on through the first run's low bracket in 0.06% steps. Judged by the first run's test (increments that die out), its fine steps read as slips from the first one (code 15's edge came out 13.7 MHz inside), because a fine step's increments start at the noise floor. Judged by the size of the last increments alone, a step 6 MHz inside code 8's edge read as a slip, because after the settling step the phase rang back by 0.06 rad. A fine step now holds unless p rises by 0.005 rad a cycle or more over its last three cycles, which put those three low edges 1.9 MHz inside and 1.7 and 3.0 MHz outside in the CI run of commit 24acb1b. Those three walks are also where the limit was set. The walk costs one run of 99 to 109 ns a code, 32 to 44 CPU s at tt. At ss_cold it puts code 0's low edge 9.3 MHz outside, because the walk approaches the edge more gently than a search's step from the centre. The fixed MIMs went back to 15 um squares, 15 fF more a side, which moved every window at tt down by about 0.6% (code 6's high edge from 4.800 to 4.770 GHz), and the nearest edges now lie 13.5 to 17.7 MHz from 4.2, 4.5 and 4.8 GHz. The lock map matched in all 48 bits (`signoff sim signoff/halver.toml lockmap --corner tt`, commit 1809345, and the CI run of commit 24acb1b).
