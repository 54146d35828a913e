duffel-attenuator enable, calibration and code steps with the controller in the loop

.include $ROOT/spice/duffel_core.spice

* supply ramp with en low, then en
* the ramp starts at 0.3 V, because at ss_hot the operating point below 0.25 V is singular on the
* trim DAC's gate line, and at ss_cold exactly at 0 V on the inner nodes of kit cells. every device
* is still well below threshold at 0.3 V, and en holds the controller in reset.
vsupply supply 0 pwl(0 0.3 2u {vdd})
rsupply supply vdd 1
* reference, 10 uA with the compliance of a real source
biref vdd iref i = 10u * tanh(max(v(vdd) - v(iref), 0) / 0.1)
rref vdd iref 10meg
vrail rail 0 0.6
rdump rail dump 50
rvcm rail vcm 50
vclk clk_drive 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 100
ven en_drive 0 pwl(0 0 3.1u 0 3.102u {vdd} 64.6u {vdd} 64.602u 0)
ren en_drive en 100

* code 0 once the controller has unmuted, then 32 and 127, each just after a rising edge, then
* user mute, and en low at the end
vcode7 code7_drive 0 0
vcode6 code6_drive 0 pwl(0 0 43.6u 0 43.602u {vdd})
vcode5 code5_drive 0 pwl(0 0 41.6u 0 41.602u {vdd})
vcode4 code4_drive 0 pwl(0 0 43.6u 0 43.602u {vdd})
vcode3 code3_drive 0 pwl(0 0 43.6u 0 43.602u {vdd})
vcode2 code2_drive 0 pwl(0 0 43.6u 0 43.602u {vdd})
vcode1 code1_drive 0 pwl(0 0 43.6u 0 43.602u {vdd})
vcode0 code0_drive 0 pwl(0 0 43.6u 0 43.602u {vdd})
vmute mute_drive 0 pwl(0 0 60.6u 0 60.602u {vdd})
vrecal recal_drive 0 0
rcode7 code7_drive code7 100
rcode6 code6_drive code6 100
rcode5 code5_drive code5 100
rcode4 code4_drive code4 100
rcode3 code3_drive code3 100
rcode2 code2_drive code2 100
rcode1 code1_drive code1 100
rcode0 code0_drive code0 100
rmute mute_drive mute 100
rrecal recal_drive recal 100

* controller
aread [clk en code7 code6 code5 code4 code3 code2 code1 code0 mute recal dec]
+ [clk_d en_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d mute_d recal_d dec_d] reader
.model reader adc_bridge(in_low={vdd/2} in_high={vdd/2})
actl [clk_d en_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d mute_d recal_d dec_d]
+ [sel44_d sel43_d sel42_d sel41_d sel40_d sel39_d sel38_d sel37_d sel36_d sel35_d sel34_d sel33_d sel32_d sel31_d sel30_d sel29_d sel28_d sel27_d sel26_d sel25_d sel24_d sel23_d sel22_d sel21_d sel20_d sel19_d sel18_d sel17_d sel16_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d 
+ trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d steer_d swap_d cclk_d ready_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/duffel_ctrl.vvp"]
adrive [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d sel16_d sel17_d sel18_d sel19_d sel20_d sel21_d sel22_d sel23_d sel24_d sel25_d sel26_d sel27_d sel28_d sel29_d sel30_d sel31_d sel32_d sel33_d sel34_d sel35_d sel36_d sel37_d sel38_d sel39_d sel40_d sel41_d sel42_d sel43_d sel44_d 
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d trim6_d steer_d swap_d cclk_d ready_d]
+ [sel0_o sel1_o sel2_o sel3_o sel4_o sel5_o sel6_o sel7_o sel8_o sel9_o sel10_o sel11_o sel12_o sel13_o sel14_o sel15_o sel16_o sel17_o sel18_o sel19_o sel20_o sel21_o sel22_o sel23_o sel24_o sel25_o sel26_o sel27_o sel28_o sel29_o sel30_o sel31_o sel32_o sel33_o sel34_o sel35_o sel36_o sel37_o sel38_o sel39_o sel40_o sel41_o sel42_o sel43_o sel44_o 
+ trim0_o trim1_o trim2_o trim3_o trim4_o trim5_o trim6_o steer_o swap_o cclk_o ready] driver
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)
rsel0 sel0_o sel0 100
rsel1 sel1_o sel1 100
rsel2 sel2_o sel2 100
rsel3 sel3_o sel3 100
rsel4 sel4_o sel4 100
rsel5 sel5_o sel5 100
rsel6 sel6_o sel6 100
rsel7 sel7_o sel7 100
rsel8 sel8_o sel8 100
rsel9 sel9_o sel9 100
rsel10 sel10_o sel10 100
rsel11 sel11_o sel11 100
rsel12 sel12_o sel12 100
rsel13 sel13_o sel13 100
rsel14 sel14_o sel14 100
rsel15 sel15_o sel15 100
rsel16 sel16_o sel16 100
rsel17 sel17_o sel17 100
rsel18 sel18_o sel18 100
rsel19 sel19_o sel19 100
rsel20 sel20_o sel20 100
rsel21 sel21_o sel21 100
rsel22 sel22_o sel22 100
rsel23 sel23_o sel23 100
rsel24 sel24_o sel24 100
rsel25 sel25_o sel25 100
rsel26 sel26_o sel26 100
rsel27 sel27_o sel27 100
rsel28 sel28_o sel28 100
rsel29 sel29_o sel29 100
rsel30 sel30_o sel30 100
rsel31 sel31_o sel31 100
rsel32 sel32_o sel32 100
rsel33 sel33_o sel33 100
rsel34 sel34_o sel34 100
rsel35 sel35_o sel35 100
rsel36 sel36_o sel36 100
rsel37 sel37_o sel37 100
rsel38 sel38_o sel38 100
rsel39 sel39_o sel39 100
rsel40 sel40_o sel40 100
rsel41 sel41_o sel41 100
rsel42 sel42_o sel42 100
rsel43 sel43_o sel43 100
rsel44 sel44_o sel44 100
rtrim0 trim0_o trim0 100
rtrim1 trim1_o trim1 100
rtrim2 trim2_o trim2 100
rtrim3 trim3_o trim3 100
rtrim4 trim4_o trim4 100
rtrim5 trim5_o trim5 100
rtrim6 trim6_o trim6 100
rsteer steer_o steer 100
rswap swap_o swap 100
rcclk cclk_o cclk 100

* the ip and its load
xcore vdd 0 en clk cclk swap steer iref dump vcm out dec
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 
+ sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 duffel_core
cload out 0 5p
rload out 0 50k
cready ready 0 10f

.csparam vdd_half = {vdd / 2}

.control
set num_threads=1
save out vcm en ready cclk sel15 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vsupply#branch
* gmin ten times the default: without it the transient of two mismatch samples at ss_cold stopped
* with a timestep too small about 2.5 us after en, with nothing moving
option klu gmin=1e-11
tran 50n 66.6u
wrdata cal_wave.txt v(out) v(ready)

* enable and the offset before calibration, at the end of settle
meas tran t_en when v(en)=0.9 rise=1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_search when v(cclk)=0.9 rise=1
let t_before = t_search - 20n
meas tran out_before find v(out) at=$&t_before
meas tran vcm_before find v(vcm) at=$&t_before
let offset_before = 1000 * (out_before - vcm_before)
echo "offset_before_mv = $&offset_before"

* levels, the last 0.4 us of each window
meas tran v0 avg v(out) from=41.15u to=41.55u
meas tran v32 avg v(out) from=43.15u to=43.55u
meas tran v127 avg v(out) from=60.15u to=60.55u
meas tran vmute avg v(out) from=64.1u to=64.5u
meas tran vcm_mute avg v(vcm) from=64.1u to=64.5u
let offset_after = 1000 * (vmute - vcm_mute)
echo "offset_after_mv = $&offset_after"
let err32 = 20 * log10((v32 - vmute) / (v0 - vmute)) + 0.3125 * 32
let err127 = 20 * log10((v127 - vmute) / (v0 - vmute)) + 0.3125 * 127
let err_steps = max(abs(err32), abs(err127))
echo "err_32_db = $&err32"
echo "err_127_db = $&err127"
echo "err_steps_db = $&err_steps"
echo "out_code0_v = $&v0"

* enable to a settled code-0 output, within 0.1 dB of its level
let band0 = 0.0116 * (v0 - vmute)
let low0 = v0 - band0
meas tran t_in0 when v(out)=$&low0 cross=LAST from=$&t_ready to=41.55u
let t_enable = (t_in0 - t_en) * 1e6
meas tran top0 max v(out) from=$&t_ready to=41.55u
if top0 gt (v0 + band0)
  let high0 = v0 + band0
  meas tran t_out0 when v(out)=$&high0 cross=LAST from=$&t_ready to=41.55u
  let t_enable = (max(t_in0, t_out0) - t_en) * 1e6
end
echo "t_enable_us = $&t_enable"

* step from code 0 to 32, from the code's change to within 0.1 dB, and apart from the controller's
* latency, from the select edge
let band32 = 0.0116 * (v32 - vmute)
let high32 = v32 + band32
meas tran t_in32 when v(out)=$&high32 cross=LAST from=41.6u to=43.55u
let t_settle = (t_in32 - 41.6u) * 1e6
meas tran bottom32 min v(out) from=41.6u to=43.55u
if bottom32 lt (v32 - band32)
  let low32 = v32 - band32
  meas tran t_out32 when v(out)=$&low32 cross=LAST from=41.6u to=43.55u
  let t_settle = (max(t_in32, t_out32) - 41.6u) * 1e6
end
let glitch = 1000 * (v32 - bottom32)
meas tran t_select when v(sel15)=$&vdd_half rise=1 from=41.6u
let t_latency = (t_select - 41.6u) * 1e6
let t_after_select = t_settle - t_latency
echo "t_settle_us = $&t_settle"
echo "t_latency_us = $&t_latency"
echo "t_settle_select_us = $&t_after_select"
echo "glitch_mv = $&glitch"

* supply current at code 0
meas tran isupply avg i(vsupply) from=41.15u to=41.55u
let idd = -1e6 * isupply
echo "idd_ua = $&idd"

* pops, the largest distance of out from the rail between en and ready, and for 2 us after en falls
let distance = abs(v(out) - v(vcm))
meas tran pop_enable max distance from=$&t_en to=$&t_ready
meas tran t_off when v(en)=0.9 fall=1
let t_off_end = t_off + 2u
meas tran pop_disable max distance from=$&t_off to=$&t_off_end
let pop_enable_mv = 1000 * pop_enable
let pop_disable_mv = 1000 * pop_disable
echo "pop_enable_mv = $&pop_enable_mv"
echo "pop_disable_mv = $&pop_disable_mv"

* trim found
meas tran trim_bit0 find v(trim0) at=64.4u
meas tran trim_bit1 find v(trim1) at=64.4u
meas tran trim_bit2 find v(trim2) at=64.4u
meas tran trim_bit3 find v(trim3) at=64.4u
meas tran trim_bit4 find v(trim4) at=64.4u
meas tran trim_bit5 find v(trim5) at=64.4u
meas tran trim_bit6 find v(trim6) at=64.4u
let trim = (trim_bit0 gt 0.8) + 2 * (trim_bit1 gt 0.8) + 4 * (trim_bit2 gt 0.8) + 8 * (trim_bit3 gt 0.8) + 16 * (trim_bit4 gt 0.8) + 32 * (trim_bit5 gt 0.8) + 64 * (trim_bit6 gt 0.8)
echo "trim_code = $&trim"
.endc
.end
