# ------------------------------------------------------------------------------
# centroid_check.test   Counts and centroids read from drawn cells (runs in: magic)
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require koumat
set cases [file join $here cases centroid_check]

proc checked {cell} {
    set code [catch {koumat::centroid_check $cell} message]
    list $code $message
}

# Draws an array whose groups need not match, through the same drawing code
# as koumat::unitarray
proc free_array {name array} {
    set groups [lsort -unique [concat {*}$array]]
    set buses [list {S source *}]
    set slots {}
    set index 0
    foreach group $groups {
        lappend buses [list D_$group drain $group]
        lappend slots [list D_$group $index]
        incr index
    }
    set pitch [koumat::draw::least_pitch 2 [expr {2 * [llength $groups]}]]
    set spec [dict create device nfet_01v8 w 2 l 2 array $array dummies 1 \
        pitch_x $pitch buses $buses slots $slots column_straps S]
    dict set ::shapes $name [koumat::drawing $name {koumat::draw::array $spec}]
}

# removes the diffusion of the unit at grid place c r of a drawn array
proc erase_unit {name c r w l} {
    set facts [dict get $::shapes $name]
    set x0 [expr {$koumat::rules::edge + $c * [dict get $facts pitch_x] + [dict get $facts offset]}]
    set y0 [expr {$r * [dict get $facts pitch_y] + $koumat::rules::bottom}]
    load $name -silent
    box [koumat::draw::um [expr {$x0 - 0.05}]] [koumat::draw::um [expr {$y0 - 0.05}]] \
        [koumat::draw::um [expr {$x0 + $l + 0.77}]] [koumat::draw::um [expr {$y0 + $w + 0.05}]]
    erase ndiff
    erase ndiffc
}

# units on a grid of pitch p with a ring of dummies, for the evaluation alone
proc device_at {x y drain} {
    if {$drain eq "VSS"} {
        return [dict create model sky130_fd_pr__nfet_01v8 x $x y $y gate VSS source VSS drain VSS]
    }
    return [dict create model sky130_fd_pr__nfet_01v8 x $x y $y gate G source S drain $drain]
}

proc grid {array p {moved {}}} {
    set rows [llength $array]
    set columns [llength [lindex $array 0]]
    set devices {}
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            set drain VSS
            if {$r >= 0 && $r < $rows && $c >= 0 && $c < $columns} {
                set drain D_[lindex $array $r $c]
            }
            set x [expr {$c * $p}]
            set y [expr {$r * $p}]
            if {[dict exists $moved $c,$r]} {
                lassign [dict get $moved $c,$r] dx dy
                set x [expr {$x + $dx}]
                set y [expr {$y + $dy}]
            }
            lappend devices [device_at $x $y $drain]
        }
    }
    return $devices
}

set square {{A B B A} {B A A B} {B A A B} {A B B A}}

# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------
koumat::unitarray user_core -device nfet_01v8 -w 4 -l 4 -pattern {A B B A B A A B} -rows 8 -dummies 1

test user-array-passes {the user's 8 by 8 array passes with 32 units in each group} -body {
    set report [koumat::centroid_check user_core]
    list [dict get $report D_A count] [dict get $report D_B count]
} -result {32 32}

test user-array-hand {both centroids sit at the array centre worked out from the drawn pitch} -body {
    # The gate's lower-left corner is the unit's place: column c of the grid
    # starts at edge + c x pitch, the gate sd further in, and row r's gate
    # at r x pitch_y + bottom. The centre of the 8 by 8 units inside one
    # dummy ring is 4.5 pitches from the grid's first place.
    set facts [koumat::facts user_core]
    set x [expr {$koumat::rules::edge + [dict get $facts offset] + $koumat::rules::sd \
        + 4.5 * [dict get $facts pitch_x]}]
    set y [expr {$koumat::rules::bottom + 4.5 * [dict get $facts pitch_y]}]
    set report [koumat::centroid_check user_core]
    set result {}
    foreach group {D_A D_B} {
        lassign [dict get $report $group centroid] cx cy
        lappend result [expr {abs($cx - $x) < 0.001 && abs($cy - $y) < 0.001}]
    }
    list [format "%.3f %.3f" $x $y] {*}$result
} -result {{27.875 25.350} 1 1}

test user-array-session {the session's loaded cell is the same after the check} -body {
    load user_core -silent
    koumat::centroid_check user_core
    cellname list window
} -result user_core

test user-array-after-cascode {the core still passes once its cascodes are drawn} -body {
    koumat::cascode user_cas -device nfet_01v8 -match user_core
    list [dict get [koumat::centroid_check user_core] D_A count] \
        [dict get [koumat::centroid_check user_cas] D_A/S_A count]
} -result {32 32}

test drawn-counts-a-larger {a drawn array with 9 A and 7 B fails} -body {
    free_array more_a {{A A B A} {B A A B} {B A B A} {A B A B}}
    checked more_a
} -match glob -result {1 {centroid_check more_a: group D_B has 7 units and group D_A has 9*}}

test drawn-counts-b-larger {a drawn array with 7 A and 9 B fails} -body {
    free_array more_b {{B A B B} {A B B A} {A B A B} {B A B A}}
    checked more_b
} -match glob -result {1 {centroid_check more_b: group D_B has 9 units and group D_A has 7*}}

test drawn-edge-without-dummy {an edge unit whose left dummy is gone fails} -body {
    free_array lonely $square
    erase_unit lonely 0 2 2 2
    checked lonely
} -match glob -result {1 {centroid_check lonely: 1 sides of active units have no neighbour: (* left}}

test drawn-dummy-elsewhere {a missing corner dummy leaves every active unit a neighbour} -body {
    free_array corner $square
    erase_unit corner 0 0 2 2
    lindex [checked corner] 0
} -result 0

test missing-cell {a cell that does not exist fails} -body {
    checked no_such_cell
} -result {1 {CELL: no cell 'no_such_cell' to check}}

# ------------------------------------------------------------------------------
# Extraction files
# ------------------------------------------------------------------------------
test ext-garbled-line {a line that is not extraction output fails} -body {
    koumat::centroid::read_ext [file join $cases garbled_line.txt] 0.005
} -returnCodes error -match glob -result {*line 7 is not extraction output*}

test ext-garbled-terminals {a device line cut short fails} -body {
    koumat::centroid::read_ext [file join $cases short_device.txt] 0.005
} -returnCodes error -match glob -result {*line 7: garbled device terminals*}

test ext-no-position {a device line without its position fails} -body {
    koumat::centroid::read_ext [file join $cases no_position.txt] 0.005
} -returnCodes error -match glob -result {*line 7 has no device position*}

test ext-no-tech {a file without a tech line fails} -body {
    koumat::centroid::read_ext [file join $cases no_tech.txt] 0.005
} -returnCodes error -match glob -result {*no tech line*}

test ext-missing {a missing file fails} -body {
    koumat::centroid::read_ext [file join $cases absent.txt] 0.005
} -returnCodes error -match glob -result {centroid_check: no extraction file*}

test ext-good {a well-formed file gives its two devices in um} -body {
    set devices [koumat::centroid::read_ext [file join $cases two_units.txt] 0.005]
    lmap d $devices {list [dict get $d x] [dict get $d y] [dict get $d drain]}
} -result {{53.39 0.6 VSS} {9.53 6.1 D_A}}

# ------------------------------------------------------------------------------
# Evaluation of device lists, 5 um pitch so that 1 % is 0.05 um
# ------------------------------------------------------------------------------
test limit-x-inside {A's centroid 0.04875 um right of B's (0.975 % of the pitch) passes} -body {
    set report [koumat::centroid::evaluate [grid $square 5.0 {0,0 {0.39 0}}] t]
    format %.5f [expr {[lindex [dict get $report D_A centroid] 0] - [lindex [dict get $report D_B centroid] 0]}]
} -result 0.04875

test limit-x-outside {A's centroid 0.05125 um right of B's (1.025 % of the pitch) fails} -body {
    koumat::centroid::evaluate [grid $square 5.0 {0,0 {0.41 0}}] t
} -returnCodes error -match glob -result {t: centroid of group D_B (7.5000, 7.5000) differs from group D_A (7.5512, 7.5000) by more than 0.05}

test limit-y-inside {A's centroid 0.04875 um above B's passes} -body {
    koumat::centroid::evaluate [grid $square 5.0 {0,0 {0 0.39}}] t
    expr 1
} -result 1

test limit-y-outside {A's centroid 0.05125 um above B's fails} -body {
    koumat::centroid::evaluate [grid $square 5.0 {0,0 {0 0.41}}] t
} -returnCodes error -match glob -result {t: centroid of group D_B*}

test limit-b-moved {B's centroid 0.05125 um left of A's fails as well} -body {
    koumat::centroid::evaluate [grid $square 5.0 {1,0 {-0.41 0}}] t
} -returnCodes error -match glob -result {t: centroid of group D_B (*) differs from group D_A*}

test limit-pitch-y {the y limit follows the y pitch, not the x pitch} -body {
    # With every y doubled, the y pitch is 10 um and the A unit moves 0.78 um,
    # which moves A's centroid 0.0975 um: 0.975 % of the y pitch, and 1.95 %
    # of the x pitch.
    set devices [lmap d [grid $square 5.0 {0,0 {0 0.39}}] {
        dict set d y [expr {2 * [dict get $d y]}]
    }]
    koumat::centroid::evaluate $devices t
    expr 1
} -result 1

test counts-a-larger {9 A against 7 B fails} -body {
    koumat::centroid::evaluate [grid {{A A B A} {B A A B} {B A B A} {A B A B}} 5.0] t
} -returnCodes error -match glob -result {t: group D_B has 7 units and group D_A has 9*}

test counts-b-larger {7 A against 9 B fails} -body {
    koumat::centroid::evaluate [grid {{B A B B} {A B B A} {A B A B} {B A B A}} 5.0] t
} -returnCodes error -match glob -result {t: group D_B has 9 units and group D_A has 7*}

test edge-no-dummy {an array without its dummy ring fails on every outer side} -body {
    set devices [lmap d [grid $square 5.0] {expr {[dict get $d drain] eq "VSS" ? [continue] : $d}}]
    koumat::centroid::evaluate $devices t
} -returnCodes error -match glob -result {t: 16 sides of active units have no neighbour*}

test no-active {only dummies fails} -body {
    set devices [lmap d [grid $square 5.0] {dict set d drain VSS; dict set d source VSS}]
    koumat::centroid::evaluate $devices t
} -returnCodes error -match glob -result {t: no active units*}

test one-column {units in one column give no x pitch and fail} -body {
    koumat::centroid::evaluate [list [device_at 0 0 D_A] [device_at 0 5 D_B]] t
} -returnCodes error -match glob -result {*one column, no x pitch}

test two-kinds {nfet and pfet units in one cell fail} -body {
    set devices [grid $square 5.0]
    set first [lindex $devices 0]
    dict set first model sky130_fd_pr__pfet_01v8
    lset devices 0 $first
    koumat::centroid::evaluate $devices t
} -returnCodes error -match glob -result {t: transistors of more than one kind*}

cleanupTests
