attenuator cell division, each cell alone

.csparam level = {vdd}

xattenuator vdd 0 n0 dump dsense sum att_rail sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 attenuator

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* 100 uA sink with its output resistance
vn0 n0 sink 0
isink sink 0 100u
rsink sink 0 1meg

* dump from the 0.6 V rail, sum held to the dump sense as the tia holds it
vrail rail 0 0.6
rdump rail dump 50
esum forced 0 dsense 0 1
vsum forced sum 0

* selects
v_sel0 sel0_drive 0 0
r_sel0 sel0_drive sel0 100
v_sel1 sel1_drive 0 0
r_sel1 sel1_drive sel1 100
v_sel2 sel2_drive 0 0
r_sel2 sel2_drive sel2 100
v_sel3 sel3_drive 0 0
r_sel3 sel3_drive sel3 100
v_sel4 sel4_drive 0 0
r_sel4 sel4_drive sel4 100
v_sel5 sel5_drive 0 0
r_sel5 sel5_drive sel5 100
v_sel6 sel6_drive 0 0
r_sel6 sel6_drive sel6 100
v_sel7 sel7_drive 0 0
r_sel7 sel7_drive sel7 100
v_sel8 sel8_drive 0 0
r_sel8 sel8_drive sel8 100
v_sel9 sel9_drive 0 0
r_sel9 sel9_drive sel9 100
v_sel10 sel10_drive 0 0
r_sel10 sel10_drive sel10 100
v_sel11 sel11_drive 0 0
r_sel11 sel11_drive sel11 100
v_sel12 sel12_drive 0 0
r_sel12 sel12_drive sel12 100
v_sel13 sel13_drive 0 0
r_sel13 sel13_drive sel13 100
v_sel14 sel14_drive 0 0
r_sel14 sel14_drive sel14 100
v_sel15 sel15_drive 0 0
r_sel15 sel15_drive sel15 100
v_sel16 sel16_drive 0 0
r_sel16 sel16_drive sel16 100
v_sel17 sel17_drive 0 0
r_sel17 sel17_drive sel17 100
v_sel18 sel18_drive 0 0
r_sel18 sel18_drive sel18 100
v_sel19 sel19_drive 0 0
r_sel19 sel19_drive sel19 100
v_sel20 sel20_drive 0 0
r_sel20 sel20_drive sel20 100
v_sel21 sel21_drive 0 0
r_sel21 sel21_drive sel21 100
v_sel22 sel22_drive 0 0
r_sel22 sel22_drive sel22 100
v_sel23 sel23_drive 0 0
r_sel23 sel23_drive sel23 100
v_sel24 sel24_drive 0 0
r_sel24 sel24_drive sel24 100
v_sel25 sel25_drive 0 0
r_sel25 sel25_drive sel25 100
v_sel26 sel26_drive 0 0
r_sel26 sel26_drive sel26 100
v_sel27 sel27_drive 0 0
r_sel27 sel27_drive sel27 100
v_sel28 sel28_drive 0 0
r_sel28 sel28_drive sel28 100
v_sel29 sel29_drive 0 0
r_sel29 sel29_drive sel29 100
v_sel30 sel30_drive 0 0
r_sel30 sel30_drive sel30 100
v_sel31 sel31_drive 0 0
r_sel31 sel31_drive sel31 100
v_sel32 sel32_drive 0 0
r_sel32 sel32_drive sel32 100
v_sel33 sel33_drive 0 0
r_sel33 sel33_drive sel33 100
v_sel34 sel34_drive 0 0
r_sel34 sel34_drive sel34 100
v_sel35 sel35_drive 0 0
r_sel35 sel35_drive sel35 100
v_sel36 sel36_drive 0 0
r_sel36 sel36_drive sel36 100
v_sel37 sel37_drive 0 0
r_sel37 sel37_drive sel37 100
v_sel38 sel38_drive 0 0
r_sel38 sel38_drive sel38 100
v_sel39 sel39_drive 0 0
r_sel39 sel39_drive sel39 100
v_sel40 sel40_drive 0 0
r_sel40 sel40_drive sel40 100
v_sel41 sel41_drive 0 0
r_sel41 sel41_drive sel41 100
v_sel42 sel42_drive 0 0
r_sel42 sel42_drive sel42 100
v_sel43 sel43_drive 0 0
r_sel43 sel43_drive sel43 100
v_sel44 sel44_drive 0 0
r_sel44 sel44_drive sel44 100

.control
set num_threads=1
let current = vector(9)

* code 0, the termination at n0
alter v_sel36 dc=level
op
let current[0] = i(vsum)

* cell 1 alone, code 1
alter v_sel36 dc=0
alter v_sel0 dc=level
alter v_sel37 dc=level
op
let current[1] = i(vsum)

* cell 2 alone, code 2
alter v_sel0 dc=0
alter v_sel37 dc=0
alter v_sel1 dc=level
alter v_sel38 dc=level
op
let current[2] = i(vsum)

* cell 3 alone, code 4
alter v_sel1 dc=0
alter v_sel38 dc=0
alter v_sel3 dc=level
alter v_sel39 dc=level
op
let current[3] = i(vsum)

* cell 4 alone, code 8
alter v_sel3 dc=0
alter v_sel39 dc=0
alter v_sel6 dc=level
alter v_sel40 dc=level
op
let current[4] = i(vsum)

* cell 5 alone, code 16
alter v_sel6 dc=0
alter v_sel40 dc=0
alter v_sel10 dc=level
alter v_sel41 dc=level
op
let current[5] = i(vsum)

* cell 6 alone, code 32
alter v_sel10 dc=0
alter v_sel41 dc=0
alter v_sel15 dc=level
alter v_sel42 dc=level
op
let current[6] = i(vsum)

* cell 7 alone, code 64
alter v_sel15 dc=0
alter v_sel42 dc=0
alter v_sel21 dc=level
alter v_sel43 dc=level
op
let current[7] = i(vsum)

* cell 8 alone, code 128
alter v_sel21 dc=0
alter v_sel43 dc=0
alter v_sel28 dc=level
alter v_sel44 dc=level
op
let current[8] = i(vsum)

* each rho against 0.96466162 to the cell's weight
let worst = 0
let ideal = 0.96466162
let rho1 = current[1] / current[0]
echo "rho_1 = $&rho1"
let error = abs(20 * log10(rho1 / ideal))
let worst = worst + (error - worst) * (error gt worst)
let ideal = ideal * ideal
let rho2 = current[2] / current[0]
echo "rho_2 = $&rho2"
let error = abs(20 * log10(rho2 / ideal))
let worst = worst + (error - worst) * (error gt worst)
let ideal = ideal * ideal
let rho3 = current[3] / current[0]
echo "rho_3 = $&rho3"
let error = abs(20 * log10(rho3 / ideal))
let worst = worst + (error - worst) * (error gt worst)
let ideal = ideal * ideal
let rho4 = current[4] / current[0]
echo "rho_4 = $&rho4"
let error = abs(20 * log10(rho4 / ideal))
let worst = worst + (error - worst) * (error gt worst)
let ideal = ideal * ideal
let rho5 = current[5] / current[0]
echo "rho_5 = $&rho5"
let error = abs(20 * log10(rho5 / ideal))
let worst = worst + (error - worst) * (error gt worst)
let ideal = ideal * ideal
let rho6 = current[6] / current[0]
echo "rho_6 = $&rho6"
let error = abs(20 * log10(rho6 / ideal))
let worst = worst + (error - worst) * (error gt worst)
let ideal = ideal * ideal
let rho7 = current[7] / current[0]
echo "rho_7 = $&rho7"
let error = abs(20 * log10(rho7 / ideal))
let worst = worst + (error - worst) * (error gt worst)
let ideal = ideal * ideal
let rho8 = current[8] / current[0]
echo "rho_8 = $&rho8"
let error = abs(20 * log10(rho8 / ideal))
let worst = worst + (error - worst) * (error gt worst)
echo "rho_err_db = $&worst"
.endc

.end
