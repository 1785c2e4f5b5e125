# ------------------------------------------------------------------------------
# sqrtn_report.test   make sqrtn's report: the study's table, the fit and the
#                     fitted sigma at 64 units against the halver's own run
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases sqrtn_report]
source [file join [file dirname $here] study sqrtn report.tcl]

proc verdict {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return pass
}

# count values of +a and -a in turn: mean 0, sample sigma a sqrt(n / (n - 1))
proc spread {sigma count} {
    set a [expr {$sigma * sqrt(($count - 1.0) / $count)}]
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [expr {$k % 2 ? -$a : $a}]
    }
    return $values
}

# ------------------------------------------------------------------------------
# The study's table
# ------------------------------------------------------------------------------

test rows-good {three rows with whole unit and sample counts} -body {
    lmap row [report::study_rows [file join $cases good.txt] 20] {lrange $row 0 3}
} -result {{8 20 0.01 0.6} {32 20 0.0 0.3} {128 20 -0.01 0.15}}

test rows-short {a size with fewer samples than asked fails} -body {
    verdict {report::study_rows [file join $cases short.txt] 20}
} -match glob -result {error: *short.txt: 32 units with 19 samples, 20 expected}

test rows-more {a count other than the one asked fails} -body {
    verdict {report::study_rows [file join $cases good.txt] 21}
} -match glob -result {error: *good.txt: 8 units with 20 samples, 21 expected}

test rows-sizes {sizes other than 8, 32 and 128 fail} -body {
    verdict {report::study_rows [file join $cases sizes.txt] 20}
} -match glob -result {error: *sizes.txt: sizes 8, 64, 128, 8, 32, 128 expected}

test rows-column {a missing column fails} -body {
    verdict {report::study_rows [file join $cases column.txt] 20}
} -match glob -result {error: *column.txt: missing deviation_pct}

test rows-garbled {a garbled value fails} -body {
    verdict {report::study_rows [file join $cases garbled.txt] 20}
} -match glob -result {error: *garbled.txt line 3, column sigma_pct: 'x0.3' is not a number}

test rows-fraction {a unit count that is not whole fails} -body {
    verdict {report::study_rows [file join $cases fraction.txt] 20}
} -match glob -result {error: *fraction.txt: unit count 8.5 is not whole}

test rows-missing {a missing table fails} -body {
    verdict {report::study_rows [file join $cases none.txt] 20}
} -match glob -result {error: *none.txt not found}

# ------------------------------------------------------------------------------
# The fitted sigma at 64 units against the halver's
# ------------------------------------------------------------------------------

# sigmas 0.6, 0.3 and 0.15 at 8, 32 and 128 lie on a slope of exactly -0.5,
# so the fit gives 0.6 sqrt(8 / 64) = 0.212132 at 64 units
set rows [report::study_rows [file join $cases good.txt] 20]
set fitted [expr {0.6 * sqrt(8.0 / 64.0)}]

test compare-fit {the fit and its value at 64 units} -body {
    set comparison [report::compare $rows [spread 0.2 20]]
    list [format %.6f [dict get $comparison fit slope]] [format %.6f [dict get $comparison fitted]] \
        [format %.6f [dict get $comparison halver]]
} -result {-0.500000 0.212132 0.200000}

test compare-edge {just inside 25 % apart agrees, just past it does not} -body {
    set at [report::compare $rows [spread [expr {$fitted / 0.7501}] 20]]
    set past [report::compare $rows [spread [expr {$fitted / 0.7499}] 20]]
    list [format %.4f [dict get $at deviation]] [dict get $at agrees] \
        [format %.4f [dict get $past deviation]] [dict get $past agrees]
} -result {24.9900 1 25.0100 0}

test compare-other-side {the fit just inside 25 % above the halver's sigma agrees, just past it does not} -body {
    set at [report::compare $rows [spread [expr {$fitted / 1.2499}] 20]]
    set past [report::compare $rows [spread [expr {$fitted / 1.2501}] 20]]
    list [dict get $at agrees] [dict get $past agrees]
} -result {1 0}

test compare-garbled {a garbled halver sample fails} -body {
    verdict {report::compare $rows [list 0.1 -0.1 nan 0.2 -0.2 0.1 -0.1 0.2 -0.2 0.1 -0.1]}
} -result {error: sample value 'nan' is not a number}

test compare-few {fewer than 11 halver samples fail} -body {
    verdict {report::compare $rows [spread 0.2 10]}
} -result {error: chi-square quantile: 9 degrees of freedom, at least 10 needed}

# ------------------------------------------------------------------------------
# The document and the command line
# ------------------------------------------------------------------------------

test document-inside {the slope and the 64-unit comparison are written out} -body {
    set comparison [report::compare $rows [spread 0.2 20]]
    set limits [dict create min -0.6 max -0.4]
    set text [join [report::document $rows $comparison $limits 20 20] \n]
    list [regexp {the slope lies inside\.} $text] [regexp {0\.2121 %} $text] \
        [regexp {6\.1 % apart, which agrees} $text] [regexp {SQRTN_SAMPLES=20 } $text]
} -result {1 1 1 1}

test document-outside {a slope past the row is written as such} -body {
    set comparison [report::compare $rows [spread 0.2 20]]
    set limits [dict create min -0.45 max -0.4]
    set text [join [report::document $rows $comparison $limits 20 20] \n]
    regexp {the slope lies below -0\.45\.} $text
} -result 1

test main-arguments {a wrong argument count fails with the usage} -body {
    verdict {report::main {study 1000 mc 500}}
} -result {error: usage: report.tcl STUDY COUNT MC COUNT_MC DOC}

test main-count {a count below 11 fails} -body {
    verdict {report::main [list $cases 10 mc 500 doc.rst]}
} -result {error: sample count '10' is not a whole number of at least 11}

cleanupTests
