package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl tones.tcl]

# KNOWN SIGNALS
# 50 ps grid over 500 ns: 0.3 V at 5 MHz with a 0.4 rad phase, 0.1 V sine at 105 MHz, 50 mV DC.
proc grid {} {
    set times {}
    for {set index 0} {$index <= 10000} {incr index} {
        lappend times [expr {$index * 50e-12}]
    }
    return $times
}
set pi 3.14159265358979
set times [grid]
set signal {}
foreach time $times {
    lappend signal [expr {0.05 + 0.3 * cos(2 * $pi * 5e6 * $time + 0.4) + 0.1 * sin(2 * $pi * 105e6 * $time)}]
}

test amplitude-1 {amplitude of the 5 MHz tone} {
    format %.4f [tones::amplitude $times $signal 5e6 300e-9 500e-9]
} 0.3000

test amplitude-2 {amplitude of the 105 MHz tone} {
    format %.4f [tones::amplitude $times $signal 105e6 300e-9 500e-9]
} 0.1000

test phasor-1 {phase of a cosine} {
    lassign [tones::phasor $times $signal 5e6 300e-9 500e-9] re im
    list [format %.4f $re] [format %.4f $im]
} [list [format %.4f [expr {0.3 * cos(0.4)}]] [format %.4f [expr {0.3 * sin(0.4)}]]]

test phasor-2 {a sine lags a cosine by a quarter period} {
    lassign [tones::phasor $times $signal 105e6 300e-9 500e-9] re im
    list [expr {abs($re) < 1e-4}] [format %.4f $im]
} {1 -0.1000}

test mean-1 {DC level} {
    format %.4f [tones::mean $times $signal 300e-9 500e-9]
} 0.0500

test window-1 {a tone with no whole number of periods is refused} -body {
    tones::amplitude $times $signal 7.3e6 300e-9 500e-9
} -returnCodes error -match glob -result {*no whole number of periods*}

test window-2 {a window outside the samples is refused} -body {
    tones::amplitude $times $signal 5e6 600e-9 800e-9
} -returnCodes error -match glob -result {*too few samples*}

test divide-1 {complex division} {
    lassign [tones::divide {1.0 2.0} {3.0 -1.0}] re im
    list [format %.3f $re] [format %.3f $im]
} {0.100 0.700}

test worst-1 {larger side in both orders} {
    list [tones::larger 16.7 33.3] [tones::larger 33.3 16.7]
} {33.3 33.3}

test worst-2 {smaller path in both orders} {
    list [tones::smaller 40.1 38.2] [tones::smaller 38.2 40.1]
} {38.2 38.2}

test db-1 {ratio of ten} {
    tones::db 10.0
} 20.0

# TABLE FILES
set folder [makeDirectory tones_cases]
proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

test table-1 {a missing table fails} -body {
    tones::read_table [file join $folder absent.dat]
} -returnCodes error -match glob -result {*no table*}

test table-2 {a garbled row fails} -body {
    write [file join $folder garbled.dat] "time v(a)\n0 1\n1e-9 2\n2e-9 x3\n3e-9 4\n"
    tones::read_table [file join $folder garbled.dat]
} -returnCodes error -match glob -result {*line 4 holds 'x3'*}

test table-3 {a short row fails} -body {
    write [file join $folder short.dat] "time v(a)\n0 1\n1e-9\n2e-9 3\n"
    tones::read_table [file join $folder short.dat]
} -returnCodes error -match glob -result {*line 3 has 1 fields*}

test table-4 {nan fails} -body {
    write [file join $folder nan.dat] "time v(a)\n0 1\n1e-9 nan\n2e-9 3\n"
    tones::read_table [file join $folder nan.dat]
} -returnCodes error -match glob -result {*holds 'nan'*}

test parameter-1 {a missing parameter fails} -body {
    write [file join $folder empty.par] "\n"
    tones::read_parameter [file join $folder empty.par] flo
} -returnCodes error -match glob -result {*no flo*}

# WHOLE BENCH FIGURES FROM A MADE-UP TABLE
# Gain 16.7 (I) and 8.3 (Q), Zin 16.7 and 33.3 ohm at the blocker, LNA rejection 10, 36 mW, 3 mV offset.
# The LNA side also carries a common-mode product at LO+100 MHz, as an aliased LO harmonic would.
proc bench_table {path flo swap} {
    global pi times
    set f1 [expr {$flo + 5e6}]
    set f2 [expr {$flo + 100e6}]
    lassign [expr {$swap ? {0.0008 0.0005} : {0.0005 0.0008}}] near far
    set handle [open $path w]
    puts $handle "time v(vdd) i(vsupply) v(srcp) v(srcn) v(rfp) v(rfn) v(lnap) v(lnan) i(vsensep) i(vsensen) v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.xcore.tip) v(xdut.xcore.tin)"
    foreach time $times {
        set c1 [expr {cos(2 * $pi * $f1 * $time)}]
        set c2 [expr {cos(2 * $pi * $f2 * $time)}]
        set s1 [expr {sin(2 * $pi * $f1 * $time)}]
        set s2 [expr {sin(2 * $pi * $f2 * $time)}]
        set sense [expr {2.5e-4 * $c1 - 1e-4 * $s1 + 2.5e-4 * $c2}]
        set ci [expr {cos(2 * $pi * 5e6 * $time)}]
        set sq [expr {sin(2 * $pi * 5e6 * $time)}]
        puts $handle [join [list $time 1.8 -0.02 \
            [expr {0.002 * $c1 + 0.002 * $c2}] [expr {-0.002 * $c1 - 0.002 * $c2}] \
            [expr {0.0012 * $c1 + $near * $c2}] [expr {-0.0012 * $c1 - $far * $c2}] \
            [expr {0.9 + 0.05 * $c1 + 0.005 * $c2 + 0.004 * $s2}] [expr {0.9 - 0.05 * $c1 - 0.005 * $c2 + 0.004 * $s2}] \
            [expr {$sense + 2e-4 * $c2}] [expr {-$sense + 2e-4 * $c2}] \
            [expr {0.503 + 0.02 * $ci}] [expr {0.5 - 0.02 * $ci}] \
            [expr {0.5 + 0.01 * $sq}] [expr {0.5 - 0.01 * $sq}] 0.5 0.5]]
    }
    close $handle
}

proc figures {text} {
    set found {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set found $name $value
    }
    return $found
}

foreach swap {0 1} {
    set case [makeDirectory tones_bench_$swap]
    bench_table [file join $case tones.dat] 0.85e9 $swap
    write [file join $case tones.par] "flo = 8.5000000000e+08\n"
    set env(SIGNOFF_DIR) $case
    set result($swap) [figures [exec tclsh [file join $root tcl tones_post.tcl]]]
}

test post-1 {gains, mismatch, rejection, power and offset} {
    set figures $result(0)
    list [format %.2f [dict get $figures gain_db]] [format %.2f [dict get $figures gain_q_db]] \
        [format %.2f [dict get $figures iq_mismatch_db]] [format %.2f [dict get $figures rejection_db]] \
        [format %.2f [dict get $figures power_mw]] [format %.2f [dict get $figures offset_mv]] \
        [format %.1f [dict get $figures swing_mv]]
} {24.44 18.42 6.02 20.00 36.00 3.00 20.0}

# Load: 50 mV over (0.25 + j0.1) mA at LO+5 MHz, 5 mV over 0.25 mA at LO+100 MHz. The p side alone
# would take in the common-mode product as well and read 14.2 ohm at LO+100 MHz.
test post-4 {load of the LNA and conversion gain} {
    set figures $result(0)
    list [format %.2f [dict get $figures zl5_ohm]] [format %.2f [dict get $figures zl5_deg]] \
        [format %.2f [dict get $figures zl100_ohm]] [format %.2f [dict get $figures zl100_deg]] \
        [format %.3f [dict get $figures conversion_gain]]
} {185.69 -21.80 20.00 0.00 0.400}

# At LO+5 MHz the pins carry 2.4 mV of a 4 mV EMF, so Zin is 150 ohm differential and S11 is -13.98 dB.
test post-5 {port impedance at the desired tone} {
    list [format %.2f [dict get $result(0) re_zin_ohm]] [format %.2f [dict get $result(0) s11_db]]
} {75.00 -13.98}

test post-2 {larger |Zin| side, p side smaller} {
    list [format %.2f [dict get $result(0) zin_blocker_p_ohm]] [format %.2f [dict get $result(0) zin_blocker_ohm]]
} {16.67 33.33}

test post-3 {larger |Zin| side, n side smaller} {
    list [format %.2f [dict get $result(1) zin_blocker_n_ohm]] [format %.2f [dict get $result(1) zin_blocker_ohm]]
} {16.67 33.33}

# SINGLE-ENDED INPUT IMPEDANCE
# Side p sees 30 + j20 ohm and side n 80 - j10 ohm at 105 MHz, driven through 50 ohm each.
proc source_side {impedance} {
    lassign $impedance re im
    set current {1e-3 0.5e-3}
    lassign [tones::divide [list [expr {$re * 1e-3 - $im * 0.5e-3}] [expr {$re * 0.5e-3 + $im * 1e-3}]] {1.0 0.0}] vre vim
    return [list $vre $vim [expr {$vre + 50e-3}] [expr {$vim + 25e-3}]]
}
set impedance_table [dict create time $times]
foreach {side impedance} {p {30.0 20.0} n {80.0 -10.0}} {
    lassign [source_side $impedance] vre vim sre sim
    foreach name [list v(rf$side) v(src$side)] re [list $vre $sre] im [list $vim $sim] {
        set wave {}
        foreach time $times {
            set angle [expr {2 * $pi * 105e6 * $time}]
            lappend wave [expr {$re * cos($angle) - $im * sin($angle)}]
        }
        dict set impedance_table $name $wave
    }
}

test single-ended-1 {each side's own impedance, in both orders} {
    set impedances {}
    foreach side {p n} {
        lassign [tones::single_ended $impedance_table $side 105e6 300e-9 500e-9] re im
        lappend impedances [format %.2f $re] [format %.2f $im]
    }
    set impedances
} {30.00 20.00 80.00 -10.00}

test single-ended-2 {an unknown side fails} -body {
    tones::single_ended $impedance_table q 105e6 300e-9 500e-9
} -returnCodes error -result {tones: no side q}

unset env(SIGNOFF_DIR)
cleanupTests
