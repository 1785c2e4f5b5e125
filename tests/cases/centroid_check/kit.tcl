# ------------------------------------------------------------------------------
# kit.tcl   Pairs of the kit's own nfet cells wired by labels
# ------------------------------------------------------------------------------
# The unit of the check is one finger, so the class pitch is the 1.29 um step
# between the two gates of a cell. The gates of neighbouring cells must lie
# within that step of each other, which holds for cell pitches below 3.58 um,
# and the diffusions need 0.27 um of space, which asks for 3.14 um at least.
set kit_pitch_x    3.5
set kit_pitch_y    4.0
set kit_w          2.0
set kit_l          1.0
set kit_fingers    2
set kit_x          5.0
set kit_y          5.0
set kit_device     kit_nfet

# group   gate  drain  source
set kit_nets {
    A       {INP  DA     S}
    B       {INN  DB     S}
    -       {VSS  VSS    VSS}
}

# chunk of TYPES at a point, in internal units
proc kit_chunk {x y types} {
    box values $x $y [expr {$x + 1}] [expr {$y + 1}]
    select clear
    catch {select chunk $types}
    set bbox [select bbox]
    select clear
    lassign $bbox x0 y0 x1 y1
    if {[llength $bbox] != 4 || $x0 > $x || $y0 > $y || $x1 <= $x || $y1 <= $y} {
        error "kit_chunk: no $types at ($x, $y)"
    }
    return $bbox
}

# extent of the node at a point
proc kit_net_box {x y} {
    box values $x $y [expr {$x + 1}] [expr {$y + 1}]
    select clear
    select net
    set bbox [select bbox]
    select clear
    return $bbox
}

# Label rectangles of a generated device cell, each {role x0 y0 x1 y1} in um
# from the cell origin, role being gate, drain or source. The cell is
# extracted alone for one point on every node. The generator covers every
# contact with viali, so its li over a contact is read as viali and never
# as li.
proc kit_terminals {cell} {
    set here [pwd]
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        kit_terminals_[pid]]
    load $cell -silent
    try {
        file mkdir $folder
        cd $folder
        extract all
        set handle [open $cell.ext]
        set text [read $handle]
        close $handle
    } finally {
        cd $here
        file delete -force $folder
    }

    # node points and finger terminals
    set points [dict create]
    set fingers {}
    set uses [dict create]
    foreach line [split $text \n] {
        set tokens [regexp -all -inline {"[^"]*"|\S+} $line]
        set quoted [lmap token [lsearch -all -inline -glob $tokens {"*}] {string trim $token \"}]
        switch -- [lindex $tokens 0] {
            node {
                dict set points [lindex $quoted 0] [lrange $tokens 4 5]
            }
            device {
                lassign $quoted - gate left right
                lappend fingers [list [lrange $tokens 3 4] $gate $left $right]
                dict incr uses $left
                dict incr uses $right
            }
        }
    }

    # contacts under each node
    set saved [units]
    units internal
    set unit [cif scale out]
    set terminals {}
    try {
        set done {}
        foreach finger $fingers {
            lassign $finger corner gate left right
            # top gate contact, between the channel and the end of the poly
            lassign [kit_chunk {*}$corner nfet] - - - gate_top
            lassign [kit_net_box {*}[dict get $points $gate]] x0 - x1 net_top
            lappend terminals gate [kit_chunk [expr {($x0 + $x1) / 2}] \
                [expr {($gate_top + $net_top) / 2}] viali]
            foreach node [list $left $right] {
                if {$node in $done} {
                    continue
                }
                lappend done $node
                # diffusion contact, in the middle of its node
                lassign [kit_net_box {*}[dict get $points $node]] x0 y0 x1 y1
                set role [expr {[dict get $uses $node] > 1 ? "drain" : "source"}]
                lappend terminals $role \
                    [kit_chunk [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] viali]
            }
        }
    } finally {
        units {*}$saved
    }
    if {[lsort [lmap {role bbox} $terminals {set role}]] ne {drain gate gate source source}} {
        error "kit_terminals: $cell is not two fingers on one shared drain"
    }
    return [lmap {role bbox} $terminals {
        list $role {*}[lmap value $bbox {expr {round($value * $unit * 1000) / 1000.0}}]
    }]
}

# Device cell placed with its origin at x y in um, each terminal labelled on
# li in the case cell. The labels are sticky (layer -li), because Magic
# moves a label to space, or resizes it, when the case cell holds no li of
# its own beneath it.
proc kit_unit {x y gate drain source} {
    global kit_device kit_terminals
    set nets [dict create gate $gate drain $drain source $source]
    box values [paint::um $x] [paint::um $y] [paint::um $x] [paint::um $y]
    getcell $kit_device child 0 0 parent [paint::um $x] [paint::um $y]
    foreach terminal $kit_terminals {
        lassign $terminal role x0 y0 x1 y1
        paint::text [dict get $nets $role] -li [expr {$x + $x0}] [expr {$y + $y0}] \
            [expr {$x + $x1}] [expr {$y + $y1}]
    }
}

# One row of cells in ORDER between end dummies, with a dummy row above and
# below over every column
proc kit_pair {name order} {
    global kit_pitch_x kit_pitch_y kit_x kit_y kit_nets
    paint::cell $name
    set dummies [lrepeat [expr {[llength $order] + 2}] -]
    foreach row [list $dummies [list - {*}$order -] $dummies] r {0 1 2} {
        set y [expr {$kit_y + $r * $kit_pitch_y}]
        set x $kit_x
        foreach group $row {
            kit_unit $x $y {*}[dict get $kit_nets $group]
            set x [expr {$x + $kit_pitch_x}]
        }
    }
}

# Device cell from the generator, centred on its origin. The generator
# leaves Magic's units on internal, so they are set back after drawing.
paint::cell $kit_device
set kit_parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    [dict create w $kit_w l $kit_l nf $kit_fingers guard 0]]
set kit_units [units]
sky130::sky130_fd_pr__nfet_01v8_draw $kit_parameters
units {*}$kit_units
set kit_terminals [kit_terminals $kit_device]

kit_pair kit_pair {A B B A}
kit_pair kit_pair_split {A A B B}
