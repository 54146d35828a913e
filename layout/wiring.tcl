#!/usr/bin/env tclsh
# writes doc/wiring.md from the wire list that layout/attenuator.tcl leaves in build/layout: make wiring
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl deck.tcl]

namespace eval ::wiring {}

proc ::wiring::fail {message} {
    return -code error -errorcode {WIRING} $message
}

# The wire list that layout/attenuator.tcl writes: element, unit, wire, resistor and port lines.
proc ::wiring::read_list {path {count 55}} {
    if {![file readable $path]} { fail "$path is missing; make it with make build/layout/attenuator.gds" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set elements {}
    set units {}
    set wires {}
    set ports {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            element {
                if {[llength $words] != 6} { fail "garbled element line: $line" }
                dict set elements [lindex $words 1] [lrange $words 2 end]
            }
            unit {
                if {[llength $words] != 4} { fail "garbled unit line: $line" }
                if {![dict exists $elements [lindex $words 1]]} { fail "unit of an unknown element: $line" }
                lappend units [lrange $words 1 end]
            }
            wire {
                if {[llength $words] != 6 || ![string is double -strict [lindex $words 5]] || [lindex $words 5] < 0} {
                    fail "garbled wire line: $line"
                }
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
    if {[dict size $elements] != $count} { fail "the wire list holds [dict size $elements] elements, not $count" }
    if {![llength $units] || ![llength $wires]} { fail "the wire list holds no units or no wires" }
    return [dict create elements $elements units $units wires $wires ports $ports]
}

# Each element alone between the ends of its tracks, with its wires against the same with them at
# a thousandth of their value: its units at ohms each, its stripes, the tracks that its stripes
# land on, and its lead or riser. The ends are the track's landing on its bus, or X for a rail net.
proc ::wiring::series {list ohms work} {
    set elements [dict get $list elements]
    set units [dict get $list units]
    set wires [dict get $list wires]
    set leads {xb6 rlead6 xb7 rlead7 xb8h rlead8h xb8 rlead8}
    set nodes {}
    set lines [list "element series resistance" ".param ru=$ohms"]
    set index 0
    set probes {}
    dict for {element record} $elements {
        lassign $record gate drain source tag
        set ends {}
        foreach net [list $drain $source] {
            if {[string match rail?* $net]} {
                lappend ends X
                continue
            }
            set reference ""
            foreach candidate [list "$tag:$net:4:end" "d2:$net:4:end"] {
                foreach entry $wires {
                    if {$candidate in [lrange $entry 2 3]} { set reference $candidate; break }
                }
                if {$reference ne ""} break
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
            set count 0
            foreach entry $units {
                lassign $entry owner a b
                if {$owner ne $element} continue
                foreach name [list $a $b] {
                    if {![dict exists $nodes $prefix$name]} { dict set nodes $prefix$name "n[dict size $nodes]" }
                }
                lappend lines "r[incr index] [dict get $nodes $prefix$a] [dict get $nodes $prefix$b] {ru}"
                incr count
            }
            if {!$count} { fail "$element has no units" }
            foreach entry $wires {
                lassign $entry owner kind a b value
                set mine [expr {$owner eq $element || [dict exists $own $owner]
                    || ([dict exists $leads $element] && $owner in [list [dict get $leads $element] "lead:[dict get $leads $element]"])
                    || ($owner eq "riser:n8" && $element eq "xa8h")}]
                if {!$mine} continue
                foreach name [list $a $b] {
                    if {![dict exists $nodes $prefix$name]} { dict set nodes $prefix$name "n[dict size $nodes]" }
                }
                lappend lines "r[incr index] [dict get $nodes $prefix$a] [dict get $nodes $prefix$b] [expr {$value * $scale}]"
            }
            foreach end $ends {
                if {![dict exists $nodes $prefix$end]} { fail "$element: its end $end is not on its wires" }
            }
            lappend lines "v$element.$variant [dict get $nodes $prefix[lindex $ends 1]] 0 0" \
                "i$element.$variant 0 [dict get $nodes $prefix[lindex $ends 0]] 1"
            lappend probes "$element $variant [dict get $nodes $prefix[lindex $ends 0]]"
        }
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach probe $probes {
        lassign $probe element variant node
        lappend lines "let v = v($node)" "echo \"$element $variant \$&v\""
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
            if {![regexp -line "^[string map {. \\.} $element] $variant (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
                fail "elements: no $variant figure for $element:\n[string range $log 0 2000]"
            }
            set r($variant) $value
        }
        dict set series $element [expr {$r(wired) - $r(ideal)}]
    }
    return $series
}

# sourced by a test: the procedures only
if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} return

proc fail {message} {
    puts stderr "wiring: $message"
    exit 1
}

set work [file join $root build wiring]
file mkdir $work

# wire list

if {[catch {::wiring::read_list [file join $root build layout wiring.txt]} list]} { fail $list }
set elements [dict get $list elements]
set units [dict get $list units]
set wires [dict get $list wires]
set ports [dict get $list ports]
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
proc run {name ohms factor on {codes {}}} {
    global netlist groups networks work
    if {![llength $codes]} { for {set code 0} {$code < 256} {incr code} { lappend codes $code } }
    set params [list "ru=$ohms" "wf=$factor"]
    for {set i 0} {$i < 45} {incr i} { lappend params "sel$i=0" }
    foreach group [dict keys $groups] { lappend params "$group=[expr {$group in $on ? 1 : 0}]" }
    set lines [list "wiring network $name" ".param [join $params { }]" {*}$netlist ".control" "set num_threads=1"]
    set previous [lrepeat 45 0]
    foreach code $codes {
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
    if {[lsort -integer [dict keys $out]] ne [lsort -integer $codes]} {
        fail "$name: [dict size $out] codes of [llength $codes] were read:\n[string range $log 0 2000]"
    }
    return $out
}

set leads {xb6 rlead6 xb7 rlead7 xb8h rlead8h xb8 rlead8}
set all [dict keys $groups]
foreach {corner -} $corners {
    set ohms [dict get $unitOhms $corner]
    set factor [dict get $metalFactor $corner]
    dict set result $corner ideal [run ideal_$corner $ohms $factor {}]
    dict set result $corner wired [run wired_$corner $ohms $factor $all]
}

# The rail from X to the shunt element of each top cell on its own: the rail bus and the row's rail
# track for cells 1 to 5, the lead with its plain end and the row's rail track for the deep cells.
set railGroups {}
dict for {element record} $elements {
    if {![regexp {^xb(\d)h?$} $element -> k]} continue
    lassign $record gate drain source tag
    set own [list "g_track_${tag}_$source"]
    if {[dict exists $leads $element]} {
        lappend own "g_[dict get $leads $element]" "g_lead_[dict get $leads $element]"
    } else {
        lappend own g_bus_rail
    }
    foreach group $own {
        if {![dict exists $groups $group]} { fail "$element: no wires $group on its rail" }
        dict lappend railGroups $k $group
    }
}
for {set k 1} {$k <= 8} {incr k} {
    set codes [list 0]
    for {set code [expr {1 << ($k - 1)}]} {$code < (1 << $k)} {incr code} { lappend codes $code }
    dict set result ff_hot rail$k [run rail${k}_ff_hot [dict get $unitOhms ff_hot] [dict get $metalFactor ff_hot] [dict get $railGroups $k] $codes]
}

proc db {ratio} { return [expr {20 * log10($ratio)}] }

# a code against code 0, with some wires against ideal wires
proc relative {corner variant code} {
    global result
    return [db [expr {([dict get $result $corner $variant $code] / [dict get $result $corner $variant 0])
        / ([dict get $result $corner ideal $code] / [dict get $result $corner ideal 0])}]]
}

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

# element series resistance
set rho {1 0.964662 2 0.930572 3 0.865964 4 0.749894 5 0.562341 6 0.316228 7 0.1 8h 0.1 8 0.1}
set shunt {1 27.0 2 13.5 3 6.461538 4 3.0 5 1.285714 6 0.4625 7 0.111111 8h 0.111111 8 0.111111}
if {[catch {::wiring::series $list [dict get $unitOhms ff_hot] $work} series]} { fail $series }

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
lappend text "The attenuator's wires are drawn so that each cell keeps its division. The shunt elements of the deep cells (b6, b7, b8h and b8) sit in four rows of their own at the bottom, and each has its own metal4 lead from the star point X. X is a metal4 pad where rdump, rsense and the rail port meet. The rest of the rail fans out from X as a 4 um metal4 bus. Each deep shunt element has its terminations beside it (t7 and a8_7 beside b7, a8h beside b8h, t8 beside b8, t6 beside b6 with a7_6 and a8_6 in the row just above), so that almost no stretch of a node bus lies between a shunt element and its termination. Every node bus is on metal4 at the left, every track is metal2 with metal3 over it, and the tracks are widened by how far their elements move a cell. A rail track lies nearest its units, because a stripe that crosses the other tracks weighs most in a shunt element."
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
lappend text "Each element's series resistance is the element alone between the ends of its tracks (its bus taps, X for a lead, the riser's top for n8, the rail bus tap for cells 1 to 5), with its wires against without. Its effect is that resistance through the cell's sensitivity at ff_hot: (1 - rho) r / b for a shunt element, -(1 - rho) r / R for a termination or a series element into a lower node. The four leads are the only wires drawn as kit resistors, and the resistance of a lead is counted in its element's row. A shunt element's figure also counts its node track up to the bus, which carries its termination's current too, so the figure errs high where the termination shares the row; the cell table above is the network itself."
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

lappend text "" "## Codes" ""
lappend text "The amplifier holds sum at the sense, and the sense leaves X, so every drop between X and the shunt element of a code's top cell moves that code. The shunt elements of cells 6 to 8 have their own leads from X, so no other cell's current flows between them and the sense. The rail column is each code with only the rail's wires between X and its top cell's shunt element (the rail bus and the row's rail track for cells 1 to 5, the lead and the row's rail track for cells 6 to 8, both leads for cell 8) against ideal wires, and the total is each code with every wire against ideal wires. Both are taken against code 0 as the error is, at ff_hot, and each is the largest magnitude over the codes whose top cell it is."
lappend text "" "| Top cell | Codes | Rail, worst (dB) | All wires, worst (dB) |" "|---|---|---|---|"
for {set k 1} {$k <= 8} {incr k} {
    set first [expr {1 << ($k - 1)}]
    set last [expr {(1 << $k) - 1}]
    set worstRail 0
    set worstAll 0
    for {set code $first} {$code <= $last} {incr code} {
        set rail [relative ff_hot rail$k $code]
        set total [relative ff_hot wired $code]
        if {abs($rail) > abs($worstRail)} { set worstRail $rail }
        if {abs($total) > abs($worstAll)} { set worstAll $total }
    }
    lappend text "| $k | $first to $last | [format %+.4f $worstRail] | [format %+.4f $worstAll] |"
}
if {[llength $over]} {
    lappend text "" "Elements whose wiring moves their cell by more than 0.005 dB without a kit resistor: [join $over {, }]."
}

set channel [open [file join $root doc wiring.md] w]
puts $channel [join $text \n]
close $channel
puts "wiring: doc/wiring.md from $commit$dirty"
