# DSB noise figure estimate of the front end at one LO, with each device group's share.

set here [file dirname [file normalize [info script]]]
source [file join $here tones.tcl]
source [file join $here decks.tcl]
source [file join $here noise.tcl]
source [file join $here spice.tcl]

namespace eval noise::bench {
    variable pi 3.14159265358979
    # LNA roles by device kind, gate net and channel nets, with % for either side (p or n)
    variable rules {
        lna_cg      nfet gc% {out% rf%}
        lna_cs      nfet cs% {cd% vss}
        lna_cascode nfet {}  {cd% out%}
        lna_load    pfet {}  {out% src%}
        lna_load    res  {}  {src% vdd}
    }
    # device kinds by model name, with their number of nets
    variable kinds {
        nfet {__nfet_}        4
        pfet {__pfet_}        4
        res  {__res_x?high_po} 3
        cap  {__cap_mim_}     2
    }
    # device groups by instance path where the LNA roles do not place a device, first match wins
    variable groups {
        source      {^rsrc[pn]$}
        choke       {^rchoke[pn]$}
        lna_cg      {\mxlna\.xm1[pn]?$}
        lna_cs      {\mxlna\.xm2[pn]?$}
        lna_cascode {\mxlna\.xm4[pn]?$}
        lna_load    {\mxlna\.x(m3|r3)[pn]?(\.\w+)?$}
        lna         {\mxlna\M}
        cmfb        {\mxcmfb\M}
        bias        {\mxbias\M}
        mixer       {\mxmixer\M}
        tia         {\mxtia[iq]\M}
        lo          {\mxlo\d+\M}
    }
}

proc noise::bench::slurp {path what} {
    if {![file readable $path]} {
        error "noise: no $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# DENSITIES OF ONE .noise POINT
# print all after a one-point noise run: onoise_spectrum and one total a device (V/sqrt(Hz)).
proc noise::bench::densities {path} {
    set text [noise::bench::slurp $path "noise print"]
    set devices {}
    set total ""
    foreach {- name value} [regexp -all -inline -line {^\s*(\S+)\s*=\s*(\S+)\s*$} $text] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "noise: $path gives '$value' for $name"
        }
        if {$name eq "onoise_spectrum"} {
            set total [expr {$value * $value}]
        } elseif {[regexp {^onoise[._](?:[mr]\.)?(.+?)(?:\.m\w+)?$} $name -> device]
                  && ![regexp {(_thermal|_1overf|_shot|_flicker)$|\.m\w+\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$} $name]} {
            dict incr devices $device 0
            dict set devices $device [expr {[dict get $devices $device] + $value * $value}]
        }
    }
    if {$total eq ""} {
        error "noise: $path holds no onoise_spectrum"
    }
    set sum 0.0
    dict for {device value} $devices {
        set sum [expr {$sum + $value}]
    }
    if {abs($sum / $total - 1) > 0.05} {
        error "noise: the devices in $path add up to [format %.3g $sum], not [format %.3g $total]"
    }
    return [list $total $devices]
}

proc noise::bench::get {table args} {
    if {[dict exists $table {*}$args]} {
        return [dict get $table {*}$args]
    }
    return 0.0
}

# LNA ROLES FROM THE NETLIST
# Returns each instance of the cell with its role, or lna where no role fits. Numbered extracted
# devices are placed by what they connect to, so drain and source may come in either order.
proc noise::bench::roles {path {cell lna}} {
    set result {}
    foreach card [cards $path $cell] {
        lassign [device $path {*}$card] name kind nets
        if {[dict exists $result $name]} {
            error "noise: $path has two instances $name in $cell"
        }
        dict set result $name [role $kind $nets]
    }
    return $result
}

# Cards of one subcircuit as {line text}, with continuation lines joined.
proc noise::bench::cards {path cell} {
    if {[catch {spice::subckt [spice::read $path] $cell $path} cards]} {
        error "noise: $cards"
    }
    return $cards
}

# One card as {name kind nets}. The kind is empty for a model that no role uses.
proc noise::bench::device {path number text} {
    variable kinds
    if {[catch {spice::instance [string tolower $text]} card]} {
        error "noise: line $number of $path $card: $text"
    }
    set name [dict get $card name]
    set nets [dict get $card nets]
    set model [dict get $card model]
    foreach {kind pattern count} $kinds {
        if {[regexp $pattern $model]} {
            if {[llength $nets] != $count} {
                error "noise: line $number of $path gives $model [llength $nets] nets, not $count: $text"
            }
            return [list $name $kind $nets]
        }
    }
    return [list $name "" $nets]
}

proc noise::bench::role {kind nets} {
    variable rules
    if {$kind in {nfet pfet}} {
        set gate [lindex $nets 1]
        set channel [lsort [list [lindex $nets 0] [lindex $nets 2]]]
    } else {
        set gate ""
        set channel [lsort [lrange $nets 0 1]]
    }
    foreach {role wanted gate_net channel_nets} $rules {
        if {$kind ne $wanted} {
            continue
        }
        foreach side {p n} {
            if {($gate_net eq "" || $gate eq [string map [list % $side] $gate_net])
                && $channel eq [lsort [string map [list % $side] $channel_nets]]} {
                return $role
            }
        }
    }
    return lna
}

# GROUPS
# A device inside the LNA takes its role from the netlist map, any other one its group by path.
proc noise::bench::group_of {device {roles {}}} {
    variable groups
    if {[regexp {\mxlna\.([^.]+)} $device -> instance] && [dict exists $roles $instance]} {
        return [dict get $roles $instance]
    }
    foreach {group pattern} $groups {
        if {[regexp $pattern $device]} {
            return $group
        }
    }
    return other
}

proc noise::bench::by_group {devices {roles {}}} {
    set result {}
    dict for {device value} $devices {
        set group [group_of $device $roles]
        dict set result $group [expr {[get $result $group] + $value}]
    }
    return $result
}

# LOAD AND CONVERSION GAIN FROM ONE TONES RUN
proc noise::bench::load {folder flo} {
    decks::check $folder
    set table [tones::read_table [file join $folder tones.dat]]
    set desired [expr {$flo + 5e6}]
    return [list [tones::lna_load $table $desired 300e-9 500e-9] [tones::conversion $table $desired 300e-9 500e-9]]
}

# A series R, L, C with the load's impedance at LO+5 MHz.
proc noise::bench::load_parameters {load flo} {
    variable pi
    lassign $load resistance reactance
    if {$resistance <= 0} {
        error "noise: the load at LO+5 MHz has a real part of $resistance ohm"
    }
    set omega [expr {2 * $pi * ($flo + 5e6)}]
    if {$reactance < 0} {
        return [list loadr $resistance loadl 1e-15 loadc [expr {-1.0 / ($omega * $reactance)}]]
    }
    return [list loadr $resistance loadl [expr {max($reactance / $omega, 1e-15)}] loadc 1]
}

# ESTIMATE
# load: the N-path load per side at LO+5 MHz {re im}; gain: LNA output to I output at the IF.
# Returns the noise factor and each group's share of the folded density, by harmonic.
# roles: the LNA map from noise::bench::roles.
proc noise::bench::estimate {folder flo load gain {roles {}}} {
    # RF side at the odd harmonics, baseband side at the IF
    set control {}
    foreach n $noise::harmonics {
        lappend control "noise v(lnap,lnan) vemf lin 1 [expr {$n * $flo}] [expr {$n * $flo}] 1" "print all > harmonic$n.txt"
    }
    decks::compose bench/noise_rf.sp [file join $folder rf] "noise: RF side at $flo Hz" \
        [list flo $flo code 8 {*}[noise::bench::load_parameters $load $flo]] $control
    decks::compose bench/noise_bb.sp [file join $folder baseband] "noise: baseband side at $flo Hz" [list flo $flo code 8] \
        [list "noise v(bbip,bbin) vemf lin 1 5e6 5e6 1" "print all > baseband.txt"]
    decks::run [list [file join $folder rf] [file join $folder baseband]]

    # every group is printed, an empty one at zero
    set total {}
    set groups {}
    foreach group [dict keys $noise::bench::groups] {
        foreach n $noise::harmonics {
            dict set groups $group $n 0.0
        }
    }
    foreach n $noise::harmonics {
        lassign [noise::bench::densities [file join $folder rf harmonic$n.txt]] density devices
        dict set total $n $density
        if {$n == 1} {
            set source [expr {[dict get $devices rsrcp] + [dict get $devices rsrcn]}]
        }
        dict for {group value} [noise::bench::by_group $devices $roles] {
            dict set groups $group $n $value
        }
    }
    lassign [noise::bench::densities [file join $folder baseband baseband.txt]] - devices
    set added 0.0
    dict for {group value} [noise::bench::by_group $devices $roles] {
        if {$group in {mixer tia lo}} {
            set added [expr {$added + $value}]
            dict set groups $group 1 [expr {[noise::bench::get $groups $group 1] + [noise::referred $value $gain]}]
            foreach n {3 5 7} {
                dict set groups $group $n [noise::bench::get $groups $group $n]
            }
        }
    }
    set factor [noise::factor $total $source [noise::referred $added $gain]]
    return [list $factor $groups $source]
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        foreach name {SIGNOFF_DIR SIGNOFF_FLO SIGNOFF_NETLIST} {
            if {![info exists env($name)]} {
                error "noise: $name is not set"
            }
        }
        set flo $env(SIGNOFF_FLO)
        set folder $env(SIGNOFF_DIR)
        set roles [noise::bench::roles $env(SIGNOFF_NETLIST)]

        # N-path load and conversion gain at the mid code
        decks::compose bench/tones.sp [file join $folder tones] "noise: load at $flo Hz" [list code 8 flo $flo]
        decks::run [list [file join $folder tones]]
        lassign [noise::bench::load [file join $folder tones] $flo] load gain

        lassign [noise::bench::estimate $folder $flo $load $gain $roles] factor groups source
    } message]} {
        puts stderr $message
        exit 1
    }

    puts "note: DSB noise figure estimate from .noise with one switch phase frozen conducting and 25% duty-cycle folding"
    puts [format "nf_db = %.3f" [noise::db $factor]]
    puts [format "load_re_ohm = %.2f" [lindex $load 0]]
    puts [format "load_im_ohm = %.2f" [lindex $load 1]]
    puts [format "conversion_gain = %.4g" $gain]
    dict for {group densities} $groups {
        if {$group eq "source"} {
            set densities [dict replace $densities 1 0.0]
        }
        puts [format "share_%s_pct = %.2f" $group [expr {100.0 * [noise::folded $densities] / $source / $factor}]]
    }
}
