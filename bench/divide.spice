attenuator division on codes 0 to 63
* written by bench/divide.tcl from the controller's decode, so run that script again after a change of the decode

.csparam level = {vdd}

xattenuator vdd 0 n0 dump dsense sum sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 attenuator

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* 100 uA sink with its output resistance
vn0 n0 sink 0
isink sink 0 100u
rsink sink 0 1meg

* sum and dump from one 0.6 V source
vmid mid 0 0.6
rmid mid common 50
vsum common sum 0
vdump common dump 0

* selects, all low until the control block sets them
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
let ratio = vector(64)

* code 0
alter v_sel36 dc=level
op
let ratio[0] = i(vsum) / i(vn0)

* code 1
alter v_sel0 dc=level
alter v_sel36 dc=0
alter v_sel37 dc=level
op
let ratio[1] = i(vsum) / i(vn0)

* code 2
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel37 dc=0
alter v_sel38 dc=level
op
let ratio[2] = i(vsum) / i(vn0)

* code 3
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[3] = i(vsum) / i(vn0)

* code 4
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel3 dc=level
alter v_sel38 dc=0
alter v_sel39 dc=level
op
let ratio[4] = i(vsum) / i(vn0)

* code 5
alter v_sel0 dc=level
alter v_sel3 dc=0
alter v_sel4 dc=level
op
let ratio[5] = i(vsum) / i(vn0)

* code 6
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel4 dc=0
alter v_sel5 dc=level
op
let ratio[6] = i(vsum) / i(vn0)

* code 7
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[7] = i(vsum) / i(vn0)

* code 8
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel5 dc=0
alter v_sel6 dc=level
alter v_sel39 dc=0
alter v_sel40 dc=level
op
let ratio[8] = i(vsum) / i(vn0)

* code 9
alter v_sel0 dc=level
alter v_sel6 dc=0
alter v_sel7 dc=level
op
let ratio[9] = i(vsum) / i(vn0)

* code 10
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel7 dc=0
alter v_sel8 dc=level
op
let ratio[10] = i(vsum) / i(vn0)

* code 11
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[11] = i(vsum) / i(vn0)

* code 12
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel3 dc=level
alter v_sel8 dc=0
alter v_sel9 dc=level
op
let ratio[12] = i(vsum) / i(vn0)

* code 13
alter v_sel0 dc=level
alter v_sel3 dc=0
alter v_sel4 dc=level
op
let ratio[13] = i(vsum) / i(vn0)

* code 14
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel4 dc=0
alter v_sel5 dc=level
op
let ratio[14] = i(vsum) / i(vn0)

* code 15
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[15] = i(vsum) / i(vn0)

* code 16
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel5 dc=0
alter v_sel9 dc=0
alter v_sel10 dc=level
alter v_sel40 dc=0
alter v_sel41 dc=level
op
let ratio[16] = i(vsum) / i(vn0)

* code 17
alter v_sel0 dc=level
alter v_sel10 dc=0
alter v_sel11 dc=level
op
let ratio[17] = i(vsum) / i(vn0)

* code 18
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel11 dc=0
alter v_sel12 dc=level
op
let ratio[18] = i(vsum) / i(vn0)

* code 19
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[19] = i(vsum) / i(vn0)

* code 20
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel3 dc=level
alter v_sel12 dc=0
alter v_sel13 dc=level
op
let ratio[20] = i(vsum) / i(vn0)

* code 21
alter v_sel0 dc=level
alter v_sel3 dc=0
alter v_sel4 dc=level
op
let ratio[21] = i(vsum) / i(vn0)

* code 22
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel4 dc=0
alter v_sel5 dc=level
op
let ratio[22] = i(vsum) / i(vn0)

* code 23
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[23] = i(vsum) / i(vn0)

* code 24
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel5 dc=0
alter v_sel6 dc=level
alter v_sel13 dc=0
alter v_sel14 dc=level
op
let ratio[24] = i(vsum) / i(vn0)

* code 25
alter v_sel0 dc=level
alter v_sel6 dc=0
alter v_sel7 dc=level
op
let ratio[25] = i(vsum) / i(vn0)

* code 26
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel7 dc=0
alter v_sel8 dc=level
op
let ratio[26] = i(vsum) / i(vn0)

* code 27
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[27] = i(vsum) / i(vn0)

* code 28
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel3 dc=level
alter v_sel8 dc=0
alter v_sel9 dc=level
op
let ratio[28] = i(vsum) / i(vn0)

* code 29
alter v_sel0 dc=level
alter v_sel3 dc=0
alter v_sel4 dc=level
op
let ratio[29] = i(vsum) / i(vn0)

* code 30
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel4 dc=0
alter v_sel5 dc=level
op
let ratio[30] = i(vsum) / i(vn0)

* code 31
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[31] = i(vsum) / i(vn0)

* code 32
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel5 dc=0
alter v_sel9 dc=0
alter v_sel14 dc=0
alter v_sel15 dc=level
alter v_sel41 dc=0
alter v_sel42 dc=level
op
let ratio[32] = i(vsum) / i(vn0)

* code 33
alter v_sel0 dc=level
alter v_sel15 dc=0
alter v_sel16 dc=level
op
let ratio[33] = i(vsum) / i(vn0)

* code 34
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel16 dc=0
alter v_sel17 dc=level
op
let ratio[34] = i(vsum) / i(vn0)

* code 35
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[35] = i(vsum) / i(vn0)

* code 36
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel3 dc=level
alter v_sel17 dc=0
alter v_sel18 dc=level
op
let ratio[36] = i(vsum) / i(vn0)

* code 37
alter v_sel0 dc=level
alter v_sel3 dc=0
alter v_sel4 dc=level
op
let ratio[37] = i(vsum) / i(vn0)

* code 38
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel4 dc=0
alter v_sel5 dc=level
op
let ratio[38] = i(vsum) / i(vn0)

* code 39
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[39] = i(vsum) / i(vn0)

* code 40
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel5 dc=0
alter v_sel6 dc=level
alter v_sel18 dc=0
alter v_sel19 dc=level
op
let ratio[40] = i(vsum) / i(vn0)

* code 41
alter v_sel0 dc=level
alter v_sel6 dc=0
alter v_sel7 dc=level
op
let ratio[41] = i(vsum) / i(vn0)

* code 42
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel7 dc=0
alter v_sel8 dc=level
op
let ratio[42] = i(vsum) / i(vn0)

* code 43
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[43] = i(vsum) / i(vn0)

* code 44
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel3 dc=level
alter v_sel8 dc=0
alter v_sel9 dc=level
op
let ratio[44] = i(vsum) / i(vn0)

* code 45
alter v_sel0 dc=level
alter v_sel3 dc=0
alter v_sel4 dc=level
op
let ratio[45] = i(vsum) / i(vn0)

* code 46
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel4 dc=0
alter v_sel5 dc=level
op
let ratio[46] = i(vsum) / i(vn0)

* code 47
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[47] = i(vsum) / i(vn0)

* code 48
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel5 dc=0
alter v_sel9 dc=0
alter v_sel10 dc=level
alter v_sel19 dc=0
alter v_sel20 dc=level
op
let ratio[48] = i(vsum) / i(vn0)

* code 49
alter v_sel0 dc=level
alter v_sel10 dc=0
alter v_sel11 dc=level
op
let ratio[49] = i(vsum) / i(vn0)

* code 50
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel11 dc=0
alter v_sel12 dc=level
op
let ratio[50] = i(vsum) / i(vn0)

* code 51
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[51] = i(vsum) / i(vn0)

* code 52
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel3 dc=level
alter v_sel12 dc=0
alter v_sel13 dc=level
op
let ratio[52] = i(vsum) / i(vn0)

* code 53
alter v_sel0 dc=level
alter v_sel3 dc=0
alter v_sel4 dc=level
op
let ratio[53] = i(vsum) / i(vn0)

* code 54
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel4 dc=0
alter v_sel5 dc=level
op
let ratio[54] = i(vsum) / i(vn0)

* code 55
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[55] = i(vsum) / i(vn0)

* code 56
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel5 dc=0
alter v_sel6 dc=level
alter v_sel13 dc=0
alter v_sel14 dc=level
op
let ratio[56] = i(vsum) / i(vn0)

* code 57
alter v_sel0 dc=level
alter v_sel6 dc=0
alter v_sel7 dc=level
op
let ratio[57] = i(vsum) / i(vn0)

* code 58
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel7 dc=0
alter v_sel8 dc=level
op
let ratio[58] = i(vsum) / i(vn0)

* code 59
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[59] = i(vsum) / i(vn0)

* code 60
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel3 dc=level
alter v_sel8 dc=0
alter v_sel9 dc=level
op
let ratio[60] = i(vsum) / i(vn0)

* code 61
alter v_sel0 dc=level
alter v_sel3 dc=0
alter v_sel4 dc=level
op
let ratio[61] = i(vsum) / i(vn0)

* code 62
alter v_sel0 dc=0
alter v_sel1 dc=level
alter v_sel4 dc=0
alter v_sel5 dc=level
op
let ratio[62] = i(vsum) / i(vn0)

* code 63
alter v_sel0 dc=level
alter v_sel1 dc=0
alter v_sel2 dc=level
op
let ratio[63] = i(vsum) / i(vn0)

* error against 0.3125 dB a code
let error = abs(db(ratio) + 0.3125 * vector(64))
let worst = vecmax(error)
echo "err_0_63_db = $&worst"
.endc

.end
