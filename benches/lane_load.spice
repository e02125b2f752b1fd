.subckt lane_load in_p in_n vlane vssa
* The lane's first CML buffer as the tank sees it: AC coupling into an nfet pair with its
* own bias. It runs from the bench's own supply so that the macro's current excludes it.
XCc_p in_p g_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCc_n in_n g_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRb_p vcm g_p vssa sky130_fd_pr__res_high_po w=0.35 l=25
XRb_n vcm g_n vssa sky130_fd_pr__res_high_po w=0.35 l=25
XRc1 vlane vcm vssa sky130_fd_pr__res_high_po w=0.35 l=20
XRc2 vcm vssa vssa sky130_fd_pr__res_high_po w=0.35 l=40
XM1 d_n g_p tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XM2 d_p g_n tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XRl_p vlane d_p vssa sky130_fd_pr__res_high_po w=2.85 l=6
XRl_n vlane d_n vssa sky130_fd_pr__res_high_po w=2.85 l=6
XMt tail vcm vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cwire_p in_p vssa 20f
cwire_n in_n vssa 20f
.ends lane_load
