# ------------------------------------------------------------------------------
# settle.test   Settle bench figures, parsing and refusals
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches halver settle.tcl]
set cases [file join $root tests cases settle]
set scratch [file join $root build tests settle]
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
proc figures_of {folder} {
    lassign [run $folder] code output - errors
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
    global cases
    dict get [figures_of [file join $cases $name]] $figure
}

proc near {value expected {tolerance 1e-6}} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

# band crossings of one half after the edge, with the first entry in ns
proc band_changes {name column} {
    global cases
    set table [figures::table [file join $cases $name settle.dat]]
    set outside 1
    set changes {0 0}
    set first ""
    foreach time [dict get $table time] current [dict get $table $column] {
        set now [expr {abs($current - 100e-6) > 100e-9}]
        if {$time > 100.5e-9 && $now != $outside} {
            lset changes $now [expr {[lindex $changes $now] + 1}]
            if {$first eq ""} {
                set first [format %.6g [expr {$time * 1e9}]]
            }
        }
        set outside $now
    }
    list {*}$changes $first
}

# parsing
test table-columns {the header names the columns, the note line is skipped} -body {
    set table [figures::table [file join $cases coarse settle.dat]]
    list [dict keys $table] [llength [dict get $table time]]
} -result {{time isink ia ib v(in)} 15}

test values-extra {comments and names not asked for are read and left alone} -body {
    figures::values [file join $cases monotone settle_final.txt]
} -result {ia_final 0.0001 ib_final 0.0001 in_final 0.6}

test number-forms {signed, upper-case exponent and bare fraction are numbers} -body {
    lmap text {-1.5E-3 .5 +2 1.000000012340e-04} {figures::number $text here}
} -result {-0.0015 0.5 2.0 0.000100000001234}

test number-garbled {a garbled exponent is not a number} -body {
    figures::number 1.0e-0x4 here
} -returnCodes error -result {here: '1.0e-0x4' is not a number}

test number-tcl-forms {hex, NaN and Inf are not taken} -body {
    lmap text {0x10 NaN Inf nan} {catch {figures::number $text here}}
} -result {1 1 1 1}

test print-checks-first {a figure that is not finite stops the print before any line} -body {
    list [catch {figures::print {settle_a_ns 1.0 settle_b_ns Inf}} message] $message
} -output {} -result {1 {figure settle_b_ns is 'Inf', not a finite number}}

# 50 % point
test edge-interpolated {t50 lies between the two samples around the crossing} -body {
    near [settle::edge {0 1e-9 2e-9 3e-9} {1e-4 1.2e-4 1.8e-4 2e-4}] 1.5e-9 1e-21
} -result ok

test edge-first-crossing {the first crossing counts when isink crosses twice} -body {
    near [settle::edge {0 1e-9 2e-9 3e-9 4e-9} {1e-4 2e-4 1e-4 2e-4 2e-4}] 0.5e-9 1e-21
} -result ok

# settling figures
# Each half approaches 100 uA as 50 uA exp(-t/100 ns), so it is 0.1 uA away at
# 100 ns ln 500 = 621.5 ns after t50 (722.0 ns). Samples are 20 ns apart there,
# so the last one outside is at 721 ns, and 721 - 100.5 = 620.5 ns.
test monotone {a first-order entry settles at the last sample outside the band} -body {
    set figures [figures_of [file join $cases monotone]]
    lmap name {settle_a_ns settle_b_ns settle_ns} {near [dict get $figures $name] [expr {721 - 100.5}]}
} -result {ok ok ok}

# The last swing beyond 0.1 uA peaks 900 ns after t50, where the envelope is
# 50 uA exp(-6) = 0.124 uA. The sample at 1001 ns is outside, 1021 ns inside.
test ringing-last-exit {ringing settles at the last exit, not the first entry} -body {
    list {*}[band_changes ringing ia] [near [figure ringing settle_ns] [expr {1001 - 100.5}]]
} -result {4 3 881 ok}

test drift {an output that enters and then drifts out settles at the stop time} -body {
    set table [figures::table [file join $cases drift settle.dat]]
    set row [lsearch -exact -real [dict get $table time] 421e-9]
    set entered [expr {abs([lindex [dict get $table ia] $row] - 100e-6) <= 100e-9}]
    list $entered [near [figure drift settle_ns] 2999.5]
} -result {1 ok}

test never {an output that never enters settles at the stop time} -body {
    set figures [figures_of [file join $cases never]]
    list [near [dict get $figures settle_a_ns] 2999.5] [near [dict get $figures settle_ns] 2999.5]
} -result {ok ok}

# Half A enters the band at 722 ns, then leaves it from 2000.5 to 2050.5 ns
# (1900 to 1950 ns after t50). Only tail samples, 20 ns apart, fall there,
# and the last one outside is at 2041 ns.
test late-exit-tail {an exit seen only in the tail settles at that tail sample} -body {
    set late [figure late_exit settle_ns]
    list [near $late [expr {2041 - 100.5}]] [expr {$late > 1000}]
} -result {ok 1}

# A tail sample at 741 ns holds ia at 90 uA and v(in) at 0.1 V.
test tail-inside {tail samples inside the span of settle.dat are not used} -body {
    set figures [figures_of [file join $cases tail_inside]]
    list [near [dict get $figures settle_ns] [expr {701 - 100.5}]] \
        [expr {[dict get $figures in_min_v] == [figure coarse in_min_v]}]
} -result {ok 1}

test entry-999-1001 {entries 999 and 1001 ns after t50 fall either side of 1000 ns} -body {
    set early [figure entry_999 settle_ns]
    set late [figure entry_1001 settle_ns]
    list [near $early 999] [near $late 1001] [expr {$early < 1000}] [expr {$late > 1000}]
} -result {ok ok 1 1}

# Half B approaches with 60 ns, 0.1 uA away at 372.9 ns, so its last outside
# sample is at 461 ns (360.5 ns after t50).
test a-slower {settle_ns is half A when A is slower} -body {
    set figures [figures_of [file join $cases a_slower]]
    lmap name {settle_a_ns settle_b_ns settle_ns} {near [dict get $figures $name] [dict get {settle_a_ns 620.5 settle_b_ns 360.5 settle_ns 620.5} $name]}
} -result {ok ok ok}

test b-slower {settle_ns is half B when B is slower} -body {
    set figures [figures_of [file join $cases b_slower]]
    lmap name {settle_a_ns settle_b_ns settle_ns} {near [dict get $figures $name] [dict get {settle_a_ns 360.5 settle_b_ns 620.5 settle_ns 620.5} $name]}
} -result {ok ok ok}

test coarse {the control case for the refusals passes} -body {
    near [figure coarse settle_ns] [expr {701 - 100.5}]
} -result ok

# input low point
test in-min-dip {in_min_v is the bottom of the dip at t50} -body {
    near [figure monotone in_min_v] 0.5
} -result ok

test in-min-first {the lowest v(in) in the first row is found} -body {
    near [figure in_min_first in_min_v] 0.25
} -result ok

test in-min-last {the lowest v(in) in the last row is found} -body {
    near [figure in_min_last in_min_v] 0.2
} -result ok

test in-min-tail {the lowest v(in) in the last row of the tail is found} -body {
    near [figure in_min_tail in_min_v] 0.15
} -result ok

# command line
test output-lines {four figures are printed in order and nothing else} -body {
    lassign [run [file join $cases monotone]] code output count errors
    list $code [lmap line [split $output \n] {lindex $line 0}] $errors
} -result {0 {settle_a_ns settle_b_ns settle_ns in_min_v} {}}

test signoff-dir {SIGNOFF_DIR names the folder when no argument is given} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $cases a_slower]
} -body {
    lrange [run] 0 1
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {0 {settle_a_ns = 620.5
settle_b_ns = 360.5
settle_ns = 620.5
in_min_v = 0.5}}

test argument-first {the argument takes precedence over SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $cases no_dat]
} -body {
    lindex [run [file join $cases b_slower]] 0
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result 0

test no-folder-given {no argument and no SIGNOFF_DIR fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    run
} -cleanup {
    array set ::env $saved
} -match glob -result {1 {} 1 {error: no input folder*}}

# refusals
test missing-folder {a folder that does not exist fails} -body {
    run [file join $cases nowhere]
} -match glob -result {1 {} 1 {error: folder */nowhere not found}}

test missing-dat {a missing settle.dat fails} -body {
    failure no_dat
} -match glob -result {1 {} 1 {error: */settle.dat not found}}

test missing-final {a missing settle_final.txt fails} -body {
    failure no_final
} -match glob -result {1 {} 1 {error: */settle_final.txt not found}}

test empty-dat {an empty settle.dat fails} -body {
    failure empty
} -match glob -result {1 {} 1 {error: */settle.dat is empty}}

test garbled-number {a garbled number fails with its line and column} -body {
    failure garbled
} -match glob -result {1 {} 1 {error: */settle.dat line 12, column ib: '1.0e-0x4' is not a number}}

test infinite-number {a number beyond double range fails} -body {
    failure infinite
} -match glob -result {1 {} 1 {error: */settle.dat line 12, column ib: '1.0e+999' is not finite}}

test short-row {a row with a missing column fails} -body {
    failure short_row
} -match glob -result {1 {} 1 {error: */settle.dat line 12: 4 fields for 5 columns}}

test header-without-ib {a header without ib fails} -body {
    failure no_ib
} -result {1 {} 1 {error: settle.dat header: missing ib}}

test time-back {time going back fails} -body {
    failure time_back
} -match glob -result {1 {} 1 {error: settle.dat data row 10: time * does not follow *}}

test time-equal {a repeated time fails} -body {
    failure time_equal
} -match glob -result {1 {} 1 {error: settle.dat data row 10: time 6.01e-07 s does not follow 6.01e-07 s}}

test one-row {a single data row fails} -body {
    failure one_row
} -match glob -result {1 {} 1 {error: settle.dat: too few data rows (1)*}}

test no-header {rows without a header line fail} -body {
    failure no_header
} -match glob -result {1 {} 1 {error: */settle.dat line 2: '0.00000000e+00' is a number, the header line is missing}}

test repeated-column {a column named twice fails} -body {
    failure repeated
} -match glob -result {1 {} 1 {error: */settle.dat line 2: a column name is repeated in the header}}

test flat-sink {a flat isink has no edge and fails} -body {
    failure flat
} -match glob -result {1 {} 1 {error: settle.dat column isink: * not a rising step*}}

test small-step {a 5 % step of isink fails} -body {
    failure small_step
} -match glob -result {1 {} 1 {error: settle.dat column isink: 0.0001 A to 0.000105 A is not a rising step*}}

test ib-final-zero {ib_final = 0 fails} -body {
    failure ib_zero
} -result {1 {} 1 {error: settle_final.txt: ib_final is zero}}

test ib-final-missing {a settle_final.txt without ib_final fails} -body {
    failure no_ib_final
} -result {1 {} 1 {error: settle_final.txt: missing ib_final}}

test final-garbled-line {a line that is not name = number fails} -body {
    failure final_garbled
} -match glob -result {1 {} 1 {error: */settle_final.txt line 3: 'ib_final 1.000000000000e-04' is not 'name = number'}}

test final-twice {a final given twice fails} -body {
    failure final_twice
} -match glob -result {1 {} 1 {error: */settle_final.txt line 5: ia_final given twice}}

test no-step {a half never outside the band fails} -body {
    failure no_step
} -match glob -result {1 {} 1 {error: settle.dat column ia: never outside the band*}}

test output-leads {a half settled before the input edge fails} -body {
    failure leads
} -match glob -result {1 {} 1 {error: settle.dat column ia: last sample outside the band is at 0 s, before the edge*}}

# tail refusals
test missing-tail {a missing settle_tail.dat fails} -body {
    failure no_tail
} -match glob -result {1 {} 1 {error: */settle_tail.dat not found}}

test empty-tail {an empty settle_tail.dat fails} -body {
    failure tail_empty
} -match glob -result {1 {} 1 {error: */settle_tail.dat is empty}}

test garbled-tail {a garbled number in the tail fails with its line and column} -body {
    failure tail_garbled
} -match glob -result {1 {} 1 {error: */settle_tail.dat line 12, column ia: '1.0e-0x4' is not a number}}

test tail-without-ia {a tail without ia fails} -body {
    failure tail_no_ia
} -result {1 {} 1 {error: settle_tail.dat header: missing ia}}

test tail-time-back {time going back in the tail fails} -body {
    failure tail_back
} -result {1 {} 1 {error: settle_tail.dat data row 10: time 1.81e-07 s does not follow 2.01e-07 s}}

test tail-short {a tail that ends before settle.dat fails} -body {
    failure tail_short
} -result {1 {} 1 {error: settle_tail.dat: last time 1.101e-06 s does not reach past the end of settle.dat at 1.2e-06 s}}

test tail-same-end {a tail that ends with settle.dat fails} -body {
    failure tail_end
} -result {1 {} 1 {error: settle_tail.dat: last time 1.2e-06 s does not reach past the end of settle.dat at 1.2e-06 s}}

test tail-gap {a tail that starts after the end of settle.dat fails} -body {
    failure tail_gap
} -result {1 {} 1 {error: settle_tail.dat: first time 1.301e-06 s is after the end of settle.dat at 1.2e-06 s}}

cleanupTests
