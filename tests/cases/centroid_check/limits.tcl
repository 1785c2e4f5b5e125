# ------------------------------------------------------------------------------
# limits.tcl   Common-centroid squares with one unit off its place
# ------------------------------------------------------------------------------
# A 0.39 um move of one of 8 units shifts its group's centroid 0.04875 um,
# 0.975 % of the 5 um pitch, and a 0.41 um move shifts it 1.025 %.
set limits_pitch   5.0
set limits_w       2.0
set limits_l       2.0
set limits_x       5.0
set limits_y       5.0

# cell              turn  place  offset (um)
set limits_cells {
    limit_x_inside   0    0,0    {0.39 0}
    limit_x_past     0    0,0    {0.41 0}
    limit_y_inside   0    0,0    {0 0.39}
    limit_y_past     0    0,0    {0 0.41}
    limit_b_x_past   0    1,0    {-0.41 0}
    limit_b_y_past   0    1,0    {0 -0.41}
    limit_turned     1    {}     {}
}

proc limit_square {name turn {moved {}}} {
    global limits_pitch limits_w limits_l limits_x limits_y
    paint::cell $name
    set pattern {{A B B A} {B A A B} {B A A B} {A B B A}}
    set rows [lmap row $pattern {lmap group $row {string cat D $group}}]
    paint::array nfet_01v8 $limits_x $limits_y $limits_pitch $limits_pitch $limits_w $limits_l \
        $rows G S VSS $turn $moved
}

foreach {name turn place offset} $limits_cells {
    if {$place eq ""} {
        limit_square $name $turn
    } else {
        limit_square $name $turn [dict create $place $offset]
    }
}
