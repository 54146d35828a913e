.subckt trim_dac_unit vdd gate out
xtop middle gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series act as one 40 um long source, 0.45% current sigma
xbottom drain gate middle vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the kit's bins end at l = 20
xcascode out gate drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt on the same gate leaves 0.55 V or more across the source
.ends

.subckt trim_dac vdd vss ibias sum dump trim0 trim1 trim2 trim3 trim4 trim5 trim6

* reference
* the 10 uA drawn out of ibias runs through 75 units, so ibias is the gate line of every unit and
* settles with the line's 60 pF in about 10 us. it sits at 0.17 V at ss_cold, so the sink behind it
* must hold its current down to that voltage.
xreference0 vdd ibias ibias trim_dac_unit
xreference1 vdd ibias ibias trim_dac_unit
xreference2 vdd ibias ibias trim_dac_unit
xreference3 vdd ibias ibias trim_dac_unit
xreference4 vdd ibias ibias trim_dac_unit
xreference5 vdd ibias ibias trim_dac_unit
xreference6 vdd ibias ibias trim_dac_unit
xreference7 vdd ibias ibias trim_dac_unit
xreference8 vdd ibias ibias trim_dac_unit
xreference9 vdd ibias ibias trim_dac_unit
xreference10 vdd ibias ibias trim_dac_unit
xreference11 vdd ibias ibias trim_dac_unit
xreference12 vdd ibias ibias trim_dac_unit
xreference13 vdd ibias ibias trim_dac_unit
xreference14 vdd ibias ibias trim_dac_unit
xreference15 vdd ibias ibias trim_dac_unit
xreference16 vdd ibias ibias trim_dac_unit
xreference17 vdd ibias ibias trim_dac_unit
xreference18 vdd ibias ibias trim_dac_unit
xreference19 vdd ibias ibias trim_dac_unit
xreference20 vdd ibias ibias trim_dac_unit
xreference21 vdd ibias ibias trim_dac_unit
xreference22 vdd ibias ibias trim_dac_unit
xreference23 vdd ibias ibias trim_dac_unit
xreference24 vdd ibias ibias trim_dac_unit
xreference25 vdd ibias ibias trim_dac_unit
xreference26 vdd ibias ibias trim_dac_unit
xreference27 vdd ibias ibias trim_dac_unit
xreference28 vdd ibias ibias trim_dac_unit
xreference29 vdd ibias ibias trim_dac_unit
xreference30 vdd ibias ibias trim_dac_unit
xreference31 vdd ibias ibias trim_dac_unit
xreference32 vdd ibias ibias trim_dac_unit
xreference33 vdd ibias ibias trim_dac_unit
xreference34 vdd ibias ibias trim_dac_unit
xreference35 vdd ibias ibias trim_dac_unit
xreference36 vdd ibias ibias trim_dac_unit
xreference37 vdd ibias ibias trim_dac_unit
xreference38 vdd ibias ibias trim_dac_unit
xreference39 vdd ibias ibias trim_dac_unit
xreference40 vdd ibias ibias trim_dac_unit
xreference41 vdd ibias ibias trim_dac_unit
xreference42 vdd ibias ibias trim_dac_unit
xreference43 vdd ibias ibias trim_dac_unit
xreference44 vdd ibias ibias trim_dac_unit
xreference45 vdd ibias ibias trim_dac_unit
xreference46 vdd ibias ibias trim_dac_unit
xreference47 vdd ibias ibias trim_dac_unit
xreference48 vdd ibias ibias trim_dac_unit
xreference49 vdd ibias ibias trim_dac_unit
xreference50 vdd ibias ibias trim_dac_unit
xreference51 vdd ibias ibias trim_dac_unit
xreference52 vdd ibias ibias trim_dac_unit
xreference53 vdd ibias ibias trim_dac_unit
xreference54 vdd ibias ibias trim_dac_unit
xreference55 vdd ibias ibias trim_dac_unit
xreference56 vdd ibias ibias trim_dac_unit
xreference57 vdd ibias ibias trim_dac_unit
xreference58 vdd ibias ibias trim_dac_unit
xreference59 vdd ibias ibias trim_dac_unit
xreference60 vdd ibias ibias trim_dac_unit
xreference61 vdd ibias ibias trim_dac_unit
xreference62 vdd ibias ibias trim_dac_unit
xreference63 vdd ibias ibias trim_dac_unit
xreference64 vdd ibias ibias trim_dac_unit
xreference65 vdd ibias ibias trim_dac_unit
xreference66 vdd ibias ibias trim_dac_unit
xreference67 vdd ibias ibias trim_dac_unit
xreference68 vdd ibias ibias trim_dac_unit
xreference69 vdd ibias ibias trim_dac_unit
xreference70 vdd ibias ibias trim_dac_unit
xreference71 vdd ibias ibias trim_dac_unit
xreference72 vdd ibias ibias trim_dac_unit
xreference73 vdd ibias ibias trim_dac_unit
xreference74 vdd ibias ibias trim_dac_unit

* sink gate from eight units
* the sum sink copies units, not the ibias current, so an error on the gate line moves both sides
* of the code-64 balance alike.
xsense0 vdd ibias sink_gate trim_dac_unit
xsense1 vdd ibias sink_gate trim_dac_unit
xsense2 vdd ibias sink_gate trim_dac_unit
xsense3 vdd ibias sink_gate trim_dac_unit
xsense4 vdd ibias sink_gate trim_dac_unit
xsense5 vdd ibias sink_gate trim_dac_unit
xsense6 vdd ibias sink_gate trim_dac_unit
xsense7 vdd ibias sink_gate trim_dac_unit
xsense_cascode sink_gate sink_cascode_gate sense_drain vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ an eighth of the sink cascode
xsense_sink0 sense_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, for a fast sink gate; it sets only the balance
xsense_sink1 sense_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_sink2 sense_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_sink3 sense_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_sink4 sense_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_sink5 sense_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_sink6 sense_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_sink7 sense_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink cascode gate
xcascode_unit vdd ibias sink_cascode_gate trim_dac_unit
xcascode_diode sink_cascode_gate sink_cascode_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, lifts the gate to about 0.8 V

* fixed sink of 64 units at sum
xsink_cascode sum sink_cascode_gate sink_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ wide, leaves 0.4 V of the 0.6 V at sum
xsink0 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink3 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink4 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink5 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink6 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink7 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink8 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink9 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink10 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink11 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink12 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink13 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink14 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink15 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink16 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink17 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink18 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink19 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink20 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink21 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink22 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink23 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink24 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink25 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink26 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink27 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink28 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink29 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink30 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink31 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink32 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink33 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink34 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink35 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink36 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink37 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink38 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink39 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink40 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink41 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink42 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink43 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink44 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink45 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink46 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink47 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink48 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink49 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink50 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink51 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink52 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink53 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink54 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink55 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink56 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink57 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink58 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink59 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink60 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink61 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink62 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink63 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering
* nmos switches, since sum and dump sit at 0.6 V, where a pmos switch has no overdrive
xinvert0 trim0 vss vss vdd vdd trim0_b sky130_fd_sc_hd__inv_1
xto_sum0 sum trim0 bit0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 70 mV at 8.5 uA
xto_dump0 dump trim0_b bit0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert1 trim1 vss vss vdd vdd trim1_b sky130_fd_sc_hd__inv_1
xto_sum1 sum trim1 bit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_dump1 dump trim1_b bit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert2 trim2 vss vss vdd vdd trim2_b sky130_fd_sc_hd__inv_1
xto_sum2 sum trim2 bit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_dump2 dump trim2_b bit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert3 trim3 vss vss vdd vdd trim3_b sky130_fd_sc_hd__inv_1
xto_sum3 sum trim3 bit3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_dump3 dump trim3_b bit3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert4 trim4 vss vss vdd vdd trim4_b sky130_fd_sc_hd__inv_1
xto_sum4 sum trim4 bit4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_dump4 dump trim4_b bit4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert5 trim5 vss vss vdd vdd trim5_b sky130_fd_sc_hd__inv_1
xto_sum5 sum trim5 bit5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_dump5 dump trim5_b bit5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert6 trim6 vss vss vdd vdd trim6_b sky130_fd_sc_hd__inv_1
xto_sum6 sum trim6 bit6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_dump6 dump trim6_b bit6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0
xbit0_0 vdd ibias bit0 trim_dac_unit

* bit 1
xbit1_0 vdd ibias bit1 trim_dac_unit
xbit1_1 vdd ibias bit1 trim_dac_unit

* bit 2
xbit2_0 vdd ibias bit2 trim_dac_unit
xbit2_1 vdd ibias bit2 trim_dac_unit
xbit2_2 vdd ibias bit2 trim_dac_unit
xbit2_3 vdd ibias bit2 trim_dac_unit

* bit 3
xbit3_0 vdd ibias bit3 trim_dac_unit
xbit3_1 vdd ibias bit3 trim_dac_unit
xbit3_2 vdd ibias bit3 trim_dac_unit
xbit3_3 vdd ibias bit3 trim_dac_unit
xbit3_4 vdd ibias bit3 trim_dac_unit
xbit3_5 vdd ibias bit3 trim_dac_unit
xbit3_6 vdd ibias bit3 trim_dac_unit
xbit3_7 vdd ibias bit3 trim_dac_unit

* bit 4
xbit4_0 vdd ibias bit4 trim_dac_unit
xbit4_1 vdd ibias bit4 trim_dac_unit
xbit4_2 vdd ibias bit4 trim_dac_unit
xbit4_3 vdd ibias bit4 trim_dac_unit
xbit4_4 vdd ibias bit4 trim_dac_unit
xbit4_5 vdd ibias bit4 trim_dac_unit
xbit4_6 vdd ibias bit4 trim_dac_unit
xbit4_7 vdd ibias bit4 trim_dac_unit
xbit4_8 vdd ibias bit4 trim_dac_unit
xbit4_9 vdd ibias bit4 trim_dac_unit
xbit4_10 vdd ibias bit4 trim_dac_unit
xbit4_11 vdd ibias bit4 trim_dac_unit
xbit4_12 vdd ibias bit4 trim_dac_unit
xbit4_13 vdd ibias bit4 trim_dac_unit
xbit4_14 vdd ibias bit4 trim_dac_unit
xbit4_15 vdd ibias bit4 trim_dac_unit

* bit 5
xbit5_0 vdd ibias bit5 trim_dac_unit
xbit5_1 vdd ibias bit5 trim_dac_unit
xbit5_2 vdd ibias bit5 trim_dac_unit
xbit5_3 vdd ibias bit5 trim_dac_unit
xbit5_4 vdd ibias bit5 trim_dac_unit
xbit5_5 vdd ibias bit5 trim_dac_unit
xbit5_6 vdd ibias bit5 trim_dac_unit
xbit5_7 vdd ibias bit5 trim_dac_unit
xbit5_8 vdd ibias bit5 trim_dac_unit
xbit5_9 vdd ibias bit5 trim_dac_unit
xbit5_10 vdd ibias bit5 trim_dac_unit
xbit5_11 vdd ibias bit5 trim_dac_unit
xbit5_12 vdd ibias bit5 trim_dac_unit
xbit5_13 vdd ibias bit5 trim_dac_unit
xbit5_14 vdd ibias bit5 trim_dac_unit
xbit5_15 vdd ibias bit5 trim_dac_unit
xbit5_16 vdd ibias bit5 trim_dac_unit
xbit5_17 vdd ibias bit5 trim_dac_unit
xbit5_18 vdd ibias bit5 trim_dac_unit
xbit5_19 vdd ibias bit5 trim_dac_unit
xbit5_20 vdd ibias bit5 trim_dac_unit
xbit5_21 vdd ibias bit5 trim_dac_unit
xbit5_22 vdd ibias bit5 trim_dac_unit
xbit5_23 vdd ibias bit5 trim_dac_unit
xbit5_24 vdd ibias bit5 trim_dac_unit
xbit5_25 vdd ibias bit5 trim_dac_unit
xbit5_26 vdd ibias bit5 trim_dac_unit
xbit5_27 vdd ibias bit5 trim_dac_unit
xbit5_28 vdd ibias bit5 trim_dac_unit
xbit5_29 vdd ibias bit5 trim_dac_unit
xbit5_30 vdd ibias bit5 trim_dac_unit
xbit5_31 vdd ibias bit5 trim_dac_unit

* bit 6
xbit6_0 vdd ibias bit6 trim_dac_unit
xbit6_1 vdd ibias bit6 trim_dac_unit
xbit6_2 vdd ibias bit6 trim_dac_unit
xbit6_3 vdd ibias bit6 trim_dac_unit
xbit6_4 vdd ibias bit6 trim_dac_unit
xbit6_5 vdd ibias bit6 trim_dac_unit
xbit6_6 vdd ibias bit6 trim_dac_unit
xbit6_7 vdd ibias bit6 trim_dac_unit
xbit6_8 vdd ibias bit6 trim_dac_unit
xbit6_9 vdd ibias bit6 trim_dac_unit
xbit6_10 vdd ibias bit6 trim_dac_unit
xbit6_11 vdd ibias bit6 trim_dac_unit
xbit6_12 vdd ibias bit6 trim_dac_unit
xbit6_13 vdd ibias bit6 trim_dac_unit
xbit6_14 vdd ibias bit6 trim_dac_unit
xbit6_15 vdd ibias bit6 trim_dac_unit
xbit6_16 vdd ibias bit6 trim_dac_unit
xbit6_17 vdd ibias bit6 trim_dac_unit
xbit6_18 vdd ibias bit6 trim_dac_unit
xbit6_19 vdd ibias bit6 trim_dac_unit
xbit6_20 vdd ibias bit6 trim_dac_unit
xbit6_21 vdd ibias bit6 trim_dac_unit
xbit6_22 vdd ibias bit6 trim_dac_unit
xbit6_23 vdd ibias bit6 trim_dac_unit
xbit6_24 vdd ibias bit6 trim_dac_unit
xbit6_25 vdd ibias bit6 trim_dac_unit
xbit6_26 vdd ibias bit6 trim_dac_unit
xbit6_27 vdd ibias bit6 trim_dac_unit
xbit6_28 vdd ibias bit6 trim_dac_unit
xbit6_29 vdd ibias bit6 trim_dac_unit
xbit6_30 vdd ibias bit6 trim_dac_unit
xbit6_31 vdd ibias bit6 trim_dac_unit
xbit6_32 vdd ibias bit6 trim_dac_unit
xbit6_33 vdd ibias bit6 trim_dac_unit
xbit6_34 vdd ibias bit6 trim_dac_unit
xbit6_35 vdd ibias bit6 trim_dac_unit
xbit6_36 vdd ibias bit6 trim_dac_unit
xbit6_37 vdd ibias bit6 trim_dac_unit
xbit6_38 vdd ibias bit6 trim_dac_unit
xbit6_39 vdd ibias bit6 trim_dac_unit
xbit6_40 vdd ibias bit6 trim_dac_unit
xbit6_41 vdd ibias bit6 trim_dac_unit
xbit6_42 vdd ibias bit6 trim_dac_unit
xbit6_43 vdd ibias bit6 trim_dac_unit
xbit6_44 vdd ibias bit6 trim_dac_unit
xbit6_45 vdd ibias bit6 trim_dac_unit
xbit6_46 vdd ibias bit6 trim_dac_unit
xbit6_47 vdd ibias bit6 trim_dac_unit
xbit6_48 vdd ibias bit6 trim_dac_unit
xbit6_49 vdd ibias bit6 trim_dac_unit
xbit6_50 vdd ibias bit6 trim_dac_unit
xbit6_51 vdd ibias bit6 trim_dac_unit
xbit6_52 vdd ibias bit6 trim_dac_unit
xbit6_53 vdd ibias bit6 trim_dac_unit
xbit6_54 vdd ibias bit6 trim_dac_unit
xbit6_55 vdd ibias bit6 trim_dac_unit
xbit6_56 vdd ibias bit6 trim_dac_unit
xbit6_57 vdd ibias bit6 trim_dac_unit
xbit6_58 vdd ibias bit6 trim_dac_unit
xbit6_59 vdd ibias bit6 trim_dac_unit
xbit6_60 vdd ibias bit6 trim_dac_unit
xbit6_61 vdd ibias bit6 trim_dac_unit
xbit6_62 vdd ibias bit6 trim_dac_unit
xbit6_63 vdd ibias bit6 trim_dac_unit
.ends
