.subckt cml2cmos in_p in_n out pd ib_c2c vdda vssa

* BIAS
xdb ib_c2c ib_c2c vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt cs ib_c2c vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.12 as=2.32 pd=9.12 ps=18.32 $ 200 uA, in two halves either side of xdb

* PAIR AND MIRROR
* The pair runs at a large overdrive, which pulls cs and the low level of amp well down. The mirror
* is wide because the ss_cold pfet threshold would otherwise drop the mirror node and put xm1 in triode.
xm1 mirror in_p cs vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.28 pd=4.58 ps=2.28
xm2 amp in_n cs vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.28 pd=4.58 ps=2.28
xmp1 mirror mirror supply vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=1.12 pd=17.16 ps=8.56
xmp2 amp mirror supply vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=1.12 pd=8.56 ps=8.56

* INVERTERS
xmn1 buf amp vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp3 buf amp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 out buf vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 out buf vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN
* pd opens the mirror supply before it grounds amp. With the supply still closed, the stage-4
* outputs sit at vdda in power-down, and xm1 and xm2 would carry current from the mirror into amp.
xms supply pd vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72 $ 26 mV drop at ss_cold
xmpd amp pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff ib_c2c pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail off
.ends cml2cmos
