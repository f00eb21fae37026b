# Rows of one signoff sim run, met or missed; a run that gave no figure fails.

source [file join [file dirname [info script]] datasheet.tcl]

namespace eval sim_rows {}

# A table line without figures stands for a run that failed, so read_table refuses it.
proc sim_rows::report {path} {
    if {[catch {datasheet::read_table $path} rows]} {
        error "sim: a run failed or left no table: $rows"
    }
    set missed {}
    set lines {}
    foreach row $rows {
        set line "[dict get $row verdict]: [dict get $row about], [dict get $row worst] [dict get $row unit]\
            at [dict get $row where] ([dict get $row limit])"
        if {[dict get $row stretch]} {
            append line ", stretch"
        } elseif {[dict get $row verdict] eq "missed"} {
            lappend missed [dict get $row about]
        }
        lappend lines $line
    }
    lappend lines "sim: every run finished, [llength $missed] of [llength $rows] rows missed"
    return [list $lines $missed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sim_rows::report [lindex $argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    puts [join [lindex $result 0] \n]
}
