# Parameters of the baseband model from block runs, and its compression fit from transistor runs.

source [file join [file dirname [file normalize [info script]]] tones.tcl]

namespace eval model {
    variable pi 3.14159265358979
}

# COMPLEX PRODUCT
# Sums, quotients and magnitudes come from tones.tcl.
proc model::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "model: $what is '$value', not a number"
    }
    return $value
}

# AC TABLE
# wrdata of an AC run with one scale: the frequency, then each vector as real and imaginary columns.
# Returns a dict from vector name to a list of {re im} at each frequency, and the frequencies.
proc model::read_ac {path} {
    if {![file readable $path]} {
        error "model: no AC table $path"
    }
    lassign [tones::read_rows $path 1] names rows
    if {[lindex $names 0] ne "frequency" || [llength $names] % 2 != 1} {
        error "model: $path is not a frequency column and pairs of vector columns"
    }
    set table {}
    foreach words $rows {
        dict lappend table frequency [lindex $words 0]
        foreach {name other} [lrange $names 1 end] {re im} [lrange $words 1 end] {
            if {$name ne $other} {
                error "model: $path has $name and $other as one complex column"
            }
            dict lappend table $name [list $re $im]
        }
    }
    return $table
}

proc model::vector {table name index} {
    if {![dict exists $table $name]} {
        error "model: no vector $name (have [dict keys $table])"
    }
    set values [dict get $table $name]
    if {$index >= [llength $values]} {
        error "model: $name has no point $index"
    }
    return [lindex $values $index]
}

# LNA TWO-PORT
# Two drives at one frequency, each with the port voltages v1 and v2, the currents into the ports
# i1 and i2, and the CG gate voltage g. Solves the differential-mode admittances and the feedback
# factor, then maps them onto the small-signal model of Section 5 of the reference:
#   y11 = gm1 + 1/ro_CG + s C_in          y12 = -(beta gm1 + 1/ro_CG)
#   y21 = -(gm1 + 1/ro_CG + gm2)          y22 = beta gm1 + 1/ro_CG + 1/ro_CS + s C_out
# with the gate at gamma v1 + beta v2. The body effect of the CG device lands in gm1 and ro_CG, so
# y11 and y12 stay exact. The imaginary parts of y12 and y21, which the model drops, are returned.
proc model::two_port {first second frequency} {
    variable pi
    foreach drive {first second} {
        foreach key {v1 v2 i1 i2 g} {
            if {![dict exists [set $drive] $key]} {
                error "model: the $drive drive has no $key"
            }
        }
    }
    set d [tones::subtract [mul [dict get $first v1] [dict get $second v2]] [mul [dict get $second v1] [dict get $first v2]]]
    if {[tones::magnitude $d] == 0} {
        error "model: the two drives are not independent"
    }
    foreach {name current} {y11 i1 y21 i2} {
        set $name [tones::divide [tones::subtract [mul [dict get $first $current] [dict get $second v2]] [mul [dict get $second $current] [dict get $first v2]]] $d]
    }
    foreach {name current} {y12 i1 y22 i2 beta g} {
        set $name [tones::divide [tones::subtract [mul [dict get $first v1] [dict get $second $current]] [mul [dict get $second v1] [dict get $first $current]]] $d]
    }
    set omega [expr {2 * $pi * $frequency}]
    set a [lindex $y11 0]
    set b [expr {-[lindex $y12 0]}]
    set feedback [lindex $beta 0]
    if {$feedback <= 0 || $feedback >= 1} {
        error "model: feedback factor $feedback is outside 0 to 1"
    }
    set gm1 [expr {($a - $b) / (1 - $feedback)}]
    set go_cg [expr {$a - $gm1}]
    set gm2 [expr {-[lindex $y21 0] - $a}]
    set go_cs [expr {[lindex $y22 0] - $b}]
    if {$gm1 <= 0} {
        error "model: gm1 comes out at $gm1 S"
    }
    if {$go_cs <= 0} {
        error "model: the CS-side output conductance comes out at $go_cs S"
    }
    if {$go_cg == 0} {
        error "model: the CG output conductance comes out at zero"
    }
    return [dict create gm1 $gm1 ro_CG [expr {1.0 / $go_cg}] gm2 $gm2 ro_CS [expr {1.0 / $go_cs}] \
        C_in [expr {[lindex $y11 1] / $omega}] C_out [expr {[lindex $y22 1] / $omega}] beta $feedback \
        dropped_C12 [expr {-[lindex $y12 1] / $omega}] dropped_C21 [expr {-[lindex $y21 1] / $omega}] \
        beta_im [lindex $beta 1]]
}

# BASEBAND PARAMETERS
# From phasors of one mixer block run at one offset: the LNA-output voltage and the current into the
# N-path (both differential, at the RF tone), the I N-path node and the I output (at baseband).
# Z_NP = R_SW + Z_BBtot (eqs. 7 and 11); A_TIA is the gain from the N-path node to the output.
proc model::baseband {rf current node output switch} {
    if {$switch <= 0} {
        error "model: switch resistance $switch ohm"
    }
    set znp [tones::divide $rf $current]
    set zbb [tones::subtract $znp [list $switch 0.0]]
    set atia [tones::divide $output $node]
    # measured N-path node over RF voltage, against the divider of eq. 10
    set fourier [expr {[tones::magnitude $node] / [tones::magnitude $rf] / [tones::magnitude [tones::divide $zbb $znp]]}]
    return [dict create Z_NP $znp Z_BBtot $zbb A_TIA $atia conversion [expr {[tones::magnitude $output] / [tones::magnitude $rf]}] fourier $fourier]
}

# COMPRESSION FIT
# The desired output at a constant source EMF falls by drop (dB) under a blocker of EMF peak E; the
# model's gain factor is 1 + k3 E^2 + k5 E^4, fitted through both levels. A positive k5 would turn the
# curve back up above the fitted levels, which no compressing stage does, so the cubic term alone is
# then fitted to the higher level and the lower one is left as a residual.
proc model::compression {levels} {
    if {[llength $levels] != 2} {
        error "model: the compression fit takes two blocker levels, not [llength $levels]"
    }
    lassign [lsort -real -index 0 $levels] first second
    lassign $first e1 d1
    lassign $second e2 d2
    foreach value [list $e1 $d1 $e2 $d2] {
        number $value "a compression point"
    }
    if {$e1 <= 0 || $e2 <= 0 || $e1 == $e2} {
        error "model: blocker EMFs $e1 and $e2 must be positive and differ"
    }
    set r1 [expr {pow(10, -$d1 / 20.0) - 1}]
    set r2 [expr {pow(10, -$d2 / 20.0) - 1}]
    set p1 [expr {$e1 * $e1}]
    set p2 [expr {$e2 * $e2}]
    set d [expr {$p1 * $p2 * ($p2 - $p1)}]
    set k3 [expr {($r1 * $p2 * $p2 - $r2 * $p1 * $p1) / $d}]
    set k5 [expr {($p1 * $r2 - $p2 * $r1) / $d}]
    if {$k5 <= 0} {
        return [dict create k3_emf $k3 k5_emf $k5 form both]
    }
    return [dict create k3_emf [expr {$r2 / $p2}] k5_emf 0.0 form cubic]
}

# Drop of the desired output between a run without blocker and one with, at a constant source EMF and
# in the same window, so that slow settling common to both runs cancels. Each is a dict of the I and Q
# output amplitudes; the larger drop counts.
proc model::drop {reference blocked} {
    set worst ""
    foreach path {i q} {
        foreach run {reference blocked} {
            if {![dict exists [set $run] $path] || [dict get [set $run] $path] <= 0} {
                error "model: no $path output amplitude in the $run run"
            }
        }
        set drop [expr {20 * log10([dict get $reference $path] / [dict get $blocked $path])}]
        if {$worst eq "" || $drop > $worst} {
            set worst $drop
        }
    }
    return $worst
}

# Peak differential EMF of a tone of available power P (dBm) from the 100 ohm source.
proc model::emf {dbm} {
    return [expr {sqrt(800.0 * pow(10, ($dbm - 30) / 10.0))}]
}

# PARAMETER FILE
proc model::write_parameters {path parameters} {
    set handle [open $path w]
    puts $handle "# baseband model parameters, generated by tcl/model_bench.tcl"
    dict for {name value} $parameters {
        puts $handle "$name = $value"
    }
    close $handle
}

# FIGURES PRINTED AS name = value
# Every line must parse; lines starting with note: are kept apart.
proc model::figures {text required} {
    set figures {}
    foreach line [split [string trim $text] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string match note:* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            error "model: unparsed line '$line'"
        }
        dict set figures $name [number $value $name]
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "model: no $name in the output"
        }
    }
    return $figures
}

# WORST AGREEMENT
proc model::agreement {model transistors} {
    set worst 0.0
    foreach gain $transistors {
        set error [expr {abs($model - $gain)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}
