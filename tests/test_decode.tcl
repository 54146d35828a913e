set vvp [file join $scratch sweep_decode.vvp]
set networks [dict create]

proc high_selects {bits} {
    set indices {}
    for {set i 0} {$i < [string length $bits]} {incr i} {
        if {[string index $bits $i] eq "1"} {
            lappend indices $i
        }
    }
    return $indices
}

test "sweep bench prints codes 0 to 255 and the mute network" {
    run_program iverilog -g2012 -o $vvp [file join $root bench sweep_decode.sv] \
        [file join $root rtl duffel_decode.sv]
    set keys {}
    foreach line [split [string trim [run_program vvp -n $vvp]] \n] {
        if {![regexp {^(0|[1-9][0-9]*|mute) ([01]{45})$} $line -> key bits]} {
            error "unexpected line \"$line\""
        }
        lappend keys $key
        dict set networks $key $bits
    }
    set expected {}
    for {set code 0} {$code <= 255} {incr code} {
        lappend expected $code
    }
    expect_equal $keys [concat $expected mute] "printed keys"
}

test "selects of hand-decoded codes" {
    foreach {key selects} {
        0    {36}
        1    {0 37}
        2    {1 38}
        5    {0 4 39}
        32   {15 42}
        127  {0 2 5 9 14 20 27 43}
        128  {28 44}
        160  {15 34 44}
        255  {0 2 5 9 14 20 27 35 44}
        mute {0 2 5 9 14 20 27 43}
    } {
        expect_equal [high_selects [dict get $networks $key]] $selects "selects of $key"
    }
}

test "popcount(code) + 1 selects at every code" {
    for {set code 0} {$code <= 255} {incr code} {
        set ones [llength [lsearch -all [split [format %b $code] ""] 1]]
        expect_equal [llength [high_selects [dict get $networks $code]]] [expr {$ones + 1}] \
            "number of selects of code $code"
    }
}

test "one input for every enabled cell and the termination, none for the others" {
    for {set code 0} {$code <= 255} {incr code} {
        set bits [dict get $networks $code]
        for {set k 1} {$k <= 8} {incr k} {
            set first [expr {$k * ($k - 1) / 2}]
            set inputs [high_selects [string range $bits $first [expr {$first + $k - 1}]]]
            expect_equal [llength $inputs] [expr {($code >> ($k - 1)) & 1}] \
                "inputs of cell $k at code $code"
        }
        expect_equal [llength [high_selects [string range $bits 36 44]]] 1 \
            "termination inputs at code $code"
    }
}
