# ------------------------------------------------------------------------------
# shorted.tcl   Common-centroid square with both drains on one net
# ------------------------------------------------------------------------------
set shorted_pitch   5.0
set shorted_w       2.0
set shorted_l       2.0
set shorted_x       5.0
set shorted_y       5.0

paint::cell shorted
set rows [lrepeat 4 [lrepeat 4 D]]
paint::array nfet_01v8 $shorted_x $shorted_y $shorted_pitch $shorted_pitch $shorted_w $shorted_l \
    $rows G S VSS
