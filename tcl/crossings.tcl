# Block benches at the crossings of the supply, temperature and process ranges.

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech combined]

    # name {process res_and_cap vdd temp}
    variable points {
        ss_cold    {ss high 1.62 -20}
        ff_hot_low {ff low 1.62 85}
        ss_low_rc  {ss low 1.62 -20}
        ff_high_rc {ff high 1.98 85}
    }
}

# MODEL HEADER
# The same files as the corner's .lib section, with the resistor and capacitor corner chosen apart.
proc crossings::header {process rescap} {
    variable kit
    if {$process ni {tt ss ff sf fs}} {
        error "crossings: unknown process corner '$process'"
    }
    if {$rescap ni {low high typical}} {
        error "crossings: unknown resistor and capacitor corner '$rescap'"
    }
    set parameter [dict get {low low high high typical nom} $rescap]
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach name [list parameters_fet_$process parameters_res_$parameter parameters_cap_$parameter \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $kit continuous $name.spice]"
    }
    lappend lines ".include [file join $kit corners $process.spice]"
    lappend lines ".include [file join $kit corners $process specialized_cells.spice]"
    lappend lines ".include [file join $kit rescap res_${rescap}__cap_${rescap}.spice]"
    lappend lines ".include [file join $kit rescap res_${rescap}__cap_${rescap}__lin.spice]"
    return $lines
}

# DECK AT A CROSSING
# The deck's .lib line, supply parameter and temperature are replaced, and relative includes are
# resolved from the project root or the deck's folder, whichever holds the file.
proc crossings::rewrite {text deckdir process rescap vdd temp} {
    variable root
    set found {lib 0 vsup 0 temp 0}
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.lib\s+\S*sky130\.lib\.spice\s+\S+} $line]} {
            lappend out {*}[header $process $rescap]
            dict incr found lib
        } elseif {[regexp -nocase {^\s*\.param\s+vsup\s*=\s*\S+\s*$} $line]} {
            lappend out ".param vsup=$vdd"
            dict incr found vsup
        } elseif {[regexp -nocase {^\s*\.(temp\s+|option\s+temp\s*=\s*)\S+\s*$} $line]} {
            lappend out ".temp $temp"
            dict incr found temp
        } elseif {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] ne "absolute"} {
            set resolved {}
            foreach base [list $root $deckdir] {
                if {[file exists [file join $base $path]]} {
                    set resolved [file normalize [file join $base $path]]
                    break
                }
            }
            if {$resolved eq {}} {
                error "crossings: include '$path' not found"
            }
            lappend out ".include $resolved"
        } else {
            lappend out $line
        }
    }
    dict for {what count} $found {
        if {$count != 1} {
            error "crossings: the deck has $count $what lines, expected one"
        }
    }
    return [join $out "\n"]
}

# RUN ONE BENCH AT ONE CROSSING
proc crossings::run {point bench} {
    variable root
    variable points
    if {![dict exists $points $point]} {
        error "crossings: unknown crossing '$point'"
    }
    lassign [dict get $points $point] process rescap vdd temp
    set deck [file join $root bench $bench.sp]
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set folder [file join $root build crossings $point]
    file mkdir $folder
    set copy [file join $folder $bench.sp]
    set log [file join $folder $bench.log]
    set handle [open $copy w]
    puts $handle [rewrite $text [file dirname $deck] $process $rescap $vdd $temp]
    close $handle
    cd $root
    if {[catch {exec ngspice -b $copy > $log 2>@1} message]} {
        error "crossings: ngspice failed on $bench at $point ($log)"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {[regexp -line {^(Error|.*fatal).*$} $output line]} {
        error "crossings: $bench at $point: $line"
    }
    return $log
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/crossings.tcl CROSSING BENCH"
        exit 2
    }
    if {[catch {crossings::run {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    puts "crossings: [lindex $argv 0] [lindex $argv 1] -> $result"
}
