# ------------------------------------------------------------------------------
# comparator.tcl   Latched comparator core of 5 V devices
# ------------------------------------------------------------------------------
set comparator_pitch    5.0
set comparator_l        1.0
set comparator_x        5.0
set comparator_margin   1.0

# row     y (um)
set tail_y      0.0
set input_y     10.0
set latch_n_y   16.0
set latch_p_y   22.0
set reset_y     27.0

set tail_w      8.0
set input_w     4.0
set latch_w     2.0
set reset_w     1.0

paint::cell comparator

# nfets
set x0 $comparator_x
set x1 [expr {$comparator_x + $comparator_pitch}]
paint::fet nfet_g5v0d10v5 $x0 $tail_y $tail_w $comparator_l CLK TAIL VSS
paint::fet nfet_g5v0d10v5 $x0 $input_y $input_w $comparator_l INP TAIL X
paint::fet nfet_g5v0d10v5 $x1 $input_y $input_w $comparator_l INN TAIL Y
paint::fet nfet_g5v0d10v5 $x0 $latch_n_y $latch_w $comparator_l OUTP X OUTN
paint::fet nfet_g5v0d10v5 $x1 $latch_n_y $latch_w $comparator_l OUTN Y OUTP

# pfets
paint::fet pfet_g5v0d10v5 $x0 $latch_p_y $latch_w $comparator_l OUTP VDD OUTN
paint::fet pfet_g5v0d10v5 $x1 $latch_p_y $latch_w $comparator_l OUTN VDD OUTP
foreach net {X Y OUTN OUTP} c {0 1 2 3} {
    paint::fet pfet_g5v0d10v5 [expr {$comparator_x + $c * $comparator_pitch}] $reset_y \
        $reset_w $comparator_l CLK VDD $net
}

# well
paint::well \
    [expr {$comparator_x - 0.5 - $comparator_margin}] [expr {$latch_p_y - 0.2 - $comparator_margin}] \
    [expr {$comparator_x + 3 * $comparator_pitch + $comparator_l + 0.5 + $comparator_margin}] \
    [expr {$reset_y + $reset_w + 0.2 + $comparator_margin}] VDD
