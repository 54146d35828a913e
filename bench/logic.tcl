#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

set sources {}
foreach name {bench/logic_tb.sv rtl/duffel_ctrl.sv rtl/duffel_decode.sv rtl/duffel_model.sv} {
    set path [file join $root $name]
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    lappend sources $path
}
foreach program {iverilog vvp} {
    if {[auto_execok $program] eq ""} {
        fail "$program is not installed"
    }
}

# build
set image [file join $work logic_tb.vvp]
file delete -force $image
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    fail "iverilog failed:\n$message"
}
if {$message ne ""} {
    puts stderr $message
}

# run
set log [file join $work logic.log]
cd $work
if {[catch {exec vvp -n $image > $log 2>@1} message]} {
    fail "vvp failed ($message), see $log"
}

# The summary is the last two lines, and no other line of the bench may hold " = ", because
# signoff would read it as a figure.
set channel [open $log]
set lines {}
foreach line [split [read $channel] \n] {
    if {[string trim $line] ne ""} {
        lappend lines $line
    }
}
close $channel
set figures [dict create]
set notes {}
foreach line $lines {
    if {[string first " = " $line] < 0} {
        if {[dict size $figures] > 0} {
            fail "bench output after its summary in $log: $line"
        }
        lappend notes $line
        continue
    }
    if {![regexp {^(failures|x_after_reset) = ([0-9]+)$} $line -> name value]} {
        fail "garbled summary line in $log: $line"
    }
    if {[dict exists $figures $name]} {
        fail "$name printed twice in $log"
    }
    dict set figures $name $value
}
foreach name {failures x_after_reset} {
    if {![dict exists $figures $name]} {
        fail "no $name in $log"
    }
}

foreach line $notes {
    puts $line
}
foreach name {failures x_after_reset} {
    puts "$name = [dict get $figures $name]"
}
