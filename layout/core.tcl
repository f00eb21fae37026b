# PLACEMENT
set out build/layout
set row_top 0.0            ;# top of the device rings
set footprint_gap 1.0      ;# between the stub zones of neighbouring devices
set track_pitch 1.2
set track_width 0.6
set stub_width 0.6
set lower_top -14.0        ;# first track under the transistors

# The generator anchors partial contacts by their sign, and +30 puts them over the upper 30 % of
# each finger, under the drain strap. A minus sign would put them at the far end, away from it.
set drain_via_top +30      ;# drain contacts of the loads and cascodes

# C1 BANK AND FIXED C1
# These may change with the mixer. The schematic's bank caps are MF units of the same square,
# so both change together.
set bank_unit 4.86         ;# side of one unit MIM square, about 51 fF
set bank_units {1 2 4 8}   ;# units a side for bits 0 to 3
set c1_side 4.5            ;# fixed C1, one square, about 44 fF
set c2_side 20.5           ;# about 0.86 pF
set coupling_side 30
set decap_side 30

# CHANNEL ROWS
# The channel over the devices is listed upwards from the device row, the one under the
# transistors downwards. Nets that share a row lie apart along it, and the script stops if their
# tracks would meet. Static lines that reach only transistor gates and resistor bottoms run under
# the row, so that the channel the RF stubs cross stays low. Each RF pair lies between a row with
# a P side net below and a row with the mirrored N side net above, so that both sides of the pair
# see the same neighbours.
set upper_rows {
    csbias vcasc pload vss vdd
    {srcp bna0} cdp cdn {bpa0 srcn}
    {bpb0 bna1} csp csn {bpa1 bnb0}
    {bpb1 bna2 refsrc} rfp rfn {bpa2 bnb1 cssrc}
    {bpb2 bna3 casrc} outp outn {bpa3 bnb2}
    bpb3 gcp gcn bnb3
}
set lower_rows {{trim0 nbias} trim1 trim2 trim3 vcg vcms}
set ports {rfp rfn outp outn trim0 trim1 trim2 trim3 vcg vcms nbias vdd vss}
set nets {}
set y [expr {$row_top + 3.0}]
foreach row $upper_rows {
    foreach net $row { set track($net) $y; set span($net) {}; lappend nets $net }
    set y [expr {$y + $track_pitch}]
}
set channel_top [expr {$y + 2.0}]
set cap_base [expr {$channel_top + 4.0}]
set y $lower_top
foreach row $lower_rows {
    foreach net $row { set track($net) $y; set span($net) {}; lappend nets $net }
    set y [expr {$y - $track_pitch}]
}
set rows [concat $upper_rows $lower_rows]

# DRAWING PRIMITIVES
proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Place a kit device with its origin at (x, y) and return its ring half sizes.
# The generator puts the lower left of FIXED_BBOX at the box, and a device's ring lies 0.085 um
# outside it. A capacitor column's FIXED_BBOX covers one unit only.
proc place {generator instance x y args} {
    global made
    # Each device is made far from the others, so that the new instance alone lies under the box.
    # A repeated device is a new use of the cell made first, since a second gencell of the same
    # parameters can lose its selection.
    set stage -3000.0
    box ${stage}um ${stage}um ${stage}um ${stage}um
    set key [list $generator {*}$args]
    if {[info exists made($key)]} {
        getcell $made($key)
        identify $instance
    } else {
        magic::gencell sky130::$generator $instance {*}$args
    }
    select cell $instance
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    set made($key) $def
    set fixed [cellname list property $def FIXED_BBOX]
    shift [expr {$x - $stage + [lindex $fixed 0] * 0.005}] [expr {$y - $stage + [lindex $fixed 1] * 0.005}]
    select clear
    return [list [expr {[lindex $fixed 2] * 0.005 + 0.085}] [expr {[lindex $fixed 3] * 0.005 + 0.085}]]
}

proc shift {dx dy} {
    if {$dx >= 0} { move e [grid $dx]um } else { move w [grid [expr {-$dx}]]um }
    if {$dy >= 0} { move n [grid $dy]um } else { move s [grid [expr {-$dy}]]um }
}

# Place at the origin, learn the ring, then move the device so that its ring top meets the row top
# and its stub zone starts at x.
proc settle {generator instance x args} {
    global row_top
    set ring [place $generator $instance 0 0 {*}$args]
    set cx [expr {$x + 1.0 + [lindex $ring 0]}]
    set cy [expr {$row_top - [lindex $ring 1]}]
    select cell $instance
    shift $cx $cy
    select clear
    return [list $cx $cy {*}$ring]
}

# A cut with both of its metals 0.06 um beyond it, which covers the one-direction enclosures.
# On finger stripes the metal grows only along the stripe, to keep the stripe spacing.
array set below {via1 metal1 via2 metal2 via3 metal3}
array set above {via1 metal2 via2 metal3 via3 metal4}
proc via {type x1 y1 x2 y2 {side 0.06}} {
    global below above
    foreach layer [list $below($type) $above($type)] {
        rect $layer [expr {$x1 - $side}] [expr {$y1 - 0.06}] [expr {$x2 + $side}] [expr {$y2 + 0.06}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# met2 stub from a device terminal at y to its net's track, above or below
proc stub_up {net x1 x2 y} {
    global track track_width span
    lassign [lsort -real [list $x1 $x2]] x1 x2
    set t $track($net)
    rect metal2 $x1 [expr {min($y, $t - $track_width / 2)}] $x2 [expr {max($y, $t + $track_width / 2)}]
    via via2 [expr {$x1 + 0.06}] [expr {$t - $track_width / 2 + 0.06}] [expr {$x2 - 0.06}] [expr {$t + $track_width / 2 - 0.06}]
    lappend span($net) $x1 $x2
}

proc lower {net} { global track row_top; return [expr {$track($net) < $row_top}] }

# met4 stub from a capacitor down to its net's track
proc stub_down {net x1 x2 y} {
    global track track_width span
    set t $track($net)
    rect metal4 $x1 [expr {$t - $track_width / 2}] $x2 $y
    via via3 [expr {$x1 + 0.06}] [expr {$t - $track_width / 2 + 0.06}] [expr {$x2 - 0.06}] [expr {$t + $track_width / 2 - 0.06}]
    lappend span($net) $x1 $x2
}

# MOS DEVICE
# Sources are strapped on met2 over the lower ends of the fingers and leave to the left, drains over
# the upper ends and leave upwards, the gate contacts are tied on met1 at both ends and leave on the
# right, and the ring leaves from its top side. A mirrored device has left and right swapped, which
# keeps the two sides of the cell alike.
proc mos {instance generator w l nf drain gate source body x {mirror 0} {drain_via 100}} {
    global row_top stub_width
    set effective [expr {($nf > 1 && $l < 0.19) ? 0.19 : $l}]
    set pitch [expr {$effective + 0.29}]
    set half [expr {$nf * $pitch / 2.0}]
    set p [string match *pfet* $generator]
    lassign [settle $generator $instance $x w $w l $l nf $nf viagt 100 viadrn $drain_via] cx cy xr yr
    set s [expr {$mirror ? -1.0 : 1.0}]
    set at [list apply {{cx s offset} { expr {$cx + $s * $offset} }} $cx $s]

    # Each strap covers only the end of the fingers, which keeps its overlap with the other
    # terminal's fingers (drain to source capacitance) small.
    set hw [expr {$w / 2.0}]
    set strap 0.7
    set drains {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [{*}$at [expr {-$half + $i * $pitch}]]
        if {$i % 2 == 0} {
            via via1 [expr {$xs - 0.13}] [expr {$cy - $hw + 0.08}] [expr {$xs + 0.13}] [expr {$cy - $hw + $strap - 0.06}] 0
        } else {
            via via1 [expr {$xs - 0.13}] [expr {$cy + $hw - $strap + 0.06}] [expr {$xs + 0.13}] [expr {$cy + $hw - 0.08}] 0
            lappend drains [expr {-$half + $i * $pitch}]
        }
    }

    # source strap and stub
    set outer [expr {-$xr - 1.0}]
    set last_source [expr {-$half + 2 * ($nf / 2) * $pitch}]
    rect metal2 [{*}$at $outer] [expr {$cy - $hw + 0.02}] [{*}$at [expr {$last_source + 0.19}]] [expr {$cy - $hw + $strap}]
    stub_up $source [{*}$at $outer] [{*}$at [expr {$outer + $stub_width}]] [expr {$cy - $hw + 0.02}]

    # drain strap and stub, at the drain finger nearest the centre
    rect metal2 [{*}$at [expr {[lindex $drains 0] - 0.19}]] [expr {$cy + $hw - $strap}] [{*}$at [expr {[lindex $drains end] + 0.19}]] [expr {$cy + $hw - 0.02}]
    set middle [lindex $drains [expr {[llength $drains] / 2}]]
    stub_up $drain [{*}$at [expr {$middle - 0.06}]] [{*}$at [expr {$middle - 0.06 + $stub_width}]] [expr {$cy + $hw - $strap}]

    # gate bars, tie and stub
    set g1 [{*}$at [expr {-$half}]]
    set g2 [{*}$at [expr {$xr + 1.0}]]
    set t1 [{*}$at [expr {$xr + 1.0 - $stub_width}]]
    rect metal1 $g1 [expr {$cy + $hw + 0.16}] $g2 [expr {$cy + $hw + 0.435}]
    rect metal1 $g1 [expr {$cy - $hw - 0.435}] $g2 [expr {$cy - $hw - 0.16}]
    if {[lower $gate]} {
        rect metal1 $t1 [expr {$cy - $hw - 0.8}] $g2 [expr {$cy + $hw + 0.435}]
        via via1 [expr {min($t1, $g2) + 0.06}] [expr {$cy - $hw - 0.74}] [expr {max($t1, $g2) - 0.06}] [expr {$cy - $hw - 0.3}]
        stub_up $gate $t1 $g2 [expr {$cy - $hw - 0.24}]
    } else {
        rect metal1 $t1 [expr {$cy - $hw - 0.435}] $g2 [expr {$cy + $hw + 0.8}]
        via via1 [expr {min($t1, $g2) + 0.06}] [expr {$cy + $hw + 0.3}] [expr {max($t1, $g2) - 0.06}] [expr {$cy + $hw + 0.74}]
        stub_up $gate $t1 $g2 [expr {$cy + $hw + 0.24}]
    }

    # body, from the ring's top side
    set ym [expr {$cy + $hw + ($p ? 0.83 : 0.785)}]
    set b1 [{*}$at [expr {-$xr + 0.15}]]
    set b2 [{*}$at [expr {-$xr + 0.15 + $stub_width}]]
    via via1 [expr {min($b1, $b2)}] [expr {$ym - 0.13}] [expr {max($b1, $b2)}] [expr {$ym + 0.13}]
    stub_up $body [expr {min($b1, $b2) - 0.06}] [expr {max($b1, $b2) + 0.06}] [expr {$ym - 0.19}]

    return [expr {$cx + $xr + 1.0}]
}

# POLY RESISTOR
# The top terminal leaves upwards; the bottom one turns right (left when mirrored) and runs up or
# down beside the ring.
proc resistor {instance generator w l top bottom x {mirror 0}} {
    global row_top stub_width track
    lassign [settle $generator $instance $x w $w l $l] cx cy xr yr
    set s [expr {$mirror ? -1.0 : 1.0}]
    set hl [expr {$l / 2.0}]

    via via1 [expr {$cx - 0.13}] [expr {$cy + $hl + 0.6}] [expr {$cx + 0.13}] [expr {$cy + $hl + 1.4}]
    stub_up $top [expr {$cx - $stub_width / 2}] [expr {$cx + $stub_width / 2}] [expr {$cy + $hl + 0.54}]

    via via1 [expr {$cx - 0.13}] [expr {$cy - $hl - 1.4}] [expr {$cx + 0.13}] [expr {$cy - $hl - 0.6}]
    rect metal2 [expr {$cx - $s * 0.19}] [expr {$cy - $hl - 1.46}] [expr {$cx + $s * ($xr + 1.0)}] [expr {$cy - $hl - 0.54}]
    set edge [expr {$track($bottom) < $cy - $hl - 1.0 ? $cy - $hl - 0.54 : $cy - $hl - 1.46}]
    set e1 [expr {$cx + $s * ($xr + 1.0 - $stub_width)}]
    set e2 [expr {$cx + $s * ($xr + 1.0)}]
    stub_up $bottom [expr {min($e1, $e2)}] [expr {max($e1, $e2)}] $edge

    return [expr {$cx + $xr + 1.0}]
}

# MIM CAPACITOR COLUMN
# units stacked upwards from the cap base, so the generator ties their top plates and bottom plates
# with met4 straps; both straps leave downwards to the channel on met4.
proc capacitor {instance side units top bottom x} {
    global cap_base
    set pitch [expr {$side + 1.6}]
    set ox [expr {$x + $side / 2.0 + 0.93}]
    set oy [expr {$cap_base + ($units - 1) * $pitch / 2.0 + $side / 2.0 + 0.2}]
    place sky130_fd_pr__cap_mim_m3_1 $instance $ox $oy w $side l $side nx 1 ny $units
    if {$units > 1} {
        set top_end [expr {$cap_base - 0.5}]
        set bottom_end $top_end
    } else {
        set top_end [expr {$cap_base + 0.9}]
        set bottom_end [expr {$cap_base + 0.3}]
    }
    stub_down $top [expr {$ox - 0.99}] [expr {$ox - 0.47}] $top_end
    stub_down $bottom [expr {$ox + $side / 2.0 + 0.45}] [expr {$ox + $side / 2.0 + 0.9}] $bottom_end
    return [expr {$ox + $side / 2.0 + 0.93 + 2.0}]
}

# CELL
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.ext] { file delete $old }
load lna -silent
snap internal
drc off
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_lvt

# DEVICE ROW
set x 0.0
proc advance {value} { global footprint_gap; return [expr {$value + $footprint_gap}] }

# Each side's load, bank, gate feed and cascode form a cluster beside the two pairs in the middle,
# and the N side mirrors the P side. Every resistor has its RF end at the top, next to the channel.

# P side load and its source resistors
foreach i {0 1 2 3} {
    set x [advance [resistor R3P_$i sky130_fd_pr__res_high_po_5p73 5.73 1.5 srcp vdd $x]]
}
set x [advance [mos M3P $pfet 10 0.5 40 outp pload srcp vdd $x 0 $drain_via_top]]

# P side bank, bit 0 outermost
foreach k {0 1 2 3} w {2 3 6 12.5} nf {1 1 1 1} {
    set at(bitp$k) $x
    set x [advance [resistor RA${k}p sky130_fd_pr__res_high_po_0p35 0.35 101.8 bpa$k vss $x]]
    set x [advance [mos MS${k}p $nfet $w 0.15 $nf bpa$k trim$k bpb$k vss $x]]
    set x [advance [resistor RB${k}p sky130_fd_pr__res_high_po_0p35 0.35 101.8 bpb$k vss $x]]
}

# P side gate feed, common-mode sense and CS gate bias
foreach {name top bottom} {RGP gcp vcg RSP outp vcms RCP csp csbias} {
    set x [advance [resistor $name sky130_fd_pr__res_high_po_0p35 0.35 50.4 $top $bottom $x]]
}

# CG pair, ABBA with dummies
set at(cg) $x
set x [advance [mos DCG0 $nfet 5 0.25 2 vss vss vss vss $x]]
set x [advance [mos M1P_0 $nfet 5 0.25 25 outp gcp rfp vss $x 0]]
set x [advance [mos M1N_0 $nfet 5 0.25 25 outn gcn rfn vss $x 0]]
set x [advance [mos M1N_1 $nfet 5 0.25 25 outn gcn rfn vss $x 1]]
set x [advance [mos M1P_1 $nfet 5 0.25 25 outp gcp rfp vss $x 1]]
set x [advance [mos DCG1 $nfet 5 0.25 2 vss vss vss vss $x 1]]

# cascodes either side of the CS pair, ABBA with dummies
set x [advance [mos M4P $nfet 5 0.15 20 outp vcasc cdp vss $x 1 $drain_via_top]]
set x [advance [mos DCS0 $nfet 5 0.25 2 vss vss vss vss $x]]
set x [advance [mos M2P_0 $nfet 5 0.25 18 cdp csp vss vss $x]]
set x [advance [mos M2N_0 $nfet 5 0.25 18 cdn csn vss vss $x]]
set x [advance [mos M2N_1 $nfet 5 0.25 18 cdn csn vss vss $x 1]]
set x [advance [mos M2P_1 $nfet 5 0.25 18 cdp csp vss vss $x 1]]
set x [advance [mos DCS1 $nfet 5 0.25 2 vss vss vss vss $x 1]]
set x [advance [mos M4N $nfet 5 0.15 20 outn vcasc cdn vss $x 0 $drain_via_top]]

# N side, mirrored
foreach {name top bottom} {RCN csn csbias RSN outn vcms RGN gcn vcg} {
    set x [advance [resistor $name sky130_fd_pr__res_high_po_0p35 0.35 50.4 $top $bottom $x 1]]
}
foreach k {3 2 1 0} w {12.5 6 3 2} nf {1 1 1 1} {
    set at(bitn$k) $x
    set x [advance [resistor RB${k}n sky130_fd_pr__res_high_po_0p35 0.35 101.8 bnb$k vss $x 1]]
    set x [advance [mos MS${k}n $nfet $w 0.15 $nf bna$k trim$k bnb$k vss $x 1]]
    set x [advance [resistor RA${k}n sky130_fd_pr__res_high_po_0p35 0.35 101.8 bna$k vss $x 1]]
}
set x [advance [mos M3N $pfet 10 0.5 40 outn pload srcn vdd $x 1 $drain_via_top]]
foreach i {3 2 1 0} {
    set x [advance [resistor R3N_$i sky130_fd_pr__res_high_po_5p73 5.73 1.5 srcn vdd $x 1]]
}

# bias references
set at(bias) $x
set x [advance [mos MB1 $nfet 7 1 1 pload nbias vss vss $x]]
set x [advance [mos MB4 $nfet 6.25 0.25 1 csbias csbias vss vss $x]]
set x [advance [mos MB6 $nfet 2.5 1 1 vcasc vcasc vss vss $x]]
set x [advance [mos MB2 $pfet 5 0.5 1 pload pload refsrc vdd $x]]
set x [advance [mos MB3 $pfet 10 1 1 csbias pload cssrc vdd $x]]
set x [advance [mos MB5 $pfet 10 1 1 vcasc pload casrc vdd $x]]
foreach {name net} {RB2 refsrc RB3 cssrc RB5 casrc} {
    set x [advance [resistor $name sky130_fd_pr__res_high_po_1p41 1.41 12.58 $net vdd $x]]
}

# CAPACITOR ROW
# Bank columns stand over their switches, the other capacitors as near their devices as the row
# allows.
proc over {x anchor} { return [expr {max($x, $anchor)}] }
set x 0.0
set x [capacitor C2P $c2_side 1 gcp vss [over $x [expr {$at(bitp0) - $c2_side - 4.0}]]]
foreach k {0 1 2 3} units $bank_units {
    set x [capacitor CA${k}p $bank_unit $units outp bpa$k [over $x $at(bitp$k)]]
    set x [capacitor CB${k}p $bank_unit $units gcp bpb$k $x]
}
set x [capacitor C1P $c1_side 1 outp gcp $x]
set x [capacitor CCN $coupling_side 1 rfp csn [over $x $at(cg)]]
set x [capacitor CCP $coupling_side 1 rfn csp $x]
set x [capacitor C1N $c1_side 1 outn gcn [over $x [expr {$at(bitn3) - $c1_side - 4.0}]]]
foreach k {3 2 1 0} units [lreverse $bank_units] {
    set x [capacitor CB${k}n $bank_unit $units gcn bnb$k [over $x $at(bitn$k)]]
    set x [capacitor CA${k}n $bank_unit $units outn bna$k $x]
}
set x [capacitor C2N $c2_side 1 gcn vss $x]
set x [capacitor CD3 $decap_side 1 vcasc vss [over $x $at(bias)]]
set x [capacitor CD2 $decap_side 1 csbias vss $x]
set x [capacitor CD1 $decap_side 2 pload vdd $x]

# CHANNEL TRACKS AND PORT LABELS
foreach row $rows {
    set ends {}
    foreach net $row {
        set xs [lsort -real $span($net)]
        if {[llength $xs] == 0} { error "net $net has no connection" }
        set t $track($net)
        rect metal3 [lindex $xs 0] [expr {$t - $track_width / 2}] [lindex $xs end] [expr {$t + $track_width / 2}]
        lappend ends [list [lindex $xs 0] [lindex $xs end] $net]
    }
    set ends [lsort -real -index 0 $ends]
    for {set i 1} {$i < [llength $ends]} {incr i} {
        if {[lindex $ends $i 0] < [lindex $ends [expr {$i - 1}] 1] + 1.0} {
            error "tracks of [lindex $ends [expr {$i - 1}] 2] and [lindex $ends $i 2] meet"
        }
    }
}
foreach net $nets {
    set t $track($net)
    set x0 [lindex [lsort -real $span($net)] 0]
    box [grid $x0]um [grid [expr {$t - 0.3}]]um [grid [expr {$x0 + 0.6}]]um [grid [expr {$t + 0.3}]]um
    label $net c metal3
}
set order 1
foreach net $ports {
    set t $track($net)
    set x0 [lindex [lsort -real $span($net)] 0]
    box [grid $x0]um [grid [expr {$t - 0.3}]]um [grid [expr {$x0 + 0.6}]]um [grid [expr {$t + 0.3}]]um
    port make $order
    incr order
}

# OUTPUTS AND DRC
# The GDS is written before the check, since the full DRC style changes the CIF output style.
select top cell
writeall force
gds write lna.gds
drc on
drc style drc(full)
drc check
drc catchup
puts "lna: DRC errors [drc list count total]"
foreach {why boxes} [drc listall why] { puts "lna: [llength $boxes] x $why" }
quit -noprompt
