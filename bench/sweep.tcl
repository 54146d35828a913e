#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl deck.tcl]

proc need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "sweep: $name is not set"
        exit 2
    }
    return $env($name)
}

set work [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set vdd [need SIGNOFF_VDD]

# the last code to simulate: 191 covers every row, and make typ asks for 255
set last [expr {[info exists env(DUFFEL_LAST_CODE)] ? $env(DUFFEL_LAST_CODE) : 191}]
if {![string is integer -strict $last] || $last < 191 || $last > 255} {
    puts stderr "sweep: the last code must be from 191 to 255"
    exit 2
}

# decode from the rtl
set decoder [file join $work sweep_decode.vvp]
exec iverilog -g2012 -o $decoder [file join $root bench sweep_decode.sv] [file join $root rtl duffel_decode.sv]
set networks [deck::read_networks [exec vvp -n $decoder]]

# deck
set deck [file join $work sweep.spice]
set channel [open $deck w]
puts $channel "duffel-attenuator code sweep at dc"
puts $channel ".include $header"
puts $channel ".include $netlist"
set core [deck::core_subcircuits $root]
puts $channel $core
puts $channel [deck::kit_cells $core $netlist]
puts $channel [deck::fixture $vdd]
puts $channel ".control"
puts $channel "set num_threads=1"
puts $channel "option klu noopiter"

# a mute network, steered to dump
puts $channel [deck::set_selects {} [dict get $networks mute] $vdd]
puts $channel [deck::set_level steer $vdd]
puts $channel [deck::trim_search $vdd]
puts $channel "let muted = v(out)"
puts $channel "let offset = 1000 * (v(out) - v(vcm))"
puts $channel {echo "v_mute = $&muted"}
puts $channel {echo "offset_mute_mv = $&offset"}

puts $channel [deck::set_level steer 0]
set previous [dict get $networks mute]
for {set code 0} {$code <= $last} {incr code} {
    set selects [dict get $networks $code]
    puts $channel [deck::set_selects $previous $selects $vdd]
    puts $channel "op"
    puts $channel "let level = v(out)"
    puts $channel "echo \"v_code_$code = \$&level\""
    set previous $selects
}
puts $channel ".endc"
puts $channel ".end"
close $channel

# simulate, with the settings that signoff gives its own decks
deck::write_init $work
set log [file join $work sweep.log]
set notes [file join $work sweep.notes]
cd $work
if {[catch {exec ngspice -b $deck > $log 2> $notes}]} {
    puts stderr "sweep: ngspice failed, see $log and $notes"
    exit 1
}
deck::read_log $notes
set text [deck::read_log $log]
if {[catch {measure::read_sweep $text $last} volts]} {
    puts stderr "sweep: [deck::plain $volts]"
    exit 1
}

# figures
puts "trim_code = [deck::figure $text trim_code]"
puts "offset_mute_mv = [deck::figure $text offset_mute_mv]"
for {set code 0} {$code <= $last} {incr code} {
    if {[catch {measure::code_error $volts $code} error]} {
        puts "code $code error none ([deck::plain $error])"
    } else {
        puts [format "code %d error %+.4f dB" $code $error]
    }
}
foreach {name from to} {err_0_63_db 0 63 err_0_127_db 0 127 err_128_191_db 128 191} {
    if {[catch {measure::worst_error $volts $from $to} worst]} {
        puts "$name not given, because [deck::plain $worst]"
        continue
    }
    puts [format "%s = %.4f" $name [expr {abs([dict get $worst error_db])}]]
    puts "$name is worst at code [dict get $worst code]"
}
