.subckt attenuator vdd vss n0 dump dsense sum rail sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26
+ sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44

* dump rail and its sense, two metal1 wires that leave the rail at the ladder
* The muted current returns through the rail port, so rdump carries the mirror's 100 uA in both states
* and the calibration nulls the level that every code plays against.
rdump rail dump sky130_fd_pr__res_generic_m1 w=2 l=10
rsense rail dsense sky130_fd_pr__res_generic_m1 w=0.5 l=4

* cell 1, rho 27/28
xb1 n1 rail vdd vss attenuator_b1
xa1_0 n0 n1 sel0 vss attenuator_a1

* cell 2, rho 27/29
xb2 n2 rail vdd vss attenuator_b2
xa2_0 n0 n2 sel1 vss attenuator_a2
xa2_1 n1 n2 sel2 vss attenuator_a2

* cell 3
xb3 n3 rail vdd vss attenuator_b3
xa3_0 n0 n3 sel3 vss attenuator_a3
xa3_1 n1 n3 sel4 vss attenuator_a3
xa3_2 n2 n3 sel5 vss attenuator_a3

* cell 4, rho 3/4
xb4 n4 rail vdd vss attenuator_b4
xa4_0 n0 n4 sel6 vss attenuator_a4
xa4_1 n1 n4 sel7 vss attenuator_a4
xa4_2 n2 n4 sel8 vss attenuator_a4
xa4_3 n3 n4 sel9 vss attenuator_a4

* cell 5
xb5 n5 rail vdd vss attenuator_b5
xa5_0 n0 n5 sel10 vss attenuator_a5
xa5_1 n1 n5 sel11 vss attenuator_a5
xa5_2 n2 n5 sel12 vss attenuator_a5
xa5_3 n3 n5 sel13 vss attenuator_a5
xa5_4 n4 n5 sel14 vss attenuator_a5

* cell 6
xb6 n6 rail vdd vss attenuator_b6
xa6_0 n0 n6 sel15 vss attenuator_a6
xa6_1 n1 n6 sel16 vss attenuator_a6
xa6_2 n2 n6 sel17 vss attenuator_a6
xa6_3 n3 n6 sel18 vss attenuator_a6
xa6_4 n4 n6 sel19 vss attenuator_a6
xa6_5 n5 n6 sel20 vss attenuator_a6

* cell 7, rho 1/10
xb7 n7 rail vdd vss attenuator_b7
xa7_0 n0 n7 sel21 vss attenuator_a7
xa7_1 n1 n7 sel22 vss attenuator_a7
xa7_2 n2 n7 sel23 vss attenuator_a7
xa7_3 n3 n7 sel24 vss attenuator_a7
xa7_4 n4 n7 sel25 vss attenuator_a7
xa7_5 n5 n7 sel26 vss attenuator_a7
xa7_6 n6 n7 sel27 vss attenuator_a7

* cell 8 as two cascaded cells of rho 1/10
xb8h n8h rail vdd vss attenuator_b7
xa8_0 n0 n8h sel28 vss attenuator_a7
xa8_1 n1 n8h sel29 vss attenuator_a7
xa8_2 n2 n8h sel30 vss attenuator_a7
xa8_3 n3 n8h sel31 vss attenuator_a7
xa8_4 n4 n8h sel32 vss attenuator_a7
xa8_5 n5 n8h sel33 vss attenuator_a7
xa8_6 n6 n8h sel34 vss attenuator_a7
xa8_7 n7 n8h sel35 vss attenuator_a7
xb8 n8 rail vdd vss attenuator_b7
xa8h n8h n8 vdd vss attenuator_a7

* termination
xt0 n0 sum sel36 vss attenuator_unit
xt1 n1 sum sel37 vss attenuator_unit
xt2 n2 sum sel38 vss attenuator_unit
xt3 n3 sum sel39 vss attenuator_unit
xt4 n4 sum sel40 vss attenuator_unit
xt5 n5 sum sel41 vss attenuator_unit
xt6 n6 sum sel42 vss attenuator_unit
xt7 n7 sum sel43 vss attenuator_unit
xt8 n8 sum sel44 vss attenuator_unit
.ends attenuator

* one unit throughout, so that every ratio is a count and not a width (the models are binned)
* w/l 6 sets R near 1.4 kOhm at tt and keeps n0 above 0.35 V at ss_hot. l is 0.5, because the channel
* charge that a code step throws onto sum falls with l squared at one w/l, while mismatch rises as 1/sqrt(wl).
.subckt attenuator_unit d s g b
xm d g s b sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends attenuator_unit

* parallel groups
.subckt attenuator_p2 d s g b
x0 d s g b attenuator_unit
x1 d s g b attenuator_unit
.ends attenuator_p2
.subckt attenuator_p3 d s g b
x0 d s g b attenuator_p2
x1 d s g b attenuator_unit
.ends attenuator_p3
.subckt attenuator_p4 d s g b
x0 d s g b attenuator_p2
x1 d s g b attenuator_p2
.ends attenuator_p4
.subckt attenuator_p5 d s g b
x0 d s g b attenuator_p4
x1 d s g b attenuator_unit
.ends attenuator_p5
.subckt attenuator_p6 d s g b
x0 d s g b attenuator_p4
x1 d s g b attenuator_p2
.ends attenuator_p6
.subckt attenuator_p7 d s g b
x0 d s g b attenuator_p4
x1 d s g b attenuator_p3
.ends attenuator_p7
.subckt attenuator_p9 d s g b
x0 d s g b attenuator_p5
x1 d s g b attenuator_p4
.ends attenuator_p9
.subckt attenuator_p10 d s g b
x0 d s g b attenuator_p5
x1 d s g b attenuator_p5
.ends attenuator_p10
.subckt attenuator_p13 d s g b
x0 d s g b attenuator_p7
x1 d s g b attenuator_p6
.ends attenuator_p13
.subckt attenuator_p14 d s g b
x0 d s g b attenuator_p7
x1 d s g b attenuator_p7
.ends attenuator_p14
.subckt attenuator_p16 d s g b
x0 d s g b attenuator_p4
x1 d s g b attenuator_p4
x2 d s g b attenuator_p4
x3 d s g b attenuator_p4
.ends attenuator_p16

* series strings
.subckt attenuator_s3 d s g b
x0 d m1 g b attenuator_unit
x1 m1 m2 g b attenuator_unit
x2 m2 s g b attenuator_unit
.ends attenuator_s3
.subckt attenuator_s9 d s g b
x0 d m1 g b attenuator_s3
x1 m1 m2 g b attenuator_s3
x2 m2 s g b attenuator_s3
.ends attenuator_s9
.subckt attenuator_s12 d s g b
x0 d m1 g b attenuator_s9
x1 m1 s g b attenuator_s3
.ends attenuator_s12
.subckt attenuator_s13 d s g b
x0 d m1 g b attenuator_s12
x1 m1 s g b attenuator_unit
.ends attenuator_s13
.subckt attenuator_s14 d s g b
x0 d m1 g b attenuator_s13
x1 m1 s g b attenuator_unit
.ends attenuator_s14

* shunt elements, gates at vdd, as fractions of R
* b1 = 27 (27.298 ideal)
.subckt attenuator_b1 d s g b
x0 d m1 g b attenuator_s9
x1 m1 m2 g b attenuator_s9
x2 m2 s g b attenuator_s9
.ends attenuator_b1
* b2 = 13 + 1/2 (13.403 ideal)
.subckt attenuator_b2 d s g b
x0 d m1 g b attenuator_s13
x1 m1 s g b attenuator_p2
.ends attenuator_b2
* b3 = 12 || 14 (6.4607 ideal)
.subckt attenuator_b3 d s g b
x0 d s g b attenuator_s12
x1 d s g b attenuator_s14
.ends attenuator_b3
* b4 = 3 (2.9983 ideal)
.subckt attenuator_b4 d s g b
x0 d s g b attenuator_s3
.ends attenuator_b4
* b5 = 1 + 1/7 + 1/7 (1.28489 ideal)
.subckt attenuator_b5 d s g b
x0 d m1 g b attenuator_unit
x1 m1 m2 g b attenuator_p7
x2 m2 s g b attenuator_p7
.ends attenuator_b5
* b6 = 1/5 + 1/5 + 1/16 (0.462475 ideal)
.subckt attenuator_b6 d s g b
x0 d m1 g b attenuator_p5
x1 m1 m2 g b attenuator_p5
x2 m2 s g b attenuator_p16
.ends attenuator_b6
* b7 = 1/9 (0.111111)
.subckt attenuator_b7 d s g b
x0 d s g b attenuator_p9
.ends attenuator_b7

* series elements, gates at the select, each sized so that a + b || R = R
* a1 = 1/28
.subckt attenuator_a1 d s g b
x0 d s g b attenuator_p14
x1 d s g b attenuator_p14
.ends attenuator_a1
* a2 = 1/26 + 1/32 (0.069428 ideal)
.subckt attenuator_a2 d s g b
x0 d m1 g b attenuator_p13
x1 d m1 g b attenuator_p13
x2 m1 s g b attenuator_p16
x3 m1 s g b attenuator_p16
.ends attenuator_a2
* a3 = 1/14 + 1/16 (0.134036 ideal)
.subckt attenuator_a3 d s g b
x0 d m1 g b attenuator_p14
x1 m1 s g b attenuator_p16
.ends attenuator_a3
* a4 = 1/4
.subckt attenuator_a4 d s g b
x0 d s g b attenuator_p4
.ends attenuator_a4
* a5 = 1/5 + 1/6 + 1/14 (0.437659 ideal)
.subckt attenuator_a5 d s g b
x0 d m1 g b attenuator_p5
x1 m1 m2 g b attenuator_p6
x2 m2 s g b attenuator_p14
.ends attenuator_a5
* a6 = 1/3 + 1/4 + 1/10 (0.683772 ideal)
.subckt attenuator_a6 d s g b
x0 d m1 g b attenuator_p3
x1 m1 m2 g b attenuator_p4
x2 m2 s g b attenuator_p10
.ends attenuator_a6
* a7 = 1 || 9 (0.9)
.subckt attenuator_a7 d s g b
x0 d s g b attenuator_unit
x1 d s g b attenuator_s9
.ends attenuator_a7
