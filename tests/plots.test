package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set good [file join $root tests cases plots good]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "/usr/bin/python3"}]

proc draw {data output args} {
    set status [catch {exec $::python [file join $::root doc plots.py] $data $output {*}$args 2>@1} message]
    regsub {\nchild process exited abnormally$} $message {} message
    return [list $status [string trim $message]]
}

# A copy of the good records with one file changed.
proc records {name} {
    set folder [file join [temporaryDirectory] plots_$name]
    file delete -force $folder
    file copy $::good $folder
    return $folder
}

test draw-1 {every plot from good records} -body {
    set output [file join [temporaryDirectory] plots_out]
    file delete -force $output
    lassign [draw $good $output] status message
    list $status [lmap name {zin_offset s11_codes compression} {expr {[file size [file join $output $name.png]] > 5000}}]
} -cleanup {
    file delete -force $output
} -result {0 {1 1 1}}

test missing-1 {the compression plot fails without the model's record} -body {
    set data [records missing]
    file delete [file join $data compression_model_tt.csv]
    draw $data [file join $data out] compression
} -cleanup {
    file delete -force $data
} -match glob -result {1 {plots: no recorded table *compression_model_tt.csv}}

test garbled-1 {a field that is no number fails} -body {
    set data [records number]
    set path [file join $data zin_offset_tt.csv]
    set handle [open $path a]
    puts $handle "tt,25,abc,31"
    close $handle
    draw $data [file join $data out] zin_offset
} -cleanup {
    file delete -force $data
} -match glob -result {1 {plots: *zin_offset_tt.csv line 9 holds 'abc'}}

test garbled-2 {a record without its first line fails} -body {
    set data [records first]
    set path [file join $data s11_codes.csv]
    set handle [open $path r]
    set lines [lrange [split [read $handle] \n] 1 end]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    draw $data [file join $data out] s11_codes
} -cleanup {
    file delete -force $data
} -match glob -result {1 {plots: *s11_codes.csv does not begin with the line that says how it was made}}

test garbled-3 {other columns fail} -body {
    set data [records columns]
    set path [file join $data compression_transistor_tt.csv]
    set handle [open $path r]
    set text [string map {blocker_dbm blocker} [read $handle]]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    draw $data [file join $data out] compression
} -cleanup {
    file delete -force $data
} -match glob -result {1 {plots: *compression_transistor_tt.csv has the columns corner,blocker,*}}

cleanupTests
