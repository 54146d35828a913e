#!/usr/bin/env tclsh
# writes doc/wiring.md from the wire list that layout/attenuator.tcl leaves in build/layout: make wiring
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl deck.tcl]
set work [file join $root build wiring]
file mkdir $work

proc fail {message} {
    puts stderr "wiring: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "$path is missing; make it with make build/layout/attenuator.gds" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# wire list

set elements {}
set units {}
set wires {}
set ports {}
foreach line [split [string trim [read_text [file join $root build layout wiring.txt]]] \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        element {
            if {[llength $words] != 6} { fail "garbled element line: $line" }
            dict set elements [lindex $words 1] [lrange $words 2 end]
        }
        unit {
            if {[llength $words] != 4} { fail "garbled unit line: $line" }
            lappend units [lrange $words 1 end]
        }
        wire {
            if {[llength $words] != 6 || ![string is double -strict [lindex $words 5]]} { fail "garbled wire line: $line" }
            lappend wires [lrange $words 1 end]
        }
        resistor {
            if {[llength $words] != 5 || ![string is double -strict [lindex $words 4]]} { fail "garbled resistor line: $line" }
            lassign $words - name a b ohms
            if {$name ne "rsense"} { lappend wires [list $name kit $a $b $ohms] }
        }
        port {
            if {[llength $words] != 3} { fail "garbled port line: $line" }
            dict set ports [lindex $words 1] [lindex $words 2]
        }
        default { fail "unknown line: $line" }
    }
}
if {[dict size $elements] != 55} { fail "the wire list holds [dict size $elements] elements, not 55" }
if {![dict exists $ports sum]} { fail "the wire list names no sum port" }

# unit resistance, one unit with its gate at the supply and both ends near the rail

set corners {tt {tt 27 1.8} ff_hot {ff 85 1.98}}
set unitOhms {}
foreach {corner setting} $corners {
    lassign $setting process temperature supply
    set deck [file join $work unit_$corner.spice]
    set channel [open $deck w]
    puts $channel [join [list "unit resistance at $corner" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice $process" \
        ".temp $temperature" "vg g 0 $supply" "vs s 0 0.58" "vd d 0 0.59" \
        "xm d g s 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58" \
        ".control" "set num_threads=1" "op" "let r = 0.01 / (-i(vd))" {echo "unit_ohms = $&r"} ".endc" ".end"] \n]
    close $channel
    catch {exec ngspice -b $deck 2>@1} log
    if {![regexp -line {^unit_ohms = ([0-9.eE+-]+)$} $log -> ohms] || $ohms <= 100} {
        fail "the unit deck at $corner gave no resistance:\n$log"
    }
    dict set unitOhms $corner $ohms
}

# Metal and vias at 85 C, from the kit's first temperature coefficients near 3.2e-3 to 3.4e-3 a
# kelvin about 30 C; the vias are given the metals' figure.
set metalFactor {tt 1.0 ff_hot 1.19}

# network: nodes numbered, one resistor a unit and a wire
set nodes {}
proc node {name} {
    global nodes
    if {![dict exists $nodes $name]} { dict set nodes $name "n[dict size $nodes]" }
    return [dict get $nodes $name]
}

# the controller's decode
set decoder [file join $work decode.vvp]
exec iverilog -g2012 -o $decoder [file join $root bench sweep_decode.sv] [file join $root rtl duffel_decode.sv]
set networks [deck::read_networks [exec vvp -n $decoder]]

set groups {}
set netlist {}
set index 0
foreach entry $units {
    lassign $entry element a b
    set gate [lindex [dict get $elements $element] 0]
    set value [expr {$gate eq "vdd" ? "{ru}" : "{ru/($gate+1e-6)}"}]
    lappend netlist "ru[incr index] [node $a] [node $b] $value"
}
set index 0
foreach entry $wires {
    lassign $entry owner kind a b ohms
    set group "g_[string map {: _ / _ . _} $owner]"
    dict set groups $group 1
    lappend netlist "rw[incr index] [node $a] [node $b] {$ohms*wf*($group+1e-3)}"
}
set n0 ""
foreach name [dict keys $nodes] {
    if {[string match *:n0:4:end $name]} { set n0 [dict get $nodes $name]; break }
}
if {$n0 eq ""} { fail "no node of n0 in the wire list" }
lappend netlist "vx [node X] 0 0.6" "vsum [node [dict get $ports sum]] 0 0.6" "isink $n0 0 100u"

# One deck a corner and a set of wires, every code one operating point, the selects changed
# by alterparam.
proc run {name ohms factor on} {
    global netlist groups networks work
    set params [list "ru=$ohms" "wf=$factor"]
    for {set i 0} {$i < 45} {incr i} { lappend params "sel$i=0" }
    foreach group [dict keys $groups] { lappend params "$group=[expr {$group in $on ? 1 : 0}]" }
    set lines [list "wiring network $name" ".param [join $params { }]" {*}$netlist ".control" "set num_threads=1"]
    set previous [lrepeat 45 0]
    for {set code 0} {$code < 256} {incr code} {
        set selects [dict get $networks $code]
        foreach old $previous new $selects i [lsearch -all $selects *] {
            if {$old != $new} { lappend lines "alterparam sel$i=$new" }
        }
        lappend lines "reset" "op" "let out = i(vsum)" "echo \"code $code \$&out\"" "destroy all"
        set previous $selects
    }
    lappend lines ".endc" ".end"
    set deck [file join $work $name.spice]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    catch {exec ngspice -b $deck 2>@1} log
    set out {}
    foreach {- code value} [regexp -all -line -inline {^code (\d+) (\S+)$} $log] {
        if {![string is double -strict $value] || $value == 0} { fail "$name: code $code read $value" }
        dict set out $code [expr {abs($value)}]
    }
    if {[dict size $out] != 256} { fail "$name: [dict size $out] codes of 256 were read:\n[string range $log 0 2000]" }
    return $out
}

set all [dict keys $groups]
foreach {corner -} $corners {
    set ohms [dict get $unitOhms $corner]
    set factor [dict get $metalFactor $corner]
    dict set result $corner ideal [run ideal_$corner $ohms $factor {}]
    dict set result $corner wired [run wired_$corner $ohms $factor $all]
    dict set result $corner railIdeal [run rail_$corner $ohms $factor [lsearch -all -inline -not $all g_bus_rail]]
}

proc db {ratio} { return [expr {20 * log10($ratio)}] }

# each cell alone against code 0, as bench/cells.spice runs it, and each cell with every higher
# cell as its termination
proc cellShift {corner k {m 0}} {
    global result
    set base [expr {$m ? 1 << ($m - 1) : 0}]
    set code [expr {$base + (1 << ($k - 1))}]
    foreach variant {ideal wired} {
        set rho($variant) [expr {[dict get $result $corner $variant $code] / [dict get $result $corner $variant $base]}]
    }
    return [db [expr {$rho(wired) / $rho(ideal)}]]
}

# element series resistance, each element alone between the ends of its nets' tracks
proc references {net tag} {
    global nodes
    foreach candidate [list "$tag:$net:4:end" "d2:$net:4:end"] {
        if {[dict exists $nodes $candidate]} { return $candidate }
    }
    return ""
}

set rho {1 0.964662 2 0.930572 3 0.865964 4 0.749894 5 0.562341 6 0.316228 7 0.1 8h 0.1 8 0.1}
set shunt {1 27.0 2 13.5 3 6.461538 4 3.0 5 1.285714 6 0.4625 7 0.111111 8h 0.111111 8 0.111111}
set leads {xb6 rlead6 xb7 rlead7 xb8h rlead8h xb8 rlead8}
set lines [list "element series resistance" ".param ru=[dict get $unitOhms ff_hot]"]
set index 0
dict for {element record} $elements {
    lassign $record gate drain source tag
    set ends {}
    foreach net [list $drain $source] {
        if {[string match rail? $net] || [string match rail?? $net]} {
            set reference X
        } else {
            set reference [references $net $tag]
        }
        if {$reference eq ""} { fail "$element: no end for $net in row $tag" }
        lappend ends $reference
    }
    set own {}
    foreach entry $wires {
        lassign $entry owner kind a b
        if {$owner eq $element && $kind eq "stripe"} {
            dict set own "track:$tag:[lindex [split $b :] 1]" 1
        }
    }
    foreach variant {wired ideal} scale {1 1e-3} {
        set prefix "$element.$variant."
        foreach entry $units {
            lassign $entry owner a b
            if {$owner eq $element} { lappend lines "r[incr index] [node $prefix$a] [node $prefix$b] {ru}" }
        }
        foreach entry $wires {
            lassign $entry owner kind a b ohms
            set mine [expr {$owner eq $element || [dict exists $own $owner]
                || ([dict exists $leads $element] && ($owner eq [dict get $leads $element] || $owner eq "lead:[dict get $leads $element]"))
                || ($owner eq "riser:n8" && $element in {xa8h})}]
            if {$mine} { lappend lines "r[incr index] [node $prefix$a] [node $prefix$b] [expr {$ohms * $scale}]" }
        }
        lappend lines "v$element.$variant [node $prefix[lindex $ends 1]] 0 0" "i$element.$variant 0 [node $prefix[lindex $ends 0]] 1"
    }
}
lappend lines ".control" "set num_threads=1" "op"
dict for {element record} $elements {
    foreach variant {wired ideal} {
        set first [lindex [split [lindex $lines [lsearch -glob $lines "i$element.$variant *"]]] 2]
        lappend lines "let v = v($first)" "echo \"$element $variant \$&v\""
    }
}
lappend lines ".endc" ".end"
set deck [file join $work elements.spice]
set channel [open $deck w]
puts $channel [join $lines \n]
close $channel
catch {exec ngspice -b $deck 2>@1} log
set series {}
dict for {element record} $elements {
    foreach variant {wired ideal} {
        if {![regexp -line "^$element $variant (\\S+)$" $log -> value]} { fail "elements: no $variant figure for $element" }
        set r($variant) $value
    }
    dict set series $element [expr {$r(wired) - $r(ideal)}]
}

# the cell that a wire in series with an element moves, and by how much an Ohm
proc exposure {element ohms} {
    global rho shunt
    if {[regexp {^xb(\d|8h)$} $element -> k]} {
        return [list $k [expr {(1 - [dict get $rho $k]) / ([dict get $shunt $k] * $ohms)}]]
    }
    if {[regexp {^xt(\d)$} $element -> k]} {
        if {$k == 0} { return {0 0} }
        return [list $k [expr {-(1 - [dict get $rho $k]) / $ohms}]]
    }
    if {$element eq "xa8h"} { return [list 8h [expr {-(1 - [dict get $rho 8h]) / $ohms}]] }
    if {[regexp {^xa(\d)_(\d)$} $element -> k j]} {
        if {$j == 0} { return {0 0} }
        return [list $j [expr {-(1 - [dict get $rho $j]) / $ohms}]]
    }
    fail "no cell for $element"
}

set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git -C $root status --porcelain -- layout spice tcl]] ne "" ? " with changes not yet committed" : ""}]
set ohmsTT [format %.0f [dict get $unitOhms tt]]
set ohmsFF [format %.0f [dict get $unitOhms ff_hot]]

set text {}
lappend text "# Attenuator wiring" ""
lappend text "<!-- written by layout/wiring.tcl from the wire list of layout/attenuator.tcl (make wiring); do not edit by hand -->" ""
lappend text "The attenuator's wires are drawn so that each cell keeps its division. The shunt elements of the deep cells (b6, b7, b8h and b8) sit in four rows of their own at the bottom, each beside its termination (a8h for b8h), and each has its own metal4 lead from the star point X. X is a metal4 pad where rdump, rsense and the rail port meet. The rest of the rail fans out from X as a 4 um metal4 bus. Every node bus is on metal4 at the left, and the tracks of the exposed elements are wide metal2 with metal3 over them."
lappend text "" "Extraction carries capacitance only, so the leads are the kit's metal4 resistors, drawn from the schematic's w and l, and every simulation of the extracted attenuator sees them. The other wires are computed here."
lappend text "" "## Method" ""
lappend text "layout/attenuator.tcl writes every wire it draws (each stripe from a unit to its track, each track segment between taps, each via array, bus segment, riser and lead) with its resistance from the kit's typical sheet and via figures (metal1 and metal2 0.125, metal3 and metal4 0.047 Ohm a square, via1 4.5, via2 and via3 3.41 Ohm a cut). layout/wiring.tcl solves that network in ngspice, one operating point a code, with each unit a fixed resistor, the sum node held to the rail as the amplifier holds it and a 100 uA sink at n0."
lappend text "" "A unit measures $ohmsTT Ohm at tt and $ohmsFF Ohm at ff_hot (gate at the supply, 10 mV across it near 0.58 V). The figures below use $ohmsFF Ohm, where the wires weigh most, with the metal raised by 19% for 85 C. Each unit's own contacts and its one via1 a terminal are the same in every unit, so they only scale R and are left out. The gate wiring and the substrate ties carry no current, and X is taken as one node."
lappend text "" "From commit $commit$dirty."

lappend text "" "## Cells" ""
lappend text "Each cell's division with its wires against the same network with ideal wires. \"Alone\" is the cell with code 0's termination path as bench/cells.spice runs it. \"Worst termination\" is the largest shift over the codes in which a higher cell terminates it."
lappend text "" "| Cell | Alone, tt (dB) | Alone, ff_hot (dB) | Worst termination, ff_hot (dB) |" "|---|---|---|---|"
for {set k 1} {$k <= 8} {incr k} {
    set worst 0
    for {set m [expr {$k + 1}]} {$m <= 8} {incr m} {
        set shift [cellShift ff_hot $k $m]
        if {abs($shift) > abs($worst)} { set worst $shift }
    }
    lappend text "| $k | [format %+.4f [cellShift tt $k]] | [format %+.4f [cellShift ff_hot $k]] | [format %+.4f $worst] |"
}

lappend text "" "## Elements" ""
lappend text "Each element's series resistance is the element alone between the ends of its tracks (its bus taps, X for a lead, the riser's top for n8), with its wires against without. Its effect is that resistance through the cell's sensitivity at ff_hot: (1 - rho) r / b for a shunt element, -(1 - rho) r / R for a termination or a series element into a lower node. So far the four leads are the only wires drawn as kit resistors."
lappend text "" "| Element | Cell moved | Series resistance (Ohm) | Effect (dB) | Kit resistor |" "|---|---|---|---|---|"
set over {}
foreach element [lsort -dictionary [dict keys $elements]] {
    lassign [exposure $element [dict get $unitOhms ff_hot]] cell sensitivity
    set ohms [dict get $series $element]
    set effect [expr {$sensitivity == 0 ? 0.0 : [db [expr {1 + $sensitivity * $ohms * [dict get $metalFactor ff_hot]}]]}]
    set kit [expr {[dict exists $leads $element] ? [dict get $leads $element] : ""}]
    lappend text "| $element | [expr {$cell eq 0 ? "none" : $cell}] | [format %.3f $ohms] | [format %+.4f $effect] | $kit |"
    if {abs($effect) > 0.005 && $kit eq ""} { lappend over $element }
}

lappend text "" "## Rail" ""
lappend text "The amplifier holds sum at the sense, so a drop between X and the shunt element of a code's top cell moves that code. The shunt elements of cells 6 to 8 have their own leads from X, so no other cell's current flows between them and the sense. The fan column is each code's output with the fan and its bus against the same with them ideal, which for every top cell is the fan's resistance in series with the shunt elements of cells 1 to 5. The total is each code with every wire against ideal wires. Both are at ff_hot."
lappend text "" "| Top cell | Codes | Fan, worst (dB) | All wires, worst (dB) |" "|---|---|---|---|"
for {set k 1} {$k <= 8} {incr k} {
    set first [expr {1 << ($k - 1)}]
    set last [expr {(1 << $k) - 1}]
    set worstRail 0
    set worstAll 0
    for {set code $first} {$code <= $last} {incr code} {
        set rail [db [expr {[dict get $result ff_hot wired $code] / [dict get $result ff_hot railIdeal $code]}]]
        set total [db [expr {([dict get $result ff_hot wired $code] / [dict get $result ff_hot wired 0]) / ([dict get $result ff_hot ideal $code] / [dict get $result ff_hot ideal 0])}]]
        if {abs($rail) > abs($worstRail)} { set worstRail $rail }
        if {abs($total) > abs($worstAll)} { set worstAll $total }
    }
    lappend text "| $k | $first to $last | [format %+.5f $worstRail] | [format %+.4f $worstAll] |"
}
if {[llength $over]} {
    lappend text "" "Elements whose wiring moves their cell by more than 0.005 dB without a kit resistor: [join $over {, }]."
}

set channel [open [file join $root doc wiring.md] w]
puts $channel [join $text \n]
close $channel
puts "wiring: doc/wiring.md from $commit$dirty"
