.subckt comparator vdd vss inp inn swap clk q

* input swap
xswap_invert swap vss vss vdd vdd swap_b sky130_fd_sc_hd__inv_1
xpass_n1 inp swap_b plus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 kohm at 0.6 V
xpass_p1 inp swap plus vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, a plain pfet is off at 0.6 V
xpass_n2 inn swap_b minus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_p2 inn swap minus vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_n1 inp swap minus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_p1 inp swap_b minus vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_n2 inn swap plus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_p2 inn swap_b plus vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock
xclock_invert clk vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_2

* first stage
* the tail is a long switch, not a wide one: its few microamperes keep the pair in weak inversion
* and slow the tail's jump at the start of evaluation, which would otherwise kick inp by over
* 0.2 mV through the output impedance of the tia
xtail tail clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a few uA, 25 to 95 ns of integration
xin_plus node_plus plus tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 20 um2 for 3.4 mV pair offset sigma
xin_minus node_minus minus tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xcap_plus node_plus vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF sets the integrated noise
xcap_minus node_minus vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* latch
xlatch_p_plus latch_plus latch_minus node_plus vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt conducts once the first stage passes 0.5 V
xlatch_p_minus latch_minus latch_plus node_minus vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_n_plus latch_plus latch_minus vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ longer than minimum for latch offset
xlatch_n_minus latch_minus latch_plus vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
xreset_node_plus node_plus clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears 0.2 pF well within 500 ns
xreset_node_minus node_minus clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_latch_plus latch_plus clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_latch_minus latch_minus clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch, holds q while both latch nodes are reset low
xset_invert latch_minus vss vss vdd vdd set_b sky130_fd_sc_hd__inv_1
xreset_invert latch_plus vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1
xhold_q set_b q_b vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
xhold_q_b reset_b q vss vss vdd vdd q_b sky130_fd_sc_hd__nand2_1
.ends
