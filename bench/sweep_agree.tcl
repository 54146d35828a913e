#!/usr/bin/env tclsh
package require Tcl 8.6

# Compares the code sweep of the last `make typ` (or signoff sim sweep at tt) with plain operating
# points of the same circuit, trim and corner, on the codes that bound the rows.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl deck.tcl]
source [file join $root tcl measure.tcl]

set run [file join $root build signoff duffel.sim.sweep spec sweep tt]
foreach name {header.spice cells.spice sweep.values sweep_decode.vvp} {
    if {![file exists [file join $run $name]]} {
        puts stderr "sweep_agree: $run/$name is missing; run make typ first"
        exit 2
    }
}
set channel [open [file join $run sweep.values]]
set swept [read $channel]
close $channel
set volts [measure::read_sweep $swept [expr {[regexp -line {^v_code_255 = } $swept] ? 255 : 191}]]
set trim [deck::figure $swept trim_code]
set vdd [lindex [regexp -inline -line {^\.param vdd=(\S+)} [exec cat [file join $run header.spice]]] 1]
if {$vdd eq ""} { set vdd 1.8 }

set codes {0 32 63 64 127 128 191}
set networks [deck::read_networks [exec vvp -n [file join $run sweep_decode.vvp]]]
set work [file join $root build sweep_agree]
file mkdir $work
set core [deck::core_subcircuits $root]
set netlist [file join $run cells.spice]
set body [list [deck::fixture $vdd {} [expr {int($trim)}]] ".control" "set num_threads=1" "option klu noopiter"]
lappend body [deck::set_selects {} [dict get $networks mute] $vdd] [deck::set_level steer $vdd] "op" "let v_mute = v(out)" "print v_mute"
lappend body [deck::set_level steer 0]
set previous [dict get $networks mute]
foreach code $codes {
    lappend body [deck::set_selects $previous [dict get $networks $code] $vdd] "op" "let v_code_$code = v(out)" "print v_code_$code"
    set previous [dict get $networks $code]
}
lappend body ".endc"
deck::write_init $work
set channel [open [file join $work agree.spice] w]
puts $channel "duffel-attenuator sweep against operating points"
puts $channel [join [list ".include [file join $run header.spice]" ".include $netlist" $core [deck::kit_cells $core $netlist]] \n]
puts $channel [join $body \n]
puts $channel ".end"
close $channel
cd $work
if {[catch {exec ngspice -b agree.spice > agree.log 2> agree.notes}]} {
    puts stderr "sweep_agree: ngspice failed, see $work/agree.log"
    exit 1
}
set channel [open agree.log]
set text [read $channel]
close $channel
set points [dict create mute [deck::figure $text v_mute]]
foreach code $codes { dict set points $code [deck::figure $text v_code_$code] }

puts "trim $trim, corner tt, nominal"
puts "| code | sweep (dB) | operating point (dB) | difference (dB) |"
puts "|---|---|---|---|"
set worst 0.0
foreach code $codes {
    set a [measure::code_error $volts $code]
    set b [measure::code_error $points $code]
    set worst [expr {max($worst, abs($a - $b))}]
    puts [format "| %d | %+.4f | %+.4f | %+.4f |" $code $a $b [expr {$a - $b}]]
}
puts [format "agree_db = %.4f" $worst]
exit [expr {$worst <= 0.01 ? 0 : 1}]
