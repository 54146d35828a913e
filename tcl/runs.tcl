package require Tcl 8.6

namespace eval ::runs {}

# A run's values.csv as a dict row -> corner -> list of {value netlist sample}, the sample empty
# for a nominal run. A missing file, an unknown header or a garbled line fails.
proc ::runs::read_values {path} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        return -code error "$path has an unknown header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            return -code error "garbled line in $path: $line"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^(\S+)( sample (\d+))?$} $where -> corner -> sample]} {
            return -code error "garbled place in $path: $where"
        }
        set entries {}
        if {[dict exists $values $row $corner]} {
            set entries [dict get $values $row $corner]
        }
        lappend entries [list $value $netlist $sample]
        dict set values $row $corner $entries
    }
    return $values
}
