# Drawn core: current density, source resistance, gate contacts and bank balance

## Current density

Every DC path of the core is within the kit's electromigration limits at 95 C with ff_hot's tail current. The tail is M_inj's current. It flows from vdda through the tank coil's centre tap (off the core) into out_p and out_n, through the pair to cs, out through the peaking coil (off the core) to inj_d, and through M_inj to vssa. Each pair half carries half of it. The bank switches, the pull-downs, the bank resistors and the shunt carry no DC.

The limits are the average DC figures of the kit's tech LEF (`sky130_fd_sc_hd__nom.tlef`), given at Tj = 90 C. We derate them by 0.8 for 95 C. Black's equation with a current exponent of 2 and an activation energy of 0.9 eV gives 0.82 from 90 to 95 C. The derated limits are 0.288 mA a cut for mcon, 0.232 for via1, 0.384 for via2 and via3, 2.24 mA/um for met1 and met2 and 5.44 mA/um for met3 and met4. The kit publishes no figure for licon or li1, so those rows give the current alone.

The current is the core bench's inj_dc_ma at ff_hot, 2.726 mA. The last column scales the ratio to 3.0 mA, the value used for sizing. A metal row gives the narrowest section that carries the current named. A cut row gives the cuts of one array. Each current is attributed conservatively. A strap's current past its last via counts every mcon beyond that via, and parallel met1 under a met2 plate is not counted.

| path segment | drawn | current at ff_hot | limit at 95 C (derated 0.8) | ratio | ratio at 3.0 mA |
| --- | --- | --- | --- | --- | --- |
| out_p or out_n met4, tank block to the column | 8.36 um | 1.363 mA | 45.5 mA | 0.03 | 0.03 |
| via3, tank block | 39 cuts | 1.363 mA | 15.0 mA | 0.09 | 0.10 |
| via2, tank block | 39 cuts | 1.363 mA | 15.0 mA | 0.09 | 0.10 |
| met2 tank block | 6.42 um | 1.363 mA | 14.4 mA | 0.09 | 0.10 |
| met2 out_p or out_n band at the strip's end | 1.88 um | 1.363 mA | 4.21 mA | 0.32 | 0.36 |
| via1, one pair drain strap (2 fingers) | 3 cuts | 0.341 mA | 0.696 mA | 0.49 | 0.54 |
| met1 pair drain strap | 0.26 um | 0.341 mA | 0.582 mA | 0.59 | 0.64 |
| mcon, one pair drain column | 10 cuts | 0.341 mA | 2.88 mA | 0.12 | 0.13 |
| licon, one pair drain or cs column | 11 contacts | 0.031 mA a contact | none published | | |
| met1 pair cs strap (2 fingers) | 0.26 um | 0.341 mA | 0.582 mA | 0.59 | 0.64 |
| via1, one pair cs strap | 3 cuts | 0.341 mA | 0.696 mA | 0.49 | 0.54 |
| mcon, one pair cs column | 10 cuts | 0.341 mA | 2.88 mA | 0.12 | 0.13 |
| met2 cs band, beside the via2 array (9 of 16 fingers) | 1.10 um | 1.533 mA | 2.46 mA | 0.62 | 0.68 |
| via2, cs band to met3 | 12 cuts | 2.726 mA | 4.61 mA | 0.59 | 0.65 |
| met3 cs to the north edge | 2.40 um | 2.726 mA | 13.1 mA | 0.21 | 0.23 |
| met4 inj_d strap and trim MIM top plate | 1.20 um | 2.726 mA | 6.53 mA | 0.42 | 0.46 |
| via3, inj_d stack at M_inj | 12 cuts | 2.726 mA | 4.61 mA | 0.59 | 0.65 |
| via2, inj_d stack at M_inj | 12 cuts | 2.726 mA | 4.61 mA | 0.59 | 0.65 |
| met2 M_inj drain band, beside the stack (2 of 3 drains) | 1.70 um | 1.817 mA | 3.81 mA | 0.48 | 0.53 |
| via1, one M_inj drain strap (2 fingers) | 5 cuts | 0.909 mA | 1.16 mA | 0.78 | 0.86 |
| met1 M_inj drain strap, past its last via1 (6 of 10 mcons) | 0.285 um | 0.545 mA | 0.638 mA | 0.85 | 0.94 |
| mcon, one M_inj drain column | 10 cuts | 0.909 mA | 2.88 mA | 0.32 | 0.35 |
| licon, one M_inj drain or source column | 11 contacts | 0.083 mA a contact | none published | | |
| mcon, one inner M_inj source column | 10 cuts | 0.909 mA | 2.88 mA | 0.32 | 0.35 |
| met1 M_inj source strap, below its first via1 (6 of 10 mcons) | 0.285 um | 0.545 mA | 0.638 mA | 0.85 | 0.94 |
| via1, one inner M_inj source strap (the plate's 27 via1 above the strip not counted) | 5 cuts | 0.909 mA | 1.16 mA | 0.78 | 0.86 |
| met2 source plate, each side of M_inj | 1.095 um | 1.363 mA | 2.45 mA | 0.56 | 0.61 |
| via2, source plate to each vssa line | 8 cuts | 1.363 mA | 3.07 mA | 0.44 | 0.49 |
| met3 vssa line, each | 1.80 um | 1.363 mA | 9.79 mA | 0.14 | 0.15 |

The vssa rows hold only if the level above ties both vssa lines at the south edge. Both lines are labelled there. If one line carried the whole tail, its met3 would be at 0.28 and each of its 8 via2 at 0.89.

The review found the tap strip's 4 via2 at 1.78 times the derated limit and M_inj's inner met1 source straps at 1.56 times it. The cs band's 6 via2 were also over, at 1.18. The changes:
- M_inj keeps six fingers of 4 um. Its drain current leaves through a met2 band over the lower half of the strip and its source current through met2 over the upper half, so that each strap carries about half its column's current. The straps are 0.285 um wide.
- The sources reach the vssa lines through a met1 and met2 plate above M_inj, with 8 via2 at each line. The lines are 1.8 um wide, up from 0.9 um.
- The cs band reaches met3 through 12 via2, and cs's met3 is 2.4 um wide.

The issue proposed twelve fingers of 2 um. These meet the limits with a single source plate, but extracted they take 9% off the tail at tt (12% at ff_hot), because the narrow-width effect of the kit's model acts on each finger. We checked it in a DC mirror against the replica (300 uA into three 1.6 um fingers, Vds = 1 V). At tt six separate 4 um fingers draw 2.009 mA, twelve of 2 um 1.830 mA and eight of 3 um 1.918 mA. In schematic form (w=24 with nf) both finger counts draw about 2.0 mA. With twelve fingers, the core bench at ff_hot gave 2.387 mA and 1601 mVpp. That would have moved every extracted row, so the finger width stayed.

## Source resistance of M_inj

The capacitance-only extraction puts no resistance in M_inj's source. We estimate what remains from the kit's sheet and contact resistances (Magic's sky130A tech file and the tech LEF). Contacts are averaged over the six fingers. An end finger has a source column to itself and each inner column is shared by two fingers, which weights a column's resistance by 0.28.

| part | figure | ohm |
| --- | --- | --- |
| licon, 11 a source column at 185 ohm | 16.8 ohm a column | 4.67 |
| n+ diffusion from the contacts to the gate (120 ohm/sq, 0.055 by 4 um) | 1.65 ohm a finger | 0.28 |
| li1 between licons and mcons (12.8 ohm/sq), rough | | 0.15 |
| mcon, 10 a column at 9.3 ohm | 0.93 ohm a column | 0.26 |
| met1 straps, 0.285 um at 0.125 ohm/sq, current distributed | about 0.3 ohm a column | 0.08 |
| via1, 5 a strap at 4.5 ohm (the plate's via1 not counted) | 0.9 ohm a column | 0.25 |
| met1 and met2 plate, about 4.5 um of 1.1 um out to each line | | 0.17 |
| via2, 8 at each line at 3.41 ohm | | 0.21 |
| met3 lines, 47 um of 1.8 um at 0.047 ohm/sq, both tied at the south edge | 1.23 ohm a line | 0.61 |
| total | | 6.7 |

With one line carrying the whole tail the total is 7.3 ohm. The wiring from the mcons on is 1.6 ohm (2.2 ohm on one line), against 2.5 ohm by hand for the old layout. The rest is the diffusion contacts, which the finger width and contact pitch fix. Magic's `extresist` (a probe with `parasitics = "rc"`, solved for the mean source voltage of the six fingers against the vssa port) gives 7.46 ohm, against 9.36 ohm for the old layout.

To see the effect we put 7.5 ohm between M_inj's six source terminals and vssa in a copy of the extracted netlist. The run used a scratch configuration whose cell points `extracted` at that copy. The core bench at ff_hot, at commit 7c4bc2a:

| netlist | inj_dc_ma | swing_mvpp | tank_swing_mvpp | free_ghz |
| --- | --- | --- | --- | --- |
| extracted | 2.726 | 1797 | 2161 | 2.054 |
| extracted, 7.5 ohm in M_inj's source | 2.501 | 1664 | 2005 | 2.056 |

The tail loses 8.3% and the swing 7.4%. The wiring part alone (1.6 ohm) would cost about 2%. The contact part scales with current per um of finger width, so it will be partly offset once the replica is drawn with the same fingers and contacts, because the replica's schematic has no contact resistance either. Commands: `taskset -c 2,3 signoff sim signoff/ilfd_core.toml core --corner ff_hot` and the same with the scratch configuration (build/scratch/core_rs.toml, not committed).

## Gate contacts of the pair

Each pair finger (4 by 0.15 um) is now contacted at both ends. Each gate row has one bar segment to each run of like units in ABBABAAB. A segment of the device whose gate met2 lies over that row meets it through via1. The other device's segments reach its tank block through a met1 rail beyond the row. The dummies keep their shorted gates, contacted outboard. By hand each device's gate resistance falls from about 78 ohm to about 26 ohm: 13.4 ohm of poly for eight fingers contacted at both ends (48.2 ohm/sq), and 12.7 ohm for its twelve gate contacts at 152 ohm. Magic's `extresist` gives 65 ohm, against 111 ohm before. The pair's 1/gm is 99 ohm.

## Bank switch diffusion

Each switch XMb0 to XMb3 is two half strips. The n half mirrors the p half with the bank nodes swapped, so that b_p and b_n carry the same diffusion. The schematic's ad and as now follow the drawn regions (0.29 um at a strip end, 0.28 um between gates). The extraction agrees:

| switch | fingers | b_p and b_n each (um2) | perimeter each (um) |
| --- | --- | --- | --- |
| XMb0 | 2 x 3 um | 1.74 | 13.16 |
| XMb1 | 4 x 3 um | 2.58 | 19.72 |
| XMb2 | 8 x 3 um | 4.26 | 32.84 |
| XMb3 | 16 x 3 um | 7.62 | 59.08 |

## Checks

At commit 7c4bc2a the core has no error in the kit's KLayout deck or in Magic's full rules, and netgen matches it to `ip/ilfd_core.spice` (`signoff run signoff/ilfd_core.toml --only drawn`). Its extraction holds 350.8 fF of wiring capacitance, up from 341.5 fF. Of this, 40.9 fF runs from out_p and 41.3 fF from out_n to ground (40.7 and 40.4 before), and 5.3 fF from out_p to out_n (2.6 before). The planted fault (tests/faults/layout_bank_mirror.patch, which applies with a 38-line offset) still fails LVS alone ("XCb0n is cap_mim_m3_1 area=24.01 in the schematic and area=47.61 in the layout"), and DRC passes.

The core bench at three corners, at commit 7c4bc2a, against the old layout (bba0457) run on the same machine:

| corner | swing_mvpp old | new | inj_dc_ma old | new | free_ghz old | new |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 657 | 655.2 | 1.052 | 1.052 | 1.846 | 1.843 |
| tt | 1126 | 1123 | 1.692 | 1.692 | 1.951 | 1.947 |
| ff_hot | 1801 | 1797 | 2.727 | 2.726 | 2.058 | 2.054 |

Code 15's free-running frequency is about 4 MHz (0.2%) lower, mostly from the switches' added end diffusion and the gate rails.
