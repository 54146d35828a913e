source [file join $root layout wiring.tcl]

# a and b in parallel
proc parallel {a b} { expr {double($a) * $b / ($a + $b)} }

# the two elements of wiring_small.txt by hand, wires scaled by s
proc small_ends {s} {
    set near [expr {1000 + 2 * $s}]
    set far [expr {1000 + 212 * $s}]
    set xb1 [expr {5 * $s + [parallel $near $far]}]
    set xb7 [expr {1000 + 14.75 * $s}]
    return [list $xb1 $xb7]
}
proc small_answer {} {
    lassign [small_ends 1] wired1 wired7
    lassign [small_ends 1e-3] ideal1 ideal7
    return [list [expr {$wired1 - $ideal1}] [expr {$wired7 - $ideal7}]]
}

proc solve {name} {
    global cases_dir scratch
    set list [::wiring::read_list [file join $cases_dir $name] 2]
    return [::wiring::series $list 1000 $scratch]
}

test "element series resistance of a small wire list" {
    lassign [small_answer] want1 want7
    set series [solve wiring_small.txt]
    expect_near [dict get $series xb1] $want1 0.01 "xb1 series resistance"
    expect_near [dict get $series xb7] $want7 0.01 "xb7 series resistance through its lead"
}

test "a doubled stripe and a swapped track end show" {
    lassign [small_answer] want1
    foreach name {wiring_doubled.txt wiring_swapped_end.txt} {
        set got [dict get [solve $name] xb1]
        if {abs($got - $want1) < 0.3} { error "$name gives $got Ohm, within 0.3 of the right $want1" }
    }
}

test "a missing wire list fails" {
    expect_error { ::wiring::read_list [file join $cases_dir wiring_none.txt] 2 } "*is missing*"
}

test "a garbled wire line fails" {
    expect_error { ::wiring::read_list [file join $cases_dir wiring_garbled.txt] 2 } "garbled wire line*"
}

test "a wire list with too few elements fails" {
    expect_error { ::wiring::read_list [file join $cases_dir wiring_small.txt] 55 } "*holds 2 elements, not 55*"
}
