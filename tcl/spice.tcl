# Reads SPICE netlists for the measurement and layout scripts.

namespace eval spice {}

proc spice::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no netlist $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return $text
}

# LINES
# Every line as {number text}, numbered from 1. A continuation line is added to the card above it,
# past any comment or blank line between them, as one space and the text after its +. Comment and
# blank lines are kept in place, so that a netlist can be written out again.
proc spice::lines {text {source netlist}} {
    set result {}
    set card -1
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set bare [string trim $line]
        if {[string index $bare 0] eq "+"} {
            if {$card < 0} {
                error "line $number of $source continues no card"
            }
            lset result $card 1 "[lindex $result $card 1] [string range [string trimleft $line] 1 end]"
            continue
        }
        if {$bare ne "" && [string index $bare 0] ne "*"} {
            set card [llength $result]
        }
        lappend result [list $number $line]
    }
    return $result
}

# Cards alone, trimmed, as {number text}.
proc spice::cards {text {source netlist}} {
    set result {}
    foreach pair [spice::lines $text $source] {
        lassign $pair number line
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend result [list $number $line]
        }
    }
    return $result
}

# SUBCIRCUITS
# A dict by lower-case name: ports as written, line of the .subckt card, and the cards inside.
# Subcircuits cannot nest here, and each name is defined once.
proc spice::subckts {text {source netlist}} {
    set result [dict create]
    set cell ""
    set number 0
    foreach pair [spice::cards $text $source] {
        lassign $pair number card
        set words [regexp -all -inline {\S+} $card]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                set name [string tolower [lindex $words 1]]
                if {$name eq ""} {
                    error "line $number of $source opens a subcircuit without a name"
                }
                if {$cell ne ""} {
                    error "line $number of $source opens $name inside $cell"
                }
                if {[dict exists $result $name]} {
                    error "$source holds the subcircuit $name twice"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                        break
                    }
                    lappend ports $word
                }
                dict set result $name [dict create ports $ports line $number cards {}]
                set cell $name
            }
            .ends {
                if {$cell eq ""} {
                    error "line $number of $source ends no subcircuit"
                }
                set cell ""
            }
            default {
                if {$cell ne ""} {
                    dict with result $cell { lappend cards [list $number $card] }
                }
            }
        }
    }
    if {$cell ne ""} {
        error "the subcircuit $cell in $source has no .ends"
    }
    return $result
}

# The cards of one subcircuit as {number text}.
proc spice::subckt {text cell {source netlist}} {
    set cells [spice::subckts $text $source]
    set name [string tolower $cell]
    if {![dict exists $cells $name]} {
        error "$source holds no subcircuit $cell"
    }
    return [dict get $cells $name cards]
}

# INSTANCES
# One device card as a dict: name, nets, model, values and parameters, with everything as written
# but the parameter names, which are lower case. A subcircuit call ends in its model and a MOS card
# has four nets and a model, and any other card takes two nets and keeps the rest as values.
# Text after $ or ; is a comment.
proc spice::instance {card} {
    regsub {\s+[$;](\s.*)?$} [string trim $card] {} line
    if {[regexp -all {'} $line] % 2 || [regexp -all {\{} $line] != [regexp -all {\}} $line]} {
        error "has an open quote or brace"
    }
    regsub -all {\s*=\s*} $line = line

    set positional {}
    set parameters {}
    foreach word [regexp -all -inline {(?:'[^']*'|\{[^{}]*\}|[^\s'{}])+} $line] {
        regsub -all {'[^']*'|\{[^{}]*\}} $word {} bare
        if {[string first = $bare] >= 0} {
            set split [string first = $word]
            lappend parameters [string tolower [string range $word 0 $split-1]] [string range $word $split+1 end]
        } elseif {[llength $parameters]} {
            error "has '$word' after its parameters"
        } elseif {[string tolower $word] ne "params:"} {
            lappend positional $word
        }
    }

    set name [lindex $positional 0]
    if {![regexp {^[A-Za-z]} $name] || [llength $positional] < 3} {
        error "is not a device"
    }
    set values {}
    switch -- [string tolower [string index $name 0]] {
        x {
            set nets [lrange $positional 1 end-1]
            set model [lindex $positional end]
        }
        m {
            if {[llength $positional] < 6} {
                error "is not a device"
            }
            set nets [lrange $positional 1 4]
            set model [lindex $positional 5]
            set values [lrange $positional 6 end]
        }
        default {
            set nets [lrange $positional 1 2]
            set model ""
            set values [lrange $positional 3 end]
        }
    }
    foreach {key value} $parameters {
        if {$key eq "" || $value eq ""} {
            error "cannot read '$key=$value'"
        }
    }
    return [dict create name $name nets $nets model $model values $values parameters $parameters]
}
