tia loop gain by tian's probe, code 0 and mute network
.include $ROOT/spice/duffel_core.spice

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 1
iref vdd iref 10u
rref vdd iref 10meg

* dump and vcm from one 0.6 V source
vmid mid 0 0.6
rdump mid dump 50
rvcm mid vcm 50

* logic levels, code and mute trade places for the second state
vhigh high 0 {vdd}
vlow low 0 0
vcode code 0 {vdd}
vmute mute 0 0

* control inputs, comparator held in reset
ren high en 100
rclk low clk 100
rcclk low cclk 100
rswap low swap 100
rsteer mute steer 100

* trim at midscale
rtrim0 low trim0 100
rtrim1 low trim1 100
rtrim2 low trim2 100
rtrim3 low trim3 100
rtrim4 low trim4 100
rtrim5 low trim5 100
rtrim6 high trim6 100

* selects, termination from n0 at code 0, cells 1 to 7 with termination from n7 when muted
rsel0 mute sel0 100
rsel1 low sel1 100
rsel2 mute sel2 100
rsel3 low sel3 100
rsel4 low sel4 100
rsel5 mute sel5 100
rsel6 low sel6 100
rsel7 low sel7 100
rsel8 low sel8 100
rsel9 mute sel9 100
rsel10 low sel10 100
rsel11 low sel11 100
rsel12 low sel12 100
rsel13 low sel13 100
rsel14 mute sel14 100
rsel15 low sel15 100
rsel16 low sel16 100
rsel17 low sel17 100
rsel18 low sel18 100
rsel19 low sel19 100
rsel20 mute sel20 100
rsel21 low sel21 100
rsel22 low sel22 100
rsel23 low sel23 100
rsel24 low sel24 100
rsel25 low sel25 100
rsel26 low sel26 100
rsel27 mute sel27 100
rsel28 low sel28 100
rsel29 low sel29 100
rsel30 low sel30 100
rsel31 low sel31 100
rsel32 low sel32 100
rsel33 low sel33 100
rsel34 low sel34 100
rsel35 low sel35 100
rsel36 code sel36 100
rsel37 low sel37 100
rsel38 low sel38 100
rsel39 low sel39 100
rsel40 low sel40 100
rsel41 low sel41 100
rsel42 low sel42 100
rsel43 mute sel43 100
rsel44 low sel44 100

xcore vdd 0 en clk cclk swap steer iref dump vcm out dec
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22
+ sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 duffel_core

* output load
rload out 0 50k
cload out 0 5p

* probe between sum and the input pair's gate
vprobe xcore.xpath.xtia.gate xcore.xpath.sum dc 0 ac 1
iprobe 0 xcore.xpath.sum dc 0 ac 0

.control
set num_threads=1

* klu halves the run time, and the deck has no .noise that it would spoil
option klu

save v(out) v(high) v(xcore.xpath.sum) v(xcore.xpath.xtia.gate) i(vprobe)

* closed-loop operating point
op
let level = v(high)
set high_level = $&level
let out_level = v(out)
echo "out_code0_v = $&out_level"

* open the gate wiring so that only the probe closes the loop
alter @r.xcore.xpath.xtia.rgate[resistance] = 1e12

* code 0
ac dec 20 10k 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10k 1g
let voltage_ratio = -ac1.v(xcore.xpath.sum)/ac1.v(xcore.xpath.xtia.gate)
let current_ratio = -1/ac2.i(vprobe) - 1
let gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let gain_db = db(gain)
let phase = cph(gain)*180/pi
meas ac ugf_code0_hz when gain_db=0 fall=last
meas ac phase_code0_deg find phase when gain_db=0 fall=last
let pm_code0 = 180 + phase_code0_deg
set pm_code0 = $&pm_code0
set wr_singlescale
set wr_vecnames
wrdata loop_code0.txt gain_db phase

* mute network
alter vcode dc = 0
alter vmute dc = $high_level
op
let out_level = v(out)
echo "out_mute_v = $&out_level"
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 10k 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10k 1g
let voltage_ratio = -ac3.v(xcore.xpath.sum)/ac3.v(xcore.xpath.xtia.gate)
let current_ratio = -1/ac4.i(vprobe) - 1
let gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let gain_db = db(gain)
let phase = cph(gain)*180/pi
meas ac ugf_mute_hz when gain_db=0 fall=last
meas ac phase_mute_deg find phase when gain_db=0 fall=last
let pm_mute = 180 + phase_mute_deg
wrdata loop_mute.txt gain_db phase

* worse of the two
let pm_code0 = $pm_code0
let pm = pm_code0
if pm_mute < pm_code0
  let pm = pm_mute
end
echo "pm_code0_deg = $&pm_code0"
echo "pm_mute_deg = $&pm_mute"
echo "pm_deg = $&pm"
.endc
.end
