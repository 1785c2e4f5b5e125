# ------------------------------------------------------------------------------
# trimcell.tcl   Halver trim cell, trim band and inverters
# ------------------------------------------------------------------------------
# The trim band sits under the core: one or more unit-geometry devices in
# series from IN to the tail TT, then sixteen copies of one cell. Each cell is
# a divider device from TT with its gate on VG and a switch pair that steers
# its drain to NA or NB. Cells are placed in bit order, bit 3 on the left and the fixed
# cell last. The switch gates of a bit are joined by local interconnect and
# reach metal 4 tracks, which the inverters below feed through metal 3 risers.

namespace import -force koumat::draw::rect koumat::draw::text koumat::draw::stack

namespace eval trim {
    variable pitch_gap  1.2
    variable strip_gap  0.9
    variable track_step 0.7
    variable track_base 0.6
    # The cells start where the inverters' risers clear every switch stub.
    variable band_gap   7.0
    variable groups     {{3 8} {2 4} {1 2} {0 1} {F 1}}
}

# a contact of the given layer with local interconnect and a metal 1 pad
proc trim::contact {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect locali [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    rect viali $x0 $y0 $x1 $y1
}

# poly contact centred on x y, with local interconnect over the cut
proc trim::poly_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# ------------------------------------------------------------------------------
# Trim cell
# ------------------------------------------------------------------------------
# Divider device with its length upwards: TT contact row at the bottom, drain
# row at the top. The switch strip above it runs in x: NA contact, SA gate,
# drain contact, SB gate, NB contact. SA is contacted above the strip and SB
# below it. The NA and NB buses cross the whole pitch in metal 2.
proc trim::cell {name w l switch_w switch_l} {
    variable pitch_gap
    variable strip_gap
    set pitch [expr {$w + $pitch_gap}]
    set yd [expr {$l + 0.72}]
    set ys [expr {$yd + $strip_gap}]
    set strip [expr {0.36 + $switch_l + 0.5 + $switch_l + 0.36}]
    set xs [koumat::rules::snap [expr {($w - $strip) / 2.0}]]
    if {$xs < 0.05} {
        error "trim cell: a $w um divider is too narrow for the switch strip"
    }

    koumat::draw::open_cell $name

    # divider
    rect ndiff 0 0 $w $yd
    contact ndiffc 0.1 0.1 [expr {$w - 0.1}] 0.27
    rect metal1 0 0.04 $w 0.33
    rect poly [expr {-$pitch_gap / 2.0}] 0.36 [expr {$w + $pitch_gap / 2.0}] [expr {0.36 + $l}]
    contact ndiffc 0.1 [expr {$yd - 0.27}] [expr {$w - 0.1}] [expr {$yd - 0.1}]
    rect metal1 0.05 [expr {$yd - 0.33}] [expr {$w - 0.05}] [expr {$yd - 0.04}]

    # switch strip
    set top [expr {$ys + $switch_w}]
    rect ndiff $xs $ys [expr {$xs + $strip}] $top
    set gate_a [expr {$xs + 0.36}]
    set middle [expr {$gate_a + $switch_l}]
    set gate_b [expr {$middle + 0.5}]
    set right [expr {$gate_b + $switch_l}]
    foreach x0 [list [expr {$xs + 0.1}] [expr {$middle + 0.165}] [expr {$right + 0.09}]] {
        rect ndiffc $x0 [expr {$ys + 0.1}] [expr {$x0 + 0.17}] [expr {$top - 0.1}]
        rect locali $x0 [expr {$ys + 0.02}] [expr {$x0 + 0.17}] [expr {$top - 0.02}]
        rect viali $x0 [expr {$ys + 0.1}] [expr {$x0 + 0.17}] [expr {$top - 0.1}]
    }

    # switch gates, SA contacted above the strip and SB below it
    set sa_x [expr {$gate_a + $switch_l / 2.0}]
    set sa_y [expr {$top + 0.435}]
    set sb_x [expr {$gate_b + $switch_l / 2.0}]
    set sb_y [expr {$yd + $strip_gap / 2.0}]
    rect poly $gate_a [expr {$ys - 0.13}] [expr {$gate_a + $switch_l}] $sa_y
    poly_contact $sa_x $sa_y
    rect poly $gate_b $sb_y [expr {$gate_b + $switch_l}] [expr {$top + 0.13}]
    poly_contact $sb_x $sb_y

    # drain jumper, NA and NB risers to their buses
    set na_bus [expr {$top + 0.93}]
    set nb_bus [expr {$top + 1.53}]
    rect metal1 [expr {$middle + 0.11}] [expr {$yd - 0.33}] [expr {$middle + 0.39}] [expr {$top - 0.04}]
    set na_x [expr {$xs + 0.04}]
    set nb_x [expr {$right + 0.03}]
    foreach x [list $na_x $nb_x] bus [list $na_bus $nb_bus] {
        rect metal1 $x [expr {$ys + 0.04}] [expr {$x + 0.29}] $bus
        rect metal1 [expr {$x - 0.025}] $bus [expr {$x + 0.315}] [expr {$bus + 0.3}]
        rect via1 [expr {$x + 0.015}] [expr {$bus + 0.02}] [expr {$x + 0.275}] [expr {$bus + 0.28}]
    }
    set left [expr {-$pitch_gap / 2.0}]
    set edge [expr {$w + $pitch_gap / 2.0}]
    rect metal2 $left $na_bus $edge [expr {$na_bus + 0.3}]
    rect metal2 $left $nb_bus $edge [expr {$nb_bus + 0.3}]

    # A group's SA stack sits right of its last cell, and on a narrow cell
    # it must still clear that cell's NB riser by the metal 1 spacing.
    return [dict create pitch $pitch height [expr {$nb_bus + 0.3}] tt {0.04 0.33} \
        sa [list $sa_x $sa_y] sb [list $sb_x $sb_y] na_bus $na_bus nb_bus $nb_bus \
        stack_x [expr {max($w + 0.1, $nb_x + 0.29 + 0.14 + 0.3 + 0.06)}]]
}

# ------------------------------------------------------------------------------
# Trim band
# ------------------------------------------------------------------------------
# Band origin: the core's left edge, at the bottom of the series devices'
# gate strip. risers: signal to the x of the metal 3 riser that feeds its
# track from below. Returns the band's facts, with each track's y.
proc trim::band {name cell_name sizes vg_x in_x risers} {
    variable band_gap
    variable groups
    variable track_step
    variable track_base
    lassign $sizes unit_w unit_l w l switch_w switch_l series
    if {![string is integer -strict $series] || $series < 1} {
        error "trim band: '$series' series devices, at least 1 needed"
    }
    set cell [trim::cell $cell_name $w $l $switch_w $switch_l]
    set pitch [dict get $cell pitch]

    koumat::draw::open_cell $name
    set b $koumat::rules::bottom

    # series devices, each drawn as a core unit
    set unit_pitch [koumat::draw::least_pitch $unit_l 2]
    set x1 1.5
    set series_x {}
    for {set k 0} {$k < $series} {incr k} {
        lappend series_x [expr {$x1 + $k * $unit_pitch}]
    }
    set last_x [lindex $series_x end]
    set diff_w [expr {$unit_l + 2 * $koumat::rules::sd}]
    foreach x $series_x {
        koumat::draw::unit $x 0 $unit_w $unit_l ndiff ndiffc active 0 0
    }

    # series gate strip, tied to the cells' gate and out to VG
    set cells_x [expr {$last_x + $diff_w + $band_gap}]
    set poly_x [expr {$cells_x - 0.8}]
    rect poly [expr {$x1 + $koumat::rules::sd}] 0 [expr {$poly_x + 0.4}] 0.35
    rect pc [expr {$x1 + $koumat::rules::sd + 0.05}] 0.09 [expr {$poly_x - 0.3}] 0.26
    rect locali [expr {$vg_x - 0.3}] 0.09 [expr {$poly_x - 0.22}] 0.26
    rect viali [expr {$vg_x - 0.15}] 0.09 [expr {$vg_x + 0.15}] 0.26
    rect metal1 [expr {$vg_x - 0.3}] 0.0 [expr {$vg_x + 0.3}] 0.35
    rect via1 [expr {$vg_x - 0.15}] 0.03 [expr {$vg_x + 0.15}] 0.32
    set yc $b
    set gate_y0 [expr {$yc + 0.36}]
    rect poly $poly_x 0 [expr {$poly_x + 0.4}] [expr {$gate_y0 + 0.5}]
    rect poly $poly_x $gate_y0 [expr {$cells_x - 0.3}] [expr {$gate_y0 + $l}]

    # series joints and the tail TT
    set joint_y [expr {$b + $unit_w / 2.0}]
    foreach x [lrange $series_x 0 end-1] next [lrange $series_x 1 end] {
        rect metal1 [expr {$x + $diff_w - 0.31}] [expr {$joint_y - 0.3}] [expr {$next + 0.31}] [expr {$joint_y + 0.3}]
    }
    set tt [dict get $cell tt]
    set count 0
    foreach group $groups {
        incr count [lindex $group 1]
    }
    set cells_end [expr {$cells_x + $count * $pitch}]
    rect metal1 [expr {$last_x + $diff_w - 0.31}] [expr {$yc + [lindex $tt 0]}] \
        [expr {$cells_end - $pitch + $w}] [expr {$yc + [lindex $tt 1]}]

    # IN from the core strap above, down to the first device's source
    set in_y [expr {$b + $unit_w - 1.0}]
    set band_h [expr {$yc + [dict get $cell height]}]
    rect metal3 [expr {$in_x - 0.5}] $in_y [expr {$in_x + 0.5}] $band_h
    rect metal3 [expr {$x1 + 0.165 - 0.3}] [expr {$in_y - 0.3}] [expr {$in_x + 0.5}] [expr {$in_y + 0.3}]
    stack [expr {$x1 + 0.165}] $in_y metal1 metal3 0.6

    # cells
    set x $cells_x
    set index 0
    set ends {}
    foreach group $groups {
        lassign $group bit copies
        set first $x
        for {set k 0} {$k < $copies} {incr k} {
            koumat::draw::place $cell_name $x $yc
            set x [expr {$x + $pitch}]
            incr index
        }
        dict set ends $bit [list $first [expr {$x - $pitch}]]
    }

    # switch gate lines and their stacks: SB at the group's first cell, SA
    # at its last cell
    lassign [dict get $cell sa] sa_x sa_y
    lassign [dict get $cell sb] sb_x sb_y
    set sa_y [expr {$yc + $sa_y}]
    set sb_y [expr {$yc + $sb_y}]
    set stubs [dict create]
    dict for {bit span} $ends {
        lassign $span first last
        set sb_stack [expr {$first + 0.35}]
        set sa_stack [expr {$last + [dict get $cell stack_x]}]
        rect locali [expr {$sb_stack - 0.085}] [expr {$sb_y - 0.085}] [expr {$last + $sb_x + 0.085}] [expr {$sb_y + 0.085}]
        rect locali [expr {$first + $sa_x - 0.085}] [expr {$sa_y - 0.085}] [expr {$sa_stack + 0.165}] [expr {$sa_y + 0.085}]
        if {$bit eq "F"} {
            # fixed cell: SA on a substrate tap, SB on VDD
            rect psd [expr {$sa_stack - 0.25}] [expr {$sa_y - 0.25}] [expr {$sa_stack + 0.25}] [expr {$sa_y + 0.25}]
            rect psc [expr {$sa_stack - 0.085}] [expr {$sa_y - 0.085}] [expr {$sa_stack + 0.085}] [expr {$sa_y + 0.085}]
            rect viali [expr {$sa_stack - 0.085}] [expr {$sa_y - 0.085}] [expr {$sa_stack + 0.085}] [expr {$sa_y + 0.085}]
            rect metal1 [expr {$sa_stack - 0.15}] [expr {$sa_y - 0.15}] [expr {$sa_stack + 0.15}] [expr {$sa_y + 0.15}]
            set vss_tap [list $sa_stack $sa_y]
            dict set stubs VDD [list $sb_stack $sb_y]
        } else {
            dict set stubs T$bit [list $sa_stack $sa_y]
            dict set stubs T${bit}B [list $sb_stack $sb_y]
        }
        foreach {signal place} [list T$bit [list $sa_stack $sa_y] T${bit}B [list $sb_stack $sb_y]] {
            if {$bit eq "F" && $signal eq "T$bit"} {
                continue
            }
            lassign $place sx sy
            rect viali [expr {$sx - 0.085}] [expr {$sy - 0.085}] [expr {$sx + 0.085}] [expr {$sy + 0.085}]
            stack $sx $sy metal1 metal3 0.6
        }
    }

    # metal 4 tracks, one for each signal, fed from the stubs above and the
    # risers below
    set tracks [dict create]
    set track_y [expr {$yc + $track_base}]
    foreach signal {T3 T3B T2 T2B T1 T1B T0 T0B VDD} {
        if {![dict exists $risers $signal]} {
            error "trim band: no riser for $signal"
        }
        lassign [dict get $stubs $signal] sx sy
        set rx [dict get $risers $signal]
        rect metal3 [expr {$sx - 0.2}] [expr {$track_y - 0.2}] [expr {$sx + 0.2}] $sy
        stack $sx $track_y metal3 metal4 0.4
        rect metal4 [expr {min($sx, $rx) - 0.2}] [expr {$track_y - 0.2}] \
            [expr {max($sx, $rx) + 0.2}] [expr {$track_y + 0.2}]
        dict set tracks $signal $track_y
        set track_y [expr {$track_y + $track_step}]
    }
    if {$track_y - $track_step + 0.2 > $sb_y - 0.3} {
        error "trim band: the tracks reach the switch gate stacks"
    }

    set na_y [expr {$yc + [dict get $cell na_bus] + 0.15}]
    set nb_y [expr {$yc + [dict get $cell nb_bus] + 0.15}]
    set width [expr {$cells_end + 0.3}]
    koumat::register $name [dict create kind trim device "" tie "" origin {0 0} \
        box [list 0 -0.1 $width $band_h] width $width height $band_h \
        tracks $tracks na_y $na_y nb_y $nb_y stubs $stubs vss_tap $vss_tap]
    return $name
}

# ------------------------------------------------------------------------------
# Inverters
# ------------------------------------------------------------------------------
# One row of devices at the given x offsets. Each gate is contacted below
# its device and taken to a metal 2 pad on the left; each drain has a via to
# metal 2. A p row ties its sources to a bar on top for the n ring; an n
# row ties them to a bar with its own substrate tap on the left.
proc trim::inverter_row {name device w l offsets} {
    set rule [koumat::rules::device $device]
    set diff [dict get $rule diff]
    set cont [dict get $rule contact]
    koumat::draw::open_cell $name
    set top [expr {0.6 + $w}]
    set bar [expr {$device eq "pfet_01v8" ? $top + 0.36 : $top + 0.28}]
    set right 0.0
    foreach x0 $offsets {
        koumat::draw::unit $x0 0 $w $l $diff $cont active 0 0
        rect poly [expr {$x0 + 0.3}] -0.08 [expr {$x0 + 0.57}] 0.25
        rect pc [expr {$x0 + 0.35}] 0.0 [expr {$x0 + 0.52}] 0.17
        rect locali [expr {$x0 + 0.35}] -0.4 [expr {$x0 + 0.52}] 0.25
        rect locali [expr {$x0 - 0.2}] -0.4 [expr {$x0 + 0.52}] -0.23
        rect viali [expr {$x0 - 0.2}] -0.4 [expr {$x0 - 0.03}] -0.23
        rect metal1 [expr {$x0 - 0.275}] -0.475 [expr {$x0 + 0.045}] -0.155
        rect via1 [expr {$x0 - 0.245}] -0.445 [expr {$x0 + 0.015}] -0.185
        set dy [expr {$device eq "pfet_01v8" ? 0.9 : 0.66}]
        rect via1 [expr {$x0 + 0.575}] $dy [expr {$x0 + 0.835}] [expr {$dy + 0.26}]
        rect metal1 [expr {$x0 + 0.02}] 0.6 [expr {$x0 + 0.31}] [expr {$bar + 0.3}]
        set right [expr {$x0 + 0.87}]
    }
    set left -0.3
    if {$device eq "nfet_01v8"} {
        set left -1.0
        rect psd -1.0 0.6 -0.65 [expr {$bar + 0.3}]
        rect psc -0.91 0.73 -0.74 [expr {$bar + 0.17}]
        rect locali -0.91 0.65 -0.74 [expr {$bar + 0.25}]
        rect viali -0.91 0.73 -0.74 [expr {$bar + 0.17}]
        rect metal1 -0.97 0.6 -0.68 [expr {$bar + 0.3}]
    }
    rect metal1 $left $bar [expr {$right + 0.1}] [expr {$bar + 0.3}]
    set tie [expr {$device eq "pfet_01v8" ? "VDD" : ""}]
    koumat::register $name [dict create kind inverters device $device tie $tie origin {0 0} \
        box [list $left -0.5 [expr {$right + 0.1}] [expr {$bar + 0.3}]] \
        width [expr {$right + 0.1}] ties [list [list $bar [expr {$bar + 0.3}]]] \
        offsets $offsets]
    return $name
}
