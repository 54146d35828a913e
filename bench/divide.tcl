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
lappend lines "attenuator division on codes 0 to 255, sum held to the dump sense, one operating point a code"
lappend lines "* written by bench/divide.tcl from the controller's decode, so run that script again after a change of the decode"
lappend lines ""
lappend lines ".csparam level = {vdd}"
lappend lines ""

set pins "vdd 0 n0 dump dsense sum att_rail"
for {set i 0} {$i < 45} {incr i} { append pins " sel$i" }
lappend lines "xattenuator $pins attenuator"
lappend lines ""

lappend lines "* supply"
lappend lines "vsupply supply 0 {vdd}" "rsupply supply vdd 1"
lappend lines ""
lappend lines "* 100 uA sink with its output resistance"
lappend lines "vn0 n0 sink 0" "isink sink 0 100u" "rsink sink 0 1meg"
lappend lines ""
lappend lines "* dump from the 0.6 V source through 50 Ohm"
lappend lines "* Sum is held to the dump sense by a controlled source that stands in for the amplifier, which"
lappend lines "* holds it so. The source only reads dsense, and vsum reads the current into sum."
lappend lines "vmid mid 0 0.6" "rmid mid dump 50" "esum forced 0 dsense 0 1" "vsum forced sum 0"
lappend lines ""
lappend lines "* selects, all low until the control block sets them"
for {set i 0} {$i < 45} {incr i} {
    lappend lines "v_sel$i sel${i}_drive 0 0" "r_sel$i sel${i}_drive sel$i 100"
}
lappend lines ""

lappend lines ".control" "set num_threads=1"
lappend lines "* Each code's operating point is destroyed once read, because 256 kept plots of every node make"
lappend lines "* the run about three times slower."
lappend lines "let ratio = vector(256)" "let error = vector(256)"
set previous [lrepeat 45 0]
for {set code 0} {$code < 256} {incr code} {
    set selects [dict get $networks $code]
    lappend lines "" "* code $code"
    set change [deck::set_selects $previous $selects level]
    if {$change ne ""} { lappend lines $change }
    lappend lines "op" "let rat = i(vsum) / i(vn0)" "let err = db(rat) + [expr {0.3125 * $code}]"
    lappend lines "let ratio\[$code\] = rat" "let error\[$code\] = err"
    lappend lines "echo \"code $code ratio \$&rat error_db \$&err\"" "destroy all"
    set previous $selects
}
lappend lines ""
lappend lines "* worst absolute error against -0.3125 dB a code, over each range of codes"
foreach {name first last} {err_0_63_db 0 63 err_0_127_db 0 127 err_128_191_db 128 191 err_192_255_db 192 255} {
    lappend lines "let worst = vecmax(abs(error\[$first,$last\]))" "echo \"$name = \$&worst\""
}
lappend lines "let last = ratio\[255\]" {echo "ratio_255 = $&last"}
lappend lines ".endc" "" ".end"

set channel [open [file join $root bench divide.spice] w]
puts $channel [join $lines \n]
close $channel
