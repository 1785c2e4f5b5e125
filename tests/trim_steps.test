# ------------------------------------------------------------------------------
# trim_steps.test   Trim steps over Monte Carlo samples
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set runs [file join $here cases trim_steps runs]
source [file join [file dirname $here] study trim steps.tcl]

proc verdict {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return pass
}

proc rounded {values} {
    lmap value $values {format %.6f $value}
}

proc corner {name count} {
    global runs
    steps::read_samples [steps::sample_folders $runs $name $count]
}

# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

test samples-order {folders come in sample order} -body {
    lmap path [steps::sample_folders $runs narrow 3] {file tail $path}
} -result {narrow_sample_1 narrow_sample_2 narrow_sample_3}

test samples-short {a count beyond the samples there fails} -body {
    verdict {steps::sample_folders $runs narrow 4}
} -match glob -result {error: narrow: sample 4 of 4 not found in * (3 found)}

test samples-gap {a missing sample fails} -body {
    verdict {steps::sample_folders $runs gap 3}
} -match glob -result {error: gap: sample 2 of 3 not found in *}

test samples-no-folder {a missing folder fails} -body {
    verdict {steps::sample_folders [file join $runs none] narrow 3}
} -match glob -result {error: folder * not found}

test samples-lost-current {a sample without its 100 uA rows fails} -body {
    verdict {corner lost 2}
} -match glob -result {error: *: no rows for 100 uA}

test samples-garbled {a sample with a value that is not a number fails} -body {
    string match "error: *" [verdict {corner garbled 2}]
} -result 1

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

# code 7 to 8 is 0.15, 0.16 and 0.17 %: mean 0.16, sigma 0.01
test transition-hand {the code 7 to 8 step over three samples} -body {
    set figures [steps::transitions [dict get [corner narrow 3] 200]]
    rounded [lindex [dict get $figures steps] 7]
} -result {0.160000 0.010000}

test transition-plain {the other steps have no spread} -body {
    set figures [steps::transitions [dict get [corner narrow 3] 100]]
    rounded [lindex [dict get $figures steps] 3]
} -result {0.160000 0.000000}

# span up is 7 x 0.16 plus the offset, span down 8 x 0.16
test spans {spans up and down} -body {
    set figures [steps::transitions [dict get [corner narrow 3] 200]]
    list [rounded [dict get $figures up]] [rounded [dict get $figures down]]
} -result {{1.120000 0.010000} {1.280000 0.000000}}

# from code 8 both spans lose the offset: 7 x 0.16 and 8 x 0.16 exactly
test spans-from-mid {spans about code 8} -body {
    set figures [steps::transitions [dict get [corner narrow 3] 200]]
    list [rounded [dict get $figures up_mid]] [rounded [dict get $figures down_mid]]
} -result {{1.120000 0.000000} {1.280000 0.010000}}

test mean-sigma-one {one sample gives no sigma and fails} -body {
    verdict {stats::mean_sigma {0.16}}
} -result {error: 1 samples, at least 2 needed for a sigma}

test switched {cells switched by each transition} -body {
    lmap code {0 1 3 7 11 14} {steps::switched $code}
} -result {1 3 7 15 7 1}

# ------------------------------------------------------------------------------
# Worst transition
# ------------------------------------------------------------------------------

test worst-first {the larger mean plus three sigma and the smaller mean less three sigma, first} -body {
    set worst [steps::worst {{0.16 0.01} {0.17 0.005}}]
    list [format %.3f [dict get $worst high]] [dict get $worst high_code] \
        [format %.3f [dict get $worst low]] [dict get $worst low_code]
} -result {0.190 0 0.130 0}

test worst-second {the same rows in the other order} -body {
    set worst [steps::worst {{0.17 0.005} {0.16 0.01}}]
    list [dict get $worst high_code] [dict get $worst low_code]
} -result {1 1}

test worst-split {a larger mean with a smaller sigma takes the high end only} -body {
    list [dict get [steps::worst {{0.15 0.01} {0.17 0.005}}] high_code] \
        [dict get [steps::worst {{0.15 0.01} {0.17 0.005}}] low_code] \
        [dict get [steps::worst {{0.17 0.005} {0.15 0.01}}] high_code] \
        [dict get [steps::worst {{0.17 0.005} {0.15 0.01}}] low_code]
} -result {1 0 0 1}

# Values are exact in binary, so the tied ends are equal to the last bit:
# 0.125 + 3 x 0.015625 = 0.171875 and 0.125 - 3 x 0.015625 = 0.078125.
test worst-tie {a tie at either end goes to the first code, in both orders} -body {
    set rows {{0.125 0.015625} {0.171875 0} {0.078125 0}}
    lmap order [list $rows [lreverse $rows]] {
        set worst [steps::worst $order]
        list [dict get $worst high_code] [dict get $worst low_code]
    }
} -result {{0 0} {1 0}}

test worst-empty {no transitions fail} -body {
    verdict {steps::worst {}}
} -result {error: no transitions}

test worst-nan {rows that are all NaN fail naming the first transition} -body {
    verdict {steps::worst {{nan 0.01} {0.16 NaN}}}
} -result {error: transition 0 to 1: 'nan 0.01' is not a mean and a sigma of at least 0}

test worst-nan-order {a NaN row fails after a good row and before it} -body {
    list [verdict {steps::worst {{0.16 0.01} {0.17 NaN}}}] \
        [verdict {steps::worst {{0.17 NaN} {0.16 0.01}}}]
} -result {{error: transition 1 to 2: '0.17 NaN' is not a mean and a sigma of at least 0} {error: transition 0 to 1: '0.17 NaN' is not a mean and a sigma of at least 0}}

# An infinite row alone left no code at one end, and Tcl failed reading it.
test worst-infinite {a lone row of infinite mean fails naming it, either sign} -body {
    list [verdict {steps::worst {{-Inf 0}}}] [verdict {steps::worst {{Inf 0}}}]
} -result {{error: transition 0 to 1: '-Inf 0' is not a mean and a sigma of at least 0} {error: transition 0 to 1: 'Inf 0' is not a mean and a sigma of at least 0}}

test worst-garbled {text, a missing or extra value and an infinite mean fail} -body {
    lmap row {{0.16 abc} {0.16} {0.16 0.01 0.02} {Inf 0.01}} {
        verdict {steps::worst [list {0.15 0.01} $row]}
    }
} -result {{error: transition 1 to 2: '0.16 abc' is not a mean and a sigma of at least 0} {error: transition 1 to 2: '0.16' is not a mean and a sigma of at least 0} {error: transition 1 to 2: '0.16 0.01 0.02' is not a mean and a sigma of at least 0} {error: transition 1 to 2: 'Inf 0.01' is not a mean and a sigma of at least 0}}

test worst-sigma-sign {a sigma of 0 is taken, one just below 0 fails} -body {
    list [verdict {steps::worst {{0.16 0}}}] [verdict {steps::worst {{0.16 -1e-9}}}]
} -result {pass {error: transition 0 to 1: '0.16 -1e-9' is not a mean and a sigma of at least 0}}

# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

test window-inside {0.1291 to 0.1999 % is inside} -body {
    steps::verdict tt 200 [dict create high 0.1999 high_code 7 low 0.1291 low_code 3]
} -result {}

test window-ceiling {0.2001 % is past the ceiling} -body {
    steps::verdict tt 200 [dict create high 0.2001 high_code 7 low 0.1291 low_code 3]
} -result {{tt 200 uA: code 7 to 8 reaches 0.2001 % at three sigma, above 0.200 %}}

test window-floor {0.1289 % is past the floor} -body {
    steps::verdict tt 100 [dict create high 0.1999 high_code 7 low 0.1289 low_code 3]
} -result {{tt 100 uA: code 3 to 4 falls to 0.1289 % at three sigma, below 0.129 %}}

# Hand expectations: 0.01 % for narrow and 0.02 % for wide, at both currents
set hand [dict create narrow {200 {0.16 0.01} 100 {0.16 0.01}} wide {200 {0.16 0.02} 100 {0.16 0.02}}]

test report-corners {narrow holds the window, wide leaves it at both ends and currents} -body {
    set failures [steps::report [dict create narrow $runs wide $runs] 3 $hand]
    llength $failures
} -output * -match glob -result 4

test report-sigma {a sigma expected at a quarter of the measured one fails} -body {
    set quarter [dict create narrow {200 {0.16 0.0025} 100 {0.16 0.01}}]
    steps::report [dict create narrow $runs] 3 $quarter
} -output * -match glob -result {{narrow 200 uA: measured sigma 0.0100 % against 0.0025 % expected}}

# ------------------------------------------------------------------------------
# Sigma against the sizing script
# ------------------------------------------------------------------------------

proc ratio_verdict {measured model} {
    set rows [steps::compare_sigma [dict create tt [dict create 200 [list 0.16 $measured]]] \
        [dict create tt [dict create 200 [list 0.16 $model]]]]
    expr {[lindex $rows 0 end] eq "" ? "ok" : "fail"}
}

test sigma-factor {just inside and just past a factor of 2, both ways} -body {
    list [ratio_verdict 0.0199 0.01] [ratio_verdict 0.0201 0.01] \
        [ratio_verdict 0.0051 0.01] [ratio_verdict 0.0049 0.01]
} -result {ok fail ok fail}

test sigma-missing {a corner without an expected sigma fails} -body {
    verdict {steps::compare_sigma [dict create tt {200 {0.16 0.01}}] [dict create ss_hot {200 {0.16 0.01}}]}
} -result {error: no expected sigma for tt at 200 uA}

test sigma-zero {an expected sigma of zero fails} -body {
    verdict {steps::compare_sigma [dict create tt {200 {0.16 0.01}}] [dict create tt {200 {0.16 0.0}}]}
} -result {error: expected sigma for tt at 200 uA is 0.0}

test expected-unknown {a corner outside the specification fails} -body {
    verdict {steps::expected {tt nokit_corner}}
} -result {error: corners tt, nokit_corner: only 1 are in the specification}

test main-usage {too few arguments fail} -body {
    verdict {steps::main {}}
} -result {error: usage: tclsh study/trim/steps.tcl RUNS SAMPLES CORNER...}

test main-count {a garbled sample count fails} -body {
    verdict {steps::main [list $runs 3x narrow]}
} -result {error: sample count '3x' is not a whole number of at least 2}

cleanupTests
