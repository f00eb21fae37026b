# Figures of the tones bench from its table (run after each deck run, in the bench's folder).

source [file join [file dirname [info script]] tones.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set table [tones::read_table [file join $folder tones.dat]]
set flo [tones::read_parameter [file join $folder tones.par] flo]
set from 300e-9
set to 500e-9
set desired [expr {$flo + 5e6}]
set blocker [expr {$flo + 100e6}]

set time [tones::column $table time]
proc wave {name} {
    tones::column $::table $name
}

# GAIN AT THE OUTPUTS
set pin [tones::difference [wave v(rfp)] [wave v(rfn)]]
set baseband_i [tones::difference [wave v(bbip)] [wave v(bbin)]]
set baseband_q [tones::difference [wave v(bbqp)] [wave v(bbqn)]]
set pin_desired [tones::amplitude $time $pin $desired $from $to]
set out_i [tones::amplitude $time $baseband_i 5e6 $from $to]
set out_q [tones::amplitude $time $baseband_q 5e6 $from $to]
puts [format "gain_db = %.4f" [tones::db [expr {$out_i / $pin_desired}]]]
puts [format "gain_q_db = %.4f" [tones::db [expr {$out_q / $pin_desired}]]]
puts [format "iq_mismatch_db = %.4f" [tones::db [expr {$out_i / $out_q}]]]

# INPUT IMPEDANCE AT THE BLOCKER
foreach side {p n} {
    set zin($side) [tones::magnitude [tones::single_ended $table $side $blocker $from $to]]
}
puts [format "zin_blocker_p_ohm = %.3f" $zin(p)]
puts [format "zin_blocker_n_ohm = %.3f" $zin(n)]
puts [format "zin_blocker_ohm = %.3f" [tones::larger $zin(p) $zin(n)]]

# MATCH AT THE DESIRED TONE
lassign [tones::port $table $desired $from $to] port s11
puts [format "re_zin_ohm = %.3f" [expr {[lindex $port 0] / 2.0}]]
puts [format "im_zin_ohm = %.3f" [expr {[lindex $port 1] / 2.0}]]
puts [format "s11_db = %.3f" $s11]

# LNA OUTPUT SELECTIVITY
set lna [tones::difference [wave v(lnap)] [wave v(lnan)]]
set lna_desired [tones::amplitude $time $lna $desired $from $to]
set lna_blocker [tones::amplitude $time $lna $blocker $from $to]
puts [format "rejection_db = %.4f" [tones::db [expr {$lna_desired / $lna_blocker}]]]

# LOAD OF THE LNA, PER SIDE, AND THE CONVERSION GAIN BEHIND IT
foreach {name frequency} [list zl5 $desired zl100 $blocker] {
    set load [tones::lna_load $table $frequency $from $to]
    puts [format "%s_ohm = %.3f" $name [tones::magnitude $load]]
    puts [format "%s_deg = %.2f" $name [expr {atan2([lindex $load 1], [lindex $load 0]) * 180 / 3.14159265358979}]]
}
puts [format "conversion_gain = %.5g" [tones::conversion $table $desired $from $to]]

# POWER FROM THE SUPPLY
set power {}
foreach volts [wave v(vdd)] amps [wave i(vsupply)] {
    lappend power [expr {-$volts * $amps}]
}
puts [format "power_mw = %.4f" [expr {1e3 * [tones::mean $time $power $from $to]}]]

# OFFSET AND SWING
puts [format "offset_mv = %.4f" [expr {1e3 * [tones::mean $time $baseband_i $from $to]}]]
puts [format "offset_q_mv = %.4f" [expr {1e3 * [tones::mean $time $baseband_q $from $to]}]]
set swing 0.0
foreach name {v(bbip) v(bbin) v(bbqp) v(bbqn)} {
    set level [tones::mean $time [wave $name] $from $to]
    set centred {}
    foreach value [wave $name] {
        lappend centred [expr {$value - $level}]
    }
    set swing [tones::larger $swing [tones::peak $time $centred $from $to]]
}
puts [format "swing_mv = %.3f" [expr {1e3 * $swing}]]
