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

# Count and centroid of each group, from group to list of {x y}
proc koumat::pattern::summary {groups} {
    set report [dict create]
    foreach group [lsort [dict keys $groups]] {
        set points [dict get $groups $group]
        dict set report $group [list count [llength $points] centroid [centroid $points]]
    }
    return $report
}

# Every group with the first group's count and centroid. The tolerance is one
# number or an x and y pair, in the unit of the points.
proc koumat::pattern::compare {report tolerance what} {
    if {[dict size $report] == 0} {
        error "$what: no groups"
    }
    lassign $tolerance tx ty
    if {$ty eq ""} {
        set ty $tx
    }
    set first [lindex [dict keys $report] 0]
    set count [dict get $report $first count]
    lassign [dict get $report $first centroid] x0 y0
    dict for {group facts} $report {
        set n [dict get $facts count]
        if {$n != $count} {
            error "$what: group $group has $n units and group $first has $count, every group needs the same count"
        }
    }
    set limit [expr {$tx == $ty ? [format %g $tx] : [format "%g in x or %g in y" $tx $ty]}]
    dict for {group facts} $report {
        lassign [dict get $facts centroid] x y
        if {abs($x - $x0) > $tx || abs($y - $y0) > $ty} {
            error [format "%s: centroid of group %s (%.4f, %.4f) differs from group %s (%.4f, %.4f) by more than %s" \
                $what $group $x $y $first $x0 $y0 $limit]
        }
    }
}

# Counts and centroids of each group. Returns the report dict or raises an
# error.
proc koumat::pattern::verify {groups tolerance {what -pattern}} {
    set report [summary $groups]
    compare $report $tolerance $what
    return $report
}
