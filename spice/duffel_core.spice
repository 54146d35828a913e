.include $ROOT/spice/sink_mirror.spice
.include $ROOT/spice/attenuator.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/comparator.spice

.subckt duffel_core vdd vss en clk cclk swap steer iref dump vcm out dec
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22
+ sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6

* blocks
xmirror vdd vss en_i iref n0 dump steer_dump steer_ladder bias_tia bias_trim sink_mirror
xtia vdd vss dsense sum out bias_tia tia
xcmp vdd vss out vcm swap_i cmp_clk q comparator
xatt vdd vss n0 dump dsense sum
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22
+ g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39 g40 g41 g42 g43 g44 attenuator
xtrim vdd vss bias_trim sum dump t0 t1 t2 t3 t4 t5 t6 trim_dac

* control inputs
xben en vss vss vdd vdd en_i sky130_fd_sc_hd__buf_1
xbswap swap vss vss vdd vdd swap_i sky130_fd_sc_hd__buf_1
xbdec q vss vss vdd vdd dec sky130_fd_sc_hd__buf_2
xbt0 trim0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1
xbt1 trim1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_1
xbt2 trim2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_1
xbt3 trim3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_1
xbt4 trim4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_1
xbt5 trim5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_1
xbt6 trim6 vss vss vdd vdd t6 sky130_fd_sc_hd__buf_1

* comparator clock, high in the low half of clk while cclk is high
xicclk cclk vss vss vdd vdd cclk_b sky130_fd_sc_hd__inv_1
xnclk clk cclk_b vss vss vdd vdd cmp_clk sky130_fd_sc_hd__nor2_1

* steering, each side makes before the other breaks
xisteer steer vss vss vdd vdd steer_b sky130_fd_sc_hd__inv_1
xdsteer steer steer_dump vdd vss skew_driver pwidth=0.42 plength=0.75 nwidth=0.42 nlength=16 $ termination class
xpadsteer steer_dump vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, so the 100 uA moves at the rate of the selects
xdsteerb steer_b steer_ladder vdd vss skew_driver pwidth=0.42 plength=0.75 nwidth=0.42 nlength=16
xpadsteerb steer_ladder vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Cells 1, 2, 3 and 5 have the widest a elements, and their channel charge reaches sum on steps
* between odd and even codes. Their drivers are three to four times slower than the rule, which
* spreads that charge over about 300 ns. The code 0 to 32 step does not wait for them.

* cell 1 inputs, 1.5 pF
xd0 sel0 g0 vdd vss skew_driver pwidth=0.42 plength=2.2 nwidth=0.42 nlength=16 $ 0.19 and 0.026 squares, slow cell

* cell 2 inputs, 3.2 pF
xd1 sel1 g1 vdd vss skew_driver pwidth=0.42 plength=1.05 nwidth=0.42 nlength=11.2 $ 0.4 and 0.038 squares, slow cell
xd2 sel2 g2 vdd vss skew_driver pwidth=0.42 plength=1.05 nwidth=0.42 nlength=11.2

* cell 3 inputs, 1.65 pF
xd3 sel3 g3 vdd vss skew_driver pwidth=0.42 plength=2 nwidth=0.42 nlength=16 $ 0.21 and 0.026 squares, slow cell
xd4 sel4 g4 vdd vss skew_driver pwidth=0.42 plength=2 nwidth=0.42 nlength=16
xd5 sel5 g5 vdd vss skew_driver pwidth=0.42 plength=2 nwidth=0.42 nlength=16

* cell 4 inputs, 0.22 pF padded to 0.55 pF
xd6 sel6 g6 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16 $ the rule for 0.55 pF
xpad6 g6 vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ the nfet length would pass 16 um without it
xd7 sel7 g7 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xpad7 g7 vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xd8 sel8 g8 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xpad8 g8 vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xd9 sel9 g9 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xpad9 g9 vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* cell 5 inputs, 1.4 pF
xd10 sel10 g10 vdd vss skew_driver pwidth=0.42 plength=2.4 nwidth=0.42 nlength=16 $ 0.18 and 0.026 squares, slow cell
xd11 sel11 g11 vdd vss skew_driver pwidth=0.42 plength=2.4 nwidth=0.42 nlength=16
xd12 sel12 g12 vdd vss skew_driver pwidth=0.42 plength=2.4 nwidth=0.42 nlength=16
xd13 sel13 g13 vdd vss skew_driver pwidth=0.42 plength=2.4 nwidth=0.42 nlength=16
xd14 sel14 g14 vdd vss skew_driver pwidth=0.42 plength=2.4 nwidth=0.42 nlength=16

* cell 6 inputs, 0.94 pF
xd15 sel15 g15 vdd vss skew_driver pwidth=0.42 plength=0.9 nwidth=0.42 nlength=9.3 $ the rule, the 0 to 32 step makes here
xd16 sel16 g16 vdd vss skew_driver pwidth=0.42 plength=0.9 nwidth=0.42 nlength=9.3
xd17 sel17 g17 vdd vss skew_driver pwidth=0.42 plength=0.9 nwidth=0.42 nlength=9.3
xd18 sel18 g18 vdd vss skew_driver pwidth=0.42 plength=0.9 nwidth=0.42 nlength=9.3
xd19 sel19 g19 vdd vss skew_driver pwidth=0.42 plength=0.9 nwidth=0.42 nlength=9.3
xd20 sel20 g20 vdd vss skew_driver pwidth=0.42 plength=0.9 nwidth=0.42 nlength=9.3

* cell 7 inputs and cell 8, 0.55 pF
xd21 sel21 g21 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16 $ the rule
xd22 sel22 g22 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xd23 sel23 g23 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xd24 sel24 g24 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xd25 sel25 g25 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xd26 sel26 g26 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xd27 sel27 g27 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xd28 sel28 g28 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xd29 sel29 g29 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xd30 sel30 g30 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xd31 sel31 g31 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xd32 sel32 g32 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xd33 sel33 g33 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xd34 sel34 g34 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xd35 sel35 g35 vdd vss skew_driver pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16

* termination, 55 fF each
* A termination must break after the a elements of its chain, because a chain left on its b
* elements alone sends the ladder's current to dump for a while. Those behind the slow cells are
* padded to 2 pF and break about four times slower. t0 and t6 keep the faster break that the
* code 0 to 32 step needs.
xd36 sel36 g36 vdd vss skew_driver pwidth=0.42 plength=0.75 nwidth=0.42 nlength=16 $ make about 25 ns, twice the rule, ahead of the a elements' break
xpad36 g36 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, the nfet length would pass 16 um without it
xd37 sel37 g37 vdd vss skew_driver pwidth=1.2 plength=0.5 nwidth=0.42 nlength=16 $ make as t0, break four times slower
xpad37 g37 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
xd38 sel38 g38 vdd vss skew_driver pwidth=1.2 plength=0.5 nwidth=0.42 nlength=16
xpad38 g38 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xd39 sel39 g39 vdd vss skew_driver pwidth=1.2 plength=0.5 nwidth=0.42 nlength=16
xpad39 g39 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xd40 sel40 g40 vdd vss skew_driver pwidth=1.2 plength=0.5 nwidth=0.42 nlength=16
xpad40 g40 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xd41 sel41 g41 vdd vss skew_driver pwidth=1.2 plength=0.5 nwidth=0.42 nlength=16
xpad41 g41 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xd42 sel42 g42 vdd vss skew_driver pwidth=0.42 plength=0.75 nwidth=0.42 nlength=16
xpad42 g42 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xd43 sel43 g43 vdd vss skew_driver pwidth=1.2 plength=0.5 nwidth=0.42 nlength=16
xpad43 g43 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xd44 sel44 g44 vdd vss skew_driver pwidth=1.2 plength=0.5 nwidth=0.42 nlength=16
xpad44 g44 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* wiring
csum sum vss 300f
cout out vss 100f
cdump dump vss 200f
.ends duffel_core

* Both edges are slowed to tens of ns by starved output devices. With a make in 1 ns and a break in
* 3 ns the breaking gates threw their channel charge onto the ladder, n0 fell to 0.03 V, the ladder's
* current stepped faster than the TIA could follow, and out followed sum through the feedback
* capacitor before the loop overshot. By the rule the make reaches 1.2 V in about 15 ns and the break
* takes about 80 ns to get there, so the old and the new ladder paths overlap and n0 never floats.
* The rule is about 0.5 squares a pF of gate load for the pfet and 0.05 for the nfet. The nfet stops
* at 16 um, because at 20 um the operating point at ss_cold is singular.
.subckt skew_driver in out vdd vss pwidth=0.42 plength=1.5 nwidth=0.42 nlength=16
xinv in vss vss vdd vdd in_b sky130_fd_sc_hd__inv_2
xp out in_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={pwidth} l={plength} ad={pwidth*0.29} as={pwidth*0.29} pd={2*pwidth+0.58} ps={2*pwidth+0.58}
xn out in_b vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l={nlength} ad={nwidth*0.29} as={nwidth*0.29} pd={2*nwidth+0.58} ps={2*nwidth+0.58}
.ends skew_driver
