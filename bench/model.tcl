#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl deck.tcl]

proc quit {message} {
    puts stderr "model: [deck::plain $message]"
    exit 1
}

set work [deck::need model SIGNOFF_DIR]
set header [deck::need model SIGNOFF_HEADER]
set netlist [deck::need model SIGNOFF_NETLIST]
set last 127

deck::write_init $work
cd $work

# block benches
set figures [dict create]
foreach {name names} {
    cells {rho_1 rho_2 rho_3 rho_4 rho_5 rho_6 rho_7 rho_8}
    amp {offset_before_mv trim_lsb_mv full_scale_v tau_ns}
    cmp_offset {cmp_offset_mv}
} {
    if {[catch {
        set text [deck::run_block $work $name [file join $root bench $name.spice] $header $netlist]
        foreach figure $names {
            dict set figures $figure [deck::figure $text $figure]
        }
    } message]} {
        quit $message
    }
}

set params [dict create \
    vcm 0.6 \
    full_scale [dict get $figures full_scale_v] \
    offset_before [expr {1e-3 * [dict get $figures offset_before_mv]}] \
    trim_lsb [expr {1e-3 * [dict get $figures trim_lsb_mv]}] \
    tau [expr {1e-9 * [dict get $figures tau_ns]}] \
    cmp_offset [expr {1e-3 * [dict get $figures cmp_offset_mv]}] \
    cmp_noise 0.0]
for {set k 1} {$k <= 8} {incr k} {
    dict set params rho$k [dict get $figures rho_$k]
}
set channel [open [file join $work model.params] w]
dict for {name value} $params {
    puts $channel "$name $value"
}
close $channel

# model in icarus, calibrated by the controller, then codes 0 to 127 and mute
set sources [list [file join $root bench model_tb.sv]]
foreach file {duffel_ctrl.sv duffel_decode.sv duffel_model.sv} {
    lappend sources [file join $root rtl $file]
}
if {[catch {
    exec iverilog -g2012 -o [file join $work model_tb.vvp] {*}$sources 2>@1
    set model_text [exec vvp -n [file join $work model_tb.vvp] +duffel_params=[file join $work model.params]]
} message]} {
    quit "icarus failed: $message"
}
if {[regexp -line {^model: .*$} $model_text problem]} {
    quit $problem
}

# transistor sweep at the same corner, in its own folder
set sweep_dir [file join $work sweep]
file mkdir $sweep_dir
set env(SIGNOFF_DIR) $sweep_dir
set env(DUFFEL_LAST_CODE) $last
if {[catch {exec tclsh [file join $root bench sweep.tcl] 2> [file join $sweep_dir sweep.notes]} sweep_text]} {
    quit "the transistor sweep failed: [string range $sweep_text 0 400]"
}

# errors of both against 0.3125 dB a code
if {[catch {
    set volts [measure::read_sweep $model_text $last]
    set errors [measure::read_errors $sweep_text $last]
    for {set code 0} {$code <= $last} {incr code} {
        puts [format "code %d model %+.4f dB transistors %+.4f dB" $code \
            [measure::code_error $volts $code] [dict get $errors $code]]
    }
    set agreement [measure::agreement $volts $errors $last]
} message]} {
    quit $message
}

# fitted parameters and agreement
foreach name {rho_1 rho_2 rho_3 rho_4 rho_5 rho_6 rho_7 rho_8 full_scale_v offset_before_mv trim_lsb_mv tau_ns cmp_offset_mv} {
    puts "$name = [dict get $figures $name]"
}
puts "model_trim_code = [deck::figure $model_text trim_code]"
puts "model_offset_after_mv = [deck::figure $model_text offset_after_mv]"
puts [format "agree_db = %.4f" [expr {abs([dict get $agreement difference_db])}]]
puts "agree_db is worst at code [dict get $agreement code]"
