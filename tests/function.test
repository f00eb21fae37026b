package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# MADE-UP FUNCTION RUN
# Before 500 ns: 2 mV of desired tone at the pins and 40 mV of I (gain 20), 20 mV of Q. After: the pins
# fall to 1.6 mV, I to 30 mV and Q to 18 mV, and the blocker appears (30 mV at 100 MHz at the TIA input,
# with a little RF feedthrough that must not count). The windows are 300 to 500 ns and 700 to 900 ns.
# A drift run adds differential lines of the given slopes (V/us) and 10 mV of the blocker's image to I
# and Q after 500 ns.
proc write_run {folder flo {drifts {}}} {
    set pi 3.14159265358979
    set f1 [expr {$flo + 5e6}]
    set f2 [expr {$flo + 100e6}]
    set handle [open [file join $folder function.dat] w]
    puts $handle "time v(rfp) v(rfn) v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.xcore.tip) v(xdut.xcore.tin)"
    for {set index 0} {$index <= 18000} {incr index} {
        set time [expr {$index * 50e-12}]
        set on [expr {$time >= 500e-9}]
        set pin [expr {$on ? 0.0008 : 0.001}]
        set i [expr {$on ? 0.015 : 0.02}]
        set q [expr {$on ? 0.009 : 0.01}]
        set c1 [expr {cos(2 * $pi * $f1 * $time)}]
        set c2 [expr {$on * 0.02 * cos(2 * $pi * $f2 * $time)}]
        set b2 [expr {$on * 0.02 * cos(2 * $pi * 100e6 * $time)}]
        set ci [expr {cos(2 * $pi * 5e6 * $time)}]
        set sq [expr {sin(2 * $pi * 5e6 * $time)}]
        set extra(i) 0.0
        set extra(q) 0.0
        foreach path [lrange {i q} 0 [llength $drifts]-1] slope $drifts {
            set extra($path) [expr {$on * ($slope * 1e6 * ($time - 500e-9) + 0.01 * cos(2 * $pi * 100e6 * $time + 1))}]
        }
        set ci [expr {$ci + 0.5 * $extra(i) / $i}]
        set sq [expr {$sq + 0.5 * $extra(q) / $q}]
        puts $handle [join [list $time [expr {$pin * $c1 + $c2}] [expr {-$pin * $c1 - $c2}] \
            [expr {0.5 + $i * $ci}] [expr {0.5 - $i * $ci}] [expr {0.5 + $q * $sq}] [expr {0.5 - $q * $sq}] \
            [expr {0.5 + 0.75 * $b2 + 0.01 * $c2}] [expr {0.5 - 0.75 * $b2 - 0.01 * $c2}]]]
    }
    close $handle
    set handle [open [file join $folder function.par] w]
    puts $handle "flo = $flo"
    puts $handle "before = 3e-7"
    puts $handle "after = 7e-7"
    puts $handle "window = 2e-7"
    close $handle
}

proc figures {text} {
    set found {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set found $name $value
    }
    return $found
}

set folder [makeDirectory function_case]
write_run $folder 0.85e9
set env(SIGNOFF_DIR) $folder
set result [figures [exec tclsh [file join $root tcl function_post.tcl]]]

test function-1 {gain before and with the blocker, smaller of I and Q} {
    list [format %.2f [dict get $result gain_before_db]] [format %.2f [dict get $result blocked_gain_db]]
} {20.00 21.02}

test function-2 {compression at a constant EMF takes the larger drop, I here} {
    format %.2f [dict get $result compression_db]
} 2.50

test function-3 {compression referred to the pins hides the input loss} {
    format %.2f [dict get $result compression_pin_db]
} 0.56

test function-4 {blocker amplitudes at the TIA input and the pins} {
    list [format %.1f [dict get $result tia_blocker_mv]] [format %.1f [dict get $result pin_blocker_mv]]
} {30.0 40.0}

test function-4b {no drift in a settled run} {
    format %.2f [dict get $result drift_mv_us]
} 0.00

test function-4c {the steeper of I and Q, whatever its sign or path} {
    set found {}
    foreach drifts {{0.05 -0.02} {0.02 -0.05} {-0.02 0.1}} {
        set folder [makeDirectory function_drift]
        write_run $folder 0.85e9 $drifts
        set env(SIGNOFF_DIR) $folder
        lappend found [format %.2f [dict get [figures [exec tclsh [file join $root tcl function_post.tcl]]] drift_mv_us]]
    }
    set found
} {50.00 50.00 100.00}

test function-4d {a run without its windows fails} -body {
    set folder [makeDirectory function_nowindow]
    write_run $folder 0.85e9
    set handle [open [file join $folder function.par] w]
    puts $handle "flo = 0.85e9\nbefore = 3e-7\nwindow = 2e-7"
    close $handle
    set env(SIGNOFF_DIR) $folder
    exec tclsh [file join $root tcl function_post.tcl]
} -returnCodes error -match glob -result {*no after in*}

test function-5 {a missing run fails} -body {
    set env(SIGNOFF_DIR) [makeDirectory function_empty]
    exec tclsh [file join $root tcl function_post.tcl]
} -returnCodes error -match glob -result {*no table*}

unset env(SIGNOFF_DIR)
cleanupTests
