# duffel_ctrl at 1 MHz; times in ns, loads in pF
set period 1000
create_clock -name clk -period $period [get_ports clk]

# the microcontroller's output buffers, and the comparator's buf_2 on dec
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# code, mute and recal change just after the microcontroller's rising edge
set_input_delay -clock clk -max 20 [get_ports {code[*] mute recal}]
set_input_delay -clock clk -min 1 [get_ports {code[*] mute recal}]

# dec changes after the falling edge, when the comparator evaluates
set_input_delay -clock clk -clock_fall -max 300 [get_ports dec] ;# bench cmp: slowest decision 213 ns (0.2 mV, ss_cold)
set_input_delay -clock clk -clock_fall -min 20 [get_ports dec] ;# no decision before the first stage integrates (24 ns at ff_hot)

# en clears at once and is released through the two-flop synchroniser
set_false_path -from [get_ports en]

# selects, steer, trim and swap reach the analog within 20 ns of their edge, a small part of the settling
set_output_delay -clock clk -clock_fall -max [expr {$period - 20}] [get_ports {sel[*] steer}] ;# a 20 ns budget after the falling edge
set_output_delay -clock clk -clock_fall -min 0 [get_ports {sel[*] steer}]
set_output_delay -clock clk -max [expr {$period - 20}] [get_ports {trim[*] swap}] ;# a 20 ns budget after the rising edge
set_output_delay -clock clk -min 0 [get_ports {trim[*] swap}]

# cclk gates the comparator's clock (nor of clk and cclk inverted): settled before clk falls,
# and changed only after clk has risen
set_output_delay -clock clk -clock_fall -max 1 [get_ports cclk] ;# the inverter ahead of the nor
set_output_delay -clock clk -min 0 -add_delay [get_ports cclk]

# ready is read by the microcontroller on its next rising edge
set_output_delay -clock clk -max 20 [get_ports ready]
set_output_delay -clock clk -min 0 [get_ports ready]

set_load 0.05 [get_ports {sel[*] steer trim[*] swap cclk}] ;# one kit gate at the analog block at the end of up to 300 um of wire
set_load 0.1 [get_ports ready] ;# a longer run to the microcontroller
