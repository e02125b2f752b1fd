.subckt coils out_p out_n vdda inj_d cs peak=1
* Neither coil is drawn. Each is an inductance with the series resistance that gives its
* quality factor at its own frequency, so the parallel resistance rises as f^2 off that point.
* peak = 0 shorts the peaking coil in the same netlist, for the peaking comparison.

* TANK COIL, 8 nH differential, Q = 10 at 2.25 GHz
Ltank_p out_p tap_p 4n
Rtank_p tap_p vdda 5.655
Ltank_n out_n tap_n 4n
Rtank_n tap_n vdda 5.655

* PEAKING COIL, 10 nH, Q = 10 at 4.5 GHz
Lpeak inj_d peak_mid {peak*10n + (1-peak)*1f}
Rpeak peak_mid cs {peak*28.27 + (1-peak)*1m}
.ends coils
