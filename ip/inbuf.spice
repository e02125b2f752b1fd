.subckt inbuf in_p in_n out_p ib_inbuf vbias_inj vdda vssa

* INPUT COUPLING
* 200 fF is 8x the gate, and with 20k it makes a 4 ns time constant
XCin_p in_p g_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCin_n in_n g_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRin_p vcm g_p vssa sky130_fd_pr__res_high_po w=0.35 l=18
XRin_n vcm g_n vssa sky130_fd_pr__res_high_po w=0.35 l=18
* Input common mode near 1.3 V leaves the tail 0.36 V. The divider stays on in power-down,
* so the gates hold their level and wake-up waits for nothing here. It costs 1.3 uA.
XRcm1 vdda vcm vssa sky130_fd_pr__res_high_po w=0.35 l=400
XRcm2 vcm vssa vssa sky130_fd_pr__res_high_po w=0.35 l=1000
XCcm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PREAMPLIFIER
* It gives the limiting pair about 0.4 V differential from 0.5 Vppd at every corner. Each pair's
* sources hold half the diffusion of its two shorted dummies, as drawn.
XMa1 pre_n g_p tail_pre vssa sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=1.96 as=3.465 pd=15.12 ps=26.48 $ the gate that XCin is sized against
XMa2 pre_p g_n tail_pre vssa sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=1.96 as=3.465 pd=15.12 ps=26.48
XRa_p vdda pre_p vssa sky130_fd_pr__res_high_po w=2.85 l=4 $ 600 ohm against the limiter's gates, a gain of 2 at 4.5 GHz
XRa_n vdda pre_n vssa sky130_fd_pr__res_high_po w=2.85 l=4

* LIMITING PAIR
* Its off device carries under 2% of the tail from 0.5 Vppd up, so the drive follows the tail
* current and not the input. Driven straight from the input, a pair this size switches fully
* only near 0.44 V differential at ff_hot, and 1.2 Vppd took M_inj's drain to 2.04 V there.
XM1 out_n pre_p tail vssa sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=1.96 as=3.465 pd=15.12 ps=26.48 $ switched fully by 0.4 V at every corner
XM2 out_p pre_n tail vssa sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=1.96 as=3.465 pd=15.12 ps=26.48
XRL_p vdda out_p vssa sky130_fd_pr__res_high_po w=2.85 l=2.8 $ 460 ohm, with the 0.9 mA tail about 220 mV at the injection gate at ff_hot
XRL_n vdda out_n vssa sky130_fd_pr__res_high_po w=2.85 l=2.8

* TAILS
* 100 uA line into a 4 um diode
XMdio ib_inbuf ib_inbuf vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.56 as=0.56 pd=4.56 ps=4.56
XMtail_pre tail_pre ib_inbuf vssa vssa sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=24 ad=6.72 as=7.32 pd=54.72 ps=59.32 $ 12:1, 1.2 mA at tt
XMtail tail ib_inbuf vssa vssa sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=18 ad=5.04 as=5.64 pd=41.04 ps=45.64 $ 9:1, 0.9 mA at tt sets the limited drive

* DUMMY INJECTION GATE
* out_n sees the same load as out_p. The dummy's channel is tied to vssa, where it is only
* moderately inverted, so it takes 40 um to match M_inj's gate and Miller load (AC, 4.3 GHz).
XCdum out_n g_dum sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRdum vbias_inj g_dum vssa sky130_fd_pr__res_high_po w=0.35 l=3.3
XMdum vssa g_dum vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=6.2 as=6.2 pd=47.1 ps=47.1

.ends inbuf
