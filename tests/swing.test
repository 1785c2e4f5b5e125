# ------------------------------------------------------------------------------
# swing.test   Swing error prediction from output resistance
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root study second swing.tcl]
set cases [file join $root tests cases swing]
set scratch [file join $root build tests swing]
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

# case folders
# The dc logs are kept as run_log.txt because git ignores *.log. Each case is
# copied into a rout and a dc folder of its own, with the log as run.log.
proc folders {name} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir [file join $folder rout] [file join $folder dc]
    set source [file join $cases $name]
    if {![file isdirectory $source]} {
        error "case $source not found"
    }
    if {[file exists [file join $source rout.txt]]} {
        file copy [file join $source rout.txt] [file join $folder rout rout.txt]
    }
    if {[file exists [file join $source run_log.txt]]} {
        file copy [file join $source run_log.txt] [file join $folder dc run.log]
    }
    list [file join $folder rout] [file join $folder dc]
}

proc case {name} {
    run {*}[folders $name]
}

# printed figures as a dict
proc printed {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# figures against expected values, to 1e-5 relative
# The script prints six digits, so the tolerance is wider than the arithmetic.
proc compare {figures expected} {
    if {[dict keys $figures] ne [dict keys $expected]} {
        return "names [dict keys $figures]"
    }
    dict for {name value} $expected {
        set figure [dict get $figures $name]
        if {abs($figure - $value) > 1e-5 * abs($value)} {
            return "$name = $figure, expected $value"
        }
    }
    return ok
}

proc near {value expected} {
    if {abs($value - $expected) <= 1e-9 * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# current change
test change-flat {a flat 10 MOhm gives 80 nA over 0.8 V} -body {
    near [swing::current_change {{0.71 1e-7} {1.10 1e-7} {1.49 1e-7}} 0.70 1.50] 8e-8
} -result ok

# 20, 40 and 40 MOhm:
#   0.01 (50 n) + 0.39 (50 n + 25 n) / 2 + 0.39 (25 n + 25 n) / 2 + 0.01 (25 n)
#   = 0.5 n + 14.625 n + 9.75 n + 0.25 n = 25.125 nA
test change-trapezoids {trapezoids with flat ends over three slopes} -body {
    near [swing::current_change {{0.71 5e-8} {1.10 2.5e-8} {1.49 2.5e-8}} 0.70 1.50] 2.5125e-8
} -result ok

test change-low-end {the first conductance is held flat down to the low limit} -body {
    near [swing::current_change {{0.71 1.0} {1.10 0.0} {1.49 0.0}} 0.70 1.50] 0.205
} -result ok

test change-high-end {the last conductance is held flat up to the high limit} -body {
    near [swing::current_change {{0.71 0.0} {1.10 0.0} {1.49 1.0}} 0.70 1.50] 0.205
} -result ok

test change-order {midpoints out of order fail} -body {
    swing::current_change {{0.71 1e-7} {1.49 1e-7} {1.10 1e-7}} 0.70 1.50
} -returnCodes error -result {midpoint 1.1 V does not follow 1.49 V}

test change-outside {a midpoint beyond the high limit fails} -body {
    swing::current_change {{0.71 1e-7} {1.10 1e-7} {1.51 1e-7}} 0.70 1.50
} -returnCodes error -result {midpoint 1.51 V lies outside 0.7 to 1.5 V}

test change-empty {no slopes fail} -body {
    swing::current_change {} 0.70 1.50
} -returnCodes error -result {no slopes}

test effective {0.8 V over 25.125 nA is 31.8408 MOhm} -body {
    near [swing::effective {{0.71 5e-8} {1.10 2.5e-8} {1.49 2.5e-8}} 0.70 1.50] [expr {0.8 / 2.5125e-8}]
} -result ok

# prediction
test prediction-40 {40 MOhm gives 1.6 V / 4 kV, 0.04 %} -body {
    near [swing::prediction 40e6 50e6 0.70 1.50 100e-6] 0.04
} -result ok

test prediction-least {the smaller Rout sets the prediction in either order} -body {
    list [near [swing::prediction 50e6 40e6 0.70 1.50 100e-6] 0.04] \
        [near [swing::prediction 40e6 50e6 0.70 1.50 100e-6] 0.04]
} -result {ok ok}

# Half A falls to 20 MOhm at one end but is 39.67 MOhm over the swing, so
# half B, flat at 30 MOhm, sets the prediction.
test prediction-effective {the least effective Rout counts, not the least local one} -body {
    set third [expr {1 / 60e6}]
    set rout_a [swing::effective [list {0.71 5e-8} [list 1.10 $third] [list 1.49 $third]] 0.70 1.50]
    set rout_b [swing::effective [list [list 0.71 [expr {1 / 30e6}]] [list 1.10 [expr {1 / 30e6}]] [list 1.49 [expr {1 / 30e6}]]] 0.70 1.50]
    list [expr {$rout_a > $rout_b}] [near $rout_b 30e6] \
        [near [swing::prediction $rout_a $rout_b 0.70 1.50 100e-6] [expr {1.6 / 3000 * 100}]]
} -result {1 ok ok}

# ratio limits
test check-inside {ratios of 0.5, 1 and 2 pass} -body {
    list [swing::check 0.5] [swing::check 1.0] [swing::check 2.0]
} -result {{} {} {}}

test check-above {a ratio just above 2 fails} -body {
    swing::check 2.001
} -returnCodes error -result {predicted over measured swing error is 2.001, outside 0.5 to 2}

test check-below {a ratio just below 0.5 fails} -body {
    swing::check 0.499
} -returnCodes error -result {predicted over measured swing error is 0.499, outside 0.5 to 2}

# cases through the script
# Half A is 20, 40 and 40 MOhm (25.125 nA, 31.8408 MOhm, 0.05025 %), half B
# a flat 50 MOhm. Measured 0.04 %.
test within-a {half A sets the prediction, ratio 1.256} -body {
    lassign [case within_a] code output - errors
    list $code $errors [compare [printed $output] {
        rout_eff_a_mohm          31.8407960
        rout_eff_b_mohm          50
        swing_err_predicted_pct  0.05025
        swing_err_measured_pct   0.04
        swing_ratio              1.25625
    }]
} -result {0 {} ok}

# Half A is a flat 50 MOhm, half B 25, 50 and 100 MOhm (18.05 nA,
# 44.3213 MOhm, 0.0361 %). Measured 0.03 %.
test within-b {half B sets the prediction, ratio 1.203} -body {
    lassign [case within_b] code output - errors
    list $code $errors [compare [printed $output] {
        rout_eff_a_mohm          50
        rout_eff_b_mohm          44.3213296
        swing_err_predicted_pct  0.0361
        swing_err_measured_pct   0.03
        swing_ratio              1.2033333
    }]
} -result {0 {} ok}

# Half B as above, measured 0.018 %, so 0.0361 / 0.018 = 2.00556.
test over-two {half B lower and the prediction just over twice the measurement} -body {
    lassign [case over_two] code output - errors
    list $code [compare [printed $output] {
        rout_eff_a_mohm          50
        rout_eff_b_mohm          44.3213296
        swing_err_predicted_pct  0.0361
        swing_err_measured_pct   0.018
        swing_ratio              2.0055556
    }] $errors
} -result {1 ok {error: predicted over measured swing error is 2.00556, outside 0.5 to 2}}

# Half A as in within-a, measured 0.1006 %, so 0.05025 / 0.1006 = 0.49950.
test under-half {half A lower and the prediction just under half the measurement} -body {
    lassign [case under_half] code output - errors
    list $code [compare [printed $output] {
        rout_eff_a_mohm          31.8407960
        rout_eff_b_mohm          50
        swing_err_predicted_pct  0.05025
        swing_err_measured_pct   0.1006
        swing_ratio              0.4995030
    }] $errors
} -result {1 ok {error: predicted over measured swing error is 0.499503, outside 0.5 to 2}}

# Segments 4 to 6 at 5 MOhm belong to the 100 uA input and must be left out.
test extra-segments {segments beyond 3 do not enter the prediction} -body {
    lassign [case extra_segments] code output - errors
    list $code $errors [compare [printed $output] {
        rout_eff_a_mohm          31.8407960
        rout_eff_b_mohm          50
        swing_err_predicted_pct  0.05025
        swing_err_measured_pct   0.04
        swing_ratio              1.25625
    }]
} -result {0 {} ok}

# command line
test one-argument {a single folder fails} -body {
    run [file join $cases within_a]
} -result {1 {} 1 {error: usage: tclsh study/second/swing.tcl ROUT_FOLDER DC_FOLDER}}

test missing-folder {a folder that does not exist fails} -body {
    run [file join $cases within_a] [file join $cases nowhere]
} -match glob -result {1 {} 1 {error: folder */nowhere not found}}

# refusals
test no-rout {a rout folder without rout.txt fails} -body {
    case no_rout
} -match glob -result {1 {} 1 {error: */no_rout/rout/rout.txt not found}}

test no-log {a dc folder without run.log fails} -body {
    case no_log
} -match glob -result {1 {} 1 {error: */no_log/dc/run.log not found}}

test rout-garbled {a garbled value in rout.txt fails with its line} -body {
    case rout_garbled
} -match glob -result {1 {} 1 {error: */rout.txt line 11, a2_di: '5.000000000000e-1O' is not a number}}

test rout-missing-name {a rout.txt without b3_di fails} -body {
    case no_b3_di
} -result {1 {} 1 {error: rout.txt: missing b3_di}}

test rout-outside {a segment beyond 1.5 V fails} -body {
    case outside
} -result {1 {} 1 {error: midpoint 1.51 V lies outside 0.7 to 1.5 V}}

test rout-guard {a difference current below the resolution limit fails} -body {
    case guard
} -match glob -result {1 {} 1 {error: rout.txt half b segment 2: *below the resolution limit*}}

test swing-missing {a log without swing_err_pct fails} -body {
    case no_swing
} -match glob -result {1 {} 1 {error: */run.log: no swing_err_pct line}}

test swing-twice {a log with two swing_err_pct lines fails} -body {
    case swing_twice
} -match glob -result {1 {} 1 {error: */run.log: swing_err_pct given 2 times}}

test swing-garbled {a garbled swing_err_pct fails with its line} -body {
    case swing_garbled
} -match glob -result {1 {} 1 {error: */run.log line 11, swing_err_pct: '4.00000000O0e-02' is not a number}}

test swing-bad-line {a swing_err_pct line without the equals sign fails} -body {
    case swing_bad_line
} -match glob -result {1 {} 1 {error: */run.log line 11: 'swing_err_pct 4.0000000000e-02' is not 'swing_err_pct = number'}}

test swing-zero {a zero swing_err_pct fails} -body {
    case swing_zero
} -match glob -result {1 {} 1 {error: */run.log: swing_err_pct is 0 %, must be positive}}

cleanupTests
