supply rejection at code 0, 1 kHz to 100 MHz
.include $ROOT/spice/duffel_core.spice

* supply with its ripple, and reference
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
iref vdd iref 10u
rref vdd iref 10meg

* dump and vcm from one 0.6 V source
vmid mid 0 0.6
rdump mid dump 50
rvcm mid vcm 50

* logic levels
vhigh high 0 {vdd}
vlow low 0 0

* control inputs, comparator held in reset, ladder current on
ren high en 100
rclk low clk 100
rcclk low cclk 100
rswap low swap 100
rsteer low steer 100

* trim at midscale
rtrim0 low trim0 100
rtrim1 low trim1 100
rtrim2 low trim2 100
rtrim3 low trim3 100
rtrim4 low trim4 100
rtrim5 low trim5 100
rtrim6 high trim6 100

* code 0, termination from n0
rsel0 low sel0 100
rsel1 low sel1 100
rsel2 low sel2 100
rsel3 low sel3 100
rsel4 low sel4 100
rsel5 low sel5 100
rsel6 low sel6 100
rsel7 low sel7 100
rsel8 low sel8 100
rsel9 low sel9 100
rsel10 low sel10 100
rsel11 low sel11 100
rsel12 low sel12 100
rsel13 low sel13 100
rsel14 low sel14 100
rsel15 low sel15 100
rsel16 low sel16 100
rsel17 low sel17 100
rsel18 low sel18 100
rsel19 low sel19 100
rsel20 low sel20 100
rsel21 low sel21 100
rsel22 low sel22 100
rsel23 low sel23 100
rsel24 low sel24 100
rsel25 low sel25 100
rsel26 low sel26 100
rsel27 low sel27 100
rsel28 low sel28 100
rsel29 low sel29 100
rsel30 low sel30 100
rsel31 low sel31 100
rsel32 low sel32 100
rsel33 low sel33 100
rsel34 low sel34 100
rsel35 low sel35 100
rsel36 high sel36 100
rsel37 low sel37 100
rsel38 low sel38 100
rsel39 low sel39 100
rsel40 low sel40 100
rsel41 low sel41 100
rsel42 low sel42 100
rsel43 low sel43 100
rsel44 low sel44 100

xcore vdd 0 en clk cclk swap steer iref dump vcm out dec
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22
+ sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 duffel_core

* output load
rload out 0 50k
cload out 0 5p

.control
set num_threads=1

* klu halves the run time, and the deck has no .noise that it would spoil
option klu

save v(out)
op
let out_level = v(out)
echo "out_code0_v = $&out_level"

* rejection from 1 kHz to 100 MHz, judged at 1 MHz, which is a point of the sweep
ac dec 20 1k 100meg
let rejection = -db(v(out))
meas ac psrr_db find rejection at=1meg
set wr_singlescale
set wr_vecnames
wrdata psrr_ac.txt rejection
.endc
.end
