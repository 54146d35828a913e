#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set runs [file join $root build signoff]
set out [file join $root doc plots]
set work [file join $root build plots-work]
set corners {tt ss_cold ss_hot ff_hot}
set colors {tt #1f5fbf ss_cold #2a9d4a ss_hot #d9771e ff_hot #b8323a}

set command [dict create]
foreach bench {sweep cal psrr loop} {
    dict set command $bench "signoff sim signoff/duffel.toml $bench --corner [join $corners ,] --samples 0 -j 3"
}
dict set command sweep "DUFFEL_LAST_CODE=255 [dict get $command sweep]"

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc relative {path} {
    global root
    return [string range $path [string length $root/] end]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc run_file {bench corner name} {
    global runs command
    set path [file join $runs duffel.sim.$bench spec $bench $corner $name]
    if {![file readable $path]} {
        fail "[relative $path] is missing; make the $bench run with\n  [dict get $command $bench]"
    }
    return [read_text $path]
}

# Mismatch samples run in folders of their own (tt_sample_N), and a corner's folder is read only
# when its deck has the mismatch switch off.
proc nominal {bench corner deck} {
    global command
    if {![regexp -line {^\.param MC_MM_SWITCH=0$} [run_file $bench $corner $deck]]} {
        fail "the $bench run at $corner has mismatch on; make the nominal run with\n  [dict get $command $bench]"
    }
}

proc attenuator {bench} {
    global runs
    set netlists [file join $runs duffel.sim.$bench netlists]
    if {[file exists [file join $netlists attenuator.schematic.spice]]} {
        return "schematic attenuator"
    }
    set path [file join $netlists attenuator.spice]
    if {[file readable $path] && [regexp {^\* attenuator, extracted} [read_text $path]]} {
        return "extracted attenuator"
    }
    fail "the $bench run names no attenuator netlist in [relative $netlists]"
}

proc number {value where} {
    if {![measure::is_number $value]} {
        fail "$where: '$value' is not a number"
    }
    return $value
}

# a figure from the run's log
proc figure {bench corner name} {
    set text [run_file $bench $corner run.log]
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]} {
        fail "the $bench run at $corner prints no $name"
    }
    return [number $value "$name of the $bench run at $corner"]
}

# wrdata columns, with or without vector names
proc read_table {bench corner name columns} {
    set rows {}
    set line_number 0
    foreach line [split [run_file $bench $corner $name] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$line_number == 1 && ![string is double [lindex $fields 0]]} {
            continue
        }
        set where "$name of the $bench run at $corner, line $line_number"
        if {[llength $fields] != $columns} {
            fail "$where: [llength $fields] columns, not $columns"
        }
        foreach field $fields {
            number $field $where
        }
        lappend rows $fields
    }
    if {[llength $rows] < 10} {
        fail "$name of the $bench run at $corner holds [llength $rows] rows"
    }
    return $rows
}

proc write_table {name rows} {
    global work
    set path [file join $work $name.dat]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Each picture is drawn in the scratch folder and moved into doc/plots only once gnuplot has
# finished without a word on stderr, so a failed plot never replaces a good one.
proc draw {name width height script} {
    global work out
    set picture [file join $work $name.png]
    set commands [file join $work $name.gp]
    file delete $picture
    set channel [open $commands w]
    puts $channel "set terminal pngcairo size $width,$height font ',9' noenhanced"
    puts $channel "set output '$picture'"
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $commands} message]} {
        fail "gnuplot on [relative $commands]: $message"
    }
    if {![file exists $picture] || [file size $picture] == 0} {
        fail "gnuplot wrote no [relative $picture]"
    }
    file rename -force $picture [file join $out $name.png]
    puts "plots: doc/plots/$name.png"
}

proc spice_time {value} {
    if {![regexp {^([-+0-9.eE]+)(u|n)?$} $value -> mantissa unit]} {
        fail "time '$value' in the cal deck is not a plain number of seconds"
    }
    set scale [dict get {"" 1.0 u 1e-6 n 1e-9} $unit]
    return [expr {[number $mantissa "cal deck"] * $scale}]
}

# steps, windows and levels as the cal deck measures them
proc cal_steps {corner} {
    set deck [run_file cal $corner run.sp]
    if {![regexp -line {^foreach step (.+)$} $deck -> names]} {
        fail "the cal run at $corner has no list of steps in its deck"
    }
    set steps {}
    foreach step $names {
        set entry [dict create name $step]
        foreach key {from to old new} {
            if {![regexp -line "^let ${key}_$step = (\\S+)\$" $deck -> value]} {
                fail "the cal deck at $corner gives no ${key}_$step"
            }
            if {$key in {from to}} {
                set value [spice_time $value]
            } else {
                set value [figure cal $corner $value]
            }
            dict set entry $key $value
        }
        dict set entry click [figure cal $corner "click_${step}_mv"]
        lappend steps $entry
    }
    return $steps
}

proc step_label {step} {
    return [join [split $step _] " to "]
}

proc cal_wave {corner} {
    set rows {}
    foreach row [read_table cal $corner cal_wave.txt 4] {
        lassign $row time out other ready
        if {$time != $other} {
            fail "cal_wave.txt of the cal run at $corner has two time columns that differ"
        }
        lappend rows [list $time $out $ready]
    }
    return $rows
}

file mkdir $out $work
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed (apt-get install -y gnuplot-nox)"
}

# error per code
foreach corner $corners {
    nominal sweep $corner header.spice
    if {[catch {measure::read_errors [run_file sweep $corner command.log] 255} errors]} {
        fail "the sweep at $corner: $errors; make it with\n  [dict get $command sweep]"
    }
    set rows {}
    dict for {code error} $errors {
        lappend rows [list $code $error]
    }
    set table($corner) [write_table error_$corner $rows]
}
set curves {}
foreach corner $corners {
    lappend curves "'$table($corner)' using 1:2 with lines linewidth 1.5 linecolor rgb '[dict get $colors $corner]' title '$corner'"
}
set curves [join $curves ", "]
draw error_corners 640 480 "
set multiplot layout 2,1 title 'Error against 0.3125 dB a code, no mismatch, [attenuator sweep]'
set grid
set xlabel 'code'
set ylabel 'error (dB)'
set key bottom left
set title 'codes 0 to 255'
set xrange \[0:255\]
plot $curves
set title 'codes 0 to 191'
set xrange \[0:191\]
set key off
plot $curves
unset multiplot"

# enable, calibration and code steps at typical
nominal cal tt run.sp
set wave [write_table cal_tt [cal_wave tt]]
set marks {}
foreach {name label} {t_en en t_search searches t_ready ready} {
    lappend marks [expr {[figure cal tt $name] * 1e6}] $label
}
set arrows {}
foreach {time label} $marks {
    lappend arrows "set arrow from $time, graph 0 to $time, graph 1 nohead dashtype 2 linecolor rgb '#808080'"
    lappend arrows "set label '$label' at $time, graph 0.96 right offset -0.4,0 font ',8'"
}
foreach step [cal_steps tt] {
    set time [expr {[dict get $step from] * 1e6}]
    lappend arrows "set arrow from $time, graph 0 to $time, graph 0.04 nohead linecolor rgb '#808080'"
    lappend arrows "set label '[step_label [dict get $step name]]' at $time, graph 0.05 rotate by 90 font ',7'"
}
draw cal_tt 640 360 "
set title 'Enable, calibration searches, ready and code steps, no mismatch, [attenuator cal], tt'
set xlabel 'time (us)'
set ylabel 'V'
set autoscale xfix
set grid
set key center left
[join $arrows \n]
plot '$wave' using (\$1*1e6):2 with lines linecolor rgb '#1f5fbf' title 'out', \
     '' using (\$1*1e6):(\$3/2) with lines linecolor rgb '#2a9d4a' title 'ready / 2'"

# steps and their clicks, at typical and at the corner of the largest click
foreach corner {tt ff_hot} {
    nominal cal $corner run.sp
    set rows [cal_wave $corner]
    set panels {}
    foreach step [cal_steps $corner] {
        dict with step {
            set window {}
            foreach row $rows {
                lassign $row time level
                if {$time >= $from - 200e-9 && $time <= $to} {
                    lappend window [list [expr {($time - $from) * 1e9}] $level]
                }
            }
            if {[llength $window] < 10} {
                fail "the cal run at $corner holds [llength $window] points around the step $name"
            }
            set path [write_table steps_${corner}_$name $window]
            lappend panels [format {
set title '%s, click %.1f mV'
set xrange [-200:%.0f]
plot '%s' using 1:2 with lines linecolor rgb '#1f5fbf', \
     %.6f with lines dashtype 2 linecolor rgb '#808080', \
     %.6f with lines dashtype 2 linecolor rgb '#2a9d4a'} [step_label $name] $click [expr {($to - $from) * 1e9}] $path $old $new]
        }
    }
    draw steps_$corner 960 520 "
set multiplot layout 2,4 title \"Code and mute steps at $corner, no mismatch, [attenuator cal]\\nout (V) against time from the code change (ns), old level dashed grey, new level dashed green\"
set grid
set key off
set format y '%.3f'
set xtics 500
[join $panels \n]
unset multiplot"
}

# supply rejection
set curves {}
foreach corner $corners {
    nominal psrr $corner run.sp
    set path [write_table psrr_$corner [read_table psrr $corner psrr_ac.txt 2]]
    set at_1meg [figure psrr $corner psrr_db]
    set color [dict get $colors $corner]
    lappend curves "'$path' using 1:2 with lines linewidth 1.5 linecolor rgb '$color' title '$corner, [format %.1f $at_1meg] dB at 1 MHz'"
    lappend curves "'+' using (1e6):($at_1meg) every ::0::0 with points pointtype 7 pointsize 0.8 linecolor rgb '$color' notitle"
}
draw psrr 640 360 "
set title 'Supply rejection at code 0, no mismatch, [attenuator psrr]'
set xlabel 'frequency (Hz)'
set ylabel 'rejection (dB)'
set logscale x
set format x '%.0s%c'
set autoscale xfix
set grid
set key bottom left
plot [join $curves {, }]"

# transimpedance loop
set gains {}
set phases {}
foreach corner $corners {
    nominal loop $corner run.sp
    set color [dict get $colors $corner]
    foreach {state file dash} {code0 loop_code0.txt 1 mute loop_mute.txt 2} {
        set path [write_table loop_${corner}_$state [read_table loop $corner $file 3]]
        set margin [figure loop $corner pm_${state}_deg]
        set crossing [figure loop $corner ugf_${state}_hz]
        set phase [figure loop $corner phase_${state}_deg]
        set label [expr {$state eq "code0" ? "code 0" : "mute"}]
        lappend gains "'$path' using 1:2 with lines dashtype $dash linewidth 1.5 linecolor rgb '$color' title '$corner $label, [format %.1f $margin] deg'"
        lappend phases "'$path' using 1:3 with lines dashtype $dash linewidth 1.5 linecolor rgb '$color' notitle"
        lappend phases "'+' using ($crossing):($phase) every ::0::0 with points pointtype 7 pointsize 0.7 linecolor rgb '$color' notitle"
    }
}
draw loop 640 480 "
set multiplot layout 2,1 title 'Transimpedance loop gain at code 0 and in the mute network, no mismatch, [attenuator loop]'
set logscale x
set format x '%.0s%c'
set autoscale xfix
set grid
set xlabel 'frequency (Hz)'
set title 'gain, with the phase margin of each curve'
set ylabel 'gain (dB)'
set key top right maxrows 4 font ',8' samplen 2
set offsets 0, 0, graph 0.4, 0
plot [join $gains {, }]
set offsets 0, 0, 0, 0
set title 'phase, dots at the unity-gain frequency'
set ylabel 'phase (deg)'
plot [join $phases {, }]
unset multiplot"
