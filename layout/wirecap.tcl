# Capacitance by net of the lna cell in fF, from Magic's hierarchical netlist. What the top cell adds
# (wiring) is kept apart from what lies inside the kit's device cells (own).
# Usage: tclsh layout/wirecap.tcl HIERARCHICAL.spice [NET ...]

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl spice.tcl]

proc femto {value} {
    array set scale {a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9}
    if {[regexp {^([-+0-9.eE]+)([afpnu]?)$} $value -> number unit] && [string is double -strict $number]} {
        return [expr {$number * ($unit eq "" ? 1e15 : $scale($unit))}]
    }
    error "cannot read capacitance '$value'"
}

proc add {table net value} {
    upvar $table sums
    if {![info exists sums($net)]} { set sums($net) 0.0 }
    set sums($net) [expr {$sums($net) + $value}]
}

# Returns a dict: net -> {wiring own}, for the subcircuit named top.
proc netcaps {text top} {
    set cells [dict create]
    dict for {name cell} [spice::subckts $text] {
        set caps {}
        set uses {}
        foreach pair [dict get $cell cards] {
            lassign $pair number line
            set kind [string tolower [string index $line 0]]
            if {$kind ni {c x}} continue
            if {[catch {spice::instance $line} card]} { error "line $number $card: $line" }
            set nets [dict get $card nets]
            if {$kind eq "c"} {
                if {[llength [dict get $card values]] == 0} { error "line $number has no capacitance: $line" }
                lappend caps [list {*}$nets [femto [lindex [dict get $card values] 0]]]
            } else {
                lappend uses [list [string tolower [dict get $card model]] $nets]
            }
        }
        dict set cells $name [dict create ports [dict get $cell ports] caps $caps uses $uses]
    }
    set top [string tolower $top]
    if {![dict exists $cells $top]} { error "no subcircuit $top" }

    array set wiring {}
    array set own {}
    foreach ports [dict get $cells $top ports] { set wiring($ports) 0.0; set own($ports) 0.0 }
    foreach cap [dict get $cells $top caps] {
        lassign $cap a b value
        if {$a eq $b} continue
        add wiring $a $value
        add wiring $b $value
    }
    foreach use [dict get $cells $top uses] {
        lassign $use name nets
        if {![dict exists $cells $name]} continue
        set ports [dict get $cells $name ports]
        if {[llength $ports] != [llength $nets]} { error "$name is used with [llength $nets] of its [llength $ports] ports" }
        set map [dict create]
        foreach port $ports net $nets { dict set map $port $net }
        foreach cap [dict get $cells $name caps] {
            lassign $cap a b value
            # A node inside the device that no port reaches is not a net of the cell, and a
            # capacitor whose ends meet on one net is shorted.
            set ends {}
            foreach end [list $a $b] {
                lappend ends [expr {[dict exists $map $end] ? [dict get $map $end] : ""}]
            }
            if {[lindex $ends 0] eq [lindex $ends 1]} continue
            foreach net $ends {
                if {$net ne ""} { add own $net $value }
            }
        }
    }

    set result [dict create]
    foreach net [lsort [array names wiring]] {
        dict set result $net [list $wiring($net) [expr {[info exists own($net)] ? $own($net) : 0.0}]]
    }
    return $result
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 1} { puts stderr "usage: tclsh layout/wirecap.tcl HIERARCHICAL.spice \[NET ...\]"; exit 2 }
    if {[catch {netcaps [spice::read [lindex $argv 0]] lna} caps]} { puts stderr "wirecap: $caps"; exit 1 }
    set nets [lrange $argv 1 end]
    if {[llength $nets] == 0} { set nets [dict keys $caps] }
    puts [format "%-8s %9s %9s" net wiring own]
    foreach net $nets {
        if {![dict exists $caps $net]} { puts stderr "wirecap: no net $net"; exit 1 }
        lassign [dict get $caps $net] wiring own
        puts [format "%-8s %9.1f %9.1f" $net $wiring $own]
    }
}
