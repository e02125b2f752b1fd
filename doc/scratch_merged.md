# Merged extraction of the drawn core (scratch notes)

The core is simulated from a finger-merged copy of Magic's netlist. `make merged` draws the GDS, has `signoff extract -D core_netlist= signoff/ilfd_core.toml ilfd_core` write Magic's netlist to build/extracted/ilfd_core.spice, and runs `python3 -m halver.merged build/extracted/ilfd_core.spice build/merged/ilfd_core.spice`. Both configurations name that file as the core's `extracted` through the [vars] entry core_netlist, so `-D core_netlist=build/extracted/ilfd_core.spice` runs a bench on Magic's own netlist. The empty `-D core_netlist=` in the build is needed because `signoff extract` copies the project's netlist, not Magic's, when `extracted` is set.

Every figure below is from the layout at commit bba0457 (the drawn core before the U2, U7 and U8 repairs), on cores 4 and 5 with HALVER_JOBS=2.

## The merge

Transistors with the same model, gate, body, length and pair of source and drain nets are one device. A finger whose source and drain are swapped adds its ad and pd to the merged source and its as and ps to the merged drain. The merged source is the end on the body's net where there is one (M_inj's vssa), and otherwise the end that most fingers have as their source. Fingers of unequal width stop the script. Resistors, MIMs and the two shorted dummies on cs are kept as they are, and every wiring capacitor is kept, less the MIM area terms below. The port order, subcircuit name and net names are Magic's.

On the current layout the 98 devices become 44. The 70 fingers become 16 transistors, one of them the dummies' pair, and the 11 MIMs and 17 resistors (16 bank-bias halves and the shunt) are unchanged. The 175 wiring capacitors keep 220.95 fF of Magic's 341.46 fF (65%). `signoff run signoff/ilfd_core.toml --only drawn` passes on it, with pex at 220.9 fF of wiring and lvs with 35 devices and 14 ports matching. The `extracted` check caught a pair device with w doubled ("XMn is nfet_01v8 W=32 ... and W=64 in the layout") and an M_inj with its drain and gate swapped, each written by hand into a copy.

### Junction areas against the schematic

The merged devices carry Magic's totals for each node, which is the convention of `ip/ilfd_core.spice` (ad, as, pd and ps of all fingers, perimeters including the gate edge, as BSIM4's permod = 1 reads them). Values are in um and um2, merged / schematic, in the schematic's orientation.

| device | w | nf | ad | as | pd | ps |
| --- | --- | --- | --- | --- | --- | --- |
| XMp, XMn | 32 / 32 | 8 / 8 | 4.48 / 4.64 | 4.48 / 5.8 | 34.24 / 36.64 | 34.24 / 43.48 |
| XMinj | 24 / 24 | 6 / 6 | 3.36 / 3.48 | 4.56 / 4.64 | 25.68 / 26.32 | 34.28 / 33.16 |
| XMb3 | 48 / 48 | 16 / 16 | 6.72 / 6.96 | 7.62 / 7.83 | 52.48 / 52.64 | 59.08 / 59.22 |
| XMb2 | 24 / 24 | 8 / 8 | 3.36 / 3.48 | 4.26 / 4.35 | 26.24 / 26.32 | 32.84 / 32.9 |
| XMb1, XMd3p, XMd3n | 12 / 12 | 4 / 4 | 1.68 / 1.74 | 2.58 / 2.61 | 13.12 / 13.16 | 19.72 / 19.74 |
| XMb0, XMd2p, XMd2n | 6 / 6 | 2 / 2 | 0.84 / 0.87 | 1.74 / 1.74 | 6.56 / 6.58 | 13.16 / 13.16 |
| XMd1p, XMd1n, XMd0p, XMd0n | as drawn | 1 / 1 | equal | equal | equal | equal |

The small differences are the inner diffusions, drawn 0.28 um wide where the schematic takes 0.29. The pair's sources differ because the layout shares every cs diffusion between an XMp and an XMn finger, where the schematic counts five source diffusions for each device.

Magic itself counts the cs diffusion twice. The first shorted dummy (X25) gets the whole cs node as its source (as = 12.4 um2, ps = 94.2 um, exactly the 11 cs diffusions), on top of each finger's own share, so Magic's netlist holds 23.1 um2 on cs against 12.4 drawn. At a few hundred mV of reverse bias that is about 12 fF of junction capacitance on cs that the layout does not have (cjs 1.34 fF/um2 at zero bias). The merge keeps Magic's figures, and we have not corrected them.

### BSIM4 with nf, and the kit's corner shift

With `set ngbehavior=hsa` ngspice picks the model bin by w/nf, so a merged device uses its fingers' bin. signoff's and bench.py's start-up files both set it. Without it ngspice bins by the total width, and the 48 um bank switch takes the 7 to 100 um bin and stops in the model check (u0 and Pclm not positive).

With the kit's tt models and that setting, each merged group gave the same DC currents as its separate fingers, and its 5 GHz terminal capacitances within 1% or 0.15 fF (pair, M_inj and bank switch at 20 mV across it; scratch decks, one device group each). Two departures are expected and harmless. At exactly zero Vds (an on bank switch with no DC current) BSIM4's small-signal capacitances are one-sided and depend on the finger's orientation, so an AC analysis there differs by up to 10 fF in the bank switch's source and drain terms, while a transient, which integrates the charges, does not. Each device also adds gmin across its junctions, so the merged netlist shows fewer picoamps of "leakage".

The kit's combined models, which signoff simulates, do not treat nf and separate fingers alike at the process corners. The nfet_01v8 wrapper shifts the threshold by `delvto = sw_vth0 * (0.008*8/l + 0.992) * (0.035*7/w + 0.965) * (0.001*56/(w*l) + 0.999)`, with w the instance's total width. sw_vth0 is 0 at tt, +15 mV at ss and -15 mV at ff. A 4 um finger at ss gets 23.9 mV, and the 24 um M_inj with nf = 6 gets 21.1 mV, so the merged M_inj runs 2.8 mV lower in threshold at ss and as much higher at ff. At ss_cold this gave the merged core 2.1 to 2.4% more M_inj current than Magic's fingers (table below), while at tt every figure agreed.

The option `--copies` writes each merged device as one finger with m copies (w, ad, as, pd and ps divided by the finger count, nf = 1, and m and the kit's mult equal to the count, so that the mismatch draw is sized by the whole area). The kit then sizes the corner shift per finger, and this netlist gave exactly Magic's figures at ss_cold (below). signoff's `extracted` check accepts it (pex passed at 341.5 fF with Magic's MIM terms, and at 220.9 fF without them). The build still writes nf devices, as briefed.

## MIM area terms (U4)

Magic counts the met4 over every MIM against that MIM's met3 plate, and this term should not be there.

- **The coefficient.** In $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, extract style ngspice() (the default, which signoff uses), `defaultoverlap allm4 metal4 allm3 metal3 84.03`, that is 84.03 aF/um2 (sidewall terms 70.52 and 42.64 aF/um beside it).
- **Why Magic adds it.** capm (mimcap) is on its own plane, cap1, which is 12th in the plane order, not between metal3 (6) and metal4 (7), so it shields nothing. The tech file notes that "MiM cap layers have been purposely put out of order". A similar double count of a MIM's top plate in Magic's deck for IHP's kit was reported as IHP-Open-PDK issue 802 and mended in that deck (pull request 853).
- **The physics.** The capm plate lies on the met3 plate under a thin dielectric, and via3 ties it to the met4 above it. Over the capm area, met4 faces a conductor at its own potential, so no field reaches the met3 plate from there. Our met4 top plate is drawn exactly over the capm (`mim()` in layout/ilfd_core.py), so the whole term equals 84.03 aF/um2 times the capm area.
- **The kit's model.** libs.tech/ngspice's cap_mim_m3_1 holds one capacitor from c0 (top) to c1 (bottom) of camimc times the area plus cpmimc times the perimeter, with camimc = 2.0 fF/um2 and cpmimc = 0.19 fF/um at tt, and series met3 and via3 resistance. The combined models that signoff simulates hold sw_cap_mim_ca times (w + dw)(l + dw), with 2.0 fF/um2 and dw = 0.15 um at nominal (2.23 fF/um2 and 0.245 um at cap high), so their fringe is the growth of each side by dw. Neither has a separate met4 to met3 term, because the measured device is the drawn stack with its met4. Magic's term is 4.2% of the model's area capacitance.

So the merged netlist subtracts 84.03 aF/um2 times w times l of every MIM from the wiring capacitor between its top and bottom nets, and stops if that capacitor is missing or smaller than the term. `--keep-mim` keeps Magic's terms.

| MIM | top, bottom | capm (um) | area term (fF) | Magic (fF) | kept (fF) |
| --- | --- | --- | --- | --- | --- |
| XCfp | out_p, vssa | 18.25 x 18.25 | 27.99 | 40.68 | 12.70 |
| XCfn | out_n, vssa | 18.25 x 18.25 | 27.99 | 40.37 | 12.39 |
| XCb3p, XCb3n | out_p, b3p / out_n, b3n | 13.85 x 13.85 | 16.12 | 17.18 | 1.06 |
| XCb2p, XCb2n | out_p, b2p / out_n, b2n | 9.8 x 9.8 | 8.07 | 8.96 | 0.89 |
| XCb1p, XCb1n | out_p, b1p / out_n, b1n | 6.9 x 6.9 | 4.00 | 4.76 | 0.76 |
| XCb0p, XCb0n | out_p, b0p / out_n, b0n | 4.9 x 4.9 | 2.02 | 2.54 | 0.52 |
| XCd | inj_d, vssa | 7 x 7 | 4.12 | 12.28 | 8.16 |

The terms add up to 58.19 fF on each tank side and 4.12 fF on inj_d, 120.51 fF in all, and the core's wiring goes from 341.46 to 220.95 fF. What is left between each bank MIM's plates (0.5 to 1.1 fF) is edge capacitance of the tank straps and tabs beyond the capm, which we keep.

## Comparisons

Each core run is `taskset -c 4,5 signoff sim signoff/ilfd_core.toml core --corner CORNER -D core_netlist=NETLIST --out build/compare/...`, with Magic's netlist (build/extracted), the merge alone (`--keep-mim`), the merge alone as copies (`--keep-mim --copies`) and the build's netlist (merge and MIM correction). CPU time is user plus sys of the whole command.

| corner, netlist | free_ghz | swing_mvpp | inj_dc_ma | CPU s |
| --- | --- | --- | --- | --- |
| tt, Magic | 1.951 | 1126 | 1.692 | 61.2, and 47.4 rerun |
| tt, merge alone | 1.951 | 1126 | 1.692 | 43.3 |
| tt, merge alone as copies | 1.951 | 1126 | 1.692 | 42.6 |
| tt, merge and MIM correction | 1.987 | 1166 | 1.693 | 41.7 |
| tt, merge as copies and MIM correction | 1.987 | 1166 | 1.693 | 35.1 |
| ss_cold, Magic | 1.846 | 657.0 | 1.052 | 52.6 |
| ss_cold, merge alone | 1.847 | 675.4 | 1.077 | 41.5 |
| ss_cold, merge alone as copies | 1.846 | 657.0 | 1.052 | 35.7 |
| ff_hot, Magic | 2.058 | 1801 | 2.727 | 39.2 |
| ff_hot, merge alone | 2.059 | 1784 | 2.699 | 40.2 |
| ff_hot, merge alone as copies | 2.058 | 1801 | 2.727 | 39.6 |

The core bench is one noise run and one 40 ns free run, and its CPU time moved by 23% between two runs of one netlist, so its savings are uncertain (0 to 30%). The nf merge moves M_inj's current by +2.4% at ss_cold and -1.0% at ff_hot, as the corner shift predicts, and the copies reproduce Magic's figures at all three corners. The MIM correction raises code 15's free-running frequency by 1.85% at tt and its swing by 3.6%.

The lock bench at ss_cold, `taskset -c 4,5 signoff sim signoff/halver.toml lock --corner ss_cold -D core_netlist=NETLIST --out build/compare/lock_...`:

| figure | Magic | merge alone | merge alone as copies |
| --- | --- | --- | --- |
| code_4g2 / 4g5 / 4g8 | 6 / 3 / 0 | 6 / 3 / 0 | 6 / 3 / 0 |
| locked_4g2 / 4g5 / 4g8 | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 |
| settle_ns_4g2 / 4g5 / 4g8 | 15.40 / 15.15 / 14.92 | 14.92 / 14.70 / 14.50 | 15.40 / 15.15 / 14.92 |
| swing_mvpp_4g2 / 4g5 / 4g8 | 1179 / 1359 / 1540 | 1202 / 1386 / 1570 | 1179 / 1359 / 1540 |
| free_ghz_code0 / code15 | 2.384 / 1.846 | 2.384 / 1.847 | 2.384 / 1.846 |
| inj_dc_ma_free0 | 1.077 | 1.103 | 1.077 |
| model_low_ghz_4g8 / model_high_ghz_4g8 | 4.532 / 4.959 | 4.539 / 4.958 | 4.532 / 4.959 |
| idd_ma | 5.072 | 5.096 | 5.072 |
| inj_headroom_mv | 395.1 | 389.8 | 395.6 |
| stress_max_v | 1.735 | 1.736 | 1.735 |
| CPU s | 1013.0 | 761.7 | 673.5 |

With nf devices the codes and lock verdicts agree and the settle times are 0.42 to 0.48 ns shorter, just inside 0.5 ns, but the swings are 2% higher and the model's low edge at 4.8 GHz moves 7 MHz, more than the 2 MHz that the issue allows, all from the corner shift above. As copies, every figure of the lock bench equals Magic's but the residual drift, period and division error figures (under 0.001 degree, 0.001 ppm and 1e-5 % apart) and inj_headroom_mv (0.5 mV), and the bench takes 34% less CPU time (25% with nf devices). We recommend building with `--copies`, on which `signoff run signoff/ilfd_core.toml --only drawn` also passes.

halver/bench.py needs no change. Its device_probe finds M_inj as the device with drain inj_d and gate inj_g, which the merged netlist gives because the merged source is on the body's net. In Magic's netlist it finds one finger, whose vdsat is that of the whole device.

## Planted faults

A fault's copy of the project gets a copy of build/ (signoff copies the whole tree under 3 GB, and past that every file under 1 MB), so the merged netlist built before the run is there without a `build` key.

- **layout_bank_mirror** (build = "make layout", fails = "lvs"). `make layout` only draws the GDS, so the build succeeds, and the fault is caught by LVS on the drawn layout: "caught by lvs:ilfd_core: XCb0n is cap_mim_m3_1 area=24.01 in the schematic and area=47.61 in the layout". Had its build been `make merged`, `signoff extract` would have refused the layout ("FAIL ilfd_core: the layout does not match the schematic ...", exit 1, no netlist written), and signoff counts a failed build as no catch. The same refusal stops `make merged`, and so `make signoff`, on a layout that fails LVS. The rule deletes build/merged/ilfd_core.spice before extracting, so a stale netlist is never simulated.
- **replica_width** (no build, fails = "spec:core_swing"). It touches only ip/ilfd_support.spice. In its copy the core bench simulated the copied merged netlist (44 devices, "extracted by the project") at every corner, and at ss_cold M_inj drew 0.49 mA and the tank did not start: "caught by spec:core_swing: 0.1104 mVpp (at least 400) at ss_cold".

`signoff run signoff/ilfd_core.toml` passed in full on the merged netlist (lock, pex, lvs, drc, spec with core_swing at 699.7 mVpp at ss_cold, and both faults), in 250.7 CPU s.
