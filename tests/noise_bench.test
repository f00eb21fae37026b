package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 tests
source [file join $root tcl noise_bench.tcl]

# A PRINT OF ONE .noise POINT
# 3, 1, 2 and 2 nV/sqrt(Hz) from four devices, 4.24 nV/sqrt(Hz) in all.
test densities-1 {device totals, squared, without their parts} {
    lassign [noise::bench::densities [file join $root tests cases noise_print.txt]] total devices
    list [format %.3g $total] [lsort [dict keys $devices]] [format %.3g [dict get $devices xdut.xlna.xm1]]
} {1.8e-17 {rsrcn rsrcp xdut.xlna.xm1 xdut.xmixer.xr2.rbody} 9e-18}

test groups-1 {device groups by path} {
    lassign [noise::bench::densities [file join $root tests cases noise_print.txt]] total devices
    set groups [noise::bench::by_group $devices]
    lmap group {source lna_cg mixer} {format %.3g [dict get $groups $group]}
} {8e-18 9e-18 1e-18}

test groups-2 {the LNA split term by term} {
    set devices {
        xdut.xlna.xm1p 1 xdut.xlna.xm1n 2 xdut.xlna.xm2p 4 xdut.xlna.xm4n 8 xdut.xlna.xm3p 16
        xdut.xlna.xr3n.rbody 32 xdut.xlna.xrgp.rbody 64 xdut.xlna.xm2p2 128 xdut.xcmfb.xm1p 256
    }
    set groups [noise::bench::by_group $devices]
    lmap group {lna_cg lna_cs lna_cascode lna_load lna cmfb} {dict get $groups $group}
} {3.0 4.0 8.0 48.0 192.0 256.0}

# LNA ROLES FROM A NUMBERED NETLIST
set cases [file join $root tests cases]

test roles-1 {the CG pair is found from its nets, drain and source either way} {
    set roles [noise::bench::roles [file join $cases noise_lna.spice]]
    lmap name {x40 x96} {dict get $roles $name}
} {lna_cg lna_cg}

test roles-2 {the CS pair, cascode and loads are found from their nets} {
    set roles [noise::bench::roles [file join $cases noise_lna.spice]]
    lmap name {x173 x214 x313 x323 xm3n x148 x155} {dict get $roles $name}
} {lna_cs lna_cs lna_cascode lna_load lna_load lna_load lna_load}

test roles-3 {devices with other connections stay in lna, other cells are not read} {
    set roles [noise::bench::roles [file join $cases noise_lna.spice]]
    list {*}[lmap name {x41 x11 x152 c304} {dict get $roles $name}] [dict exists $roles x1] [dict size $roles]
} {lna lna lna lna 0 14}

# 1, 4, 16, ... 4^10 e-18 V^2/Hz from x40, x96, x173, ..., x41, so each sum names its devices
test roles-4 {the print is split by the map, two devices of one role summed} {
    set roles [noise::bench::roles [file join $cases noise_lna.spice]]
    lassign [noise::bench::densities [file join $cases noise_lna_print.txt]] total devices
    set groups [noise::bench::by_group $devices $roles]
    lmap group {lna_cg lna_cs lna_cascode lna_load lna cmfb} {format %.4g [dict get $groups $group]}
} {5e-18 8e-17 2.56e-16 3.492e-13 1.049e-12 4.194e-12}

test roles-5 {without the map the numbered devices fall in lna} {
    lassign [noise::bench::densities [file join $cases noise_lna_print.txt]] total devices
    set groups [noise::bench::by_group $devices]
    list [format %.4g [dict get $groups lna]] [dict exists $groups lna_cg]
} {1.394e-12 0}

test roles-6 {a missing netlist fails} -body {
    noise::bench::roles [file join $cases absent.spice]
} -returnCodes error -match glob -result {noise: no netlist *absent.spice}

test roles-7 {a transistor with three nets fails} -body {
    noise::bench::roles [file join $cases noise_lna_garbled.spice]
} -returnCodes error -match glob -result {noise: line 4 of *gives sky130_fd_pr__nfet_01v8 3 nets, not 4*}

test roles-8 {an open quote fails} -body {
    noise::bench::roles [file join $cases noise_lna_quote.spice]
} -returnCodes error -match glob -result {noise: line 3 of *open quote*}

test roles-9 {a netlist cut off before .ends fails} -body {
    noise::bench::roles [file join $cases noise_lna_truncated.spice]
} -returnCodes error -match glob -result {*lna in *noise_lna_truncated.spice has no .ends}

test roles-10 {a file without the cell fails} -body {
    noise::bench::roles [file join $cases noise_print.txt]
} -returnCodes error -match glob -result {*noise_print.txt holds no subcircuit lna}

set folder [makeDirectory noise_cases]
proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

test densities-2 {devices that do not add up to the total fail} -body {
    write [file join $folder short.txt] "onoise_rsrcp = 2e-09\nonoise_spectrum = 4e-09\n"
    noise::bench::densities [file join $folder short.txt]
} -returnCodes error -match glob -result {*add up to*}

test densities-3 {a garbled value fails} -body {
    write [file join $folder garbled.txt] "onoise_rsrcp = 2e-0x\nonoise_spectrum = 4e-09\n"
    noise::bench::densities [file join $folder garbled.txt]
} -returnCodes error -match glob -result {*gives '2e-0x' for onoise_rsrcp*}

test densities-4 {a print without the total fails} -body {
    write [file join $folder partial.txt] "onoise_rsrcp = 2e-09\n"
    noise::bench::densities [file join $folder partial.txt]
} -returnCodes error -match glob -result {*no onoise_spectrum*}

test densities-5 {a missing print fails} -body {
    noise::bench::densities [file join $folder absent.txt]
} -returnCodes error -match glob -result {*no noise print*}

# LOAD AS A SERIES R, L, C AT 0.855 GHz
test load-1 {a capacitive load becomes R and C} {
    lassign [noise::bench::load_parameters {150.0 -60.0} 0.85e9] - r - l - c
    list $r [format %.4g $c] [expr {$l < 1e-12}]
} {150.0 3.102e-12 1}

test load-2 {an inductive load becomes R and L} {
    lassign [noise::bench::load_parameters {150.0 60.0} 0.85e9] - r - l - c
    list $r [format %.4g $l] $c
} {150.0 1.117e-08 1}

test load-3 {a load with no real part fails} -body {
    noise::bench::load_parameters {-5.0 60.0} 0.85e9
} -returnCodes error -match glob -result {*real part*}

cleanupTests
