package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl crossings.tcl]

set folder [makeDirectory crossings_deck]
close [open [file join $folder block.spice] w]
set deck {block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include block.spice
.param vsup=1.8
.option temp=27
vdd vdd 0 {vsup}
.end}

test crossings-1 {the corner's lines are replaced, the rest is kept} -body {
    set text [crossings::rewrite $deck $folder ff low 1.62 85]
    list [regexp -line {^\.param vsup=1.62$} $text] [regexp -line {^\.temp 85$} $text] \
        [regexp {parameters_fet_ff\.spice} $text] [regexp {res_low__cap_low\.spice} $text] \
        [regexp {parameters_res_low\.spice} $text] [regexp {sky130\.lib\.spice} $text] \
        [regexp {vsup=1\.8|temp=27} $text] [regexp -line {^vdd vdd 0 \{vsup\}$} $text] \
        [regexp -line "^\\.include [file normalize [file join $folder block.spice]]\$" $text]
} -result {1 1 1 1 1 0 0 1 1}

test crossings-2 {high resistors pair with high capacitors} {
    set lines [crossings::header ss high]
    list [llength [lsearch -all -regexp $lines {parameters_fet_ss|res_high__cap_high|parameters_cap_high}]] \
        [llength [lsearch -all -regexp $lines {_low|_ff|_tt}]]
} {4 0}

test crossings-3 {a deck without a .lib line fails} -body {
    crossings::rewrite [string map {.lib .xlib} $deck] $folder ss high 1.62 -20
} -returnCodes error -match glob -result {*0 lib lines*}

test crossings-4 {a deck with two supply parameters fails} -body {
    crossings::rewrite "$deck\n.param vsup=1.2" $folder ss high 1.62 -20
} -returnCodes error -match glob -result {*2 vsup lines*}

test crossings-5 {a missing include fails} -body {
    crossings::rewrite [string map {block.spice nothing_here.spice} $deck] $folder ss high 1.62 -20
} -returnCodes error -match glob -result {*nothing_here.spice*not found*}

test crossings-6 {an unknown process corner fails} -body {
    crossings::header nokit high
} -returnCodes error -match glob -result {*unknown process corner 'nokit'*}

test crossings-7 {an unknown crossing fails} -body {
    crossings::run warm lna_block
} -returnCodes error -match glob -result {*unknown crossing 'warm'*}

cleanupTests
