#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build signoff]
set out [file join $root doc plots]
file mkdir $out

proc read_file {path} {
    if {![file readable $path]} {
        puts stderr "plots: $path is missing; run the bench first"
        exit 1
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc gnuplot {script} {
    set channel [open "|gnuplot" w]
    puts $channel $script
    close $channel
}

# error per code at typical
set log [read_file [file join $runs duffel.sim.sweep spec sweep tt command.log]]
set table [file join $out error_tt.dat]
set channel [open $table w]
foreach {-> code error} [regexp -all -inline -line {^code (\d+) error ([-+0-9.]+) dB$} $log] {
    puts $channel "$code $error"
}
close $channel
gnuplot "set terminal png size 640,360 font ',10'
set output '[file join $out error_tt.png]'
set xlabel 'code'
set ylabel 'error (dB)'
set xrange \[0:255\]
set grid
set key off
set title 'Error against 0.3125 dB a code, extracted attenuator, tt'
plot '$table' using 1:2 with linespoints pointtype 7 pointsize 0.3"
file delete $table

# enable, calibration and code steps at typical
set wave [file join $runs duffel.sim.cal spec cal tt cal_wave.txt]
read_file $wave
gnuplot "set terminal png size 640,360 font ',10'
set output '[file join $out cal_tt.png]'
set xlabel 'time (us)'
set ylabel 'out (V)'
set grid
set key top left
set title 'Enable, calibration, codes 0, 32, 127, 0, mute, 0, 1, 2 and 3, extracted attenuator, tt'
plot '$wave' using (\$1*1e6):2 with lines title 'out', '' using (\$1*1e6):(\$4/2) with lines title 'ready / 2 (V)'"
