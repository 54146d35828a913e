duffel-attenuator recalibration after a supply fall from 1.8 V to 1.62 V, controller in the loop

.include $ROOT/spice/duffel_core.spice

* supply, 1.8 V through calibration, then a fall to 1.62 V over 2 us
* This case is defined at 1.8 V and 1.62 V, so the corner sets only process and temperature. The
* ramp starts at 0.3 V, because the operating point with the supply at 0 V is singular at the slow
* corners.
vsupply supply 0 pwl(0 0.3 2u 1.8 28u 1.8 30u 1.62)
rsupply supply vdd 1

* reference with compliance, and the 0.6 V rail
biref vdd iref i = 10u * tanh(max(v(vdd) - v(iref), 0) / 0.1)
rref vdd iref 10meg
vrail rail 0 0.6
rdump rail dump 50
rvcm rail vcm 50

* host inputs
* Logic levels stay at 1.8 V through the fall. Every input meets the gate of a kit cell on the
* core's supply, so 0.18 V above it is harmless, whereas levels that followed the supply up from
* 0.3 V left the operating point at ss_cold singular.
vclk clk_drive 0 pulse(0 1.8 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 100
ven en_drive 0 pwl(0 0 3.1u 0 3.102u 1.8)
ren en_drive en 100

* user mute before ready, recal two cycles long after the fall, code 0
vmute mute_drive 0 pwl(0 0 20.6u 0 20.602u 1.8)
rmute mute_drive mute 100
vrecal recal_drive 0 pwl(0 0 31.6u 0 31.602u 1.8 33.6u 1.8 33.602u 0)
rrecal recal_drive recal 100
vcode code_drive 0 0
rcode7 code_drive code7 100
rcode6 code_drive code6 100
rcode5 code_drive code5 100
rcode4 code_drive code4 100
rcode3 code_drive code3 100
rcode2 code_drive code2 100
rcode1 code_drive code1 100
rcode0 code_drive code0 100

* controller
aread [clk en code7 code6 code5 code4 code3 code2 code1 code0 mute recal dec]
+ [clk_d en_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d mute_d recal_d dec_d] reader
.model reader adc_bridge(in_low=0.9 in_high=0.9)
actl [clk_d en_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d mute_d recal_d dec_d]
+ [sel44_d sel43_d sel42_d sel41_d sel40_d sel39_d sel38_d sel37_d sel36_d sel35_d sel34_d sel33_d sel32_d sel31_d sel30_d sel29_d sel28_d sel27_d sel26_d sel25_d sel24_d sel23_d sel22_d sel21_d sel20_d sel19_d sel18_d sel17_d sel16_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+ trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d steer_d swap_d cclk_d ready_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/duffel_ctrl.vvp"]
adrive [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d sel16_d sel17_d sel18_d sel19_d sel20_d sel21_d sel22_d sel23_d sel24_d sel25_d sel26_d sel27_d sel28_d sel29_d sel30_d sel31_d sel32_d sel33_d sel34_d sel35_d sel36_d sel37_d sel38_d sel39_d sel40_d sel41_d sel42_d sel43_d sel44_d
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d trim6_d steer_d swap_d cclk_d ready_d]
+ [sel0_o sel1_o sel2_o sel3_o sel4_o sel5_o sel6_o sel7_o sel8_o sel9_o sel10_o sel11_o sel12_o sel13_o sel14_o sel15_o sel16_o sel17_o sel18_o sel19_o sel20_o sel21_o sel22_o sel23_o sel24_o sel25_o sel26_o sel27_o sel28_o sel29_o sel30_o sel31_o sel32_o sel33_o sel34_o sel35_o sel36_o sel37_o sel38_o sel39_o sel40_o sel41_o sel42_o sel43_o sel44_o
+ trim0_o trim1_o trim2_o trim3_o trim4_o trim5_o trim6_o steer_o swap_o cclk_o ready] driver
.model driver dac_bridge(out_low=0 out_high=1.8 out_undef=0 t_rise=1n t_fall=1n)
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
cready ready 0 10f

* the ip and its load
xcore vdd 0 en clk cclk swap steer iref dump vcm out dec
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22
+ sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 duffel_core
cload out 0 5p
rload out 0 50k

.control
set num_threads=1
save out vcm vdd recal ready trim0 trim1 trim2 trim3 trim4 trim5 trim6
* gmin ten times the default, as in the cal deck
option klu gmin=1e-11
tran 20n 62u
wrdata recal_wave.txt v(out) v(vcm) v(vdd) v(ready)

* first calibration at 1.8 V, read just after ready
meas tran t_ready_cal when v(ready)=0.9 rise=1
let from_cal = t_ready_cal + 0.05u
let to_cal = t_ready_cal + 0.45u
meas tran out_cal avg v(out) from=$&from_cal to=$&to_cal
meas tran vcm_cal avg v(vcm) from=$&from_cal to=$&to_cal
meas tran vdd_cal avg v(vdd) from=$&from_cal to=$&to_cal
let offset_cal = 1000 * (out_cal - vcm_cal)
echo "offset_cal_mv = $&offset_cal"
echo "vdd_cal_v = $&vdd_cal"

* after the fall, just before recal
meas tran t_recal_edge when v(recal)=0.9 rise=1
let from_drop = t_recal_edge - 0.5u
let to_drop = t_recal_edge - 0.1u
meas tran out_drop avg v(out) from=$&from_drop to=$&to_drop
meas tran vcm_drop avg v(vcm) from=$&from_drop to=$&to_drop
let offset_drop = 1000 * (out_drop - vcm_drop)
echo "offset_drop_mv = $&offset_drop"

* recal, ready down and back
meas tran t_ready_low when v(ready)=0.9 fall=1 from=$&t_recal_edge
meas tran t_ready_recal when v(ready)=0.9 rise=1 from=$&t_ready_low
let t_recal = 1e6 * (t_ready_recal - t_recal_edge)
echo "t_recal_us = $&t_recal"
let from_recal = t_ready_recal + 0.05u
let to_recal = t_ready_recal + 0.45u
meas tran out_recal avg v(out) from=$&from_recal to=$&to_recal
meas tran vcm_recal avg v(vcm) from=$&from_recal to=$&to_recal
meas tran vdd_recal avg v(vdd) from=$&from_recal to=$&to_recal
let offset_recal = 1000 * (out_recal - vcm_recal)
echo "offset_recal_mv = $&offset_recal"
echo "vdd_recal_v = $&vdd_recal"

* trim codes found
foreach bit 0 1 2 3 4 5 6
  meas tran cal_bit$bit find v(trim$bit) at=$&to_cal
  meas tran recal_bit$bit find v(trim$bit) at=$&to_recal
end
let trim_cal = (cal_bit0 gt 0.9) + 2 * (cal_bit1 gt 0.9) + 4 * (cal_bit2 gt 0.9) + 8 * (cal_bit3 gt 0.9) + 16 * (cal_bit4 gt 0.9) + 32 * (cal_bit5 gt 0.9) + 64 * (cal_bit6 gt 0.9)
let trim_recal = (recal_bit0 gt 0.9) + 2 * (recal_bit1 gt 0.9) + 4 * (recal_bit2 gt 0.9) + 8 * (recal_bit3 gt 0.9) + 16 * (recal_bit4 gt 0.9) + 32 * (recal_bit5 gt 0.9) + 64 * (recal_bit6 gt 0.9)
echo "trim_cal = $&trim_cal"
echo "trim_recal = $&trim_recal"
.endc
.end
