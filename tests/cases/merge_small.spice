* merge_small, extracted by Magic
.subckt merge_small a b g h s top bot vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=1.16 ps=8.58 w=4 l=0.15
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.5 as=0.4 ps=4 w=4 l=0.15
X2 a g s vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X3 a g s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.3
X4 b g s vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X5 a h s vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X6 top bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 net_12_40_n3 b vss sky130_fd_pr__res_high_po_0p35 l=50
X8 net_12_40_n3 h vss sky130_fd_pr__res_high_po_0p35 l=50
X9 vss h b vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2 ps=7 w=2 l=0.15
X10 b h vss vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=9 w=2 l=0.15
X11 s s s vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=3 ps=20 w=4 l=0.15
X12 s s s vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0 ps=0 w=4 l=0.15
Cw0 bot top 10e-15
Cw1 a vss 6e-15
Cw2 a s 1.25e-15
Cw3 s vss 0.75f
.ends merge_small
