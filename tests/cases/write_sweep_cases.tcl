#!/usr/bin/env tclsh
package require Tcl 8.6

set folder [file dirname [file normalize [info script]]]
set mute 0.6013

proc ideal {code} {
    return [expr {0.75 * pow(10.0, -0.3125 * $code / 20.0)}]
}

# levels V(k) - Vmute, each code's given as a ratio to the ideal level of a code
proc write_case {name about changes {drop {}}} {
    global folder mute
    set lines [list "* written by tests/cases/write_sweep_cases.tcl: $about" "Circuit: sweep" "" \
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" [format "v_mute = %.12e" $mute]]
    for {set code 0} {$code <= 255} {incr code} {
        if {$code in $drop} continue
        set level [ideal $code]
        if {[dict exists $changes $code]} {
            lassign [dict get $changes $code] ratio of
            set level [expr {$ratio * [ideal $of]}]
        }
        lappend lines [format "v_code_%d = %.12e" $code [expr {$mute + $level}]]
    }
    lappend lines "ngspice-45 done"
    set channel [open [file join $folder $name] w]
    puts $channel [join $lines \n]
    close $channel
}

# unequal errors in the bands above code 191, in both orders
write_case sweep_bands.txt "ideal steps except V(k) - Vmute at code 210 x 1.1 and code 240 x 0.5" \
    {210 {1.1 210} 240 {0.5 240}}
write_case sweep_bands_reversed.txt "ideal steps except V(k) - Vmute at code 210 x 0.5 and code 240 x 1.1" \
    {210 {0.5 210} 240 {1.1 240}}

# two codes that do not fall, the larger rise first in one and last in the other
write_case sweep_nonmonotonic.txt "ideal steps except V(60) - Vmute equal to code 59's and V(200) - Vmute twice code 199's" \
    {60 {1.0 59} 200 {2.0 199}}
write_case sweep_nonmonotonic_reversed.txt "ideal steps except V(60) - Vmute twice code 59's and V(200) - Vmute equal to code 199's" \
    {60 {2.0 59} 200 {1.0 199}}

# a run that stopped after code 223
set stopped {}
for {set code 224} {$code <= 255} {incr code} {
    lappend stopped $code
}
write_case sweep_truncated.txt "ideal steps without codes 224 to 255, as from a run that stopped there" {} $stopped
