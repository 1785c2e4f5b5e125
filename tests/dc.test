# ------------------------------------------------------------------------------
# dc.test   Output compliance from the dc bench sweeps
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches halver dc.tcl]
set cases [file join $root tests cases dc]
set scratch [file join $root build tests dc]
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

# printed figure of a passing case
proc compliance {name} {
    lassign [failure $name] code output - errors
    if {$code != 0 || $errors ne ""} {
        error "exit $code: $errors"
    }
    if {![regexp {^compliance_v = (\S+)$} $output -> value]} {
        error "unexpected output '$output'"
    }
    return $value
}

# knee of a short sweep
# Three segments of 20 mV from 0.50 V, resistances in MOhm.
proc knee {resistances} {
    dc::knee test {0.50 0.52 0.54 0.56} [lmap value $resistances {expr {$value * 1e6}}]
}

test knee-all-high {every segment at 5 MOhm or more gives the bottom of the sweep} -body {
    knee {5 6 7}
} -result 0.50

test knee-first-low {a low first segment moves the knee to its upper end} -body {
    knee {4.9 6 7}
} -result 0.52

test knee-dip {a dip above a high segment moves the knee past the dip} -body {
    knee {6 4.9 7}
} -result 0.54

test knee-at-limit {a segment of exactly 5 MOhm holds} -body {
    knee {4.9 5 5}
} -result 0.52

test knee-top-low {a top segment below 5 MOhm fails} -body {
    knee {6 7 4.999}
} -returnCodes error -result {compliance.dat sweep test: the top segment from 0.54 V has 4.999 MOhm, below 5 MOhm, so the sweep never reaches it}

# figures through the script
# The cases are written by tests/cases/dc/make_cases.tcl, with 2 MOhm below
# the knee and 20 MOhm above it unless a case says otherwise.
test plain {knees of 0.54, 0.54, 0.52 and 0.52 V give 0.54 V} -body {
    compliance plain
} -result 0.54

test knee-064 {a segment of 4.99 MOhm from 0.62 V and 5 MOhm from 0.64 V give 0.64 V} -body {
    compliance knee_064
} -result 0.64

test knee-066 {a segment of 4.99 MOhm from 0.64 V and 5 MOhm from 0.66 V give 0.66 V} -body {
    compliance knee_066
} -result 0.66

test dip {a dip to 4 MOhm from 0.80 to 0.84 V above a knee at 0.56 V gives 0.84 V} -body {
    compliance dip
} -result 0.84

# the largest knee wins in every sweep
# Halves in both orders at each current and currents in both orders in each
# half, the other three knees unequal and lower.
test worst-a200 {half A at 200 uA sets the figure} -body {
    compliance worst_a200
} -result 0.6

test worst-b200 {half B at 200 uA sets the figure} -body {
    compliance worst_b200
} -result 0.6

test worst-a100 {half A at 100 uA sets the figure} -body {
    compliance worst_a100
} -result 0.6

test worst-b100 {half B at 100 uA sets the figure} -body {
    compliance worst_b100
} -result 0.6

test output-lines {one figure is printed and nothing else} -body {
    lrange [failure plain] 0 1
} -result {0 {compliance_v = 0.54}}

# never reaching the limit
test never {a sweep flat at 2 MOhm fails} -body {
    failure never
} -result {1 {} 1 {error: compliance.dat sweep b100: the top segment from 1.48 V has 2 MOhm, below 5 MOhm, so the sweep never reaches it}}

test top-low {a sweep high in the middle but 4.99 MOhm at the top fails} -body {
    failure top_low
} -result {1 {} 1 {error: compliance.dat sweep b100: the top segment from 1.48 V has 4.99 MOhm, below 5 MOhm, so the sweep never reaches it}}

# resolution guard
# With reltol 1e-7 and abstol 1e-15 the limit at the b100 segment from
# 1.00 V is 5.0074e-10 A. The step there is 1e-6 above or below it.
test guard-above {a step just above the limit passes} -body {
    compliance guard_above
} -result 0.56

test guard-below {a step just below the limit fails and names sweep and segment} -body {
    failure guard_below
} -result {1 {} 1 {error: compliance.dat sweep b100 segment 1.00 V: |di| = 5.007395e-10 A is below the resolution limit 5.0074e-10 A}}

test guard-shared {the guard is the shared one, which takes its limit and refuses below it} -body {
    list [figures::check_resolution here di 1.001e-7 1e-4 1e-5 1e-12] \
        [catch {figures::check_resolution here di 1.0009e-7 1e-4 1e-5 1e-12} message] $message
} -result {{} 1 {here: |di| = 1.0009e-07 A is below the resolution limit 1.001e-07 A}}

# command line
test signoff-dir {SIGNOFF_DIR names the folder when no argument is given} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $cases plain]
} -body {
    lrange [run] 0 1
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {0 {compliance_v = 0.54}}

test too-many-arguments {two folders fail} -body {
    run [file join $cases plain] [file join $cases dip]
} -match glob -result {1 {} 1 {error: too many arguments*}}

# refusals
test missing-file {a folder without compliance.dat fails} -body {
    failure no_file
} -match glob -result {1 {} 1 {error: */no_file/compliance.dat not found}}

test missing-tolerance {a folder without compliance_tolerance.txt fails} -body {
    failure no_tolerance
} -match glob -result {1 {} 1 {error: */no_tolerance/compliance_tolerance.txt not found}}

test garbled {a garbled current fails with its line and column} -body {
    failure garbled
} -match glob -result {1 {} 1 {error: */compliance.dat line 14, column i_a100: '1.0e-0x4' is not a number}}

test short-row {a row with a field missing fails} -body {
    failure short_row
} -match glob -result {1 {} 1 {error: */compliance.dat line 32: 8 fields for 9 columns}}

test no-b-half {a table without half B fails} -body {
    failure no_b_half
} -result {1 {} 1 {error: compliance.dat header: missing v_b200, i_b200, v_b100, i_b100}}

test no-100 {a table without the 100 uA sweeps fails} -body {
    failure no_100
} -result {1 {} 1 {error: compliance.dat header: missing v_a100, i_a100, v_b100, i_b100}}

test header-only {a header without rows fails} -body {
    failure header_only
} -result {1 {} 1 {error: compliance.dat sweep a200: 0 rows, 51 expected from 0.5 to 1.5 V in steps of 0.02 V}}

test grid-coarse {40 mV steps fail} -body {
    failure grid_coarse
} -result {1 {} 1 {error: compliance.dat sweep a200: 26 rows, 51 expected from 0.5 to 1.5 V in steps of 0.02 V}}

test grid-offset {a voltage off the grid fails} -body {
    failure grid_offset
} -result {1 {} 1 {error: compliance.dat sweep b100 data row 20: v_b100 is 0.739 V, 0.88 V expected}}

test falling {a current that falls over a segment fails} -body {
    failure falling
} -result {1 {} 1 {error: compliance.dat sweep b200 segment 0.90 V: di is -1e-09 A, the output current must rise with the voltage}}

test reltol-zero {a zero reltol fails} -body {
    failure reltol_zero
} -result {1 {} 1 {error: compliance_tolerance.txt: reltol must be positive}}

cleanupTests
