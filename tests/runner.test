# ------------------------------------------------------------------------------
# runner.test   The suite runner counts, misses and crashes
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests runner]

proc suite {folder name body} {
    set handle [open [file join $folder $name] w]
    puts $handle "package require tcltest\nnamespace import tcltest::*\n$body\ncleanupTests"
    close $handle
}

# a fresh folder of suites and a misses file
proc folder {name misses suites} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder misses] w]
    puts $handle $misses
    close $handle
    foreach {file body} $suites {
        suite $folder $file $body
    }
    return $folder
}

proc run {folder} {
    global root
    set code [catch {exec tclsh [file join $root tests all.tcl] -dir $folder} output]
    list $code [lindex [lsearch -all -inline -regexp [split $output \n] {^\d+ passed, \d+ failed$}] end]
}

set pass {test ok {} -body {expr 1} -result 1}
set fail {test wrong {} -body {expr 1} -result 2}

test counts {a failing case fails the run} -body {
    run [folder counts "" [list a.test $pass b.test $fail]]
} -result {1 {1 passed, 1 failed}}

test listed-miss {a failing case listed in misses is counted but does not fail the run} -body {
    run [folder listed "wrong   kept as a listed miss" [list a.test $pass b.test $fail]]
} -result {0 {1 passed, 1 failed}}

test crash {a suite that prints no summary counts as a failure} -body {
    run [folder crash "" [list a.test $pass b.test {error "broken suite"}]]
} -result {1 {1 passed, 1 failed}}

test skipped {a skipped case counts as a failure} -body {
    run [folder skipped "" [list a.test $pass b.test {test later {} -constraints nothere -body {expr 1} -result 1}]]
} -result {1 {1 passed, 1 failed}}

test empty {a folder with no suite fails} -body {
    run [folder empty "" {}]
} -result {1 {0 passed, 1 failed}}

cleanupTests
