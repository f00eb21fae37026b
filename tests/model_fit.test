package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_fit.tcl]

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

# A TWO-PORT WITH KNOWN PARAMETERS
# gm1 50 mS, ro_CG 2 kohm, gm2 20 mS, ro_CS 800 ohm, C_in 0.5 pF, C_out 1 pF, beta 0.25, gate 0.1 v1.
proc synthetic {{cs_sign 1}} {
    set w [expr {2 * $model::pi * 0.855e9}]
    set gm1 0.05; set go 5e-4; set gm2 [expr {$cs_sign * 0.02}]; set gcs 1.25e-3; set beta 0.25
    set y11 [list [expr {$gm1 + $go}] [expr {$w * 0.5e-12}]]
    set y12 [list [expr {-($beta * $gm1 + $go)}] 0.0]
    set y21 [list [expr {-($gm1 + $go + $gm2)}] 0.0]
    set y22 [list [expr {$beta * $gm1 + $go + $gcs}] [expr {$w * 1e-12}]]
    set drives {}
    foreach {v1 v2} {{1.0 0.0} {0.0 0.0} {0.3 0.1} {1.0 0.0}} {
        set i1 [tones::subtract [model::mul $y11 $v1] [model::mul {-1 0} [model::mul $y12 $v2]]]
        set i2 [tones::subtract [model::mul $y21 $v1] [model::mul {-1 0} [model::mul $y22 $v2]]]
        set g [tones::subtract [model::mul {0.1 0} $v1] [model::mul {-1 0} [model::mul [list $beta 0] $v2]]]
        lappend drives [dict create v1 $v1 v2 $v2 i1 $i1 i2 $i2 g $g]
    }
    return $drives
}

test two_port-1 {known parameters come back} {
    set p [model::two_port {*}[synthetic] 0.855e9]
    list [near [dict get $p gm1] 0.05] [near [dict get $p ro_CG] 2000] [near [dict get $p gm2] 0.02] \
        [near [dict get $p ro_CS] 800] [near [dict get $p C_in] 0.5e-12] [near [dict get $p C_out] 1e-12] \
        [near [dict get $p beta] 0.25]
} {1 1 1 1 1 1 1}

test two_port-2 {a CS stage of the other sign reads as a negative gm2} {
    set p [model::two_port {*}[synthetic -1] 0.855e9]
    near [dict get $p gm2] -0.02
} 1

test two_port-3 {drives that are not independent fail} -body {
    set drives [synthetic]
    model::two_port [lindex $drives 0] [lindex $drives 0] 0.855e9
} -returnCodes error -match glob -result {*not independent*}

test two_port-4 {a drive without its gate voltage fails} -body {
    set drives [synthetic]
    model::two_port [dict remove [lindex $drives 0] g] [lindex $drives 1] 0.855e9
} -returnCodes error -match glob -result {*has no g*}

# BASEBAND
test baseband-1 {Z_NP, Z_BBtot, A_TIA and the Fourier factor of a known case} {
    set rf {0.03 0.0}
    set znp {150.0 20.0}
    set current [tones::divide $rf $znp]
    set zbb {142.0 20.0}
    set node [model::mul [model::mul $rf [tones::divide $zbb $znp]] {0.9003 0}]
    set output [model::mul $node {-20.0 5.0}]
    set p [model::baseband $rf $current $node $output 8.0]
    list [format %.3f [lindex [dict get $p Z_BBtot] 0]] [format %.3f [lindex [dict get $p Z_BBtot] 1]] \
        [format %.3f [lindex [dict get $p A_TIA] 0]] [format %.3f [lindex [dict get $p A_TIA] 1]] [format %.4f [dict get $p fourier]]
} {142.000 20.000 -20.000 5.000 0.9003}

test baseband-2 {a switch resistance of zero fails} -body {
    model::baseband {1 0} {1 0} {1 0} {1 0} 0
} -returnCodes error -match glob -result {*switch resistance*}

# COMPRESSION
proc drop {k3 k5 e} {
    expr {-20 * log10(1 + $k3 * $e * $e + $k5 * pow($e, 4))}
}

test emf-1 {0 dBm and -8 dBm from 100 ohm} {
    list [format %.4f [model::emf 0]] [format %.4f [model::emf -8]]
} {0.8944 0.3561}

test compression-1 {known k3 and k5 come back} {
    set e1 [model::emf -20]
    set e2 [model::emf -8]
    set fit [model::compression [list [list $e1 [drop -0.5 -0.1 $e1]] [list $e2 [drop -0.5 -0.1 $e2]]]]
    list [near [dict get $fit k3_emf] -0.5 1e-6] [near [dict get $fit k5_emf] -0.1 1e-5] [dict get $fit form]
} {1 1 both}

test compression-2 {the order of the levels does not matter} {
    set e1 [model::emf -20]
    set e2 [model::emf -8]
    set fit [model::compression [list [list $e2 [drop -0.5 -0.1 $e2]] [list $e1 [drop -0.5 -0.1 $e1]]]]
    list [near [dict get $fit k3_emf] -0.5 1e-6] [near [dict get $fit k5_emf] -0.1 1e-5]
} {1 1}

test compression-3 {an expansion reads as a positive k3} {
    set e1 [model::emf -20]
    set e2 [model::emf -8]
    set fit [model::compression [list [list $e1 [drop 0.2 0 $e1]] [list $e2 [drop 0.2 0 $e2]]]]
    near [dict get $fit k3_emf] 0.2 1e-6
} 1

test compression-7 {a large drop at the lower level keeps the cubic term alone, from the higher level} {
    set e1 [model::emf -20]
    set e2 [model::emf -8]
    set fit [model::compression [list [list $e2 0.335] [list $e1 0.133]]]
    list [format %.4f [dict get $fit k3_emf]] [dict get $fit k5_emf] [dict get $fit form] \
        [format %.3f [drop [dict get $fit k3_emf] 0 $e2]]
} {-0.2984 0.0 cubic 0.335}

test compression-4 {a garbled drop fails} -body {
    model::compression {{0.1 0.01} {0.35 nan}}
} -returnCodes error -match glob -result {*not a number*}

test compression-5 {equal levels fail} -body {
    model::compression {{0.35 0.01} {0.35 0.2}}
} -returnCodes error -match glob -result {*must be positive and differ*}

test compression-6 {one level fails} -body {
    model::compression {{0.35 0.2}}
} -returnCodes error -match glob -result {*two blocker levels*}

test drop-1 {the larger drop of I and Q, in both orders} {
    set reference {i 1.0 q 1.0}
    list [format %.3f [model::drop $reference {i 0.9 q 0.95}]] [format %.3f [model::drop $reference {i 0.95 q 0.9}]]
} {0.915 0.915}

test drop-2 {a gain that rises reads as a negative drop} {
    format %.3f [model::drop {i 1.0 q 1.0} {i 2.0 q 2.0}]
} -6.021

test drop-3 {a missing Q amplitude fails} -body {
    model::drop {i 1.0 q 1.0} {i 0.9}
} -returnCodes error -match glob -result {*no q output amplitude in the blocked run*}

# AC TABLE
test read_ac-1 {complex columns and the frequency} {
    set table [model::read_ac [file join $root tests cases model_ac.dat]]
    list [dict get $table frequency] [model::vector $table v(rfp) 1] [model::vector $table i(vinp) 0]
} {{8.5500000000e+08 9.5000000000e+08} {1.2000000000e-01 1.5000000000e-02} {7.0000000000e-03 1.5000000000e-03}}

test read_ac-2 {a nan fails} -body {
    model::read_ac [file join $root tests cases model_ac_garbled.dat]
} -returnCodes error -match glob -result {*holds 'nan'*}

test read_ac-3 {a missing table fails} -body {
    model::read_ac [file join $root tests cases no_such.dat]
} -returnCodes error -match glob -result {*no AC table*}

test read_ac-4 {a missing vector fails} -body {
    model::vector [model::read_ac [file join $root tests cases model_ac.dat]] v(outp) 0
} -returnCodes error -match glob -result {*no vector v(outp)*}

# PRINTED FIGURES
test figures-1 {name = value lines and notes} {
    model::figures "note: from the model\ngain_db = 31.2\nbcp_dbm = -2.5\n" {gain_db bcp_dbm}
} {gain_db 31.2 bcp_dbm -2.5}

test figures-2 {an unparsed line fails} -body {
    model::figures "gain_db = 31.2\nwarning: something\n" {gain_db}
} -returnCodes error -match glob -result {*unparsed line*}

test figures-3 {a missing figure fails} -body {
    model::figures "gain_db = 31.2\n" {gain_db bcp_dbm}
} -returnCodes error -match glob -result {*no bcp_dbm*}

test figures-4 {a nan fails} -body {
    model::figures "gain_db = nan\n" {gain_db}
} -returnCodes error -match glob -result {*not a number*}

# TRANSISTOR RUN OUTPUTS
# A made-up function run: 1 mV a side of desired tone at the pins, 20 mV a side of I and 10 mV of Q,
# falling to 0.8, 15 and 9 mV at 500 ns. The window is the one that the run names.
source [file join $root tcl model_bench.tcl]

proc function_run {folder after {before ""}} {
    set pi 3.14159265358979
    set handle [open [file join $folder function.dat] w]
    puts $handle "time v(rfp) v(rfn) v(bbip) v(bbin) v(bbqp) v(bbqn)"
    for {set index 0} {$index <= 18000} {incr index} {
        set time [expr {$index * 50e-12}]
        set on [expr {$time >= 500e-9}]
        set pin [expr {($on ? 0.0008 : 0.001) * cos(2 * $pi * 0.855e9 * $time)}]
        set i [expr {($on ? 0.015 : 0.02) * cos(2 * $pi * 5e6 * $time)}]
        set q [expr {($on ? 0.009 : 0.01) * sin(2 * $pi * 5e6 * $time)}]
        puts $handle "$time $pin [expr {-$pin}] [expr {0.6 + $i}] [expr {0.6 - $i}] [expr {0.6 + $q}] [expr {0.6 - $q}]"
    }
    close $handle
    set handle [open [file join $folder function.par] w]
    puts $handle "flo = 0.85e9"
    if {$before ne ""} { puts $handle "before = $before" }
    if {$after ne ""} { puts $handle "after = $after" }
    puts $handle "window = 2e-7"
    close $handle
}

test outputs-1 {amplitudes and gains in the window after the blocker} {
    set folder [makeDirectory model_run_after]
    function_run $folder 7e-7
    set result [model::bench::outputs $folder]
    lmap name {i q gain_i gain_q} {format %.4f [dict get $result $name]}
} {0.0300 0.0180 25.4600 21.0231}

test outputs-2 {the window follows the run's own parameters} {
    set folder [makeDirectory model_run_before]
    function_run $folder 3e-7
    set result [model::bench::outputs $folder]
    lmap name {i q gain_i gain_q} {format %.4f [dict get $result $name]}
} {0.0400 0.0200 26.0206 20.0000}

test outputs-3 {a run that names no window fails} -body {
    set folder [makeDirectory model_run_none]
    function_run $folder ""
    model::bench::outputs $folder
} -returnCodes error -match glob -result {*no after in*}

test outputs-4 {the window before the blocker} {
    set folder [makeDirectory model_run_both]
    function_run $folder 7e-7 2e-7
    set result [model::bench::outputs $folder before]
    lmap name {i q gain_i gain_q} {format %.4f [dict get $result $name]}
} {0.0400 0.0200 26.0206 20.0000}

test outputs-5 {the drop between the two windows of one run, the larger of I and Q} {
    set folder [makeDirectory model_run_drop]
    function_run $folder 7e-7 2e-7
    # I falls from 0.02 to 0.015 (2.499 dB), Q from 0.01 to 0.009 (0.915 dB)
    format %.3f [model::drop [model::bench::outputs $folder before] [model::bench::outputs $folder after]]
} {2.499}

test outputs-6 {an unknown window fails} -body {
    set folder [makeDirectory model_run_window]
    function_run $folder 7e-7 2e-7
    model::bench::outputs $folder during
} -returnCodes error -match glob -result {*no window 'during'*}

test outputs-7 {a run that names no window before the blocker fails} -body {
    set folder [makeDirectory model_run_no_before]
    function_run $folder 7e-7
    model::bench::outputs $folder before
} -returnCodes error -match glob -result {*no before in*}

# AGREEMENT
test agreement-1 {the worse of two transistor gains, in both orders} {
    lmap pair {{29.5 31.2} {31.2 29.5} {30.4 29.0}} {format %.3f [model::agreement 30.0 $pair]}
} {1.200 1.200 1.000}

cleanupTests
