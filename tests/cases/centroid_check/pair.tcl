# ------------------------------------------------------------------------------
# pair.tcl   Differential pairs painted by hand
# ------------------------------------------------------------------------------
# The 4 um units need 5.3 um of pitch at the least with 0.5 um of diffusion on
# each side and 0.3 um between devices, so the x pitch of the pair is 6 um.
set pair_pitch_x   6.0
set pair_pitch_y   5.0
set pair_w         2.0
set pair_l         4.0
set pair_dummy_l   0.5
set pair_x         6.0
set pair_y         5.0

set row_pitch      5.0
set row_w          2.0
set row_l          2.0
set row_x          5.0
set row_y          5.0

# 2 by 2 pair with diode dummies on the drain nets
proc pair_cc {name ringed} {
    global pair_pitch_x pair_pitch_y pair_w pair_l pair_dummy_l pair_x pair_y
    paint::cell $name
    set rows {{A B} {B A}}
    set gates {A INP B INN}

    # units and row-end dummies
    for {set r 0} {$r < 2} {incr r} {
        set y [expr {$pair_y + $r * $pair_pitch_y}]
        for {set c 0} {$c < 2} {incr c} {
            set group [lindex $rows $r $c]
            paint::fet nfet_01v8 [expr {$pair_x + $c * $pair_pitch_x}] $y $pair_w $pair_l \
                [dict get $gates $group] S D$group
        }
        foreach c {-1 2} end {0 1} {
            set net D[lindex $rows $r $end]
            paint::fet nfet_01v8 [expr {$pair_x + $c * $pair_pitch_x}] $y $pair_w $pair_dummy_l \
                $net $net $net
        }
    }

    # dummy rows
    if {$ringed} {
        foreach r {-1 2} {
            for {set c -1} {$c <= 2} {incr c} {
                paint::fet nfet_01v8 [expr {$pair_x + $c * $pair_pitch_x}] \
                    [expr {$pair_y + $r * $pair_pitch_y}] $pair_w $pair_dummy_l VSS VSS VSS
            }
        }
    }
}

pair_cc pair_cc 0
pair_cc pair_cc_ringed 1

# one row with dummies at its ends
paint::cell pair_row
set gates {A INP B INN}
foreach group {{} A B B A {}} c {-1 0 1 2 3 4} {
    set x [expr {$row_x + $c * $row_pitch}]
    if {$group eq ""} {
        paint::fet nfet_01v8 $x $row_y $row_w $row_l VSS VSS VSS
    } else {
        paint::fet nfet_01v8 $x $row_y $row_w $row_l [dict get $gates $group] S D$group
    }
}
