# ------------------------------------------------------------------------------
# paint.tcl   Hand-painted transistors for the centroid check cases
# ------------------------------------------------------------------------------
namespace eval paint {
    # device            diffusion and gate layers
    variable layers {
        nfet_01v8           {ndiff   nfet}
        pfet_01v8           {pdiff   pfet}
        nfet_01v8_lvt       {ndiff   nfetlvt}
        pfet_01v8_lvt       {pdiff   pfetlvt}
        pfet_01v8_hvt       {pdiff   pfethvt}
        nfet_g5v0d10v5      {mvndiff mvnfet}
        pfet_g5v0d10v5      {mvpdiff mvpfet}
    }

    # diffusion past the gate, poly past the diffusion
    variable end 0.5
    variable overhang 0.2
}

proc paint::um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

# Magic reads its own command name from the call, so its commands are called
# bare and no helper here shares a name with one.
proc paint::frame {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc paint::rect {layer x0 y0 x1 y1} {
    frame $x0 $y0 $x1 $y1
    paint $layer
}

proc paint::text {name layer x0 y0 x1 y1} {
    frame $x0 $y0 $x1 $y1
    label $name c $layer
}

# The cell is created in memory first, so that a file of the same name in
# the working folder is never read.
proc paint::cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        load paint_scratch -silent
        cellname delete $name
    }
    cellname create $name
    load $name -silent
    box values 0 0 0 0
    select clear
}

proc paint::well {x0 y0 x1 y1 net} {
    rect nwell $x0 $y0 $x1 $y1
    text $net nwell $x0 $y0 $x1 $y1
}

# The gate layer is painted last and on its own, because poly over plain
# diffusion only composes the standard nfet and pfet, never the lvt or hvt.
proc paint::fet {device x y w l gate left right {turn 0}} {
    variable layers
    variable end
    variable overhang
    if {![dict exists $layers $device]} {
        error "paint::fet: no device '$device', known are [join [dict keys $layers] {, }]"
    }
    lassign [dict get $layers $device] diffusion channel

    # rectangles along the channel (a) and across it (b)
    set a0 [expr {$turn ? $y : $x}]
    set b0 [expr {$turn ? $x : $y}]
    set a1 [expr {$a0 + $l}]
    set b1 [expr {$b0 + $w}]
    set shapes [list \
        $diffusion [expr {$a0 - $end}] $b0 [expr {$a1 + $end}] $b1 \
        poly $a0 [expr {$b0 - $overhang}] $a1 [expr {$b1 + $overhang}] \
        $channel $a0 $b0 $a1 $b1]
    set labels [list \
        $left $diffusion [expr {$a0 - $end}] $b0 $a0 $b1 \
        $right $diffusion $a1 $b0 [expr {$a1 + $end}] $b1 \
        $gate poly $a0 $b1 $a1 [expr {$b1 + $overhang}]]

    # painting
    foreach {layer p0 q0 p1 q1} $shapes {
        if {$turn} {
            rect $layer $q0 $p0 $q1 $p1
        } else {
            rect $layer $p0 $q0 $p1 $q1
        }
    }
    foreach {net layer p0 q0 p1 q1} $labels {
        if {$turn} {
            text $net $layer $q0 $p0 $q1 $p1
        } else {
            text $net $layer $p0 $q0 $p1 $q1
        }
    }
}

# Units on a grid with one ring of same-size dummies tied to TIE. ROWS holds
# the drain net of every unit, row 0 first; MOVED maps a place c,r to an
# offset dx dy in um.
proc paint::array {device x y pitch_x pitch_y w l rows gate source tie {turn 0} {moved {}}} {
    set count_y [llength $rows]
    set count_x [llength [lindex $rows 0]]
    for {set r -1} {$r <= $count_y} {incr r} {
        for {set c -1} {$c <= $count_x} {incr c} {
            set unit_x [expr {$x + $c * $pitch_x}]
            set unit_y [expr {$y + $r * $pitch_y}]
            if {[dict exists $moved $c,$r]} {
                lassign [dict get $moved $c,$r] dx dy
                set unit_x [expr {$unit_x + $dx}]
                set unit_y [expr {$unit_y + $dy}]
            }
            if {$r < 0 || $r >= $count_y || $c < 0 || $c >= $count_x} {
                fet $device $unit_x $unit_y $w $l $tie $tie $tie $turn
            } else {
                fet $device $unit_x $unit_y $w $l $gate $source [lindex $rows $r $c] $turn
            }
        }
    }
}
