#!/usr/bin/env tclsh
package require Tcl 8.6

# The cal bench: bench/cal.spice, the whole circuit with its controller co-simulated, through
# enable, calibration, codes 0, 32 and 127, a user mute and en low. Its figures are printed as the
# deck prints them.
#
# A mismatch sample feeds only the row offset_after, so a sample's deck (SIGNOFF_SEED set) holds
# the user's mute from power-up, reads the muted output from 28.5 to 28.9 us, a microsecond after
# ready (27.5 us: the calibration counts clock cycles, so ready does not move with the corner),
# and stops at 29 us, instead of reading it after the code steps and a user mute at 64 us. The
# muted output after calibration is the same in both: the mute network, the steer to dump and
# the trim found. This keeps the sixteen sample runs at less than half the length of the whole deck.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl deck.tcl]

proc quit {message} {
    puts stderr "cal: [deck::plain $message]"
    exit 1
}

set work [deck::need cal SIGNOFF_DIR]
set header [deck::need cal SIGNOFF_HEADER]
set netlist [deck::need cal SIGNOFF_NETLIST]
set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]

# The controller is built into the run folder and named there without a path: ngspice lower-cases
# the path in d_cosim's sim_args, which loses a folder whose name has capitals.
set sources [list [file join $root rtl duffel_decode.sv] [file join $root rtl duffel_ctrl.sv] \
    [file join $root rtl duffel_ctrl_cosim.sv]]
if {[catch {exec iverilog -g2012 -o [file join $work duffel_ctrl.vvp] {*}$sources} message]} {
    quit "the controller did not build: $message"
}

set channel [open [file join $root bench cal.spice] r]
set text [read $channel]
close $channel
foreach {from to} [list ".include \$ROOT/spice/duffel_core.spice" [deck::core_subcircuits $root] \
        "\$ROOT/build/rtl/duffel_ctrl.vvp" duffel_ctrl.vvp] {
    if {[string first $from $text] < 0} {
        quit "bench/cal.spice has no \"$from\""
    }
    set text [string map [list $from $to] $text]
}

if {$sample} {
    set control {.control
set num_threads=1
save out vcm ready cclk trim0 trim1 trim2 trim3 trim4 trim5 trim6
* gmin ten times the default, as in the whole deck
option klu gmin=1e-11
tran 50n 29u

meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_search when v(cclk)=0.9 rise=1
let t_before = t_search - 20n
meas tran out_before find v(out) at=$&t_before
meas tran vcm_before find v(vcm) at=$&t_before
let offset_before = 1000 * (out_before - vcm_before)
echo "offset_before_mv = $&offset_before"
let t_ready_us = t_ready * 1e6
echo "t_ready_us = $&t_ready_us"

* the muted output after calibration, with the user's mute held
meas tran vmute avg v(out) from=28.5u to=28.9u
meas tran vcm_mute avg v(vcm) from=28.5u to=28.9u
if t_ready lt 28.4u
  let offset_after = 1000 * (vmute - vcm_mute)
  echo "offset_after_mv = $&offset_after"
else
  echo "cal: ready came after 28.4 us, so the muted window holds no calibrated output"
end
.endc
.end
}
    set start [string first ".control" $text]
    set mute "vmute mute_drive 0 pwl(0 0 60.6u 0 60.602u {vdd})"
    if {$start < 0 || [string first $mute $text] < 0} {
        quit "bench/cal.spice has no control block or no user mute at 60.6 us"
    }
    set text [string map [list $mute "vmute mute_drive 0 {vdd}"] [string range $text 0 [expr {$start - 1}]]]
    append text $control
}

set path [file join $work cal.spice]
set channel [open $path w]
puts -nonewline $channel $text
close $channel
deck::write_init $work
# ngspice runs in the run folder, where the controller is named without a path
cd $work
# The start-up of the trim DAC's bias is at the edge of convergence at the slow corners, where a
# transient can stop with a timestep too small at its sink gate about 2 to 3 us after en. Such a
# run is made once more with gmin raised from 1e-11 to 1e-10, and says so; runs that go through
# are not touched.
if {[catch {deck::run_block $work cal $path $header $netlist} log]} {
    set notes [file join $work cal.notes]
    set stopped 0
    if {[file readable $notes]} {
        set channel [open $notes r]
        set stopped [regexp {Timestep too small} [read $channel]]
        close $channel
    }
    if {!$stopped} {
        quit $log
    }
    set gmin_old "option klu gmin=1e-11"
    if {[string first $gmin_old $text] < 0} {
        quit "the deck has no \"$gmin_old\" to raise"
    }
    puts "cal: the transient stopped with a timestep too small at gmin 1e-11, so it runs again at gmin 1e-10"
    set channel [open $path w]
    puts -nonewline $channel [string map [list $gmin_old "option klu gmin=1e-10"] $text]
    close $channel
    if {[catch {deck::run_block $work cal $path $header $netlist} log]} {
        quit $log
    }
}
# the deck's figures and measures, as ngspice printed them
foreach line [split $log \n] {
    if {[regexp {^[a-z_][a-z0-9_]*\s*=\s*\S+} $line] || [string match "cal: *" $line]} {
        puts $line
    }
}
if {[regexp -line {^cal: ready came after} $log]} {
    exit 1
}
