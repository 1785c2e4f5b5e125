# ------------------------------------------------------------------------------
# spice_read.tcl   Reading SPICE netlists: logical lines, subcircuits, elements
# ------------------------------------------------------------------------------

namespace eval spice_read {
    namespace export logical_lines subckts parameter element elements
}

# continuations joined, comments and blank lines dropped
proc spice_read::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "netlist starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# subcircuit name to pins and body lines; lines outside any go under ""
proc spice_read::subckts {lines} {
    set result [dict create "" [dict create pins {} body {}]]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$name ne ""} {
                error "subcircuit $name has no .ends"
            }
            set name [string toupper [lindex $words 1]]
            if {$name eq "" || [dict exists $result $name]} {
                error "subcircuit '$name' defined twice or without a name"
            }
            set pins [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                string toupper $word
            }]
            dict set result $name [dict create pins $pins body {}]
        } elseif {$head eq ".ends"} {
            if {$name eq ""} {
                error ".ends outside a subcircuit"
            }
            set name ""
        } else {
            dict with result $name {
                lappend body $line
            }
        }
    }
    if {$name ne ""} {
        error "subcircuit $name has no .ends"
    }
    return $result
}

# Words of an element line, each quoted or braced value whole. A quote or
# brace that no word takes up is left over, so the line is refused.
proc spice_read::words {line} {
    regsub -all {\s*=\s*} $line = line
    set words [regexp -all -inline {(?:[^\s'{}]+|'[^']*'|\{[^{}]*\})+} $line]
    if {[string length [regsub -all {\s} [join $words ""] ""]] != [string length [regsub -all {\s} $line ""]]} {
        error "[element_name $line]: unbalanced quote or brace"
    }
    return $words
}

proc spice_read::element_name {line} {
    lindex [regexp -inline {\S+} $line] 0
}

# A plain number in quotes or braces is read. An expression is refused,
# because .param names are not evaluated here and a default must not stand
# in for it.
proc spice_read::parameter {line key default} {
    set name [element_name $line]
    set values {}
    foreach word [words $line] {
        if {[regexp {^([^=]+)=(.*)$} $word - found value] && [string equal -nocase $found $key]} {
            lappend values $value
        }
    }
    if {[llength $values] > 1} {
        error "$name: $key given [llength $values] times"
    }
    if {![llength $values]} {
        if {$default eq ""} {
            error "$name: no $key"
        }
        return $default
    }
    set value [lindex $values 0]
    set number {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {[regexp {^'(.*)'$|^\{(.*)\}$} $value - quoted braced]} {
        set plain [string trim "$quoted$braced"]
        if {![regexp $number $plain]} {
            error "$name: $key is the expression $value, not a plain number"
        }
        set value $plain
    }

    # leading zeros dropped, as Tcl reads 010 as octal
    regsub {^(\+?)0+(?=[0-9])} $value {\1} value
    if {![regexp $number $value] || !($value > 0 && $value < Inf)} {
        error "$name: $key is '$value', not a positive number"
    }
    return $value
}

# Instance count. ngspice multiplies an instance by m alone, and the kit's
# device models take mult for the mismatch area only, so a line whose mult
# and m differ is refused.
proc spice_read::multiplier {line} {
    set m [parameter $line m 1.0]
    set mult [parameter $line mult $m]
    if {$mult != $m} {
        error [format "%s: mult %g and m %g differ, and ngspice takes m as the device count and mult for the mismatch only" \
            [element_name $line] $mult $m]
    }
    return $m
}

# One element line as a dictionary: kind (mos, call, path or cap), nodes,
# and for a MOSFET its gate area W L m in um2.
proc spice_read::element {line subckts} {
    set words [regexp -all -inline {\S+} $line]
    set name [string toupper [lindex $words 0]]
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend nodes [string toupper $word]
    }
    set element [dict create name $name line $line model "" m 1.0]
    if {[string index $line 0] eq "."} {
        return [dict merge $element [dict create kind control nodes {}]]
    }
    switch -- [string index $name 0] {
        X {
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            dict set element model $model
            dict set element m [multiplier $line]
            if {[dict exists $subckts $model] && $model ne ""} {
                set pins [dict get $subckts $model pins]
                if {[llength $nodes] != [llength $pins]} {
                    error "$name: [llength $nodes] nodes for the [llength $pins] pins of $model"
                }
                set kind call
            } elseif {[regexp -nocase {__[np]fet_} $model]} {
                set kind mos
            } elseif {[regexp -nocase {__res_} $model]} {
                set kind path
            } elseif {[regexp -nocase {__cap_} $model]} {
                set kind cap
            } else {
                error "$name: device '$model' not known"
            }
        }
        M {
            dict set element model [lindex $nodes 4]
            dict set element m [multiplier $line]
            set kind mos
        }
        R - V - I - L {
            set kind path
        }
        C {
            set kind cap
        }
        default {
            error "$name: element not read"
        }
    }
    if {$kind eq "mos"} {
        if {[llength $nodes] < 4} {
            error "$name: a MOSFET with [llength $nodes] nodes"
        }
        set nodes [lrange $nodes 0 3]
        dict set element area [expr {[parameter $line w ""] * [parameter $line l ""] * [dict get $element m]}]
    } elseif {$kind in {path cap} && [llength $nodes] < 2} {
        error "$name: [llength $nodes] nodes"
    }
    return [dict merge $element [dict create kind $kind nodes $nodes]]
}

proc spice_read::elements {body subckts} {
    set result {}
    foreach line $body {
        set element [element $line $subckts]
        if {[dict get $element kind] ne "control"} {
            lappend result $element
        }
    }
    return $result
}
