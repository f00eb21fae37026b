# Recorded sweeps: the figures of every run of one signoff sim, as a CSV for the datasheet plots.

namespace eval sweep {}

# FIGURES OF ONE RUN
# A run folder holds the deck's output in run.log and the post script's in post.log. A name printed
# twice keeps its last value.
proc sweep::figures {folder} {
    set text ""
    foreach name {run.log post.log} {
        set path [file join $folder $name]
        if {$name eq "run.log" && ![file readable $path]} {
            error "sweep: no log $path"
        }
        if {[file readable $path]} {
            set handle [open $path r]
            append text [read $handle] \n
            close $handle
        }
    }
    set figures {}
    foreach {-> name value} [regexp -all -line -inline {^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$} $text] {
        if {[string is double -strict $value] && ![string match -nocase *nan* $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# CONDITIONS OF ONE RUN
# signoff names a run's folder after its corner and changes, as in tt_code_3.0_flo_850000000.0.
proc sweep::conditions {folder} {
    set name [file tail $folder]
    if {![regexp {^([A-Za-z]+)((?:_[A-Za-z][A-Za-z0-9]*_[-+0-9.eE]+)*)$} $name -> corner changes]} {
        error "sweep: the run folder $name names no corner and conditions"
    }
    set result [dict create corner $corner]
    foreach {-> parameter value} [regexp -all -inline {_([A-Za-z][A-Za-z0-9]*)_([-+0-9.eE]+)} $changes] {
        if {![string is double -strict $value]} {
            error "sweep: the run folder $name gives $parameter as '$value'"
        }
        dict set result $parameter $value
    }
    return $result
}

# ONE ROW A RUN
# Rows of corner, the swept parameter and each figure, sorted by corner and then by the parameter.
# Every run of one corner must hold the same other conditions, so that a row's own point (a crossing's
# supply or temperature) that signoff sim adds is not read as part of the curve.
proc sweep::collect {folder bench parameter names} {
    set runs [glob -nocomplain -type d [file join $folder spec $bench *]]
    if {[llength $runs] == 0} {
        error "sweep: no run of $bench in $folder"
    }
    set rows {}
    set held {}
    foreach run $runs {
        set conditions [conditions $run]
        if {![dict exists $conditions $parameter]} {
            error "sweep: the run [file tail $run] does not set $parameter"
        }
        set others [lsort -stride 2 -index 0 [dict remove $conditions corner $parameter]]
        set corner [dict get $conditions corner]
        if {![dict exists $held $corner]} {
            dict set held $corner [list $others [file tail $run]]
        } elseif {[lindex [dict get $held $corner] 0] ne $others} {
            error "sweep: the runs [lindex [dict get $held $corner] 1] and [file tail $run] differ in more than $parameter"
        }
        set figures [figures $run]
        set row [list [dict get $conditions corner] [format %g [dict get $conditions $parameter]]]
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "sweep: the run [file tail $run] printed no $name, see its logs in $run"
            }
            lappend row [dict get $figures $name]
        }
        lappend rows $row
    }
    return [lsort -index 0 [lsort -index 1 -real $rows]]
}

# VIEW OF THE LNA
# signoff sim ends with the cells that it took from their schematics, or with none.
proc sweep::lna_view {log} {
    if {![file readable $log]} {
        error "sweep: no log $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^Not a sign-off\. (.*)$} $text -> tail]} {
        error "sweep: $log has no closing line of signoff sim"
    }
    if {![regexp {^Schematic of ([^;]*);} $tail -> plain]} {
        return "extracted LNA, other blocks from their schematics"
    }
    # signoff shortens a long list to five names and "and N more".
    set names [split [regsub -all {,? and } $plain ,] ,]
    if {"lna" in [lmap name $names {string trim $name}]} {
        return "schematic LNA"
    }
    if {[regexp {and \d+ more} $plain]} {
        error "sweep: $log does not say whether the LNA was extracted"
    }
    return "extracted LNA, other blocks from their schematics"
}

# CSV
proc sweep::write {path comment header rows} {
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts $handle "# $comment"
    puts $handle [join $header ,]
    foreach row $rows {
        puts $handle [join $row ,]
    }
    close $handle
    file rename -force $path.new $path
}

proc sweep::count {rows expected} {
    if {[llength $rows] != $expected} {
        error "sweep: [llength $rows] runs finished, not $expected"
    }
}

# CURVE OF THE MODEL
# The model's measurement top prints "curve = <blocker dBm> <drop dB>" a point.
proc sweep::curve {path} {
    if {![file readable $path]} {
        error "sweep: no log $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*curve\s*=(.*)$} $line -> words]} {
            continue
        }
        set words [regexp -all -inline {\S+} $words]
        if {[llength $words] != 2} {
            error "sweep: $path line $number has [llength $words] numbers after curve =, not 2"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "sweep: $path line $number holds '$word'"
            }
        }
        lappend rows [list tt {*}$words]
    }
    if {[llength $rows] < 3} {
        error "sweep: $path holds [llength $rows] curve points"
    }
    return [lsort -index 1 -real $rows]
}

# RECORDS
# A run folder is read with its signoff sim log beside it (FOLDER.log). The model's curve is read from
# the simulator's own log.
proc sweep::main {target folder output} {
    if {$target eq "compression-model"} {
        set rows [curve $folder]
        set date [clock format [file mtime $folder] -format %Y-%m-%d -gmt 1]
        set comment "generated by make compression-model (tclsh tcl/sweep.tcl) from vvp model/frontend_bb_run.sv +curve\
            with build/model/tt/frontend_bb.params (the baseband model fitted at tt), $date"
        write $output $comment {corner blocker_dbm compression_db} $rows
        puts "sweep: [llength $rows] rows in $output"
        return
    }
    set log $folder.log
    set date [clock format [file mtime $log] -format %Y-%m-%d -gmt 1]
    set view [lna_view $log]
    switch -- $target {
        s11-codes {
            set rows [collect $folder tones code {s11_db re_zin_ohm im_zin_ohm}]
            count $rows 32
            set header {corner code s11_db re_zin_ohm im_zin_ohm}
            set run "signoff sim signoff/frontend.toml tones at tt and ss, 0.85 GHz LO"
        }
        compression-transistor {
            set rows [collect $folder function pblocker {compression_db gain_before_db blocked_gain_db}]
            count $rows 8
            set header {corner blocker_dbm compression_db gain_before_db blocked_gain_db}
            set run "signoff sim signoff/frontend.toml function at tt, 0.85 GHz LO"
        }
        zin-sweep {
            set rows [offsets $folder]
            set header {corner offset_mhz zin_p_ohm zin_n_ohm}
            set run "signoff sim signoff/frontend.toml zin_offset at tt, 0.85 GHz LO"
        }
        default {
            error "sweep: no record $target"
        }
    }
    write $output "generated by make $target (tclsh tcl/sweep.tcl) from $run, $view, $date" $header $rows
    puts "sweep: [llength $rows] rows in $output"
}

# OFFSETS OF THE ZIN BENCH
# Its post script prints zin_p_m300_ohm for the p side at LO-300 MHz, zin_n_p50_ohm at LO+50 MHz.
proc sweep::offsets {folder} {
    set runs [glob -nocomplain -type d [file join $folder spec zin_offset *]]
    if {[llength $runs] != 1} {
        error "sweep: [llength $runs] runs of zin_offset in $folder, not 1"
    }
    set run [lindex $runs 0]
    set corner [dict get [conditions $run] corner]
    set figures [figures $run]
    set rows {}
    dict for {name value} $figures {
        if {[regexp {^zin_p_([mp])(\d+)_ohm$} $name -> sign magnitude]} {
            set offset [expr {$sign eq "m" ? -$magnitude : $magnitude}]
            set other zin_n_${sign}${magnitude}_ohm
            if {![dict exists $figures $other]} {
                error "sweep: the run [file tail $run] printed $name but no $other"
            }
            lappend rows [list $corner $offset $value [dict get $figures $other]]
        }
    }
    if {[llength $rows] < 8} {
        error "sweep: the run [file tail $run] printed [llength $rows] offsets"
    }
    return [lsort -index 1 -integer $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/sweep.tcl TARGET RUN_FOLDER OUTPUT_CSV"
        exit 2
    }
    if {[catch {sweep::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
