# ------------------------------------------------------------------------------
# koumat.tcl   Package namespace, option parsing and the cell registry
# ------------------------------------------------------------------------------
namespace eval koumat {
    # cell name to dict: kind, origin, width, height and the drawing facts
    variable registry [dict create]

    # cells drawn since the last guard ring, in drawing order
    variable loose {}
}

# Parses "-key value" pairs against a dict of defaults; keys in required
# must be given.
proc koumat::options {command words defaults required} {
    if {[llength $words] % 2} {
        error "$command: options come in pairs, got '$words'"
    }
    set result $defaults
    foreach {key value} $words {
        if {![dict exists $defaults $key]} {
            error "$key: unknown option of $command (known: [join [dict keys $defaults] {, }])"
        }
        dict set result $key $value
    }
    foreach key $required {
        if {[dict get $result $key] eq ""} {
            error "$key: required by $command"
        }
    }
    return $result
}

proc koumat::check_name {name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "NAME: '$name' is not a cell name (letters, digits and _)"
    }
    if {[koumat::draw::cell_exists $name]} {
        error "NAME: cell '$name' exists already"
    }
}

proc koumat::check_count {option value least} {
    if {![string is integer -strict $value] || $value < $least} {
        error "$option: must be a whole number of at least $least, got '$value'"
    }
    return $value
}

# Dummy gates on the tie net (tie) or on the array's gate net (gate). The
# gate form reaches the outer dummy rows from the next row's gate strip, so
# it draws one dummy ring only.
proc koumat::check_dummy_gate {value dummies} {
    if {$value ni {tie gate}} {
        error "-dummygate: must be tie or gate, got '$value'"
    }
    if {$value eq "gate" && $dummies != 1} {
        error "-dummygate: gate needs exactly one dummy ring, the array has $dummies"
    }
    return [expr {$value eq "gate"}]
}

# Runs a drawing script in a new cell; on any error the cell is removed.
proc koumat::drawing {name script} {
    koumat::draw::open_cell $name
    if {[catch {uplevel 1 $script} result options]} {
        koumat::draw::drop_cell $name
        return -options $options $result
    }
    return $result
}

proc koumat::register {name facts} {
    variable registry
    variable loose
    dict set registry $name $facts
    lappend loose $name
}

proc koumat::facts {name} {
    variable registry
    if {![dict exists $registry $name]} {
        return {}
    }
    return [dict get $registry $name]
}

# Where a loose cell goes in the cell that encloses it
proc koumat::origin {name x y} {
    variable registry
    if {![dict exists $registry $name]} {
        error "NAME: '$name' was not drawn by koumat"
    }
    dict set registry $name origin [list $x $y]
}

# Bounding box of a drawn cell as placed, wells included
proc koumat::extent {name} {
    set facts [facts $name]
    lassign [dict get $facts origin] ox oy
    lassign [dict get $facts box] x0 y0 x1 y1
    set over 0.0
    set device [dict get $facts device]
    if {$device ne "" && [dict get [koumat::rules::device $device] well] ne ""} {
        set over $koumat::rules::well_over
    }
    return [list [expr {$ox + $x0 - $over}] [expr {$oy + $y0 - $over}] \
        [expr {$ox + $x1 + $over}] [expr {$oy + $y1 + $over}]]
}

# True when a box keeps 1 um away from every listed cell but one
proc koumat::clear {cells except x0 y0 x1 y1} {
    foreach cell $cells {
        if {$cell eq $except} {
            continue
        }
        lassign [extent $cell] a0 b0 a1 b1
        if {$x0 < $a1 + 1.0 && $x1 > $a0 - 1.0 && $y0 < $b1 + 1.0 && $y1 > $b0 - 1.0} {
            return 0
        }
    }
    return 1
}

# x centre of column c of a drawn array, as placed
proc koumat::column_x {name c} {
    set facts [facts $name]
    return [expr {[lindex [dict get $facts origin] 0] + [koumat::draw::column_center [dict get $facts pitch_x] $c]}]
}

# x centre of the metal 3 slot strap at index in the left or right inner
# dummy column of a drawn array, as placed
proc koumat::slot_x {name index side} {
    set facts [facts $name]
    set ranges [koumat::draw::slot_ranges [list [list slot $index]] $koumat::rules::edge \
        [dict get $facts dummies] [dict get $facts columns] [dict get $facts pitch_x]]
    lassign [dict get $ranges slot] a0 a1 b0 b1
    set ox [lindex [dict get $facts origin] 0]
    if {$side eq "left"} {
        return [expr {$ox + ($a0 + $a1) / 2.0}]
    }
    return [expr {$ox + ($b0 + $b1) / 2.0}]
}
