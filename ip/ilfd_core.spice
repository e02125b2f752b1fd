.subckt ilfd_core out_p out_n cs inj_d inj_g cg0 cg1 cg2 cg3 bk0 bk1 bk2 bk3 vssa

* CROSS-COUPLED PAIR
* 32 um still starts code 15 with the low tail current of ss_cold
XMp out_p out_n cs vssa sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=36.64 ps=43.48
XMn out_n out_p cs vssa sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=36.64 ps=43.48

* INJECTION DEVICE
* M_inj is the tail and the injector. Its gate is AC-coupled from the buffer and biased by
* the replica in ilfd_support.
* Six 4 um fingers: 2 um fingers would take 9% off the extracted tail at tt (narrow width). The
* layout takes drain current out below mid-finger and source current above it, for met1's limit.
XMinj inj_d inj_g vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.36 as=4.56 pd=25.68 ps=34.28
* drain trim sets the resonance of inj_d with the peaking coil
XCd inj_d vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ with the coil's own 59 fF end, peaks the pair current at 4.5 GHz

* CAPACITOR BANK
* Binary, about 48 fF a side for the LSB. Each bit is a series pair of MIMs across the tank
* with its switch between them. Small pull-downs ground both bank nodes of an on bit, so the
* tank's common-mode swing at 2f cannot lift them and add to the switch's gate stress.
* Each switch is two mirrored half strips, so both bank nodes carry the same diffusion.
XCb0p out_p b0p sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XCb0n out_n b0n sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XMb0 b0p cg0 b0n vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMd0p b0p cg0 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd0n b0n cg0 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCb1p out_p b1p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCb1n out_n b1n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMb1 b1p cg1 b1n vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.58 as=2.58 pd=19.72 ps=19.72
XMd1p b1p cg1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMd1n b1n cg1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCb2p out_p b2p sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCb2n out_n b2n sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XMb2 b2p cg2 b2n vssa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=4.26 as=4.26 pd=32.84 ps=32.84
XMd2p b2p cg2 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMd2n b2n cg2 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XCb3p out_p b3p sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85
XCb3n out_n b3n sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85
XMb3 b3p cg3 b3n vssa sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=7.62 as=7.62 pd=59.08 ps=59.08
XMd3p b3p cg3 vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMd3n b3n cg3 vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* BANK NODE BIAS
* An off bit rests at vmid through these, from its driver in ilfd_support
XRb0p b0p bk0 vssa sky130_fd_pr__res_high_po w=0.35 l=100
XRb0n b0n bk0 vssa sky130_fd_pr__res_high_po w=0.35 l=100
XRb1p b1p bk1 vssa sky130_fd_pr__res_high_po w=0.35 l=100
XRb1n b1n bk1 vssa sky130_fd_pr__res_high_po w=0.35 l=100
XRb2p b2p bk2 vssa sky130_fd_pr__res_high_po w=0.35 l=100
XRb2n b2n bk2 vssa sky130_fd_pr__res_high_po w=0.35 l=100
XRb3p b3p bk3 vssa sky130_fd_pr__res_high_po w=0.35 l=100
XRb3n b3n bk3 vssa sky130_fd_pr__res_high_po w=0.35 l=100

* FIXED TANK CAPACITANCE
* The tank coil brings 182 fF a side (its ends and twice its underpass), and 36 fF more came out
* so that the band's ends hold over 31 to 100 fF of output load. The size sets the bank's place:
* with the drawn blocks' loads, 15 um keeps every window edge at tt far from 4.2, 4.5 and
* 4.8 GHz, where the lock map is taken.
XCfp out_p vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCfn out_n vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* TANK SHUNT
* flattens the coil's f^2 parallel resistance across the band and lowers Q for a wider window
XRsh out_p out_n vssa sky130_fd_pr__res_high_po w=1.41 l=9.7
.ends ilfd_core
