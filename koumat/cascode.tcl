# ------------------------------------------------------------------------------
# cascode.tcl   Cascode array on the grid of a unit array
# ------------------------------------------------------------------------------

proc koumat::cascode {name args} {
    set o [koumat::options cascode $args {-device "" -match "" -w "" -l 1.0 -dummygate tie} {-device -match}]

    # checks
    koumat::check_name $name
    set device [dict get $o -device]
    koumat::rules::device $device
    set core [dict get $o -match]
    set facts [koumat::facts $core]
    if {![koumat::draw::cell_exists $core] || $facts eq "" || [dict get $facts kind] ne "unitarray"} {
        error "-match: '$core' is not a cell drawn by koumat::unitarray"
    }
    set w [dict get $o -w]
    if {$w eq ""} {
        set w [dict get $facts w]
    }
    set w [koumat::rules::size -w $w $device]
    set l [koumat::rules::size -l [dict get $o -l] $device]
    set dummy_gate [koumat::check_dummy_gate [dict get $o -dummygate] [dict get $facts dummies]]
    set groups [dict get $facts groups]
    set pitch_x [dict get $facts pitch_x]
    set least [koumat::draw::least_pitch $l [expr {2 * [llength $groups]}]]
    if {$least > $pitch_x + 1e-9} {
        error "-l: $l um needs a column pitch of $least um, wider than the $pitch_x um of $core"
    }

    set slots {}
    set buses {}
    set index 0
    foreach group $groups {
        lappend slots [list S_$group $index]
        lappend slots [list D_$group [expr {$index + [llength $groups]}]]
        lappend buses [list S_$group source $group]
        lappend buses [list D_$group drain $group]
        incr index
    }
    set array [dict get $facts array]
    koumat::draw::plan $array $w $l $pitch_x $buses

    # drawing
    set spec [dict create device $device w $w l $l array $array dummies [dict get $facts dummies] \
        pitch_x $pitch_x buses $buses slots $slots column_straps "" dummy_gate $dummy_gate]
    set shape [koumat::drawing $name {koumat::draw::array $spec}]

    lassign [dict get $facts origin] x y
    koumat::register $name [dict merge $shape [dict create kind cascode device $device \
        w $w l $l array $array dummies [dict get $facts dummies] dummy_gate $dummy_gate \
        groups $groups match $core \
        origin [list $x [expr {$y + [dict get $facts height]}]] \
        tie [dict get [koumat::rules::device $device] tie]]]
    return $name
}
