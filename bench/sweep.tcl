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

# Two decks: the trim search by operating points, then every code in one transient from there.
# An operating point of the whole circuit takes hundreds of iterations, while a transient step
# takes a few, so the codes are stepped in time and each is read at the end of its dwell.
set core [deck::core_subcircuits $root]
set circuit [join [list ".include $header" ".include $netlist" $core [deck::kit_cells $core $netlist]] \n]

proc write_deck {path body} {
    global circuit
    set channel [open $path w]
    puts $channel "duffel-attenuator code sweep"
    puts $channel $circuit
    puts $channel $body
    puts $channel ".end"
    close $channel
}

proc simulate {name} {
    global work
    set log [file join $work $name.log]
    set notes [file join $work $name.notes]
    if {[catch {exec ngspice -b [file join $work $name.spice] > $log 2> $notes}]} {
        puts stderr "sweep: ngspice failed, see $log and $notes"
        exit 1
    }
    deck::read_log $notes
    return [deck::read_log $log]
}

deck::write_init $work
cd $work

# trim search on the mute network, steered to dump
set body [list [deck::fixture $vdd] ".control" "set num_threads=1" "option klu noopiter"]
lappend body [deck::set_selects {} [dict get $networks mute] $vdd] [deck::set_level steer $vdd]
lappend body [deck::trim_search $vdd]
lappend body "let muted = v(out)" "let offset = 1000 * (v(out) - v(vcm))"
lappend body {echo "v_mute = $&muted"} {echo "offset_mute_mv = $&offset"} ".endc"
write_deck [file join $work search.spice] [join $body \n]
set search [simulate search]
set trim [deck::figure $search trim_code]

# codes 0 to last in time, with the trim found
set dwell 0.3e-6
set first 0.5e-6
set edge 2e-9
set times {}
for {set code 0} {$code <= $last} {incr code} {
    lappend times [expr {$code == 0 ? 0.0 : $first + ($code - 1) * $dwell}]
}
set stop [expr {[lindex $times end] + $dwell}]
set body [list [deck::fixture $vdd [deck::select_waves $networks $times $edge $vdd] [expr {int($trim)}]]]
lappend body ".control" "set num_threads=1" "option klu" "save out" "tran 10n $stop 0 30n"
for {set code 0} {$code <= $last} {incr code} {
    set at [expr {($code < $last ? [lindex $times [expr {$code + 1}]] : $stop) - 5e-9}]
    lappend body "meas tran level$code find v(out) at=$at" "echo \"v_code_$code = \$&level$code\""
}
lappend body ".endc"
write_deck [file join $work codes.spice] [join $body \n]
set text "$search\n[simulate codes]"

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
