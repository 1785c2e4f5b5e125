# ------------------------------------------------------------------------------
# swing.tcl   Swing error predicted from output resistance
# ------------------------------------------------------------------------------
namespace eval swing {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # dc bench outputs and half current
    variable low      0.70
    variable high     1.50
    variable current  100e-6

    # accepted predicted over measured
    variable least    0.5
    variable most     2.0
}
source [file join $swing::root benches halver rout.tcl]

# names read from rout.txt
# Only segments 1 to 3 are taken, because they are the ones run at the 200 uA
# input of the dc bench.
proc swing::names {} {
    set names {reltol abstol}
    foreach half {a b} {
        foreach segment {1 2 3} {
            foreach item {v0 v1 i0 di zac} {
                lappend names $half${segment}_$item
            }
        }
    }
    return $names
}

# local slopes of one half
# Returns a pair of midpoint voltage and dc conductance for each segment.
proc swing::slopes {values half} {
    set slopes {}
    foreach segment {1 2 3} {
        set point $half$segment
        lassign [rout::point $values $point] resistance
        set middle [expr {([dict get $values ${point}_v0] + [dict get $values ${point}_v1]) / 2.0}]
        lappend slopes [list $middle [expr {1.0 / $resistance}]]
    }
    return $slopes
}

# current change from low to high
# Trapezoids between the midpoints, with the end conductances held flat out
# to the two limits.
proc swing::current_change {slopes low high} {
    set previous $low
    set change 0.0
    set last ""
    foreach pair $slopes {
        lassign $pair voltage conductance
        if {$voltage < $low || $voltage > $high} {
            error "midpoint [format %.6g $voltage] V lies outside [format %.6g $low] to [format %.6g $high] V"
        }
        if {$voltage <= $previous && $last ne ""} {
            error "midpoint [format %.6g $voltage] V does not follow [format %.6g $previous] V"
        }
        if {$last eq ""} {
            set last $conductance
        }
        set change [expr {$change + ($voltage - $previous) * ($conductance + $last) / 2.0}]
        set previous $voltage
        set last $conductance
    }
    if {$last eq ""} {
        error "no slopes"
    }
    expr {$change + ($high - $previous) * $last}
}

# effective output resistance over the swing
proc swing::effective {slopes low high} {
    expr {($high - $low) / [swing::current_change $slopes $low $high]}
}

# predicted swing error in percent
# A sink at the input makes the halves share every change of current, so the
# ratio moves by the output spread over half the bench resistance.
proc swing::prediction {rout_a rout_b low high current} {
    expr {2.0 * ($high - $low) / (min($rout_a, $rout_b) * $current) * 100.0}
}

# measured swing error from the dc bench log
proc swing::measured {path} {
    set found {}
    foreach pair [figures::lines $path] {
        lassign $pair number line
        if {![string match swing_err_pct* $line]} {
            continue
        }
        if {![regexp {^swing_err_pct\s*=\s*(\S+)$} $line -> value]} {
            error "$path line $number: '$line' is not 'swing_err_pct = number'"
        }
        lappend found [figures::number $value "$path line $number, swing_err_pct"]
    }
    if {[llength $found] == 0} {
        error "$path: no swing_err_pct line"
    }
    if {[llength $found] > 1} {
        error "$path: swing_err_pct given [llength $found] times"
    }
    set value [lindex $found 0]
    if {$value <= 0} {
        error "$path: swing_err_pct is [format %.6g $value] %, must be positive"
    }
    return $value
}

# all figures
proc swing::figures {values measured} {
    variable low
    variable high
    variable current
    figures::require $values [swing::names] rout.txt
    rout::check_tolerances $values
    set rout_a [swing::effective [swing::slopes $values a] $low $high]
    set rout_b [swing::effective [swing::slopes $values b] $low $high]
    set predicted [swing::prediction $rout_a $rout_b $low $high $current]
    dict create \
        rout_eff_a_mohm          [expr {$rout_a / 1e6}] \
        rout_eff_b_mohm          [expr {$rout_b / 1e6}] \
        swing_err_predicted_pct  $predicted \
        swing_err_measured_pct   $measured \
        swing_ratio              [expr {$predicted / $measured}]
}

# ratio check
proc swing::check {ratio} {
    variable least
    variable most
    if {$ratio < $least || $ratio > $most} {
        error "predicted over measured swing error is [format %.6g $ratio], outside [format %.6g $least] to [format %.6g $most]"
    }
}

# command line
proc swing::folders {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh study/second/swing.tcl ROUT_FOLDER DC_FOLDER"
    }
    foreach folder $arguments {
        if {![file isdirectory $folder]} {
            error "folder $folder not found"
        }
    }
    return $arguments
}

# folders to stdout
# The figures are printed before the ratio is judged, so a failing run still
# shows its numbers.
proc swing::run {rout_folder dc_folder} {
    set values [figures::values [file join $rout_folder rout.txt]]
    set measured [swing::measured [file join $dc_folder run.log]]
    set figures [swing::figures $values $measured]
    figures::print $figures
    swing::check [dict get $figures swing_ratio]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    figures::main {swing::run {*}[swing::folders $::argv]}
}
