package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl sweep.tcl]
set cases [file join $root tests cases sweep]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# RUN FOLDERS
test conditions-1 {corner and changes from a run folder} {
    list [sweep::conditions /x/tt_code_10.0_flo_850000000.0] [sweep::conditions tt_pblocker_-30.0] [sweep::conditions ff]
} {{corner tt code 10.0 flo 850000000.0} {corner tt pblocker -30.0} {corner ff}}

test conditions-2 {a folder that names no conditions fails} -body {
    sweep::conditions tt_code_
} -returnCodes error -match glob -result {*names no corner and conditions}

test figures-1 {post.log after run.log, the last value kept, nan skipped} {
    set figures [sweep::figures [file join $cases s11 spec tones tt_code_0.0_flo_850000000.0]]
    set other [sweep::figures [file join $cases s11 spec tones tt_code_10.0_flo_850000000.0]]
    list [dict get $figures gain_db] [dict get $figures s11_db] [dict exists $figures TEMP] [dict get $other s11_db]
} {34.5 -17.636 0 -25.5}

test figures-2 {a run without its log fails} -body {
    sweep::figures [file join $cases nothing]
} -returnCodes error -match glob -result {sweep: no log *run.log}

test collect-1 {rows by corner, then by the swept value as a number} {
    sweep::collect [file join $cases s11] tones code {s11_db re_zin_ohm}
} {{ss 2 -12.25 30.5} {tt 0 -17.636 38.888} {tt 10 -25.5 47.1}}

test collect-2 {a run that printed no figure fails} -body {
    sweep::collect [file join $cases s11] tones code {s11_db swing_mv}
} -returnCodes error -match glob -result {*printed no swing_mv*}

test collect-3 {a parameter that no run sets fails} -body {
    sweep::collect [file join $cases s11] tones pblocker {s11_db}
} -returnCodes error -match glob -result {*does not set pblocker}

test collect-4 {a folder with no run fails} -body {
    sweep::collect [file join $cases s11] function pblocker {compression_db}
} -returnCodes error -match glob -result {sweep: no run of function in *}

test collect-5 {a run at a crossing's supply and temperature beside the sweep fails} -body {
    sweep::collect [file join $cases mixed] tones code {s11_db}
} -returnCodes error -match glob -result {*differ in more than code*}

test count-1 {a sweep with runs missing fails} -body {
    set status [catch {exec tclsh [file join $root tcl sweep.tcl] s11-codes [file join $cases s11] \
        [file join [temporaryDirectory] s11.csv] 2>@1} output]
    list $status [lindex [split $output \n] 0] [file exists [file join [temporaryDirectory] s11.csv]]
} -result {1 {sweep: 3 runs finished, not 32} 0}

# VIEW OF THE LNA
test view-1 {extracted LNA, and the LNA among the schematics} {
    list [sweep::lna_view [file join $cases s11.log]] [sweep::lna_view [file join $cases schematic.log]]
} {{extracted LNA, other blocks from their schematics} {schematic LNA}}

test view-3 {a shortened list that hides the LNA fails, one that shows it is read} -body {
    set shown [file join [temporaryDirectory] shown.log]
    set hidden [file join [temporaryDirectory] hidden.log]
    foreach {path line} [list $shown "Not a sign-off. Schematic of bias, lna, lna_cmfb, lo_driver, mixer and 1 more; runs in x" \
            $hidden "Not a sign-off. Schematic of a, b, c, d, e and 2 more; runs in x"] {
        set handle [open $path w]
        puts $handle $line
        close $handle
    }
    list [sweep::lna_view $shown] [catch {sweep::lna_view $hidden} message] $message
} -cleanup {
    file delete $shown $hidden
} -match glob -result {{schematic LNA} 1 {*does not say whether the LNA was extracted}}

test view-2 {a log with no closing line fails} -body {
    sweep::lna_view [file join $cases curve.log]
} -returnCodes error -match glob -result {*no closing line of signoff sim}

# ZIN OFFSETS
test offsets-1 {offsets below and above the LO in order, both sides} {
    lrange [sweep::offsets [file join $cases zin]] 0 3
} {{tt -300 50.5 51.25} {tt -100 30.5 31.25} {tt -10 21.5 22.25} {tt 5 20.5 21.25}}

test offsets-2 {the other side missing fails} -body {
    set folder [file join [temporaryDirectory] zin_missing]
    file delete -force $folder
    file copy [file join $cases zin] $folder
    set log [file join $folder spec zin_offset tt_code_8.0_flo_850000000.0 post.log]
    set text [string map {"zin_n_p105_ohm = 31.25" ""} [slurp $log]]
    set handle [open $log w]
    puts $handle $text
    close $handle
    sweep::offsets $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*printed zin_p_p105_ohm but no zin_n_p105_ohm}

# MODEL CURVE
test curve-1 {curve points sorted by blocker level, other lines ignored} {
    sweep::curve [file join $cases curve.log]
} {{tt -30 0.01} {tt -8 0.4} {tt -2 2.5}}

test curve-2 {a curve line with three numbers fails} -body {
    sweep::curve [file join $cases curve_garbled.log]
} -returnCodes error -match glob -result {*line 2 has 3 numbers after curve =, not 2}

test curve-3 {a log with too few points fails} -body {
    sweep::curve [file join $cases s11.log]
} -returnCodes error -match glob -result {*holds 0 curve points}

test curve-4 {the record says how it was made} -body {
    set output [file join [temporaryDirectory] curve.csv]
    sweep::main compression-model [file join $cases curve.log] $output
    lrange [split [slurp $output] \n] 1 3
} -cleanup {
    file delete $output
} -match glob -output {*3 rows*} -result {corner,blocker_dbm,compression_db tt,-30,0.01 tt,-8,0.4}

cleanupTests
