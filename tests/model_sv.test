package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set folder [file join $root build tests model_sv]
file delete -force $folder
file mkdir $folder
set run_image [file join $folder frontend_bb_run.vvp]
set bench_image [file join $folder frontend_bb_tb.vvp]
set sources {}
foreach name {measure frontend_bb frontend_bb_run} {
    lappend sources [file join $root model $name.sv]
}

# Status and combined output of one vvp run
proc simulate {image args} {
    set status 0
    if {[catch {exec vvp -n $image {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in the output"
    }
    return $value
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A copy of the flat case with one edit; a pattern that matches nothing is an error of the test itself
proc variant {name pattern replacement} {
    global cases folder
    set text [read_text [file join $cases model_case_flat.params]]
    if {![regsub -line $pattern $text $replacement text]} {
        error "variant $name: no line matches $pattern"
    }
    set path [file join $folder $name.params]
    write_text $path $text
    return $path
}

# TOOLS AND BUILD
test tools-1 {iverilog and vvp are on the path} {
    list [expr {[auto_execok iverilog] ne ""}] [expr {[auto_execok vvp] ne ""}]
} {1 1}

test build-1 {the measurement top compiles} -body {
    exec iverilog -g2012 -o $run_image {*}$sources 2>@1
    file exists $run_image
} -result 1

test build-2 {the self-checking bench compiles} -body {
    exec iverilog -g2012 -o $bench_image {*}$sources [file join $root model frontend_bb_tb.sv] 2>@1
    file exists $bench_image
} -result 1

# SELF-CHECKING BENCH
foreach case {flat fifth expand loaded} {
    test bench-$case "known answers of model_case_$case" -body {
        lassign [simulate $bench_image +params=[file join $cases model_case_$case.params]] status output
        list $status [regexp -line {^FAIL} $output] [regexp -line {^PASS \d+ checks$} $output]
    } -result {0 0 1}
}

# MEASUREMENT TOP
test run-1 {figures of the flat case, nothing but figures and notes} -body {
    lassign [simulate $run_image +params=[file join $cases model_case_flat.params]] status output
    set stray {}
    foreach line [split [string trimright $output \n] \n] {
        if {![regexp {^(note:|[a-z0-9_]+ = \S)} $line]} {
            lappend stray $line
        }
    }
    list $status $stray \
        [expr {abs([figure $output gain_db] - 30.031) < 0.01}] \
        [expr {abs([figure $output gain_emf_db] - 26.934) < 0.01}] \
        [expr {abs([figure $output bcp_dbm] + 5.0) < 0.05}] \
        [expr {abs([figure $output oob_iip3_dbm] - 7.646) < 0.1}]
} -result {0 {} 1 1 1 1}

test run-2 {compression curve from -40 to +5 dBm, 1 dB down at the known point} -body {
    lassign [simulate $run_image +params=[file join $cases model_case_flat.params] +curve] status output
    set points [regexp -all -line -inline {^curve = (\S+) (\S+)$} $output]
    set levels {}
    set drops {}
    foreach {line level drop} $points {
        lappend levels $level
        dict set drops $level $drop
    }
    list $status [llength $levels] [lindex $levels 0] [lindex $levels end] \
        [expr {abs([dict get $drops -40]) < 0.01}] \
        [expr {abs([dict get $drops -5] - 1.0) < 0.01}]
} -result {0 46 -40 5 1 1}

test run-3 {an expanding model has no compression point and fails} -body {
    lassign [simulate $run_image +params=[file join $cases model_case_expand.params]] status output
    list [expr {$status != 0}] [string match {*no 1 dB compression*undecided*} $output] \
        [regexp -line {^bcp_dbm =} $output]
} -result {1 1 0}

test run-4 {a figure that overflows fails} -body {
    set path [variant overflow_gain {^k5_emf = .*$} {k5_emf = 1e307}]
    lassign [simulate $run_image +params=$path] status output
    list [expr {$status != 0}] [string match {*gain_db is not finite*} $output] [regexp -line {^gain_db =} $output]
} -result {1 1 0}

# PARAMETER FILE FAULTS
test file-1 {a missing file fails} -body {
    lassign [simulate $run_image +params=[file join $folder absent.params]] status output
    list [expr {$status != 0}] [string match {*absent.params cannot be opened*} $output]
} -result {1 1}

test file-2 {no +params fails} -body {
    lassign [simulate $run_image] status output
    list [expr {$status != 0}] [string match {*give +params=FILE*} $output]
} -result {1 1}

test file-3 {a garbled value fails} -body {
    set path [variant garbled {^gm1 = .*$} {gm1 = 20m}]
    lassign [simulate $run_image +params=$path] status output
    list [expr {$status != 0}] [string match {*value of gm1 is not a number: '20m'*} $output]
} -result {1 1}

test file-4 {nan fails} -body {
    set path [variant nan {^beta = .*$} {beta = nan}]
    lassign [simulate $run_image +params=$path] status output
    list [expr {$status != 0}] [string match {*value of beta is not a number: 'nan'*} $output]
} -result {1 1}

test file-5 {inf and an overflowing value fail} -body {
    set first [variant inf {^C_in = .*$} {C_in = inf}]
    set second [variant overflow {^C_in = .*$} {C_in = 1e999}]
    lassign [simulate $run_image +params=$first] status_inf output_inf
    lassign [simulate $run_image +params=$second] status_overflow output_overflow
    list [expr {$status_inf != 0}] [string match {*value of C_in is not a number*} $output_inf] \
        [expr {$status_overflow != 0}] [string match {*value of C_in is not finite*} $output_overflow]
} -result {1 1 1 1}

test file-6 {an unknown name fails} -body {
    set path [variant unknown {^gm2 = .*$} "gm2 = 20e-3\ngm3 = 1e-3"]
    lassign [simulate $run_image +params=$path] status output
    list [expr {$status != 0}] [string match {*unknown parameter gm3*} $output]
} -result {1 1}

test file-7 {a missing name fails} -body {
    set path [variant missing {^beta = .*\n} {}]
    lassign [simulate $run_image +params=$path] status output
    list [expr {$status != 0}] [string match {*parameter beta is missing*} $output]
} -result {1 1}

test file-8 {a repeated name fails} -body {
    set path [variant repeated {^R_SW = .*$} "R_SW = 0\nR_SW = 5"]
    lassign [simulate $run_image +params=$path] status output
    list [expr {$status != 0}] [string match {*parameter R_SW is repeated*} $output]
} -result {1 1}

test file-9 {a line with no value fails} -body {
    set path [variant bare {^R_ch = .*$} {R_ch}]
    lassign [simulate $run_image +params=$path] status output
    list [expr {$status != 0}] [string match {*no name = value in 'R_ch'*} $output]
} -result {1 1}

test file-10 {a fractional seed fails} -body {
    set path [variant seed {^seed = .*$} {seed = 1.5}]
    lassign [simulate $run_image +params=$path] status output
    list [expr {$status != 0}] [string match {*value of seed is not a number: '1.5'*} $output]
} -result {1 1}

# BASEBAND FIT FAULTS
test fit-1 {a baseband gain that does not roll off fails} -body {
    set path [variant flat_tia {^A_TIA_re_b1 = .*\nA_TIA_im_b1 = .*$} "A_TIA_re_b1 = 10\nA_TIA_im_b1 = 0"]
    lassign [simulate $run_image +params=$path] status output
    list [expr {$status != 0}] [string match {*does not roll off*} $output]
} -result {1 1}

test fit-2 {a roll-off steeper than one pole fails} -body {
    # |A_TIA_b1| = 0.4 against 10: 0.04 is below f_if / f_b1 = 0.05, which no real pole gives
    set path [variant steep {^A_TIA_re_b1 = .*\nA_TIA_im_b1 = .*$} "A_TIA_re_b1 = 0.4\nA_TIA_im_b1 = 0"]
    lassign [simulate $run_image +params=$path] status output
    list [expr {$status != 0}] [string match {*rolls off faster than one pole*} $output]
} -result {1 1}

test fit-3 {the real pole of the flat case is 20 MHz} -body {
    # |A_TIA_b1| / |A_TIA_if| = |20 + 5j| / |20 + 100j| = 0.2022, the magnitude of a 20 MHz pole
    lassign [simulate $run_image +params=[file join $cases model_case_flat.params]] status output
    if {![regexp -line {baseband pole (\S+?)([+-]\S+)j MHz} $output -> real imaginary]} {
        error "no baseband pole in the output"
    }
    list $status [expr {abs($real - 20.0) < 0.01}] [expr {$imaginary == 0}]
} -result {0 1 1}

test fit-4 {the pole follows the magnitude only, so a phase turned past 90 degrees gives the same pole} -body {
    # A_TIA_b1 = -1.8269 - 0.8654j has the magnitude of the flat case turned by -90 degrees
    set path [variant turned {^A_TIA_re_b1 = .*\nA_TIA_im_b1 = .*$} "A_TIA_re_b1 = -1.8269\nA_TIA_im_b1 = -0.8654"]
    lassign [simulate $run_image +params=$path] status output
    if {![regexp -line {baseband pole (\S+?)([+-]\S+)j MHz} $output -> real imaginary]} {
        error "no baseband pole in the output"
    }
    list $status [expr {abs($real - 20.0) < 0.01}]
} -result {0 1}

cleanupTests
