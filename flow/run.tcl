proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build flow]
}
file mkdir $dir
set dir [file normalize $dir]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {fail "$name is not set"}
}
set lib_dir $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set libs [dict create slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib]

# the stock flow, from a clean work folder; lvs is left out (it fails as installed)
set work $dir/orfs
file delete -force $work
set env(TMPDIR) /tmp
# idle OpenMP threads sleep: spinning ones took 370 s of CPU in a global route that needs 50, on a loaded machine
set env(OMP_WAIT_POLICY) PASSIVE
# The flow's makefile runs serially. Flags and a job server inherited from a make above (make
# test runs signoff under -j2) left it without its floorplan's inputs.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
cd $dir
if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
        >& $dir/orfs.log} message]} {
    fail "the ORFS flow failed ([lindex [split $message \n] end]), see $dir/orfs.log"
}
set results $work/results/sky130hd/duffel_ctrl/base
set logs $work/logs/sky130hd/duffel_ctrl/base
foreach file [list $results/6_final.v $results/6_final.spef $logs/5_2_route.json] {
    if {![file exists $file]} {fail "the flow wrote no $file"}
}

# the detailed router's final violation count
set f [open $logs/5_2_route.json]
set metrics [read $f]
close $f
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)\s*[,\}]} $metrics -> violations]} {
    fail "no violation count in $logs/5_2_route.json"
}

# OpenSTA, one corner a run, 5% derate
set number {^-?[0-9]+(\.[0-9]+)?$}
dict for {corner lib} $libs {
    set script $dir/sta_$corner.tcl
    set f [open $script w]
    puts $f "read_liberty $lib
read_verilog $results/6_final.v
link_design duffel_ctrl
read_sdc $root/flow/constraint.sdc
set_propagated_clock \[all_clocks\]
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts \"result setup \[format %.3f \[worst_slack -max\]\] hold \[format %.3f \[worst_slack -min\]\]\""
    close $f
    if {[catch {exec sta -no_init -no_splash -exit $script > $dir/sta_$corner.log 2>@1} message]} {
        fail "sta at $corner failed ($message), see $dir/sta_$corner.log"
    }
    set f [open $dir/sta_$corner.log]
    set log [read $f]
    close $f
    if {![regexp -line {^result setup (\S+) hold (\S+)$} $log -> setup hold]
            || ![regexp $number $setup] || ![regexp $number $hold] || abs($setup) > 1e4 || abs($hold) > 1e4} {
        fail "no slack read at $corner, see $dir/sta_$corner.log"
    }
    if {[regexp {Warning|Error} $log]} {fail "sta at $corner warned, see $dir/sta_$corner.log"}
    dict set slack $corner setup $setup
    dict set slack $corner hold $hold
}

foreach corner {slow fast} {
    puts "$corner setup slack [dict get $slack $corner setup] ns, hold slack [dict get $slack $corner hold] ns"
}
puts "route_violations = $violations"
puts "setup_slack_ns = [format %.3f [expr {min([dict get $slack slow setup], [dict get $slack fast setup])}]]"
puts "hold_slack_ns = [format %.3f [expr {min([dict get $slack slow hold], [dict get $slack fast hold])}]]"
