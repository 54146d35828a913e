#!/usr/bin/env tclsh
# Rewrites the generated blocks of README.md and doc/datasheet.md from one whole signoff run:
#   tclsh tcl/results.tcl RUN_FOLDER "run description"
# RUN_FOLDER holds build/signoff of that run (its duffel and attenuator folders).
package require Tcl 8.6
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl runs.tcl]

set corners {tt ss_cold ss_hot ff_hot}

proc quit {message} {
    puts stderr "results: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        quit "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# [[spec]] entries of a configuration and the files it includes: name, about, min, max, unit, stretch
proc read_specs {path} {
    global root
    set specs {}
    set entry {}
    foreach line [split [read_text [file join $root $path]] \n] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend specs {*}[read_specs $included]
        } elseif {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> table]} {
            if {[dict size $entry] > 0} {
                lappend specs $entry
            }
            set entry [expr {$table eq "spec" ? [dict create] : {}}]
            set inside [expr {$table eq "spec"}]
        } elseif {[info exists inside] && $inside && [regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            dict set entry $key [string trim $value {"}]
        }
    }
    if {[dict size $entry] > 0} {
        lappend specs $entry
    }
    return $specs
}

proc limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]$unit"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]$unit"
    }
    if {[llength $parts] == 0} {
        return "none (printed)"
    }
    set text [join $parts ", "]
    if {[dict exists $spec stretch]} {
        append text " (stretch)"
    }
    return $text
}

# status words of each row from the run's table.md, keyed by the row's about text
proc read_status {path} {
    set status [dict create]
    foreach line [split [read_text $path] \n] {
        set cells [split [string trim $line |] |]
        if {[llength $cells] < 8} continue
        set about [string trim [lindex $cells 0]]
        set words [string trim [lindex $cells end]]
        if {$about eq "Row" || [string match -* $about]} continue
        dict set status $about $words
    }
    return $status
}

proc number {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {$value == 0} {
        return 0
    }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format "%.${digits}f" $value]
}

proc corner_text {entries} {
    set numbers {}
    foreach entry $entries {
        lappend numbers [lindex $entry 0]
    }
    if {[llength $numbers] == 1} {
        return [number [lindex $numbers 0]]
    }
    set sorted [lsort -real $numbers]
    return "[number [lindex $sorted 0]] to [number [lindex $sorted end]] ([llength $numbers] runs)"
}

# the netlist that a row's figure comes from, in the project's words
proc source_text {row netlist} {
    switch -glob -- $row {
        logic_* {return "model and RTL in Icarus"}
        flow_* {return "routed netlist"}
        model {return "model against transistors"}
        cell_rho {return "extracted attenuator alone"}
    }
    switch -- $netlist {
        schematic {return "transistors, attenuator extracted"}
        layout - extracted {return "extracted"}
        default {quit "row $row has a figure from an unknown netlist: $netlist"}
    }
}

# the planted faults of a run and how each was caught
proc faults {folder} {
    set report [json::json2dict [read_text [file join $folder report.json]]]
    if {![dict exists $report checks faults items]} {
        quit "[file join $folder report.json] has no faults"
    }
    set lines {}
    foreach item [dict get $report checks faults items] {
        # an lvs catch lists every unmatched net, so only its first clause is kept
        set text [lindex [split [dict get $item text] \;] 0]
        lappend lines "| [dict get $item name] | [dict get $item status] | $text |"
    }
    return $lines
}

proc table {configuration folder} {
    global corners
    set specs [read_specs $configuration]
    if {[catch {runs::read_values [file join $folder spec values.csv]} values]} {
        quit $values
    }
    set status [read_status [file join $folder spec table.md]]
    set lines {}
    lappend lines "| Row | Limit | [join $corners { | }] | Figure from | Status |"
    lappend lines "|---|---|[string repeat ---| [llength $corners]]---|---|"
    foreach spec $specs {
        set name [dict get $spec name]
        set about [dict get $spec about]
        set cells [list "$name: $about" [limit_text $spec]]
        set netlist ""
        foreach corner $corners {
            if {[dict exists $values $name] && [dict exists [dict get $values $name] $corner]} {
                set entries [dict get [dict get $values $name] $corner]
                lappend cells [corner_text $entries]
                set netlist [lindex $entries 0 1]
            } else {
                lappend cells ""
            }
        }
        lappend cells [source_text $name $netlist]
        lappend cells [expr {[dict exists $status $about] ? [dict get $status $about] : "not in the run's table"}]
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

proc verdict {folder} {
    set report [json::json2dict [read_text [file join $folder report.json]]]
    if {![dict exists $report verdict]} {
        quit "[file join $folder report.json] has no verdict"
    }
    return [dict get $report verdict]
}

# figures printed as "name = value" in a bench's log
proc log_figures {path names} {
    set text [read_text $path]
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
            quit "$path has no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

proc replace_block {path tag text} {
    set content [read_text $path]
    set start_pattern "<!-- $tag: written by tcl/results.tcl"
    set start [string first $start_pattern $content]
    set stop [string first "<!-- $tag end -->" $content]
    if {$start < 0 || $stop < $start} {
        quit "$path has no block $tag"
    }
    set line_end [string first \n $content $start]
    set content "[string range $content 0 $line_end]$text\n[string range $content $stop end]"
    set channel [open $path w]
    puts -nonewline $channel $content
    close $channel
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tcl/results.tcl RUN_FOLDER \"run description\""
    exit 2
}
lassign $argv runs description

set models [file join $runs duffel]
set drawn [file join $runs attenuator]
set results {}
set whole [verdict $models]
if {$whole ne "PASS"} {
    append whole ", which is not signed off"
}
lappend results "From $description. The whole circuit's configuration ended in SIGNOFF $whole, and the attenuator's own configuration in SIGNOFF [verdict $drawn]. A range is the least and greatest figure over the mismatch samples that a row holds at that corner. \"transistors, attenuator extracted\" is a simulation of the blocks' transistors with the attenuator's capacitance-only extraction, which signoff labels \"on the schematic\" because the other blocks are not drawn."
lappend results ""
lappend results "Whole circuit:"
lappend results ""
lappend results [table signoff/duffel.toml $models]
lappend results ""
lappend results "Attenuator alone, drawn:"
lappend results ""
lappend results [table signoff/attenuator.toml $drawn]
lappend results ""
lappend results "Planted faults, each a patch applied to a copy of the project:"
lappend results ""
lappend results "| Fault | Status | How it was caught |"
lappend results "|---|---|---|"
lappend results {*}[faults $models] {*}[faults $drawn]
set results [join $results \n]

# model
set model_log [file join $models spec model tt command.log]
set names {rho_1 rho_2 rho_3 rho_4 rho_5 rho_6 rho_7 rho_8 full_scale_v offset_before_mv trim_lsb_mv tau_ns cmp_offset_mv model_trim_code model_offset_after_mv agree_db}
set figures [log_figures $model_log $names]
set model {}
lappend model "Fitted at tt in $description:"
lappend model ""
lappend model "| Parameter | Value |"
lappend model "|---|---|"
foreach name $names {
    lappend model "| $name | [dict get $figures $name] |"
}
regexp -line {^agree_db is worst at code (\d+)$} [read_text $model_log] -> worst_code
lappend model ""
lappend model "The model agrees with the transistor sweep within [dict get $figures agree_db] dB over codes 0 to 127, worst at code $worst_code."
set model [join $model \n]

# flow
set flow_log [file join $models spec flow tt command.log]
set figures [log_figures $flow_log {route_violations setup_slack_ns hold_slack_ns}]
set text [read_text $flow_log]
set flow {}
lappend flow "The controller is taken through the stock OpenROAD flow on sky130hd by flow/run.tcl, with a 1 MHz clock, and timed in OpenSTA one corner at a time at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate and the flow's extracted parasitics. The flow's own LVS is left out, because it fails as installed on the platform's netlist of conb_1. In $description:"
lappend flow ""
lappend flow "| Figure | Value |"
lappend flow "|---|---|"
lappend flow "| route violations | [dict get $figures route_violations] |"
foreach corner {slow fast} {
    if {![regexp -line "^$corner setup slack (\\S+) ns, hold slack (\\S+) ns\$" $text -> setup hold]} {
        quit "$flow_log has no slack at $corner"
    }
    lappend flow "| setup and hold slack, $corner (ns) | $setup and $hold |"
}
set flow [join $flow \n]

# figures without a row, at each corner's nominal run
set corners {tt ss_cold ss_hot ff_hot}
set printed {
    sweep command.log err_224_255_db "error on codes 224 to 255 (dB)"
    sweep command.log err_192_255_db "error on codes 192 to 255 (dB)"
    cal command.log out_code0_v "out at code 0 (V)"
    cal command.log offset_before_mv "offset before calibration (mV)"
    cal command.log t_latency_us "code 0 to 32, code to select edge (us)"
    cal command.log t_settle_select_us "code 0 to 32, select edge to 0.1 dB (us)"
    cal command.log pop_enable_mv "largest distance of out from 0.6 V, en to ready (mV)"
    cal command.log pop_disable_mv "largest distance of out from 0.6 V, 2 us after en falls (mV)"
    click command.log click_outside_mv "click bench, largest excursion outside a step's band (mV)"
    click command.log click_reversal_mv "click bench, largest move against a step (mV)"
    click command.log click_impulse_nvs "click bench, largest impulse outside a band (nV s)"
    click command.log recal_click_mv "click bench, recal while a code plays, to the muted level (mV)"
}
set figures_text {}
lappend figures_text "Figures that no row holds, from the nominal runs of $description, with the attenuator extracted:"
lappend figures_text ""
lappend figures_text "| Figure | [join $corners { | }] |"
lappend figures_text "|---[string repeat {|---} [llength $corners]]|"
foreach {bench log name label} $printed {
    set cells {}
    foreach corner $corners {
        set figures [log_figures [file join $models spec $bench $corner $log] [list $name]]
        lappend cells [number [dict get $figures $name]]
    }
    lappend figures_text "| $label | [join $cells { | }] |"
}
set steps {}
foreach corner $corners {
    if {![regexp -line {^worst step (.+)$} [read_text [file join $models spec click $corner command.log]] -> step]} {
        quit "the click bench at $corner names no worst step"
    }
    lappend steps $step
}
lappend figures_text "| click bench, worst step | [join $steps { | }] |"
set figures_text [join $figures_text \n]

# calibration record
set record_text [read_text [file join $root doc cal_record.md]]
set record {}
foreach line [split $record_text \n] {
    if {[string match "|*" $line]} {
        lappend record $line
    } elseif {[llength $record] > 0} {
        break
    }
}
if {[llength $record] < 3} {
    quit "doc/cal_record.md has no summary table"
}
regexp {seed (\d+)} $record_text -> seed
set record [join [linsert $record 0 "The calibration record (doc/cal_record.md, `make cal-record` with seed $seed) runs the controller and the model through 1000 enables at each corner, with the offsets before calibration and of the comparator drawn from the block testbenches' mismatch samples:" ""] \n]

replace_block [file join $root README.md] results $results
replace_block [file join $root doc datasheet.md] results $results
replace_block [file join $root doc datasheet.md] model $model
replace_block [file join $root doc datasheet.md] flow $flow
replace_block [file join $root doc datasheet.md] figures $figures_text
replace_block [file join $root doc datasheet.md] record $record
