# ------------------------------------------------------------------------------
# unitarray.tcl   Matched unit transistor array
# ------------------------------------------------------------------------------

proc koumat::unitarray {name args} {
    set o [koumat::options unitarray $args \
        {-device "" -w "" -l "" -pattern "" -rows "" -dummies 1 -dummygate tie} {-device -w -l}]

    # checks
    koumat::check_name $name
    set device [dict get $o -device]
    koumat::rules::device $device
    set w [koumat::rules::size -w [dict get $o -w] $device]
    set l [koumat::rules::size -l [dict get $o -l] $device]
    set dummies [koumat::check_count -dummies [dict get $o -dummies] 1]
    set dummy_gate [koumat::check_dummy_gate [dict get $o -dummygate] $dummies]
    set array [koumat::pattern::expand [dict get $o -pattern] [dict get $o -rows]]
    set report [koumat::pattern::verify [koumat::pattern::places $array] 1e-9]
    set groups [dict keys $report]

    set slots {}
    set buses [list {S source *}]
    set index 0
    foreach group $groups {
        lappend slots [list D_$group $index]
        lappend buses [list D_$group drain $group]
        incr index
    }
    set pitch_x [koumat::draw::least_pitch $l [expr {2 * [llength $groups]}]]
    koumat::draw::plan $array $w $l $pitch_x $buses

    # drawing
    set spec [dict create device $device w $w l $l array $array dummies $dummies \
        pitch_x $pitch_x buses $buses slots $slots column_straps S dummy_gate $dummy_gate]
    set shape [koumat::drawing $name {koumat::draw::array $spec}]

    koumat::register $name [dict merge $shape [dict create kind unitarray device $device \
        w $w l $l array $array dummies $dummies dummy_gate $dummy_gate groups $groups origin {0 0} \
        tie [dict get [koumat::rules::device $device] tie]]]
    return $name
}
