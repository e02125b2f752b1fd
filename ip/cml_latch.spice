.subckt cml_latch clk_p clk_n d_p d_n q_p q_n tail vdda vssa
+ wc=12 nc=4 wd=4 nd=2 wx=24 nx=8 nt=17 rw=2.85 rl=4.2
* Pair widths wc, wd and wx are totals in um over nc, nd and nx fingers. The tail has nt fingers of 2 um.

* TAIL
* Same finger and length as the line's diode, so the tail mirrors it about nt times per 50 uA finger.
xmt cs tail vssa vssa sky130_fd_pr__nfet_01v8 w={2*nt} l=0.5 nf={nt}
+ ad={floor((nt+1)/2)*2*0.29} as={floor((nt+2)/2)*2*0.29}
+ pd={2*floor((nt+1)/2)*2.29} ps={2*floor((nt+2)/2)*2.29}

* CLOCK PAIR
xmc1 track clk_p cs vssa sky130_fd_pr__nfet_01v8 w={wc} l=0.15 nf={nc}
+ ad={floor((nc+1)/2)*wc/nc*0.29} as={floor((nc+2)/2)*wc/nc*0.29}
+ pd={2*floor((nc+1)/2)*(wc/nc+0.29)} ps={2*floor((nc+2)/2)*(wc/nc+0.29)}
xmc2 hold clk_n cs vssa sky130_fd_pr__nfet_01v8 w={wc} l=0.15 nf={nc}
+ ad={floor((nc+1)/2)*wc/nc*0.29} as={floor((nc+2)/2)*wc/nc*0.29}
+ pd={2*floor((nc+1)/2)*(wc/nc+0.29)} ps={2*floor((nc+2)/2)*(wc/nc+0.29)}

* SENSE PAIR
xmd1 q_n d_p track vssa sky130_fd_pr__nfet_01v8 w={wd} l=0.15 nf={nd}
+ ad={floor((nd+1)/2)*wd/nd*0.29} as={floor((nd+2)/2)*wd/nd*0.29}
+ pd={2*floor((nd+1)/2)*(wd/nd+0.29)} ps={2*floor((nd+2)/2)*(wd/nd+0.29)}
xmd2 q_p d_n track vssa sky130_fd_pr__nfet_01v8 w={wd} l=0.15 nf={nd}
+ ad={floor((nd+1)/2)*wd/nd*0.29} as={floor((nd+2)/2)*wd/nd*0.29}
+ pd={2*floor((nd+1)/2)*(wd/nd+0.29)} ps={2*floor((nd+2)/2)*(wd/nd+0.29)}

* CROSS-COUPLED PAIR
xmx1 q_n q_p hold vssa sky130_fd_pr__nfet_01v8 w={wx} l=0.15 nf={nx}
+ ad={floor((nx+1)/2)*wx/nx*0.29} as={floor((nx+2)/2)*wx/nx*0.29}
+ pd={2*floor((nx+1)/2)*(wx/nx+0.29)} ps={2*floor((nx+2)/2)*(wx/nx+0.29)}
xmx2 q_p q_n hold vssa sky130_fd_pr__nfet_01v8 w={wx} l=0.15 nf={nx}
+ ad={floor((nx+1)/2)*wx/nx*0.29} as={floor((nx+2)/2)*wx/nx*0.29}
+ pd={2*floor((nx+1)/2)*(wx/nx+0.29)} ps={2*floor((nx+2)/2)*(wx/nx+0.29)}

* LOADS
xrp vdda q_p vssa sky130_fd_pr__res_high_po w={rw} l={rl}
xrn vdda q_n vssa sky130_fd_pr__res_high_po w={rw} l={rl}
.ends cml_latch
