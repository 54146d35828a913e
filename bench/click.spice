duffel-attenuator code, mute and recal steps with the controller in the loop
* written out by bench/click.tcl, which sets the sequence's controller and the stop time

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
ven en_drive 0 pwl(0 0 3.1u 0 3.102u {vdd})
ren en_drive en 100

* controller
aread [clk en dec] [clk_d en_d dec_d] reader
.model reader adc_bridge(in_low={vdd/2} in_high={vdd/2})
actl [clk_d en_d dec_d]
+ [sel44_d sel43_d sel42_d sel41_d sel40_d sel39_d sel38_d sel37_d sel36_d sel35_d sel34_d sel33_d sel32_d sel31_d sel30_d sel29_d sel28_d sel27_d sel26_d sel25_d sel24_d sel23_d sel22_d sel21_d sel20_d sel19_d sel18_d sel17_d sel16_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d 
+ trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d steer_d swap_d cclk_d ready_d mark_d done_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["{sequence}"]
adrive [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d sel16_d sel17_d sel18_d sel19_d sel20_d sel21_d sel22_d sel23_d sel24_d sel25_d sel26_d sel27_d sel28_d sel29_d sel30_d sel31_d sel32_d sel33_d sel34_d sel35_d sel36_d sel37_d sel38_d sel39_d sel40_d sel41_d sel42_d sel43_d sel44_d 
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d trim6_d steer_d swap_d cclk_d ready_d mark_d done_d]
+ [sel0_o sel1_o sel2_o sel3_o sel4_o sel5_o sel6_o sel7_o sel8_o sel9_o sel10_o sel11_o sel12_o sel13_o sel14_o sel15_o sel16_o sel17_o sel18_o sel19_o sel20_o sel21_o sel22_o sel23_o sel24_o sel25_o sel26_o sel27_o sel28_o sel29_o sel30_o sel31_o sel32_o sel33_o sel34_o sel35_o sel36_o sel37_o sel38_o sel39_o sel40_o sel41_o sel42_o sel43_o sel44_o 
+ trim0_o trim1_o trim2_o trim3_o trim4_o trim5_o trim6_o steer_o swap_o cclk_o ready mark done] driver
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

cmark mark 0 10f
cdone done 0 10f

.control
set num_threads=1
save out vcm
* gmin ten times the default, as in the cal deck
option klu gmin=1e-11 {options}
tran {step} {stop} 0 {step}
wrdata {wave} v(out) v(vcm)
.endc
.end
