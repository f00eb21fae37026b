package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl sim_rows.tcl]
set table [file join $root tests cases datasheet known runs frontend spec table.md]

proc write_table {name lines} {
    return [makeFile [join $lines \n] $name]
}

set header {{| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |} {|---|---|---|---|---|---|---|---|}}

test report-1 {met, missed and stretch rows, and the count of missed ones} {
    set path [write_table missed.md [concat $header {
        {| Gain | at least 12 | 29.7 | dB | ff flo=1000000000.0 | 29.7 | 34.5 | met on the schematic |}
        {| Rejection | at least 15 | 12.8 | dB | ss flo=1000000000.0 | 12.8 | 14.5 | missed on the schematic |}
        {| Offset | no limit | 10.4 | mV | tt | 10.4 | 10.4 | measured (stretch) |}
        {| Noise | at most 5.5 | 10.7 | dB | ff | 9.5 | 10.7 | missed (stretch) |}
    }]]
    lassign [sim_rows::report $path] lines missed
    list $missed [lindex $lines 1] [lindex $lines end]
} {Rejection {missed: Rejection, 12.8 dB at ss flo=1000000000.0 (at least 15)} {sim: every run finished, 1 of 4 rows missed}}

test report-2 {every row met} {
    lassign [sim_rows::report $table] lines missed
    list $missed [lindex $lines end]
} {{} {sim: every run finished, 0 of 5 rows missed}}

test report-3 {a row without figures, left by a failed run, fails} -body {
    set path [write_table failed.md [concat $header {
        {| Gain | at least 12 |  | dB |  |  |  | not measured |}
    }]]
    sim_rows::report $path
} -returnCodes error -match glob -result {sim: a run failed or left no table: *has no figure*}

test report-4 {a missing table fails} -body {
    sim_rows::report [file join [temporaryDirectory] none.md]
} -returnCodes error -match glob -result {sim: a run failed or left no table: datasheet: no file *}

test report-5 {the script exits 1 on a failed run and 0 on missed rows} {
    set failed [catch {exec tclsh [file join $root tcl sim_rows.tcl] [file join [temporaryDirectory] failed.md]}]
    set missed [catch {exec tclsh [file join $root tcl sim_rows.tcl] [file join [temporaryDirectory] missed.md]}]
    list $failed $missed
} {1 0}

removeFile failed.md
removeFile missed.md
cleanupTests
