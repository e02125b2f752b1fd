.subckt ilfd_support pd code0 code1 code2 code3 cg0 cg1 cg2 cg3 bk0 bk1 bk2 bk3 inj_in inj_g
+ vbias_inj vdda vssa

* INJECTION BIAS
* The replica sets M_inj's current 5:1 from the 300 uA vbias_inj line, 1.5 mA with both drains
* at the gate voltage. Running, M_inj's drain sits near 1 V and swings with cs at 2f, so it
* carries about 1.7 mA at tt, free-running or locked.
XMrep vbias_inj vbias_inj vssa vssa sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=3 ad=0.912 as=0.912 pd=7.54 ps=7.54 $ three 1.6 um fingers keep its share of M_inj's spread near 5%
* coupling cap 6x the gate, so 85% of the buffer swing reaches it
XCinj inj_in inj_g sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 4k against 235 fF is a 1 ns time constant and loses under 1% at 4.5 GHz. The vbias_inj line
* still charges this network and the dummy's at wake-up, which makes it the slowest line.
XRinj vbias_inj inj_g vssa sky130_fd_pr__res_high_po w=0.35 l=3.3

* CODE INPUTS
* 10k and 100 fF on each code line keep the switch gates still against their own Cgd, so an
* on gate stays at the supply and not above it.
XRc0 code0 cg0 vssa sky130_fd_pr__res_high_po w=0.35 l=9
XCc0 cg0 vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRc1 code1 cg1 vssa sky130_fd_pr__res_high_po w=0.35 l=9
XCc1 cg1 vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRc2 code2 cg2 vssa sky130_fd_pr__res_high_po w=0.35 l=9
XCc2 cg2 vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRc3 code3 cg3 vssa sky130_fd_pr__res_high_po w=0.35 l=9
XCc3 cg3 vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* BANK DRIVERS
* An off bit rests near mid-rail, so its switch never sees more than the single-ended swing
* from gate to drain. In power-down each bit's driver holds it at vmid, which feeds only leakage.
XRm1 vdda vmid vssa sky130_fd_pr__res_high_po w=0.35 l=500
XRm2 vmid vssa vssa sky130_fd_pr__res_high_po w=0.35 l=500
XCm vmid vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XPk0 bk0 cg0 vmid vmid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNk0 bk0 cg0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPk1 bk1 cg1 vmid vmid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNk1 bk1 cg1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPk2 bk2 cg2 vmid vmid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNk2 bk2 cg2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPk3 bk3 cg3 vmid vmid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNk3 bk3 cg3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* AWAKE REST DIVIDERS
* A bit that turns off at pd release or on a code step starts from 0 V, with up to 1 pF on its
* bank nodes. XPk has only vmid on its gate and gives 0.1 uA at ss_cold, less than the rectified
* tank swing takes from the nodes, so while awake an off bit is also driven by a divider of its
* own, switched at both rails. The dividers carry current only while awake and only for off bits
* (79 uA at code 0, tt), and hold an off bit about 25 mV below vmid at every corner. Each bit
* has its own low-side switch, because a shared low node would tie the off bits to an on bit's
* grounded driver through their dividers in power-down.
XMa1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, because it leaks for the whole of power-down
XMa2 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa3 vhi pd vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72 $ 32 mV with all four dividers at ss_cold; twice the minimum length to cut its leakage
XPr0 rt0 cg0 vhi vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few percent of its divider
XRt0 rt0 bk0 vssa sky130_fd_pr__res_high_po w=0.35 l=51.6 $ 48 kohm, so 24 kohm from bk, half the bit's two bank resistors
XRl0 bk0 lo0 vssa sky130_fd_pr__res_high_po w=0.35 l=51.6
XNl0 lo0 pdb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about XPr's drop
XPr1 rt1 cg1 vhi vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few percent of its divider
XRt1 rt1 bk1 vssa sky130_fd_pr__res_high_po w=0.35 l=51.6 $ 48 kohm, so 24 kohm from bk, half the bit's two bank resistors
XRl1 bk1 lo1 vssa sky130_fd_pr__res_high_po w=0.35 l=51.6
XNl1 lo1 pdb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about XPr's drop
XPr2 rt2 cg2 vhi vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few percent of its divider
XRt2 rt2 bk2 vssa sky130_fd_pr__res_high_po w=0.35 l=51.6 $ 48 kohm, so 24 kohm from bk, half the bit's two bank resistors
XRl2 bk2 lo2 vssa sky130_fd_pr__res_high_po w=0.35 l=51.6
XNl2 lo2 pdb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about XPr's drop
XPr3 rt3 cg3 vhi vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the others for a divider of half their value
XRt3 rt3 bk3 vssa sky130_fd_pr__res_high_po w=0.35 l=25.8 $ 24 kohm, because the MSB's 1 pF pair sets the wake
XRl3 bk3 lo3 vssa sky130_fd_pr__res_high_po w=0.35 l=25.8
XNl3 lo3 pdb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about XPr's drop
.ends ilfd_support
