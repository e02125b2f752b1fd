start-up of the bias reference after a supply ramp and after power-down

* SUPPLY AND POWER-DOWN DRIVE
vsup vdda 0 pwl(0 0 10u {vdd})
vpd pd_drive 0 pwl(0 0 12u 0 12.0001u {vdd} 13u {vdd} 13.0001u 0)
rpd pd_drive pd 100
xbias pd vdda 0 ib_inbuf vbias_inj ib_pre1 ib_pre2 ib_pre3 ib_pre4 ib_c2c bias

* RECEIVING MIRRORS
* Each line drives the diode and the tail gates of its own block. The tails' drains sit at a
* fixed 0.5 V, about their running level, so that they load the line and take none of its current.
vtail tail 0 0.5
xrx_inbuf ib_inbuf ib_inbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.56 as=0.56 pd=4.56 ps=4.56
xtail_inbuf_pre tail ib_inbuf 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=24 ad=6.72 as=7.32 pd=54.72 ps=59.32
xtail_inbuf tail ib_inbuf 0 0 sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=18 ad=5.04 as=5.64 pd=41.04 ps=45.64
xrx_pre1 ib_pre1 ib_pre1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xtail_pre1m tail ib_pre1 0 0 sky130_fd_pr__nfet_01v8 w=34 l=0.5 nf=17 ad=5.06 as=5.06 pd=41.06 ps=41.06
xtail_pre1s tail ib_pre1 0 0 sky130_fd_pr__nfet_01v8 w=34 l=0.5 nf=17 ad=5.06 as=5.06 pd=41.06 ps=41.06
xrx_pre2 ib_pre2 ib_pre2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xtail_pre2m tail ib_pre2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.24 as=2.84 pd=18.24 ps=22.84
xtail_pre2s tail ib_pre2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.24 as=2.84 pd=18.24 ps=22.84
xrx_pre3 ib_pre3 ib_pre3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xtail_pre3m tail ib_pre3 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=1.68 as=2.28 pd=13.68 ps=18.28
xtail_pre3s tail ib_pre3 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=1.68 as=2.28 pd=13.68 ps=18.28
xrx_pre4 ib_pre4 ib_pre4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xtail_pre4m tail ib_pre4 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=1.68 as=2.28 pd=13.68 ps=18.28
xtail_pre4s tail ib_pre4 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=1.68 as=2.28 pd=13.68 ps=18.28
xrx_c2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_c2c tail ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.12 as=2.32 pd=9.12 ps=18.32
xoff_c2c ib_c2c pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbias_inj feeds the replica, M_inj's gate through its 4k and the buffer's dummy gate through
* another. The coupling MIMs' far plates are buffer outputs, held here at vdda.
xrx_inj vbias_inj vbias_inj 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=3 ad=0.912 as=0.912 pd=7.54 ps=7.54
xrinj vbias_inj inj_g 0 sky130_fd_pr__res_high_po w=0.35 l=3.3
xminj inj_d inj_g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.36 as=4.56 pd=25.68 ps=34.28
vinj_d inj_d 0 1.0
xcinj vdda inj_g sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrdum vbias_inj g_dum 0 sky130_fd_pr__res_high_po w=0.35 l=3.3
xmdum 0 g_dum 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=6.2 as=6.2 pd=47.1 ps=47.1
xcdum vdda g_dum sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* LINE WIRES
* 200 um of 0.3 um met3 is 17 fF over the substrate in Magic's area and fringe figures; 20 fF
* allows for its neighbours.
cwire_inbuf ib_inbuf 0 20f
cwire_inj vbias_inj 0 20f
cwire_pre1 ib_pre1 0 20f
cwire_pre2 ib_pre2 0 20f
cwire_pre3 ib_pre3 0 20f
cwire_pre4 ib_pre4 0 20f
cwire_c2c ib_c2c 0 20f

* SCHEMATIC WIRING, ESTIMATED
* The drawn bias carries its own, and bias_drawn (set by its configuration or by
* benches/startup.py) zeroes these.
cwire_bias_pref xbias.pref 0 5f
cwire_bias_nref xbias.nref 0 5f
cwire_bias_pmirror xbias.pmirror 0 20f

.control
set num_threads=1
* The drawn bias is renumbered, so its reference device is probed only where bias_reference lists
* the vectors whose sum is its current (benches/startup.py finds them by their terminals). On the
* schematic it is XM1.
if $?bias_drawn
  alter cwire_bias_pref = 0
  alter cwire_bias_nref = 0
  alter cwire_bias_pmirror = 0
else
  set bias_reference = ( @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id] )
end
if $?bias_reference
  save i(vsup) $bias_reference
else
  save i(vsup)
end
save @m.xrx_inbuf.msky130_fd_pr__nfet_01v8[id] @m.xrx_inj.msky130_fd_pr__nfet_01v8[id]
+ @m.xrx_pre1.msky130_fd_pr__nfet_01v8[id] @m.xrx_pre2.msky130_fd_pr__nfet_01v8[id]
+ @m.xrx_pre3.msky130_fd_pr__nfet_01v8[id] @m.xrx_pre4.msky130_fd_pr__nfet_01v8[id]
+ @m.xrx_c2c.msky130_fd_pr__nfet_01v8[id]
* A 1 ns step cap gave the 0.5 ns cap's currents and every time to 98% within 0.07 ns over the
* 30 samples, at half the cost. A 2 ns cap moved one time by 0.75 ns.
tran 10p 13.5u 0 1n

* A failed meas keeps the value set before it, so each result starts at -1
* and is printed only if the meas replaced it.
let idd = -i(vsup)

* REFERENCE AFTER THE RAMP AND AFTER WAKE-UP, AND ITS TIME TO 98 PERCENT AFTER PD FALLS
if $?bias_reference
  let iref = 0 * idd
  foreach vector $bias_reference
    let iref = iref + $vector
  end
  let ramp_a = -1
  meas tran ramp_a find iref at=11u
  if ramp_a > -1
    let iref_ramp_ua = ramp_a * 1e6
    echo "iref_ramp_ua = $&iref_ramp_ua"
  end
  let wake_a = -1
  meas tran wake_a find iref at=13.02u
  if wake_a > -1
    let iref_wake_ua = wake_a * 1e6
    echo "iref_wake_ua = $&iref_wake_ua"
  end
  let final_iref_a = -1
  meas tran final_iref_a find iref at=13.5u
  if final_iref_a > 0
    let error_iref = abs(iref / final_iref_a - 1)
    let settle_iref_s = -1
    meas tran settle_iref_s when error_iref=0.02 cross=last from=13u
    if settle_iref_s > 0
      let t98_iref_ns = (settle_iref_s - 13u) * 1e9
      echo "t98_iref_ns = $&t98_iref_ns"
    end
  end
end

* SUPPLY CURRENT RUNNING AND IN POWER-DOWN
let run_a = -1
meas tran run_a avg idd from=10.5u to=11u
if run_a > -1
  let idd_run_ua = run_a * 1e6
  echo "idd_run_ua = $&idd_run_ua"
end
let pd_a = -1
meas tran pd_a avg idd from=12.5u to=12.99u
if pd_a > -1
  let idd_pd_ua = pd_a * 1e6
  echo "idd_pd_ua = $&idd_pd_ua"
end

* LINES' TIMES TO 98 PERCENT AFTER PD FALLS
* Each line's time is printed as it is found, and the row's figure, the latest, only once every
* line has one.
let t98_max = 0
let lines_found = 0
foreach line inbuf inj pre1 pre2 pre3 pre4 c2c
  let iline_$line = @m.xrx_{$line}.msky130_fd_pr__nfet_01v8[id]
  let final_$line = -1
  meas tran final_$line find iline_$line at=13.5u
  if final_$line > 0
    let value = final_$line * 1e6
    echo "i_{$line}_ua = $&value"
    let error_$line = abs(iline_$line / final_$line - 1)
    let settle_$line = -1
    meas tran settle_$line when error_$line=0.02 cross=last from=13u
    if settle_$line > 0
      let value = (settle_$line - 13u) * 1e9
      echo "t98_{$line}_ns = $&value"
      let lines_found = lines_found + 1
      if value > t98_max
        let t98_max = value
      end
    end
  end
end
if lines_found = 7
  echo "t98_ns_max = $&t98_max"
else
  echo "t98_ns_max = 1e6"
end
.endc
.end
