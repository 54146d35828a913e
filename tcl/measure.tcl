package require Tcl 8.6

namespace eval ::measure {
    namespace export code_error worst_error read_sweep read_sweep_file bands nonmonotonic_codes \
        read_code_errors read_errors worst_of agreement

    variable step_db 0.3125
    variable last_code 255

    # name, codes, and the last code that a run must reach for the figure to be given
    variable bands {
        err_0_63_db 0 63 63
        err_0_127_db 0 127 127
        err_128_191_db 128 191 191
        err_192_223_db 192 223 255
        err_224_255_db 224 255 255
        err_192_255_db 192 255 255
    }
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Every failure is a Tcl error with the error code {MEASURE KIND}, never a number.
proc ::measure::fail {kind message} {
    return -code error -errorcode [list MEASURE $kind] $message
}

proc ::measure::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

proc ::measure::check_code {code} {
    variable last_code
    if {![regexp {^(0|[1-9][0-9]*)$} $code] || $code > $last_code} {
        fail CODE "code \"$code\" is not an integer from 0 to $last_code"
    }
}

proc ::measure::value {volts key} {
    set name [expr {$key eq "mute" ? "the muted output" : "code $key"}]
    if {![dict exists $volts $key]} {
        fail MISSING "no output for $name"
    }
    set volt [dict get $volts $key]
    if {![is_number $volt]} {
        fail GARBLED "output of $name is not a number: \"$volt\""
    }
    return $volt
}

proc ::measure::code_error {volts code} {
    variable step_db
    check_code $code

    set mute [value $volts mute]
    set full [expr {[value $volts 0] - $mute}]
    set level [expr {[value $volts $code] - $mute}]

    if {$full <= 0} {
        fail NONPOSITIVE "V(0) - Vmute = $full V is not positive, so code $code has no finite error"
    }
    if {$level <= 0} {
        fail NONPOSITIVE "V($code) - Vmute = $level V is not positive, so code $code has no finite error"
    }
    return [expr {20.0 * log10($level / $full) + $step_db * $code}]
}

# Returns a dict {code K error_db E}: the code of largest magnitude and its signed error.
# The first of equal magnitudes is kept. A code of the range with no finite error fails the whole
# range, so that its worst is never read as a pass.
proc ::measure::worst_error {volts first last} {
    check_code $first
    check_code $last
    if {$first > $last} {
        fail CODE "empty range from code $first to code $last"
    }

    set worst_code $first
    set worst [code_error $volts $first]
    for {set code [expr {$first + 1}]} {$code <= $last} {incr code} {
        set error [code_error $volts $code]
        if {abs($error) > abs($worst)} {
            set worst_code $code
            set worst $error
        }
    }
    return [dict create code $worst_code error_db $worst]
}

# The error bands that a run of codes 0 to last gives, each a list {name first last}. The bands
# above code 191 are given together, only by a run of every code.
proc ::measure::bands {last} {
    variable bands
    check_code $last
    set given {}
    foreach {name first to reach} $bands {
        if {$last >= $reach} {
            lappend given [list $name $first $to]
        }
    }
    return $given
}

# Codes from 0 to last that fail the monotonic test, in increasing order: a code whose level
# V(k) - Vmute is not below that of code k - 1, and any code with no finite error. A code at or
# below the muted output counts whatever its neighbours, since the design review (DR13) counts a
# code with no finite error as failed.
proc ::measure::nonmonotonic_codes {volts last} {
    check_code $last
    set mute [value $volts mute]
    set codes {}
    for {set code 0} {$code <= $last} {incr code} {
        set level [expr {[value $volts $code] - $mute}]
        if {[catch {code_error $volts $code} message options]} {
            if {[dict get $options -errorcode] ne {MEASURE NONPOSITIVE}} {
                return -options $options $message
            }
            lappend codes $code
        } elseif {$code > 0 && $level >= $previous} {
            lappend codes $code
        }
        set previous $level
    }
    return $codes
}

# Reads lines "v_code_K = X" (K = 0 to last) and "v_mute = X" into a dict keyed by K and mute.
# A line that starts with v_mute or v_code_ must have exactly that form; other lines are ignored.
proc ::measure::read_sweep {text {last 255}} {
    variable last_code
    check_code $last
    set volts [dict create]
    set number 0

    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {![regexp {^[^\s=]+} $line name]} continue
        if {$name ne "v_mute" && ![string match v_code_* $name]} continue

        if {![regexp {^v_(mute|code_(0|[1-9][0-9]{0,2}))\s*=\s*(\S+)$} $line -> key index volt]
                || ($index ne "" && $index > $last)
                || ![is_number $volt]} {
            fail GARBLED "line $number is garbled: \"$line\""
        }
        if {$index ne ""} {
            set key $index
        }
        if {[dict exists $volts $key]} {
            fail DUPLICATE "line $number repeats $name: \"$line\""
        }
        dict set volts $key $volt
    }

    set missing {}
    for {set code 0} {$code <= $last} {incr code} {
        if {![dict exists $volts $code]} {
            lappend missing v_code_$code
        }
    }
    if {![dict exists $volts mute]} {
        lappend missing v_mute
    }
    set count [llength $missing]
    if {$count > 0} {
        set shown [join [lrange $missing 0 4] ", "]
        if {$count > 5} {
            append shown " and [expr {$count - 5}] more"
        }
        fail MISSING "no line for $shown"
    }
    return $volts
}

proc ::measure::read_sweep_file {path {last 255}} {
    if {![file readable $path]} {
        fail MISSING "cannot read sweep output $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    return [read_sweep $text $last]
}

# Reads the sweep bench's lines "code K error E dB" and "code K error none (reason)" (K = 0 to
# last) into a dict keyed by K, whose value is E or none. A repeated or garbled line, or a missing
# code, fails.
proc ::measure::read_code_errors {text last} {
    check_code $last
    set errors [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "code *" $line]} continue
        if {[regexp {^code (0|[1-9][0-9]{0,2}) error none( \(.*\))?$} $line -> code]} {
            set error none
        } elseif {![regexp {^code (0|[1-9][0-9]{0,2}) error (\S+) dB$} $line -> code error] || ![is_number $error]} {
            fail GARBLED "sweep line is garbled: \"$line\""
        }
        if {$code > $last} continue
        if {[dict exists $errors $code]} {
            fail DUPLICATE "sweep repeats code $code"
        }
        dict set errors $code $error
    }
    for {set code 0} {$code <= $last} {incr code} {
        if {![dict exists $errors $code]} {
            fail MISSING "sweep gave no error for code $code"
        }
    }
    return $errors
}

# As read_code_errors, but a code printed with no finite error fails.
proc ::measure::read_errors {text last} {
    set errors [read_code_errors $text $last]
    dict for {code error} $errors {
        if {$error eq "none"} {
            fail NONPOSITIVE "sweep gave code $code no finite error"
        }
    }
    return $errors
}

# The worst of a list of pairs {key error}, error in dB or none. A pair with no finite error is
# worse than any number, and of equals the first is kept.
proc ::measure::worst_of {pairs} {
    if {[llength $pairs] == 0} {
        fail MISSING "no error to pick the worst of"
    }
    set worst ""
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            fail GARBLED "\"$pair\" is not a key and an error"
        }
        lassign $pair key error
        if {$error eq "none"} {
            return $pair
        }
        if {![is_number $error]} {
            fail GARBLED "error of $key is not a number: \"$error\""
        }
        if {$worst eq "" || abs($error) > abs([lindex $worst 1])} {
            set worst $pair
        }
    }
    return $worst
}

# Largest difference in dB between the errors of a model's levels (volts, as read_sweep gives them)
# and the transistors' errors (as read_errors gives them) over codes 0 to last. Returns a dict
# {code K difference_db D}, D of the largest magnitude and signed model minus transistors; the
# first of equal magnitudes is kept.
proc ::measure::agreement {volts errors last} {
    check_code $last
    set worst_code 0
    set worst 0.0
    for {set code 0} {$code <= $last} {incr code} {
        if {![dict exists $errors $code]} {
            fail MISSING "no transistor error for code $code"
        }
        set difference [expr {[code_error $volts $code] - [dict get $errors $code]}]
        if {$code == 0 || abs($difference) > abs($worst)} {
            set worst_code $code
            set worst $difference
        }
    }
    return [dict create code $worst_code difference_db $worst]
}

# Mean of values over the samples with from <= time <= to, of two equal lists of numbers.
proc ::measure::average {times values from to} {
    check_wave $times $values
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        fail MISSING "no sample from $from to $to"
    }
    return [expr {$sum / $count}]
}

proc ::measure::check_wave {times values} {
    if {[llength $times] != [llength $values]} {
        fail GARBLED "[llength $times] times for [llength $values] values"
    }
    set previous ""
    foreach time $times value $values {
        if {![is_number $time] || ![is_number $value]} {
            fail GARBLED "sample \"$time $value\" is not a pair of numbers"
        }
        if {$previous ne "" && $time < $previous} {
            fail GARBLED "time goes back at $time"
        }
        set previous $time
    }
}

# A step from level old to level new, read over from <= time <= to. Returns a dict of
# outside_mv, the largest distance of the wave outside the band between the two levels;
# reversal_mv, the largest move against the step's direction, from the extreme reached so far
# (which starts at old), so that a dip or bump inside a large step's band is seen; and
# impulse_nvs, the area outside the band. A step with equal levels reads reversals both ways.
proc ::measure::click {times values from to old new} {
    check_wave $times $values
    foreach level [list $old $new $from $to] {
        if {![is_number $level]} {
            fail GARBLED "step bound \"$level\" is not a number"
        }
    }
    set high [expr {max($old, $new)}]
    set low [expr {min($old, $new)}]
    set lowest $old
    set highest $old
    set outside 0.0
    set reversal 0.0
    set area 0.0
    set count 0
    set last_time ""
    set last_distance 0.0
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        incr count
        set distance [expr {$value > $high ? $value - $high : ($value < $low ? $low - $value : 0.0)}]
        set outside [expr {max($outside, $distance)}]
        set lowest [expr {min($lowest, $value)}]
        set highest [expr {max($highest, $value)}]
        if {$new <= $old} {
            set reversal [expr {max($reversal, $value - $lowest)}]
        }
        if {$new >= $old} {
            set reversal [expr {max($reversal, $highest - $value)}]
        }
        if {$last_time ne ""} {
            set area [expr {$area + 0.5 * ($distance + $last_distance) * ($time - $last_time)}]
        }
        set last_time $time
        set last_distance $distance
    }
    if {$count < 2} {
        fail MISSING "fewer than two samples from $from to $to"
    }
    return [dict create outside_mv [expr {1e3 * $outside}] reversal_mv [expr {1e3 * $reversal}] \
        impulse_nvs [expr {1e9 * $area}]]
}
