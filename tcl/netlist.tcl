# Reading a SPICE netlist as logical lines, shared by the layout script (in Magic's Tcl) and the
# click charge table. Plain Tcl 8.6, no packages.
namespace eval ::netlist {}

# The file's lines with continuations ("+") joined to the line before, each trimmed, and blank
# lines and comment lines ("*") left out.
proc ::netlist::logical_lines {path} {
    set channel [open $path r]
    set lines {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {[string match +* $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}
