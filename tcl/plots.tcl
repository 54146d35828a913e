#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set out [file join $root doc plots]
set work [file join $root build plots-work]
set corners {tt ss_cold ss_hot ff_hot}
set colors {tt #1f5fbf ss_cold #2a9d4a ss_hot #d9771e ff_hot #b8323a}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc relative {path} {
    global root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# where the runs are
if {$argc > 1} {
    fail "usage: tclsh tcl/plots.tcl \[FOLDER\], where FOLDER/BENCH/CORNER holds each run"
}
set command [dict create]
if {$argc == 1} {
    set runs [file normalize [lindex $argv 0]]
    if {![file isdirectory $runs]} {
        fail "[lindex $argv 0] is not a folder"
    }
    set parts [file split $runs]
    if {[lindex $parts end] eq "spec"} {
        set parts [lrange $parts 0 end-1]
    }
    set source [join [lrange $parts end-1 end] /]
    foreach bench {sweep cal click psrr loop} {
        dict set command $bench "a whole run with\n  signoff run signoff/duffel.toml"
    }
} else {
    set runs ""
    set source "signoff sim"
    set all [join $corners ,]
    foreach bench {sweep click psrr loop} {
        dict set command $bench "the $bench run with\n  signoff sim signoff/duffel.toml $bench --corner $all --samples 0 -j 3"
    }
    dict set command cal "the cal run with\n  signoff sim signoff/duffel.toml cal --corner tt --samples 0"
}

# A gnuplot string of the given lines and a last line naming the runs. gnuplot runs a command
# in backquotes even inside double quotes, so a backquote in a folder's name becomes a quote.
proc heading {args} {
    global source
    set lines [lmap line [list {*}$args "from $source"] {string map {\\ \\\\ \" \\\" ` '} $line}]
    return "\"[join $lines {\n}]\""
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc rerun {bench message} {
    global command
    fail "$message; make [dict get $command $bench]"
}

proc bench_folder {bench} {
    global runs root
    if {$runs eq ""} {
        return [file join $root build signoff duffel.sim.$bench spec $bench]
    }
    return [file join $runs $bench]
}

proc run_path {bench corner name} {
    set path [file join [bench_folder $bench] $corner $name]
    if {![file readable $path]} {
        rerun $bench "[relative $path] is missing"
    }
    return $path
}

proc run_file {bench corner name} {
    return [read_text [run_path $bench $corner $name]]
}

# Mismatch samples run in folders of their own (tt_sample_N), and a corner's folder is read only
# when its deck has the mismatch switch off.
proc nominal {bench corner deck} {
    if {![regexp -line {^\.param MC_MM_SWITCH=0$} [run_file $bench $corner $deck]]} {
        rerun $bench "the $bench run at $corner has mismatch on"
    }
}

proc attenuator {bench} {
    set netlists [file join [file dirname [file dirname [bench_folder $bench]]] netlists]
    if {[file exists [file join $netlists attenuator.schematic.spice]]} {
        return "schematic attenuator"
    }
    set path [file join $netlists attenuator.spice]
    if {[file readable $path] && [regexp {^\* attenuator, extracted} [read_text $path]]} {
        return "extracted attenuator"
    }
    rerun $bench "the $bench run names no attenuator netlist in [relative $netlists]"
}

proc number {value where bench} {
    if {![measure::is_number $value]} {
        rerun $bench "$where: '$value' is not a number"
    }
    return $value
}

# a figure from a run's log
proc figure {bench corner name {log run.log}} {
    set text [run_file $bench $corner $log]
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]} {
        rerun $bench "the $bench run at $corner prints no $name in $log"
    }
    return [number $value "$name of the $bench run at $corner" $bench]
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
            rerun $bench "$where: [llength $fields] columns, not $columns"
        }
        foreach field $fields {
            number $field $where $bench
        }
        lappend rows $fields
    }
    if {[llength $rows] < 10} {
        rerun $bench "$name of the $bench run at $corner holds [llength $rows] rows"
    }
    return $rows
}

# two wrdata vectors against time, checked to share their time column
proc read_pair {bench corner name} {
    set rows {}
    foreach row [read_table $bench $corner $name 4] {
        lassign $row time first other second
        if {$time != $other} {
            rerun $bench "$name of the $bench run at $corner has two time columns that differ"
        }
        lappend rows [list $time $first $second]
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

proc spice_number {value vdd where} {
    if {$value eq "{vdd}"} {
        return $vdd
    }
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(f|p|n|u|m)?$} $value -> mantissa unit]} {
        rerun cal "$where: '$value' is not a plain number or {vdd}"
    }
    set scale [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $unit]
    return [expr {[number $mantissa $where cal] * $scale}]
}

# A source of the cal deck as a list of times and levels, a constant one as a single point.
proc source_points {deck name vdd} {
    set where "source $name of the cal deck at tt"
    if {![regexp -line -nocase "^$name\\s+\\S+\\s+0\\s+(.+)\$" $deck -> value]} {
        rerun cal "the cal deck at tt has no $name"
    }
    set value [string trim $value]
    if {![regexp -nocase {^pwl\s*\((.*)\)$} $value -> list]} {
        return [list 0.0 [spice_number $value $vdd $where]]
    }
    set fields [regexp -all -inline {\S+} $list]
    if {[llength $fields] < 2 || [llength $fields] % 2 != 0} {
        rerun cal "$where: its pwl has [llength $fields] fields"
    }
    set points {}
    set previous ""
    foreach {time level} $fields {
        set time [spice_number $time $vdd $where]
        if {$previous ne "" && $time < $previous} {
            rerun cal "$where: its pwl goes back in time at $time s"
        }
        set previous $time
        lappend points $time [spice_number $level $vdd $where]
    }
    return $points
}

proc level_at {points time} {
    set last_time ""
    foreach {point level} $points {
        if {$time < $point} {
            if {$last_time eq ""} {
                return $level
            }
            return [expr {$last_level + ($level - $last_level) * ($time - $last_time) / ($point - $last_time)}]
        }
        set last_time $point
        set last_level $level
    }
    return $last_level
}

# times at which a source crosses half the supply, each with 1 for a rise and 0 for a fall
proc crossings {points half} {
    set edges {}
    set last_time ""
    foreach {time level} $points {
        if {$last_time ne "" && ($last_level < $half) != ($level < $half)} {
            set at [expr {$last_time + ($half - $last_level) * ($time - $last_time) / ($level - $last_level)}]
            lappend edges $at [expr {$level > $last_level}]
        }
        set last_time $time
        set last_level $level
    }
    return $edges
}

# en, code, mute and recal events of the cal deck, as a sorted list of time and label
proc cal_events {} {
    set deck [run_file cal tt block_cal.spice]
    if {![regexp -line {^\.param vdd=(\S+)$} [run_file cal tt header.spice] -> vdd]} {
        rerun cal "the cal deck at tt sets no vdd"
    }
    set vdd [number $vdd "vdd of the cal deck at tt" cal]
    set half [expr {$vdd / 2.0}]
    set events {}

    foreach {edge rising} [crossings [source_points $deck ven $vdd] $half] {
        lappend events [list $edge [expr {$rising ? "en" : "en low"}]]
    }
    foreach {edge rising} [crossings [source_points $deck vmute $vdd] $half] {
        lappend events [list $edge [expr {$rising ? "mute" : "unmute"}]]
    }
    foreach {edge rising} [crossings [source_points $deck vrecal $vdd] $half] {
        if {$rising} {
            lappend events [list $edge recal]
        }
    }

    # A code is read just past each crossing of any bit, where every bit that moves with it has
    # passed half the supply.
    set bits {}
    set times {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set points [source_points $deck vcode$bit $vdd]
        lappend bits $points
        foreach {edge rising} [crossings $points $half] {
            lappend times $edge
        }
    }
    set previous ""
    foreach time [lsort -real $times] {
        if {$previous ne "" && $time - $previous < 1e-9} {
            continue
        }
        set previous $time
        set code 0
        foreach points $bits {
            set code [expr {2 * $code + ([level_at $points [expr {$time + 1e-10}]] > $half)}]
        }
        lappend events [list $time "code $code"]
    }
    return [lsort -real -index 0 $events]
}

# the step lines of a click run, each a dict, with the step's click
proc click_steps {corner} {
    set steps {}
    set line_number 0
    foreach line [split [run_file click $corner command.log] \n] {
        incr line_number
        if {![string match "step *" $line]} {
            continue
        }
        set pattern {^step (mute|recal|\d+) to (mute|recal|\d+) part (\d+) from (\S+) us to (\S+) us old (\S+) V new (\S+) V outside (\S+) mV reversal (\S+) mV impulse (\S+) nVs$}
        if {![regexp $pattern $line -> first second part from to old new outside reversal impulse]} {
            rerun click "command.log of the click run at $corner, line $line_number, is garbled: \"$line\""
        }
        set where "command.log of the click run at $corner, line $line_number"
        foreach value [list $from $to $old $new $outside $reversal $impulse] {
            number $value $where click
        }
        if {$to <= $from} {
            rerun click "$where: the step ends at $to us, before it starts at $from us"
        }
        lappend steps [dict create name "$first to $second" part $part from $from to $to old $old new $new \
            click [expr {max($outside, $reversal)}]]
    }
    if {[llength $steps] == 0} {
        rerun click "the click run at $corner prints no steps in command.log"
    }
    foreach part [lsort -unique [lmap step $steps {dict get $step part}]] {
        run_path click $corner part$part/click_wave.txt
    }

    # The worst figure is printed in full and each step to 0.01 mV, so they agree to half of that.
    set worst [figure click $corner click_mv command.log]
    set largest [tcl::mathfunc::max {*}[lmap step $steps {dict get $step click}]]
    if {abs($worst - $largest) > 0.006} {
        rerun click "the click run at $corner gives click_mv = $worst, but its largest step is $largest mV"
    }
    return $steps
}

file mkdir $out $work
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed (apt-get install -y gnuplot-nox)"
}

# error per code, over the codes that each run holds
set reach [dict create]
set highest 0.0
set lowest 0.0
foreach corner $corners {
    nominal sweep $corner header.spice
    set text [run_file sweep $corner command.log]
    set last -1
    foreach {match code} [regexp -all -inline -line {^code (\d+) } $text] {
        set last [expr {max($last, $code)}]
    }
    if {$last < 0} {
        rerun sweep "the sweep at $corner prints no code"
    }
    if {[catch {measure::read_errors $text $last} errors]} {
        rerun sweep "the sweep at $corner: $errors"
    }
    set rows {}
    dict for {code error} $errors {
        lappend rows [list $code $error]
        set highest [expr {max($highest, $error)}]
        set lowest [expr {min($lowest, $error)}]
    }
    set table($corner) [write_table error_$corner $rows]
    dict set reach $corner $last
}
set lasts [lsort -unique -integer [dict values $reach]]
set top [lindex $lasts end]
set curves {}
foreach corner $corners {
    set title $corner
    if {[llength $lasts] > 1} {
        append title ", codes 0 to [dict get $reach $corner]"
    }
    lappend curves "'$table($corner)' using 1:2 with lines linewidth 1.5 linecolor rgb '[dict get $colors $corner]' title '$title'"
}
set curves [join $curves ", "]
set panels [list "set title 'codes 0 to $top'\nset xrange \[0:$top\]\nplot $curves"]
if {$top > 127} {
    lappend panels "set title 'codes 0 to 127'\nset xrange \[0:127\]\nset key off\nplot $curves"
}
draw error_corners 640 [expr {[llength $panels] == 1 ? 360 : 480}] "
set multiplot layout [llength $panels],1 title [heading "Error against 0.3125 dB a code, no mismatch, [attenuator sweep]"]
set grid
set xlabel 'code'
set ylabel 'error (dB)'
set key [expr {$highest > -$lowest ? "top" : "bottom"}] left
[join $panels \n]
unset multiplot"

# enable, calibration and code events at typical
nominal cal tt header.spice
set wave [write_table cal_tt [read_pair cal tt cal_wave.txt]]
set arrows {}
foreach {name label} {t_search "first comparison" t_ready ready} {
    set time [expr {[figure cal tt $name command.log] * 1e6}]
    lappend arrows "set arrow from $time, graph 0 to $time, graph 1 nohead dashtype 2 linecolor rgb '#808080'"
    lappend arrows "set label '$label' at $time, graph 0.96 right offset -0.4,0 font ',8'"
}
foreach event [cal_events] {
    lassign $event time label
    set time [expr {$time * 1e6}]
    lappend arrows "set arrow from $time, graph 0 to $time, graph 1 nohead dashtype 3 linecolor rgb '#b0b0b0'"
    lappend arrows "set label '$label' at $time, graph 0.05 rotate by 90 offset -0.5,0 font ',7'"
}
draw cal_tt 640 360 "
set title [heading "Enable, calibration, code, mute and en low at tt, no mismatch, [attenuator cal]"]
set xlabel 'time (us)'
set ylabel 'V'
set autoscale xfix
set grid
set key at graph 0.42, graph 0.84 right
[join $arrows \n]
plot '$wave' using (\$1*1e6):2 with lines linecolor rgb '#1f5fbf' title 'out', \
     '' using (\$1*1e6):(\$3/2) with lines linecolor rgb '#2a9d4a' title 'ready / 2'"

# the largest clicks, at typical and at the corner of the largest click_mv
set worst_corner tt
set worst_click -1.0
foreach corner $corners {
    nominal click $corner header.spice
    set steps($corner) [click_steps $corner]
    set click [figure click $corner click_mv command.log]
    if {$click > $worst_click} {
        set worst_corner $corner
        set worst_click $click
    }
}
set drawn [lsort -unique [list tt $worst_corner]]
foreach corner $drawn {
    set order [lsort -real -decreasing -index 0 [lmap step $steps($corner) {list [dict get $step click] $step}]]
    set largest [lmap entry [lrange $order 0 7] {lindex $entry 1}]
    set waves [dict create]
    set panels {}
    set index 0
    foreach step $largest {
        dict with step {
            if {![dict exists $waves $part]} {
                dict set waves $part [read_pair click $corner part$part/click_wave.txt]
            }
            set window {}
            foreach row [dict get $waves $part] {
                set time [expr {[lindex $row 0] * 1e6}]
                if {$time >= $from - 0.5 && $time <= $to} {
                    lappend window [list [expr {$time - $from}] [lindex $row 1]]
                }
            }
            if {[llength $window] < 10} {
                rerun click "part $part of the click run at $corner holds [llength $window] points around the step $name"
            }
            set path [write_table steps_${corner}_$index $window]
            set span [expr {$to - $from + 0.5}]
            foreach spacing {0.5 1 2 5 10 20 50 100 200 500} {
                if {$spacing >= $span / 6.0} break
            }
            lappend panels [format {
set title '%s, click %.2f mV'
set xrange [-0.5:%.3f]
set xtics %g
plot '%s' using 1:2 with lines linecolor rgb '#1f5fbf', \
     %.6f with lines dashtype 2 linecolor rgb '#808080', \
     %.6f with lines dashtype 2 linecolor rgb '#2a9d4a'} $name $click [expr {$to - $from}] $spacing $path $old $new]
        }
        incr index
    }
    draw steps_$corner 960 540 "
set multiplot layout 2,4 title [heading "The [llength $largest] steps of largest click at $corner, no mismatch, [attenuator click]" "out (V) against time from the step (us), old level dashed grey, new level dashed green"]
set grid
set key off
set format y '%.3f'
[join $panels \n]
unset multiplot"
}

# A corner that no longer has the largest click keeps no picture of its steps.
foreach corner $corners {
    set picture [file join $out steps_$corner.png]
    if {$corner ni $drawn && [file exists $picture]} {
        file delete $picture
        puts "plots: removed doc/plots/steps_$corner.png, since $worst_corner has the largest click"
    }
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
set title [heading "Supply rejection at code 0, no mismatch, [attenuator psrr]"]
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
set multiplot layout 2,1 title [heading "Transimpedance loop gain at code 0 and in the mute network, no mismatch, [attenuator loop]"]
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
