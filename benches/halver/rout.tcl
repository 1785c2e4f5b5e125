# ------------------------------------------------------------------------------
# rout.tcl   Output resistance by dc difference and ac impedance
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] figures.tcl]
namespace eval rout {}

# required names
proc rout::names {points} {
    set names {reltol abstol}
    foreach point $points {
        foreach item {v0 v1 i0 di zac} {
            lappend names ${point}_$item
        }
    }
    return $names
}

# Points are the segments that the deck printed, at least 1 to 3, the same
# for both halves. The deck adds 4 to 6 for a second input current.
proc rout::points {values} {
    set segments {}
    foreach name [dict keys $values] {
        if {[regexp {^[ab]([1-9])_} $name -> segment]} {
            lappend segments $segment
        }
    }
    set segments [lsort -integer -unique [concat {1 2 3} $segments]]
    set points {}
    foreach half {a b} {
        foreach segment $segments {
            lappend points $half$segment
        }
    }
    return $points
}

# resolution guard
proc rout::check_resolution {point di i0 reltol abstol} {
    set half [string index $point 0]
    set segment [string index $point 1]
    figures::check_resolution "rout.txt half $half segment $segment" ${point}_di $di $i0 $reltol $abstol
}

# one point
# Returns the dc resistance and the ac impedance, both in ohms.
proc rout::point {values point} {
    foreach item {v0 v1 i0 di zac} {
        set $item [dict get $values ${point}_$item]
    }
    set step [expr {$v1 - $v0}]
    if {$step <= 0} {
        error "rout.txt $point: ${point}_v1 - ${point}_v0 is [format %.6g $step] V, must be positive"
    }
    rout::check_resolution $point $di $i0 [dict get $values reltol] [dict get $values abstol]
    if {$di <= 0} {
        error "rout.txt $point: ${point}_di is [format %.6g $di] A, the output current must rise with the voltage"
    }
    if {$zac <= 0} {
        error "rout.txt $point: ${point}_zac is [format %.6g $zac] ohm, must be positive"
    }
    return [list [expr {$step / $di}] $zac]
}

# tolerances
proc rout::check_tolerances {values} {
    figures::check_tolerances $values rout.txt
}

# all figures
proc rout::figures {values} {
    set points [rout::points $values]
    figures::require $values [rout::names $points] rout.txt
    rout::check_tolerances $values
    set least [dict create a {} b {}]
    set impedances {}
    set agree 0.0
    foreach point $points {
        lassign [rout::point $values $point] resistance impedance
        dict lappend least [string index $point 0] $resistance
        lappend impedances $impedance
        set agree [expr {max($agree, abs($impedance - $resistance) / $resistance * 100)}]
    }

    set least_a [tcl::mathfunc::min {*}[dict get $least a]]
    set least_b [tcl::mathfunc::min {*}[dict get $least b]]
    dict create \
        rout_dc_min_mohm   [expr {min($least_a, $least_b) / 1e6}] \
        rout_dc_a_min_mohm [expr {$least_a / 1e6}] \
        rout_dc_b_min_mohm [expr {$least_b / 1e6}] \
        rout_ac_min_mohm   [expr {[tcl::mathfunc::min {*}$impedances] / 1e6}] \
        agree_pct          $agree
}

# folder to stdout
proc rout::run {folder} {
    figures::print [rout::figures [figures::values [file join $folder rout.txt]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    figures::main {rout::run [figures::folder $::argv]}
}
