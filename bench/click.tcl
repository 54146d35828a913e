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

# The whole set (bench/click_full.txt): every cell boundary both ways, 2 to 3, the jumps that make
# or break the most charge, the steps of the cal deck, mute to and from codes 0 and 2, and recal
# while code 0 plays. Each line of a sequence is one part, a run of its own that starts muted once
# the controller is ready, and the parts run at once.
# CI takes bench/click_sequence.txt, one part: the step that read worst over the whole set at each
# corner (1 to 2 at tt and ff_hot, 2 to 3 at ss_hot, 31 to 32 at ss_cold, doc/click_full.md), an
# unmute (mute to 1) and a recal. make click-full takes the whole set, bench/click_full.txt, through
# DUFFEL_CLICK_FILE.
set sequence_file [file join $root bench click_sequence.txt]
if {[info exists env(DUFFEL_CLICK_FILE)]} {
    set sequence_file $env(DUFFEL_CLICK_FILE)
}
set channel [open $sequence_file r]
set parts {}
foreach line [split [read $channel] \n] {
    if {[string trim $line] ne ""} {
        lappend parts [string trim $line]
    }
}
close $channel
if {[info exists env(DUFFEL_CLICK_SEQUENCE)]} {
    set parts [list $env(DUFFEL_CLICK_SEQUENCE)]
}

# The figure's own check runs once with DUFFEL_CLICK_TIGHT set: reltol ten times tighter and the
# step held to 1 ns.
set step 50n
set options ""
if {[info exists env(DUFFEL_CLICK_TIGHT)]} {
    set step 1n
    set options "reltol=1e-5"
}

set sources [list [file join $root bench click_tb.sv] [file join $root rtl duffel_decode.sv] \
    [file join $root rtl duffel_ctrl.sv]]
set channel [open [file join $root bench click.spice] r]
set template [read $channel]
close $channel
deck::write_init $work

# each part's controller, the times of its entries, and its deck
set decks {}
set schedules {}
for {set part 0} {$part < [llength $parts]} {incr part} {
    set sequence [lindex $parts $part]
    set folder [file join $work part$part]
    file mkdir $folder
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
    set channel [open [file join $folder click_chain.svh] w]
    puts $channel "localparam int STEPS = [llength $entries];"
    puts $channel "localparam logic \[10 * STEPS - 1:0\] CHAIN = {[join [lreverse $entries] {, }]};"
    close $channel

    set controller [file join $folder click_tb.vvp]
    set schedule [file join $folder click_schedule.vvp]
    if {[catch {
        exec iverilog -g2012 -I $folder -s click_tb -o $controller {*}$sources
        exec iverilog -g2012 -I $folder -s click_schedule -o $schedule {*}$sources
        set timing [exec vvp -n $schedule]
    } message]} {
        quit "part $part did not build or run: $message"
    }

    # times of the entries, of the middle trim after a recal, of the first comparison and of the end
    set starts {}
    set trims [dict create]
    set end ""
    set search ""
    foreach line [split $timing \n] {
        if {[regexp {^entry (\d+) ([0-9.]+)$} $line -> index time]} {
            if {$index != [llength $starts]} {
                quit "the schedule of part $part gave entry $index out of order"
            }
            lappend starts [expr {$time * 1e-9}]
        } elseif {[regexp {^trim (\d+) ([0-9.]+)$} $line -> index time]} {
            dict set trims $index [expr {$time * 1e-9}]
        } elseif {[regexp {^search ([0-9.]+)$} $line -> time]} {
            set search [expr {$time * 1e-9}]
        } elseif {[regexp {^done ([0-9.]+)$} $line -> time]} {
            set end [expr {$time * 1e-9}]
        } elseif {[string trim $line] ne ""} {
            quit "the schedule of part $part printed \"$line\""
        }
    }
    if {[llength $starts] != [llength $sequence] || $end eq "" || $search eq ""} {
        quit "the schedule of part $part has [llength $starts] of [llength $sequence] entries"
    }
    lappend schedules [dict create sequence $sequence starts $starts trims $trims end $end search $search]

    # The transient runs to half a microsecond past the end of the last window that a step reads:
    # the end of the sequence, or for a last entry recal the load of the middle trim, since the
    # new calibration after it (about 40 us) is read by no step here; the cal and recal decks run
    # it whole.
    set last [expr {[llength $sequence] - 1}]
    set stop $end
    if {[lindex $sequence $last] eq "recal" && [dict exists $trims $last]} {
        set stop [dict get $trims $last]
    }
    # named without its folder, since ngspice runs in the folder and lower-cases d_cosim's path
    set text [string map [list "{sequence}" [file tail $controller] "{stop}" [format %.3fu [expr {$stop * 1e6 + 0.5}]] \
        "{step}" $step "{options}" $options "{wave}" [file join $folder click_wave.txt] \
        ".include \$ROOT/spice/duffel_core.spice" [deck::core_subcircuits $root]] $template]
    set path [file join $folder click.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {deck::write_block $folder click $path $header $netlist} deck]} {
        quit $deck
    }
    deck::write_init $folder
    lappend decks $folder $deck
}

# the parts at once, each ngspice in its own folder
set script {}
set index 0
foreach {folder deck} $decks {
    append script "(cd '$folder' && ngspice -b '$deck' > click.log 2> click.notes; echo \$? > status) &\n"
}
append script "wait\n"
exec sh -c $script

set worst 0.0
set worst_outside 0.0
set worst_reversal 0.0
set worst_impulse 0.0
set worst_step ""
set part 0
foreach {folder deck} $decks schedule $schedules {
    set channel [open [file join $folder status] r]
    set status [string trim [read $channel]]
    close $channel
    if {[catch {deck::block_result $folder click [expr {$status ne "0"}]} message]} {
        quit "part $part: $message"
    }
    dict with schedule {}

    set times {}
    set values {}
    set rails {}
    set channel [open [file join $folder click_wave.txt] r]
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
        quit "part $part, offset before calibration: $message"
    }
    if {$part == 0} {
        puts "offset_before_mv = [expr {1e3 * $before}]"
    } else {
        puts "part $part offset before calibration [format %.3f [expr {1e3 * $before}]] mV"
    }

    # Each step reads from its entry to the next, or for recal to the load of the middle trim,
    # where the output has reached the muted level with the old trim. A level is the mean of the
    # last 0.45 us before a bound.
    set previous mute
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
        puts [format "step %s to %s part %d from %.3f us to %.3f us old %.5f V new %.5f V outside %.2f mV reversal %.2f mV impulse %.3f nVs" \
            $previous $entry $part [expr {$from * 1e6}] [expr {$to * 1e6}] $old $new $outside $reversal $impulse]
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
    incr part
}
puts "worst step $worst_step"
puts "click_outside_mv = $worst_outside"
puts "click_reversal_mv = $worst_reversal"
puts "click_impulse_nvs = $worst_impulse"
puts "click_mv = $worst"
