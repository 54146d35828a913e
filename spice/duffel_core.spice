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
xpath vdd vss en_i iref dump out steer_dump steer_ladder t0 t1 t2 t3 t4 t5 t6
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22
+ g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39 g40 g41 g42 g43 g44 duffel_path
xcmp vdd vss out vcm swap_i cmp_clk q comparator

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

* steering
* Both sides ramp over about 2 us and cross halfway, so the 100 uA moves between the ladder and dump
* smoothly. Steered in 25 ns, the 0.76 V step of mute rang in the amplifier by 65 mV.
xisteer steer vss vss vdd vdd steer_b sky130_fd_sc_hd__inv_1
xdsteer steer steer_dump vdd vss ramp_p ramp_n ramp_driver
xpadsteer steer_dump vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, about 2 us at 0.5 uA
xdsteerb steer_b steer_ladder vdd vss ramp_p ramp_n ramp_driver
xpadsteerb steer_ladder vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* select drivers
* A ramp driver moves its gate line at a fixed 0.5 uA either way, so the channel charge of an
* element reaches sum at a bounded rate whatever its width, and a wide element just takes longer.
* The step from code 0 to code 32 must settle within a microsecond, so a6_0 and t6 make fast and t0
* breaks fast. Their other edges ramp, because a fast make of t0 pulled out down by 7 mV on 32 to 0.
xramp_in ramp_p iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ a twentieth of the mirror input
xramp_pd ramp_p ramp_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 V of overdrive, so a source keeps 1.3 V of swing at 1.62 V
xramp_pm ramp_n ramp_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_nd ramp_n ramp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.2 V of overdrive
xramp_cp ramp_p vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the bias against the kick of 42 switching sources
xramp_cn ramp_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cells 1 to 5
* The narrow entries a4_0, a7_0 and a8_0 are padded. An entry pulls its idle node from the rail to
* n0, and made in a quarter microsecond that node's charge reached sum as an 8 mV bump.
xd0 sel0 g0 vdd vss ramp_p ramp_n ramp_driver
xd1 sel1 g1 vdd vss ramp_p ramp_n ramp_driver
xd2 sel2 g2 vdd vss ramp_p ramp_n ramp_driver
xd3 sel3 g3 vdd vss ramp_p ramp_n ramp_driver
xd4 sel4 g4 vdd vss ramp_p ramp_n ramp_driver
xd5 sel5 g5 vdd vss ramp_p ramp_n ramp_driver
xd6 sel6 g6 vdd vss ramp_p ramp_n ramp_driver
xpad6 g6 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, so that the entry takes about 1 us
xd7 sel7 g7 vdd vss ramp_p ramp_n ramp_driver
xd8 sel8 g8 vdd vss ramp_p ramp_n ramp_driver
xd9 sel9 g9 vdd vss ramp_p ramp_n ramp_driver
xd10 sel10 g10 vdd vss ramp_p ramp_n ramp_driver
xd11 sel11 g11 vdd vss ramp_p ramp_n ramp_driver
xd12 sel12 g12 vdd vss ramp_p ramp_n ramp_driver
xd13 sel13 g13 vdd vss ramp_p ramp_n ramp_driver
xd14 sel14 g14 vdd vss ramp_p ramp_n ramp_driver

* cell 6, a6_0 making as fast as before the unit shrank and breaking at the ramp current
xd15 sel15 g15 vdd vss ramp_p ramp_n make_driver
xpad15 g15 vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, the load of the wider unit
xd16 sel16 g16 vdd vss ramp_p ramp_n ramp_driver
xd17 sel17 g17 vdd vss ramp_p ramp_n ramp_driver
xd18 sel18 g18 vdd vss ramp_p ramp_n ramp_driver
xd19 sel19 g19 vdd vss ramp_p ramp_n ramp_driver
xd20 sel20 g20 vdd vss ramp_p ramp_n ramp_driver

* cells 7 and 8
xd21 sel21 g21 vdd vss ramp_p ramp_n ramp_driver
xpad21 g21 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd22 sel22 g22 vdd vss ramp_p ramp_n ramp_driver
xd23 sel23 g23 vdd vss ramp_p ramp_n ramp_driver
xd24 sel24 g24 vdd vss ramp_p ramp_n ramp_driver
xd25 sel25 g25 vdd vss ramp_p ramp_n ramp_driver
xd26 sel26 g26 vdd vss ramp_p ramp_n ramp_driver
xd27 sel27 g27 vdd vss ramp_p ramp_n ramp_driver
xd28 sel28 g28 vdd vss ramp_p ramp_n ramp_driver
xpad28 g28 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd29 sel29 g29 vdd vss ramp_p ramp_n ramp_driver
xd30 sel30 g30 vdd vss ramp_p ramp_n ramp_driver
xd31 sel31 g31 vdd vss ramp_p ramp_n ramp_driver
xd32 sel32 g32 vdd vss ramp_p ramp_n ramp_driver
xd33 sel33 g33 vdd vss ramp_p ramp_n ramp_driver
xd34 sel34 g34 vdd vss ramp_p ramp_n ramp_driver
xd35 sel35 g35 vdd vss ramp_p ramp_n ramp_driver

* terminations, t6 making in about 25 ns and t0 breaking in about 80 ns for the step from 0 to 32
* The other terminations are padded. Their select tracks run beside those of t0 and t6, about 9 fF
* apart, and a ramp driver at rest holds its line through about 250 kOhm, so an edge of t6 lifted
* the gate of a conducting t5 by about 0.16 V and out by 6.5 mV. They make at 2 uA (drive 4), as t0
* does: at 0.5 uA a termination's 1 pF took 3.4 us to swing at ss_cold, so the new entry made while
* the new termination was still near its threshold, and the ladder's current went to dump (15 to 16
* read 120 mV, 15 to 3 325 mV). A termination is one unit, so its channel charge at 2 uA is about
* 25 nA at sum. They break at 0.5 uA, last in a change, once no current flows through them.
xd36 sel36 g36 vdd vss ramp_p ramp_n break_driver
xpad36 g36 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, the nfet length would pass 16 um without it
xd37 sel37 g37 vdd vss ramp_p ramp_n ramp_driver drive=4
xpad37 g37 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, so a fast neighbour moves it little
xd38 sel38 g38 vdd vss ramp_p ramp_n ramp_driver drive=4
xpad38 g38 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xd39 sel39 g39 vdd vss ramp_p ramp_n ramp_driver drive=4
xpad39 g39 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xd40 sel40 g40 vdd vss ramp_p ramp_n ramp_driver drive=4
xpad40 g40 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xd41 sel41 g41 vdd vss ramp_p ramp_n ramp_driver drive=4
xpad41 g41 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xd42 sel42 g42 vdd vss skew_driver pwidth=0.42 plength=0.75 nwidth=0.42 nlength=16
xpad42 g42 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xd43 sel43 g43 vdd vss ramp_p ramp_n ramp_driver drive=4
xpad43 g43 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xd44 sel44 g44 vdd vss ramp_p ramp_n ramp_driver drive=4
xpad44 g44 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* wiring
cout out vss 100f
.ends duffel_core

* The analog path: mirror, attenuator, amplifier and trim DAC, with the attenuator's gate lines, the
* steering lines and the trim bits after their drivers. The code sweep drives this level directly,
* since a driver's output rests at a rail once its edge is over.
.subckt duffel_path vdd vss en_i iref dump out steer_dump steer_ladder t0 t1 t2 t3 t4 t5 t6
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22
+ g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39 g40 g41 g42 g43 g44
xmirror vdd vss en_i iref n0 rail steer_dump steer_ladder bias_tia bias_trim sink_mirror
xtia vdd vss dsense sum out bias_tia tia
xatt vdd vss n0 dump dsense sum rail
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22
+ g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39 g40 g41 g42 g43 g44 attenuator
xtrim vdd vss bias_trim sum dump t0 t1 t2 t3 t4 t5 t6 trim_dac
* wiring
csum sum vss 300f
cdump dump vss 200f
.ends duffel_path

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

.subckt make_driver in out vdd vss ramp_p ramp_n
xinv in vss vss vdd vdd in_b sky130_fd_sc_hd__inv_2
xp out in_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ the rule for 0.94 pF
xns bottom in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc out ramp_n bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the bias diode
.ends make_driver

.subckt break_driver in out vdd vss ramp_p ramp_n
xinv in vss vss vdd vdd in_b sky130_fd_sc_hd__inv_2
xps top in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc out ramp_p top vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four bias diodes, the terminations' make
xn out in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ the rule for 0.55 pF
.ends break_driver

* A ramp driver sources and sinks a copy of the ramp bias, 0.5 uA as the bias diodes. It makes at
* drive times that, with a source drive times as wide behind the same switch, and always breaks at
* 0.5 uA. Scaling the sink as well made a mismatch sample's transient at ss_cold stop with a
* timestep too small 2.5 us after en, with nothing moving.
.subckt ramp_driver in out vdd vss ramp_p ramp_n drive=1
xinv in vss vss vdd vdd in_b sky130_fd_sc_hd__inv_1
xps top in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc out ramp_p top vdd sky130_fd_pr__pfet_01v8 w={1*drive} l=2 ad={0.29*drive} as={0.29*drive} pd={2*drive+0.58} ps={2*drive+0.58} $ as the bias diode, times drive
xns bottom in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc out ramp_n bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the bias diode
.ends ramp_driver
