# ------------------------------------------------------------------------------
# rout.test   Output resistance figures, resolution guard and refusals
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches halver rout.tcl]
set cases [file join $root tests cases rout]
set scratch [file join $root build tests rout]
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

# figures against expected values, to 1e-6 relative
proc compare {figures expected} {
    set names [dict keys $figures]
    if {$names ne [dict keys $expected]} {
        return "names $names"
    }
    dict for {name value} $expected {
        set figure [dict get $figures $name]
        if {abs($figure - $value) > 1e-6 * abs($value)} {
            return "$name = $figure, expected $value"
        }
    }
    return ok
}

# figures
# Every step is 20 mV, so rout_dc = 0.02 V / di. In MOhm by point:
#   a1 50 (zac 51, 2 %)   a2 80 (zac 80, 0 %)    a3 40 (zac 41, 2.5 %)
#   b1 50 (zac 49, 2 %)   b2 100 (zac 103, 3 %)  b3 25 (zac 25.5, 2 %)
test plain {hand-computed figures of six points} -body {
    compare [figures_of plain] {
        rout_dc_min_mohm   25
        rout_dc_a_min_mohm 40
        rout_dc_b_min_mohm 25
        rout_ac_min_mohm   25.5
        agree_pct          3
    }
} -result ok

#   a1 50 (1 %)   a2 10 (zac 10.2, 2 %)   a3 40 (1 %)
#   b1 50 (5 %)   b2 80 (0 %)             b3 40 (0 %)
test least-in-a {half A holds the least rout_dc, half B the worst agreement} -body {
    compare [figures_of least_a] {
        rout_dc_min_mohm   10
        rout_dc_a_min_mohm 10
        rout_dc_b_min_mohm 40
        rout_ac_min_mohm   10.2
        agree_pct          5
    }
} -result ok

#   a1 50 (0 %)   a2 80 (0 %)   a3 40 (4 %)
#   b1 50 (1 %)   b2 100 (1 %)  b3 12.5 (zac 12.625, 1 %)
test least-in-b {half B holds the least rout_dc, half A the worst agreement} -body {
    compare [figures_of least_b] {
        rout_dc_min_mohm   12.5
        rout_dc_a_min_mohm 40
        rout_dc_b_min_mohm 12.5
        rout_ac_min_mohm   12.625
        agree_pct          4
    }
} -result ok

test direct {the procs give the figures without the script} -body {
    compare [rout::figures [figures::values [file join $cases plain rout.txt]]] {
        rout_dc_min_mohm   25
        rout_dc_a_min_mohm 40
        rout_dc_b_min_mohm 25
        rout_ac_min_mohm   25.5
        agree_pct          3
    }
} -result ok

test output-lines {five figures are printed in order and nothing else} -body {
    lassign [run [file join $cases plain]] code output count errors
    list $code [lmap line [split $output \n] {lindex $line 0}] $errors
} -result {0 {rout_dc_min_mohm rout_dc_a_min_mohm rout_dc_b_min_mohm rout_ac_min_mohm agree_pct} {}}

# resolution guard
# With reltol 1e-5, abstol 1e-12 and i0 100 uA the limit is
# 100 (1e-9 + 1e-12) = 1.001e-7 A.
test guard-at {a di exactly at the limit passes} -body {
    lindex [failure guard_at] 0
} -result 0

test guard-above {a di just above the limit passes} -body {
    lindex [failure guard_above] 0
} -result 0

test guard-below {a di 1e-6 below the limit fails and names half and segment} -body {
    failure guard_below
} -result {1 {} 1 {error: rout.txt half a segment 2: |a2_di| = 1.000999e-07 A is below the resolution limit 1.001e-07 A}}

test guard-below-b3 {the guard names half B and segment 3} -body {
    failure guard_below_b3
} -match glob -result {1 {} 1 {error: rout.txt half b segment 3: *}}

test guard-direct {the guard proc takes the limit itself and refuses below it} -body {
    list [rout::check_resolution a1 1.001e-7 1e-4 1e-5 1e-12] \
        [catch {rout::check_resolution a1 1.0009e-7 1e-4 1e-5 1e-12}]
} -result {{} 1}

# command line
test signoff-dir {SIGNOFF_DIR names the folder when no argument is given} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $cases plain]
} -body {
    lrange [run] 0 1
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {0 {rout_dc_min_mohm = 25
rout_dc_a_min_mohm = 40
rout_dc_b_min_mohm = 25
rout_ac_min_mohm = 25.5
agree_pct = 3}}

test too-many-arguments {two folders fail} -body {
    run [file join $cases plain] [file join $cases least_a]
} -match glob -result {1 {} 1 {error: too many arguments*}}

# refusals
test missing-file {a folder without rout.txt fails} -setup {
    file mkdir [file join $scratch empty]
} -body {
    run [file join $scratch empty]
} -match glob -result {1 {} 1 {error: */rout.txt not found}}

test missing-name {a missing b3_zac fails} -body {
    failure no_b3_zac
} -result {1 {} 1 {error: rout.txt: missing b3_zac}}

test garbled {a garbled value fails with its line} -body {
    failure garbled
} -match glob -result {1 {} 1 {error: */rout.txt line 10, a2_i0: '1.0e-0x4' is not a number}}

test bad-line {a line that is not name = number fails} -body {
    failure bad_line
} -match glob -result {1 {} 1 {error: */rout.txt line 3: 'a1_v0 3.000000e-01' is not 'name = number'}}

test v-equal {v1 equal to v0 fails} -body {
    failure v_equal
} -result {1 {} 1 {error: rout.txt a1: a1_v1 - a1_v0 is 0 V, must be positive}}

test v-reversed {v1 below v0 fails} -body {
    failure v_reversed
} -result {1 {} 1 {error: rout.txt b2: b2_v1 - b2_v0 is -0.02 V, must be positive}}

test di-negative {a current falling with the voltage fails} -body {
    failure di_negative
} -match glob -result {1 {} 1 {error: rout.txt b1: b1_di is -4e-10 A*}}

test zac-zero {a zero impedance fails} -body {
    failure zac_zero
} -result {1 {} 1 {error: rout.txt a3: a3_zac is 0 ohm, must be positive}}

test reltol-zero {a zero reltol fails} -body {
    failure reltol_zero
} -result {1 {} 1 {error: rout.txt: reltol must be positive}}

# second input current
# Segments 4 to 6 repeat the voltages at 100 uA. There b5 is 10 MOhm with
# zac 10.2 MOhm (2 %), below every point at 200 uA.
test second-current {a point at the second input current sets the least} -body {
    compare [figures_of second_current] {
        rout_dc_min_mohm   10
        rout_dc_a_min_mohm 40
        rout_dc_b_min_mohm 10
        rout_ac_min_mohm   10.2
        agree_pct          3
    }
} -result ok

test second-current-short {a segment printed for one half only fails} -body {
    lassign [failure second_current_short] code output count errors
    list $code $output $count [string match {*missing b6_v0, b6_v1, b6_i0, b6_di, b6_zac*} $errors]
} -result {1 {} 1 1}

cleanupTests
