.subckt halver clk_in_p clk_in_n pd code0 code1 code2 code3 out_p out_n div_clk vdda vssa
+ peak=1
* peak = 0 shorts the lumped peaking coil, for the peaking comparison only

* BIAS
xbias pd vdda vssa ib_inbuf vbias_inj ib_pre1 ib_pre2 ib_pre3 ib_pre4 ib_c2c bias

* INJECTION PATH
xinbuf clk_in_p clk_in_n inj_in ib_inbuf vbias_inj vdda vssa inbuf
xcore out_p out_n cs inj_d inj_g cg0 cg1 cg2 cg3 bk0 bk1 bk2 bk3 vssa ilfd_core
xsupport pd code0 code1 code2 code3 cg0 cg1 cg2 cg3 bk0 bk1 bk2 bk3 inj_in inj_g vbias_inj vdda vssa
+ ilfd_support
xcoils out_p out_n vdda inj_d cs vssa coils peak={peak}

* PRESCALER AND CONVERTER
xpre out_p out_n pre_p pre_n ib_pre1 ib_pre2 ib_pre3 ib_pre4 vdda vssa prescaler
xc2c pre_p pre_n div_clk pd ib_c2c vdda vssa cml2cmos

* ESTIMATED WIRE LOADS
* From the floorplan in the datasheet: the bias lines run 30 to 110 um to their blocks (20 fF
* each is about twice that), the tank nodes about 90 um to the coil and the prescaler, inj_in
* about 10 um, and pre_p and pre_n under 20 um to the converter.
cwire_ib_inbuf ib_inbuf vssa 20f
cwire_vbias_inj vbias_inj vssa 20f
cwire_ib_pre1 ib_pre1 vssa 20f
cwire_ib_pre2 ib_pre2 vssa 20f
cwire_ib_pre3 ib_pre3 vssa 20f
cwire_ib_pre4 ib_pre4 vssa 20f
cwire_ib_c2c ib_c2c vssa 20f
cwire_inj_in inj_in vssa 10f
cwire_out_p out_p vssa 15f
cwire_out_n out_n vssa 15f
cwire_pre_p pre_p vssa 5f
cwire_pre_n pre_n vssa 5f
.ends halver
