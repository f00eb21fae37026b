# Merges parallel fingers of Magic's flat netlist into one transistor each, with M fingers.
# Magic's own merge keeps one finger's junction areas, sometimes the whole net's, so the areas and
# perimeters are summed here by net and shared out again per finger.
# Magic writes the same layout's cards in another order from build to build, and the simulator's
# figures follow the card order in their last digits, so every card is sorted and renumbered here.
# Usage: tclsh layout/merge.tcl FINGERS.spice MERGED.spice

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl spice.tcl]

# Sums in sorted order, so that the order of the fingers cannot reach the last digit.
proc total {values} {
    set sum 0.0
    foreach value [lsort -real $values] { set sum [expr {$sum + $value}] }
    return $sum
}

proc merge {lines} {
    set kept {}
    set groups [dict create]
    foreach line $lines {
        if {![regexp {^X} $line]} {
            lappend kept $line
            continue
        }
        if {[catch {spice::instance $line} card]} { error "[lindex [regexp -inline {\S+} $line] 0] $card" }
        set name [dict get $card name]
        set model [dict get $card model]
        if {![regexp {__[np]fet_} $model]} {
            lappend kept $line
            continue
        }
        if {[llength [dict get $card nets]] != 4} { error "$name has [llength [dict get $card nets]] nets" }
        lassign [dict get $card nets] drain gate source body
        set values [dict get $card parameters]
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} { error "$name has no $key" }
        }
        foreach key {m mult} {
            if {[dict exists $values $key] && [dict get $values $key] != 1} { error "$name is already merged" }
        }
        set key [list $model $gate $body [dict get $values w] [dict get $values l] [lsort [list $drain $source]]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create drains {} area {} perimeter {}]
        }
        set group [dict get $groups $key]
        dict lappend group drains $drain
        foreach {net area perimeter} [list $drain [dict get $values ad] [dict get $values pd] $source [dict get $values as] [dict get $values ps]] {
            foreach {field value} [list area $area perimeter $perimeter] {
                set values [dict get $group $field]
                dict lappend values $net $value
                dict set group $field $values
            }
        }
        dict set groups $key $group
    }

    set merged {}
    dict for {key group} $groups {
        lassign $key model gate body w l nets
        set count [llength [dict get $group drains]]
        # The drain is the end that most fingers call drain, the first by name on a tie.
        lassign $nets first second
        set votes [llength [lsearch -all -exact [dict get $group drains] $first]]
        if {2 * $votes >= $count} {
            lassign [list $first $second] drain source
        } else {
            lassign [list $second $first] drain source
        }
        # A shorted dummy has both ends on one net, so that net's sum is split between them.
        set share [expr {$drain eq $source ? 2.0 * $count : double($count)}]
        set area [dict get $group area]
        set perimeter [dict get $group perimeter]
        # mult spreads the kit's mismatch over the whole device, since M alone keeps one finger's draw.
        lappend merged [format "%s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%s l=%s mult=%d M=%d" \
            $drain $gate $source $body $model \
            [expr {[total [dict get $area $drain]] / $share}] [expr {[total [dict get $perimeter $drain]] / $share}] \
            [expr {[total [dict get $area $source]] / $share}] [expr {[total [dict get $perimeter $source]] / $share}] \
            $w $l $count $count]
    }
    return [list $kept $merged]
}

# CANONICAL ORDER
# Transistors and other devices sort by model, then nodes and parameters, and capacitors by their
# two nodes, which are written in sorted order, then value. Names are given again in that order.
proc device_key {card} {
    set words [regexp -inline -all {\S+} $card]
    set first [lsearch -regexp $words {=}]
    if {$first < 0} { set first [llength $words] }
    return [join [concat [lindex $words $first-1] [lrange $words 0 $first-2] [lrange $words $first end]]]
}

proc capacitor_card {words} {
    if {[llength $words] < 4} { error "cannot read capacitor [lindex $words 0]" }
    return [join [concat [lsort [lrange $words 1 2]] [lrange $words 3 end]]]
}

proc ordered {kept merged} {
    set begin [lsearch -regexp $kept {^\.subckt}]
    set end [lsearch -regexp $kept {^\.ends}]
    if {$begin < 0 || $end < $begin || [llength $merged] == 0} { error "no subcircuit with transistors" }
    set devices {}
    set capacitors {}
    set others {}
    foreach line [lrange $kept $begin+1 $end-1] {
        set words [regexp -inline -all {\S+} $line]
        switch -regexp -- [lindex $words 0] {
            {^X} { lappend devices [join [lrange $words 1 end]] }
            {^C} { lappend capacitors [capacitor_card $words] }
            {^$} {}
            default { lappend others $line }
        }
    }
    if {[llength $others]} { error "cannot place '[lindex $others 0]'" }

    set cards {}
    set number 0
    foreach group [list $merged $devices] {
        foreach pair [lsort -dictionary -index 0 [lmap card $group {list [device_key $card] $card}]] {
            lappend cards "X$number [lindex $pair 1]"
            incr number
        }
    }
    set number 0
    foreach card [lsort -dictionary $capacitors] {
        lappend cards "C$number $card"
        incr number
    }
    return [concat [lrange $kept 0 $begin] $cards [lrange $kept $end end]]
}

proc rewrite {text} {
    set lines [lmap pair [spice::lines $text] { lindex $pair 1 }]
    lassign [merge $lines] kept merged
    return [join [concat [list "* lna with merged fingers, generated by layout/merge.tcl"] [ordered $kept $merged]] "\n"]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} { puts stderr "usage: tclsh layout/merge.tcl FINGERS.spice MERGED.spice"; exit 2 }
    if {[catch {rewrite [spice::read [lindex $argv 0]]} result]} { puts stderr "merge: $result"; exit 1 }
    set file [open [lindex $argv 1] w]
    puts $file $result
    close $file
}
