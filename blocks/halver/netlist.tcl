# ------------------------------------------------------------------------------
# netlist.tcl   Halver netlist with resistor chains from sizes.tcl
# ------------------------------------------------------------------------------
# Device sizes are tcleval() attributes of halver.sch, but xschem cannot take a
# bus width from Tcl, so the IN resistor chain is resized here from sizes.tcl
# before the netlist is written.

proc halver_instance {prefix} {
    for {set i 0} {$i < [xschem get instances]} {incr i} {
        set name [xschem getprop instance $i name]
        if {[string match "${prefix}\\\[*" $name]} {
            return $name
        }
    }
    error "halver.sch has no resistor chain $prefix"
}

proc halver_chain {prefix segments head tail} {
    if {![string is integer -strict $segments] || $segments < 1} {
        error "$prefix segments must be a whole number of at least 1, got '$segments'"
    }
    set last [expr {$segments - 1}]
    set inner "N${prefix}\[[expr {$segments - 2}]:0\]"
    if {$segments == 1} {
        set top    $head
        set bottom $tail
    } else {
        set top    "$head,$inner"
        set bottom "$inner,$tail"
    }
    set label [string tolower $prefix]
    xschem setprop instance [halver_instance $prefix] name "${prefix}\[$last:0\]" fast
    xschem setprop instance l${label}_top    lab $top    fast
    xschem setprop instance l${label}_bottom lab $bottom fast
}

# IN resistor chain
halver_chain RIN $halver_rin_segments INR VSS

xschem netlist
