.subckt ilfd_support code0 code1 code2 code3 cg0 cg1 cg2 cg3 bk0 bk1 bk2 bk3 inj_in inj_g
+ vbias_inj vdda vssa

* INJECTION BIAS
* The replica sets M_inj's current 5:1 from the 300 uA vbias_inj line, 1.5 mA with both drains
* at the gate voltage. Running, M_inj's drain sits near 1 V and swings with cs at 2f, so it
* carries about 1.7 mA at tt, free-running or locked.
XMrep vbias_inj vbias_inj vssa vssa sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=3 ad=0.928 as=0.928 pd=7.56 ps=7.56 $ three 1.6 um fingers keep its share of M_inj's spread near 5%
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
* An off bit rests at vmid, so its switch never sees more than the single-ended swing from
* gate to drain. Each bit's driver runs from vmid, and nothing draws DC from vmid but leakage.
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

* ESTIMATED WIRE LOADS
cwire_inj_g inj_g vssa 5f
.ends ilfd_support
