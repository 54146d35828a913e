#!/usr/bin/env tclsh
package require Tcl 8.6

# Summarises a sweep over corners and mismatch samples, from the run folders of signoff sim.
lassign $argv spec seed
set rows {err_0_63_db 0.3 {codes 0 to 63} err_0_127_db 1.0 {codes 0 to 127} err_128_191_db 2.0 {codes 128 to 191, stretch}}
set corners {tt ss_cold ss_hot ff_hot}

set root [file dirname [file dirname [file normalize [info script]]]]
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne ""}]

set failures {}
foreach corner $corners {
    set runs($corner) 0
    set unresolved($corner) 0
    set restarted($corner) 0
    set restarts($corner) 0
    foreach {name limit about} $rows {
        set worst($corner,$name) ""
        set passed($corner,$name) 0
    }
    set worst($corner,low) ""
    set worst($corner,high) ""
    foreach folder [lsort [glob -nocomplain -type d [file join $spec sweep ${corner}_sample_*]]] {
        set sample [lindex [split [file tail $folder] _] end]
        incr runs($corner)
        set log [file join $folder command.log]
        if {![file exists $log]} {
            lappend failures "$corner sample $sample: no output"
            continue
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        set stops [regexp -all -line {^sweep: codes\d+ stopped, started again at code \d+$} $text]
        if {$stops > 0} {
            incr restarted($corner)
            incr restarts($corner) $stops
        }
        foreach {name limit about} $rows {
            if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
                lappend failures "$corner sample $sample: $name not given"
                continue
            }
            if {$value <= $limit} {
                incr passed($corner,$name)
            } else {
                lappend failures "$corner sample $sample: $name = $value dB, above $limit dB"
            }
            if {$worst($corner,$name) eq "" || $value > [lindex $worst($corner,$name) 0]} {
                set worst($corner,$name) [list $value $sample]
            }
        }
        foreach {line code error} [regexp -all -inline -line {^code (\d+) error ([-+]\S+) dB$} $text] {
            set range [expr {$code <= 191 ? "low" : "high"}]
            if {$worst($corner,$range) eq "" || abs($error) > abs([lindex $worst($corner,$range) 0])} {
                set worst($corner,$range) [list $error $code $sample]
            }
        }
        foreach {line code} [regexp -all -inline -line {^code (\d+) error none.*$} $text] {
            if {$code <= 191} {
                lappend failures "$corner sample $sample: $line"
            } else {
                incr unresolved($corner)
            }
        }
    }
}

puts "# Code sweep over mismatch"
puts ""
puts "Written by bench/sweep_full.tcl from the runs of `make sweep-full` (codes 0 to 255, mismatch seed $seed, extracted attenuator) on commit $commit[expr {$dirty ? " with uncommitted changes" : ""}]. It gates nothing."
puts ""
puts "| Corner | Samples | Row | Limit (dB) | Worst (dB) | Worst sample | Samples within |"
puts "|---|---|---|---|---|---|---|"
foreach corner $corners {
    foreach {name limit about} $rows {
        lassign $worst($corner,$name) value sample
        if {$value eq ""} { set value none; set sample - }
        puts "| $corner | $runs($corner) | [string range $name 0 end-3] ($about) | $limit | $value | $sample | $passed($corner,$name) of $runs($corner) |"
    }
}
puts ""
puts "Largest error of a single code. Codes 192 to 255 have no row, because out is then within 0.75 mV of its muted level."
puts ""
puts "| Corner | Codes | Error (dB) | Code | Sample |"
puts "|---|---|---|---|---|"
foreach corner $corners {
    foreach {range label} {low "0 to 191" high "192 to 255"} {
        lassign $worst($corner,$range) error code sample
        if {$error eq ""} { set error none; set code -; set sample - }
        puts "| $corner | $label | $error | $code | $sample |"
    }
}
puts ""
foreach corner $corners {
    if {$unresolved($corner) > 0} {
        puts "At $corner, $unresolved($corner) readings of codes 192 to 255 were at or below the muted level, so they have no finite error."
    }
}
foreach corner $corners {
    if {$runs($corner) == 0} {
        lappend failures "$corner: no runs"
    } elseif {$restarted($corner) > 0} {
        puts "At $corner, $restarted($corner) of $runs($corner) runs stopped with a timestep too small and were started again from an operating point, $restarts($corner) times in all."
    } else {
        puts "At $corner, no run stopped."
    }
}
puts ""
if {[llength $failures] == 0} {
    puts "No sample missed a row, and every run gave every figure."
} else {
    puts "Failures:"
    puts ""
    foreach failure $failures { puts "- $failure" }
}
