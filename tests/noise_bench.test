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
