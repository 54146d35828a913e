#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl deck.tcl]

set work [deck::need sweep SIGNOFF_DIR]
set header [deck::need sweep SIGNOFF_HEADER]
set netlist [deck::need sweep SIGNOFF_NETLIST]
set vdd [deck::need sweep SIGNOFF_VDD]

# The last code to simulate: a nominal run takes every code, and a mismatch sample stops at 127,
# since only err_0_127 is held over samples. DUFFEL_LAST_CODE sets it for the model bench (127).
if {[info exists env(DUFFEL_LAST_CODE)]} {
    set last $env(DUFFEL_LAST_CODE)
} elseif {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set last 127
} else {
    set last 255
}
if {![string is integer -strict $last] || $last < 127 || $last > 255} {
    puts stderr "sweep: the last code must be from 127 to 255"
    exit 2
}

# decode from the rtl
set decoder [file join $work sweep_decode.vvp]
exec iverilog -g2012 -o $decoder [file join $root bench sweep_decode.sv] [file join $root rtl duffel_decode.sv]
set networks [deck::read_networks [exec vvp -n $decoder]]

# One transient in backward Euler (gear of order 1) searches the trim on the muted output and then
# steps the codes, one a dwell, and each is read at the end of its dwell. Plain operating points
# take about 1000 iterations each (the trim search of the first cut, eight of them, cost as much
# as the 128 codes of a sample), and a DC sweep that carried each point from the last took about
# 1000 iterations a point, so the search and the codes step in a transient. The truncation
# error test is off (trtol), since only the settled end of each dwell is read. A transient that
# stops with a timestep too small at a code change is started again (below).
set core [deck::core_subcircuits $root]
set circuit [join [list ".include $header" ".include $netlist" $core [deck::kit_cells $core $netlist]] \n]

# The sweep drives the analog path (duffel_path) at its gate lines, past the select drivers: a
# driver's output rests at a rail once its edge is over, and the drivers' slow edges are the click
# and step benches' to judge. The amplifier settles in about 130 ns, so a dwell is 1 us, with steps
# of at most 0.1 us; at tt every code read within 0.002 dB of a sweep with 2 us dwells, while dwells
# of 0.5 us with 0.25 us steps left code 176 0.08 dB short. Edges are 20 ns.
set dwell 1e-6
set step 0.1e-6
set edge 20e-9
set start 1e-6

# The first run searches the trim in its own transient, muted and steered to dump, one slot a
# trial bit and a hold for the code found (deck::trim_search); its codes start after the hold. A
# run started again at a later code starts at once, with the trim found. After a trim change the
# muted output settles with a time constant of about 0.1 us (ss_cold): a 1 us slot leaves a few
# microvolts of a 35 mV trial step, and the 2 us hold settles the muted level, from which every
# code is read, to well under a microvolt. A muted level read after 0.5 us was 10 uV low at
# ss_cold, which moved err_128_191 by 0.1 dB.
set slot 1e-6
set hold 2e-6
set search_end [expr {$::deck::trim_bits * $slot + $hold}]

# The search at the muted state, then codes 0 to last. Returns the deck's text.
proc run_codes {name from trim} {
    global networks last dwell step edge vdd work circuit slot hold search_end
    set start [expr {$from == 0 ? $search_end : $::start}]
    set states [dict create 0 [dict get $networks [expr {$from == 0 ? "mute" : $from}]]]
    set times [list 0.0]
    for {set code $from} {$code <= $last} {incr code} {
        dict set states [dict size $states] [dict get $networks $code]
        lappend times [expr {$start + ($code - $from) * $dwell}]
    }
    set stop [expr {[lindex $times end] + $dwell}]
    set waves [deck::select_waves $states $times $edge $vdd g]
    if {$from == 0} {
        dict set waves steer_dump "pwl(0 $vdd $start $vdd [expr {$start + $edge}] 0)"
        dict set waves steer_ladder "pwl(0 0 $start 0 [expr {$start + $edge}] $vdd)"
    }

    set body [list [deck::path_fixture $vdd $waves $trim] ".options method=gear maxord=1 trtol=10000"]
    lappend body ".control" "set num_threads=1" "option klu noopiter" "save out vcm"
    set tran "tran [expr {$step / 4}] $stop 0 $step"
    if {$from == 0} {
        lappend body [deck::trim_search $vdd $slot $hold $tran]
        lappend body {echo "trim_code = $&trimcode"} "let v_mute = muted" "print v_mute"
        lappend body "let offset_mute_mv = offset" "print offset_mute_mv" "resume"
    } else {
        lappend body $tran
    }
    for {set code $from} {$code <= $last} {incr code} {
        set at [expr {$start + ($code - $from + 1) * $dwell - 5e-9}]
        lappend body "meas tran level$code find v(out) at=$at" "let v_code_$code = level$code" "print v_code_$code"
    }
    lappend body "rusage all" ".endc"

    set channel [open [file join $work $name.spice] w]
    puts $channel "duffel-attenuator code sweep"
    puts $channel $circuit
    puts $channel [join $body \n]
    puts $channel ".end"
    close $channel
    set log [file join $work $name.log]
    set notes [file join $work $name.notes]
    set failed [catch {exec ngspice -b [file join $work $name.spice] > $log 2> $notes}]
    set channel [open $notes]
    set text [read $channel]
    close $channel
    set channel [open $log]
    append text \n [read $channel]
    close $channel
    if {$failed && ![regexp {Timestep too small} $text]} {
        puts stderr "sweep: ngspice failed, see $log and $notes"
        exit 1
    }
    return $text
}

# A transient that stops with a timestep too small is started again from an operating point,
# three codes before the first code that it did not read, because the codes just before such a
# stop can already be off, but always past the first code of the run that stopped: the same deck
# stops at the same place. A run that stops before it reads its first code fails the sweep.
deck::write_init $work
cd $work
set text ""
set from 0
# the first run starts at the MSB's trial, the first step of deck::trim_search
set trim [expr {1 << ($::deck::trim_bits - 1)}]
for {set run 1} {$from <= $last} {incr run} {
    set part [run_codes codes$run $from $trim]
    if {[catch {deck::check_log $part} stopped]} {
        puts stderr "sweep: codes$run: [deck::plain $stopped]"
        exit 1
    }
    if {$run == 1} {
        if {[catch {set trim [expr {int([deck::figure $part trim_code])}]} message]} {
            puts stderr "sweep: [deck::plain $message]"
            exit 1
        }
        append text [join [regexp -all -inline -line {^(?:trim_code|v_mute|offset_mute_mv) = \S+$} $part] \n] \n
    }
    set next $from
    while {$next <= $last && [regexp -line "^v_code_$next = \\S+\$" $part]} {
        incr next
    }
    if {$stopped} {
        if {$next <= $from} {
            puts stderr "sweep: codes$run stopped before it read code $from"
            exit 1
        }
        set next [expr {max($from + 1, $next - 3)}]
        puts stderr "sweep: codes$run stopped, started again at code $next"
    } elseif {$next <= $last} {
        puts stderr "sweep: codes$run read no value for code $next"
        exit 1
    }
    for {set code $from} {$code < $next} {incr code} {
        regexp -line "^v_code_$code = \\S+\$" $part line
        append text $line \n
    }
    set from $next
}

set channel [open [file join $work sweep.values] w]
puts -nonewline $channel $text
close $channel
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
foreach band [measure::bands $last] {
    lassign $band name from to
    if {[catch {measure::worst_error $volts $from $to} worst]} {
        puts "$name not given, because [deck::plain $worst]"
        continue
    }
    puts [format "%s = %.4f" $name [expr {abs([dict get $worst error_db])}]]
    puts "$name is worst at code [dict get $worst code]"
}

# monotonic over the codes held
if {[catch {measure::nonmonotonic_codes $volts $last} failed]} {
    puts stderr "sweep: [deck::plain $failed]"
    exit 1
}
puts "nonmonotonic_codes = [llength $failed]"
puts "first nonmonotonic code: [expr {[llength $failed] > 0 ? [lindex $failed 0] : "none"}]"
