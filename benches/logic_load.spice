.subckt logic_load in vlogic vssa
* div_clk enters the logic through about two sky130_fd_sc_hd gate inputs and 20 um of wire
XMp out in vlogic vlogic sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMn out in vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.19 as=0.38 pd=1.88 ps=3.76
cwire_in in vssa 4f
cwire_out out vssa 2f
.ends logic_load
