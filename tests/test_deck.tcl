source [file join $root tcl deck.tcl]

proc networks_of {name} {
    set channel [open [file join $::cases_dir $name] r]
    set text [read $channel]
    close $channel
    return [::deck::read_networks $text]
}

# decoder output

test "networks are read bit by bit with sel0 first" {
    set networks [networks_of networks_good.txt]
    expect_equal [llength [dict get $networks 0]] 45 "selects of code 0"
    expect_equal [lsearch -all [dict get $networks 0] 1] 36 "high selects of code 0"
    expect_equal [lsearch -all [dict get $networks 160] 1] {15 34 44} "high selects of code 160"
    expect_equal [dict get $networks mute] [dict get $networks 127] "mute network"
}

test "a short, missing or repeated network fails" {
    expect_error {networks_of networks_short.txt} {decoder line is garbled: "17 *}
    expect_error {networks_of networks_missing.txt} {decoder gave no network for code 200}
    expect_error {networks_of networks_duplicate.txt} {decoder repeats 5}
    expect_error {networks_of networks_no_mute.txt} {decoder line is garbled: "muted *}
    expect_error {::deck::read_networks ""} {decoder gave no network for code 0}
}

# select changes

test "only the selects that change are altered" {
    set networks [networks_of networks_good.txt]
    set lines [split [::deck::set_selects [dict get $networks 0] [dict get $networks 1] 1.8] \n]
    expect_equal $lines {{alter v_sel0 dc=1.8} {alter v_sel36 dc=0} {alter v_sel37 dc=1.8}}
    set lines [split [::deck::set_selects [dict get $networks 1] [dict get $networks 0] 1.62] \n]
    expect_equal $lines {{alter v_sel0 dc=0} {alter v_sel36 dc=1.62} {alter v_sel37 dc=0}}
    expect_equal [llength [split [::deck::set_selects {} [dict get $networks 0] 1.8] \n]] 45 "first network"
}

# trim search

test "the search tries the MSB first inside the transient and keeps a bit while out is above vcm" {
    set lines [split [::deck::trim_search 1.8 1e-6 2e-6 {tran 25n 20u 0 100n}] \n]
    expect_equal [lrange $lines 0 2] {{let trimcode = 64} {stop when time > 9.9e-7} {tran 25n 20u 0 100n}} "the MSB's trial is the deck's own trim"
    expect_equal [lrange $lines 3 8] {{let last = length(time) - 1} {let above = v(out)[last] - v(vcm)[last]} {if above le 0} {  let trimcode = trimcode - 64} {  alter v_trim6 dc=0} end} "a trial bit is cleared where out is not above vcm"
    expect_equal [lrange $lines 9 13] {{let trimcode = trimcode + 32} {alter v_trim5 dc=1.8} {delete all} {stop when time > 1.99e-6} resume} "the next bit's trial, one slot on"
    expect_equal [llength [lsearch -all $lines resume]] 7 "seven trials after the first"
    expect_equal [lsearch -all $lines {alter v_trim0 dc=1.8}] [lsearch $lines {alter v_trim0 dc=1.8}] "the last bit is tried once"
    expect_equal [lindex [lsearch -all -inline $lines {stop when*}] end] {stop when time > 8.99e-6} "the code found is held for the hold after seven slots"
    expect_equal [lrange $lines end-3 end] {{let last = length(time) - 1} {let muted = v(out)[last]} {let offset = 1000 * (v(out)[last] - v(vcm)[last])} {delete all}} "muted output with the code found, and no stop left"
}

# printed figures

test "a figure is read once and as a number" {
    expect_equal [::deck::figure "a = 1\ntrim_code = 62\nb = 2" trim_code] 62
    expect_error {::deck::figure "trim_code = 62\ntrim_code = 63" trim_code} {ngspice printed no single number for trim_code}
    expect_error {::deck::figure "trim_code = " trim_code} {ngspice printed no single number for trim_code}
    expect_error {::deck::figure "trim_code = x62" trim_code} {ngspice printed no single number for trim_code}
    expect_error {::deck::figure "other = 1" trim_code} {ngspice printed no single number for trim_code}
}

test "a log with an error, a failed operating point or a controller that did not load fails" {
    foreach text {"Error: no such vector" "Transient op started" "ok\nThe operating point could not be simulated"
            "Warning: mismatched XSPICE/co-simulator input counts"} {
        expect_error {::deck::check_log $text} {ngspice log holds *}
    }
    expect_equal [::deck::check_log "v_mute = 0.6\nNote: Starting dynamic gmin stepping"] 0 "a clean log"
}

test "a transient stopped at a tiny step is told apart from other errors" {
    set stop "doAnalyses: TRAN:  Timestep too small; time = 5.34e-05, timestep = 3.125e-18: cause unrecorded.\ntran simulation(s) aborted"
    set late "Error: measure  level20  find(AT) : out of interval\nWarning from checkvalid: vector level20 is not available or has zero length.\nError: RHS \"level20\" invalid"
    expect_equal [::deck::check_log "v_code_19 = 0.6\n$stop\n$late"] 1 "stopped"
    expect_error {::deck::check_log "$stop\nError: no such vector"} {ngspice log holds "Error:"}
    expect_error {::deck::check_log "$late"} {ngspice log holds "Error:"}
}

test "a message can't be read as a figure" {
    expect_equal [::deck::plain "V(0) - Vmute = -0.1 V"] "V(0) - Vmute is -0.1 V"
}

# select waves

test "a select's wave changes only where its network changes, with the given edge" {
    set networks [networks_of networks_good.txt]
    set waves [::deck::select_waves $networks {0 1e-6 2e-6 3e-6} 2e-9 1.8]
    set e1 [expr {1e-6 + 2e-9}]
    set e2 [expr {2e-6 + 2e-9}]
    set e3 [expr {3e-6 + 2e-9}]
    expect_equal [dict get $waves sel36] "pwl(0 1.8 1e-6 1.8 $e1 0)" "termination from n0"
    expect_equal [dict get $waves sel0] "pwl(0 0 1e-6 0 $e1 1.8 2e-6 1.8 $e2 0 3e-6 0 $e3 1.8)" "cell 1 from n0"
    expect_equal [dict get $waves sel44] "pwl(0 0)" "termination from n8"
    expect_equal [dict size $waves] 45 "selects"
}

test "the fixture takes the waves and the trim code" {
    set lines [split [::deck::fixture 1.8 [dict create sel3 "pwl(0 0 1e-6 1.8)"] 65] \n]
    expect_equal [lsearch -inline $lines "v_sel3 *"] "v_sel3 sel3_drive 0 pwl(0 0 1e-6 1.8)"
    expect_equal [lsearch -inline $lines "v_trim0 *"] "v_trim0 trim0_drive 0 1.8"
    expect_equal [lsearch -inline $lines "v_trim1 *"] "v_trim1 trim1_drive 0 0"
    expect_equal [lsearch -inline $lines "v_trim6 *"] "v_trim6 trim6_drive 0 1.8"
    expect_equal [lsearch -inline $lines "v_en *"] "v_en en_drive 0 1.8"
}

test "the path fixture drives gate lines, steering and trim at the rails, and takes waves" {
    set networks [networks_of networks_good.txt]
    set waves [::deck::select_waves $networks {0 1e-6} 2e-9 1.8 g]
    expect_equal [dict exists $waves sel0] 0 "select keys with the gate prefix"
    dict set waves steer_dump "pwl(0 1.8 1e-6 0)"
    set lines [split [::deck::path_fixture 1.8 $waves 65] \n]
    expect_equal [lsearch -inline $lines "v_g36 *"] "v_g36 g36_drive 0 [dict get $waves g36]"
    expect_equal [lsearch -inline $lines "r_g36 *"] "r_g36 g36_drive g36 100"
    expect_equal [lsearch -inline $lines "v_steer_dump *"] "v_steer_dump steer_dump_drive 0 pwl(0 1.8 1e-6 0)"
    expect_equal [lsearch -inline $lines "v_steer_ladder *"] "v_steer_ladder steer_ladder_drive 0 1.8"
    expect_equal [lsearch -inline $lines "v_en_i *"] "v_en_i en_i_drive 0 1.8"
    expect_equal [lsearch -inline $lines "v_trim0 *"] "v_trim0 trim0_drive 0 1.8"
    expect_equal [lsearch -inline $lines "v_trim1 *"] "v_trim1 trim1_drive 0 0"
    expect_equal [lsearch -inline $lines "r_trim6 *"] "r_trim6 trim6_drive t6 100"
    expect_equal [llength [lsearch -all $lines "v_g*"]] 45 "gate sources"
    expect_equal [string match "xpath vdd 0 en_i iref dump out steer_dump steer_ladder t0 * g44 duffel_path" [lindex $lines end]] 1 "path instance"
}
