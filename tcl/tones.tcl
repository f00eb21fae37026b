# Tone amplitudes by correlation over a window of whole periods.

namespace eval tones {
    variable pi 3.14159265358979
}

# TABLE FILES
# ngspice wrdata with wr_singlescale and wr_vecnames: one header line of names, then rows of numbers.
# A complex vector stands under its name twice, real part first.
proc tones::read_rows {path {least 2}} {
    if {![file readable $path]} {
        error "tones: no table $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < $least + 1} {
        error "tones: $path holds fewer than $least rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "tones: $path line $number has [llength $words] fields, not [llength $names]"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word]} {
                error "tones: $path line $number holds '$word'"
            }
        }
        lappend rows $words
    }
    return [list $names $rows]
}

proc tones::read_table {path} {
    lassign [read_rows $path] names rows
    set table {}
    foreach name $names {
        dict set table $name {}
    }
    foreach row $rows {
        foreach name $names word $row {
            dict lappend table $name $word
        }
    }
    return $table
}

# A parameter that the deck printed, as "name = value".
proc tones::read_parameter {path name} {
    if {![file readable $path]} {
        error "tones: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "tones: no $name in $path"
    }
    return $value
}

proc tones::column {table name} {
    if {![dict exists $table $name]} {
        error "tones: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# WINDOW
# Samples in [from, to), on a uniform grid, so whole periods of every grid tone sum to zero.
proc tones::window {times from to} {
    set first -1
    set last -1
    set index 0
    foreach time $times {
        if {$time >= $from - 1e-15 && $time < $to - 1e-15} {
            if {$first < 0} {
                set first $index
            }
            set last $index
        }
        incr index
    }
    if {$first < 0 || $last - $first < 8} {
        error "tones: the window $from to $to holds too few samples"
    }
    set step [expr {([lindex $times $last] - [lindex $times $first]) / ($last - $first)}]
    if {abs(($to - $from) / $step - ($last - $first + 1)) > 0.01} {
        error "tones: the samples in $from to $to are not on a uniform grid"
    }
    return [list $first $last]
}

# PHASOR
# Complex amplitude p = re + j im, with x(t) = Re(p exp(j 2 pi f t)).
proc tones::phasor {times values frequency from to} {
    variable pi
    set periods [expr {$frequency * ($to - $from)}]
    if {$frequency <= 0 || abs($periods - round($periods)) > 1e-6 * max(1.0, $periods)} {
        error "tones: $frequency Hz has no whole number of periods in $from to $to"
    }
    lassign [window $times $from $to] first last
    set cosine 0.0
    set sine 0.0
    foreach time [lrange $times $first $last] value [lrange $values $first $last] {
        set angle [expr {2 * $pi * $frequency * $time}]
        set cosine [expr {$cosine + $value * cos($angle)}]
        set sine [expr {$sine + $value * sin($angle)}]
    }
    set count [expr {$last - $first + 1}]
    return [list [expr {2.0 * $cosine / $count}] [expr {-2.0 * $sine / $count}]]
}

proc tones::amplitude {times values frequency from to} {
    return [magnitude [phasor $times $values $frequency $from $to]]
}

proc tones::mean {times values from to} {
    lassign [window $times $from $to] first last
    set sum 0.0
    foreach value [lrange $values $first $last] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / ($last - $first + 1)}]
}

proc tones::peak {times values from to} {
    lassign [window $times $from $to] first last
    set largest 0.0
    foreach value [lrange $values $first $last] {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# COMPLEX ARITHMETIC
proc tones::magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc tones::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "tones: division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc tones::subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc tones::scale {z factor} {
    lassign $z re im
    return [list [expr {$re * $factor}] [expr {$im * $factor}]]
}

# DIFFERENCE OF TWO COLUMNS
proc tones::difference {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# WORST OF TWO
proc tones::larger {a b} {
    expr {$a >= $b ? $a : $b}
}

proc tones::smaller {a b} {
    expr {$a <= $b ? $a : $b}
}

proc tones::db {ratio} {
    if {$ratio <= 0} {
        error "tones: no dB of $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}

# PORT IMPEDANCE
# Differential pin voltage over the differential source current at one tone, and S11 against 100 ohm.
proc tones::port {table frequency from to} {
    set time [column $table time]
    set voltage [phasor $time [difference [column $table v(rfp)] [column $table v(rfn)]] $frequency $from $to]
    set drive_p [difference [column $table v(srcp)] [column $table v(rfp)]]
    set drive_n [difference [column $table v(srcn)] [column $table v(rfn)]]
    set current [scale [phasor $time [difference $drive_p $drive_n] $frequency $from $to] [expr {0.5 / 50}]]
    set impedance [divide $voltage $current]
    set reflection [divide [subtract $impedance {100.0 0.0}] [list [expr {[lindex $impedance 0] + 100.0}] [lindex $impedance 1]]]
    return [list $impedance [db [magnitude $reflection]]]
}

# SINGLE-ENDED INPUT IMPEDANCE
# One pin's voltage over the current through its own 50 ohm half of the source, side p or n.
proc tones::single_ended {table side frequency from to} {
    if {$side ni {p n}} {
        error "tones: no side $side"
    }
    set time [column $table time]
    set voltage [phasor $time [column $table v(rf$side)] $frequency $from $to]
    set source [phasor $time [column $table v(src$side)] $frequency $from $to]
    return [divide $voltage [scale [subtract $source $voltage] [expr {1.0 / 50}]]]
}

# LNA LOAD AND CONVERSION GAIN
# The load per side is the differential LNA output voltage over the differential current sensed into
# the mixer. A single side would also take in common-mode products: at a 0.7 GHz LO the 56th LO
# harmonic (common mode, 39.2 GHz) aliases onto LO+100 MHz on the 50 ps sample grid. The conversion
# gain runs from the LNA output at the desired tone to the I output at the IF.
proc tones::lna_load {table frequency from to} {
    set time [column $table time]
    set voltage [difference [column $table v(lnap)] [column $table v(lnan)]]
    set current [difference [column $table i(vsensep)] [column $table i(vsensen)]]
    return [divide [phasor $time $voltage $frequency $from $to] [phasor $time $current $frequency $from $to]]
}

proc tones::conversion {table desired from to} {
    set time [column $table time]
    set lna [amplitude $time [difference [column $table v(lnap)] [column $table v(lnan)]] $desired $from $to]
    set baseband [amplitude $time [difference [column $table v(bbip)] [column $table v(bbin)]] 5e6 $from $to]
    return [expr {$baseband / $lna}]
}
