# ------------------------------------------------------------------------------
# counts.tcl   Squares whose groups differ in unit count
# ------------------------------------------------------------------------------
set counts_pitch   5.0
set counts_w       2.0
set counts_l       2.0
set counts_x       5.0
set counts_y       5.0

# cell    rows, row 0 first
set counts_cells {
    count_a {{A A B A} {B A A B} {B A B A} {A B A B}}
    count_b {{B A B B} {A B B A} {A B A B} {B A B A}}
}

foreach {name pattern} $counts_cells {
    paint::cell $name
    set rows [lmap row $pattern {lmap group $row {string cat D $group}}]
    paint::array nfet_01v8 $counts_x $counts_y $counts_pitch $counts_pitch $counts_w $counts_l \
        $rows G S VSS
}
