# Baseband model at one corner: block runs for its parameters, transistor runs of gain at two blocker
# levels for its compression, then the model in Icarus against the transistors.

set here [file dirname [file normalize [info script]]]
source [file join $here tones.tcl]
source [file join $here decks.tcl]
source [file join $here noise.tcl]
source [file join $here noise_bench.tcl]
source [file join $here model_fit.tcl]

namespace eval model::bench {
    variable offsets {if 5e6 b1 100e6 b2 195e6}
    # -8 and -2 dBm bracket the 1 dB point at every corner, so the fit interpolates it. From -20 and
    # -8 dBm it extrapolated, and a gain that rises slightly at -8 dBm (ff) gave no 1 dB point at all.
    # Each run is its own reference, in its window before the blocker, as in the function bench.
    variable levels {-8 -2}
    variable desired -50
    variable window {300e-9 500e-9}
}

# LNA TWO-PORT
proc model::bench::lna_control {flo} {
    set points "ac lin 3 [expr {$flo + 5e6}] [expr {$flo + 195e6}]"
    set vectors "v(rfp) v(outp) v(xlna.gcp) i(vinp) i(voutp)"
    return [list "set wr_singlescale" "set wr_vecnames" "op" $points "wrdata input.dat $vectors" \
        "alterparam drivein=0" "alterparam driveout=1" "reset" $points "wrdata output.dat $vectors"]
}

proc model::bench::lna {folder flo} {
    set input [model::read_ac [file join $folder input.dat]]
    set output [model::read_ac [file join $folder output.dat]]
    set frequencies [dict get $input frequency]
    if {[llength $frequencies] != 3} {
        error "model: the LNA run holds [llength $frequencies] frequencies, not 3"
    }
    set result {}
    foreach name {if b1 b2} frequency $frequencies index {0 1 2} {
        set drives {}
        foreach table [list $input $output] {
            # the output sense source carries the current out of the LNA
            set i2 [model::vector $table i(voutp) $index]
            lappend drives [dict create v1 [model::vector $table v(rfp) $index] v2 [model::vector $table v(outp) $index] \
                i1 [model::vector $table i(vinp) $index] i2 [list [expr {-[lindex $i2 0]}] [expr {-[lindex $i2 1]}]] \
                g [model::vector $table v(xlna.gcp) $index]]
        }
        dict set result $name [model::two_port {*}$drives $frequency]
    }
    return $result
}

# MIXER BLOCK
proc model::bench::mixer_control {} {
    set vectors "v(lnap) v(lnan) i(vsensep) i(vsensen) v(xmixer.bb_ip) v(xmixer.bb_in) v(bbip) v(bbin)"
    return [list "op" "let rsw = 1/@m.xmixer.xm1.msky130_fd_pr__nfet_01v8_lvt\[gds\]" "print rsw > switch.txt" \
        "run" "linearize" "set wr_singlescale" "set wr_vecnames" "wrdata mixer.dat $vectors"]
}

proc model::bench::mixer {folder flo} {
    variable offsets
    variable window
    lassign $window from to
    set switch [tones::read_parameter [file join $folder switch.txt] rsw]
    set table [tones::read_table [file join $folder mixer.dat]]
    set time [tones::column $table time]
    set rf [tones::difference [tones::column $table v(lnap)] [tones::column $table v(lnan)]]
    set current [tones::difference [tones::column $table i(vsensep)] [tones::column $table i(vsensen)]]
    set node [tones::difference [tones::column $table v(xmixer.bb_ip)] [tones::column $table v(xmixer.bb_in)]]
    set output [tones::difference [tones::column $table v(bbip)] [tones::column $table v(bbin)]]
    set result [dict create R_SW $switch]
    foreach {name offset} $offsets {
        set radio [expr {$flo + $offset}]
        dict set result $name [model::baseband [tones::phasor $time $rf $radio $from $to] \
            [tones::phasor $time $current $radio $from $to] [tones::phasor $time $node $offset $from $to] \
            [tones::phasor $time $output $offset $from $to] $switch]
    }
    return $result
}

# TRANSISTOR RUNS
# Desired output amplitudes and the pin-referred gains in one of the function bench's settled windows:
# before the blocker is ramped in, or after it has risen and the baseband has settled.
proc model::bench::outputs {folder {window after}} {
    if {$window ni {before after}} {
        error "model: no window '$window' in a function run, only before and after"
    }
    set parameters [file join $folder function.par]
    set flo [tones::read_parameter $parameters flo]
    set from [tones::read_parameter $parameters $window]
    set to [expr {$from + [tones::read_parameter $parameters window]}]
    set table [tones::read_table [file join $folder function.dat]]
    set time [tones::column $table time]
    set pin [tones::amplitude $time [tones::difference [tones::column $table v(rfp)] [tones::column $table v(rfn)]] [expr {$flo + 5e6}] $from $to]
    set result {}
    foreach path {i q} {
        set output [tones::amplitude $time [tones::difference [tones::column $table v(bb${path}p)] [tones::column $table v(bb${path}n)]] 5e6 $from $to]
        dict set result $path $output
        dict set result gain_$path [tones::db [expr {$output / $pin}]]
    }
    return $result
}

# PARAMETER FILE OF THE MODEL
proc model::bench::parameters {flo lna mixer fit nf} {
    variable offsets
    set chosen [dict get $lna if]
    set parameters [dict create f_lo $flo f_if [dict get $offsets if] f_b1 [dict get $offsets b1] f_b2 [dict get $offsets b2] \
        R_S 50 L_ch 12e-9 R_ch [expr {2 * $model::pi * 0.85e9 * 12e-9 / 15}]]
    foreach name {gm1 ro_CG gm2 ro_CS C_in C_out beta} {
        dict set parameters $name [dict get $chosen $name]
    }
    dict set parameters R_SW [dict get $mixer R_SW]
    foreach name {if b1 b2} {
        lassign [dict get $mixer $name Z_BBtot] re im
        dict set parameters Z_BBtot_re_$name $re
        dict set parameters Z_BBtot_im_$name $im
    }
    foreach name {if b1} {
        lassign [dict get $mixer $name A_TIA] re im
        dict set parameters A_TIA_re_$name $re
        dict set parameters A_TIA_im_$name $im
    }
    dict set parameters k3_emf [dict get $fit k3_emf]
    dict set parameters k5_emf [dict get $fit k5_emf]
    dict set parameters nf_db $nf
    dict set parameters seed 1
    return $parameters
}

# ICARUS
proc model::bench::icarus {folder parameters} {
    set sources [lmap name {measure.sv frontend_bb.sv frontend_bb_run.sv} {file join $decks::root model $name}]
    set binary [file join $folder frontend_bb.vvp]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} text]} {
        error "model: iverilog fails: $text"
    }
    if {[catch {exec vvp -n $binary +params=$parameters 2>@1} text]} {
        error "model: the model run fails: $text"
    }
    set handle [open [file join $folder model.log] w]
    puts $handle $text
    close $handle
    return [model::figures [join [lmap line [split $text "\n"] {expr {[regexp {^\s*$|^VCD|\$finish} $line] ? "" : $line}}] "\n"] \
        {gain_db gain_emf_db bcp_dbm oob_iip3_dbm}]
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists env($name)]} {
                error "model: $name is not set"
            }
        }
        # The model rows name no LO, so the board's mid-band LO holds unless one is given.
        set flo [expr {[info exists env(SIGNOFF_FLO)] ? $env(SIGNOFF_FLO) : 0.85e9}]
        set folder $env(SIGNOFF_DIR)

        # LNA two-port, a few seconds
        decks::compose bench/model_lna.sp [file join $folder lna] "model: LNA two-port at $flo Hz" [list flo $flo code 8] \
            [model::bench::lna_control $flo]
        decks::run [list [file join $folder lna]]
        set lna [model::bench::lna [file join $folder lna] $flo]
        set chosen [dict get $lna if]

        # mixer block and the transistor runs side by side
        decks::compose bench/model_mixer.sp [file join $folder mixer] "model: mixer block at $flo Hz" \
            [list flo $flo rout [expr {1.0 / (1.0 / [dict get $chosen ro_CS] + [dict get $chosen beta] * [dict get $chosen gm1] + 1.0 / [dict get $chosen ro_CG])}] \
                cout [dict get $chosen C_out]] [model::bench::mixer_control]
        set runs [list [file join $folder mixer]]
        foreach level $model::bench::levels {
            set run [file join $folder blocker_[string map {- ""} $level]]
            decks::compose bench/function.sp $run "model: gain with a blocker of $level dBm at $flo Hz" \
                [list flo $flo code 8 pdesired $model::bench::desired pblocker $level]
            lappend runs $run
        }
        decks::run $runs
        set mixer [model::bench::mixer [file join $folder mixer] $flo]
        set gains {}
        set points {}
        set drops {}
        foreach level $model::bench::levels run [lrange $runs 1 end] {
            set before [model::bench::outputs $run before]
            # the transistors' gain before the first run's blocker
            if {![llength $gains]} {
                set gains [list [dict get $before gain_i] [dict get $before gain_q]]
            }
            set drop [model::drop $before [model::bench::outputs $run after]]
            lappend points [list [model::emf $level] $drop]
            lappend drops $level $drop
        }
        set fit [model::compression $points]

        # noise by the noise bench's method, with the block runs' load and conversion
        lassign [noise::bench::estimate $folder $flo [dict get $mixer if Z_NP] [dict get $mixer if conversion]] factor
        set nf [noise::db $factor]

        set parameters [model::bench::parameters $flo $lna $mixer $fit $nf]
        set path [file join $folder frontend_bb.params]
        model::write_parameters $path $parameters
        set figures [model::bench::icarus $folder $path]
        set error [model::agreement [dict get $figures gain_db] $gains]
    } message]} {
        puts stderr $message
        exit 1
    }

    puts "note: model parameters from block runs at this corner; compression fitted to transistor runs at [join $model::bench::levels " and "] dBm"
    puts [format "gain_error_db = %.4f" $error]
    puts [format "bcp_dbm = %.3f" [dict get $figures bcp_dbm]]
    puts [format "oob_iip3_dbm = %.3f" [dict get $figures oob_iip3_dbm]]
    puts [format "model_gain_db = %.4f" [dict get $figures gain_db]]
    puts [format "model_gain_emf_db = %.4f" [dict get $figures gain_emf_db]]
    puts [format "transistor_gain_i_db = %.4f" [lindex $gains 0]]
    puts [format "transistor_gain_q_db = %.4f" [lindex $gains 1]]
    foreach {level drop} $drops {
        set emf [model::emf $level]
        puts [format "transistor_drop_%sdbm_db = %.4f" [string map {- m} $level] $drop]
        puts [format "fitted_drop_%sdbm_db = %.4f" [string map {- m} $level] \
            [expr {-20 * log10(1 + [dict get $fit k3_emf] * $emf ** 2 + [dict get $fit k5_emf] * $emf ** 4)}]]
    }
    puts [format "model_nf_db = %.3f" $nf]
    foreach name {gm1 ro_CG gm2 ro_CS C_in C_out beta dropped_C12 dropped_C21} {
        puts [format "lna_%s = %.5g" $name [dict get $chosen $name]]
    }
    puts [format "r_sw_ohm = %.3f" [dict get $mixer R_SW]]
    foreach name {if b1 b2} {
        lassign [dict get $mixer $name Z_NP] re im
        puts [format "z_np_%s_ohm = %.3f" $name [expr {hypot($re, $im)}]]
    }
    puts [format "fourier_if = %.4f" [dict get $mixer if fourier]]
    puts [format "a_tia_if = %.3f" [tones::magnitude [dict get $mixer if A_TIA]]]
    puts "note: compression fitted with [expr {[dict get $fit form] eq "both" ? "k3 and k5 through both levels" : "k3 alone through [lindex $model::bench::levels end] dBm, since k5 came out positive"}]"
    puts [format "k3_emf = %.5g" [dict get $fit k3_emf]]
    puts [format "k5_emf = %.5g" [dict get $fit k5_emf]]
}
