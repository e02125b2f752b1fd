injection path: pair current with the peaking coil in and shorted

* Two copies of the macro, one with Lp shorted, each with its own loads, share the clock.
* The pair's common-mode current is the current in Lp's series resistor, so the ratio of
* the two copies' currents is the peaking network's current gain over a short.
.include $ROOT/ip/prescaler.spice
.include $ROOT/ip/halver.spice
.include $ROOT/benches/lane_load.spice
.include $ROOT/benches/logic_load.spice

* MACROS
xpeak clk_p clk_n pd c0 c0 c0 c3 out_p out_n div_clk vdda 0 halver peak=1
xshort clk_p clk_n pd c0 c0 c0 c3 short_p short_n short_div vdda 0 halver peak=0
vdd vdda 0 {vdd}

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
run
let ipeak = mag((v(xpeak.xcoils.peak_mid) - v(xpeak.cs)) / 28.27)
let ishort = mag((v(xshort.xcoils.peak_mid) - v(xshort.cs)) / 1m)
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
