#!/usr/bin/env tclsh
package require Tcl 8.6

# Summarises a sweep over corners and mismatch samples, from the run folders of signoff sim.
if {$argc != 2} {
    puts stderr "usage: tclsh bench/sweep_full.tcl SPEC_FOLDER SEED"
    exit 2
}
lassign $argv spec seed

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne ""}]

set corners {tt ss_cold ss_hot ff_hot}

# codes, limit in dB and the row that holds it
set bands {
    0 63 0.3 err_0_63
    64 127 1.0 err_0_127
    128 191 2.0 {err_128_191, stretch}
    192 223 1.0 {err_192_223, nominal runs only}
    224 255 none {}
}

set failures {}
foreach corner $corners {
    set runs($corner) 0
    set monotonic($corner) 0
    set restarted($corner) 0
    set restarts($corner) 0
    foreach {first last limit row} $bands {
        set pairs($corner,$first) {}
        set within($corner,$first) 0
    }

    foreach folder [lsort [glob -nocomplain -type d [file join $spec sweep ${corner}_sample_*]]] {
        set sample [lindex [split [file tail $folder] _] end]
        incr runs($corner)
        set log [file join $folder command.log]
        if {![file readable $log]} {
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

        # errors of every code, by band
        if {[catch {measure::read_code_errors $text 255} errors]} {
            lappend failures "$corner sample $sample: $errors"
            continue
        }
        set unresolved [dict keys [dict filter $errors value none]]
        if {[llength $unresolved] > 0} {
            lappend failures "$corner sample $sample: [llength $unresolved] codes with no finite error, the first code [lindex $unresolved 0]"
        }
        foreach {first last limit row} $bands {
            set band {}
            for {set code $first} {$code <= $last} {incr code} {
                lappend band [list $code [dict get $errors $code]]
            }
            lassign [measure::worst_of $band] code error
            lappend pairs($corner,$first) [list [list $code $sample] $error]
            if {$limit eq "none" || $error eq "none"} continue
            if {abs($error) <= $limit} {
                incr within($corner,$first)
            } else {
                lappend failures "$corner sample $sample: codes $first to $last reach $error dB at code $code, beyond $limit dB"
            }
        }

        # monotonic over all 256 codes
        if {![regexp -line {^nonmonotonic_codes = (\d+)$} $text -> count]} {
            lappend failures "$corner sample $sample: nonmonotonic_codes not given"
        } elseif {$count == 0} {
            incr monotonic($corner)
        } else {
            regexp -line {^first nonmonotonic code: (\d+)$} $text -> code
            lappend failures "$corner sample $sample: $count nonmonotonic codes, the first code $code"
        }
    }
}

puts "# Code sweep over mismatch"
puts ""
puts "Written by bench/sweep_full.tcl from the runs of `make sweep-full` (codes 0 to 255, mismatch seed $seed, extracted attenuator) on commit $commit[expr {$dirty ? " with uncommitted changes" : ""}]. It gates nothing."
puts ""
puts "A sample is monotonic when the level of every code from 1 to 255 is below the level of the code before and every code has a finite error. The row monotonic holds this on the nominal sweep only."
puts ""
puts "| Corner | Samples | Monotonic samples | Runs started again |"
puts "|---|---|---|---|"
foreach corner $corners {
    if {$runs($corner) == 0} {
        lappend failures "$corner: no runs"
    }
    puts "| $corner | $runs($corner) | $monotonic($corner) of $runs($corner) | $restarted($corner) of $runs($corner), $restarts($corner) restarts in all |"
}
puts ""
puts "The largest error of a single code in each band, over the samples. A code with no finite error is the worst of its band, and its sample is not within the limit. A run that stopped with a timestep too small was started again from an operating point."
puts ""
puts "| Corner | Codes | Limit (dB) | Worst (dB) | Code | Sample | Samples within |"
puts "|---|---|---|---|---|---|---|"
foreach corner $corners {
    foreach {first last limit row} $bands {
        set limit_text [expr {$limit eq "none" ? "none" : "$limit ($row)"}]
        set count [expr {$limit eq "none" ? "-" : "$within($corner,$first) of $runs($corner)"}]
        if {[llength $pairs($corner,$first)] == 0} {
            puts "| $corner | $first to $last | $limit_text | no sample read | - | - | $count |"
            continue
        }
        lassign [measure::worst_of $pairs($corner,$first)] key error
        lassign $key code sample
        if {$error eq "none"} {
            set error "no finite error"
        }
        puts "| $corner | $first to $last | $limit_text | $error | $code | $sample | $count |"
    }
}
puts ""
if {[llength $failures] == 0} {
    puts "No sample missed a limit, every sample was monotonic, and every run gave every figure."
} else {
    puts "Failures:"
    puts ""
    foreach failure $failures { puts "- $failure" }
}
