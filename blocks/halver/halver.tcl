# ------------------------------------------------------------------------------
# halver.tcl   Halver layout from the koumat primitives
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
lappend auto_path [file normalize [file join $here .. .. koumat]]
package require koumat
source [file join $here sizes.tcl]
source [file join $here trimcell.tcl]

namespace import koumat::draw::rect koumat::draw::text koumat::draw::stack

# ------------------------------------------------------------------------------
# Routing helpers
# ------------------------------------------------------------------------------
# a straight wire of a given width between two points on one axis
proc wire {layer x0 y0 x1 y1 {width 0.6}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
        [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

# y of row r of an array cell: bottom of the gate strip
proc row_y {cell r} {
    set facts [koumat::facts $cell]
    lassign [dict get $facts origin] ox oy
    return [expr {$oy + $r * [dict get $facts pitch_y]}]
}

# Array with unequal groups, for the bias replicas. Same drawing as
# koumat::unitarray, without its equal-count rule.
proc replica {name device w l array buses slots straps} {
    set groups [lsort -unique [concat {*}$array]]
    set pitch [koumat::draw::least_pitch $l [expr {2 * [llength $groups]}]]
    set spec [dict create device $device w $w l $l array $array dummies 1 \
        pitch_x $pitch buses $buses slots $slots column_straps $straps]
    set shape [koumat::drawing $name {koumat::draw::array $spec}]
    koumat::register $name [dict merge $shape [dict create kind replica device $device \
        w $w l $l array $array dummies 1 groups $groups origin {0 0} \
        tie [dict get [koumat::rules::device $device] tie]]]
}

# interleaved row of two groups
proc interleave {a na b nb} {
    set row {}
    set total [expr {$na + $nb}]
    set placed_a 0
    for {set i 0} {$i < $total} {incr i} {
        if {$placed_a < $na && ($placed_a + 0.5) * $total / $na <= $i + 1} {
            lappend row $a
            incr placed_a
        } else {
            lappend row $b
        }
    }
    return $row
}

# ------------------------------------------------------------------------------
# Core, cascodes and bias devices
# ------------------------------------------------------------------------------
# The bias sits in two rows under the core: the VG replica, MK and the IN
# resistor, then the pfet pair in its own ring and the cascode replica.
koumat::unitarray halver_core -device nfet_01v8 -w $halver_unit_w -l $halver_unit_l \
    -pattern {A B B A B A A B} -rows 8 -dummies 1 -dummygate gate
koumat::cascode halver_cas -device nfet_01v8 -match halver_core -w $halver_cas_w -l $halver_cas_l \
    -dummygate gate

set core [koumat::facts halver_core]
set core_w [dict get $core width]
set core_h [dict get $core height]
set gap 1.0

# ------------------------------------------------------------------------------
# Trim band and inverters
# ------------------------------------------------------------------------------
# The band sits right under the core. The inverters go beside the VG
# replica, each with its gate and drain risers in metal 3 up to the band's
# tracks. Bit 3's drain riser passes close to bit 2's stub, which is clear
# because its track lies lower.
set inverter_x  48.02
set inverter_offsets {0 1.53 4.61 6.16}
set inverter_bits {2 3 0 1}
set risers [dict create]
foreach bit $inverter_bits offset $inverter_offsets {
    set x0 [expr {$inverter_x + $offset}]
    dict set risers T$bit [expr {$x0 - 0.115}]
    dict set risers T${bit}B [expr {$x0 + 0.705}]
}

# the VDD riser rises from the middle of the n ring's left side
set in_x [koumat::column_x halver_core 1]
set trim_sizes [list $halver_unit_w $halver_unit_l $halver_trim_w $halver_trim_l \
    $halver_switch_w $halver_switch_l $halver_trim_series]
set trim_ring_room [expr {$koumat::rules::well_over + 0.5 + $koumat::rules::ring_band + 0.2}]
set vdd_riser [expr {$inverter_x - 0.3 - $trim_ring_room + 0.2 + 0.285}]
dict set risers VDD $vdd_riser
trim::band halver_trim halver_trimcell $trim_sizes 0.6 $in_x $risers
set band [koumat::facts halver_trim]
set band_h [dict get $band height]
set band_y [expr {-$gap - $band_h}]
koumat::origin halver_trim 0 $band_y
set bias_top [expr {$band_y - $gap}]

# A riser ends at its track and a stub starts at its own, so the two only
# meet when the riser's track is not below the stub's.
dict for {signal x} $risers {
    dict for {stub place} [dict get $band stubs] {
        set riser_top [dict get $band tracks $signal]
        set stub_bottom [dict get $band tracks $stub]
        if {$stub ne $signal && abs([lindex $place 0] - $x) < 0.7 && $riser_top >= $stub_bottom} {
            error "trim riser $signal at $x um meets the $stub stub"
        }
    }
}

# inverters: p row in its n ring, n row below
trim::inverter_row halver_invp pfet_01v8 $halver_inverter_pw $halver_inverter_l $inverter_offsets
set invp_y [expr {$bias_top + $gap - 0.6 - 2.1 - $trim_ring_room}]
koumat::origin halver_invp $inverter_x $invp_y
koumat::guardring halver_iring -type n -net VDD -space 0.5 -cells halver_invp
trim::inverter_row halver_invn nfet_01v8 $halver_inverter_nw $halver_inverter_l $inverter_offsets
set invn_y [expr {$invp_y - 0.5 - $trim_ring_room - 0.6 - 1.6}]
koumat::origin halver_invn $inverter_x $invn_y

# VG replica (R) and mirror (M), on the core's unit and pitch
replica halver_vgbias nfet_01v8 $halver_unit_w $halver_unit_l \
    [list [interleave R $halver_vg_units M $halver_mirror_units]] \
    {{S source *} {D_R drain R} {D_M drain M}} {{D_R 0} {D_M 1}} S
set vgbias [koumat::facts halver_vgbias]
set row1_h [dict get $vgbias height]
koumat::origin halver_vgbias 0 [expr {$bias_top - $row1_h}]

# cascode replica (C), right-aligned with the core in the second row
set cas_row [lrepeat $halver_cas_units C]
replica halver_casbias nfet_01v8 $halver_cas_w $halver_cas_l [list $cas_row] \
    {{S_C source C} {D_C drain C}} {{S_C 0} {D_C 1}} ""
set casbias [koumat::facts halver_casbias]
set row2_top [expr {$bias_top - $row1_h - 3.5}]
set casbias_x0 [expr {$core_w - [dict get $casbias width]}]
koumat::origin halver_casbias $casbias_x0 [expr {$row2_top - [dict get $casbias height]}]

# pfet diode (A) and feeder (B) in their own ring, left of the cascode replica
koumat::unitarray halver_pfet -device pfet_01v8 -w $halver_pfet_w -l $halver_pfet_l \
    -pattern {A B B A} -rows 1 -dummies 1
set pfet [koumat::facts halver_pfet]
set ring_room [expr {$koumat::rules::well_over + 1.0 + $koumat::rules::ring_band + 0.2}]
set pfet_x [expr {$casbias_x0 - 2.5 - $ring_room - [dict get $pfet width]}]
set pfet_y [expr {$row2_top - $ring_room - [dict get $pfet height]}]
if {$pfet_x - $ring_room < 0} {
    error "pfet pair and cascode replica do not fit under the core"
}
koumat::origin halver_pfet $pfet_x $pfet_y
koumat::guardring halver_pring -type n -net VDD -cells halver_pfet

# IN resistor segments, right to left from the core's right edge, tops level
# with the first bias row
set segments {}
for {set i 0} {$i < $halver_rin_segments} {incr i} {
    lappend segments [list rin$i $halver_rin_l]
}
set resistor_pitch 1.6
set resistor_x0 [expr {$core_w - 1.5}]
set res_top [expr {$bias_top - 0.5}]
koumat::draw::open_cell halver_res
set ends {}
set res_bottom 0.0
set index 0
foreach segment $segments {
    lassign $segment instance length
    set x [expr {$resistor_x0 - $index * $resistor_pitch}]
    box values [koumat::draw::um [expr {$x - 0.175}]] 0 [koumat::draw::um [expr {$x - 0.175}]] 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $instance l $length guard 0 nx 1
    select cell $instance
    lassign [box values] u0 v0 u1 v1
    set height [expr {($v1 - $v0) * 0.005}]
    set bottom [expr {$res_top - $height}]
    move to [koumat::draw::um [expr {$x - 0.175}]] [koumat::draw::um $bottom]
    select clear
    lappend ends [list $x [expr {$bottom + 1.05}] [expr {$res_top - 1.05}]]
    set res_bottom [expr {min($res_bottom, $bottom)}]
    incr index
}
set res_x1 [expr {$resistor_x0 + 0.5}]
set res_x0 [expr {$resistor_x0 - ($index - 1) * $resistor_pitch - 0.5}]
if {$res_x0 < [dict get $vgbias width] + 1.5} {
    error "resistors overlap the VG replica"
}
if {$res_bottom < $row2_top + 1.0} {
    error "resistors reach the second bias row"
}

# series joints, alternately at the bottom and the top
set joints {}
for {set k 0} {$k < [llength $ends] - 1} {incr k} {
    lassign [lindex $ends $k] xa ba ta
    lassign [lindex $ends [expr {$k + 1}]] xb bb tb
    if {$k % 2 == 0} {
        set y [expr {max($ba, $bb)}]
    } else {
        set y [expr {min($ta, $tb)}]
    }
    rect metal1 [expr {$xb - 0.25}] [expr {$y - 0.7}] [expr {$xa + 0.25}] [expr {$y + 0.7}]
    lappend joints [list [expr {($xa + $xb) / 2.0}] $y]
}

# MK, the thick-oxide triode device under the cascode replica, right of the
# VG replica: source strip (INR) on the left, drain strip (NAR) on the right,
# gate on VC from its top contact. The kit's generator draws it centred.
set mk_x [expr {[dict get $vgbias width] + 5.25}]
set mk_y [expr {$row2_top + 14.75}]
box values [koumat::draw::um $mk_x] [koumat::draw::um $mk_y] [koumat::draw::um $mk_x] [koumat::draw::um $mk_y]
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mk w $halver_k_w l $halver_k_l nf 1 guard 0
select cell mk
lassign [box values] u0 v0 u1 v1
set mk_w [expr {($u1 - $u0) * 0.005}]
set mk_h [expr {($v1 - $v0) * 0.005}]
move to [koumat::draw::um [expr {$mk_x - $mk_w / 2.0}]] [koumat::draw::um [expr {$mk_y - $mk_h / 2.0}]]
select clear
if {$mk_x + $mk_w / 2.0 + 1.5 > $res_x0 - 2.0 || $mk_y + $mk_h / 2.0 > $bias_top - 4.5 \
        || $mk_y - $mk_h / 2.0 < $row2_top + 3.0} {
    error "MK does not fit between the VG replica, the resistors and the cascode replica"
}
set mk_strip [expr {$halver_k_l / 2.0 + 0.145}]
set mk_gate_x $mk_x
set mk_gate_y [expr {$mk_y + $halver_k_w / 2.0 + 0.275}]
set mk_drain_x [expr {$mk_x + $mk_strip + 0.5}]
set mk_drain_y [expr {$mk_y - $halver_k_w / 2.0 + 1.0}]
set mk_source_x [expr {$mk_x - $mk_strip - 0.5}]
rect metal1 [expr {$mk_x + $mk_strip - 0.115}] [expr {$mk_drain_y - 0.4}] \
    [expr {$mk_drain_x + 0.4}] [expr {$mk_drain_y + 0.4}]

koumat::register halver_res [dict create kind resistors device "" tie "" origin {0 0} \
    box [list [expr {$mk_source_x - 0.5}] [expr {min($res_bottom, $mk_y - $mk_h / 2.0) - 0.5}] \
        $res_x1 [expr {$res_top + 0.5}]]]

koumat::guardring halver_nring -type p -net VSS

# ------------------------------------------------------------------------------
# Top cell and routing
# ------------------------------------------------------------------------------
koumat::draw::open_cell halver
koumat::draw::place halver_nring 0 0
lassign [dict get [koumat::facts halver_nring] box] bx0 by0 bx1 by1
set K 1
set b $koumat::rules::bottom

# IN: metal 4 bar across the core's source straps
set in_y [expr {[row_y halver_core [expr {$K + 4}]] + $b + $halver_unit_w / 2.0}]
set first_x [koumat::column_x halver_core $K]
set last_x [koumat::column_x halver_core [expr {$K + 7}]]
for {set c $K} {$c < $K + 8} {incr c} {
    set x [koumat::column_x halver_core $c]
    rect via3 [expr {$x - 0.25}] [expr {$in_y - 0.25}] [expr {$x + 0.25}] [expr {$in_y + 0.25}]
}
wire metal4 $first_x $in_y $last_x $in_y 1.6
text IN metal4 $first_x [expr {$in_y - 0.8}] $last_x [expr {$in_y + 0.8}]

# OUTA and OUTB: cascode drain straps up through the ring
set cas_top [expr {$core_h + [dict get [koumat::facts halver_cas] height]}]
foreach {net index} {OUTA 2 OUTB 3} {
    set x [koumat::slot_x halver_cas $index left]
    rect metal3 [expr {$x - 0.3}] $cas_top [expr {$x + 0.3}] $by1
    text $net metal3 [expr {$x - 0.3}] [expr {$by1 - 0.6}] [expr {$x + 0.3}] $by1
}

# VG: left gate rails of core and VG replica, and the replica drains
set vg_rail_y [expr {[row_y halver_core $K] + 0.175}]
set vgbias_rail_y [expr {[row_y halver_vgbias $K] + 0.175}]
set vgbias_low [expr {[row_y halver_vgbias 0] + $b + $halver_unit_w / 2.0}]
stack 0.6 $vg_rail_y metal1 metal2 0.6
stack 0.6 $vgbias_rail_y metal1 metal2 0.6
wire metal2 0.6 $vgbias_low 0.6 $vg_rail_y
set dr_x [koumat::slot_x halver_vgbias 0 left]
wire metal2 0.6 $vgbias_low $dr_x $vgbias_low
stack $dr_x $vgbias_low metal2 metal3 0.6
text IBIAS metal2 0.3 $vgbias_low 0.9 $vg_rail_y

# VC: cascode right rail down the core's right side to the replica cascode
set vc_x [expr {$core_w + 0.6}]
set cas_rail_y [expr {[row_y halver_cas $K] + 0.175}]
set casbias_rail_y [expr {[row_y halver_casbias $K] + 0.175}]
set casbias_low [expr {[row_y halver_casbias 0] + $b + $halver_cas_w / 2.0}]
stack [expr {$core_w - 0.6}] $cas_rail_y metal1 metal2 0.6
wire metal2 [expr {$core_w - 0.6}] $cas_rail_y $vc_x $cas_rail_y
stack [expr {$core_w - 0.6}] $casbias_rail_y metal1 metal2 0.6
wire metal2 [expr {$core_w - 0.6}] $casbias_rail_y $vc_x $casbias_rail_y
stack [expr {$casbias_x0 + 0.6}] $casbias_rail_y metal1 metal2 0.6
wire metal2 [expr {$casbias_x0 + 0.6}] $casbias_low [expr {$casbias_x0 + 0.6}] $casbias_rail_y
set dc_x [koumat::slot_x halver_casbias 1 left]
wire metal2 [expr {$casbias_x0 + 0.6}] $casbias_low $dc_x $casbias_low
stack $dc_x $casbias_low metal2 metal3 0.6

# VC to the pfet feeder drains, on metal 4 at the pfet's active row
set feed_y [expr {[row_y halver_pfet $K] + $b + $halver_pfet_w / 2.0}]
set feed_x [koumat::slot_x halver_pfet 1 right]
wire metal2 $vc_x $feed_y $vc_x $cas_rail_y
stack $vc_x $feed_y metal2 metal4
stack $feed_x $feed_y metal3 metal4 0.6
wire metal4 $feed_x $feed_y $vc_x $feed_y

# PB: pfet rail and diode drains, to the mirror drains of the VG replica
set pfet_rail_y [expr {[row_y halver_pfet $K] + 0.175}]
set pfet_low [expr {[row_y halver_pfet 0] + $b + $halver_pfet_w / 2.0}]
set pfet_high [expr {[row_y halver_pfet [expr {$K + 1}]] + $b + $halver_pfet_w / 2.0}]
stack [expr {$pfet_x + 0.6}] $pfet_rail_y metal1 metal2 0.6
wire metal2 [expr {$pfet_x + 0.6}] $pfet_low [expr {$pfet_x + 0.6}] $pfet_rail_y
set da_x [koumat::slot_x halver_pfet 0 left]
wire metal2 [expr {$pfet_x + 0.6}] $pfet_low $da_x $pfet_low
stack $da_x $pfet_low metal2 metal3 0.6
set dm_x [koumat::slot_x halver_vgbias 1 right]
set pb_y [expr {[row_y halver_vgbias 0] + $b + 0.6}]
stack $dm_x $pb_y metal3 metal4 0.6
stack $da_x $pfet_high metal3 metal4 0.6
wire metal4 $dm_x $pb_y $dm_x $pfet_high
wire metal4 $dm_x $pfet_high $da_x $pfet_high

# VDD: pfet source straps down to the n ring
lassign [dict get [koumat::facts halver_pring] box] nx0 ny0 nx1 ny1
set ring_y [expr {$ny0 + 0.2 + 0.285}]
for {set c $K} {$c < [dict get $pfet columns] - $K} {incr c} {
    set x [koumat::column_x halver_pfet $c]
    wire metal3 $x $ring_y $x [expr {[row_y halver_pfet $K] + $b + 0.3}] 1.0
    stack $x $ring_y metal1 metal3
}
text VDD metal1 [expr {$nx0 + 0.34}] [expr {$ny0 + 0.34}] [expr {$nx0 + 0.63}] [expr {$ny1 - 0.34}]

# NAR: MK's drain row down to the replica cascode sources
set nar_y [expr {$row2_top - 0.8}]
set sc_x [koumat::slot_x halver_casbias 0 left]
stack $mk_drain_x $mk_drain_y metal1 metal4
wire metal4 $mk_drain_x $mk_drain_y $mk_drain_x $nar_y
wire metal4 $mk_drain_x $nar_y $sc_x $nar_y
stack $sc_x $nar_y metal3 metal4 0.6

# VC: MK's gate out to the cascode rail on metal 2
stack $mk_gate_x $mk_gate_y metal1 metal2 0.6
wire metal2 $mk_gate_x $mk_gate_y $vc_x $mk_gate_y

# INR: first resistor's top end and MK's source row to the replica sources
lassign [lindex $ends 0] xj bj yj
set inr_y [expr {[row_y halver_vgbias $K] + $b + $halver_unit_w / 2.0}]
set s_columns {}
for {set c $K} {$c < [dict get $vgbias columns] - $K} {incr c} {
    lappend s_columns [koumat::column_x halver_vgbias $c]
}
set s_first [lindex $s_columns 0]
set s_last [lindex $s_columns end]
stack $xj $yj metal1 metal4
wire metal4 $xj $yj $xj $inr_y
rect metal1 [expr {$mk_source_x - 0.4}] [expr {$inr_y - 0.4}] \
    [expr {$mk_x - $mk_strip + 0.115}] [expr {$inr_y + 0.4}]
stack $mk_source_x $inr_y metal1 metal4
wire metal4 [expr {min($s_first, $xj)}] $inr_y [expr {max($s_last, $xj)}] $inr_y 1.0
foreach x $s_columns {
    rect via3 [expr {$x - 0.25}] [expr {$inr_y - 0.25}] [expr {$x + 0.25}] [expr {$inr_y + 0.25}]
}

# VSS: last resistor's free end out to the ring's right side
lassign [lindex $ends end] xv bv tv
if {([llength $ends] - 2) % 2 == 0} {
    set yv $tv
} else {
    set yv $bv
}
wire metal1 $xv $yv [expr {$bx1 - 0.3}] $yv 0.5
text VSS metal1 [expr {$bx0 + 0.14}] [expr {$by0 + 0.14}] [expr {$bx0 + 0.43}] [expr {$by1 - 0.14}]

# ------------------------------------------------------------------------------
# Trim routing
# ------------------------------------------------------------------------------
# IN down from the first active column's strap, NA and NB down from their
# right slot straps to the band's buses
set strap_y0 [expr {$K * [dict get $core pitch_y] + $b}]
rect metal3 [expr {$in_x - 0.5}] [expr {$band_y + $band_h - 0.5}] [expr {$in_x + 0.5}] [expr {$strap_y0 + 0.5}]
foreach net {NA NB} index {0 1} key {na_y nb_y} {
    set x [koumat::slot_x halver_core $index right]
    set y [expr {$band_y + [dict get $band $key]}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] 0.5
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
}

# inverter pairs, gate and drain risers up to the tracks
foreach bit $inverter_bits offset $inverter_offsets {
    set x0 [expr {$inverter_x + $offset}]
    rect metal2 [expr {$x0 - 0.29}] [expr {$invn_y - 0.49}] [expr {$x0 + 0.06}] [expr {$invp_y - 0.14}]
    rect metal2 [expr {$x0 + 0.53}] [expr {$invn_y + 0.63}] [expr {$x0 + 0.88}] [expr {$invp_y + 1.19}]
    foreach signal [list T$bit T${bit}B] y0 [list [expr {$invp_y - 0.315}] [expr {$invp_y + 1.03}]] {
        set x [dict get $risers $signal]
        set top [expr {$band_y + [dict get $band tracks $signal]}]
        rect metal2 [expr {$x - 0.2}] [expr {$y0 - 0.25}] [expr {$x + 0.2}] [expr {$y0 + 0.25}]
        rect via2 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y0 + 0.15}]
        rect metal3 [expr {$x - 0.2}] [expr {$y0 - 0.25}] [expr {$x + 0.2}] $top
        stack $x $top metal3 metal4 0.4
    }
    set x [dict get $risers T$bit]
    text TRIM$bit metal3 [expr {$x - 0.2}] [expr {$invp_y + 2.5}] [expr {$x + 0.2}] [expr {$invp_y + 3.0}]
}

# VDD: the n ring's right side up to its track, its bottom left corner down
# to the pfet pair's ring
lassign [dict get [koumat::facts halver_iring] box] ix0 iy0 ix1 iy1
set y [expr {($iy0 + $iy1) / 2.0}]
set top [expr {$band_y + [dict get $band tracks VDD]}]
stack $vdd_riser $y metal1 metal3 0.6
rect metal3 [expr {$vdd_riser - 0.2}] $y [expr {$vdd_riser + 0.2}] $top
stack $vdd_riser $top metal3 metal4 0.4
set corner_x [expr {$ix0 + 0.485}]
set corner_y [expr {$iy0 + 0.485}]
set pring_x [expr {$nx1 - 0.485}]
set pring_y [expr {$ny1 - 0.485}]
stack $corner_x $corner_y metal1 metal2 0.6
stack $pring_x $pring_y metal1 metal2 0.6
wire metal2 $corner_x $corner_y $corner_x $pring_y 0.6
wire metal2 $pring_x $pring_y $corner_x $pring_y 0.6

# VSS: the fixed cell's tap out to the ring's right side, and the inverters'
# bar down to the VG replica's bottom tie bar
lassign [dict get $band vss_tap] tx ty
set ty [expr {$band_y + $ty}]
wire metal1 $tx $ty [expr {$bx1 - 0.3}] $ty 0.3
set invn_bar [expr {$invn_y + 1.45}]
set vg_bar [lindex [dict get $vgbias ties] 0]
set vg_bar_y [expr {[row_y halver_vgbias 0] + ([lindex $vg_bar 0] + [lindex $vg_bar 1]) / 2.0}]
set tie_x [expr {$inverter_x - 0.92}]
wire metal1 $tie_x $invn_bar $tie_x $vg_bar_y 0.3
wire metal1 [dict get $vgbias width] $vg_bar_y $tie_x $vg_bar_y 0.3

# inner nets that the benches probe
set na_x [koumat::slot_x halver_core 0 left]
set nb_x [koumat::slot_x halver_core 1 left]
text NA metal3 [expr {$na_x - 0.3}] 1.0 [expr {$na_x + 0.3}] 2.0
text NB metal3 [expr {$nb_x - 0.3}] 1.0 [expr {$nb_x + 0.3}] 2.0
text VC metal2 [expr {$vc_x - 0.3}] $feed_y [expr {$vc_x + 0.3}] $cas_rail_y
text NAR metal4 [expr {$mk_drain_x - 0.3}] $nar_y [expr {$mk_drain_x + 0.3}] [expr {$mk_drain_y - 0.4}]
text INR metal4 [expr {$xj - 0.5}] $inr_y [expr {$xj + 0.5}] $yj
text PB metal4 [expr {$dm_x - 0.3}] $pfet_high [expr {$dm_x + 0.3}] $pb_y
