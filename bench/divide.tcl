#!/usr/bin/env tclsh
# writes bench/divide.spice from the controller's decode: tclsh bench/divide.tcl
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl deck.tcl]

set work [file join $root build layout]
file mkdir $work
set decoder [file join $work divide_decode.vvp]
exec iverilog -g2012 -o $decoder [file join $root bench sweep_decode.sv] [file join $root rtl duffel_decode.sv]
set networks [deck::read_networks [exec vvp -n $decoder]]

set lines {}
lappend lines "attenuator division on codes 0 to 63"
lappend lines "* written by bench/divide.tcl from the controller's decode, so run that script again after a change of the decode"
lappend lines ""
lappend lines ".csparam level = {vdd}"
lappend lines ""

set pins "vdd 0 n0 dump dsense sum"
for {set i 0} {$i < 45} {incr i} { append pins " sel$i" }
lappend lines "xattenuator $pins attenuator"
lappend lines ""

lappend lines "* supply"
lappend lines "vsupply supply 0 {vdd}" "rsupply supply vdd 1"
lappend lines ""
lappend lines "* 100 uA sink with its output resistance"
lappend lines "vn0 n0 sink 0" "isink sink 0 100u" "rsink sink 0 1meg"
lappend lines ""
lappend lines "* sum and dump from one 0.6 V source"
lappend lines "vmid mid 0 0.6" "rmid mid common 50" "vsum common sum 0" "vdump common dump 0"
lappend lines ""
lappend lines "* selects, all low until the control block sets them"
for {set i 0} {$i < 45} {incr i} {
    lappend lines "v_sel$i sel${i}_drive 0 0" "r_sel$i sel${i}_drive sel$i 100"
}
lappend lines ""

lappend lines ".control" "set num_threads=1" "let ratio = vector(64)"
set previous [lrepeat 45 0]
for {set code 0} {$code < 64} {incr code} {
    set selects [dict get $networks $code]
    lappend lines "" "* code $code"
    set change [deck::set_selects $previous $selects level]
    if {$change ne ""} { lappend lines $change }
    lappend lines "op" "let ratio\[$code\] = i(vsum) / i(vn0)"
    set previous $selects
}
lappend lines ""
lappend lines "* error against 0.3125 dB a code"
lappend lines "let error = abs(db(ratio) + 0.3125 * vector(64))"
lappend lines "let worst = vecmax(error)" {echo "err_0_63_db = $&worst"}
lappend lines ".endc" "" ".end"

set channel [open [file join $root bench divide.spice] w]
puts $channel [join $lines \n]
close $channel
