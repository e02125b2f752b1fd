injection path: pair current with the peaking coil in and shorted

* Two copies of the macro, one with Lp shorted, each with its own loads, share the clock.
* The pair's common-mode current is what the coil model delivers into cs: the current in Lp's
* series resistor and in its capacitance across, less that of its capacitance from cs to the
* shield. The ratio of the two copies' currents is the peaking network's current gain over a short.
.include $ROOT/ip/prescaler.spice
.include $ROOT/ip/halver.spice
.include $ROOT/benches/lane_load.spice
.include $ROOT/benches/logic_load.spice

* MACROS
xpeak clk_p clk_n pd c0 c0 c0 c3 out_p out_n div_clk vdda 0 halver peak=1
xshort clk_p clk_n pd c0 c0 c0 c3 short_p short_n short_div vdda 0 halver peak=0
vdd vdda 0 {vdd}

* ESTIMATED WIRE LOADS
* The schematics of the buffer, the support, the prescaler, the bias and the converter hold no
* wiring, so these stand in for it.
cwire_xpeak_inj_in xpeak.inj_in 0 15f
cwire_xpeak_buf_out_n xpeak.xinbuf.out_n 0 15f
cwire_xpeak_buf_pre_p xpeak.xinbuf.pre_p 0 5f
cwire_xpeak_buf_pre_n xpeak.xinbuf.pre_n 0 5f
cwire_xpeak_buf_g_p xpeak.xinbuf.g_p 0 5f
cwire_xpeak_buf_g_n xpeak.xinbuf.g_n 0 5f
cwire_xpeak_inj_g xpeak.inj_g 0 5f
cwire_xpeak_pre_in_p out_p 0 3f
cwire_xpeak_pre_in_n out_n 0 3f
cwire_xpeak_pre_ck_p xpeak.xpre.ck1_p 0 3f
cwire_xpeak_pre_ck_n xpeak.xpre.ck1_n 0 3f
cwire_xpeak_pre_s1m_p xpeak.xpre.s1m_p 0 2f
cwire_xpeak_pre_s1m_n xpeak.xpre.s1m_n 0 2f
cwire_xpeak_pre_s1_p xpeak.xpre.s1_p 0 2f
cwire_xpeak_pre_s1_n xpeak.xpre.s1_n 0 2f
cwire_xpeak_bias_pref xpeak.xbias.pref 0 5f
cwire_xpeak_bias_nref xpeak.xbias.nref 0 5f
cwire_xpeak_bias_pmirror xpeak.xbias.pmirror 0 20f
cwire_xpeak_c2c_amp xpeak.xc2c.amp 0 2f
cwire_xpeak_c2c_out div_clk 0 3f
cwire_xshort_inj_in xshort.inj_in 0 15f
cwire_xshort_buf_out_n xshort.xinbuf.out_n 0 15f
cwire_xshort_buf_pre_p xshort.xinbuf.pre_p 0 5f
cwire_xshort_buf_pre_n xshort.xinbuf.pre_n 0 5f
cwire_xshort_buf_g_p xshort.xinbuf.g_p 0 5f
cwire_xshort_buf_g_n xshort.xinbuf.g_n 0 5f
cwire_xshort_inj_g xshort.inj_g 0 5f
cwire_xshort_pre_in_p short_p 0 3f
cwire_xshort_pre_in_n short_n 0 3f
cwire_xshort_pre_ck_p xshort.xpre.ck1_p 0 3f
cwire_xshort_pre_ck_n xshort.xpre.ck1_n 0 3f
cwire_xshort_pre_s1m_p xshort.xpre.s1m_p 0 2f
cwire_xshort_pre_s1m_n xshort.xpre.s1m_n 0 2f
cwire_xshort_pre_s1_p xshort.xpre.s1_p 0 2f
cwire_xshort_pre_s1_n xshort.xpre.s1_n 0 2f
cwire_xshort_bias_pref xshort.xbias.pref 0 5f
cwire_xshort_bias_nref xshort.xbias.nref 0 5f
cwire_xshort_bias_pmirror xshort.xbias.pmirror 0 20f
cwire_xshort_c2c_amp xshort.xc2c.amp 0 2f
cwire_xshort_c2c_out short_div 0 3f

* LOADS
vlane vlane 0 {vdd}
xlane_peak out_p out_n vlane 0 lane_load
xlane_short short_p short_n vlane 0 lane_load
xlogic_peak div_clk vlane 0 logic_load
xlogic_short short_div vlane 0 logic_load

* CLOCK, 50 ohm a side, and code 8
vclk_p src_p 0 dc 0.9 ac 0.5
rclk_p src_p clk_p 50
vclk_n src_n 0 dc 0.9 ac 0.5 180
rclk_n src_n clk_n 50
vpd pd 0 0
vc0 c0 0 0
vc3 c3 0 {vdd}

.ac lin 3 4.2e9 4.8e9
.control
* DRAWN BLOCKS
* A drawn block carries its own wiring, so the estimates of each block whose flag the
* configuration sets are zeroed.
foreach dut xpeak xshort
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

run
let omega = 2 * pi * frequency
let ipeak_series = (v(xpeak.xcoils.peak_mid) - v(xpeak.cs)) / @r.xpeak.xcoils.rpeak[resistance]
let ipeak_across = j(omega * @c.xpeak.xcoils.cpeak[capacitance] * (v(xpeak.inj_d) - v(xpeak.cs)))
let ipeak_shield = j(omega * @c.xpeak.xcoils.cpeak_s[capacitance] * v(xpeak.cs))
let ipeak = mag(ipeak_series + ipeak_across - ipeak_shield)
let ishort_series = (v(xshort.xcoils.peak_mid) - v(xshort.cs)) / @r.xshort.xcoils.rpeak[resistance]
let ishort_across = j(omega * @c.xshort.xcoils.cpeak[capacitance] * (v(xshort.inj_d) - v(xshort.cs)))
let ishort_shield = j(omega * @c.xshort.xcoils.cpeak_s[capacitance] * v(xshort.cs))
let ishort = mag(ishort_series + ishort_across - ishort_shield)
let ratio = ipeak / ishort
let ma_per_v = ipeak * 1e3
let gain_ratio_4g2 = ratio[0]
let gain_ratio_4g5 = ratio[1]
let gain_ratio_4g8 = ratio[2]
let pair_ma_per_v_4g5 = ma_per_v[1]
let gain_ratio_min = vecmin(ratio)
print gain_ratio_4g2 gain_ratio_4g5 gain_ratio_4g8 gain_ratio_min pair_ma_per_v_4g5
.endc
.end
