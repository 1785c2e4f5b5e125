# ------------------------------------------------------------------------------
# draw.tcl   Painting and the shared unit array drawing
# ------------------------------------------------------------------------------
namespace eval koumat::draw {
    namespace export rect text stack
}

proc koumat::draw::um {value} {
    return [format %.3fum [koumat::rules::snap $value]]
}

# The box is set through box values, which is silent. The plain four-number
# form prints Magic's box report on every call.
proc koumat::draw::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc koumat::draw::text {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
}

# Square via stack centred on x y, from one metal up to another. Each via is
# 0.4 um, or smaller on a narrow pad so that the metals still enclose it.
proc koumat::draw::stack {x y from to {pad 0.8}} {
    set metals {metal1 metal2 metal3 metal4}
    set vias {via1 via2 via3}
    set i0 [lsearch $metals $from]
    set i1 [lsearch $metals $to]
    if {$i0 < 0 || $i1 < $i0} {
        error "stack: no metal path from '$from' up to '$to'"
    }
    set p [expr {$pad / 2.0}]
    for {set i $i0} {$i <= $i1} {incr i} {
        rect [lindex $metals $i] [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
    set h [expr {min(0.2, ($pad - 0.08) / 2.0)}]
    for {set i $i0} {$i < $i1} {incr i} {
        rect [lindex $vias $i] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# start a fresh cell and make it the edit cell
proc koumat::draw::open_cell {name} {
    load $name -silent
    box values 0 0 0 0
    select clear
}

proc koumat::draw::cell_exists {name} {
    return [expr {[lsearch -exact [cellname list allcells] $name] >= 0}]
}

proc koumat::draw::drop_cell {name} {
    if {[cell_exists $name]} {
        catch {load koumat_scratch -silent}
        catch {cellname delete $name}
    }
}

# Unit pitch and bus plan of an array. Buses are named per row; straps say
# which buses rise to metal 3 and where.
proc koumat::draw::plan {array width length pitch_x buses} {
    set rules koumat::rules
    set rows [llength $array]
    set columns [llength [lindex $array 0]]
    set count [llength $buses]
    set room [expr {$width - ($count - 1) * [set ${rules}::bus_space]}]
    set height [expr {floor($room / $count / 0.01) * 0.01}]
    if {$height < [set ${rules}::bus_least]} {
        error "-w: $width um leaves $height um for each of $count row buses, the least is [set ${rules}::bus_least] um"
    }
    return [dict create rows $rows columns $columns pitch_x $pitch_x \
        pitch_y [expr {[set ${rules}::bottom] + $width + [set ${rules}::margin_y]}] bus_height $height]
}

# The least column pitch for a unit length and a number of metal 3 slots
proc koumat::draw::least_pitch {length slots} {
    set rules koumat::rules
    set by_device [expr {$length + 2 * [set ${rules}::sd] + [set ${rules}::gap_x]}]
    set by_slots [expr {0.3 + $slots * [set ${rules}::slot_step]}]
    return [koumat::rules::snap [expr {max($by_device, $by_slots)}]]
}

# Draws a unit array into the edit cell.
#   spec keys: device w l array dummies pitch_x buses slots
#   buses: list of {name source|drain group} where group is * for every unit
#   slots: list of {name x_index} metal 3 straps in the inner dummy columns
#   column_straps: name of a bus that rises on a strap over every active column, or ""
#   dummy_gate: optional, 1 puts every dummy gate on G (one dummy ring only)
proc koumat::draw::array {spec} {
    set rules koumat::rules
    set dummy_gate 0
    dict with spec {}
    set rule [koumat::rules::device $device]
    set diff [dict get $rule diff]
    set cont [dict get $rule contact]
    set tie [dict get $rule tie]
    set sd [set ${rules}::sd]
    set bottom [set ${rules}::bottom]
    set edge [set ${rules}::edge]
    set gap [set ${rules}::gap_x]

    set K $dummies
    set rows [expr {[llength $array] + 2 * $K}]
    set columns [expr {[llength [lindex $array 0]] + 2 * $K}]
    set layout [plan $array $w $l $pitch_x $buses]
    set pitch_y [dict get $layout pitch_y]
    set bus_height [dict get $layout bus_height]
    set diff_width [expr {$l + 2 * $sd}]
    set column_width [expr {$pitch_x - $gap}]
    set offset [koumat::rules::snap [expr {($column_width - $diff_width) / 2.0}]]
    set cell_width [expr {2 * $edge + ($columns - 1) * $pitch_x + $column_width}]
    set cell_height [expr {$rows * $pitch_y}]

    # group of each grid place, "" for a dummy
    set group_of [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set inside [expr {$r >= $K && $r < $rows - $K && $c >= $K && $c < $columns - $K}]
            if {$inside} {
                dict set group_of $c,$r [lindex $array [expr {$r - $K}] [expr {$c - $K}]]
            } else {
                dict set group_of $c,$r ""
            }
        }
    }

    # units
    set ties {}
    set strip_x0 [expr {$edge + $K * $pitch_x + $offset}]
    set strip_x1 [expr {$edge + ($columns - $K - 1) * $pitch_x + $offset + $diff_width}]
    if {$dummy_gate} {
        set strip_x0 [expr {$edge + $offset}]
        set strip_x1 [expr {$edge + ($columns - 1) * $pitch_x + $offset + $diff_width}]
    }
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$r * $pitch_y}]
        set active_row [expr {$r >= $K && $r < $rows - $K}]
        for {set c 0} {$c < $columns} {incr c} {
            set x0 [expr {$edge + $c * $pitch_x + $offset}]
            set group [dict get $group_of $c,$r]
            if {$group ne ""} {
                set kind active
            } elseif {!$dummy_gate} {
                set kind tied
            } elseif {$r == 0} {
                set kind gated_up
            } else {
                set kind gated
            }
            unit $x0 $y0 $w $l $diff $cont $kind $pitch_y $pitch_x
        }

        if {$dummy_gate && $r == $rows - 1} {
            gate_strip $y0 $strip_x0 $strip_x1 $cell_width
        }
        if {!$active_row} {
            # dummy row bar, out to both cell edges
            set top [expr {$y0 + $bottom + $w}]
            rect metal1 0 [expr {$top + 0.25}] $cell_width [expr {$top + 0.55}]
            lappend ties [list [expr {$top + 0.25}] [expr {$top + 0.55}]]
            if {$r == 0 || $r == $rows - 1} {
                text $tie metal1 0 [expr {$top + 0.25}] 0.3 [expr {$top + 0.55}]
                text $tie metal1 [expr {$cell_width - 0.3}] [expr {$top + 0.25}] $cell_width [expr {$top + 0.55}]
            }
            continue
        }

        gate_strip $y0 $strip_x0 $strip_x1 $cell_width

        # row buses in metal 2
        set bus_x0 [expr {$edge + ($K - 1) * $pitch_x}]
        set bus_x1 [expr {$edge + ($columns - $K) * $pitch_x + $column_width}]
        set index 0
        foreach bus $buses {
            lassign $bus name side member
            set by0 [expr {$y0 + $bottom + $index * ($bus_height + [set ${rules}::bus_space])}]
            set by1 [expr {$by0 + $bus_height}]
            dict set bus_y $name [list $by0 $by1]
            rect metal2 $bus_x0 $by0 $bus_x1 $by1

            # vias from each member unit's strip
            for {set c $K} {$c < $columns - $K} {incr c} {
                set group [dict get $group_of $c,$r]
                if {$member ne "*" && $member ne $group} {
                    continue
                }
                set x0 [expr {$edge + $c * $pitch_x + $offset}]
                if {$side eq "source"} {
                    set sx [expr {$x0 + 0.02}]
                } else {
                    set sx [expr {$x0 + $diff_width - 0.31}]
                }
                rect via1 $sx [expr {$by0 + 0.06}] [expr {$sx + 0.29}] [expr {$by1 - 0.06}]
            }

            # vias up to the straps of this bus
            foreach {slot_name slot_range} [slot_ranges $slots $edge $K $columns $pitch_x] {
                if {$slot_name ne $name} {
                    continue
                }
                foreach {sx0 sx1} $slot_range {
                    rect via2 [expr {$sx0 + 0.05}] [expr {$by0 + 0.05}] [expr {$sx1 - 0.05}] [expr {$by1 - 0.05}]
                }
            }
            if {$name eq $column_straps} {
                for {set c $K} {$c < $columns - $K} {incr c} {
                    set cx [column_center $pitch_x $c]
                    rect via2 [expr {$cx - 0.45}] [expr {$by0 + 0.05}] [expr {$cx + 0.45}] [expr {$by1 - 0.05}]
                }
            }
            incr index
        }
    }

    # body taps between columns, one strip for each row, joined by metal 1
    set tap [dict get $rule tap]
    set tap_contact [dict get $rule tap_contact]
    for {set c 0} {$c <= $columns} {incr c} {
        set tx [expr {$edge + $c * $pitch_x - 0.65}]
        for {set r 0} {$r < $rows} {incr r} {
            set ty0 [expr {$r * $pitch_y + $bottom}]
            set ty1 [expr {$ty0 + $w}]
            rect $tap $tx $ty0 [expr {$tx + 0.35}] $ty1
            rect $tap_contact [expr {$tx + 0.09}] [expr {$ty0 + 0.13}] [expr {$tx + 0.26}] [expr {$ty1 - 0.13}]
            rect locali [expr {$tx + 0.09}] [expr {$ty0 + 0.02}] [expr {$tx + 0.26}] [expr {$ty1 - 0.02}]
            rect viali [expr {$tx + 0.09}] [expr {$ty0 + 0.13}] [expr {$tx + 0.26}] [expr {$ty1 - 0.13}]
        }
        rect metal1 [expr {$tx + 0.03}] 0 [expr {$tx + 0.32}] $cell_height
    }

    # gate rails in metal 1 over the active rows, and the top dummy row's strip
    set g0 [expr {$K * $pitch_y + 0.0}]
    set g1 [expr {($rows - $K - 1) * $pitch_y + 0.35}]
    if {$dummy_gate} {
        set g1 [expr {($rows - 1) * $pitch_y + 0.35}]
    }
    rect metal1 0.3 $g0 0.9 $g1
    rect metal1 [expr {$cell_width - 0.9}] $g0 [expr {$cell_width - 0.3}] $g1
    text G metal1 0.3 $g0 0.9 $g1

    # metal 3 straps
    foreach {slot_name slot_range} [slot_ranges $slots $edge $K $columns $pitch_x] {
        foreach {sx0 sx1} $slot_range {
            rect metal3 $sx0 0 $sx1 $cell_height
        }
        text $slot_name metal3 [lindex $slot_range 0] 0 [lindex $slot_range 1] $cell_height
    }
    if {$column_straps ne ""} {
        set s0 [expr {$K * $pitch_y + $bottom}]
        set s1 [expr {($rows - $K - 1) * $pitch_y + $bottom + $w}]
        for {set c $K} {$c < $columns - $K} {incr c} {
            set cx [column_center $pitch_x $c]
            rect metal3 [expr {$cx - 0.5}] $s0 [expr {$cx + 0.5}] $s1
        }
        set cx [column_center $pitch_x $K]
        text $column_straps metal3 [expr {$cx - 0.5}] $s0 [expr {$cx + 0.5}] $s1
    }

    # well over a p-type array
    set well [dict get $rule well]
    if {$well ne ""} {
        set over [set ${rules}::well_over]
        rect $well -$over -$over [expr {$cell_width + $over}] [expr {$cell_height + $over}]
    }

    return [dict create width $cell_width height $cell_height box [list 0 0 $cell_width $cell_height] \
        pitch_x $pitch_x pitch_y $pitch_y \
        rows $rows columns $columns offset $offset ties $ties]
}

# x centre of column c of an array cell
proc koumat::draw::column_center {pitch_x c} {
    set rules koumat::rules
    return [expr {[set ${rules}::edge] + $c * $pitch_x + ($pitch_x - [set ${rules}::gap_x]) / 2.0}]
}

# x ranges of each named slot: name {x0 x1 x0 x1} (left then right column)
proc koumat::draw::slot_ranges {slots edge K columns pitch_x} {
    set rules koumat::rules
    set step [set ${rules}::slot_step]
    set width [set ${rules}::slot]
    set left [expr {$edge + ($K - 1) * $pitch_x}]
    set right [expr {$edge + ($columns - $K + 1) * $pitch_x - [set ${rules}::gap_x]}]
    set ranges {}
    foreach slot $slots {
        lassign $slot name index
        set a0 [expr {$left + 0.3 + $index * $step}]
        set b1 [expr {$right - 0.3 - $index * $step}]
        lappend ranges $name [list $a0 [expr {$a0 + $width}] [expr {$b1 - $width}] $b1]
    }
    return $ranges
}

# Gate strip of a row in poly over a span, local interconnect to both gate rails
proc koumat::draw::gate_strip {y0 x0 x1 cell_width} {
    rect poly $x0 $y0 $x1 [expr {$y0 + 0.35}]
    rect pc [expr {$x0 + 0.05}] [expr {$y0 + 0.09}] [expr {$x1 - 0.05}] [expr {$y0 + 0.26}]
    rect locali 0.3 [expr {$y0 + 0.09}] [expr {$cell_width - 0.3}] [expr {$y0 + 0.26}]
    rect viali 0.45 [expr {$y0 + 0.09}] 0.75 [expr {$y0 + 0.26}]
    rect viali [expr {$cell_width - 0.75}] [expr {$y0 + 0.09}] [expr {$cell_width - 0.45}] [expr {$y0 + 0.26}]
}

# One unit transistor: source strip left, drain strip right. An active unit's
# gate runs down into the row strip. A tied dummy's gate, source and drain
# are joined at its top. A gated dummy keeps its source and drain on the tie
# strips and takes its gate from the row strip below, or in the bottom row
# (gated_up) from the strip of the row above.
proc koumat::draw::unit {x0 y0 w l diff cont kind pitch_y pitch_x} {
    set sd $koumat::rules::sd
    set b $koumat::rules::bottom
    set dw [expr {$l + 2 * $sd}]
    set top [expr {$y0 + $b + $w}]

    rect $diff $x0 [expr {$y0 + $b}] [expr {$x0 + $dw}] $top
    set s0 [expr {$x0 + 0.08}]
    set d0 [expr {$x0 + $dw - 0.25}]
    foreach cx [list $s0 $d0] {
        rect $cont $cx [expr {$y0 + $b + 0.1}] [expr {$cx + 0.17}] [expr {$top - 0.1}]
        rect locali $cx [expr {$y0 + $b + 0.02}] [expr {$cx + 0.17}] [expr {$top - 0.02}]
        rect viali $cx [expr {$y0 + $b + 0.1}] [expr {$cx + 0.17}] [expr {$top - 0.1}]
    }

    if {$kind eq "active"} {
        rect poly [expr {$x0 + $sd}] $y0 [expr {$x0 + $sd + $l}] [expr {$top + 0.13}]
        rect metal1 [expr {$x0 + 0.02}] [expr {$y0 + $b}] [expr {$x0 + 0.31}] $top
        rect metal1 [expr {$x0 + $dw - 0.31}] [expr {$y0 + $b}] [expr {$x0 + $dw - 0.02}] $top
        return
    }

    # dummy source and drain strips run the full pitch to reach the tie bars
    rect metal1 [expr {$x0 + 0.02}] $y0 [expr {$x0 + 0.31}] [expr {$y0 + $pitch_y}]
    rect metal1 [expr {$x0 + $dw - 0.31}] $y0 [expr {$x0 + $dw - 0.02}] [expr {$y0 + $pitch_y}]
    rect metal1 [expr {$x0 + 0.02}] [expr {$top + 0.25}] [expr {$x0 + $dw - 0.02}] [expr {$top + 0.55}]
    if {$kind eq "gated"} {
        rect poly [expr {$x0 + $sd}] $y0 [expr {$x0 + $sd + $l}] [expr {$top + 0.13}]
        return
    }
    if {$kind eq "gated_up"} {
        rect poly [expr {$x0 + $sd}] [expr {$y0 + $b - 0.13}] [expr {$x0 + $sd + $l}] [expr {$y0 + $pitch_y + 0.35}]
        return
    }

    # dummy: gate pad on top, tied to the source strip
    set cx [expr {$x0 + $sd + $l / 2.0}]
    set p0 [expr {min($x0 + $sd, $cx - 0.135)}]
    set p1 [expr {max($x0 + $sd + $l, $cx + 0.135)}]
    rect poly [expr {$x0 + $sd}] [expr {$y0 + $b - 0.13}] [expr {$x0 + $sd + $l}] [expr {$top + 0.25}]
    rect poly $p0 [expr {$top + 0.25}] $p1 [expr {$top + 0.58}]
    rect pc [expr {$p0 + 0.05}] [expr {$top + 0.33}] [expr {$p1 - 0.05}] [expr {$top + 0.50}]
    rect locali $s0 [expr {$top - 0.1}] [expr {$s0 + 0.17}] [expr {$top + 0.50}]
    rect locali $s0 [expr {$top + 0.33}] [expr {$p1 + 0.03}] [expr {$top + 0.50}]
}

# an instance of cell with its origin at x y of the edit cell
proc koumat::draw::place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Tap ring whose inner edge is the given box; returns the outer box. A ring
# of type n sits in its own n-well, which also covers the inside.
proc koumat::draw::ring {type net x0 y0 x1 y1} {
    set width $koumat::rules::ring_band
    if {$type eq "p"} {
        set tap psd
        set cont psc
    } else {
        set tap nsd
        set cont nsc
    }
    set X0 [expr {$x0 - $width}]
    set Y0 [expr {$y0 - $width}]
    set X1 [expr {$x1 + $width}]
    set Y1 [expr {$y1 + $width}]
    foreach {a0 b0 a1 b1} [list $X0 $Y0 $X1 $y0  $X0 $y1 $X1 $Y1  $X0 $Y0 $x0 $Y1  $x1 $Y0 $X1 $Y1] {
        rect $tap $a0 $b0 $a1 $b1
    }

    # contacts, local interconnect and metal 1 along the middle of the band
    set c0 0.20
    set c1 0.37
    foreach layer {cont locali viali} {
        set paint [expr {$layer eq "cont" ? $cont : $layer}]
        foreach {a0 b0 a1 b1} [list \
            [expr {$X0 + $c0}] [expr {$Y0 + $c0}] [expr {$X1 - $c0}] [expr {$Y0 + $c1}] \
            [expr {$X0 + $c0}] [expr {$Y1 - $c1}] [expr {$X1 - $c0}] [expr {$Y1 - $c0}] \
            [expr {$X0 + $c0}] [expr {$Y0 + $c0}] [expr {$X0 + $c1}] [expr {$Y1 - $c0}] \
            [expr {$X1 - $c1}] [expr {$Y0 + $c0}] [expr {$X1 - $c0}] [expr {$Y1 - $c0}]] {
            if {$layer eq "locali"} {
                set a0 [expr {$a0 - 0.08}]
                set b0 [expr {$b0 - 0.08}]
                set a1 [expr {$a1 + 0.08}]
                set b1 [expr {$b1 + 0.08}]
            }
            rect $paint $a0 $b0 $a1 $b1
        }
    }
    foreach {a0 b0 a1 b1} [list \
        [expr {$X0 + 0.14}] [expr {$Y0 + 0.14}] [expr {$X1 - 0.14}] [expr {$Y0 + 0.43}] \
        [expr {$X0 + 0.14}] [expr {$Y1 - 0.43}] [expr {$X1 - 0.14}] [expr {$Y1 - 0.14}] \
        [expr {$X0 + 0.14}] [expr {$Y0 + 0.14}] [expr {$X0 + 0.43}] [expr {$Y1 - 0.14}] \
        [expr {$X1 - 0.43}] [expr {$Y0 + 0.14}] [expr {$X1 - 0.14}] [expr {$Y1 - 0.14}]] {
        rect metal1 $a0 $b0 $a1 $b1
    }
    text $net metal1 [expr {$X0 + 0.14}] [expr {$Y0 + 0.14}] [expr {$X0 + 0.43}] [expr {$Y1 - 0.14}]

    if {$type eq "n"} {
        rect nwell [expr {$X0 - 0.2}] [expr {$Y0 - 0.2}] [expr {$X1 + 0.2}] [expr {$Y1 + 0.2}]
    }
    return [list $X0 $Y0 $X1 $Y1]
}
