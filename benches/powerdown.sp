power-down current of the whole macro with the clock running

.include $ROOT/ip/prescaler.spice
.include $ROOT/ip/halver.spice
.include $ROOT/benches/lane_load.spice
.include $ROOT/benches/logic_load.spice

* MACRO, code 15 so every bank bit's driver is in its leakier state
xdut clk_p clk_n pd c15 c15 c15 c15 out_p out_n div_clk vdda 0 halver
vdd vdda 0 {vdd}

* ESTIMATED WIRE LOADS
* The schematics of the buffer, the support, the prescaler, the bias and the converter hold no
* wiring, so these stand in for it.
cwire_xdut_inj_in xdut.inj_in 0 15f
cwire_xdut_buf_out_n xdut.xinbuf.out_n 0 15f
cwire_xdut_buf_pre_p xdut.xinbuf.pre_p 0 5f
cwire_xdut_buf_pre_n xdut.xinbuf.pre_n 0 5f
cwire_xdut_buf_g_p xdut.xinbuf.g_p 0 5f
cwire_xdut_buf_g_n xdut.xinbuf.g_n 0 5f
cwire_xdut_inj_g xdut.inj_g 0 5f
cwire_xdut_pre_in_p out_p 0 3f
cwire_xdut_pre_in_n out_n 0 3f
cwire_xdut_pre_ck_p xdut.xpre.ck1_p 0 3f
cwire_xdut_pre_ck_n xdut.xpre.ck1_n 0 3f
cwire_xdut_pre_s1m_p xdut.xpre.s1m_p 0 2f
cwire_xdut_pre_s1m_n xdut.xpre.s1m_n 0 2f
cwire_xdut_pre_s1_p xdut.xpre.s1_p 0 2f
cwire_xdut_pre_s1_n xdut.xpre.s1_n 0 2f
cwire_xdut_bias_pref xdut.xbias.pref 0 5f
cwire_xdut_bias_nref xdut.xbias.nref 0 5f
cwire_xdut_bias_pmirror xdut.xbias.pmirror 0 20f
cwire_xdut_c2c_amp xdut.xc2c.amp 0 2f
cwire_xdut_c2c_out div_clk 0 3f

* LOADS
vlane vlane 0 {vdd}
xlane out_p out_n vlane 0 lane_load
xlogic div_clk vlane 0 logic_load

* CLOCK, 50 ohm a side, 600 mVppd at 4.5 GHz
vclk_p src_p 0 dc 0.9 sin(0.9 0.15 4.5e9 0 0 0)
rclk_p src_p clk_p 50
vclk_n src_n 0 dc 0.9 sin(0.9 0.15 4.5e9 0 0 180)
rclk_n src_n clk_n 50

* PINS
vpd pd_src 0 {vdd}
rpd pd_src pd 100
vcode c15_src 0 {vdd}
rcode c15_src c15 1k

* NOISE CURRENTS
* Seeded, 10 ps a sample, sized from the lock bench's .noise densities at tt (tank 11 pA/rtHz,
* stage-1 latches 12, later latches 15 to 20), as sigma = density / sqrt(2 x 10 ps).
inoise_tank out_p out_n dc 0 trrandom(2 10p 0 2.6u 0)
inoise_s1m xdut.xpre.s1m_p xdut.xpre.s1m_n dc 0 trrandom(2 10p 0 2.7u 0)
inoise_s1 xdut.xpre.s1_p xdut.xpre.s1_n dc 0 trrandom(2 10p 0 2.7u 0)
inoise_s2m xdut.xpre.s2m_p xdut.xpre.s2m_n dc 0 trrandom(2 10p 0 4.5u 0)
inoise_s2 xdut.xpre.s2_p xdut.xpre.s2_n dc 0 trrandom(2 10p 0 4.5u 0)
inoise_s3m xdut.xpre.s3m_p xdut.xpre.s3m_n dc 0 trrandom(2 10p 0 4.0u 0)
inoise_s3 xdut.xpre.s3_p xdut.xpre.s3_n dc 0 trrandom(2 10p 0 4.0u 0)
inoise_s4m xdut.xpre.s4m_p xdut.xpre.s4m_n dc 0 trrandom(2 10p 0 4.0u 0)
inoise_s4 xdut.pre_p xdut.pre_n dc 0 trrandom(2 10p 0 4.0u 0)

.tran 10p 50n 0 10p
.control
* DRAWN BLOCKS
* A drawn block carries its own wiring, so the estimates of each block whose flag the
* configuration sets are zeroed.
foreach dut xdut
  if $?inbuf_drawn
    foreach wire inj_in buf_out_n buf_pre_p buf_pre_n buf_g_p buf_g_n
      alter cwire_{$dut}_{$wire} = 0
    end
  end
  if $?support_drawn
    alter cwire_{$dut}_inj_g = 0
  end
  if $?prescaler_drawn
    foreach wire pre_in_p pre_in_n pre_ck_p pre_ck_n pre_s1m_p pre_s1m_n pre_s1_p pre_s1_n
      alter cwire_{$dut}_{$wire} = 0
    end
  end
  if $?bias_drawn
    foreach wire bias_pref bias_nref bias_pmirror
      alter cwire_{$dut}_{$wire} = 0
    end
  end
  if $?converter_drawn
    foreach wire c2c_amp c2c_out
      alter cwire_{$dut}_{$wire} = 0
    end
  end
end

save i(vdd) v(div_clk)
run
let idd = -i(vdd)
meas tran idd_avg avg idd from=25n to=50n
meas tran div_max max v(div_clk) from=25n to=50n
if idd_avg > 0
  let idd_ua = idd_avg * 1e6
  print idd_ua
end
let div_clk_max_mv = div_max * 1e3
print div_clk_max_mv
.endc
.end
