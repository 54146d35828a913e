duffel-attenuator transimpedance gain, offset before calibration, trim step and settling

.csparam level = {vdd}

* blocks as in duffel_core, the selects, steer and trim driven from sources
xmirror vdd 0 vdd iref n0 att_rail steer_dump steer_ladder bias_tia bias_trim sink_mirror
xtia vdd 0 dsense sum out bias_tia tia
xatt vdd 0 n0 dump dsense sum att_rail sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 attenuator
xtrim vdd 0 bias_trim sum dump trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_dac
csum sum 0 300f
cdump dump 0 200f

* supply, reference, rail and load
vsupply supply 0 {vdd}
rsupply supply vdd 1
iref vdd iref 10u
rref vdd iref 10meg
vrail rail 0 0.6
rdump rail dump 50
rvcm rail vcm 50
cout out 0 100f
cload out 0 5p
rload out 0 50k

* small current step at sum for the settling, off until the transient
istep sum 0 pulse(0 1u 0.2u 1n 1n 1 2)

* controls, the mute network with the trim at mid-scale
v_sel0 sel0_drive 0 {vdd}
r_sel0 sel0_drive sel0 100
v_sel1 sel1_drive 0 0
r_sel1 sel1_drive sel1 100
v_sel2 sel2_drive 0 {vdd}
r_sel2 sel2_drive sel2 100
v_sel3 sel3_drive 0 0
r_sel3 sel3_drive sel3 100
v_sel4 sel4_drive 0 0
r_sel4 sel4_drive sel4 100
v_sel5 sel5_drive 0 {vdd}
r_sel5 sel5_drive sel5 100
v_sel6 sel6_drive 0 0
r_sel6 sel6_drive sel6 100
v_sel7 sel7_drive 0 0
r_sel7 sel7_drive sel7 100
v_sel8 sel8_drive 0 0
r_sel8 sel8_drive sel8 100
v_sel9 sel9_drive 0 {vdd}
r_sel9 sel9_drive sel9 100
v_sel10 sel10_drive 0 0
r_sel10 sel10_drive sel10 100
v_sel11 sel11_drive 0 0
r_sel11 sel11_drive sel11 100
v_sel12 sel12_drive 0 0
r_sel12 sel12_drive sel12 100
v_sel13 sel13_drive 0 0
r_sel13 sel13_drive sel13 100
v_sel14 sel14_drive 0 {vdd}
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
v_sel20 sel20_drive 0 {vdd}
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
v_sel27 sel27_drive 0 {vdd}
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
v_sel43 sel43_drive 0 {vdd}
r_sel43 sel43_drive sel43 100
v_sel44 sel44_drive 0 0
r_sel44 sel44_drive sel44 100
v_steer steer_drive 0 {vdd}
r_steer steer_drive steer_dump 100
v_ladder ladder_drive 0 0
r_ladder ladder_drive steer_ladder 100
v_trim0 trim0_drive 0 0
r_trim0 trim0_drive trim0 100
v_trim1 trim1_drive 0 0
r_trim1 trim1_drive trim1 100
v_trim2 trim2_drive 0 0
r_trim2 trim2_drive trim2 100
v_trim3 trim3_drive 0 0
r_trim3 trim3_drive trim3 100
v_trim4 trim4_drive 0 0
r_trim4 trim4_drive trim4 100
v_trim5 trim5_drive 0 0
r_trim5 trim5_drive trim5 100
v_trim6 trim6_drive 0 {vdd}
r_trim6 trim6_drive trim6 100

.control
set num_threads=1
let level_out = vector(4)

* muted, trim 64, 0 and 127
op
let level_out[0] = v(out) - v(vcm)
alter v_trim6 dc=0
op
let level_out[1] = v(out) - v(vcm)
alter v_trim0 dc=level
alter v_trim1 dc=level
alter v_trim2 dc=level
alter v_trim3 dc=level
alter v_trim4 dc=level
alter v_trim5 dc=level
alter v_trim6 dc=level
op
let level_out[2] = v(out) - v(vcm)

* code 0, trim 64
alter v_trim0 dc=0
alter v_trim1 dc=0
alter v_trim2 dc=0
alter v_trim3 dc=0
alter v_trim4 dc=0
alter v_trim5 dc=0
alter v_sel0 dc=0
alter v_sel2 dc=0
alter v_sel5 dc=0
alter v_sel9 dc=0
alter v_sel14 dc=0
alter v_sel20 dc=0
alter v_sel27 dc=0
alter v_sel43 dc=0
alter v_sel36 dc=level
alter v_steer dc=0
alter v_ladder dc=level
op
let level_out[3] = v(out) - v(vcm)

let offset_before = 1000 * level_out[0]
let trim_lsb = 1000 * (level_out[1] - level_out[2]) / 127
let full_scale = level_out[3] - level_out[0]
echo "offset_before_mv = $&offset_before"
echo "trim_lsb_mv = $&trim_lsb"
echo "full_scale_v = $&full_scale"

* settling at code 32 after a 1 uA step drawn from sum
alter v_sel36 dc=0
alter v_sel15 dc=level
alter v_sel42 dc=level
tran 1n 1.5u
meas tran start find v(out) at=0.19u
meas tran settled avg v(out) from=1.3u to=1.5u
let mark = start + 0.632 * (settled - start)
meas tran t_mark when v(out)=$&mark rise=1 from=0.2u
let tau = 1e9 * (t_mark - 0.2u)
echo "tau_ns = $&tau"
.endc

.end
