# ------------------------------------------------------------------------------
# pattern.test   Pattern expansion, unit counts and centroids
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. koumat pattern.tcl]

# expansion
test flat-first-row {a flat pattern is the first row, every second row reversed} -body {
    koumat::pattern::expand {A B B A B A A B} 2
} -result {{A B B A B A A B} {B A A B A B B A}}

test flat-eight-rows {the user's pattern with -rows 8 is 8 by 8} -body {
    set array [koumat::pattern::expand {A B B A B A A B} 8]
    list [llength $array] [llength [lindex $array 0]]
} -result {8 8}

test list-form {a list of lists is the whole array} -body {
    koumat::pattern::expand {{A B} {B A}} ""
} -result {{A B} {B A}}

test empty {an empty pattern fails} -body {
    koumat::pattern::expand {} 8
} -returnCodes error -match glob -result {-pattern: empty*}

test garbled {a pattern that is not a list fails} -body {
    koumat::pattern::expand "\{A B" 8
} -returnCodes error -match glob -result {-pattern: not a well-formed list*}

test unequal-rows {rows of unequal length fail} -body {
    koumat::pattern::expand {{A B B A} {B A A}} ""
} -returnCodes error -match glob -result {-pattern: rows of unequal length*}

test rows-disagree {-rows that disagree with the list form fail} -body {
    koumat::pattern::expand {{A B} {B A}} 3
} -returnCodes error -match glob -result {-rows: 3 disagrees*}

test rows-zero {-rows 0 fails} -body {
    koumat::pattern::expand {A B B A} 0
} -returnCodes error -match glob -result {-rows: must be*}

test bad-name {a group name that is not a word fails} -body {
    koumat::pattern::expand {A - B A} 2
} -returnCodes error -match glob -result {-pattern: '-' is not a group name*}

# counts and centroids
proc check {array} {
    koumat::pattern::verify [koumat::pattern::places $array] 1e-9
}

test counts-equal {the user's array has 32 units in each group} -body {
    set report [check [koumat::pattern::expand {A B B A B A A B} 8]]
    list [dict get $report A count] [dict get $report B count]
} -result {32 32}

proc one_more_a {} {
    set array [koumat::pattern::expand {A B B A B A A B} 8]
    lset array 0 1 A
    return $array
}

test counts-33-31 {33 A against 31 B fails} -body {
    check [one_more_a]
} -returnCodes error -match glob -result {*group B has 31 units and group A has 33*}

test counts-31-33 {31 A against 33 B fails} -body {
    set array [koumat::pattern::expand {A B B A B A A B} 8]
    lset array 0 0 B
    check $array
} -returnCodes error -match glob -result {*group B has 33 units and group A has 31*}

test centroid-off-a-left {A one pitch left of B fails} -body {
    check {{A B A B} {A B A B}}
} -returnCodes error -match glob -result {*centroid of group B (2.0000, 0.5000) differs from group A (1.0000, 0.5000)*}

test centroid-off-b-left {B one pitch left of A fails} -body {
    check {{B A B A} {B A B A}}
} -returnCodes error -match glob -result {*centroid of group B (1.0000, 0.5000) differs from group A (2.0000, 0.5000)*}

test centroid-tolerance-inside {a shift just inside the tolerance passes} -body {
    koumat::pattern::verify {A {{0 0} {1 0}} B {{0.004 0} {1.004 0}}} 0.005
    expr 1
} -result 1

test centroid-tolerance-outside {a shift just past the tolerance fails} -body {
    koumat::pattern::verify {A {{0 0} {1 0}} B {{0.006 0} {1.006 0}}} 0.005
} -returnCodes error -match glob -result {*differs*}

test centroid-off-y-only {{A A} over {B B} differs only in y and fails} -body {
    check {{A A} {B B}}
} -returnCodes error -match glob -result {*centroid of group B (0.5000, 1.0000) differs from group A (0.5000, 0.0000)*}

test centroid-off-y-only-reversed {{B B} over {A A} differs only in y and fails} -body {
    check {{B B} {A A}}
} -returnCodes error -match glob -result {*centroid of group B (0.5000, 0.0000) differs from group A (0.5000, 1.0000)*}

# separate x and y tolerances
test tolerance-pair-inside {shifts inside both tolerances pass} -body {
    koumat::pattern::verify {A {{0 0} {1 0}} B {{0.009 0.049} {1.009 0.049}}} {0.01 0.05}
    expr 1
} -result 1

test tolerance-pair-x-outside {a shift past the x tolerance fails though y has room} -body {
    koumat::pattern::verify {A {{0 0} {1 0}} B {{0.011 0} {1.011 0}}} {0.01 0.05}
} -returnCodes error -match glob -result {*by more than 0.01 in x or 0.05 in y}

test tolerance-pair-y-outside {a shift past the y tolerance fails though x has room} -body {
    koumat::pattern::verify {A {{0 0} {1 0}} B {{0 0.051} {1 0.051}}} {0.01 0.05}
} -returnCodes error -match glob -result {*by more than 0.01 in x or 0.05 in y}

test no-groups {no groups at all fails} -body {
    koumat::pattern::verify {} 0.01
} -returnCodes error -match glob -result {*no groups*}

cleanupTests
