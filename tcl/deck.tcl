package require Tcl 8.6

namespace eval ::deck {
    variable selects 45
    variable trim_bits 7
    variable inputs {en clk cclk swap steer}
}

proc ::deck::fail {message} {
    return -code error -errorcode {DECK} $message
}

# a variable of the environment that a command bench must have, or the bench stops
proc ::deck::need {bench name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "$bench: $name is not set"
        exit 2
    }
    return $env($name)
}

# Reads the decoder's lines "K bits" (K = 0 to 255) and "mute bits", sel0 first, into a dict of bit lists.
proc ::deck::read_networks {text} {
    variable selects
    set networks [dict create]
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {![regexp {^(mute|0|[1-9][0-9]{0,2}) ([01]+)$} $line -> key bits]
                || [string length $bits] != $selects
                || ($key ne "mute" && $key > 255)} {
            fail "decoder line is garbled: \"$line\""
        }
        if {[dict exists $networks $key]} {
            fail "decoder repeats $key"
        }
        dict set networks $key [split $bits ""]
    }
    for {set code 0} {$code < 256} {incr code} {
        if {![dict exists $networks $code]} {
            fail "decoder gave no network for code $code"
        }
    }
    if {![dict exists $networks mute]} {
        fail "decoder gave no mute network"
    }
    return $networks
}

# duffel_core and its drivers, without the block files that the caller includes itself
proc ::deck::core_subcircuits {root} {
    set channel [open [file join $root spice duffel_core.spice] r]
    set text [read $channel]
    close $channel
    set kept {}
    foreach line [split $text \n] {
        if {[string match -nocase .include* [string trim $line]]} continue
        lappend kept $line
    }
    return [join $kept \n]
}

# The reference, the 0.6 V rail with its dump and vcm wiring, and the load on out, as both
# fixtures place them.
proc ::deck::surroundings {} {
    return [list "iref vdd iref 10u" "rref vdd iref 10meg" \
        "vrail rail 0 0.6" "rdump rail dump 50" "rvcm rail vcm 50" \
        "cload out 0 5p" "rload out 0 50k"]
}

# Supplies, reference, 0.6 V rail, load and digital inputs, each through its source impedance.
# waves gives some inputs a source of their own (a pwl), and trim sets the trim bits.
proc ::deck::fixture {vdd {waves {}} {trim 0}} {
    variable selects
    variable trim_bits
    variable inputs
    set lines [list "vsupply supply 0 $vdd" "rsupply supply vdd 1" {*}[surroundings]]
    set digital $inputs
    for {set i 0} {$i < $selects} {incr i} { lappend digital sel$i }
    for {set i 0} {$i < $trim_bits} {incr i} { lappend digital trim$i }
    foreach name $digital {
        set level [expr {$name eq "en" ? $vdd : 0}]
        if {[regexp {^trim(\d)$} $name -> bit] && ($trim >> $bit) & 1} {
            set level $vdd
        }
        if {[dict exists $waves $name]} {
            set level [dict get $waves $name]
        }
        lappend lines "v_$name ${name}_drive 0 $level" "r_$name ${name}_drive $name 100"
    }
    set pins "vdd 0 en clk cclk swap steer iref dump vcm out dec"
    for {set i 0} {$i < $selects} {incr i} { append pins " sel$i" }
    for {set i 0} {$i < $trim_bits} {incr i} { append pins " trim$i" }
    lappend lines "xcore $pins duffel_core"
    return [join $lines \n]
}

# The analog path alone (duffel_path), for benches that read settled levels: supplies, reference,
# 0.6 V rail and load as in fixture, and the driven lines (en_i, steer_dump, steer_ladder, g0 to
# g44, and t0 to t6 from sources named v_trim0 to v_trim6) at the rails. waves gives some lines a
# source of their own. With the defaults the path is enabled and steered to the ladder.
# The supply is ideal here: the b elements' gates are tied to vdd and the gate lines rest at the
# drivers' supply, so both must stand at one level. With 1 Ohm of source the path draws vdd 0.35 mV
# below the sources of the gate lines, and codes 63 to 191 read up to 0.015 dB high against
# operating points of the whole core at tt.
proc ::deck::path_fixture {vdd {waves {}} {trim 0}} {
    variable selects
    variable trim_bits
    set lines [list "vsupply vdd 0 $vdd" {*}[surroundings] "cout out 0 100f"]
    set levels [dict create en_i $vdd steer_dump 0 steer_ladder $vdd]
    for {set i 0} {$i < $selects} {incr i} { dict set levels g$i 0 }
    dict for {name level} $levels {
        if {[dict exists $waves $name]} {
            set level [dict get $waves $name]
        }
        lappend lines "v_$name ${name}_drive 0 $level" "r_$name ${name}_drive $name 100"
    }
    for {set bit 0} {$bit < $trim_bits} {incr bit} {
        set level [expr {($trim >> $bit) & 1 ? $vdd : 0}]
        lappend lines "v_trim$bit trim${bit}_drive 0 $level" "r_trim$bit trim${bit}_drive t$bit 100"
    }
    set pins "vdd 0 en_i iref dump out steer_dump steer_ladder t0 t1 t2 t3 t4 t5 t6"
    for {set i 0} {$i < $selects} {incr i} { append pins " g$i" }
    lappend lines "xpath $pins duffel_path"
    return [join $lines \n]
}

# A pwl for each select that steps through the networks of codes 0, 1, ... at the given times,
# with edges of the given length, keyed sel0 to sel44 (or by another prefix, g for gate lines).
proc ::deck::select_waves {networks times edge vdd {prefix sel}} {
    variable selects
    set waves [dict create]
    for {set i 0} {$i < $selects} {incr i} {
        set level [expr {[lindex [dict get $networks 0] $i] ? $vdd : 0}]
        set points [list 0 $level]
        for {set code 1} {$code < [llength $times]} {incr code} {
            set bit [lindex [dict get $networks $code] $i]
            set next [expr {$bit ? $vdd : 0}]
            if {$next != $level} {
                set at [lindex $times $code]
                lappend points $at $level [expr {$at + $edge}] $next
                set level $next
            }
        }
        dict set waves $prefix$i "pwl([join $points { }])"
    }
    return $waves
}

proc ::deck::set_level {name level} {
    return "alter v_$name dc=$level"
}

# alter lines for the selects that differ between two networks
proc ::deck::set_selects {previous selects vdd} {
    set lines {}
    set index 0
    foreach bit $selects {
        if {$previous eq "" || [lindex $previous $index] ne $bit} {
            lappend lines [set_level sel$index [expr {$bit ? $vdd : 0}]]
        }
        incr index
    }
    return [join $lines \n]
}

# Successive approximation on the muted output inside the transient, MSB first: the deck starts
# with trim 64 (the MSB's trial), and the transient stops at the end of each slot (slot seconds,
# less 10 ns, so that no edge of the deck's own waves has begun), where the last point decides the
# trial bit as the operating points of the first cut did: a higher trim lowers out, so a trial bit
# is kept while out stays above vcm. Then the next bit's trial is loaded by alter and the
# transient resumes. A last slot of hold seconds holds the code found; its last point gives muted
# and offset (mV). The lines start the transient (tran_line) and leave it paused at the end of the
# hold, with trimcode, muted and offset set and the trim sources at the code found; a "resume"
# runs it to its end. ngspice 45 prints "doAnalyses: Too many iterations without convergence" at
# the first pause of the sweep's deck, whose first operating point needs gmin stepping, and
# "pause requested" at the later ones; the transient goes on from the pause, and the codes found
# and the muted levels equal those of operating points (doc/failures.md, the trim search in the
# sweep's transient).
proc ::deck::trim_search {vdd slot hold tran_line} {
    variable trim_bits
    set top [expr {$trim_bits - 1}]
    set lines [list "let trimcode = [expr {1 << $top}]"]
    lappend lines "stop when time > [expr {$slot - 10e-9}]" $tran_line
    for {set bit $top} {$bit >= 0} {incr bit -1} {
        lappend lines "let last = length(time) - 1" "let above = v(out)\[last\] - v(vcm)\[last\]"
        lappend lines "if above le 0" "  let trimcode = trimcode - [expr {1 << $bit}]" \
            "  [set_level trim$bit 0]" "end"
        if {$bit > 0} {
            lappend lines "let trimcode = trimcode + [expr {1 << ($bit - 1)}]" \
                [set_level trim[expr {$bit - 1}] $vdd]
            set at [expr {($trim_bits - $bit + 1) * $slot - 10e-9}]
        } else {
            set at [expr {$trim_bits * $slot + $hold - 10e-9}]
        }
        lappend lines "delete all" "stop when time > $at" "resume"
    }
    lappend lines "let last = length(time) - 1" "let muted = v(out)\[last\]" \
        "let offset = 1000 * (v(out)\[last\] - v(vcm)\[last\])" "delete all"
    return [join $lines \n]
}

# Model checks off and HSPICE compatibility on, as for signoff's own decks: without them the kit's
# device subcircuits take half a minute to parse.
proc ::deck::write_init {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}

# Checks an ngspice log. Returns 1 when a transient stopped with "timestep too small", after
# removing the lines that such a stop leaves behind, and 0 when it ran through. Any other error
# fails.
proc ::deck::check_log {text} {
    set stopped [regexp -line {^(doAnalyses: )?TRAN:  Timestep too small} $text]
    if {$stopped} {
        regsub -all -line {^(doAnalyses: )?TRAN:  Timestep too small.*$|^(tran )?simulation(\(s\))? aborted$|^Error: RHS "level\d+" invalid$|^Error: measure  level\d+  find\(AT\) : out of interval$|^Warning from checkvalid: vector (level|v_code_)\d+ is not available or has zero length\.$|^Warning: singular matrix:  check node .*$|^if_getstat: Internal Error: can't get a name for analysis parameter \d+$|^Error: incomplete or empty netlist$|^ +or no ".plot", ".print", or ".fourier" lines in batch mode;$|^no simulations run!$} $text "" text
    }
    # a co-simulated controller that did not load leaves only this warning
    foreach pattern {{Error:} {could not be simulated} {Transient op started} {Timestep too small}
            {mismatched XSPICE/co-simulator}} {
        if {[string first $pattern $text] >= 0} {
            fail "ngspice log holds \"$pattern\""
        }
    }
    return $stopped
}

# the one value printed as "name = X"
proc ::deck::figure {text name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        fail "ngspice printed no single number for $name"
    }
    return [lindex $values 1]
}

# a message with its equals signs spelled out, so that it can't be read as a figure
proc ::deck::plain {message} {
    return [string map {" = " " is " "=" " is "} $message]
}

# The kit's standard cells that text instantiates and netlist doesn't define, from the kit's SPICE
proc ::deck::kit_cells {text netlist} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set channel [open $library r]
    set kit [read $channel]
    close $channel
    set channel [open $netlist r]
    set defined [read $channel]
    close $channel

    set cells {}
    foreach name [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} $text]] {
        if {[regexp -nocase "\\.subckt\\s+$name\\s" $defined]} continue
        set start [string first "\n.subckt $name " $kit]
        set end [string first "\n.ends" $kit [expr {$start + 1}]]
        if {$start < 0 || $end < 0} {
            fail "the kit has no cell $name"
        }
        lappend cells [string range $kit [expr {$start + 1}] [expr {$end + 5}]]
    }
    return [join $cells \n]
}

# Runs a plain deck of the project under a command bench: its title line is kept, and the
# corner's header, netlist and the kit cells that the deck itself places go ahead of its body.
# Returns the log, both streams.
proc ::deck::run_block {work name path header netlist} {
    set deck [write_block $work $name $path $header $netlist]
    set log [file join $work $name.log]
    set notes [file join $work $name.notes]
    set failed [catch {exec ngspice -b $deck > $log 2> $notes}]
    return [block_result $work $name $failed]
}

# The deck block_NAME.spice in work, as run_block runs it. Returns its path.
proc ::deck::write_block {work name path header netlist} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]

    set deck [file join $work block_$name.spice]
    if {[file normalize $deck] eq [file normalize $netlist]} {
        fail "deck $deck would overwrite the netlist"
    }
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel [kit_cells $text $netlist]
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    return $deck
}

# Both streams of a block's run, once ngspice has ended with the status failed.
proc ::deck::block_result {work name failed} {
    set log [file join $work $name.log]
    set result ""
    foreach file [list [file join $work $name.notes] $log] {
        if {![file readable $file]} {
            fail "ngspice left no $file"
        }
        set channel [open $file r]
        append result [read $channel] \n
        close $channel
    }
    if {$failed} {
        fail "ngspice failed on $name, see $log"
    }
    if {[check_log $result]} {
        fail "$name stopped with a timestep too small"
    }
    return $result
}
