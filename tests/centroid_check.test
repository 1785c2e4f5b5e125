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

# units of 2 by 2 um on a grid of pitch p with a ring of dummies, for the
# evaluation alone
proc device_at {x y drain {model sky130_fd_pr__nfet_01v8} {w 2} {l 2}} {
    set d [dict create model $model x $x y $y x0 $x y0 $y \
        x1 [expr {$x + $l}] y1 [expr {$y + $w}] w $w l $l bulk VSUBS gate G left S right $drain]
    if {$drain eq "VSS"} {
        dict set d gate VSS
        dict set d left VSS
    }
    return $d
}

proc moved {d dx dy} {
    foreach key {x x0 x1} {
        dict set d $key [expr {[dict get $d $key] + $dx}]
    }
    foreach key {y y0 y1} {
        dict set d $key [expr {[dict get $d $key] + $dy}]
    }
    return $d
}

proc grid {array p {shifts {}}} {
    set rows [llength $array]
    set columns [llength [lindex $array 0]]
    set devices {}
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            set drain VSS
            if {$r >= 0 && $r < $rows && $c >= 0 && $c < $columns} {
                set drain D_[lindex $array $r $c]
            }
            set d [device_at [expr {$c * $p}] [expr {$r * $p}] $drain]
            if {[dict exists $shifts $c,$r]} {
                set d [moved $d {*}[dict get $shifts $c,$r]]
            }
            lappend devices $d
        }
    }
    return $devices
}

proc evaluated {devices {nets {}}} {
    set code [catch {koumat::centroid::evaluate $devices t $nets} message]
    list $code $message
}

set square {{A B B A} {B A A B} {B A A B} {A B B A}}

# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------
koumat::unitarray user_core -device nfet_01v8 -w 4 -l 4 -pattern {A B B A B A A B} -rows 8 -dummies 1

test user-array-passes {the user's 8 by 8 array passes with 32 units in each group} -body {
    set report [koumat::centroid_check user_core]
    list [dict keys $report] [dict get $report {nfet_01v8 4/4} status] \
        [dict get $report {nfet_01v8 4/4} groups D_A count] \
        [dict get $report {nfet_01v8 4/4} groups D_B count]
} -result {{{nfet_01v8 4/4}} judged 32 32}

test user-array-hand {both centroids sit at the array centre worked out from the drawn pitch} -body {
    # Column c of the grid starts at edge + c x pitch, its gate sd further
    # in, and row r's gate at r x pitch_y + bottom. The centre of the 8 by 8
    # units inside one dummy ring is 4.5 pitches from the grid's first
    # place, and a gate's centre is l / 2 right of and w / 2 above its
    # lower-left corner.
    set facts [koumat::facts user_core]
    set x [expr {$koumat::rules::edge + [dict get $facts offset] + $koumat::rules::sd \
        + 4.5 * [dict get $facts pitch_x] + 2.0}]
    set y [expr {$koumat::rules::bottom + 4.5 * [dict get $facts pitch_y] + 2.0}]
    set report [koumat::centroid_check user_core]
    set result {}
    foreach group {D_A D_B} {
        lassign [dict get $report {nfet_01v8 4/4} groups $group centroid] cx cy
        lappend result [expr {abs($cx - $x) < 0.001 && abs($cy - $y) < 0.001}]
    }
    list [format "%.3f %.3f" $x $y] {*}$result
} -result {{29.875 27.350} 1 1}

test user-array-session {the session's loaded cell is the same after the check} -body {
    load user_core -silent
    koumat::centroid_check user_core
    cellname list window
} -result user_core

test user-array-after-cascode {the core still passes once its cascodes are drawn} -body {
    koumat::cascode user_cas -device nfet_01v8 -match user_core
    set report [koumat::centroid_check user_cas]
    set class [lindex [dict keys $report] 0]
    list [dict get [koumat::centroid_check user_core] {nfet_01v8 4/4} groups D_A count] \
        [llength [dict keys $report]] [dict get $report $class groups D_A/S_A count]
} -result {32 1 32}

test drawn-counts-a-larger {a drawn array with 9 A and 7 B fails} -body {
    free_array more_a {{A A B A} {B A A B} {B A B A} {A B A B}}
    checked more_a
} -match glob -result {1 {centroid_check more_a: class nfet_01v8 2/2: group D_B has 7 units and group D_A has 9*}}

test drawn-counts-b-larger {a drawn array with 7 A and 9 B fails} -body {
    free_array more_b {{B A B B} {A B B A} {A B A B} {B A B A}}
    checked more_b
} -match glob -result {1 {centroid_check more_b: class nfet_01v8 2/2: group D_B has 9 units and group D_A has 7*}}

test drawn-edge-without-dummy {an edge unit whose left dummy is gone fails} -body {
    free_array lonely $square
    erase_unit lonely 0 2 2 2
    checked lonely
} -match glob -result {1 {centroid_check lonely: class nfet_01v8 2/2: unit of group D_* at (*) has no neighbour on the left}}

test drawn-dummy-elsewhere {a missing corner dummy leaves every active unit a neighbour} -body {
    free_array corner $square
    erase_unit corner 0 0 2 2
    lindex [checked corner] 0
} -result 0

test missing-cell {a cell that does not exist fails} -body {
    checked no_such_cell
} -result {1 {CELL: no cell 'no_such_cell' to check}}

test bad-option {an unknown option fails} -body {
    catch {koumat::centroid_check user_core -net D_A} message
    set message
} -match glob -result {-net: unknown option of centroid_check*}

test garbled-nets {a -nets value that is not a list fails} -body {
    catch {koumat::centroid_check user_core -nets [format %cD_A 123]} message
    set message
} -result {-nets: not a well-formed list of net names}

test nets-drawn {-nets naming both drains passes, naming a net that is not there fails} -body {
    set pass [catch {koumat::centroid_check user_core -nets {D_A D_B}}]
    set code [catch {koumat::centroid_check user_core -nets {D_A D_C}} message]
    list $pass $code $message
} -result {0 1 {centroid_check user_core: -nets: no group on D_C
centroid_check user_core: nothing to compare, no device class holds two or more groups}}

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

test ext-no-width {a transistor without its width fails} -body {
    koumat::centroid::read_ext [file join $cases no_width.txt] 0.005
} -returnCodes error -match glob -result {*line 7: sky130_fd_pr__nfet_01v8 has no w}

test ext-fet-line {an old-style fet line fails} -body {
    koumat::centroid::read_ext [file join $cases fet_line.txt] 0.005
} -returnCodes error -match glob -result {*line 7 is an old-style fet line*}

test ext-no-tech {a file without a tech line fails} -body {
    koumat::centroid::read_ext [file join $cases no_tech.txt] 0.005
} -returnCodes error -match glob -result {*no tech line*}

test ext-missing {a missing file fails} -body {
    koumat::centroid::read_ext [file join $cases absent.txt] 0.005
} -returnCodes error -match glob -result {centroid_check: no extraction file*}

test ext-good {a well-formed file gives its two devices in um} -body {
    set devices [koumat::centroid::read_ext [file join $cases two_units.txt] 0.005]
    lmap d $devices {list [dict get $d x] [dict get $d y] [dict get $d w] [dict get $d l] \
        [dict get $d bulk] [dict get $d gate] [dict get $d left] [dict get $d right]}
} -result {{53.39 0.6 4.0 4.0 VSS VSS VSS VSS} {9.53 6.1 4.0 4.0 VSS G S D_A}}

test ext-other-devices {a resistor and a bipolar device are kept as other devices} -body {
    set devices [koumat::centroid::read_ext [file join $cases other_devices.txt] 0.005]
    lmap d $devices {expr {[dict exists $d gate] ? [dict get $d right] : [dict get $d model]}}
} -result {sky130_fd_pr__res_high_po_0p35 sky130_fd_pr__pnp_05v5_W3p40L3p40 VSS D_A}

# Every MOS device that the default extraction style of the kit's Magic
# rules names, with its gate types, is in the check's table.
test kit-transistors {the table holds every MOS device of sky130A's Magic extraction} -body {
    set handle [open [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    set text [read $handle]
    close $handle
    set first [string first "\nextract" $text]
    set second [string first "\nend" $text $first]
    set kit [dict create]
    foreach {- model types} [regexp -all -inline -line \
            {^\s*device\s+msubcircuit\s+(\S+)\s+(\S+)} [string range $text $first $second]] {
        if {[regexp {(^|_)[np]fet(_|$)} [regsub {^sky130_fd_pr__} $model {}]]} {
            dict set kit $model $types
        }
    }
    set table [dict map {model facts} $koumat::centroid::transistors {lindex $facts 1}]
    list [dict size $kit] [expr {[lsort [dict keys $kit]] eq [lsort [dict keys $table]]}] \
        [lmap model [dict keys $kit] {
            expr {[lsort [split [dict get $kit $model] ,]] eq [lsort [split [dict get $table $model] ,]] ? [continue] : $model}
        }]
} -result {22 1 {}}

# ------------------------------------------------------------------------------
# Evaluation of device lists, 5 um pitch so that 1 % is 0.05 um
# ------------------------------------------------------------------------------
test limit-x-inside {A's centroid 0.04875 um right of B's (0.975 % of the pitch) passes} -body {
    set report [koumat::centroid::evaluate [grid $square 5.0 {0,0 {0.39 0}}] t]
    set groups [dict get $report {nfet_01v8 2/2} groups]
    format %.5f [expr {[lindex [dict get $groups D_A centroid] 0] - [lindex [dict get $groups D_B centroid] 0]}]
} -result 0.04875

test limit-x-outside {A's centroid 0.05125 um right of B's (1.025 % of the pitch) fails} -body {
    evaluated [grid $square 5.0 {0,0 {0.41 0}}]
} -match glob -result {1 {t: class nfet_01v8 2/2: centroid of group D_B (8.5000, 8.5000) differs from group D_A (8.5512, 8.5000) by 0.051* um in x, more than 0.05 (1 % of the x pitch 5 um)}}

test limit-y-inside {A's centroid 0.04875 um above B's passes} -body {
    lindex [evaluated [grid $square 5.0 {0,0 {0 0.39}}]] 0
} -result 0

test limit-y-outside {A's centroid 0.05125 um above B's fails} -body {
    evaluated [grid $square 5.0 {0,0 {0 0.41}}]
} -match glob -result {1 {t: class nfet_01v8 2/2: centroid of group D_B (8.5000, 8.5000) differs from group D_A (8.5000, 8.5512) by 0.051* um in y, *}}

test limit-b-moved {B's centroid 0.05125 um left of A's fails as well} -body {
    evaluated [grid $square 5.0 {1,0 {-0.41 0}}]
} -match glob -result {1 {t: class nfet_01v8 2/2: centroid of group D_B (8.4488, 8.5000) differs from group D_A (8.5000, 8.5000) by 0.051* um in x*}}

test limit-pitch-y {the y limit follows the y pitch, not the x pitch} -body {
    # With every y doubled, the y pitch is 10 um and the A unit moves 0.78 um,
    # which moves A's centroid 0.0975 um: 0.975 % of the y pitch, and 1.95 %
    # of the x pitch.
    set devices [lmap d [grid $square 5.0 {0,0 {0 0.39}}] {
        foreach key {y y0 y1} {
            dict set d $key [expr {2 * [dict get $d $key]}]
        }
        set d
    }]
    lindex [evaluated $devices] 0
} -result 0

test counts-a-larger {9 A against 7 B fails} -body {
    evaluated [grid {{A A B A} {B A A B} {B A B A} {A B A B}} 5.0]
} -match glob -result {1 {t: class nfet_01v8 2/2: group D_B has 7 units and group D_A has 9*}}

test counts-b-larger {7 A against 9 B fails} -body {
    evaluated [grid {{B A B B} {A B B A} {A B A B} {B A B A}} 5.0]
} -match glob -result {1 {t: class nfet_01v8 2/2: group D_B has 9 units and group D_A has 7*}}

test edge-no-dummy {an array without its dummy ring fails on each of its 12 outer units} -body {
    set devices [lmap d [grid $square 5.0] {expr {[dict get $d right] eq "VSS" ? [continue] : $d}}]
    lassign [evaluated $devices] code message
    list $code [llength [split $message \n]] [lindex [split $message \n] 0] [lindex [split $message \n] end]
} -result {1 9 {t: class nfet_01v8 2/2: unit of group D_A at (1.000, 1.000) has no neighbour on the left and below} {t: class nfet_01v8 2/2: 4 more units without a neighbour on some side}}

test no-active {only dummies leave nothing to compare} -body {
    evaluated [lmap d [grid $square 5.0] {dict set d right VSS; dict set d left VSS}]
} -result {1 {t: nothing to compare, no device class holds two or more groups}}

test shorted-drains {a 4 by 4 array whose A and B drains are shorted fails (F2)} -body {
    evaluated [grid {{A A A A} {A A A A} {A A A A} {A A A A}} 5.0]
} -result {1 {t: nothing to compare, no device class holds two or more groups}}

test one-column {units in one column take the y pitch for x and fail on the y centroid} -body {
    evaluated [list [device_at 0 0 D_A] [device_at 0 5 D_B]]
} -match glob -result {1 {t: class nfet_01v8 2/2: centroid of group D_B (1.0000, 6.0000) differs from group D_A (1.0000, 1.0000) by 5.0000 um in y*}}

test no-rectangle {a transistor without its gate rectangle fails} -body {
    set d [device_at 0 0 D_A]
    evaluated [list [dict remove $d x0 y0 x1 y1]]
} -result {1 {t: the transistor at (0, 0) has no gate rectangle}}

test no-transistors {a list of other devices only fails} -body {
    evaluated [list [dict create kind rsubckt model sky130_fd_pr__res_high_po_0p35]]
} -result {1 {t: no transistors of the kit, only 1 sky130_fd_pr__res_high_po_0p35}}

# ------------------------------------------------------------------------------
# Dummies, terminals and classes
# ------------------------------------------------------------------------------
# a device in the place of the dummy at column 4, row 1, with left S and
# right D_A unless changed
proc extra {changes {devices {}}} {
    if {$devices eq ""} {
        set devices [grid $::square 5.0]
    }
    set index [expr {2 * 6 + 5}]
    set d [lindex $devices $index]
    dict set d gate G
    dict set d left S
    dict set d right D_A
    dict for {key value} $changes {
        dict set d $key $value
    }
    lset devices $index $d
    return $devices
}

test dummy-control {an extra A unit in the dummy ring fails on counts} -body {
    evaluated [extra {}]
} -match glob -result {1 {t: class nfet_01v8 2/2: group D_B has 8 units and group D_A has 9*}}

test dummy-shorted {a device with both diffusions on D_A is a dummy} -body {
    evaluated [extra {left D_A}]
} -match glob -result {0 *}

test dummy-gate-vss {an nfet with its gate on VSS is a dummy} -body {
    evaluated [extra {gate VSS}]
} -match glob -result {0 *}

test dummy-gate-bulk {an nfet with its gate on its bulk net is a dummy} -body {
    evaluated [extra {gate VSUBS}]
} -match glob -result {0 *}

test dummy-gate-vdd {an nfet with its gate on VDD is on and counts} -body {
    lindex [evaluated [extra {gate VDD}]] 0
} -result 1

proc pfets {devices} {
    lmap d $devices {
        dict set d model sky130_fd_pr__pfet_01v8
        dict set d bulk w_n200_n300#
        foreach key {gate left right} {
            if {[dict get $d $key] eq "VSS"} {
                dict set d $key VDD
            }
        }
        set d
    }
}

test pfet-array {the square of pfets passes} -body {
    dict keys [koumat::centroid::evaluate [pfets [grid $square 5.0]] t]
} -result {{pfet_01v8 2/2}}

test pfet-gate-vdd {a pfet with its gate on VDD is a dummy} -body {
    lindex [evaluated [extra {gate VDD} [pfets [grid $square 5.0]]]] 0
} -result 0

test pfet-gate-bulk {a pfet with its gate on its bulk well is a dummy} -body {
    lindex [evaluated [extra {gate w_n200_n300#} [pfets [grid $square 5.0]]]] 0
} -result 0

test pfet-gate-vss {a pfet with its gate on VSS is on and counts} -body {
    evaluated [extra {gate VSS} [pfets [grid $square 5.0]]]
} -match glob -result {1 {t: class pfet_01v8 2/2: group D_B has 8 units and group D_A has 9*}}

test terminals-swapped {units listed with drain and source in either order group alike} -body {
    set index 0
    set devices [lmap d [grid $square 5.0] {
        if {[incr index] % 2} {
            set left [dict get $d left]
            dict set d left [dict get $d right]
            dict set d right $left
        }
        set d
    }]
    set report [koumat::centroid::evaluate $devices t]
    list [dict get $report {nfet_01v8 2/2} common] [dict keys [dict get $report {nfet_01v8 2/2} groups]]
} -result {S {D_A D_B}}

# The square at 2/2 um and, 100 um to its right, a square of 2/4 um units
proc two_classes {{shifts {}}} {
    set devices [grid $::square 5.0]
    foreach d [grid $::square 6.0 $shifts] {
        dict set d l 4
        dict set d x1 [expr {[dict get $d x0] + 4}]
        lappend devices [moved $d 100 0]
    }
    return $devices
}

test classes-two {two matched squares of two sizes are judged class by class} -body {
    set report [koumat::centroid::evaluate [two_classes] t]
    lmap class [dict keys $report] {list $class [dict get $report $class status] [dict get $report $class pitch]}
} -result {{{nfet_01v8 2/2} judged {5.000 5.000}} {{nfet_01v8 2/4} judged {6.000 6.000}}}

test classes-second-off {a centroid off in the second class names that class} -body {
    evaluated [two_classes {0,0 {0.5 0}}]
} -match glob -result {1 {t: class nfet_01v8 2/4: centroid of group D_B *}}

test classes-one-group {a class with one group is reported unmatched and not judged} -body {
    set devices [grid $square 5.0]
    lappend devices [device_at 200 0 OUT sky130_fd_pr__nfet_01v8 8 1] [device_at 210 0 OUT sky130_fd_pr__nfet_01v8 8 1]
    set report [koumat::centroid::evaluate $devices t]
    dict get $report {nfet_01v8 8/1} status
} -result {one group, unmatched}

test class-turned {one unit turned on its place moves its group's centroid} -body {
    # A 4/1 unit turned about its lower-left corner has its centre 1.5 um
    # further right and 1.5 um lower, so A's centroid moves 0.1875 um each way.
    set devices [lmap d [grid $square 5.0] {
        dict set d w 4
        dict set d l 1
        dict set d x1 [expr {[dict get $d x0] + 1}]
        dict set d y1 [expr {[dict get $d y0] + 4}]
    }]
    set d [lindex $devices 7]
    dict set d x1 [expr {[dict get $d x0] + 4}]
    dict set d y1 [expr {[dict get $d y0] + 1}]
    lset devices 7 $d
    lassign [evaluated $devices] code message
    list $code [regexp {by 0.1875 um in x} $message] [regexp {by 0.1875 um in y} $message]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Neighbours of other sizes
# ------------------------------------------------------------------------------
# Two rows of 2/4 units A B and B A, 5 um pitch, with 2/0.5 dummies at the
# row ends and above and below each column, 1 um from the units' gates
proc long_pair {{drop {}} {left0 -1.5}} {
    set devices {}
    foreach {x y drain} {0 0 D_A 5 0 D_B 0 5 D_B 5 5 D_A} {
        set d [device_at $x $y $drain sky130_fd_pr__nfet_01v8 2 4]
        lappend devices $d
    }
    foreach {name x y} [list left0 $left0 0 right0 10 0 left1 -1.5 5 right1 10 5 below0 1.75 -3 below1 6.75 -3 above0 1.75 8 above1 6.75 8] {
        if {$name ni $drop} {
            lappend devices [device_at $x $y VSS sky130_fd_pr__nfet_01v8 2 0.5]
        }
    }
    return $devices
}

test neighbours-other-size {short dummies beside long units count as neighbours on every side} -body {
    lindex [evaluated [long_pair]] 0
} -result 0

test neighbours-left-gone {without the left dummy of row 0 that unit fails on the left} -body {
    evaluated [long_pair left0]
} -result {1 {t: class nfet_01v8 2/4: unit of group D_A at (2.000, 1.000) has no neighbour on the left}}

test neighbours-above-gone {without a dummy above column 1 that unit fails above} -body {
    evaluated [long_pair above1]
} -result {1 {t: class nfet_01v8 2/4: unit of group D_A at (7.000, 6.000) has no neighbour above}}

test neighbours-row-ends {a pair with dummies only at the row ends fails above and below} -body {
    lassign [evaluated [long_pair {below0 below1 above0 above1}]] code message
    list $code {*}[split $message \n]
} -result {1 {t: class nfet_01v8 2/4: unit of group D_A at (2.000, 1.000) has no neighbour below} {t: class nfet_01v8 2/4: unit of group D_A at (7.000, 6.000) has no neighbour above} {t: class nfet_01v8 2/4: unit of group D_B at (7.000, 1.000) has no neighbour below} {t: class nfet_01v8 2/4: unit of group D_B at (2.000, 6.000) has no neighbour above}}

# ------------------------------------------------------------------------------
# Named nets
# ------------------------------------------------------------------------------
# the square and, 100 um to its right, a 4/1 pair side by side on P and Q
proc square_and_pair {} {
    set devices [grid $::square 5.0]
    lappend devices [device_at 100 0 P sky130_fd_pr__nfet_01v8 4 1] [device_at 105 0 Q sky130_fd_pr__nfet_01v8 4 1]
    return $devices
}

test nets-none {the side-by-side pair fails the whole cell} -body {
    lassign [evaluated [square_and_pair]] code message
    list $code [regexp {class nfet_01v8 4/1: centroid of group Q} $message]
} -result {1 1}

test nets-square {naming D_A and D_B judges the square alone} -body {
    set report [koumat::centroid::evaluate [square_and_pair] t {D_A D_B}]
    list [dict get $report {nfet_01v8 2/2} status] [dict get $report {nfet_01v8 4/1} status]
} -result {judged {not named}}

test nets-pair {naming P and Q judges the pair alone and fails it} -body {
    evaluated [square_and_pair] {P Q}
} -match glob -result {1 {t: class nfet_01v8 4/1: centroid of group Q (105.5000, 2.0000) differs from group P (100.5000, 2.0000) by 5.0000 um in x*}}

test nets-missing {a named net with no group fails and is named} -body {
    evaluated [square_and_pair] {D_A D_B R T}
} -result {1 {t: -nets: no group on R, T}}

test nets-one {naming one group leaves nothing to compare} -body {
    evaluated [square_and_pair] {D_A}
} -result {1 {t: nothing to compare, no device class holds two or more groups}}

test common-rail-first {two diode devices on A1 and B1 are grouped by drain, VSS being the common net} -body {
    set devices {}
    foreach {x drain} {0 A1 5 B1} {
        set d [device_at $x 0 $drain]
        dict set d gate $drain
        dict set d left VSS
        lappend devices $d
    }
    set report [koumat::centroid::evaluate $devices t]
    list [dict get $report {nfet_01v8 2/2} common] [dict keys [dict get $report {nfet_01v8 2/2} groups]]
} -returnCodes error -match glob -result {*group B1 (6.0000, 1.0000) differs from group A1 *}

test common-rail-tie {of two nets on every device, the supply is the common one in either order} -body {
    set result {}
    foreach drain {A1 Z1} {
        set devices {}
        foreach x {0 5} {
            set d [device_at $x 0 $drain]
            dict set d gate $drain
            dict set d left VSS
            lappend devices $d
        }
        catch {koumat::centroid::evaluate $devices t} message options
        set report [lindex [dict get $options -errorcode] 2]
        lappend result [dict get $report {nfet_01v8 2/2} common] [dict keys [dict get $report {nfet_01v8 2/2} groups]]
    }
    set result
} -result {VSS A1 VSS Z1}

test common-none {two signal nets on every device leave no common net, so the group is named by both} -body {
    catch {koumat::centroid::evaluate [grid {{A A A A} {A A A A} {A A A A} {A A A A}} 5.0] t} message options
    set report [lindex [dict get $options -errorcode] 2]
    list [dict get $report {nfet_01v8 2/2} common] [dict keys [dict get $report {nfet_01v8 2/2} groups]]
} -result {{} D_A/S}

test common-count-first {a net on more devices is the common one before a supply on fewer} -body {
    # Three devices share P and two of them VSS: P is on all three.
    set devices {}
    foreach {x left right} {0 P VSS 5 P VSS 10 P Q} {
        set d [device_at $x 0 $right]
        dict set d gate G
        dict set d left $left
        lappend devices $d
    }
    catch {koumat::centroid::evaluate $devices t} message options
    set report [lindex [dict get $options -errorcode] 2]
    list [dict get $report {nfet_01v8 2/2} common] [dict keys [dict get $report {nfet_01v8 2/2} groups]]
} -result {P {Q VSS}}

test pitch-most-frequent {the pitch is the most frequent step, in either order} -body {
    list [koumat::centroid::pitch {0 6 11 16}] [koumat::centroid::pitch {0 5 11 17}]
} -result {5.000 6.000}

test pitch-tie {of two steps found equally often the smaller is the pitch, in either order} -body {
    list [koumat::centroid::pitch {0 5 11}] [koumat::centroid::pitch {0 6 11}] [koumat::centroid::pitch {3 3}]
} -result {5.000 5.000 {}}

test neighbours-window-inside {a dummy 4.9 um left of the unit's gate, within the 5 um pitch, is its neighbour} -body {
    lindex [evaluated [long_pair {} -5.4]] 0
} -result 0

test neighbours-window-past {a dummy 5.1 um left of the unit's gate, past the 5 um pitch, is not} -body {
    evaluated [long_pair {} -5.6]
} -result {1 {t: class nfet_01v8 2/4: unit of group D_A at (2.000, 1.000) has no neighbour on the left}}

test common-half {a net on exactly half of the units is not the common net} -body {
    # A is on two of four units, so every unit is grouped by both nets.
    set devices {}
    foreach {x left right} {0 A X 5 A Y 10 B Z 15 C W} {
        set d [device_at $x 0 $right]
        dict set d left $left
        lappend devices $d
    }
    catch {koumat::centroid::evaluate $devices t} message options
    set report [lindex [dict get $options -errorcode] 2]
    list [dict get $report {nfet_01v8 2/2} common] [dict keys [dict get $report {nfet_01v8 2/2} groups]]
} -result {{} {A/X A/Y B/Z C/W}}

test nets-flattened {-nets finds groups by the last part of a flattened net name} -body {
    set devices [lmap d [grid $square 5.0] {
        foreach key {left right} {
            if {[dict get $d $key] ne "VSS"} {
                dict set d $key core_0.[dict get $d $key]
            }
        }
        set d
    }]
    dict keys [dict get [koumat::centroid::evaluate $devices t {D_A D_B}] {nfet_01v8 2/2} groups]
} -result {core_0.D_A core_0.D_B}

test one-place {two groups with every unit in one place fail for that reason alone} -body {
    evaluated [list [device_at 0 0 D_A] [device_at 0 0 D_B]]
} -result {1 {t: class nfet_01v8 2/2: every unit lies in one place, no pitch}}

cleanupTests
