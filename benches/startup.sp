start-up of the bias reference after a supply ramp and after power-down

* SUPPLY AND POWER-DOWN DRIVE
vsup vdda 0 pwl(0 0 10u {vdd})
vpd pd_drive 0 pwl(0 0 12u 0 12.0001u {vdd} 13u {vdd} 13.0001u 0)
rpd pd_drive pd 100
xbias pd vdda 0 ib_inbuf vbias_inj ib_pre1 ib_pre2 ib_pre3 ib_pre4 ib_c2c bias

* RECEIVING DIODES AND BENCH WIRE LOADS
xrx_inbuf ib_inbuf ib_inbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrx_inj vbias_inj vbias_inj 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=3 ad=0.928 as=0.928 pd=7.56 ps=7.56
xrx_pre1 ib_pre1 ib_pre1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrx_pre2 ib_pre2 ib_pre2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrx_pre3 ib_pre3 ib_pre3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrx_pre4 ib_pre4 ib_pre4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrx_c2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_bench_inbuf ib_inbuf 0 50f
cwire_bench_inj vbias_inj 0 50f
cwire_bench_pre1 ib_pre1 0 50f
cwire_bench_pre2 ib_pre2 0 50f
cwire_bench_pre3 ib_pre3 0 50f
cwire_bench_pre4 ib_pre4 0 50f
cwire_bench_c2c ib_c2c 0 50f

.control
set num_threads=1
save i(vsup) @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xrx_inbuf.msky130_fd_pr__nfet_01v8[id] @m.xrx_inj.msky130_fd_pr__nfet_01v8[id]
+ @m.xrx_pre1.msky130_fd_pr__nfet_01v8[id] @m.xrx_pre2.msky130_fd_pr__nfet_01v8[id]
+ @m.xrx_pre3.msky130_fd_pr__nfet_01v8[id] @m.xrx_pre4.msky130_fd_pr__nfet_01v8[id]
+ @m.xrx_c2c.msky130_fd_pr__nfet_01v8[id]
* A 1 ns step cap gave the 0.5 ns cap's currents and every time to 98% within 0.07 ns over the
* 30 samples, at half the cost. A 2 ns cap moved one time by 0.75 ns.
tran 10p 13.5u 0 1n

* A failed meas keeps the value set before it, so each result starts at -1
* and is printed only if the meas replaced it.
let iref = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let idd = -i(vsup)

* REFERENCE AFTER THE RAMP AND AFTER WAKE-UP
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

* TIME TO 98 PERCENT AFTER PD FALLS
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
    end
  end
end
.endc
.end
