.subckt cml_latch clk_p clk_n d_p d_n q_p q_n tail vdda vssa
+ clock_width=12 clock_fingers=4 sense_width=4 sense_fingers=2 cross_width=24 cross_fingers=8
+ tail_fingers=17 load_width=2.85 load_length=4.2
* Pair widths are totals in um over their fingers. The tail has tail_fingers fingers of 2 um.

* TAIL
* Same finger and length as the line's diode, so the tail mirrors it about tail_fingers times per 50 uA finger.
* Sources take the even regions of the strip, both ends when the count is even.
xmt cs tail vssa vssa sky130_fd_pr__nfet_01v8 w={2*tail_fingers} l=0.5 nf={tail_fingers}
+ ad={2*(0.28*floor(tail_fingers/2)+0.29*(tail_fingers-2*floor(tail_fingers/2)))} as={2*(0.28*(floor(tail_fingers/2)-1+(tail_fingers-2*floor(tail_fingers/2)))+0.29*(2-(tail_fingers-2*floor(tail_fingers/2))))}
+ pd={4.56*floor(tail_fingers/2)+4.58*(tail_fingers-2*floor(tail_fingers/2))} ps={4.56*(floor(tail_fingers/2)-1+(tail_fingers-2*floor(tail_fingers/2)))+4.58*(2-(tail_fingers-2*floor(tail_fingers/2)))}

* Junction areas below are the drawn ones: each pair is one strip whose halves share the middle
* source, with 0.28 um between gates and 0.29 um at the strip ends.

* CLOCK PAIR
xmc1 track clk_p cs vssa sky130_fd_pr__nfet_01v8 w={clock_width} l=0.15 nf={clock_fingers}
+ ad={clock_width/clock_fingers*(0.28*floor(clock_fingers/2)+0.29*(clock_fingers-2*floor(clock_fingers/2)))} as={clock_width/clock_fingers*(0.28*(floor(clock_fingers/2)-1+(clock_fingers-2*floor(clock_fingers/2)))+0.29*(1-(clock_fingers-2*floor(clock_fingers/2)))+0.14)}
+ pd={2*(clock_width/clock_fingers+0.28)*floor(clock_fingers/2)+2*(clock_width/clock_fingers+0.29)*(clock_fingers-2*floor(clock_fingers/2))} ps={2*(clock_width/clock_fingers+0.28)*(floor(clock_fingers/2)-1+(clock_fingers-2*floor(clock_fingers/2)))+2*(clock_width/clock_fingers+0.29)*(1-(clock_fingers-2*floor(clock_fingers/2)))+(clock_width/clock_fingers+0.28)}
xmc2 hold clk_n cs vssa sky130_fd_pr__nfet_01v8 w={clock_width} l=0.15 nf={clock_fingers}
+ ad={clock_width/clock_fingers*(0.28*floor(clock_fingers/2)+0.29*(clock_fingers-2*floor(clock_fingers/2)))} as={clock_width/clock_fingers*(0.28*(floor(clock_fingers/2)-1+(clock_fingers-2*floor(clock_fingers/2)))+0.29*(1-(clock_fingers-2*floor(clock_fingers/2)))+0.14)}
+ pd={2*(clock_width/clock_fingers+0.28)*floor(clock_fingers/2)+2*(clock_width/clock_fingers+0.29)*(clock_fingers-2*floor(clock_fingers/2))} ps={2*(clock_width/clock_fingers+0.28)*(floor(clock_fingers/2)-1+(clock_fingers-2*floor(clock_fingers/2)))+2*(clock_width/clock_fingers+0.29)*(1-(clock_fingers-2*floor(clock_fingers/2)))+(clock_width/clock_fingers+0.28)}

* SENSE PAIR
xmd1 q_n d_p track vssa sky130_fd_pr__nfet_01v8 w={sense_width} l=0.15 nf={sense_fingers}
+ ad={sense_width/sense_fingers*(0.28*floor(sense_fingers/2)+0.29*(sense_fingers-2*floor(sense_fingers/2)))} as={sense_width/sense_fingers*(0.28*(floor(sense_fingers/2)-1+(sense_fingers-2*floor(sense_fingers/2)))+0.29*(1-(sense_fingers-2*floor(sense_fingers/2)))+0.14)}
+ pd={2*(sense_width/sense_fingers+0.28)*floor(sense_fingers/2)+2*(sense_width/sense_fingers+0.29)*(sense_fingers-2*floor(sense_fingers/2))} ps={2*(sense_width/sense_fingers+0.28)*(floor(sense_fingers/2)-1+(sense_fingers-2*floor(sense_fingers/2)))+2*(sense_width/sense_fingers+0.29)*(1-(sense_fingers-2*floor(sense_fingers/2)))+(sense_width/sense_fingers+0.28)}
xmd2 q_p d_n track vssa sky130_fd_pr__nfet_01v8 w={sense_width} l=0.15 nf={sense_fingers}
+ ad={sense_width/sense_fingers*(0.28*floor(sense_fingers/2)+0.29*(sense_fingers-2*floor(sense_fingers/2)))} as={sense_width/sense_fingers*(0.28*(floor(sense_fingers/2)-1+(sense_fingers-2*floor(sense_fingers/2)))+0.29*(1-(sense_fingers-2*floor(sense_fingers/2)))+0.14)}
+ pd={2*(sense_width/sense_fingers+0.28)*floor(sense_fingers/2)+2*(sense_width/sense_fingers+0.29)*(sense_fingers-2*floor(sense_fingers/2))} ps={2*(sense_width/sense_fingers+0.28)*(floor(sense_fingers/2)-1+(sense_fingers-2*floor(sense_fingers/2)))+2*(sense_width/sense_fingers+0.29)*(1-(sense_fingers-2*floor(sense_fingers/2)))+(sense_width/sense_fingers+0.28)}

* CROSS-COUPLED PAIR
xmx1 q_n q_p hold vssa sky130_fd_pr__nfet_01v8 w={cross_width} l=0.15 nf={cross_fingers}
+ ad={cross_width/cross_fingers*(0.28*floor(cross_fingers/2)+0.29*(cross_fingers-2*floor(cross_fingers/2)))} as={cross_width/cross_fingers*(0.28*(floor(cross_fingers/2)-1+(cross_fingers-2*floor(cross_fingers/2)))+0.29*(1-(cross_fingers-2*floor(cross_fingers/2)))+0.14)}
+ pd={2*(cross_width/cross_fingers+0.28)*floor(cross_fingers/2)+2*(cross_width/cross_fingers+0.29)*(cross_fingers-2*floor(cross_fingers/2))} ps={2*(cross_width/cross_fingers+0.28)*(floor(cross_fingers/2)-1+(cross_fingers-2*floor(cross_fingers/2)))+2*(cross_width/cross_fingers+0.29)*(1-(cross_fingers-2*floor(cross_fingers/2)))+(cross_width/cross_fingers+0.28)}
xmx2 q_p q_n hold vssa sky130_fd_pr__nfet_01v8 w={cross_width} l=0.15 nf={cross_fingers}
+ ad={cross_width/cross_fingers*(0.28*floor(cross_fingers/2)+0.29*(cross_fingers-2*floor(cross_fingers/2)))} as={cross_width/cross_fingers*(0.28*(floor(cross_fingers/2)-1+(cross_fingers-2*floor(cross_fingers/2)))+0.29*(1-(cross_fingers-2*floor(cross_fingers/2)))+0.14)}
+ pd={2*(cross_width/cross_fingers+0.28)*floor(cross_fingers/2)+2*(cross_width/cross_fingers+0.29)*(cross_fingers-2*floor(cross_fingers/2))} ps={2*(cross_width/cross_fingers+0.28)*(floor(cross_fingers/2)-1+(cross_fingers-2*floor(cross_fingers/2)))+2*(cross_width/cross_fingers+0.29)*(1-(cross_fingers-2*floor(cross_fingers/2)))+(cross_width/cross_fingers+0.28)}

* LOADS
xrp vdda q_p vssa sky130_fd_pr__res_high_po w={load_width} l={load_length}
xrn vdda q_n vssa sky130_fd_pr__res_high_po w={load_width} l={load_length}
.ends cml_latch
