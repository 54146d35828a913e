source [file join $root tcl measure.tcl]

set tolerance 1e-6
set db_1p1 0.8278537031645
set db_2 6.0205999132796

proc ideal_sweep {} {
    return [::measure::read_sweep_file [file join $::cases_dir sweep_ideal.txt]]
}

# scale V(code) - Vmute of an ideal sweep by ratio
proc scaled {volts code ratio} {
    set mute [dict get $volts mute]
    dict set volts $code [expr {$mute + $ratio * ([dict get $volts $code] - $mute)}]
    return $volts
}

# known answers

test "ideal steps give 0 dB at every code" {
    set volts [ideal_sweep]
    for {set code 0} {$code <= 255} {incr code} {
        expect_near [::measure::code_error $volts $code] 0.0 $tolerance "error of code $code"
    }
}

test "10% high at code 10 gives +0.828 dB" {
    set volts [::measure::read_sweep_file [file join $cases_dir sweep_deviations.txt]]
    expect_near [::measure::code_error $volts 10] $db_1p1 $tolerance
}

test "half at code 40 gives -6.02 dB and double at code 200 gives +6.02 dB" {
    set volts [::measure::read_sweep_file [file join $cases_dir sweep_deviations.txt]]
    expect_near [::measure::code_error $volts 40] [expr {-$db_2}] $tolerance
    expect_near [::measure::code_error $volts 200] $db_2 $tolerance
    foreach code {9 11 39 41 199 201} {
        expect_near [::measure::code_error $volts $code] 0.0 $tolerance "error of code $code"
    }
}

test "double at code 0 moves every other code by -6.02 dB" {
    set volts [scaled [ideal_sweep] 0 2.0]
    expect_near [::measure::code_error $volts 0] 0.0 $tolerance
    foreach code {1 127 255} {
        expect_near [::measure::code_error $volts $code] [expr {-$db_2}] $tolerance "error of code $code"
    }
}

# worst of a range

test "worst of a range names its code and keeps its sign" {
    set volts [::measure::read_sweep_file [file join $cases_dir sweep_deviations.txt]]
    set worst [::measure::worst_error $volts 0 63]
    expect_equal [dict get $worst code] 40 "worst code of 0 to 63"
    expect_near [dict get $worst error_db] [expr {-$db_2}] $tolerance
    set worst [::measure::worst_error $volts 0 39]
    expect_equal [dict get $worst code] 10 "worst code of 0 to 39"
    expect_near [dict get $worst error_db] $db_1p1 $tolerance
    set worst [::measure::worst_error $volts 128 255]
    expect_equal [dict get $worst code] 200 "worst code of 128 to 255"
    expect_near [dict get $worst error_db] $db_2 $tolerance
}

test "larger negative error wins in either order" {
    set high [expr {pow(10.0, 0.5 / 20.0)}]
    set low [expr {pow(10.0, -0.8 / 20.0)}]
    set worst [::measure::worst_error [scaled [scaled [ideal_sweep] 3 $high] 7 $low] 0 10]
    expect_equal [dict get $worst code] 7
    expect_near [dict get $worst error_db] -0.8 $tolerance
    set worst [::measure::worst_error [scaled [scaled [ideal_sweep] 3 $low] 7 $high] 0 10]
    expect_equal [dict get $worst code] 3
    expect_near [dict get $worst error_db] -0.8 $tolerance
}

test "larger positive error wins in either order" {
    set high [expr {pow(10.0, 0.8 / 20.0)}]
    set low [expr {pow(10.0, -0.5 / 20.0)}]
    set worst [::measure::worst_error [scaled [scaled [ideal_sweep] 3 $high] 7 $low] 0 10]
    expect_equal [dict get $worst code] 3
    expect_near [dict get $worst error_db] 0.8 $tolerance
    set worst [::measure::worst_error [scaled [scaled [ideal_sweep] 3 $low] 7 $high] 0 10]
    expect_equal [dict get $worst code] 7
    expect_near [dict get $worst error_db] 0.8 $tolerance
}

test "worst fails when a code of the range is missing" {
    set volts [dict remove [ideal_sweep] 64]
    expect_error {::measure::worst_error $volts 0 127} "*no output for code 64*"
    expect_near [dict get [::measure::worst_error $volts 0 63] error_db] 0.0 $tolerance
}

test "worst fails on an empty or out-of-range range" {
    set volts [ideal_sweep]
    expect_error {::measure::worst_error $volts 10 9} "*empty range*"
    expect_error {::measure::worst_error $volts 0 256} "*not an integer from 0 to 255*"
}

# codes with no finite error

test "V(k) equal to or below Vmute fails" {
    set volts [::measure::read_sweep_file [file join $cases_dir sweep_nonpositive.txt]]
    expect_error {::measure::code_error $volts 209} "V(209) - Vmute = * is not positive*"
    expect_error {::measure::code_error $volts 230} "V(230) - Vmute = -* is not positive*"
    expect_error {::measure::worst_error $volts 128 255} "V(209) - Vmute*"
    expect_near [dict get [::measure::worst_error $volts 0 208] error_db] 0.0 $tolerance
}

test "V(0) equal to Vmute fails every code" {
    set volts [ideal_sweep]
    dict set volts 0 [dict get $volts mute]
    foreach code {0 5 255} {
        expect_error {::measure::code_error $volts $code} "V(0) - Vmute = * is not positive*"
    }
}

test "failures carry the MEASURE error code" {
    set volts [ideal_sweep]
    dict set volts 5 [dict get $volts mute]
    catch {::measure::code_error $volts 5} message options
    expect_equal [dict get $options -errorcode] {MEASURE NONPOSITIVE}
}

# reader

test "reader takes 256 codes and the muted output, ignoring other lines" {
    set volts [ideal_sweep]
    expect_equal [dict size $volts] 257 "number of values"
    expect_equal [dict get $volts mute] 6.013000000000e-01 "muted output"
    expect_equal [dict get $volts 255] 6.013777474696e-01 "output of code 255"
}

test "reader fails on a missing code line" {
    expect_error {::measure::read_sweep_file [file join $cases_dir sweep_missing.txt]} \
        "no line for v_code_77"
}

test "reader fails without the muted output" {
    expect_error {::measure::read_sweep_file [file join $cases_dir sweep_no_mute.txt]} \
        "no line for v_mute"
}

test "reader fails on a duplicate line" {
    expect_error {::measure::read_sweep_file [file join $cases_dir sweep_duplicate.txt]} \
        "line * repeats v_code_12*"
}

test "reader fails on a garbled value" {
    expect_error {::measure::read_sweep_file [file join $cases_dir sweep_garbled.txt]} \
        "line * is garbled: \"v_code_12 = 6.0l2e-01\""
}

test "reader fails on garbled names and values" {
    set channel [open [file join $cases_dir sweep_ideal.txt] r]
    set text [read $channel]
    close $channel
    foreach bad {
        "v_code_256 = 6.0e-01"
        "v_code_07 = 6.0e-01"
        "v_code_x = 6.0e-01"
        "v_code_5 6.0e-01"
        "v_code_5 = 6.0e-01 V"
        "v_code_5 ="
        "v_mute = nan"
        "v_mute = inf"
    } {
        expect_error {::measure::read_sweep "$text\n$bad"} "line * is garbled: \"$bad\""
    }
}

test "reader fails on an empty or absent file" {
    expect_error {::measure::read_sweep ""} "no line for v_code_0, *and 252 more"
    expect_error {::measure::read_sweep_file [file join $cases_dir no_such_sweep.txt]} \
        "cannot read sweep output*"
}

test "reader stops at a given last code and still wants every code up to it" {
    set channel [open [file join $::cases_dir sweep_ideal.txt] r]
    set text [read $channel]
    close $channel
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^v_code_(\d+)} $line -> code] && $code > 191} continue
        lappend kept $line
    }
    set volts [::measure::read_sweep [join $kept \n] 191]
    expect_equal [dict exists $volts 191] 1 "code 191"
    expect_equal [dict exists $volts 192] 0 "code 192"
    expect_error {::measure::read_sweep [join $kept \n] 255} {no line for v_code_192*}
    expect_error {::measure::read_sweep [join [lsearch -all -inline -not $kept v_code_100*] \n] 191} {no line for v_code_100*}
}

# model against transistors

proc errors_case {name} {
    set channel [open [file join $::cases_dir $name] r]
    set text [read $channel]
    close $channel
    return [::measure::read_errors $text 127]
}

test "ideal levels against ideal errors agree exactly" {
    set zero [dict create]
    for {set code 0} {$code <= 127} {incr code} { dict set zero $code 0.0 }
    set result [::measure::agreement [ideal_sweep] $zero 127]
    expect_near [dict get $result difference_db] 0.0 $tolerance
}

test "a model at half its level at code 40 differs by -6.02 dB from ideal transistors" {
    set volts [::measure::read_sweep_file [file join $cases_dir sweep_deviations.txt]]
    set zero [dict create]
    for {set code 0} {$code <= 127} {incr code} { dict set zero $code 0.0 }
    set result [::measure::agreement $volts $zero 127]
    expect_equal [dict get $result code] 40 "worst code"
    expect_near [dict get $result difference_db] [expr {-$db_2}] $tolerance
}

test "the larger of two unequal differences is kept, in both orders" {
    set result [::measure::agreement [ideal_sweep] [errors_case errors_unequal.txt] 127]
    expect_equal [dict get $result code] 9 "worst code"
    expect_near [dict get $result difference_db] 0.4 $tolerance
    set result [::measure::agreement [ideal_sweep] [errors_case errors_unequal_reversed.txt] 127]
    expect_equal [dict get $result code] 5 "worst code"
    expect_near [dict get $result difference_db] 0.4 $tolerance
}

test "the errors reader ignores other lines and reads every code" {
    set errors [errors_case errors_unequal.txt]
    expect_equal [dict size $errors] 128 "codes read"
    expect_near [dict get $errors 5] 0.3 $tolerance
}

test "a code with no finite error fails" {
    expect_error {errors_case errors_none.txt} "*no finite error*"
}

test "a missing, repeated or garbled code fails" {
    expect_error {errors_case errors_missing.txt} "*no error for code 77*"
    expect_error {errors_case errors_duplicate.txt} "*repeats code 29*"
    expect_error {errors_case errors_garbled.txt} "*garbled*"
}

test "agreement fails when the transistors miss a code" {
    set errors [errors_case errors_unequal.txt]
    dict unset errors 64
    expect_error {::measure::agreement [ideal_sweep] $errors 127} "*no transistor error for code 64*"
}

# clicks

# a step from old to new at 1 us, with a triangle of height bump (V) centred at 2 us, 0.2 us wide
proc step_wave {old new bump} {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set time [expr {$i * 1e-8}]
        set value [expr {$time < 1e-6 ? $old : $new}]
        set offset [expr {abs($time - 2e-6)}]
        if {$offset < 1e-7} {
            set value [expr {$value + $bump * (1.0 - $offset / 1e-7)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

test "a clean step reads no click either way" {
    foreach {old new} {1.0 0.8 0.8 1.0} {
        lassign [step_wave $old $new 0.0] times values
        set result [::measure::click $times $values 0.5e-6 4e-6 $old $new]
        expect_near [dict get $result outside_mv] 0.0 1e-9 "outside"
        expect_near [dict get $result reversal_mv] 0.0 1e-9 "reversal"
        expect_near [dict get $result impulse_nvs] 0.0 1e-9 "impulse"
    }
}

test "a 10 mV dip below a falling step's new level" {
    lassign [step_wave 1.0 0.9 -0.01] times values
    set result [::measure::click $times $values 0.5e-6 4e-6 1.0 0.9]
    expect_near [dict get $result outside_mv] 10.0 1e-6 "outside"
    expect_near [dict get $result reversal_mv] 10.0 1e-6 "reversal"
    # a triangle of 10 mV by 0.2 us
    expect_near [dict get $result impulse_nvs] 1.0 1e-6 "impulse"
}

test "a bump inside a large band is a reversal, not an excursion" {
    lassign [step_wave 1.0 0.5 0.02] times values
    set result [::measure::click $times $values 0.5e-6 4e-6 1.0 0.5]
    expect_near [dict get $result outside_mv] 0.0 1e-9 "outside"
    expect_near [dict get $result reversal_mv] 20.0 1e-6 "reversal"
    lassign [step_wave 0.5 1.0 -0.02] times values
    set result [::measure::click $times $values 0.5e-6 4e-6 0.5 1.0]
    expect_near [dict get $result outside_mv] 0.0 1e-9 "outside"
    expect_near [dict get $result reversal_mv] 20.0 1e-6 "reversal"
}

test "a rise above a rising step's new level, in either direction of the step" {
    lassign [step_wave 0.8 0.9 0.003] times values
    set result [::measure::click $times $values 0.5e-6 4e-6 0.8 0.9]
    expect_near [dict get $result outside_mv] 3.0 1e-6 "outside"
    expect_near [dict get $result reversal_mv] 3.0 1e-6 "reversal"
    lassign [step_wave 0.9 0.8 0.007] times values
    set result [::measure::click $times $values 0.5e-6 4e-6 0.9 0.8]
    expect_near [dict get $result outside_mv] 0.0 1e-9 "outside inside the band"
    expect_near [dict get $result reversal_mv] 7.0 1e-6 "reversal"
}

test "the window bounds the reading" {
    lassign [step_wave 1.0 0.9 -0.01] times values
    set result [::measure::click $times $values 0.5e-6 1.8e-6 1.0 0.9]
    expect_near [dict get $result outside_mv] 0.0 1e-9 "outside before the dip"
}

test "an average over a window and its failures" {
    lassign [step_wave 1.0 0.9 0.0] times values
    expect_near [::measure::average $times $values 2.5e-6 3e-6] 0.9 1e-12
    expect_error {::measure::average $times $values 5e-6 6e-6} "*no sample*"
}

test "a click fails on garbled, unequal or empty input" {
    lassign [step_wave 1.0 0.9 0.0] times values
    expect_error {::measure::click $times [lrange $values 1 end] 0 4e-6 1.0 0.9} "*times for*"
    expect_error {::measure::click [lreplace $times 5 5 x] $values 0 4e-6 1.0 0.9} "*not a pair of numbers*"
    expect_error {::measure::click [lreplace $times 5 5 1.0] $values 0 4e-6 1.0 0.9} "*time goes back*"
    expect_error {::measure::click $times $values 5e-6 6e-6 1.0 0.9} "*fewer than two samples*"
    expect_error {::measure::click $times $values 0 4e-6 nan 0.9} "*not a number*"
    expect_error {::measure::click {} {} 0 4e-6 1.0 0.9} "*fewer than two samples*"
}
