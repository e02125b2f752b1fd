.subckt coils out_p out_n vdda inj_d cs vssa peak=1
* Neither coil is drawn. Each is the pi model of a square met5 spiral over a patterned poly
* shield tied to vssa: series L and R, the underpass capacitance across them, and half the
* winding's capacitance to the shield at each end, with no substrate path. R sets the whole
* model's Q (Im(Z)/Re(Z), far end or centre tap at AC ground) to 10 at the coil's own frequency.
* peak = 0 shorts the peaking coil in the same netlist, as a strap across it would: the
* capacitance across it is shorted and its ends' capacitance stays.

* TANK COIL
* 8 nH differential, 6 turns of 8 um at 1.6 um, 208 um outside; self-resonant at 5.9 GHz
Ltank_p out_p tap_p 4n
Rtank_p tap_p vdda 4.826 $ Q = 10 at 2.25 GHz, differential
Ltank_n out_n tap_n 4n
Rtank_n tap_n vdda 4.826
Ctank out_p out_n 26.2f $ underpass
Ctank_p out_p vssa 129.6f $ to the shield
Ctank_n out_n vssa 129.6f

* PEAKING COIL
* 8 nH, 8 turns of 4 um at 1.6 um, 139 um outside; self-resonant at 6.8 GHz with cs grounded
Lpeak inj_d peak_mid {peak*8n + (1-peak)*1f}
Rpeak peak_mid cs {peak*12.75 + (1-peak)*1m} $ Q = 10 at 4.5 GHz, cs grounded
Cpeak inj_d cs 8.75f $ underpass
Cpeak_d inj_d vssa 59.3f $ to the shield
Cpeak_s cs vssa 59.3f
.ends coils
