#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl deck.tcl]

proc quit {message} {
    puts stderr "click: [deck::plain $message]"
    exit 1
}

set work [deck::need click SIGNOFF_DIR]
set header [deck::need click SIGNOFF_HEADER]
set netlist [deck::need click SIGNOFF_NETLIST]

# Every cell boundary both ways, 2 to 3, the jumps that make or break the most charge, the steps
# of the cal deck, mute to and from codes 0 and 2, and recal while code 0 plays. The sequence
# starts muted, once the controller is ready.
set channel [open [file join $root bench click_sequence.txt] r]
set sequence [string trim [read $channel]]
close $channel
if {[info exists env(DUFFEL_CLICK_SEQUENCE)]} {
    set sequence $env(DUFFEL_CLICK_SEQUENCE)
}

# the sequence for the bench's controller
set entries {}
foreach entry $sequence {
    switch -- $entry {
        mute { lappend entries "10'h100" }
        recal { lappend entries "10'h200" }
        default {
            if {![string is integer -strict $entry] || $entry < 0 || $entry > 255} {
                quit "sequence entry \"$entry\" is not a code, mute or recal"
            }
            lappend entries "10'd$entry"
        }
    }
}
set channel [open [file join $work click_chain.svh] w]
puts $channel "localparam int STEPS = [llength $entries];"
puts $channel "localparam logic \[10 * STEPS - 1:0\] CHAIN = {[join [lreverse $entries] {, }]};"
close $channel

set sources [list [file join $root bench click_tb.sv] [file join $root rtl duffel_decode.sv] \
    [file join $root rtl duffel_ctrl.sv]]
set controller [file join $work click_tb.vvp]
set schedule [file join $work click_schedule.vvp]
if {[catch {
    exec iverilog -g2012 -I $work -s click_tb -o $controller {*}$sources
    exec iverilog -g2012 -I $work -s click_schedule -o $schedule {*}$sources
    set timing [exec vvp -n $schedule]
} message]} {
    quit "the sequence did not build or run: $message"
}

# times of the entries, of the middle trim after a recal, and of the end
set starts {}
set trims [dict create]
set end ""
set search ""
foreach line [split $timing \n] {
    if {[regexp {^entry (\d+) ([0-9.]+)$} $line -> index time]} {
        if {$index != [llength $starts]} {
            quit "the schedule gave entry $index out of order"
        }
        lappend starts [expr {$time * 1e-9}]
    } elseif {[regexp {^trim (\d+) ([0-9.]+)$} $line -> index time]} {
        dict set trims $index [expr {$time * 1e-9}]
    } elseif {[regexp {^search ([0-9.]+)$} $line -> time]} {
        set search [expr {$time * 1e-9}]
    } elseif {[regexp {^done ([0-9.]+)$} $line -> time]} {
        set end [expr {$time * 1e-9}]
    } elseif {[string trim $line] ne ""} {
        quit "the schedule printed \"$line\""
    }
}
if {[llength $starts] != [llength $sequence] || $end eq "" || $search eq ""} {
    quit "the schedule has [llength $starts] of [llength $sequence] entries"
}

# the transient, to half a microsecond past the end
set channel [open [file join $root bench click.spice] r]
set text [read $channel]
close $channel
# The figure's own check runs once with DUFFEL_CLICK_TIGHT set: reltol ten times tighter and the
# step held to 1 ns.
set step 50n
set options ""
if {[info exists env(DUFFEL_CLICK_TIGHT)]} {
    set step 1n
    set options "reltol=1e-5"
}
set text [string map [list "{sequence}" $controller "{stop}" [format %.3fu [expr {$end * 1e6 + 0.5}]] \
    "{step}" $step "{options}" $options \
    ".include \$ROOT/spice/duffel_core.spice" [deck::core_subcircuits $root]] $text]
set deck [file join $work click_deck.spice]
set channel [open $deck w]
puts -nonewline $channel $text
close $channel
deck::write_init $work
cd $work
if {[catch {deck::run_block $work click $deck $header $netlist} message]} {
    quit $message
}

set times {}
set values {}
set rails {}
set channel [open [file join $work click_wave.txt] r]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq ""} continue
    lassign $line time out - rail
    lappend times $time
    lappend values $out
    lappend rails $rail
}
close $channel

# offset before calibration, as the cal deck reads it
if {[catch {
    set before [expr {[measure::average $times $values [expr {$search - 0.3e-6}] [expr {$search - 0.02e-6}]]
        - [measure::average $times $rails [expr {$search - 0.3e-6}] [expr {$search - 0.02e-6}]]}]
} message]} {
    quit "offset before calibration: $message"
}
puts "offset_before_mv = [expr {1e3 * $before}]"

# Each step reads from its entry to the next, or for recal to the load of the middle trim, where
# the output has reached the muted level with the old trim. A level is the mean of the last
# 0.45 us before a bound.
set previous mute
set worst 0.0
set worst_outside 0.0
set worst_reversal 0.0
set worst_impulse 0.0
set worst_step ""
for {set index 0} {$index < [llength $sequence]} {incr index} {
    set entry [lindex $sequence $index]
    set from [lindex $starts $index]
    if {$entry eq "recal"} {
        if {![dict exists $trims $index]} {
            quit "the schedule gave no middle trim after recal"
        }
        set to [dict get $trims $index]
    } elseif {$index + 1 < [llength $starts]} {
        set to [lindex $starts [expr {$index + 1}]]
    } else {
        set to $end
    }
    if {[catch {
        set old [measure::average $times $values [expr {$from - 0.5e-6}] [expr {$from - 0.05e-6}]]
        set new [measure::average $times $values [expr {$to - 0.5e-6}] [expr {$to - 0.05e-6}]]
        set result [measure::click $times $values $from [expr {$to - 0.05e-6}] $old $new]
    } message]} {
        quit "step $previous to $entry: $message"
    }
    set outside [dict get $result outside_mv]
    set reversal [dict get $result reversal_mv]
    set impulse [dict get $result impulse_nvs]
    puts [format "step %s to %s from %.3f us old %.5f V new %.5f V outside %.2f mV reversal %.2f mV impulse %.3f nVs" \
        $previous $entry [expr {$from * 1e6}] $old $new $outside $reversal $impulse]
    set click [expr {max($outside, $reversal)}]
    if {$click > $worst} {
        set worst $click
        set worst_step "$previous to $entry"
    }
    set worst_outside [expr {max($worst_outside, $outside)}]
    set worst_reversal [expr {max($worst_reversal, $reversal)}]
    set worst_impulse [expr {max($worst_impulse, $impulse)}]
    if {$entry eq "recal"} {
        puts "recal_click_mv = $click"
    }
    set previous $entry
}
puts "worst step $worst_step"
puts "click_outside_mv = $worst_outside"
puts "click_reversal_mv = $worst_reversal"
puts "click_impulse_nvs = $worst_impulse"
puts "click_mv = $worst"
