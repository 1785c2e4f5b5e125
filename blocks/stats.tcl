# ------------------------------------------------------------------------------
# stats.tcl   Sample statistics: mean and sigma, confidence intervals, log-log fit
# ------------------------------------------------------------------------------

namespace eval stats {
    # two-sided 95 % interval
    variable z975 1.959963985

    # The chi-square quantiles come from the Wilson-Hilferty cube, within
    # 0.1 % of the tables from 26 degrees of freedom up and within 0.8 % down
    # to 10. Fewer than 10 are refused.
    variable least_freedom 10

    namespace export mean_sigma sigma_interval chi_square sample_folders loglog_fit \
        fit_at
}

# mean and sample sigma of a list
proc stats::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count samples, at least 2 needed for a sigma"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "sample value '$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# The 2.5 % (lower) or 97.5 % (upper) quantile of the chi-square distribution
# with k degrees of freedom
proc stats::chi_square {side k} {
    variable z975
    variable least_freedom
    if {![string is integer -strict $k] || $k < $least_freedom} {
        error "chi-square quantile: $k degrees of freedom, at least $least_freedom needed"
    }
    switch -- $side {
        lower { set z [expr {-$z975}] }
        upper { set z $z975 }
        default { error "chi-square quantile: side '$side' is not lower or upper" }
    }
    set a [expr {2.0 / (9.0 * $k)}]
    return [expr {$k * (1.0 - $a + $z * sqrt($a)) ** 3}]
}

# The 95 % confidence interval of a sample sigma from count samples
proc stats::sigma_interval {sigma count} {
    if {![string is double -strict $sigma] || $sigma <= 0} {
        error "sigma '$sigma' is not a positive number"
    }
    set k [expr {$count - 1}]
    set upper [chi_square upper $k]
    set lower [chi_square lower $k]
    return [list [expr {$sigma * sqrt($k / $upper)}] [expr {$sigma * sqrt($k / $lower)}]]
}

# Sample folders of one corner as signoff sim names them (CORNER_sample_N, or
# CORNER_AT_sample_N under --at), in sample order. Every sample from 1 to the
# count must be there.
proc stats::sample_folders {folder corner count} {
    if {![file isdirectory $folder]} {
        error "folder $folder not found"
    }
    set found [dict create]
    foreach path [glob -nocomplain -directory $folder -types d ${corner}_sample_*] {
        if {[regexp "^[string map {. \\.} $corner]_sample_(\[0-9\]+)\$" [file tail $path] - number]} {
            dict set found [scan $number %d] $path
        }
    }
    set folders {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {![dict exists $found $sample]} {
            error "$corner: sample $sample of $count not found in $folder ([dict size $found] found)"
        }
        lappend folders [dict get $found $sample]
    }
    return $folders
}

# Least-squares fit of ln(sigma) on ln(N), each point weighted by the inverse
# of the variance of its ln(sigma), 1 / (2 (count - 1)). Points are lists of
# N, sigma and sample count. Returns slope, its standard error, intercept, the
# weighted mean of ln(N), the sum of the weights and the sum of the weighted
# squares of ln(N) about that mean.
proc stats::loglog_fit {points} {
    if {[llength $points] < 2} {
        error "log-log fit: [llength $points] points, at least 2 needed"
    }
    set seen {}
    set rows {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "log-log fit: point '$point' is not N, sigma and count"
        }
        lassign $point units sigma count
        foreach {name value} [list N $units sigma $sigma] {
            if {![string is double -strict $value] || $value <= 0} {
                error "log-log fit: $name '$value' is not a positive number"
            }
        }
        if {![string is integer -strict $count] || $count < 2} {
            error "log-log fit: sample count '$count' at N = $units"
        }
        foreach other $seen {
            if {$other == $units} {
                error "log-log fit: N = $units given twice"
            }
        }
        lappend seen $units
        lappend rows [list [expr {log($units)}] [expr {log($sigma)}] [expr {2.0 * ($count - 1)}]]
    }
    set weights 0.0
    set sum_x 0.0
    set sum_y 0.0
    foreach row $rows {
        lassign $row x y w
        set weights [expr {$weights + $w}]
        set sum_x [expr {$sum_x + $w * $x}]
        set sum_y [expr {$sum_y + $w * $y}]
    }
    set mean_x [expr {$sum_x / $weights}]
    set mean_y [expr {$sum_y / $weights}]
    set sxx 0.0
    set sxy 0.0
    foreach row $rows {
        lassign $row x y w
        set sxx [expr {$sxx + $w * ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + $w * ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    return [dict create slope $slope error [expr {1.0 / sqrt($sxx)}] \
        intercept [expr {$mean_y - $slope * $mean_x}] mean_x $mean_x weights $weights sxx $sxx]
}

# The fitted sigma at N, with its 95 % interval from the fit's standard errors
proc stats::fit_at {fit units} {
    variable z975
    if {![string is double -strict $units] || $units <= 0} {
        error "fit at N = '$units': not a positive number"
    }
    set x [expr {log($units)}]
    set y [expr {[dict get $fit intercept] + [dict get $fit slope] * $x}]
    set spread [expr {sqrt(1.0 / [dict get $fit weights] + \
        ($x - [dict get $fit mean_x]) ** 2 / [dict get $fit sxx])}]
    return [list [expr {exp($y)}] [expr {exp($y - $z975 * $spread)}] [expr {exp($y + $z975 * $spread)}]]
}
