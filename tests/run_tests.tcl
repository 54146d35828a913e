#!/usr/bin/env tclsh
package require Tcl 8.6

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set passed 0
set failed 0

set scratch_base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratch_base duffel_tests_[pid]]
file mkdir $scratch

# helpers seen by every test file
set helpers {
    proc expect_equal {got want {what value}} {
        if {$got ne $want} {
            error "$what is \"$got\", expected \"$want\""
        }
    }

    proc expect_near {got want tolerance {what value}} {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            error "$what is $got, expected $want within $tolerance"
        }
    }

    # Runs script in the caller and expects a Tcl error whose message matches pattern.
    proc expect_error {script pattern} {
        if {![catch {uplevel 1 $script} message]} {
            error "expected an error matching \"$pattern\", got the result \"$message\""
        }
        if {![string match $pattern $message]} {
            error "error \"$message\" does not match \"$pattern\""
        }
    }

    proc run_program {args} {
        set program [lindex $args 0]
        if {[auto_execok $program] eq ""} {
            error "$program is not installed"
        }
        return [exec {*}$args 2>@1]
    }
}

proc record {file name outcome {message ""}} {
    global passed failed
    if {$outcome eq "pass"} {
        incr passed
        puts "pass  $file: $name"
    } else {
        incr failed
        puts "FAIL  $file: $name: $message"
    }
}

proc run_test {child file name body} {
    if {[catch {$child eval $body} message]} {
        record $file $name fail $message
    } else {
        record $file $name pass
    }
}

set paths [lsort [glob -nocomplain -directory $tests_dir test_*.tcl]]
if {[llength $paths] == 0} {
    record run_tests.tcl "(finding tests)" fail "no test_*.tcl in $tests_dir"
}

foreach path $paths {
    set file [file tail $path]
    set child [interp create]
    $child eval [list set root $root]
    $child eval [list set cases_dir [file join $tests_dir cases]]
    $child eval [list set scratch $scratch]
    $child eval $helpers
    $child alias test run_test $child $file

    if {[catch {$child eval [list source $path]} message]} {
        record $file "(loading)" fail $message
    }
    interp delete $child
}

file delete -force $scratch

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
