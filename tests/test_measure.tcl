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

# bands above code 191

proc sweep_case {name {last 255}} {
    return [::measure::read_sweep_file [file join $::cases_dir $name] $last]
}

proc expect_worst {volts first last code error} {
    set worst [::measure::worst_error $volts $first $last]
    expect_equal [dict get $worst code] $code "worst code of $first to $last"
    expect_near [dict get $worst error_db] $error $::tolerance "worst error of $first to $last"
}

test "the bands above code 191 name their worst code, in both orders" {
    set volts [sweep_case sweep_bands.txt]
    expect_worst $volts 192 223 210 $db_1p1
    expect_worst $volts 224 255 240 [expr {-$db_2}]
    expect_worst $volts 192 255 240 [expr {-$db_2}]
    set volts [sweep_case sweep_bands_reversed.txt]
    expect_worst $volts 192 223 210 [expr {-$db_2}]
    expect_worst $volts 224 255 240 $db_1p1
    expect_worst $volts 192 255 210 [expr {-$db_2}]
}

test "double at code 200 is the worst of 192 to 223 and 192 to 255, and leaves 224 to 255 at 0 dB" {
    set volts [sweep_case sweep_deviations.txt]
    expect_worst $volts 192 223 200 $db_2
    expect_worst $volts 192 255 200 $db_2
    expect_near [expr {abs([dict get [::measure::worst_error $volts 224 255] error_db])}] 0.0 $tolerance
}

test "the bands above code 191 are given only by a run of every code" {
    set names {}
    foreach last {127 191 254 255} {
        lappend names [lmap band [::measure::bands $last] {lindex $band 0}]
    }
    expect_equal [lindex $names 0] {err_0_63_db err_0_127_db} "bands to 127"
    expect_equal [lindex $names 1] {err_0_63_db err_0_127_db err_128_191_db} "bands to 191"
    expect_equal [lindex $names 2] [lindex $names 1] "bands to 254"
    expect_equal [lindex $names 3] {err_0_63_db err_0_127_db err_128_191_db err_192_223_db err_224_255_db err_192_255_db} "bands to 255"
    expect_equal [lindex [::measure::bands 255] 5] {err_192_255_db 192 255} "codes of err_192_255"
    expect_error {::measure::bands 256} "*not an integer from 0 to 255*"
}

test "a run that stopped after code 223 fails a reading of every code" {
    expect_error {sweep_case sweep_truncated.txt} "no line for v_code_224, *and 27 more"
    set volts [sweep_case sweep_truncated.txt 223]
    expect_near [dict get [::measure::worst_error $volts 192 223] error_db] 0.0 $tolerance
    expect_error {::measure::worst_error $volts 192 255} "*no output for code 224*"
}

# monotonic

test "ideal steps fall at every code" {
    expect_equal [::measure::nonmonotonic_codes [ideal_sweep] 255] {} "nonmonotonic codes"
}

test "an equal level and a rise both count, in either order of size" {
    foreach name {sweep_nonmonotonic.txt sweep_nonmonotonic_reversed.txt} {
        set volts [sweep_case $name]
        expect_equal [::measure::nonmonotonic_codes $volts 255] {60 200} "nonmonotonic codes of $name"
        expect_equal [::measure::nonmonotonic_codes $volts 127] {60} "nonmonotonic codes of $name to 127"
    }
}

test "a level just below the code before counts as falling" {
    set volts [ideal_sweep]
    set mute [dict get $volts mute]
    dict set volts 100 [expr {$mute + 0.99999 * ([dict get $volts 99] - $mute)}]
    expect_equal [::measure::nonmonotonic_codes $volts 255] {} "nonmonotonic codes"
    dict set volts 100 [dict get $volts 99]
    expect_equal [::measure::nonmonotonic_codes $volts 255] {100} "nonmonotonic codes"
}

test "a code with no finite error counts as nonmonotonic" {
    set volts [sweep_case sweep_nonpositive.txt]
    expect_equal [::measure::nonmonotonic_codes $volts 255] {209 210 230 231} "nonmonotonic codes"
    set volts [ideal_sweep]
    dict set volts 0 [dict get $volts mute]
    expect_equal [llength [::measure::nonmonotonic_codes $volts 255]] 256 "codes counted with V(0) at Vmute"
}

test "the monotonic test fails on a missing or garbled level" {
    set volts [sweep_case sweep_truncated.txt 223]
    expect_error {::measure::nonmonotonic_codes $volts 255} "no output for code 224"
    expect_equal [::measure::nonmonotonic_codes $volts 223] {} "nonmonotonic codes to 223"
    set volts [ideal_sweep]
    dict set volts 150 6.0l2e-01
    expect_error {::measure::nonmonotonic_codes $volts 255} "output of code 150 is not a number*"
    expect_error {::measure::nonmonotonic_codes [dict remove [ideal_sweep] mute] 255} "no output for the muted output"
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

test "a code with no finite error reads as none where it may" {
    set channel [open [file join $cases_dir errors_none.txt] r]
    set text [read $channel]
    close $channel
    set errors [::measure::read_code_errors $text 127]
    expect_equal [dict size $errors] 128 "codes read"
    expect_equal [dict get $errors 40] none "error of code 40"
    expect_near [dict get $errors 41] 0.0 $tolerance "error of code 41"
    expect_error {::measure::read_code_errors "$text\ncode 12 error none yet" 127} "*garbled*"
}

test "the worst pair is the larger magnitude, in both orders" {
    expect_equal [::measure::worst_of {{a 0.5} {b -0.8}}] {b -0.8}
    expect_equal [::measure::worst_of {{a -0.8} {b 0.5}}] {a -0.8}
    expect_equal [::measure::worst_of {{a 0.8} {b -0.5}}] {a 0.8}
    expect_equal [::measure::worst_of {{a -0.5} {b 0.8}}] {b 0.8}
    expect_equal [::measure::worst_of {{a 0.4} {b -0.4}}] {a 0.4} "first of equals"
}

test "no finite error is worse than any number, before or after it" {
    expect_equal [::measure::worst_of {{a 5.0} {b none} {c none}}] {b none}
    expect_equal [::measure::worst_of {{b none} {a 5.0}}] {b none}
    expect_equal [::measure::worst_of {{{70001 12} 0.1} {{70002 250} none}}] {{70002 250} none}
}

test "the worst pair fails on an empty or garbled list" {
    expect_error {::measure::worst_of {}} "no error to pick the worst of"
    expect_error {::measure::worst_of {{a 0.1} {b 0.2x}}} "error of b is not a number*"
    expect_error {::measure::worst_of {{a 0.1} {b}}} "*is not a key and an error"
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
