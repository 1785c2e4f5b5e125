# ------------------------------------------------------------------------------
# trim_hand.test   Trim bench against the hand calculation
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root study second trim.tcl]
set scratch [file join $root build tests trim_hand]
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

proc near {value expected} {
    if {abs($value - $expected) <= 1e-9 * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# made-up inputs
# The cells carry 80 nA at 200 uA and 40 nA at 100 uA. The bench starts as
# the hand values and has single entries replaced.
set cases [list [dict create iin 200e-6 trim_cell 80e-9] [dict create iin 100e-6 trim_cell 40e-9]]
set hand [trim_hand::hand $cases]

proc bench {args} {
    global hand
    set bench $hand
    foreach {label code value} $args {
        dict set bench $label $code $value
    }
    return $bench
}

proc scaled {label code factor} {
    global hand
    bench $label $code [expr {$factor * [dict get $hand $label $code]}]
}

proc verdict {bench} {
    global hand
    if {[catch {trim_hand::check [trim_hand::compare $hand $bench]} message]} {
        return $message
    }
    return pass
}

# bench file of the hand values, with rows left out or replaced
# Each extra argument is a pair of current and code to drop, or a row to
# write in its place when it has five fields.
proc bench_file {name factor args} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set lines {"iin_ua code ia_ua ib_ua ratio_dev"}
    foreach current {200 100} cell {80e-9 40e-9} {
        for {set code 0} {$code < 16} {incr code} {
            set row ""
            foreach change $args {
                if {[lrange $change 0 1] eq [list $current $code]} {
                    set row [expr {[llength $change] == 5 ? $change : "-"}]
                }
            }
            if {$row eq "-"} {
                continue
            }
            if {$row eq ""} {
                set moved [expr {(2.0 * $code - 16) * $cell}]
                set ia [expr {($current * 1e-6 + $moved) / 2.0}]
                set ib [expr {($current * 1e-6 - $moved) / 2.0}]
                set row [list $current $code [expr {$ia * 1e6}] [expr {$ib * 1e6}] \
                    [expr {$factor * ($ia / $ib - 1)}]]
            }
            lappend lines [join $row]
        }
    }
    set handle [open [file join $folder trim.txt] w]
    puts $handle [join $lines \n]
    close $handle
    return $folder
}

proc file_verdict {folder} {
    global hand
    set bench [trim_hand::by_code [trim::table_of [file join $folder trim.txt]]]
    if {[catch {trim_hand::check [trim_hand::compare $hand $bench]} message]} {
        return $message
    }
    return pass
}

# hand values
# 200 uA, 80 nA: Ia - Ib at code 15 is 14 x 80 nA = 1.12 uA, so Ib is
# (200 - 1.12) / 2 = 99.44 uA and the deviation 1.12 / 99.44.
test hand-15 {code 15 at 200 uA and 80 nA} -body {
    near [trim_hand::deviation 15 80e-9 200e-6] [expr {100 * 2 * 14 * 80e-9 / (200e-6 - 14 * 80e-9)}]
} -result ok

test hand-15-figure {code 15 at 200 uA and 80 nA is 1.126307 %} -body {
    near [trim_hand::deviation 15 80e-9 200e-6] [expr {100 * 1.12 / 99.44}]
} -result ok

# Ia - Ib at code 0 is -16 x 80 nA = -1.28 uA, Ib = 100.64 uA.
test hand-0 {code 0 at 200 uA and 80 nA} -body {
    near [trim_hand::deviation 0 80e-9 200e-6] [expr {-100 * 1.28 / 100.64}]
} -result ok

test hand-8 {code 8 is exactly 0} -body {
    trim_hand::deviation 8 80e-9 200e-6
} -result 0.0

# 100 uA, 40 nA: 0.56 uA over 49.72 uA.
test hand-100 {code 15 at 100 uA and 40 nA} -body {
    near [trim_hand::deviation 15 40e-9 100e-6] [expr {100 * 0.56 / 49.72}]
} -result ok

test hand-cases {sizing cases give both currents at codes 0, 8 and 15} -body {
    list [dict keys $hand] [dict keys [dict get $hand 200]] [dict keys [dict get $hand 100]] \
        [near [dict get $hand 200 0] [expr {-100 * 1.28 / 100.64}]] \
        [near [dict get $hand 100 0] [expr {-100 * 0.64 / 50.32}]] \
        [dict get $hand 100 8]
} -result {{200 100} {0 8 15} {0 8 15} ok ok 0.0}

test hand-no-cell {a sizing case without trim_cell fails} -body {
    trim_hand::hand [list [dict create iin 200e-6]]
} -returnCodes error -result {sizing case without trim_cell}

test hand-twice {two sizing cases at one current fail} -body {
    trim_hand::hand [list [lindex $cases 0] [lindex $cases 0]]
} -returnCodes error -result {sizing cases give 200 uA twice}

test hand-empty-ib {a cell current that leaves no Ib fails} -body {
    trim_hand::deviation 15 20e-6 200e-6
} -returnCodes error -match glob -result {code 15: Ib is *}

# tolerance at codes 0 and 15, both currents
test equal {the hand values themselves pass} -body {
    verdict $hand
} -result pass

test above-inside {4.9 % above the hand value passes} -body {
    list [verdict [scaled 200 15 1.049]] [verdict [scaled 200 0 1.049]] \
        [verdict [scaled 100 15 1.049]] [verdict [scaled 100 0 1.049]]
} -result {pass pass pass pass}

test below-inside {4.9 % below the hand value passes} -body {
    list [verdict [scaled 200 15 0.951]] [verdict [scaled 200 0 0.951]] \
        [verdict [scaled 100 15 0.951]] [verdict [scaled 100 0 0.951]]
} -result {pass pass pass pass}

test above-outside {5.1 % above the hand value fails} -body {
    verdict [scaled 200 15 1.051]
} -match glob -result {bench and hand differ: 200 uA code 15: bench 1.18375 % is 5.1 % off hand 1.12631 %, limit 5 %}

test above-outside-0 {5.1 % above the hand value at code 0 fails} -body {
    verdict [scaled 100 0 1.051]
} -match glob -result {bench and hand differ: 100 uA code 0: bench -1.33* % is 5.1 % off hand -1.27* %, limit 5 %}

test below-outside {5.1 % below the hand value fails} -body {
    list [verdict [scaled 200 0 0.949]] [verdict [scaled 100 15 0.949]]
} -match glob -result {{bench and hand differ: 200 uA code 0: * is 5.1 % off *} {bench and hand differ: 100 uA code 15: * is 5.1 % off *}}

# wrong sense and factor of 2
test swapped-one {a bench of opposite sign at code 15 fails} -body {
    verdict [scaled 200 15 -1]
} -result {bench and hand differ: 200 uA code 15: bench -1.12631 % against hand 1.12631 %, not the same sign}

test swapped-all {a bench with every sign swapped fails at codes 0 and 15} -body {
    set bench $hand
    foreach label {200 100} {
        foreach code {0 15} {
            dict set bench $label $code [expr {-[dict get $hand $label $code]}]
        }
    }
    regexp -all {not the same sign} [verdict $bench]
} -result 4

test swapped-codes {a bench with codes 0 and 15 exchanged fails} -body {
    verdict [bench 200 0 [dict get $hand 200 15] 200 15 [dict get $hand 200 0]]
} -match glob -result {bench and hand differ: 200 uA code 0: * not the same sign; 200 uA code 15: * not the same sign}

test zero-bench {a zero bench deviation at code 15 fails} -body {
    verdict [bench 100 15 0.0]
} -match glob -result {*100 uA code 15: bench 0 % against hand * not the same sign}

test twice {a bench twice the hand value fails} -body {
    list [verdict [scaled 200 15 2.0]] [verdict [scaled 100 0 2.0]]
} -match glob -result {{*200 uA code 15: * is 100 % off *} {*100 uA code 0: * is 100 % off *}}

test half {a bench half the hand value fails} -body {
    verdict [scaled 200 0 0.5]
} -match glob -result {*200 uA code 0: * is 50 % off *}

# code 8
test middle-inside {code 8 at 0.009 % either way passes} -body {
    list [verdict [bench 200 8 0.009]] [verdict [bench 200 8 -0.009]] \
        [verdict [bench 100 8 0.009]] [verdict [bench 100 8 -0.009]]
} -result {pass pass pass pass}

test middle-outside {code 8 at 0.011 % fails} -body {
    verdict [bench 200 8 0.011]
} -result {bench and hand differ: 200 uA code 8: bench 0.011 % is beyond 0.01 %}

test middle-outside-negative {code 8 at -0.011 % fails} -body {
    verdict [bench 100 8 -0.011]
} -result {bench and hand differ: 100 uA code 8: bench -0.011 % is beyond 0.01 %}

# rows
test rows {rows hold current, code, hand, bench, difference and failure} -body {
    set rows [trim_hand::compare $hand [scaled 200 15 1.051]]
    set row [lindex $rows 2]
    list [llength $rows] [lrange $row 0 1] [near [lindex $row 4] [expr {0.051 * [lindex $row 2]}]] \
        [expr {[lindex $row end] ne ""}] [lsort -unique [lmap row [lreplace $rows 2 2] {lindex $row end}]]
} -result {6 {200 15} ok 1 {{}}}

test all-failures {every failing entry is named} -body {
    verdict [bench 200 8 0.02 100 15 0.0 100 0 -2.0]
} -match glob -result {bench and hand differ: 200 uA code 8: *; 100 uA code 0: *; 100 uA code 15: *}

# missing and garbled entries
test bench-no-code {a bench without code 15 fails} -body {
    set bench $hand
    dict unset bench 100 15
    trim_hand::compare $hand $bench
} -returnCodes error -result {bench: no code 15 at 100 uA}

test hand-no-code {a hand dict without code 0 fails} -body {
    set short $hand
    dict unset short 200 0
    trim_hand::compare $short $hand
} -returnCodes error -result {hand: no code 0 at 200 uA}

test bench-no-current {a bench without 100 uA fails} -body {
    trim_hand::compare $hand [dict remove $hand 100]
} -returnCodes error -result {bench: no 100 uA}

test hand-no-current {a hand dict without 200 uA fails} -body {
    trim_hand::compare [dict remove $hand 200] $hand
} -returnCodes error -result {hand: no 200 uA}

test bench-garbled {a non-numeric bench value fails} -body {
    trim_hand::compare $hand [bench 200 8 1.2e-3x]
} -returnCodes error -result {bench: code 8 at 200 uA is '1.2e-3x', not a number}

test hand-garbled {a non-numeric hand value fails} -body {
    set garbled $hand
    dict set garbled 100 15 NaN
    trim_hand::compare $garbled $hand
} -returnCodes error -result {hand: code 15 at 100 uA is 'NaN', not a number}

test bench-empty {an empty bench fails} -body {
    trim_hand::compare $hand {}
} -returnCodes error -result {bench: no 200 uA}

# bench files through the shared reader
test file-pass {a trim.txt of the hand values passes} -body {
    file_verdict [bench_file exact 1.0]
} -result pass

test file-swapped {a trim.txt with the sense swapped fails} -body {
    file_verdict [bench_file swapped -1.0]
} -match glob -result {bench and hand differ: 200 uA code 0: * not the same sign; *}

test file-twice {a trim.txt at twice the hand values fails} -body {
    file_verdict [bench_file twice 2.0]
} -match glob -result {bench and hand differ: 200 uA code 0: * is 100 % off *}

# command line
# Each of these fails on the bench file, before ngspice is started.
test usage {no folder fails} -body {
    run
} -result {1 {} 1 {error: usage: tclsh study/second/trim.tcl TRIM_FOLDER}}

test missing-folder {a folder that does not exist fails} -body {
    run [file join $scratch nowhere]
} -match glob -result {1 {} 1 {error: folder */nowhere not found}}

test missing-file {a folder without trim.txt fails} -body {
    set folder [file join $scratch no_file]
    file delete -force $folder
    file mkdir $folder
    run $folder
} -match glob -result {1 {} 1 {error: */no_file/trim.txt not found}}

test file-no-code {a trim.txt without code 15 at 100 uA fails} -body {
    run [bench_file no_code 1.0 {100 15}]
} -match glob -result {1 {} 1 {error: */trim.txt: 15 codes for 100 uA, 16 needed (missing 15)}}

test file-no-current {a trim.txt without 100 uA fails} -body {
    set folder [bench_file no_current 1.0 {*}[lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {list 100 $code}]]
    file_verdict $folder
} -result {bench: no 100 uA}

test file-garbled {a non-numeric ratio_dev in trim.txt fails} -body {
    run [bench_file garbled 1.0 {200 8 100 100 1.5O-06}]
} -match glob -result {1 {} 1 {error: */trim.txt line 10, column ratio_dev: '1.5O-06' is not a number}}

cleanupTests
