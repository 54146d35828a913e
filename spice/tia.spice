.subckt tia vdd vss inp inn out ibias

* bias
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt keeps ibias near 0.85 V at ss_cold, clear of the sink's compliance
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ two bias units, 20 uA

* cascode bias
xfeed ncas ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one bias unit
xrncas ncas nbias vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kOhm, so the fold nodes sit about 0.4 V up
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice the current density of the bottom cascodes
xpsink pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xnbias
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=16 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ same as the top sources
xrpcas pbias pcas vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm of drain room for the top sources

* input pair
xinp foldp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=2.5 nf=4 ad=46.4 as=69.6 pd=321.2 ps=481.7 $ 800 um2 for 0.54 mV of pair offset sigma
xinn foldn gate tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=2.5 nf=4 ad=46.4 as=69.6 pd=321.2 ps=481.7 $ same as xinp
rgate inn gate 20 $ estimated gate wiring, opened by the loop bench to break the loop

* folded cascode
xsrcn topn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=16 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ strong inversion and 576 um2 keep its offset share near 0.15 mV
xsrcp topp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=16 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ same as xsrcn
xcasn mirror pcas topn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, for headroom above the mirror at ss_cold
xcasp first pcas topp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xcasn
xcascn mirror ncas foldn vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion keeps the fold pole high
xcascp first ncas foldp vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xcascn

* bottom mirror
* its gate is taken from above the cascode, so the fold nodes can sit low and leave the pair 0.5 V at ff_hot
xdiode foldn mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 72 um2 at 20 uA, offset share near 0.3 mV and its pole near 25 MHz
xload foldp mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as xdiode
cfirst first vss 20f $ estimated wiring

* output stage
xdriver out first vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ weak inversion, gm about 1 mS at 65 uA with the full-scale output at ss_hot
xpullup out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=880 l=1 nf=22 ad=127.6 as=139.2 pd=887 ps=967.5 $ 22 bias units, enough for 130 uA of load with 0.14 V across it at ss_hot
cout out vss 50f $ estimated wiring

* compensation
xcc first zero sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, about 22 MHz of gain-bandwidth
xrz zero out vss sky130_fd_pr__res_high_po w=1.41 l=45 $ 10 kOhm puts the zero near 13 MHz, below the fold and mirror poles

* feedback
xrf inn out vss sky130_fd_pr__res_high_po w=1.41 l=31.35 $ 7.5 kOhm at tt
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=43 l=43 $ 3.7 pF, about 60 deg of margin at tt with 7 pF at sum

.ends
