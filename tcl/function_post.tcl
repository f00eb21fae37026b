# Figures of the function bench: desired gain before and after the blocker is ramped in.

source [file join [file dirname [info script]] tones.tcl]

# LINE THROUGH A WINDOW
# Slope of a least-squares fit of a constant, a line and the given tones over [from, to), so that
# tones of whole periods in a short window do not lean the line.
proc trend {times values frequencies from to} {
    lassign [tones::window $times $from $to] first last
    set middle [expr {0.5 * ($from + $to)}]
    set size [expr {2 + 2 * [llength $frequencies]}]
    set normal [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach time [lrange $times $first $last] value [lrange $values $first $last] {
        set basis [list 1.0 [expr {($time - $middle) * 1e6}]]
        foreach frequency $frequencies {
            set angle [expr {2 * $tones::pi * $frequency * $time}]
            lappend basis [expr {cos($angle)}] [expr {sin($angle)}]
        }
        lappend basis $value
        for {set row 0} {$row < $size} {incr row} {
            set line [lindex $normal $row]
            set weight [lindex $basis $row]
            for {set column 0} {$column <= $size} {incr column} {
                lset line $column [expr {[lindex $line $column] + $weight * [lindex $basis $column]}]
            }
            lset normal $row $line
        }
    }
    return [expr {[lindex [solve $normal] 1] * 1e6}]
}

# Gauss-Jordan elimination with partial pivoting on an augmented matrix.
proc solve {matrix} {
    set size [llength $matrix]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} { set pivot $row }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-30} { error "function: the fit is singular" }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set top [lindex $matrix $column]
        set scale [lindex $top $column]
        set top [lmap value $top {expr {$value / $scale}}]
        lset matrix $column $top
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [lindex $matrix $row $column]
            lset matrix $row [lmap value [lindex $matrix $row] pivot $top {expr {$value - $factor * $pivot}}]
        }
    }
    return [lmap line $matrix {lindex $line end}]
}

if {[info exists argv0] && [file normalize $argv0] ne [file normalize [info script]]} { return }

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set table [tones::read_table [file join $folder function.dat]]
set parameters [file join $folder function.par]
set flo [tones::read_parameter $parameters flo]
set desired [expr {$flo + 5e6}]
set blocker [expr {$flo + 100e6}]
set length [tones::read_parameter $parameters window]
set windows {}
foreach name {before after} {
    set start [tones::read_parameter $parameters $name]
    dict set windows $name [list $start [expr {$start + $length}]]
}

set time [tones::column $table time]
set pin [tones::difference [tones::column $table v(rfp)] [tones::column $table v(rfn)]]
set baseband(i) [tones::difference [tones::column $table v(bbip)] [tones::column $table v(bbin)]]
set baseband(q) [tones::difference [tones::column $table v(bbqp)] [tones::column $table v(bbqn)]]
set tia_input [tones::difference [tones::column $table v(xdut.xcore.tip)] [tones::column $table v(xdut.xcore.tin)]]

# DESIRED TONE IN EACH WINDOW
dict for {window span} $windows {
    lassign $span from to
    set pin_desired($window) [tones::amplitude $time $pin $desired $from $to]
    foreach path {i q} {
        set out($path,$window) [tones::amplitude $time $baseband($path) 5e6 $from $to]
        set gain($path,$window) [tones::db [expr {$out($path,$window) / $pin_desired($window)}]]
    }
}

# Compression is the drop of the output at a constant source EMF, so the part lost at the input counts.
foreach path {i q} {
    set drop($path) [tones::db [expr {$out($path,before) / $out($path,after)}]]
}
puts [format "gain_before_db = %.4f" [tones::smaller $gain(i,before) $gain(q,before)]]
puts [format "blocked_gain_db = %.4f" [tones::smaller $gain(i,after) $gain(q,after)]]
puts [format "compression_db = %.4f" [tones::larger $drop(i) $drop(q)]]
puts [format "compression_pin_db = %.4f" [expr {$gain(i,before) - $gain(i,after)}]]
lassign [dict get $windows after] from to
# The blocker lands 100 MHz from the LO at baseband.
puts [format "tia_blocker_mv = %.3f" [expr {1e3 * [tones::amplitude $time $tia_input 100e6 $from $to]}]]
puts [format "pin_blocker_mv = %.3f" [expr {1e3 * [tones::amplitude $time $pin $blocker $from $to]}]]

# SETTLING
# What is left of the baseband's recovery from the blocker, as the steeper of the I and Q lines.
foreach path {i q} {
    set slope($path) [expr {1e-3 * [trend $time $baseband($path) {5e6 100e6} $from $to]}]
}
puts [format "drift_mv_us = %.3f" [tones::larger [expr {abs($slope(i))}] [expr {abs($slope(q))}]]]
