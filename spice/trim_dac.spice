.subckt trim_dac vdd vss ibias sum dump trim0 trim1 trim2 trim3 trim4 trim5 trim6

* A group of N units whose terminals are all common is one set of the unit's three devices with
* m = N and mult = N. The kit scales its mismatch term by 1/sqrt(mult), the spread of the sum of N
* units, and the transient costs a few devices instead of 736.

* reference
* the 10 uA drawn out of ibias runs through 75 units, so ibias is the gate line of every unit and
* settles with the line's 60 pF in about 10 us. it sits at 0.17 V at ss_cold, so the sink behind it
* must hold its current down to that voltage.
xreference_top reference_middle ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=75 mult=75 $ 75 units
xreference_bottom reference_drain ibias reference_middle vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=75 mult=75
xreference_cascode ibias ibias reference_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=75 mult=75 $ lvt on the same gate leaves 0.55 V or more across the source

* sink gate from eight units
* the sum sink copies units, not the ibias current, so an error on the gate line moves both sides
* of the code-64 balance alike.
xsense_top sense_middle ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 8 units
xsense_bottom sense_unit_drain ibias sense_middle vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xsense_unit_cascode sink_gate ibias sense_unit_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xsense_cascode sink_gate sink_cascode_gate sense_drain vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ an eighth of the sink cascode
xsense_sink sense_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ 8 small units, for a fast sink gate; it sets only the balance

* sink cascode gate
xcascode_top cascode_middle ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
xcascode_bottom cascode_drain ibias cascode_middle vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode_cascode sink_cascode_gate ibias cascode_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode_diode sink_cascode_gate sink_cascode_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, lifts the gate to about 0.8 V

* fixed sink of 64 units at sum
xsink_cascode sum sink_cascode_gate sink_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ wide, leaves 0.4 V of the 0.6 V at sum
xsink sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64 mult=64 $ 64 units of the sense sink

* steering
* nmos switches, since sum and dump sit at 0.6 V, where a pmos switch has no overdrive. their width
* follows the bit from bit 3 up: at ss_cold and 1.62 V a 1 um switch for bit 6 left its cascode in
* triode in one mismatch sample, and the 63 to 64 step came out half a unit short.
xinvert0 trim0 vss vss vdd vdd trim0_b sky130_fd_sc_hd__inv_1
xto_sum0 sum trim0 bit0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_dump0 dump trim0_b bit0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert1 trim1 vss vss vdd vdd trim1_b sky130_fd_sc_hd__inv_1
xto_sum1 sum trim1 bit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_dump1 dump trim1_b bit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert2 trim2 vss vss vdd vdd trim2_b sky130_fd_sc_hd__inv_1
xto_sum2 sum trim2 bit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_dump2 dump trim2_b bit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert3 trim3 vss vss vdd vdd trim3_b sky130_fd_sc_hd__inv_1
xto_sum3 sum trim3 bit3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xto_dump3 dump trim3_b bit3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvert4 trim4 vss vss vdd vdd trim4_b sky130_fd_sc_hd__inv_1
xto_sum4 sum trim4 bit4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xto_dump4 dump trim4_b bit4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvert5 trim5 vss vss vdd vdd trim5_b sky130_fd_sc_hd__inv_1
xto_sum5 sum trim5 bit5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xto_dump5 dump trim5_b bit5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinvert6 trim6 vss vss vdd vdd trim6_b sky130_fd_sc_hd__inv_1
xto_sum6 sum trim6 bit6 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xto_dump6 dump trim6_b bit6 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bit sources, 2^k units for bit k
xbit0_top bit0_middle ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
xbit0_bottom bit0_drain ibias bit0_middle vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0_cascode bit0 ibias bit0_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1_top bit1_middle ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 units
xbit1_bottom bit1_drain ibias bit1_middle vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xbit1_cascode bit1 ibias bit1_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xbit2_top bit2_middle ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units
xbit2_bottom bit2_drain ibias bit2_middle vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xbit2_cascode bit2 ibias bit2_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xbit3_top bit3_middle ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 8 units
xbit3_bottom bit3_drain ibias bit3_middle vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xbit3_cascode bit3 ibias bit3_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xbit4_top bit4_middle ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ 16 units
xbit4_bottom bit4_drain ibias bit4_middle vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xbit4_cascode bit4 ibias bit4_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xbit5_top bit5_middle ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ 32 units
xbit5_bottom bit5_drain ibias bit5_middle vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xbit5_cascode bit5 ibias bit5_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xbit6_top bit6_middle ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ 64 units
xbit6_bottom bit6_drain ibias bit6_middle vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
xbit6_cascode bit6 ibias bit6_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
.ends trim_dac
