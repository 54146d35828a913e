#!/usr/bin/env tclsh
# writes the calibration record in markdown: tclsh bench/cal_record.tcl SIGNOFF_FOLDER SEED
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl runs.tcl]
set corners {tt ss_cold ss_hot ff_hot}
set draws 1000
set limit_mv 2.0

if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 1]]} {
    puts stderr "usage: tclsh bench/cal_record.tcl SIGNOFF_FOLDER SEED"
    exit 2
}
lassign $argv folder seed

proc quit {message} {
    puts stderr "cal_record: $message"
    exit 1
}

# values of one row at one corner, read by runs::read_values; their mismatch samples are noted
proc row_values {values row corner} {
    global samples
    if {![dict exists $values $row $corner]} {
        quit "the spread has no $row at $corner"
    }
    set numbers {}
    foreach entry [dict get $values $row $corner] {
        lassign $entry value netlist sample
        if {![string is double -strict $value]} {
            quit "$row at $corner is not a number: $value"
        }
        if {$sample ne ""} {
            lappend samples($row) $sample
        }
        lappend numbers $value
    }
    return $numbers
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# a normal draw by the Box-Muller transform
proc normal {} {
    return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}]
}

# model in icarus
set work [file join $root build cal_record]
file mkdir $work
set sources [list [file join $root bench cal_record_tb.sv]]
foreach file {duffel_ctrl.sv duffel_decode.sv duffel_model.sv} {
    lappend sources [file join $root rtl $file]
}
if {[catch {exec iverilog -g2012 -o [file join $work cal_record_tb.vvp] {*}$sources 2>@1} message]} {
    quit "icarus failed: $message"
}

foreach bench {amp cmp_offset cmp} {
    if {[catch {runs::read_values [file join $folder spread.sim.$bench spec values.csv]} spread_values($bench)]} {
        quit $spread_values($bench)
    }
}

expr {srand($seed)}
set summary {}
set outliers {}
foreach corner $corners {
    set before [row_values $spread_values(amp) offset_before $corner]
    set offsets [row_values $spread_values(cmp_offset) cmp_offset $corner]
    set lsb [mean [row_values $spread_values(amp) trim_lsb $corner]]
    set noise [mean [row_values $spread_values(cmp) cmp_noise $corner]]
    set spread [dict create \
        before_mean [mean $before] before_sigma [sigma $before] \
        offset_mean [mean $offsets] offset_sigma [sigma $offsets]]

    set channel [open [file join $work $corner.params] w]
    puts $channel "trim_lsb [expr {1e-3 * $lsb}]"
    puts $channel "cmp_noise [expr {1e-6 * $noise}]"
    close $channel

    set channel [open [file join $work $corner.draws] w]
    set inputs {}
    for {set draw 0} {$draw < $draws} {incr draw} {
        set offset_before [expr {[dict get $spread before_mean] + [dict get $spread before_sigma] * [normal]}]
        set cmp_offset [expr {[dict get $spread offset_mean] + [dict get $spread offset_sigma] * [normal]}]
        lappend inputs [list $offset_before $cmp_offset]
        puts $channel [format "%.6e %.6e %d" [expr {1e-3 * $offset_before}] [expr {1e-3 * $cmp_offset}] [expr {$draw + 1}]]
    }
    close $channel

    if {[catch {exec vvp -n [file join $work cal_record_tb.vvp] +duffel_params=[file join $work $corner.params] \
            +draws=[file join $work $corner.draws]} text]} {
        quit "the model failed at $corner: $text"
    }
    set residuals {}
    set beyond 0
    foreach line [split $text \n] {
        if {[regexp {^draw (\d+) trim (\d+) residual_mv (\S+)$} $line -> draw trim residual]} {
            lappend residuals $residual
            if {abs($residual) > $limit_mv} {
                incr beyond
                lassign [lindex $inputs $draw] offset_before cmp_offset
                lappend outliers [list $corner $draw $offset_before $cmp_offset $trim $residual]
            }
        }
    }
    if {[llength $residuals] != $draws} {
        quit "the model gave [llength $residuals] of $draws draws at $corner"
    }
    lappend summary [list $corner [llength $before] $spread $lsb $noise [mean $residuals] [sigma $residuals] \
        [tcl::mathfunc::min {*}$residuals] [tcl::mathfunc::max {*}$residuals] $beyond]
}

# record
puts "# Calibration record"
puts ""
set before_samples [lsort -integer -unique $samples(offset_before)]
set offset_samples [lsort -integer -unique $samples(cmp_offset)]
if {[catch {exec git -C $root describe --always --dirty} commit]} {
    quit "cannot name the commit: $commit"
}
puts "This record is written by bench/cal_record.tcl (`make cal-record`, seed $seed, on commit $commit) and is not edited by hand. It runs the controller and the real-number model in Icarus through $draws enables at each corner, each with its own draw of the output offset before calibration and of the comparator's offset, and reads the residual output offset in user mute after calibration. The draws are normal, with the mean and standard deviation of the block benches' mismatch samples at that corner: the offset before calibration from the transimpedance and trim bench (amp), and the comparator offset from its ramp bench (cmp_offset), each over the samples given in the table (mismatch samples [lindex $before_samples 0] to [lindex $before_samples end] and [lindex $offset_samples 0] to [lindex $offset_samples end]). The trim step is the nominal one of the amp bench, and the comparator noise is the nominal .noise estimate of the cmp bench, applied as a normal draw at every decision. The model is described in the datasheet."
puts ""
puts "| Corner | Samples | Offset before, mean and sigma (mV) | Comparator offset, mean and sigma (mV) | Trim step (mV) | Comparator noise (uV rms) | Residual mean (mV) | Residual sigma (mV) | Least (mV) | Greatest (mV) | Beyond 2 mV |"
puts "|---|---|---|---|---|---|---|---|---|---|---|"
foreach entry $summary {
    lassign $entry corner count spread lsb noise average deviation least greatest beyond
    puts [format "| %s | %d | %.2f, %.2f | %.2f, %.2f | %.3f | %.0f | %+.3f | %.3f | %+.3f | %+.3f | %d of %d |" \
        $corner $count [dict get $spread before_mean] [dict get $spread before_sigma] \
        [dict get $spread offset_mean] [dict get $spread offset_sigma] $lsb $noise $average $deviation \
        $least $greatest $beyond $draws]
}
puts ""
if {[llength $outliers] == 0} {
    puts "No draw left more than $limit_mv mV."
} else {
    puts "Every draw that left more than $limit_mv mV:"
    puts ""
    puts "| Corner | Draw | Offset before (mV) | Comparator offset (mV) | Trim | Residual (mV) |"
    puts "|---|---|---|---|---|---|"
    foreach entry $outliers {
        lassign $entry corner draw offset_before cmp_offset trim residual
        puts [format "| %s | %d | %+.2f | %+.2f | %d | %+.3f |" $corner $draw $offset_before $cmp_offset $trim $residual]
    }
}
