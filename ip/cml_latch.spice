.subckt cml_latch clk_p clk_n d_p d_n q_p q_n tail vdda vssa
+ clock_width=12 clock_fingers=4 sense_width=4 sense_fingers=2 cross_width=24 cross_fingers=8
+ tail_fingers=17 load_width=2.85 load_length=4.2
* Pair widths are totals in um over their fingers. The tail has tail_fingers fingers of 2 um.

* TAIL
* Same finger and length as the line's diode, so the tail mirrors it about tail_fingers times per 50 uA finger.
xmt cs tail vssa vssa sky130_fd_pr__nfet_01v8 w={2*tail_fingers} l=0.5 nf={tail_fingers}
+ ad={floor((tail_fingers+1)/2)*2*0.29} as={floor((tail_fingers+2)/2)*2*0.29}
+ pd={2*floor((tail_fingers+1)/2)*2.29} ps={2*floor((tail_fingers+2)/2)*2.29}

* CLOCK PAIR
xmc1 track clk_p cs vssa sky130_fd_pr__nfet_01v8 w={clock_width} l=0.15 nf={clock_fingers}
+ ad={floor((clock_fingers+1)/2)*clock_width/clock_fingers*0.29} as={floor((clock_fingers+2)/2)*clock_width/clock_fingers*0.29}
+ pd={2*floor((clock_fingers+1)/2)*(clock_width/clock_fingers+0.29)} ps={2*floor((clock_fingers+2)/2)*(clock_width/clock_fingers+0.29)}
xmc2 hold clk_n cs vssa sky130_fd_pr__nfet_01v8 w={clock_width} l=0.15 nf={clock_fingers}
+ ad={floor((clock_fingers+1)/2)*clock_width/clock_fingers*0.29} as={floor((clock_fingers+2)/2)*clock_width/clock_fingers*0.29}
+ pd={2*floor((clock_fingers+1)/2)*(clock_width/clock_fingers+0.29)} ps={2*floor((clock_fingers+2)/2)*(clock_width/clock_fingers+0.29)}

* SENSE PAIR
xmd1 q_n d_p track vssa sky130_fd_pr__nfet_01v8 w={sense_width} l=0.15 nf={sense_fingers}
+ ad={floor((sense_fingers+1)/2)*sense_width/sense_fingers*0.29} as={floor((sense_fingers+2)/2)*sense_width/sense_fingers*0.29}
+ pd={2*floor((sense_fingers+1)/2)*(sense_width/sense_fingers+0.29)} ps={2*floor((sense_fingers+2)/2)*(sense_width/sense_fingers+0.29)}
xmd2 q_p d_n track vssa sky130_fd_pr__nfet_01v8 w={sense_width} l=0.15 nf={sense_fingers}
+ ad={floor((sense_fingers+1)/2)*sense_width/sense_fingers*0.29} as={floor((sense_fingers+2)/2)*sense_width/sense_fingers*0.29}
+ pd={2*floor((sense_fingers+1)/2)*(sense_width/sense_fingers+0.29)} ps={2*floor((sense_fingers+2)/2)*(sense_width/sense_fingers+0.29)}

* CROSS-COUPLED PAIR
xmx1 q_n q_p hold vssa sky130_fd_pr__nfet_01v8 w={cross_width} l=0.15 nf={cross_fingers}
+ ad={floor((cross_fingers+1)/2)*cross_width/cross_fingers*0.29} as={floor((cross_fingers+2)/2)*cross_width/cross_fingers*0.29}
+ pd={2*floor((cross_fingers+1)/2)*(cross_width/cross_fingers+0.29)} ps={2*floor((cross_fingers+2)/2)*(cross_width/cross_fingers+0.29)}
xmx2 q_p q_n hold vssa sky130_fd_pr__nfet_01v8 w={cross_width} l=0.15 nf={cross_fingers}
+ ad={floor((cross_fingers+1)/2)*cross_width/cross_fingers*0.29} as={floor((cross_fingers+2)/2)*cross_width/cross_fingers*0.29}
+ pd={2*floor((cross_fingers+1)/2)*(cross_width/cross_fingers+0.29)} ps={2*floor((cross_fingers+2)/2)*(cross_width/cross_fingers+0.29)}

* LOADS
xrp vdda q_p vssa sky130_fd_pr__res_high_po w={load_width} l={load_length}
xrn vdda q_n vssa sky130_fd_pr__res_high_po w={load_width} l={load_length}
.ends cml_latch
