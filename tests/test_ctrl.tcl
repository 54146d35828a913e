set vvp [file join $scratch ctrl_smoke.vvp]

set runs [dict create]

# null and comparator offset in LSB, passed to the bench in quarters of an LSB
proc smoke {null offset} {
    global runs
    set key [list $null $offset]
    if {![dict exists $runs $key]} {
        set quarters [list +null=[expr {int(round(4 * $null))}] +offset=[expr {int(round(4 * $offset))}]]
        set results [dict create]
        foreach line [split [string trim [run_program vvp -n $::vvp {*}$quarters]] \n] {
            if {[regexp {^([a-z0-9_]+) (.*)$} $line -> name value]} {
                dict set results $name $value
            }
        }
        dict set runs $key $results
    }
    return [dict get $runs $key]
}

proc expect_results {results expected} {
    dict for {name value} $expected {
        if {![dict exists $results $name]} {
            error "the bench printed no $name"
        }
        expect_equal [dict get $results $name] $value $name
    }
}

test "smoke bench builds" {
    run_program iverilog -g2012 -o $vvp [file join $root tests ctrl_smoke.sv] \
        [file join $root rtl duffel_decode.sv] [file join $root rtl duffel_ctrl.sv]
}

test "null 40.5 with a +3 LSB comparator offset" {
    set results [smoke 40.5 3]
    expect_results $results {
        enable_ready_cycle 25 enable_trim 40
        enable_cclk_cycles {10 23} enable_swap_cycles {17 23}
        calibration_select_errors 0
    }
}

test "null 93.5 with a -5 LSB comparator offset" {
    set results [smoke 93.5 -5]
    expect_results $results {
        enable_ready_cycle 25 enable_trim 93
        enable_cclk_cycles {10 23} enable_swap_cycles {17 23}
        calibration_select_errors 0
    }
}

test "null 40.25 with a 0.5 LSB offset rounds the mean of 40 and 39 up" {
    expect_results [smoke 40.25 0.5] {enable_ready_cycle 25 enable_trim 40}
}

test "nulls at both ends of the trim range" {
    expect_results [smoke 0.5 0] {enable_ready_cycle 25 enable_trim 0}
    expect_results [smoke 127.5 0] {enable_ready_cycle 25 enable_trim 127}
}

test "after ready, steer falls first and code 0 comes in stages" {
    expect_results [smoke 40.5 3] {
        ready_select_edges {3 5 7 11} ready_steer_edges 1 ready_selects 36 ready_steer 0
    }
}

test "code 32 reaches the selects at the next falling edge" {
    expect_results [smoke 40.5 3] {step_latency_ns 490 step_selects {15 42} step_steer 0}
}

test "code 32 comes on one edge, and code 0 back in stages" {
    expect_results [smoke 40.5 3] {
        step_latency_ns 490 step_selects {15 42} step_steer 0
        step_back_select_edges {1 3 7} step_back_selects 36 step_back_steer 0
        step_again_latency_ns 490 step_again_selects {15 42}
    }
}

test "code 32 during the step from 32 to 3 waits until code 3 is in" {
    expect_results [smoke 40.5 3] {
        middle_select_edges {1 3 7 9 13 15 16 20 22 26} middle_steer_edges none
        middle_code_3_seen 1 middle_selects {15 42} middle_steer 0
    }
}

test "mute moves the network in stages to the mute network, then raises steer" {
    expect_results [smoke 40.5 3] {
        mute_steer_edges 15 mute_select_edges {1 3 7 9 13} mute_mute_match 1 mute_steer 1
    }
}

test "unmute lowers steer first, then moves the network in stages" {
    expect_results [smoke 40.5 3] {
        unmute_select_edges {3 4 8 10 14} unmute_steer_edges 1 unmute_selects {15 42}
        unmute_steer 0
    }
}

test "recal while muted reloads the trim on the next cycle and calibrates in 25 cycles" {
    expect_results [smoke 93.5 -5] {
        muted_recal_ready 0 muted_recal_quiet_cycles 1 muted_recal_quiet_trim 64
        muted_recal_ready_cycle 25 muted_recal_trim 93
        muted_recal_cclk_cycles {10 23} muted_recal_swap_cycles {17 23}
    }
}

test "recal at code 32 drops ready, keeps the trim until muted and calibrates in 25 cycles" {
    expect_results [smoke 93.5 -5] {
        recal_ready 0 recal_quiet_cycles 18 recal_quiet_trim 64
        recal_ready_cycle 25 recal_trim 93
        recal_cclk_cycles {10 23} recal_swap_cycles {17 23}
    }
}

test "recal just after a calibration, before the unmute moves a select, mutes at once" {
    expect_results [smoke 40.5 3] {
        drop_recal_ready 0 drop_recal_quiet_cycles 4 drop_recal_quiet_trim 64
    }
}

test "en low for 300 ns in a search restarts from wake" {
    expect_results [smoke 40.5 3] {
        drop_state {64 0 0 0 1 1} drop_ready_cycle 25 drop_trim 40
        drop_cclk_cycles {10 23} drop_swap_cycles {17 23}
        calibration_select_errors 0
    }
}
