# ------------------------------------------------------------------------------
# stats.test   Sample statistics, intervals and the log-log fit
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set runs [file join $here cases stats runs]
source [file join [file dirname $here] blocks stats.tcl]

proc verdict {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return pass
}

# relative difference within a fraction
proc near {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

proc rounded {values {digits 6}} {
    lmap value $values {format %.${digits}f $value}
}

# points at 8, 32 and 128 units with sigma exactly N ** slope
proc power_points {slope count} {
    lmap units {8 32 128} {list $units [expr {$units ** $slope}] $count}
}

# ------------------------------------------------------------------------------
# Chi-square quantiles
# ------------------------------------------------------------------------------

test chi-tables {lower and upper quantiles against the tables within 0.1 %} -body {
    set misses {}
    foreach {k lower upper} {39 23.654 58.120 99 73.361 128.422 999 913.30 1088.49} {
        if {![near [stats::chi_square lower $k] $lower 1e-3]} {
            lappend misses "lower $k"
        }
        if {![near [stats::chi_square upper $k] $upper 1e-3]} {
            lappend misses "upper $k"
        }
    }
    set misses
} -result {}

# The lower quantile is the one the cube misses most: by 0.75 % at 10 degrees
# of freedom, 0.098 % at 26 and 0.107 % at 25.
test chi-tables-few {within 0.8 % at 10, and within 0.1 % at 26 but not at 25} -body {
    set within {}
    foreach {k lower upper fraction} {
        10 3.247  20.483 8e-3
        10 3.247  20.483 7e-3
        26 13.844 41.923 1e-3
        25 13.120 40.646 1e-3
    } {
        lappend within [near [stats::chi_square lower $k] $lower $fraction] \
            [near [stats::chi_square upper $k] $upper $fraction]
    }
    set within
} -result {1 1 0 1 1 1 0 1}

test chi-least {10 degrees of freedom are taken, 9 are refused} -body {
    list [string is double -strict [stats::chi_square lower 10]] \
        [verdict {stats::chi_square lower 9}]
} -result {1 {error: chi-square quantile: 9 degrees of freedom, at least 10 needed}}

test chi-side {a side other than lower or upper is refused} -body {
    verdict {stats::chi_square middle 39}
} -result {error: chi-square quantile: side 'middle' is not lower or upper}

test chi-garbled {a garbled k is refused} -body {
    verdict {stats::chi_square upper 3x9}
} -result {error: chi-square quantile: 3x9 degrees of freedom, at least 10 needed}

# ------------------------------------------------------------------------------
# Sigma interval
# ------------------------------------------------------------------------------

# The tables give sqrt(39 / 58.120) = 0.8191 and sqrt(39 / 23.654) = 1.2840.
# The lower quantile comes out 23.644, which moves the upper end to 1.2843.
test interval-forty {sigma 1.0 over 40 samples} -body {
    rounded [stats::sigma_interval 1.0 40] 4
} -result {0.8191 1.2843}

test interval-scales {the interval scales with sigma} -body {
    rounded [stats::sigma_interval 0.25 40] 4
} -result {0.2048 0.3211}

test interval-zero {a sigma of 0 is refused} -body {
    verdict {stats::sigma_interval 0 40}
} -result {error: sigma '0' is not a positive number}

test interval-garbled {a garbled sigma is refused} -body {
    verdict {stats::sigma_interval 0.1x 40}
} -result {error: sigma '0.1x' is not a positive number}

# ------------------------------------------------------------------------------
# Mean and sigma
# ------------------------------------------------------------------------------

# mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5, sigma sqrt(5 / 3)
test mean-hand {1 2 3 4 by hand} -body {
    rounded [stats::mean_sigma {1 2 3 4}] 4
} -result {2.5000 1.2910}

test mean-one {one value is refused} -body {
    verdict {stats::mean_sigma {0.3}}
} -result {error: 1 samples, at least 2 needed for a sigma}

test mean-text {a value that is not a number is refused} -body {
    verdict {stats::mean_sigma {0.1 abc 0.3}}
} -result {error: sample value 'abc' is not a number}

test mean-nan {NaN is refused} -body {
    verdict {stats::mean_sigma {0.1 nan 0.3}}
} -result {error: sample value 'nan' is not a number}

# ------------------------------------------------------------------------------
# Log-log fit
# ------------------------------------------------------------------------------

# x = 3, 5 and 7 ln 2 about a mean of 5 ln 2, each weighted 2 x 99 = 198:
# sum w (x - xbar)^2 = 198 x 8 (ln 2)^2 = 761.04, error 1 / sqrt(761.04)
test fit-root {sigmas proportional to N ** -0.5} -body {
    set fit [stats::loglog_fit [power_points -0.5 100]]
    set hand [expr {1.0 / sqrt(198 * 8 * log(2) ** 2)}]
    list [expr {abs([dict get $fit slope] + 0.5) < 1e-12}] [format %.5f [dict get $fit error]] \
        [expr {abs([dict get $fit error] - $hand) < 1e-12}]
} -result {1 0.03625 1}

test fit-slopes {slopes built as -0.39 and -0.61 come back} -body {
    lmap slope {-0.39 -0.61} {
        expr {abs([dict get [stats::loglog_fit [power_points $slope 100]] slope] - $slope) < 1e-12}
    }
} -result {1 1}

test fit-order {the fit does not depend on the order of the points} -body {
    set points {{8 0.61 100} {32 0.27 60} {128 0.16 40}}
    set forward [stats::loglog_fit $points]
    set backward [stats::loglog_fit [lreverse $points]]
    set shuffled [stats::loglog_fit [list [lindex $points 1] [lindex $points 2] [lindex $points 0]]]
    lmap key {slope error intercept} {
        expr {abs([dict get $forward $key] - [dict get $backward $key]) < 1e-12 &&
            abs([dict get $forward $key] - [dict get $shuffled $key]) < 1e-12}
    }
} -result {1 1 1}

# Two points: the line goes through both, so the slope is ln(s2 / s1) / ln 4
# whatever the weights. Counts 11 and 41 weigh 20 and 80, and the error is
# sqrt(1 / 20 + 1 / 80) / ln 4 = 0.25 / ln 4.
test fit-two-points {two points with unequal counts by hand} -body {
    set fit [stats::loglog_fit {{10 0.8 11} {40 0.5 41}}]
    list [format %.9f [dict get $fit slope]] [format %.9f [expr {log(0.5 / 0.8) / log(4)}]] \
        [format %.9f [dict get $fit error]] [format %.9f [expr {0.25 / log(4)}]]
} -result {-0.339035953 -0.339035953 0.180336880 0.180336880}

# At N = 1, 2 and 4 with sigmas 1, 0.5 and 1 the slope is 0 with equal
# weights. Counts 2, 2 and 11 weigh 2, 2 and 20; in units of ln 2,
# sum w dx dy = 1.5 and sum w dx^2 = 8.5, so the slope is 3 / 17.
test fit-weights {unequal counts pull the fit toward the heavier point} -body {
    list [format %.9f [dict get [stats::loglog_fit {{1 1 2} {2 0.5 2} {4 1 2}}] slope]] \
        [format %.9f [dict get [stats::loglog_fit {{1 1 2} {2 0.5 2} {4 1 11}}] slope]] \
        [format %.9f [expr {3.0 / 17}]]
} -result {0.000000000 0.176470588 0.176470588}

test fit-single {a single point is refused} -body {
    verdict {stats::loglog_fit {{8 0.5 100}}}
} -result {error: log-log fit: 1 points, at least 2 needed}

test fit-repeated {a repeated N is refused} -body {
    verdict {stats::loglog_fit {{8 0.5 100} {32 0.25 100} {8 0.6 100}}}
} -result {error: log-log fit: N = 8 given twice}

# The check compares the text of N, so 8 and 8.0 pass as two N and the fit
# goes ahead on a repeated point.
test fit-repeated-form {N = 8 and N = 8.0 are the same N} -body {
    verdict {stats::loglog_fit {{8 0.5 100} {32 0.25 100} {8.0 0.6 100}}}
} -result {error: log-log fit: N = 8.0 given twice}

test fit-sigma {a zero or negative sigma is refused} -body {
    list [verdict {stats::loglog_fit {{8 0 100} {32 0.25 100}}}] \
        [verdict {stats::loglog_fit {{8 0.5 100} {32 -0.25 100}}}]
} -result {{error: log-log fit: sigma '0' is not a positive number} {error: log-log fit: sigma '-0.25' is not a positive number}}

test fit-garbled {a point that is not N, sigma and count is refused} -body {
    list [verdict {stats::loglog_fit {{8 0.5} {32 0.25 100}}}] \
        [verdict {stats::loglog_fit {{8 0.5 100} {3x 0.25 100}}}]
} -result {{error: log-log fit: point '8 0.5' is not N, sigma and count} {error: log-log fit: N '3x' is not a positive number}}

test fit-count {a sample count below 2 is refused} -body {
    verdict {stats::loglog_fit {{8 0.5 100} {32 0.25 1}}}
} -result {error: log-log fit: sample count '1' at N = 32}

# ------------------------------------------------------------------------------
# Fitted sigma at N
# ------------------------------------------------------------------------------

test at-fitted {at a fitted N the fit gives its sigma} -body {
    set fit [stats::loglog_fit [power_points -0.5 100]]
    rounded [lindex [stats::fit_at $fit 32] 0] 9
} -result [format %.9f [expr {32 ** -0.5}]]

test at-sixty-four {at 64 units the sqrt rule gives 1 / 8} -body {
    set fit [stats::loglog_fit [power_points -0.5 100]]
    rounded [lindex [stats::fit_at $fit 64] 0] 9
} -result 0.125000000

test at-interval {the interval holds the value} -body {
    set fit [stats::loglog_fit {{8 0.61 100} {32 0.27 100} {128 0.16 100}}]
    lassign [stats::fit_at $fit 64] value low high
    expr {$low < $value && $value < $high}
} -result 1

# Weights 3 x 198 = 594 and sxx 1584 (ln 2)^2, with 64 units ln 2 above the
# mean: 0.125 exp(-/+ 1.96 sqrt(1 / 594 + 1 / 1584)).
test at-interval-hand {the interval at 64 units by hand} -body {
    set fit [stats::loglog_fit [power_points -0.5 100]]
    rounded [lrange [stats::fit_at $fit 64] 1 2]
} -result {0.113751 0.137361}

test at-zero {N = 0 is refused} -body {
    verdict {stats::fit_at [stats::loglog_fit [power_points -0.5 100]] 0}
} -result {error: fit at N = '0': not a positive number}

# ------------------------------------------------------------------------------
# Sample folders
# ------------------------------------------------------------------------------

test folders-order {folders come in sample order} -body {
    lmap path [stats::sample_folders $runs tt 3] {file tail $path}
} -result {tt_sample_1 tt_sample_2 tt_sample_3}

test folders-gap {a missing sample fails} -body {
    verdict {stats::sample_folders $runs gap 3}
} -match glob -result {error: gap: sample 2 of 3 not found in * (2 found)}

test folders-short {a count beyond the samples there fails} -body {
    verdict {stats::sample_folders $runs tt 4}
} -match glob -result {error: tt: sample 4 of 4 not found in * (3 found)}

test folders-missing {a missing folder fails} -body {
    verdict {stats::sample_folders [file join $runs none] tt 1}
} -match glob -result {error: folder */none not found}

test folders-at {a prefix under --at takes its own current only} -body {
    lmap path [stats::sample_folders $runs tt_iin_200u 2] {file tail $path}
} -result {tt_iin_200u_sample_1 tt_iin_200u_sample_2}

test folders-at-other {the other current is not taken} -body {
    verdict {stats::sample_folders $runs tt_iin_200u 3}
} -match glob -result {error: tt_iin_200u: sample 3 of 3 not found in * (2 found)}

cleanupTests
