.subckt bias pd vdda vssa ib_inbuf vbias_inj ib_pre1 ib_pre2 ib_pre3 ib_pre4 ib_c2c

* BETA MULTIPLIER
* The reference spread comes from the offsets of XM1 against XM2 and of XM3 against XM4, taken
* over only 63 mV across XR1 at ss_cold. Wide units at 72 uA hold it near 4%. L stays short
* because at a fixed overdrive the loop's settling time grows as L squared.
XM1 nref nref vssa vssa sky130_fd_pr__nfet_01v8 w=11.2 l=0.7 nf=4 ad=1.568 as=2.408 pd=12.32 ps=18.52 $ nfet unit, W/L 16 in 4 fingers
XM2A pref nref rtop vssa sky130_fd_pr__nfet_01v8 w=11.2 l=0.7 nf=4 ad=1.568 as=2.408 pd=12.32 ps=18.52 $ K = 4 as four units of XM1
XM2B pref nref rtop vssa sky130_fd_pr__nfet_01v8 w=11.2 l=0.7 nf=4 ad=1.568 as=2.408 pd=12.32 ps=18.52
XM2C pref nref rtop vssa sky130_fd_pr__nfet_01v8 w=11.2 l=0.7 nf=4 ad=1.568 as=2.408 pd=12.32 ps=18.52
XM2D pref nref rtop vssa sky130_fd_pr__nfet_01v8 w=11.2 l=0.7 nf=4 ad=1.568 as=2.408 pd=12.32 ps=18.52
XR1 rtop vssa vssa sky130_fd_pr__res_high_po w=2.85 l=8.865 $ about 1.2 kohm, sets 72 uA at tt; wide so that its own mismatch stays small
XM3 pref pref vdda vdda sky130_fd_pr__pfet_01v8 w=9.6 l=1 nf=4 ad=1.344 as=1.344 pd=10.72 ps=10.72 $ 16 times the area of a line unit
XM4 nref pref vdda vdda sky130_fd_pr__pfet_01v8 w=9.6 l=1 nf=4 ad=1.344 as=1.344 pd=10.72 ps=10.72

* DISTRIBUTION
* The lines hang on their own diode so that their gate load stays out of the multiplier loop.
XMNA pmirror nref vssa vssa sky130_fd_pr__nfet_01v8 w=11.2 l=0.7 nf=4 ad=1.568 as=1.988 pd=12.32 ps=15.42 $ two nfet units, twice the reference
XMNB pmirror nref vssa vssa sky130_fd_pr__nfet_01v8 w=11.2 l=0.7 nf=4 ad=1.568 as=1.988 pd=12.32 ps=15.42
XMQA pmirror pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ eight units at 18 uA each; a line unit gives 16.7 uA because it sees less Vds
XMQB pmirror pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMQC pmirror pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMQD pmirror pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMQE pmirror pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMQF pmirror pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMQG pmirror pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMQH pmirror pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* OUTPUT LINES
* Every line is built from the same 16.7 uA pfet unit as XMQA, each unit its own device.
* L = 0.5 um trades output resistance against the gate load on pmirror, which sets the wake-up time.
* There is no cascode because at ss_cold the unit needs 1.4 V of Vsg and has only 0.77 V across it.
XMO1A ib_inbuf pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 100 uA, six units
XMO1B ib_inbuf pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO1C ib_inbuf pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO1D ib_inbuf pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO1E ib_inbuf pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO1F ib_inbuf pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2A vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 300 uA, eighteen units, for the three-finger replica
XMO2B vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2C vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2D vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2E vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2F vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2G vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2H vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2I vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2J vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2K vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2L vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2M vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2N vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2O vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2P vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2Q vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO2R vbias_inj pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO3A ib_pre1 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 100 uA, six units
XMO3B ib_pre1 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO3C ib_pre1 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO3D ib_pre1 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO3E ib_pre1 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO3F ib_pre1 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO4A ib_pre2 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 100 uA, six units
XMO4B ib_pre2 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO4C ib_pre2 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO4D ib_pre2 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO4E ib_pre2 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO4F ib_pre2 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO5A ib_pre3 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 100 uA, six units
XMO5B ib_pre3 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO5C ib_pre3 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO5D ib_pre3 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO5E ib_pre3 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO5F ib_pre3 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO6A ib_pre4 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 100 uA, six units
XMO6B ib_pre4 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO6C ib_pre4 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO6D ib_pre4 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO6E ib_pre4 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO6F ib_pre4 pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO7A ib_c2c pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 50 uA, three units
XMO7B ib_c2c pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMO7C ib_c2c pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* START-UP
* In power-down kick rests high with no current path, because XMS2 is off and the enables are open.
* At release the three kicks fire at once and XMS2 ends them as soon as nref comes up.
XMS1 kick vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA once running
XMS2 kick nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, so the kick ends early and low-current samples overshoot less
XMS3 pref kick kick_p vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls pref down
XMS4 kick_p pdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS5 pmirror kick kick_q vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slews pmirror toward the pfet threshold
XMS6 kick_q pdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS7 kick_n pdb vdda vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 kick_n kick nref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, lifts nref to about one Vt below kick

* POWER-DOWN
XMI1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 pref pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 nref pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 pmirror pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1 ib_inbuf pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 vbias_inj pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 ib_pre1 pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 ib_pre2 pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5 ib_pre3 pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6 ib_pre4 pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD7 ib_c2c pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
