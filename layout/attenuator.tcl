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
            set sizes [dict create nets [lrange $words 1 2] model [lindex $words 3]]
            foreach word [lrange $words 4 end] {
                lassign [split [string tolower $word] =] key value
                dict set sizes $key $value
            }
            set resistor([string tolower [lindex $words 0]]) $sizes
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

# wire resistance, from the kit's typical sheet and via figures

set sheet {m1 0.125 m2 0.125 m3 0.047 m4 0.047 m5 0.029}
set cutOhms {via1 4.5 via2 3.41 via3 3.41}
set cutRules {via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2}}

# cuts that Magic writes into a via area, after its squares-grid rule in the GDS output style
proc cuts {type w h} {
    lassign [dict get $::cutRules $type] border size spacing
    set count 1
    foreach side [list $w $h] {
        set count [expr {$count * int(floor(($side - 2 * $border + $spacing) / ($size + $spacing) + 1e-6))}]
    }
    return $count
}

set wiring {}
proc wire {owner kind a b ohms} {
    lappend ::wiring [list wire $owner $kind $a $b [format %.6g $ohms]]
}
proc strip {owner kind a b layer length width} {
    wire $owner $kind $a $b [expr {[dict get $::sheet $layer] * abs($length) / $width}]
}
proc via {owner kind a b type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    set count [cuts $type [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    if {$count < 1} { error "$type area at $x1 $y1 holds no cut" }
    wire $owner $kind $a $b [expr {[dict get $::cutOhms $type] / $count}]
}

# unit device, contacts on both ends, gate contact above
set width 3.0
set length 0.5
set diff [expr {0.29 + $length + 0.29}]
set pitch [expr {$diff + 0.42}]
set contacts [list 0.0 [expr {0.29 + $length}]]
set gateX [expr {0.29 + $length / 2}]

# stripes widen below the unit to 0.14 um from their neighbours
set stripeSide 0.12
set stripeWidth [expr {0.29 + 2 * $stripeSide}]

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
        rect m1 [expr {$a - $::stripeSide}] $bottom [expr {$a + 0.29 + $::stripeSide}] $y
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

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Track width by how far a wire in series with the element moves its cell at ff_hot: near 0.07 dB
# an Ohm for b7, b8h and b8, 0.013 for b6, 0.003 for b5 and the elements that terminate cells 6 to
# 8, down to 0.0003 for those that terminate cell 1. Every track carries metal3 over its metal2.
proc trackWidth {name} {
    switch -regexp -- $name {
        {^xb(7|8h|8)$} { return 4.0 }
        {^xb6$} { return 3.0 }
        {^xt[45678]$} - {^xa8h$} - {^xa\d_[45678]$} - {^xb5$} { return 2.0 }
        {^xt3$} - {^xa\d_3$} { return 1.5 }
        {^xt2$} - {^xa\d_2$} - {^xb4$} { return 1.0 }
        default { return 0.6 }
    }
}

# buses at the left on metal4, so that tracks cross them on metal2 and metal3; the deep cells'
# nodes and the rail sit nearest the rows
set buses {vss 1.0 vdd 1.0 n0 1.0 n1 2.0 n2 2.0 n3 2.0 n4 2.0 n5 3.0 n6 3.0 n7 3.0 n8h 3.0 sum 3.0 rail 4.0}
set busX {}
set x 0.0
foreach {net busWidth} $buses {
    dict set busX $net [list $x [expr {$x + $busWidth}]]
    set x [expr {$x + $busWidth + 0.6}]
}
set busRight [expr {$x - 0.6}]
set busTaps {}

# X column between the buses and the deep rows: lane B for the long leads, lane A beside the rows
set leadWidth(B) [expr {max([dict get $resistor(rlead7) w], [dict get $resistor(rlead6) w])}]
set leadWidth(A) [expr {max([dict get $resistor(rlead8h) w], [dict get $resistor(rlead8) w])}]
set lane(B) [list [expr {$busRight + 1.0}] [expr {$busRight + 1.0 + $leadWidth(B)}]]
set lane(A) [list [expr {[lindex $lane(B) 1] + 0.6}] [expr {[lindex $lane(B) 1] + 0.6 + $leadWidth(A)}]]
set deepLeft [expr {[lindex $lane(A) 1] + 1.5}]
set upperLeft [expr {$busRight + 2.0}]

set slots 40

proc tap {y left end} {
    lassign [dict get $::busX vss] bx1 bx2
    rect psd $left $y $end [expr {$y + 0.4}]
    rect psc [expr {$left + 0.2}] [expr {$y + 0.115}] [expr {$end - 0.2}] [expr {$y + 0.285}]
    rect li [expr {$left + 0.2}] $y [expr {$end - 0.2}] [expr {$y + 0.4}]
    rect mcon [expr {$left + 0.2}] [expr {$y + 0.115}] [expr {$end - 0.2}] [expr {$y + 0.285}]
    rect m1 [expr {$bx1 + 0.1}] $y $end [expr {$y + 0.4}]
    rect m2 [expr {$bx1 + 0.1}] [expr {$y - 0.05}] [expr {$bx2 - 0.1}] [expr {$y + 0.45}]
    rect m3 [expr {$bx1 + 0.1}] [expr {$y - 0.05}] [expr {$bx2 - 0.1}] [expr {$y + 0.45}]
    via1 [expr {($bx1 + $bx2) / 2}] [expr {$y + 0.2}]
    via2 [expr {($bx1 + $bx2) / 2}] [expr {$y + 0.2}]
    via3 [expr {($bx1 + $bx2) / 2}] [expr {$y + 0.2}]
}
set unitCount 0

# One row of elements between dummies. Each net gets a track under the units; ends names the
# nets that leave the row, each to a bus, a lead lane or a riser at x. Returns the row's top and
# the tracks of the nets that leave it.
proc row {tag y left members ends} {
    global pitch diff contacts gateX width busX busTaps unitCount

    # slots, taps and widths
    set slot 0
    set placed {}
    set taps {}
    set trackWide {}
    foreach element $members {
        lassign $element name gate units drain source
        lappend placed [list $name $gate $units $slot $drain $source]
        foreach ends2 $units {
            incr slot
            foreach net $ends2 offset $contacts {
                set x [expr {$left + $slot * $pitch + $offset + 0.145}]
                dict lappend taps $net $x
                # The string inside a7 (1 || 9) carries a tenth of the element's current, so its links
                # take thin tracks below the others and leave the single unit's stripes short.
                set w [expr {[string match xa*/x1/* $net] && [llength $units] == 10 ? 0.6 : [trackWidth $name]}]
                if {![dict exists $trackWide $net] || [dict get $trackWide $net] < $w} {
                    dict set trackWide $net $w
                }
            }
        }
        incr slot 2
    }
    set end [expr {$left + $slot * $pitch - ($pitch - $diff)}]

    # extents, with the ends that leave the row
    set extent {}
    foreach net [dict keys $taps] {
        set xs [lsort -real [dict get $taps $net]]
        set from [expr {[lindex $xs 0] - 0.145}]
        set to [expr {[lindex $xs end] + 0.145}]
        if {[dict exists $ends $net]} {
            lassign [dict get $ends $net] kind place
            switch -- $kind {
                bus { set from [expr {[lindex [dict get $busX $place] 0] + 0.1}] }
                lane { set from [expr {[lindex $place 0] + 0.1}] }
                riser { set from [expr {min($from, $place - 0.8)}]; set to [expr {max($to, $place + 0.8)}] }
            }
        }
        dict set extent $net [list $from $to]
    }

    # Pack nets of one width onto shared tracks, the widest tracks nearest the units. A rail track
    # goes nearest of all, because the stripes that cross the other tracks weigh most in a shunt element.
    set nets [concat [lsearch -all -inline [dict keys $extent] rail*] [lsearch -all -inline -not [dict keys $extent] rail*]]
    set order [lsort -real -decreasing -index 1 [lmap net $nets {
        list $net [dict get $trackWide $net] {*}[dict get $extent $net]
    }]]
    set tracks {}
    set assigned {}
    foreach entry $order {
        lassign $entry net w from to
        set found -1
        set index 0
        foreach track $tracks {
            lassign $track tw last
            if {$tw == $w && $last + 1.0 < $from} { set found $index; break }
            incr index
        }
        if {$found < 0} {
            lappend tracks [list $w $to]
            set found [expr {[llength $tracks] - 1}]
        } else {
            lset tracks $found 1 $to
        }
        dict set assigned $net $found
    }
    set trackY {}
    set ty [expr {$y + 0.8}]
    for {set index [expr {[llength $tracks] - 1}]} {$index >= 0} {incr index -1} {
        dict set trackY $index $ty
        set ty [expr {$ty + [lindex $tracks $index 0] + 0.4}]
    }
    set base [expr {$ty - 0.1}]
    set top [expr {$base + $width}]

    # substrate taps under the row and above its units, tied to the vss bus on metal1; a deep
    # row's tracks put its units more than 15 um above the lower one (latch-up rule LU.2)
    tap $y $left $end
    tap [expr {$top + 0.9}] $left $end

    # units and their stripes onto the tracks
    set points {}
    foreach element $placed {
        lassign $element name gate units start
        set count [llength $units]
        lappend ::wiring [list element $name $gate [lindex $element 4] [lindex $element 5] $tag]
        # dummies: both stripes down to the tap, gate tied to the left stripe
        foreach x [list [expr {$left + $start * $pitch}] [expr {$left + ($start + $count + 1) * $pitch}]] {
            unit $x $base $y
            rect m1 $x $top [expr {$x + 0.4}] [expr {$top + 0.65}]
        }
        for {set i 1} {$i <= $count} {incr i} {
            set x [expr {$left + ($start + $i) * $pitch}]
            unit $x $base [expr {$y + 0.75}]
            incr unitCount
            set terminals {}
            foreach net [lindex $units [expr {$i - 1}]] offset $contacts side {0 1} {
                set middle [expr {$x + $offset + 0.145}]
                set track [dict get $assigned $net]
                set w [lindex $tracks $track 0]
                set via [expr {[dict get $trackY $track] + $w - 0.16}]
                via1 $middle $via
                set node "$tag:$net:2:[format %.3f $middle]"
                dict lappend points $net [list $middle $node]
                strip $name stripe "u$unitCount:$side" $node m1 [expr {$base - $via}] $::stripeWidth
                lappend terminals "u$unitCount:$side"
            }
            lappend ::wiring [list unit $name {*}$terminals]
        }
    }

    # tracks: metal2, with metal3 over the wide ones joined by via2 arrays between the taps
    set leaving {}
    foreach net [dict keys $extent] {
        lassign [dict get $extent $net] from to
        set track [dict get $assigned $net]
        set w [lindex $tracks $track 0]
        set ty [dict get $trackY $track]
        set stacked [expr {$w >= 0.6}]
        set owner "track:$tag:$net"
        rect m2 $from $ty $to [expr {$ty + $w}]
        if {$stacked} { rect m3 $from $ty $to [expr {$ty + $w}] }
        set keys [dict get $points $net]
        set endX {}
        if {[dict exists $ends $net]} {
            lassign [dict get $ends $net] kind place
            switch -- $kind {
                bus { set endX [expr {([lindex [dict get $busX $place] 0] + [lindex [dict get $busX $place] 1]) / 2}] }
                lane { set endX [expr {([lindex $place 0] + [lindex $place 1]) / 2}] }
                riser { set endX $place }
            }
            lappend keys [list $endX "$tag:$net:2:end"]
        }
        set keys [lsort -real -index 0 $keys]
        set previous {}
        set upper {}
        foreach key $keys {
            lassign $key x node
            if {$previous ne ""} {
                lassign $previous px pnode
                strip $owner track $pnode $node m2 [expr {$x - $px}] $w
                if {$stacked && $x - $px >= 1.0} {
                    set middle [expr {($x + $px) / 2}]
                    set mnode "$tag:$net:3:[format %.3f $middle]"
                    via $owner via2 $mnode $node via2 [expr {$px + 0.3}] [expr {$ty + 0.1}] [expr {$x - 0.3}] [expr {$ty + $w - 0.1}]
                    # the array is taken at the segment's right end, which errs long for the metal3
                    if {$upper ne ""} {
                        lassign $upper ux unode
                        strip $owner track $unode $mnode m3 [expr {$middle - $ux}] $w
                    }
                    set upper [list $middle $mnode]
                }
            }
            set previous $key
        }
        if {$endX eq ""} continue

        # the end that leaves the row: metal3 on the track, then via3 up to metal4
        lassign [dict get $ends $net] kind place
        switch -- $kind {
            bus { lassign [dict get $busX $place] x1 x2 }
            lane { lassign $place x1 x2 }
            riser { set x1 [expr {$place - 0.75}]; set x2 [expr {$place + 0.75}] }
        }
        set enode "$tag:$net:2:end"
        set tnode "$tag:$net:3:end"
        if {$stacked} {
            via $owner via2 $enode $tnode via2 [expr {$x1 + 0.1}] [expr {$ty + 0.1}] [expr {$x2 - 0.1}] [expr {$ty + $w - 0.1}]
            if {$upper ne ""} {
                lassign $upper ux unode
                strip $owner track $unode $tnode m3 [expr {$endX - $ux}] $w
            }
        } else {
            rect m3 [expr {$x1 + 0.05}] [expr {$ty - 0.05}] [expr {$x2 - 0.05}] [expr {$ty + $w + 0.05}]
            via $owner via2 $enode $tnode via2 [expr {$endX - 0.14}] [expr {$ty + 0.02}] [expr {$endX + 0.14}] [expr {$ty + 0.3}]
        }
        set top3 [expr {$stacked ? $ty + $w - 0.1 : $ty + $w}]
        set bottom3 [expr {$stacked ? $ty + 0.1 : $ty}]
        set landing "$tag:$net:4:end"
        via $owner via3 $tnode $landing via3 [expr {$x1 + 0.1}] $bottom3 [expr {$x2 - 0.1}] $top3
        dict set leaving $net [list $ty $w $landing]
        if {$kind eq "bus"} {
            dict lappend busTaps $place [list [expr {$ty + $w / 2}] $landing]
        }
    }

    # gate straps: select elements up to a metal3 track out to the select pin at the right, the
    # rightmost element on the lowest track; elements with gates at vdd up to a metal3 line above
    # those, out to the vdd bus at the left
    set selects [lsearch -all -inline -not -index 1 $placed vdd]
    set vddLevel [expr {$top + 1.0 + 0.7 * [llength $selects]}]
    set rowTop [expr {$top + 1.3}]
    set vddReach {}
    foreach element $placed {
        lassign $element name gate units start
        set first [expr {$left + ($start + 1) * $pitch + $gateX}]
        set last [expr {$left + ($start + [llength $units]) * $pitch + $gateX}]
        rect m1 [expr {$first - 0.4}] [expr {$top + 0.19}] [expr {$last + 0.4}] [expr {$top + 0.65}]
        if {$gate eq "vdd"} {
            via1 $first [expr {$top + 0.42}]
            rect m2 [expr {$first - 0.17}] [expr {$top + 0.26}] [expr {$first + 0.17}] [expr {$vddLevel + 0.2}]
            via2 $first $vddLevel
            lappend vddReach $first
            set rowTop [expr {max($rowTop, $vddLevel + 0.2)}]
            continue
        }
        set level [expr {[llength $selects] - 1 - [lsearch -index 0 $selects $name]}]
        set ty [expr {$top + 1.0 + 0.7 * $level}]
        via1 $last [expr {$top + 0.42}]
        rect m2 [expr {$last - 0.17}] [expr {$top + 0.26}] [expr {$last + 0.17}] [expr {$ty + 0.2}]
        via2 $last $ty
        rect m3 [expr {$last - 0.17}] [expr {$ty - 0.17}] $::right [expr {$ty + 0.17}]
        text $gate m3 [expr {$::right - 0.5}] [expr {$ty - 0.17}] $::right [expr {$ty + 0.17}]
        set rowTop [expr {max($rowTop, $ty + 0.2)}]
    }
    if {[llength $vddReach]} {
        lassign [dict get $busX vdd] x1 x2
        rect m3 [expr {$x1 + 0.1}] [expr {$vddLevel - 0.17}] [expr {max(0, [tcl::mathfunc::max {*}$vddReach]) + 0.17}] [expr {$vddLevel + 0.17}]
        via3 [expr {($x1 + $x2) / 2}] $vddLevel
    }

    puts "row [lmap element $members {lindex $element 0}]: $slot slots, [llength $tracks] tracks"
    return [list $rowTop $end $leaving]
}

set byName {}
foreach element $elements { dict set byName [lindex $element 0] $element }

drc off
cellname rename (UNNAMED) attenuator
units internal

# the right edge first, since the select tracks run out to it
set widest 0
set deep {{xb7 xt7 xa8_7} {xb8h xa8h} {xb8 xt8} {xb6 xt6}}
set upper {}
foreach element $elements {
    set name [lindex $element 0]
    if {$name ni [concat {*}$deep]} { lappend upper $element }
}

# upper rows, most exposed elements first, so that they sit nearest the deep rows and the sum port
proc exposure {name} {
    switch -regexp -- $name {
        {^xa\d_7$} { return 7 }
        {^xa\d_6$} { return 6 }
        {^xt5$} - {^xb5$} - {^xa\d_5$} { return 5 }
        {^xt4$} - {^xa\d_4$} { return 4 }
        {^xt3$} - {^xa\d_3$} { return 3 }
        default { return 0 }
    }
}
set upper [lsort -command {apply {{a b} {
    expr {[exposure [lindex $b 0]] - [exposure [lindex $a 0]]}
}}} $upper]
set upperRows {}
set rowMembers {}
set used 0
foreach element $upper {
    set need [expr {[llength [lindex $element 2]] + 2}]
    if {$used + $need > $slots} {
        lappend upperRows $rowMembers
        set rowMembers {}
        set used 0
    }
    lappend rowMembers $element
    incr used $need
}
lappend upperRows $rowMembers
foreach members $upperRows {
    set count 0
    foreach element $members { incr count [expr {[llength [lindex $element 2]] + 2}] }
    set widest [expr {max($widest, $upperLeft + $count * $pitch)}]
}
foreach names $deep {
    set count 0
    foreach name $names { incr count [expr {[llength [lindex [dict get $byName $name] 2]] + 2}] }
    set widest [expr {max($widest, $deepLeft + $count * $pitch)}]
}
set right [expr {$widest + 2.0}]

# Deep rows: b7 and b8h below X, b8 and b6 above; each shunt element's rail track runs into its
# lead's lane, and n8 joins a8h to b8 and t8 through a riser. a8_7 sits beside b7, because the n7
# bus between two rows would lie in series with b7 whenever cell 8 terminates cell 7.
set y 0.0
set rowY {}
set riserX [expr {$deepLeft + 12 * $pitch + $gateX}]
set deepEnds [dict create \
    0 [dict create rail7 [list lane $lane(B)] n7 {bus n7} n8h {bus n8h} sum {bus sum}] \
    1 [dict create rail8h [list lane $lane(A)] n8h {bus n8h} n8 [list riser $riserX]] \
    2 [dict create rail8 [list lane $lane(A)] n8 [list riser $riserX] sum {bus sum}] \
    3 [dict create rail6 [list lane $lane(B)] n6 {bus n6} sum {bus sum}]]
set padHeight [expr {[dict get $resistor(rdump) w] + [dict get $resistor(rsense) w] + 3.0}]
set leaving {}
foreach names $deep index {0 1 2 3} {
    if {$index == 2} {
        set padY [expr {$y + 0.4}]
        set y [expr {$padY + $padHeight + 0.8}]
    }
    set members [lmap name $names {dict get $byName $name}]
    lassign [row "d$index" $y $deepLeft $members [dict get $deepEnds $index]] rowTop end tracks
    dict set leaving $index $tracks
    set y [expr {$rowTop + 0.6}]
}

# riser from a8h's n8 track up to the n8 track of b8 and t8
lassign [dict get $leaving 1 n8] ty1 w1 low
lassign [dict get $leaving 2 n8] ty2 w2 high
rect m4 [expr {$riserX - 0.75}] $ty1 [expr {$riserX + 0.75}] [expr {$ty2 + $w2}]
strip riser:n8 riser $low $high m4 [expr {$ty2 - $ty1}] 1.5

# X pad and the leads, each a kit metal4 resistor drawn from the schematic's w and l
set padTop [expr {$padY + $padHeight}]
set xPad1 [lindex [dict get $busX rail] 0]
set xPad2 [expr {[lindex $lane(A) 1] + 2.0}]
rect m4 $xPad1 $padY $xPad2 $padTop
text rail m4 [expr {$xPad1 + 0.2}] [expr {$padY + 0.2}] [expr {$xPad1 + 1.0}] [expr {$padY + 1.0}]
foreach {name index laneName direction} {rlead7 0 B down rlead8h 1 A down rlead8 2 A up rlead6 3 B up} {
    set net [lindex [dict get $resistor($name) nets] 1]
    lassign [dict get $leaving $index $net] ty w landing
    lassign $lane($laneName) x1 x2
    set leadW [dict get $resistor($name) w]
    set leadL [dict get $resistor($name) l]
    set x2 [expr {$x1 + $leadW}]
    if {$direction eq "up"} {
        set from $padTop
        set to [expr {$ty + $w}]
        set bodyEnd [expr {$from + $leadL}]
        if {$bodyEnd > $ty} { error "$name: l of $leadL um reaches past its track, [format %.2f [expr {$ty - $from}]] um away" }
        rect rm4 $x1 $from $x2 $bodyEnd
        rect m4 $x1 $bodyEnd $x2 $to
        set plain [expr {$ty + $w / 2 - $bodyEnd}]
    } else {
        set from $padY
        set to $ty
        set bodyEnd [expr {$from - $leadL}]
        if {$bodyEnd < $ty + $w} { error "$name: l of $leadL um reaches past its track, [format %.2f [expr {$from - $ty - $w}]] um away" }
        rect rm4 $x1 $bodyEnd $x2 $from
        rect m4 $x1 $to $x2 $bodyEnd
        set plain [expr {$bodyEnd - $ty - $w / 2}]
    }
    puts "$name: [format %.3f [expr {$direction eq "up" ? $ty - $from : $from - $ty - $w}]] um to its track"
    lappend wiring [list resistor $name X "$name:end" [expr {0.047 * $leadL / $leadW}]]
    strip "lead:$name" lead "$name:end" $landing m4 $plain $leadW
}

# dump and its sense leave X as metal1 resistors out to the left, the sense from the end of the
# pad beside b8 and b8h, where no other cell's current flows
set y1 [expr {$padY + 1.0}]
foreach {name net attach} [list rdump dump [expr {$xPad1 + 2.0}] rsense dsense [expr {$xPad2 - 1.0}]] {
    set long [dict get $resistor($name) l]
    set y2 [expr {$y1 + [dict get $resistor($name) w]}]
    set middle [expr {($y1 + $y2) / 2}]
    rect m2 [expr {$attach - 0.4}] [expr {$middle - 0.2}] [expr {$attach + 0.4}] [expr {$middle + 0.2}]
    rect m3 [expr {$attach - 0.4}] [expr {$middle - 0.2}] [expr {$attach + 0.4}] [expr {$middle + 0.2}]
    via1 $attach $middle
    via2 $attach $middle
    via3 $attach $middle
    set x2 -2.0
    set x1 [expr {$x2 - $long}]
    rect m1 $x2 $y1 [expr {$attach + 0.3}] $y2
    rect rm1 $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 2.0}] $y1 $x1 $y2
    text $net m1 [expr {$x1 - 2.0}] $y1 $x1 $y2
    set y1 [expr {$y2 + 1.0}]
}
lappend wiring [list resistor rsense X dsense 0] [list port dsense dsense]
set deepTop $y

# upper rows
foreach members $upperRows {
    set ends {}
    foreach element $members {
        foreach net [lrange $element 3 4] {
            if {[dict exists $busX $net]} { dict set ends $net [list bus $net] }
        }
    }
    lassign [row "u[llength $rowY]" $y $upperLeft $members $ends] rowTop end tracks
    lappend rowY $y
    set y [expr {$rowTop + 0.6}]
}
set height $y

# buses, each a chain of its taps; the rail bus starts at X and the sum port sits at the bottom
foreach {net busWidth} $buses {
    lassign [dict get $busX $net] x1 x2
    set bottom [expr {$net eq "rail" ? $padY : -1.0}]
    rect m4 $x1 $bottom $x2 [expr {$height + 7.0}]
    if {$net eq "sum"} {
        text $net m4 $x1 -1.0 $x2 0.0
        set chain [list [list -0.5 port:sum]]
        lappend wiring [list port sum port:sum]
    } else {
        text $net m4 $x1 [expr {$height + 6.0}] $x2 [expr {$height + 7.0}]
        set chain {}
    }
    if {$net eq "rail"} {
        set chain [list [list [expr {$padY + $padHeight / 2}] X]]
    }
    if {![dict exists $busTaps $net]} continue
    set previous {}
    foreach tap [lsort -real -index 0 [concat $chain [dict get $busTaps $net]]] {
        if {$previous ne ""} {
            strip "bus:$net" bus [lindex $previous 1] [lindex $tap 1] m4 [expr {[lindex $tap 0] - [lindex $previous 0]}] $busWidth
        }
        set previous $tap
    }
}

select top cell
cd $output
save attenuator
gds write attenuator.gds
set channel [open wiring.txt w]
puts $channel [join $wiring \n]
close $channel
cd $root
puts "attenuator: [llength $elements] elements, [format %.2f $right] x [format %.2f [expr {$height + 7.0}]] um"
quit -noprompt
