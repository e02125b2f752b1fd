.subckt prescaler in_p in_n out_p out_n ib_pre1 ib_pre2 ib_pre3 ib_pre4 vdda vssa

* LINE DIODES
* 2 um of width per 50 uA at l = 0.5, the unit that every latch tail mirrors. Every line is
* 100 uA into two fingers, which cuts the diode's own share of the stage-3 and stage-4 tail
* spread under mismatch from 3.2% to 2.4%.
xdb1 ib_pre1 ib_pre1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xdb2 ib_pre2 ib_pre2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xdb3 ib_pre3 ib_pre3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xdb4 ib_pre4 ib_pre4 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16

* CLOCK COMMON MODE
* vcm sits at 0.75 vdda, high enough to keep the stage-1 tails near saturation at ss_cold.
* The divider stays on in power-down, so it is 1.2 Mohm and costs under 2 uA there.
xrcm1 vdda vcm vssa sky130_fd_pr__res_high_po w=0.35 l=300
xrcm2 vcm vssa vssa sky130_fd_pr__res_high_po w=0.35 l=900
xccm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* STAGE-1 COUPLING
* 200 fF each, over four times the clock gate load, so ck1 keeps over 80% of the tank swing
xccp in_p ck1_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn in_n ck1_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* About 26 kohm, some 50 times the reactance at ck1 in the band
xrbp ck1_p vcm vssa sky130_fd_pr__res_high_po w=0.35 l=25
xrbn ck1_n vcm vssa sky130_fd_pr__res_high_po w=0.35 l=25

* STAGE 1
* A narrow sense pair and a wide cross-coupled pair keep the latch close to static. Its
* self-oscillation then cannot capture the divider at ff_hot with only 400 mVppd at ck1.
* 17 tail fingers give 0.8 mA a latch, one more than the ratio because the tail sits at a lower Vds
* than its diode. 625 ohm loads give about 0.5 V at tt.
xl1m ck1_p ck1_n s1_n s1_p s1m_p s1m_n ib_pre1 vdda vssa cml_latch
+ clock_width=12 clock_fingers=4 sense_width=4 sense_fingers=2
+ cross_width=24 cross_fingers=8 tail_fingers=17 load_width=2.85 load_length=4.2
xl1s ck1_n ck1_p s1m_p s1m_n s1_p s1_n ib_pre1 vdda vssa cml_latch
+ clock_width=12 clock_fingers=4 sense_width=4 sense_fingers=2
+ cross_width=24 cross_fingers=8 tail_fingers=17 load_width=2.85 load_length=4.2

* STAGE 2
* 0.4 mA a latch, 1.25 kohm loads
xl2m s1_p s1_n s2_n s2_p s2m_p s2m_n ib_pre2 vdda vssa cml_latch
+ clock_width=9 clock_fingers=3 sense_width=9 sense_fingers=3
+ cross_width=9 cross_fingers=3 tail_fingers=8 load_width=1.41 load_length=4.2
xl2s s1_n s1_p s2m_p s2m_n s2_p s2_n ib_pre2 vdda vssa cml_latch
+ clock_width=9 clock_fingers=3 sense_width=9 sense_fingers=3
+ cross_width=9 cross_fingers=3 tail_fingers=8 load_width=1.41 load_length=4.2

* STAGE 3
* 0.3 mA a latch (6 fingers), 1.7 kohm loads
xl3m s2_p s2_n s3_n s3_p s3m_p s3m_n ib_pre3 vdda vssa cml_latch
+ clock_width=6 clock_fingers=2 sense_width=6 sense_fingers=2
+ cross_width=6 cross_fingers=2 tail_fingers=6 load_width=1.41 load_length=6.2
xl3s s2_n s2_p s3m_p s3m_n s3_p s3_n ib_pre3 vdda vssa cml_latch
+ clock_width=6 clock_fingers=2 sense_width=6 sense_fingers=2
+ cross_width=6 cross_fingers=2 tail_fingers=6 load_width=1.41 load_length=6.2

* STAGE 4
* The slave drives the ports, so out_p and out_n are the stage outputs s4_p and s4_n.
xl4m s3_p s3_n out_n out_p s4m_p s4m_n ib_pre4 vdda vssa cml_latch
+ clock_width=6 clock_fingers=2 sense_width=6 sense_fingers=2
+ cross_width=6 cross_fingers=2 tail_fingers=6 load_width=1.41 load_length=6.2
xl4s s3_n s3_p s4m_p s4m_n out_p out_n ib_pre4 vdda vssa cml_latch
+ clock_width=6 clock_fingers=2 sense_width=6 sense_fingers=2
+ cross_width=6 cross_fingers=2 tail_fingers=6 load_width=1.41 load_length=6.2
.ends prescaler
