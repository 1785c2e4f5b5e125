# ------------------------------------------------------------------------------
# guardring.tcl   Closed tap ring around the cells drawn so far
# ------------------------------------------------------------------------------

proc koumat::guardring {name args} {
    variable loose
    set o [koumat::options guardring $args {-type "" -net "" -space 1.0 -cells ""} {-type -net}]

    # checks
    koumat::check_name $name
    set type [dict get $o -type]
    if {$type ni {p n}} {
        error "-type: must be p or n, got '$type'"
    }
    set net [dict get $o -net]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        error "-net: '$net' is not a net name"
    }
    set space [dict get $o -space]
    if {![string is double -strict $space] || $space < 0.5} {
        error "-space: must be a number of at least 0.5 um, got '$space'"
    }
    set chosen [dict get $o -cells]
    if {$chosen eq ""} {
        set chosen $loose
    }
    set inside {}
    foreach cell $chosen {
        if {$cell ni $loose} {
            error "-cells: '$cell' is not a cell drawn since the last guard ring"
        }
        if {[koumat::draw::cell_exists $cell]} {
            lappend inside $cell
        }
    }
    if {[llength $inside] == 0} {
        error "guardring: nothing to surround, no cell was drawn since the last guard ring"
    }

    # extent of what is inside
    set x0 1e9
    set y0 1e9
    set x1 -1e9
    set y1 -1e9
    foreach cell $inside {
        lassign [koumat::extent $cell] a0 b0 a1 b1
        set x0 [expr {min($x0, $a0)}]
        set y0 [expr {min($y0, $b0)}]
        set x1 [expr {max($x1, $a1)}]
        set y1 [expr {max($y1, $b1)}]
    }

    set shape [koumat::drawing $name {
        foreach cell $inside {
            lassign [dict get [koumat::facts $cell] origin] ox oy
            koumat::draw::place $cell $ox $oy
        }
        set ring [koumat::draw::ring $type $net [expr {$x0 - $space}] [expr {$y0 - $space}] \
            [expr {$x1 + $space}] [expr {$y1 + $space}]]

        # tie bars out to the ring
        foreach cell $inside {
            set facts [koumat::facts $cell]
            if {[dict get $facts tie] ne $net} {
                continue
            }
            lassign [dict get $facts origin] ox oy
            lassign $ring rx0 ry0 rx1 ry1
            set right [expr {$ox + [dict get $facts width]}]
            set drawn 0
            foreach bar [dict get $facts ties] {
                lassign $bar b0 b1
                set y0 [expr {$oy + $b0}]
                set y1 [expr {$oy + $b1}]
                if {[koumat::clear $inside $cell [expr {$rx0 + 0.2}] $y0 $ox $y1]} {
                    koumat::draw::rect metal1 [expr {$rx0 + 0.2}] $y0 $ox $y1
                    incr drawn
                }
                if {[koumat::clear $inside $cell $right $y0 [expr {$rx1 - 0.2}] $y1]} {
                    koumat::draw::rect metal1 $right $y0 [expr {$rx1 - 0.2}] $y1
                    incr drawn
                }
            }
            if {$drawn == 0} {
                error "-cells: $cell has no free side for its $net tie to the ring"
            }
        }
        set ring
    }]

    set frame $shape
    lassign $shape rx0 ry0 rx1 ry1
    if {$type eq "n"} {
        set shape [list [expr {$rx0 - 0.2}] [expr {$ry0 - 0.2}] [expr {$rx1 + 0.2}] [expr {$ry1 + 0.2}]]
    }
    set loose [lmap cell $loose {expr {$cell in $inside ? [continue] : $cell}}]
    koumat::register $name [dict create kind guardring type $type net $net inside $inside \
        box $shape frame $frame band $koumat::rules::ring_band origin {0 0} tie "" device ""]
    return $name
}

# Every ring drawn so far, one line each in the ring cell's own coordinates,
# for the ring check that reads the GDS
proc koumat::ring_list {} {
    variable registry
    set lines {}
    dict for {name facts} $registry {
        if {[dict get $facts kind] ne "guardring" || ![koumat::draw::cell_exists $name]} {
            continue
        }
        lassign [dict get $facts frame] x0 y0 x1 y1
        lappend lines [format "%-16s %s %-6s %10.3f %10.3f %10.3f %10.3f %6.3f" $name \
            [dict get $facts type] [dict get $facts net] $x0 $y0 $x1 $y1 [dict get $facts band]]
    }
    return $lines
}

proc koumat::write_rings {path} {
    set handle [open $path w]
    puts $handle "# ring           type net        x0         y0         x1         y1    band (um)"
    foreach line [ring_list] {
        puts $handle $line
    }
    close $handle
}
