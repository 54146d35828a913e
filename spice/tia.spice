.subckt tia vdd vss inp inn out ibias

* bias
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt keeps ibias near 0.85 V at ss_cold, clear of the sink's compliance
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ two bias units, 20 uA

* input pair
xinp first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=2.5 nf=4 ad=46.4 as=69.6 pd=321.2 ps=481.7 $ 800 um2 for 0.54 mV of pair offset sigma
xinn mirror gate tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=2.5 nf=4 ad=46.4 as=69.6 pd=321.2 ps=481.7 $ same as xinp
rgate inn gate 20 $ estimated gate wiring, opened by the loop bench to break the loop

* load mirror
xdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low gm and 32 um2 hold its offset share near 0.5 mV
xload first mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xdiode
cfirst first vss 20f $ estimated wiring

* output stage
xdriver out first vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ weak inversion, gm about 1 mS at 65 uA with the full-scale output at ss_hot
xpullup out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=24 ad=139.2 as=150.8 pd=967 ps=1047.5 $ 24 bias units, so about 200 uA remain with only 0.15 V across it at ss_hot full scale
cout out vss 50f $ estimated wiring

* compensation
xcc first zero sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, about 22 MHz of gain-bandwidth
xrz zero out vss sky130_fd_pr__res_high_po w=1.41 l=35 $ 8 kOhm puts the zero near 17 MHz in the left half plane, for phase lead at crossover

* feedback
xrf inn out vss sky130_fd_pr__res_high_po w=1.41 l=31.35 $ 7.5 kOhm at tt
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 2.9 pF, a zero against the pole of rf with the 4 to 7 pF at sum

.ends
