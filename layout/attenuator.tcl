# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/attenuator.tcl

set root [pwd]
set schematic [file join $root spice attenuator.spice]
set output [file join $root build layout]
file mkdir $output

# subcircuits of the schematic

source [file join $root tcl netlist.tcl]
set lines [netlist::logical_lines $schematic]

foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [string tolower [lindex $words 0]] {
        .subckt {
            set current [lindex $words 1]
            set pins($current) [lrange $words 2 end]
            set body($current) {}
        }
        .ends { unset current }
        r* {
            set sizes {}
            foreach word [lrange $words 4 end] {
                lassign [split [string tolower $word] =] key value
                dict set sizes $key $value
            }
            set resistor([lindex [lsearch -all -inline -not [lrange $words 1 2] rail] 0]) $sizes
        }
        x* {
            set nets {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] < 0} { lappend nets $word }
            }
            lappend body($current) [list [lindex $words 0] [lrange $nets 0 end-1] [lindex $nets end]]
        }
    }
}

# units of one element in netlist order, left terminal first

proc expand {cell map prefix} {
    global pins body
    set units {}
    foreach instance $body($cell) {
        lassign $instance name nets child
        if {$child eq "attenuator_unit"} {
            set ends {}
            foreach net [lrange $nets 0 1] {
                lappend ends [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}]
            }
            lappend units $ends
            continue
        }
        set inner {}
        foreach pin $pins($child) net $nets {
            dict set inner $pin [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}]
        }
        lappend units {*}[expand $child $inner "$prefix$name/"]
    }
    return $units
}

# Units in parallel between the same two nets are spread evenly over the element, so that each
# group's centroid lies near the element's centre and a gradient along the row cancels. Series
# strings keep their order, and their nodes stay short.
proc interleave {units} {
    set count {}
    foreach ends $units { dict incr count $ends }
    set seen {}
    set keyed {}
    foreach ends $units {
        dict incr seen $ends
        lappend keyed [list [expr {([dict get $seen $ends] - 0.5) / [dict get $count $ends]}] $ends]
    }
    return [lmap entry [lsort -real -index 0 $keyed] {lindex $entry 1}]
}

set elements {}
foreach instance $body(attenuator) {
    lassign $instance name nets child
    if {![string match attenuator_* $child]} continue
    lassign $nets drain source gate bulk
    set map [dict create d $drain s $source g $gate b $bulk]
    if {$child eq "attenuator_unit"} {
        set units [list [list $drain $source]]
    } else {
        set units [expand $child $map "$name/"]
    }
    lappend elements [list $name $gate [interleave $units] $drain $source]
}

# drawing helpers, in um on the 5 nm grid

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# labels; only the schematic's own pins become ports
proc text {name layer x1 y1 x2 y2} {
    global pins
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$name in $pins(attenuator)} { port make }
}

# unit device, contacts on both ends, gate contact above
set width 3.0
set length 0.5
set diff [expr {0.29 + $length + 0.29}]
set pitch [expr {$diff + 0.42}]
set contacts [list 0.0 [expr {0.29 + $length}]]
set gateX [expr {0.29 + $length / 2}]

proc unit {x y bottom} {
    global width length diff contacts gateX
    rect ndiff $x $y [expr {$x + $diff}] [expr {$y + $width}]
    rect poly [expr {$x + 0.29}] [expr {$y - 0.13}] [expr {$x + 0.29 + $length}] [expr {$y + $width + 0.5}]
    rect nfet [expr {$x + 0.29}] $y [expr {$x + 0.29 + $length}] [expr {$y + $width}]
    foreach left $contacts {
        set a [expr {$x + $left}]
        rect ndiffc [expr {$a + 0.06}] [expr {$y + 0.1}] [expr {$a + 0.23}] [expr {$y + $width - 0.1}]
        rect li [expr {$a + 0.06}] $y [expr {$a + 0.23}] [expr {$y + $width}]
        rect mcon [expr {$a + 0.06}] [expr {$y + 0.1}] [expr {$a + 0.23}] [expr {$y + $width - 0.1}]
        rect m1 $a $bottom [expr {$a + 0.29}] [expr {$y + $width}]
    }
    set top [expr {$y + $width}]
    set g [expr {$x + $gateX}]
    rect pc [expr {$g - 0.14}] [expr {$top + 0.25}] [expr {$g + 0.14}] [expr {$top + 0.42}]
    rect li [expr {$g - 0.22}] [expr {$top + 0.25}] [expr {$g + 0.22}] [expr {$top + 0.42}]
    rect mcon [expr {$g - 0.085}] [expr {$top + 0.25}] [expr {$g + 0.085}] [expr {$top + 0.42}]
    rect m1 [expr {$g - 0.4}] [expr {$top + 0.19}] [expr {$g + 0.4}] [expr {$top + 0.65}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# tracks: each net spans its terminals along the row, and the ends of an element run on to
# the buses at the left, so they start at position -1
proc tracks {terminals outer} {
    set span {}
    foreach {position net} $terminals {
        if {[dict exists $span $net]} {
            dict set span $net [list [lindex [dict get $span $net] 0] $position]
        } else {
            dict set span $net [list $position $position]
        }
    }
    foreach net $outer {
        dict set span $net [list -1 [lindex [dict get $span $net] 1]]
    }
    set order [lsort -integer -index 1 [lsort -integer -index 2 [lmap net [dict keys $span] {
        list $net {*}[dict get $span $net]
    }]]]
    set ends {}
    set assigned {}
    foreach entry $order {
        lassign $entry net first last
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] >= $first} { incr track }
        if {$track == [llength $ends]} { lappend ends $last } else { lset ends $track $last }
        dict set assigned $net $track
    }
    return [list $assigned [llength $ends]]
}

# buses at the left, one per net that leaves an element
set buses {vss vdd rail sum n0 n1 n2 n3 n4 n5 n6 n7 n8h n8}
set busWidth 1.0
set busPitch 1.8
set busX {}
set index 0
foreach net $buses {
    dict set busX $net [expr {$index * $busPitch}]
    incr index
}
set left [expr {[llength $buses] * $busPitch + 2.0}]

# rows of elements in netlist order, each element between two dummies; elements with their
# gates at vdd go first in a row, because their gate straps run left at the gate level
set slots 64
set right [expr {$left + $slots * $pitch + 2.0}]
set rows {}
set row {}
set used 0
foreach element $elements {
    set need [expr {[llength [lindex $element 2]] + 2}]
    if {$used + $need > $slots} {
        lappend rows $row
        set row {}
        set used 0
    }
    lappend row $element
    incr used $need
}
lappend rows $row

drc off
cellname rename (UNNAMED) attenuator
units internal

set y 0.0
foreach row $rows {
    set row [concat [lsearch -all -inline -index 1 $row vdd] [lsearch -all -inline -not -index 1 $row vdd]]

    # slots and terminals along the row
    set slot 0
    set placed {}
    set terminals {}
    set outer {}
    foreach element $row {
        lassign $element name gate units drain source
        lappend placed [list $name $gate $units $slot]
        foreach ends $units {
            incr slot
            foreach net $ends offset {0 1} { lappend terminals [expr {2 * $slot + $offset}] $net }
        }
        lappend outer $drain $source
        incr slot 2
    }
    lassign [tracks $terminals $outer] assigned trackCount
    set end [expr {$left + $slot * $pitch - ($pitch - $diff)}]

    # substrate tap under the row
    rect psd $left $y $end [expr {$y + 0.4}]
    rect psc [expr {$left + 0.2}] [expr {$y + 0.115}] [expr {$end - 0.2}] [expr {$y + 0.285}]
    rect li [expr {$left + 0.2}] $y [expr {$end - 0.2}] [expr {$y + 0.4}]
    rect mcon [expr {$left + 0.2}] [expr {$y + 0.115}] [expr {$end - 0.2}] [expr {$y + 0.285}]
    set bus [dict get $busX vss]
    rect m1 [expr {$bus + 0.2}] $y $end [expr {$y + 0.4}]
    rect m2 [expr {$bus + 0.2}] [expr {$y + 0.02}] [expr {$bus + 0.8}] [expr {$y + 0.38}]
    via1 [expr {$bus + 0.5}] [expr {$y + 0.2}]
    via2 [expr {$bus + 0.5}] [expr {$y + 0.2}]

    set trackY {}
    for {set track 0} {$track < $trackCount} {incr track} {
        lappend trackY [expr {$y + 0.8 + 0.6 * $track}]
    }
    set base [expr {$y + 0.8 + 0.6 * $trackCount + 0.3}]
    set top [expr {$base + $width}]

    # units and their vias onto the tracks
    set spans {}
    foreach element $placed {
        lassign $element name gate units start
        set count [llength $units]
        # dummies: both stripes down to the tap, gate tied to the left stripe
        foreach x [list [expr {$left + $start * $pitch}] [expr {$left + ($start + $count + 1) * $pitch}]] {
            unit $x $base $y
            rect m1 $x $top [expr {$x + 0.4}] [expr {$top + 0.65}]
        }
        for {set i 1} {$i <= $count} {incr i} {
            set x [expr {$left + ($start + $i) * $pitch}]
            unit $x $base [expr {$y + 0.75}]
            foreach net [lindex $units [expr {$i - 1}]] offset $contacts {
                set middle [expr {$x + $offset + 0.145}]
                via1 $middle [expr {[lindex $trackY [dict get $assigned $net]] + 0.16}]
                if {[dict exists $spans $net]} {
                    dict set spans $net [list [lindex [dict get $spans $net] 0] [expr {$middle + 0.145}]]
                } else {
                    dict set spans $net [list [expr {$middle - 0.145}] [expr {$middle + 0.145}]]
                }
            }
        }
    }

    # straps: one span per net on its track, on to its bus
    foreach net [dict keys $spans] {
        lassign [dict get $spans $net] from to
        set ty [lindex $trackY [dict get $assigned $net]]
        if {$net in $outer} {
            set bus [dict get $busX $net]
            set from [expr {$bus + 0.25}]
            via2 [expr {$bus + 0.5}] [expr {$ty + 0.16}]
        }
        rect m2 $from $ty $to [expr {$ty + 0.32}]
    }

    # gate straps, to the vdd bus at the gate level or up to a metal3 track out to the select
    # pin at the right, the rightmost element on the lowest track
    set selects [lsearch -all -inline -not -index 1 $placed vdd]
    set rowTop [expr {$top + 0.65}]
    foreach element $placed {
        lassign $element name gate units start
        set first [expr {$left + ($start + 1) * $pitch + $gateX}]
        set last [expr {$left + ($start + [llength $units]) * $pitch + $gateX}]
        rect m1 [expr {$first - 0.4}] [expr {$top + 0.19}] [expr {$last + 0.4}] [expr {$top + 0.65}]
        if {$gate eq "vdd"} {
            set bus [dict get $busX vdd]
            via1 $first [expr {$top + 0.42}]
            via2 [expr {$bus + 0.5}] [expr {$top + 0.42}]
            rect m2 [expr {$bus + 0.25}] [expr {$top + 0.26}] [expr {$first + 0.15}] [expr {$top + 0.58}]
            continue
        }
        set level [expr {[llength $selects] - 1 - [lsearch -index 0 $selects $name]}]
        set ty [expr {$top + 1.0 + 0.7 * $level}]
        via1 $last [expr {$top + 0.42}]
        rect m2 [expr {$last - 0.17}] [expr {$top + 0.26}] [expr {$last + 0.17}] [expr {$ty + 0.2}]
        via2 $last $ty
        rect m3 [expr {$last - 0.17}] [expr {$ty - 0.17}] $right [expr {$ty + 0.17}]
        text $gate m3 [expr {$right - 0.5}] [expr {$ty - 0.17}] $right [expr {$ty + 0.17}]
        set rowTop [expr {max($rowTop, $ty + 0.2)}]
    }

    puts "row [lmap element $row {lindex $element 0}]: $slot slots, $trackCount tracks"
    set y [expr {$rowTop + 0.6}]
}

# buses
set height $y
foreach net $buses {
    set bus [dict get $busX $net]
    rect m3 $bus -1.0 [expr {$bus + $busWidth}] [expr {$height + 7.0}]
    text $net m3 $bus [expr {$height + 6.0}] [expr {$bus + $busWidth}] [expr {$height + 7.0}]
}

# dump and its kelvin sense leave the rail at the top of the ladder as two metal1 wires, each
# drawn as the kit's metal resistor of the schematic, so that the two stay apart in the netlist
set bus [dict get $busX rail]
set y1 [expr {$height + 1.0}]
foreach net {dump dsense} {
    set long [dict get $resistor($net) l]
    set y2 [expr {$y1 + [dict get $resistor($net) w]}]
    set middle [expr {($y1 + $y2) / 2}]
    rect m2 [expr {$bus + 0.2}] [expr {$middle - 0.2}] [expr {$bus + 0.8}] [expr {$middle + 0.2}]
    via2 [expr {$bus + 0.5}] $middle
    via1 [expr {$bus + 0.5}] $middle
    set x1 [expr {$bus + 2.0}]
    set x2 [expr {$x1 + $long}]
    rect m1 [expr {$bus + 0.2}] $y1 $x1 $y2
    rect rm1 $x1 $y1 $x2 $y2
    rect m1 $x2 $y1 [expr {$x2 + 2.0}] $y2
    text $net m1 $x2 $y1 [expr {$x2 + 2.0}] $y2
    set y1 [expr {$y2 + 1.0}]
}

select top cell
cd $output
save attenuator
gds write attenuator.gds
cd $root
puts "attenuator: [llength $elements] elements, [format %.2f [expr {$right}]] x [format %.2f [expr {$height + 7.0}]] um"
quit -noprompt
