# ------------------------------------------------------------------------------
# trim.test   Trim step and span figures, ties and refusals
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches halver trim.tcl]
set cases [file join $root tests cases trim]
set scratch [file join $root build tests trim]
file mkdir $scratch
source $script

proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [string trimright $text]
}

# script runs
# Returns the exit code, stdout, the number of stderr lines and stderr.
proc run {args} {
    global script scratch
    set out [file join $scratch stdout.txt]
    set err [file join $scratch stderr.txt]
    set code 0
    if {[catch {exec tclsh $script {*}$args > $out 2> $err} message options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set errors [contents $err]
    list $code [contents $out] [llength [split $errors \n]] $errors
}

proc failure {name} {
    global cases
    run [file join $cases $name]
}

# figures of a passing run, as a dict
proc figures_of {name} {
    global cases
    lassign [run [file join $cases $name]] code output - errors
    if {$code != 0 || $errors ne ""} {
        error "exit $code: $errors"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc figure {name figure} {
    dict get [figures_of $name] $figure
}

# named figures against expected values, to 1e-6 relative
# A zero is expected exactly.
proc compare {figures expected} {
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            return "$name missing"
        }
        set figure [dict get $figures $name]
        if {abs($figure - $value) > 1e-6 * abs($value)} {
            return "$name = $figure, expected $value"
        }
    }
    return ok
}

# plain table
# Every step is 0.16 % with code 8 at 0, so code 15 is at 7 x 0.16 = 1.12 %
# and code 0 at -8 x 0.16 = -1.28 %. The first step of 200 uA is named.
set monotonic {
    step_max_pct       0.16
    step_min_pct       0.16
    span_up_pct        1.12
    span_down_pct      1.28
    step_max_code      0
    step_min_code      0
    step_max_200u_pct  0.16
    step_min_200u_pct  0.16
    span_up_200u_pct   1.12
    span_down_200u_pct 1.28
    mid_200u_pct       0
    step_max_100u_pct  0.16
    step_min_100u_pct  0.16
    span_up_100u_pct   1.12
    span_down_100u_pct 1.28
    mid_100u_pct       0
}

test monotonic {hand values of every figure of a uniform table} -body {
    compare [figures_of monotonic] $monotonic
} -result ok

test output-lines {sixteen figures are printed in order and nothing else} -body {
    lassign [failure monotonic] code output count errors
    list $code [expr {[lmap line [split $output \n] {lindex $line 0}] eq [dict keys $monotonic]}] $errors
} -result {0 1 {}}

test direct {the procs give the figures without the script} -body {
    compare [trim::figures [trim::table_of [file join $cases monotonic trim.txt]]] $monotonic
} -result ok

test table-of {the table maps each current to 16 deviations in percent} -body {
    set groups [trim::table_of [file join $cases monotonic trim.txt]]
    list [dict keys $groups] [llength [dict get $groups 100]] [compare \
        [dict create low [lindex [dict get $groups 100] 0] high [lindex [dict get $groups 100] 15]] \
        {low -1.28 high 1.12}]
} -result {{200 100} 16 ok}

# negative step
# 100 uA steps 0.13 % except code 5 to 6, which is -0.02 %. Code 0 there is
# at -(7 x 0.13 - 0.02) = -0.89 %.
set negative {
    step_max_pct       0.13
    step_min_pct       -0.02
    span_up_pct        0.91
    span_down_pct      0.89
    step_max_code      0
    step_min_code      5
    step_min_200u_pct  0.13
    step_min_100u_pct  -0.02
    span_down_200u_pct 1.04
    span_down_100u_pct 0.89
}

test negative-step {one falling step at 100 uA gives a negative step_min} -body {
    set figures [figures_of negative_step]
    list [compare $figures $negative] [expr {[dict get $figures step_min_pct] < 0}]
} -result {ok 1}

test column-order {columns in another order and rows shuffled give the same figures} -body {
    expr {[figures_of columns] eq [figures_of negative_step]}
} -result 1

# step window
# Limits are span_up_pct >= 0.9 and step_max_pct <= 0.2.
test span-inside {0.1290 % steps reach a 0.903 % span} -body {
    set span [figure step_01290 span_up_pct]
    list [compare [dict create span $span] {span 0.903}] [expr {$span >= 0.9}]
} -result {ok 1}

test span-outside {0.1285 % steps reach only 0.8995 %} -body {
    set span [figure step_01285 span_up_pct]
    list [compare [dict create span $span] {span 0.8995}] [expr {$span >= 0.9}]
} -result {ok 0}

test step-inside {a largest step of 0.1999 % is within 0.2 %} -body {
    set figures [figures_of step_01999]
    set step [dict get $figures step_max_pct]
    list [compare $figures {step_max_pct 0.1999 step_max_code 7 step_max_200u_pct 0.13}] [expr {$step <= 0.2}]
} -result {ok 1}

test step-outside {a largest step of 0.2001 % is beyond 0.2 %} -body {
    set figures [figures_of step_02001]
    set step [dict get $figures step_max_pct]
    list [compare $figures {step_max_pct 0.2001 step_max_code 7 step_max_100u_pct 0.2001}] [expr {$step <= 0.2}]
} -result {ok 0}

# extremes at the ends
# Each case holds a near miss at the other current and the other end.
test max-first {the largest step at code 0, at 100 uA} -body {
    compare [figures_of max_first] {
        step_max_pct 0.19  step_max_code 0  step_max_200u_pct 0.18  step_max_100u_pct 0.19
    }
} -result ok

test max-last {the largest step at code 14, at 200 uA} -body {
    compare [figures_of max_last] {
        step_max_pct 0.19  step_max_code 14  step_max_200u_pct 0.19  step_max_100u_pct 0.18
    }
} -result ok

test min-first {the smallest step at code 0, at 200 uA} -body {
    compare [figures_of min_first] {
        step_min_pct 0.06  step_min_code 0  step_min_200u_pct 0.06  step_min_100u_pct 0.08
    }
} -result ok

test min-last {the smallest step at code 14, at 100 uA} -body {
    compare [figures_of min_last] {
        step_min_pct 0.06  step_min_code 14  step_min_200u_pct 0.08  step_min_100u_pct 0.06
    }
} -result ok

# spans
# One current steps 0.13 % with code 8 at +0.02 % (up 0.93, down 1.02), the
# other 0.135 % with code 8 at -0.03 % (up 0.915, down 1.11).
test span-a {span_up least at 100 uA, span_down least at 200 uA} -body {
    compare [figures_of span_a] {
        span_up_pct 0.915  span_down_pct 1.02
        span_up_200u_pct 0.93  span_down_200u_pct 1.02  mid_200u_pct 0.02
        span_up_100u_pct 0.915  span_down_100u_pct 1.11  mid_100u_pct -0.03
    }
} -result ok

test span-b {span_up least at 200 uA, span_down least at 100 uA} -body {
    compare [figures_of span_b] {
        span_up_pct 0.915  span_down_pct 1.02
        span_up_200u_pct 0.915  span_down_200u_pct 1.11  mid_200u_pct -0.03
        span_up_100u_pct 0.93  span_down_100u_pct 1.02  mid_100u_pct 0.02
    }
} -result ok

# ties
# 100 uA comes first in the file, with 0.19 % at codes 4 and 11 and 0.1 % at
# 6 and 13. 200 uA has 0.19 % at code 2 and 0.1 % at code 1.
test ties {a tie names the first current in the file, then the lowest code} -body {
    set figures [figures_of ties]
    list [compare $figures {step_max_pct 0.19 step_max_code 4 step_min_pct 0.1 step_min_code 6}] \
        [lindex [dict keys $figures] 6]
} -result {ok step_max_100u_pct}

test extreme-direct {the first of equal steps is named despite rounding} -body {
    list [trim::extreme {0.1 0.19 0.13 0.19000000000001 0.1} 1] \
        [trim::extreme {0.1 0.19 0.13 0.19 0.09999999999999} -1]
} -result {{0.19 1} {0.1 0}}

test one-current {a table of one current gives its own figures only} -body {
    set figures [trim::figures [trim::table_of [file join $cases one_current trim.txt]]]
    list [compare $figures {step_max_pct 0.15 span_up_pct 1.05 span_down_pct 1.2}] [dict size $figures]
} -result {ok 11}

test one-current-run {the command refuses a table without the 200 uA rows} -body {
    failure one_current
} -match glob -result {1 {} 1 {error: */one_current/trim.txt: no rows for 200 uA}}

test print-digits {a figure just under a limit does not print as the limit} -body {
    figures::print {span_up_pct 0.8999996}
} -output "span_up_pct = 0.8999996\n"

# command line
test signoff-dir {SIGNOFF_DIR names the folder when no argument is given} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $cases monotonic]
} -body {
    lassign [run] code output
    list $code [lindex [split $output \n] 0]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {0 {step_max_pct = 0.16}}

test too-many-arguments {two folders fail} -body {
    run [file join $cases monotonic] [file join $cases ties]
} -match glob -result {1 {} 1 {error: too many arguments*}}

# refusals
test missing-file {a folder without trim.txt fails} -body {
    failure no_file
} -match glob -result {1 {} 1 {error: */no_file/trim.txt not found}}

test empty-file {an empty trim.txt fails} -body {
    failure empty
} -match glob -result {1 {} 1 {error: */empty/trim.txt is empty}}

test no-header {rows without a header line fail} -body {
    failure no_header
} -match glob -result {1 {} 1 {error: */trim.txt line 2: '200' is a number, the header line is missing}}

test header-only {a header without rows fails} -body {
    failure header_only
} -match glob -result {1 {} 1 {error: */trim.txt: no data rows under the header}}

test missing-column {a table without ratio_dev fails} -body {
    failure no_ratio
} -match glob -result {1 {} 1 {error: */trim.txt header: missing ratio_dev}}

test garbled {a non-numeric entry fails with its line and column} -body {
    failure garbled
} -match glob -result {1 {} 1 {error: */trim.txt line 7, column ratio_dev: '1.0e-0x4' is not a number}}

test field-count {a row with a missing field fails} -body {
    failure field_count
} -match glob -result {1 {} 1 {error: */trim.txt line 22: 4 fields for 5 columns}}

test short-group {15 entries for one current fail and name the missing code} -body {
    failure short_group
} -match glob -result {1 {} 1 {error: */trim.txt: 15 codes for 100 uA, 16 needed (missing 7)}}

test repeated-code {a code given twice for one current fails} -body {
    failure repeated
} -match glob -result {1 {} 1 {error: */trim.txt line 12: code 5 given twice for 200 uA, first on line 8}}

test code-16 {code 16 fails} -body {
    failure code_16
} -match glob -result {1 {} 1 {error: */trim.txt line 32: code 16 is not a whole number from 0 to 15}}

test code-half {code 2.5 fails} -body {
    failure code_half
} -match glob -result {1 {} 1 {error: */trim.txt line 5: code 2.5 is not a whole number from 0 to 15}}

test ia-zero {a zero ia_ua fails} -body {
    failure ia_zero
} -match glob -result {1 {} 1 {error: */trim.txt line 14: ia_ua is 0, must be positive}}

test ib-negative {a negative ib_ua fails} -body {
    failure ib_negative
} -match glob -result {1 {} 1 {error: */trim.txt line 21: ib_ua is -50.1, must be positive}}

test iin-zero {a zero iin_ua fails} -body {
    failure iin_zero
} -match glob -result {1 {} 1 {error: */trim.txt line 9: iin_ua is 0, must be positive}}

test same-label {two currents printed under one name fail} -body {
    failure same_label
} -match glob -result {1 {} 1 {error: */trim.txt: 200.4 uA and 200 uA both print as 200u}}

cleanupTests
