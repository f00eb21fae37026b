package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]
set cases [file join $root tests cases]
set known [spice::read [file join $cases spice_cards.spice]]

# CARDS
test spice-1 {continuation lines joined past a comment, cards trimmed, in file order} {
    spice::subckt $known lna
} {{10 {X0 outp gcp rfp vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10  as=2 ps=20    w=5 L=0.25}} {14 {X1 outp gcp unit}} {15 {C2 outp vss 1.5f $ **FLOATING}} {16 {XM3 outp pload srcp vdd sky130_fd_pr__pfet_01v8_lvt L = 0.5 W=400 nf=40 ad='int((nf+1)/2) * W/nf * 0.29'}} {17 {R4 srcp vdd 39}}}

test spice-2 {subcircuits by lower-case name, ports with their continuation} {
    set cells [spice::subckts $known]
    list [dict keys $cells] [dict get $cells unit ports] [dict get $cells lna ports] [dict get $cells lna line] [dict get $cells unit cards]
} {{unit lna} {a b VSUBS} {outp gcp vss vdd} 7 {{4 {C0 a b 10f}}}}

test spice-3 {comment and blank lines kept in place, continuations gone} {
    lmap pair [spice::lines $known] { lindex $pair 0 }
} {1 2 4 5 6 7 9 10 11 14 15 16 17 18 19}

test spice-4 {a lookup by name ignores case} {
    llength [spice::subckt $known LNA]
} 5

# INSTANCES
proc card {number} {
    global known
    foreach pair [spice::subckt $known lna] {
        if {[lindex $pair 0] == $number} { return [spice::instance [lindex $pair 1]] }
    }
}

test spice-5 {a transistor call: four nets, its model and lower-case parameters} {
    set card [card 10]
    list [dict get $card name] [dict get $card nets] [dict get $card model] [dict get $card parameters]
} {X0 {outp gcp rfp vss} sky130_fd_pr__nfet_01v8 {ad 1.5 pd 10 as 2 ps 20 w 5 l 0.25}}

test spice-6 {spaces around = and a quoted expression} {
    set card [card 16]
    list [dict get $card nets] [dict get $card parameters]
} {{outp pload srcp vdd} {l 0.5 w 400 nf 40 ad {'int((nf+1)/2) * W/nf * 0.29'}}}

test spice-7 {a capacitor keeps its value, not its comment} {
    set card [card 15]
    list [dict get $card nets] [dict get $card model] [dict get $card values] [dict get $card parameters]
} {{outp vss} {} 1.5f {}}

test spice-8 {a subcircuit call without parameters, and a resistor} {
    list [dict get [card 14] nets] [dict get [card 14] model] [dict get [card 17] nets] [dict get [card 17] values]
} {{outp gcp} unit {srcp vdd} 39}

test spice-9 {a MOS card takes four nets and a model} {
    dict get [spice::instance {M1 d g s b nfet w=1 l=2}] nets
} {d g s b}

# FAILURES
test spice-10 {a missing file fails} -body {
    spice::read [file join $cases absent.spice]
} -returnCodes error -match glob -result {no netlist *absent.spice}

test spice-11 {a netlist cut off inside its cell fails} -body {
    spice::subckt [spice::read [file join $cases spice_truncated.spice]] lna spice_truncated.spice
} -returnCodes error -result {the subcircuit lna in spice_truncated.spice has no .ends}

test spice-12 {a continuation line with no card above it fails} -body {
    spice::lines [spice::read [file join $cases spice_orphan.spice]] spice_orphan.spice
} -returnCodes error -result {line 1 of spice_orphan.spice continues no card}

test spice-13 {a cell opened inside another fails} -body {
    spice::subckts [spice::read [file join $cases spice_nested.spice]] spice_nested.spice
} -returnCodes error -result {line 3 of spice_nested.spice opens unit inside lna}

test spice-14 {a second .ends fails} -body {
    spice::subckts [spice::read [file join $cases spice_ends.spice]] spice_ends.spice
} -returnCodes error -result {line 5 of spice_ends.spice ends no subcircuit}

test spice-15 {one name defined twice fails, in either case} -body {
    spice::subckts ".subckt unit a\n.ends\n.subckt UNIT b\n.ends"
} -returnCodes error -result {netlist holds the subcircuit unit twice}

test spice-16 {a cell that is not there fails, as does an empty text} -body {
    list [catch {spice::subckt $known mixer} first] $first [catch {spice::subckt "" lna} second] $second
} -result {1 {netlist holds no subcircuit mixer} 1 {netlist holds no subcircuit lna}}

test spice-17 {an open quote fails} -body {
    spice::instance {X0 a b unit w='1+2}
} -returnCodes error -result {has an open quote or brace}

test spice-18 {a card with too few words fails} -body {
    list [catch {spice::instance {X0 unit}} first] $first [catch {spice::instance {M1 d g s nfet}} second] $second
} -result {1 {is not a device} 1 {is not a device}}

test spice-19 {a word after the parameters fails} -body {
    spice::instance {X0 a b unit w=1 c}
} -returnCodes error -result {has 'c' after its parameters}

test spice-20 {a parameter without a value fails} -body {
    spice::instance {X0 a b unit w=}
} -returnCodes error -result {cannot read 'w='}

cleanupTests
