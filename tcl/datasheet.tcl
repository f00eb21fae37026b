# The datasheet, written from the tables of the last signoff run and the pending list.

package require csv

namespace eval datasheet {
    variable configurations {frontend ss_low_rc core}
    variable plots {
        zin_offset.png "Single-ended input impedance against offset from a 0.85 GHz LO at tt, trimmed code 8"
        s11_codes.png "S11 at 0.85 GHz against the trim code at tt and ss, recorded at 4c22cbb on the TIA before its output-loop change"
        compression.png "Drop of the desired gain against the level of a blocker at LO+100 MHz, on transistors and on the model over the same levels, at tt"
    }
    variable header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}

    # caveats printed after a row's description
    variable caveats {
        offset "It comes from the TIAs' own input offset through the DC gain of the coupled I and Q loop. The LNA is AC coupled to the mixer and does not move it."
    }

    # Decimal places of a printed figure, then of a figure under 1 in magnitude. A sigma of 0.07 dB
    # would read 0.1 dB at the places of the larger dB figures, so small dB figures keep two.
    variable places {
        dB   {1 2}
        dBm  {1 1}
        mV   {1 1}
        mW   {1 1}
        ohm  {1 1}
        deg  {1 1}
        us   {2 2}
        code {0 0}
    }
}

proc datasheet::read_text {path} {
    if {![file readable $path]} {
        error "datasheet: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# SPECIFICATION TABLE
# signoff writes a row's description with its bars escaped as \|.
proc datasheet::cells {line} {
    set marked [string map {\\| \x01} [string trim $line]]
    if {![string match |*| $marked]} {
        return {}
    }
    set result {}
    foreach cell [split [string range $marked 1 end-1] |] {
        lappend result [string map {\x01 |} [string trim $cell]]
    }
    return $result
}

proc datasheet::read_table {path} {
    variable header
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[string trim [lindex $lines 0]] ne $header} {
        error "datasheet: $path does not begin with the header of a signoff table"
    }
    if {![regexp {^\|(---\|){8}$} [string trim [lindex $lines 1]]]} {
        error "datasheet: $path line 2 is not the rule under the header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [cells $line]
        if {[llength $fields] != 8} {
            error "datasheet: $path line $number has [llength $fields] fields, not 8"
        }
        lassign $fields about limit worst unit where least greatest status
        if {![regexp {^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$} $status -> verdict -> stretch]} {
            error "datasheet: $path line $number has the status '$status'"
        }
        foreach {name value} [list worst $worst least $least greatest $greatest] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "datasheet: $path line $number ($about) has no figure: $name is '$value'"
            }
        }
        lappend rows [dict create about $about limit $limit worst $worst unit $unit where $where \
            least $least greatest $greatest verdict $verdict stretch [expr {$stretch ne ""}]]
    }
    if {[llength $rows] == 0} {
        error "datasheet: $path has no rows"
    }
    return $rows
}

# VALUES
# One line a figure, the lines of each row together and in the order of the table.
proc datasheet::read_values {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not begin with the header of signoff values"
    }
    set groups {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {![csv::iscomplete $line] || [llength [set fields [csv::split $line]]] != 5} {
            error "datasheet: $path line $number is not five fields"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w[\w.+-]*$} $row] || ![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "datasheet: $path line $number holds '$line'"
        }
        if {$netlist ni {schematic configured layout}} {
            error "datasheet: $path line $number has the netlist '$netlist'"
        }
        if {[llength $groups] && [lindex $groups end 0] eq $row} {
            lset groups end 1 [concat [lindex $groups end 1] [list [list $where $value $netlist]]]
        } elseif {$row in [lmap group $groups {lindex $group 0}]} {
            error "datasheet: $path line $number takes up the row $row again"
        } else {
            lappend groups [list $row [list [list $where $value $netlist]] $unit]
        }
    }
    return $groups
}

# Each line of the table meets its group of values, checked by the least and greatest figures.
proc datasheet::join_rows {table values path} {
    if {[llength $table] != [llength $values]} {
        error "datasheet: $path has [llength $table] rows in table.md and [llength $values] in values.csv"
    }
    set rows {}
    foreach row $table group $values {
        lassign $group name figures unit
        set numbers [lmap figure $figures {lindex $figure 1}]
        set least [format %.5g [tcl::mathfunc::min {*}$numbers]]
        set greatest [format %.5g [tcl::mathfunc::max {*}$numbers]]
        if {$least != [dict get $row least] || $greatest != [dict get $row greatest] || $unit ne [dict get $row unit]} {
            error "datasheet: $path: the values of $name ($least to $greatest $unit) do not belong to the table's row '[dict get $row about]'"
        }
        lappend rows [dict merge $row [dict create name $name netlist [lsort -unique [lmap figure $figures {lindex $figure 2}]]]]
    }
    return $rows
}

# CONFIGURATION
# The bench of each row, from the [[spec]] entries of the configuration and the files it includes.
proc datasheet::benches {path} {
    set text [read_text $path]
    set result {}
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set result [benches [file join [file dirname [file dirname $path]] $included]]
    }
    foreach piece [split [string map {[[ \x01} $text] \x01] {
        if {![string match {spec]]*} $piece]} {
            continue
        }
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $piece -> name] || ![regexp -line {^figure\s*=\s*"(\w+)\.} $piece -> bench]} {
            error "datasheet: a \[\[spec\]\] entry of $path has no name or figure"
        }
        dict set result $name $bench
    }
    return $result
}

# VERDICT
# report.json carries no date, so the time it was written stands for the run's.
proc datasheet::verdict {path} {
    set text [read_text $path]
    if {![regexp -line {^ "verdict": "(\w+)",?$} $text -> verdict] || ![regexp -line {^ "name": "([^"]+)",?$} $text -> name]} {
        error "datasheet: $path has no verdict"
    }
    return [list $name $verdict [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]]
}

# PENDING LIST
proc datasheet::pending {path} {
    set result {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "datasheet: $path line $number has a key and no reason"
        }
        lappend result $key [string trim $reason]
    }
    return $result
}

proc datasheet::pending_reason {pending configuration row} {
    foreach {key reason} $pending {
        set parts [split $key :]
        if {[llength $parts] == 3 && [lindex $parts 1] eq "spec" && [string match [lindex $parts 0] $configuration]
                && ([string match [lindex $parts 2] $row] || [string match [lindex $parts 2] $row/schematic])} {
            return $reason
        }
    }
    return ""
}

# SOURCE OF A FIGURE
proc datasheet::source {runs configuration bench netlist} {
    if {$bench eq "model"} {
        return model
    }
    if {"layout" in $netlist} {
        return "extracted core"
    }
    set cells [lsort [glob -nocomplain [file join $runs $configuration spec $bench * cells.spice]]]
    if {[llength $cells] == 0} {
        error "datasheet: bench $bench of $configuration left no cells.spice"
    }
    if {[regexp -line {^\* lna, extracted} [read_text [lindex $cells 0]]]} {
        return "extracted LNA"
    }
    return schematic
}

# WHERE
# signoff names the corner and the changed conditions, as in "ff flo=1000000000.0".
proc datasheet::where {text} {
    set statistic ""
    regexp {^([^,]*), (.+)$} $text -> text statistic
    regsub -all {sample (\d+)} $text {sample_\1} text
    set words [regexp -all -inline {\S+} $text]
    set result [list [lindex $words 0]]
    foreach word [lrange $words 1 end] {
        if {[regexp {^sample_(\d+)$} $word -> sample]} {
            lappend result "sample $sample"
        } elseif {[regexp {^flo=([-+0-9.eE]+)$} $word -> value] && [string is double -strict $value]} {
            lappend result "[format %g [expr {$value / 1e9}]] GHz"
        } elseif {[regexp {^(\w+)=([-+0-9.eE]+)$} $word -> name value] && [string is double -strict $value]} {
            lappend result "$name [format %g $value]"
        } else {
            lappend result $word
        }
    }
    if {$statistic ne ""} {
        lappend result $statistic
    }
    return [join $result ", "]
}

# FIGURES
# A unit that is not in the table of places prints three significant figures. The status is never
# judged again from the rounded figure, because signoff gave its verdict on the whole one.
proc datasheet::figure {value unit} {
    variable places
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "datasheet: the figure '$value' is no number"
    }
    if {[dict exists $places $unit]} {
        lassign [dict get $places $unit] large small
        set text [format %.*f [expr {abs($value) < 1 ? $small : $large}] $value]
    } elseif {$value == 0} {
        set text 0
    } else {
        set digits [expr {2 - int(floor(log10(abs($value))))}]
        if {$digits >= 0} {
            set text [format %.*f $digits $value]
        } else {
            set step [expr {10.0 ** -$digits}]
            set text [format %.0f [expr {round($value / $step) * $step}]]
        }
    }
    if {![regexp {[1-9]} $text]} {
        set text [string trimleft $text -]
    }
    return $text
}

proc datasheet::status {row reason} {
    set verdict [dict get $row verdict]
    if {$reason ne ""} {
        set verdict "unmet, pending"
    }
    if {[dict get $row stretch]} {
        return "$verdict (stretch)"
    }
    return $verdict
}

# PATHS
proc datasheet::relative {path folder} {
    set target [file split [file normalize $path]]
    set base [file split [file normalize $folder]]
    set common 0
    while {$common < [llength $base] && [lindex $target $common] eq [lindex $base $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $base] - $common}] ..]
    return [join [concat $parts [lrange $target $common end]] /]
}

# DOCUMENT
proc datasheet::write {output runs config layout} {
    variable configurations
    variable caveats
    variable plots
    set pending [pending [file join $config pending]]
    set runs_text {}
    set sections {}
    set open {}
    foreach configuration $configurations {
        set folder [file join $runs $configuration]
        lassign [verdict [file join $folder report.json]] name verdict date
        lappend runs_text "signoff run signoff/$configuration.toml ($date, SIGNOFF $verdict)"
        set benches [benches [file join $config $configuration.toml]]
        set table [read_table [file join $folder spec table.md]]
        set values [read_values [file join $folder spec values.csv]]
        set lines {}
        foreach row [join_rows $table $values [file join $folder spec]] {
            set row_name [dict get $row name]
            if {![dict exists $benches $row_name]} {
                error "datasheet: the row $row_name is not in [file join $config $configuration.toml]"
            }
            set reason [pending_reason $pending $configuration $row_name]
            if {$reason ne ""} {
                lappend open $configuration:$row_name $reason
            }
            set source [source $runs $configuration [dict get $benches $row_name] [dict get $row netlist]]
            set about [string map {| \\|} [dict get $row about]]
            if {[dict exists $caveats $row_name]} {
                append about ". [dict get $caveats $row_name]"
            }
            lappend lines "| `$row_name` | $about | [dict get $row limit] | [figure [dict get $row worst] [dict get $row unit]] | [dict get $row unit] |\
                [where [dict get $row where]] | $source | [status $row $reason] |"
        }
        lappend sections $configuration $lines
    }
    foreach {file caption} $plots {
        if {![file exists [file join $output $file]]} {
            error "datasheet: no plot [file join $output $file]; make plots draws it"
        }
    }
    if {![file exists $layout]} {
        error "datasheet: no layout picture $layout; make layout-png draws it"
    }

    set text {}
    set runs_list [join [lrange $runs_text 0 end-1] ", "]
    if {[llength $runs_text] > 1} {
        append runs_list " and "
    }
    append runs_list [lindex $runs_text end]
    lappend text "Generated by make datasheet (tclsh tcl/datasheet.tcl) from $runs_list; do not edit."
    lappend text "" "# ariblockerfront datasheet" ""
    lappend text "ariblockerfront is a receive front end for 0.7 to 1.0 GHz on SKY130 that stays linear under strong"
    lappend text "out-of-band blockers. A CG-CS LNA with capacitive feedback drives a four-phase passive mixer. The"
    lappend text "N-path capacitors behind the mixer make the LNA load selective, and the feedback capacitors C1 and"
    lappend text "C2 carry that selectivity back to the CG gates. Each input is therefore matched to 50 ohm near the"
    lappend text "LO and falls toward 1/gm1 at blocker offsets, so blockers are attenuated at the input as well as at"
    lappend text "the LNA output. The match is centred on the desired channel at LO+5 MHz. At the LO frequency itself"
    lappend text "it is poorer, and S11 at 0.7 GHz misses -8 dB there. A 4-bit C1 bank on pins trims the match, and"
    lappend text "two transimpedance amplifiers deliver I and Q at baseband. The design follows Ul Haq et al., \"A"
    lappend text "Common-Gate Common-Source Low Noise Amplifier Based RF Front-End With Selective Input-Impedance"
    lappend text "Matching for Blocker Resilient Receivers\" (Sections 4 to 7)."
    lappend text "" "## Ports" ""
    lappend text "| Port | Direction | Function |" "|---|---|---|"
    lappend text "| rfp, rfn | in | RF input, 100 ohm differential, DC to ground through the external chokes |"
    lappend text "| lo0, lo90, lo180, lo270 | in | 25 % duty-cycle LO phases, 0 to vdd |"
    lappend text "| trim0 to trim3 | in | C1 trim code, trim3 the MSB, high is vdd |"
    lappend text "| ibias | in | 50 uA into the pin |"
    lappend text "| bbip, bbin, bbqp, bbqn | out | baseband I and Q, common mode vcmbb |"
    lappend text "| vdd, vss | supply | 1.62 to 1.98 V |"
    lappend text "" "## Figures" ""
    lappend text "Every row holds at each corner: tt (1.8 V, 27 C), ss (1.62 V, -20 C, high R and C) and ff (1.98 V,"
    lappend text "85 C, low R and C), unless the row names fewer. Worst is the figure of the corner named under Where."
    lappend text "It is rounded to the resolution of its unit, and the status is the verdict signoff gave on the whole figure."
    lappend text "The source is the extracted core (the LNA alone, from its layout), the front end with the extracted"
    lappend text "LNA and the other blocks from their schematics, a front end of schematics only, or the baseband model."
    lappend text "A row on the pending list is unmet whatever its figure, and its reason is given below. S11 and"
    lappend text "Re(Zin) are read with the tone at LO+5 MHz, the desired channel. Rows that name a supply or a"
    lappend text "temperature hold at that crossing of the ranges. These cases fail: the rejection at the LNA output"
    lappend text "misses 15 dB at ss at 1.0 GHz at 1.62 V from 0 C up and at 1.8 V when hot (it holds there only near"
    lappend text "-20 C, at 1.8 V and 27 C, and at 1.98 V), at tt with 1.62 V and 85 C, at ss with the low R and C"
    lappend text "models at every LO, and at ff with the low R and C models at 1.62 V and 85 C at 1.0 GHz; at ff with"
    lappend text "1.98 V and -20 C the trim runs to its end code 15 and S11 at 0.7 GHz misses -8 dB; and the noise"
    lappend text "figure misses 7 dB at every corner."
    dict for {configuration lines} $sections {
        lappend text "" "### signoff/$configuration.toml" ""
        lappend text "| Row | Description | Limit | Worst | Unit | Where | Source | Status |" "|---|---|---|---|---|---|---|---|"
        lappend text {*}$lines
    }
    if {[llength $open]} {
        lappend text "" "### Pending rows" ""
        foreach {key reason} $open {
            lappend text "- `$key`: $reason"
        }
    }
    lappend text "" "## Plots" ""
    foreach {file caption} $plots {
        lappend text "!\[$caption\]($file)" ""
    }
    lappend text "The drawn LNA core, metal and MIM layers:" ""
    lappend text "!\[Layout of the LNA core\]([relative $layout $output])"

    file mkdir $output
    set handle [open [file join $output datasheet.md].new w]
    puts $handle [join $text \n]
    close $handle
    file rename -force [file join $output datasheet.md].new [file join $output datasheet.md]
}

proc datasheet::main {arguments} {
    set options [dict create --runs build/signoff --config signoff --layout doc/lna_layout.png]
    if {[llength $arguments] % 2 != 1} {
        error "usage: tclsh tcl/datasheet.tcl OUTPUT_FOLDER ?--runs DIR? ?--config DIR? ?--layout PNG?"
    }
    set output [lindex $arguments 0]
    foreach {option value} [lrange $arguments 1 end] {
        if {![dict exists $options $option]} {
            error "datasheet: no option $option"
        }
        dict set options $option $value
    }
    write $output [dict get $options --runs] [dict get $options --config] [dict get $options --layout]
    puts "datasheet: wrote [file join $output datasheet.md]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
