# ------------------------------------------------------------------------------
# mirror.tcl   Current mirrors painted by hand
# ------------------------------------------------------------------------------
# The 4 um units need 5.3 um of pitch at the least with 0.5 um of diffusion on
# each side and 0.3 um between devices, so the x pitch is 6 um.
set mirror_pitch_x   6.0
set mirror_pitch_y   5.0
set mirror_w         2.0
set mirror_l         4.0
set mirror_dummy_l   0.5
set mirror_x         6.0
set mirror_y         5.0
set mirror_margin    1.0

# 4 by 4 mirror with off dummies on the drain nets
proc mirror_cc {name ringed} {
    global mirror_pitch_x mirror_pitch_y mirror_w mirror_l mirror_dummy_l mirror_x mirror_y \
        mirror_margin
    paint::cell $name
    set rows {{A B B A} {B A A B} {B A A B} {A B B A}}

    # units and row-end dummies
    for {set r 0} {$r < 4} {incr r} {
        set y [expr {$mirror_y + $r * $mirror_pitch_y}]
        for {set c 0} {$c < 4} {incr c} {
            paint::fet pfet_01v8 [expr {$mirror_x + $c * $mirror_pitch_x}] $y $mirror_w $mirror_l \
                G VDD D[lindex $rows $r $c]
        }
        foreach c {-1 4} end {0 3} {
            paint::fet pfet_01v8 [expr {$mirror_x + $c * $mirror_pitch_x}] $y $mirror_w \
                $mirror_dummy_l VDD VDD D[lindex $rows $r $end]
        }
    }

    # dummy rows
    if {$ringed} {
        foreach r {-1 4} {
            for {set c -1} {$c <= 4} {incr c} {
                paint::fet pfet_01v8 [expr {$mirror_x + $c * $mirror_pitch_x}] \
                    [expr {$mirror_y + $r * $mirror_pitch_y}] $mirror_w $mirror_l VDD VDD VDD
            }
        }
    }

    # well
    paint::well \
        [expr {$mirror_x - $mirror_pitch_x - 0.5 - $mirror_margin}] \
        [expr {$mirror_y - $mirror_pitch_y - 0.2 - $mirror_margin}] \
        [expr {$mirror_x + 4 * $mirror_pitch_x + $mirror_l + 0.5 + $mirror_margin}] \
        [expr {$mirror_y + 4 * $mirror_pitch_y + $mirror_w + 0.2 + $mirror_margin}] VDD
}

mirror_cc mirror_cc 0
mirror_cc mirror_cc_ringed 1

# 1:1 mirror with a bias diode at each side
paint::cell mirror_side
set x0 $mirror_x
set y0 $mirror_y
paint::fet pfet_01v8 [expr {$x0 - $mirror_pitch_x}] $y0 $mirror_w $mirror_dummy_l NB VDD NB
paint::fet pfet_01v8 $x0 $y0 $mirror_w $mirror_l G VDD G
paint::fet pfet_01v8 [expr {$x0 + $mirror_pitch_x}] $y0 $mirror_w $mirror_l G VDD OUT
paint::fet pfet_01v8 [expr {$x0 + 2 * $mirror_pitch_x}] $y0 $mirror_w $mirror_dummy_l NB VDD NB
paint::well \
    [expr {$x0 - $mirror_pitch_x - 0.5 - $mirror_margin}] [expr {$y0 - 0.2 - $mirror_margin}] \
    [expr {$x0 + 2 * $mirror_pitch_x + $mirror_dummy_l + 0.5 + $mirror_margin}] \
    [expr {$y0 + $mirror_w + 0.2 + $mirror_margin}] VDD
