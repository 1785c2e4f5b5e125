# ------------------------------------------------------------------------------
# pattern.tcl   Pattern parsing, unit counts and centroids
# ------------------------------------------------------------------------------
namespace eval koumat::pattern {}

# pattern to rows
proc koumat::pattern::expand {pattern rows} {
    if {[catch {llength $pattern} count]} {
        error "-pattern: not a well-formed list ($count)"
    }
    if {$count == 0} {
        error "-pattern: empty pattern"
    }
    set nested 0
    foreach item $pattern {
        if {[catch {llength $item} size]} {
            error "-pattern: not a well-formed list"
        }
        if {$size != 1} {
            set nested 1
        }
    }

    if {$nested} {
        set array $pattern
        if {$rows ne "" && $rows != [llength $array]} {
            error "-rows: $rows disagrees with the [llength $array] rows of the list form of -pattern"
        }
    } else {
        if {$rows eq ""} {
            set rows 1
        }
        if {![string is integer -strict $rows] || $rows < 1} {
            error "-rows: must be a whole number of at least 1, got '$rows'"
        }
        set array {}
        for {set row 0} {$row < $rows} {incr row} {
            if {$row % 2} {
                lappend array [lreverse $pattern]
            } else {
                lappend array $pattern
            }
        }
    }

    # row shape and names
    set columns [llength [lindex $array 0]]
    foreach line $array {
        if {[llength $line] == 0} {
            error "-pattern: empty row"
        }
        if {[llength $line] != $columns} {
            error "-pattern: rows of unequal length ([llength $line] against $columns)"
        }
        foreach group $line {
            if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $group]} {
                error "-pattern: '$group' is not a group name (a letter, then letters or digits)"
            }
        }
    }
    return $array
}

# group to list of {column row}
proc koumat::pattern::places {array} {
    set places [dict create]
    set row 0
    foreach line $array {
        set column 0
        foreach group $line {
            dict lappend places $group [list $column $row]
            incr column
        }
        incr row
    }
    return $places
}

proc koumat::pattern::centroid {points} {
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set n [llength $points]
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

# Counts and centroids of each group. Points are {x y} in any unit; the
# tolerance is in the same unit. Returns a report dict or raises an error.
proc koumat::pattern::verify {groups tolerance {what -pattern}} {
    if {[dict size $groups] == 0} {
        error "$what: no groups"
    }
    set report [dict create]
    foreach group [lsort [dict keys $groups]] {
        set points [dict get $groups $group]
        dict set report $group [list count [llength $points] centroid [centroid $points]]
    }

    set first [lindex [lsort [dict keys $groups]] 0]
    set count [dict get $report $first count]
    lassign [dict get $report $first centroid] x0 y0
    foreach group [dict keys $report] {
        set n [dict get $report $group count]
        if {$n != $count} {
            error "$what: group $group has $n units and group $first has $count, every group needs the same count"
        }
    }
    foreach group [dict keys $report] {
        lassign [dict get $report $group centroid] x y
        if {abs($x - $x0) > $tolerance || abs($y - $y0) > $tolerance} {
            error [format "%s: centroid of group %s (%.4f, %.4f) differs from group %s (%.4f, %.4f) by more than %g" \
                $what $group $x $y $first $x0 $y0 $tolerance]
        }
    }
    return $report
}
