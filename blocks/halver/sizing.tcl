# ------------------------------------------------------------------------------
# sizing.tcl   Halver unit, cascode and bias sizing
# ------------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] ngspice.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] stats.tcl]

namespace eval sizing {
    variable here  [file dirname [file normalize [info script]]]
    variable root  [file dirname [file dirname $here]]
    variable build [file join $root build sizing]

    namespace import ::ngspice::*
    namespace import ::stats::mean_sigma

    # specification and budgets
    variable input_currents   {200e-6 100e-6}
    variable unit_count       64
    variable half_units       32
    variable bias_current     10e-6
    variable bias_currents    {9e-6 10e-6 11e-6}
    variable bias_budget      50e-6
    variable ibias_room_limit 0.3
    variable in_steps         {0.18 0.17 0.16 0.15}
    variable vds_steps        {0.27 0.26 0.25 0.24}
    variable in_levels        {0.12 0.125 0.13 0.135 0.14 0.145 0.15 0.155 0.16}
    variable out_points       {0.7 1.1 1.5}
    variable out_low          0.7
    variable out_nominal      1.1
    variable out_high         1.5
    variable local_step       0.02
    variable headroom_margin  0.05
    variable feeder_margin    0.05
    variable sigma_target     0.2
    variable sigma_limit      0.3
    variable swing_target     0.05
    variable swing_limit      0.1
    variable rout_target      40e6
    variable local_rout_limit 5e6
    variable tie_fraction     0.05
    variable solve_tolerance  0.002
    variable resolution       1e-6

    # candidates
    variable unit_sizes       {{4 4} {5 5} {6 6} {7 7} {8 8} {6 3} {7 3.5} {8 4} {9 4.5}}
    variable cascode_widths   {6.0}
    variable cascode_lengths  {1.0 1.5 2.0 3.0}
    variable pfet_widths      {8 16 32 64}
    variable pfet_length      1.0
    variable pfet_pair        2

    # wide-swing device MK, widths on the drawing grid
    variable k_narrowest      10.0
    variable k_widest         30.0
    variable k_step           1.0
    variable k_grid           0.005
    variable k_length         4.5
    variable k_tie            0.0001
    variable margin_aim       0.05

    # area, from the unitarray pitch and the drawn 6/6 block
    variable grid_size        10
    variable pitch_extra_x    1.67
    variable pitch_extra_y    1.5
    variable area_drawn       16700.0
    variable area_reference   {6 6 6}
    variable area_budget      18000.0

    # drawn diffusion, as in the schematic
    variable diffusion_length 0.29

    # resistor
    variable sheet_nominal    319.8
    variable resistor_width   0.35
    variable segment_min      2.0
    variable segment_max      20.0
    variable probe_lengths    {5.0 15.0}

    # trim
    # The step window is that of the trim rows; the target is its geometric
    # centre. Cells are copies of one divider device under a chain of
    # unit-geometry devices, searched over the widths below. Their length is
    # the longest that the kit's nfet_01v8 bins model, to keep the cells'
    # gm/Id and mismatch low.
    variable trim_window      {0.129 0.2}
    variable trim_target      0.1606
    variable trim_drift_limit 0.15
    variable trim_cells       16
    variable trim_series      1
    variable trim_direct_w    0.42
    variable trim_direct_l    8.0
    variable trim_length      20.0
    variable trim_widths      {1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5}
    variable switch_w         0.42
    variable switch_l         0.15
    variable inverter_nw      0.42
    variable inverter_pw      0.84
    variable inverter_l       0.15

    # settling
    variable drive_frequencies {1e3 1e5}
    variable settle_band      1e-3
    variable settle_check     500e-9

    # monte carlo
    variable mc_samples       100
    variable mc_seed          4127

    # runs
    variable copies_per_deck  40

    # kit
    variable nfet       sky130_fd_pr__nfet_01v8
    variable thick_nfet sky130_fd_pr__nfet_g5v0d10v5
    variable pfet       sky130_fd_pr__pfet_01v8
    variable resistor   sky130_fd_pr__res_high_po_0p35

    variable size_names {
        unit_w unit_l cas_w cas_l vg_units mirror_units cas_units k_w k_l
        pfet_w pfet_l rin_l rin_segments
        trim_w trim_l trim_series switch_w switch_l inverter_nw inverter_pw inverter_l
    }
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Every deck of the sizing runs in a folder of its own under build, which a
# caller may point elsewhere before the first run.
proc sizing::run_batch {jobs} {
    variable build
    return [ngspice::run_batch $build $jobs]
}

proc sizing::run_ngspice {name deck} {
    variable build
    return [ngspice::run_ngspice $build $name $deck]
}

proc sizing::split_copies {copies} {
    variable copies_per_deck
    set names [dict keys $copies]
    set count [expr {max(1, ([llength $names] + $copies_per_deck - 1) / $copies_per_deck)}]
    set parts {}
    for {set i 0} {$i < $count} {incr i} {
        set part [dict create]
        foreach name [lrange $names [expr {$i * [llength $names] / $count}] \
                [expr {($i + 1) * [llength $names] / $count - 1}]] {
            dict set part $name [dict get $copies $name]
        }
        lappend parts $part
    }
    return $parts
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The benches hold Ia + Ib with an ideal sink, so they read twice the
# resistance of one half with IN held.
proc sizing::rout_bench {half_ohms} {
    return [expr {2.0 * $half_ohms}]
}

proc sizing::half_resistance {cas_gm cas_gmbs cas_gds unit_gds} {
    set cascode [expr {1.0 / $cas_gds}]
    set unit [expr {1.0 / $unit_gds}]
    return [expr {$cascode + $unit + ($cas_gm + $cas_gmbs) * $cascode * $unit}]
}

# Rout in the bench's terms from the change of Ia between two OUTA voltages
# with the sink and OUTB held. A change below the resolution is an error
# rather than a large figure.
proc sizing::slope_rout {low_v high_v low_i high_i} {
    variable resolution
    foreach number [list $low_v $high_v $low_i $high_i] {
        if {![string is double -strict $number]} {
            error "Rout: '$number' is not a number"
        }
    }
    if {$high_v <= $low_v} {
        error [format "Rout: OUTA steps from %.3f to %.3f V, not upwards" $low_v $high_v]
    }
    set change [expr {$high_i - $low_i}]
    if {$change <= $resolution * abs($low_i)} {
        error [format "Rout: Ia changes by %.3g A from %.2f to %.2f V, within the resolution of %.3g A" \
            $change $low_v $high_v [expr {$resolution * abs($low_i)}]]
    }
    return [expr {($high_v - $low_v) / $change}]
}

# The outputs 0.8 V apart move Ia - Ib by 0.8 V over the half resistance,
# which is 1.6 V over the bench Rout.
proc sizing::expected_swing {rout} {
    variable out_low
    variable out_high
    variable input_currents
    set half [expr {[lindex $input_currents 0] / 2.0}]
    return [expr {100.0 * 2.0 * ($out_high - $out_low) / ($rout * $half)}]
}

proc sizing::ratio_sigma {unit_sigma units} {
    return [expr {2.0 * $unit_sigma / sqrt($units)}]
}

proc sizing::expected_sigma {gm_id constant width length} {
    variable unit_count
    set unit_sigma [expr {$gm_id * $constant / sqrt($width * $length)}]
    return [expr {100.0 * [ratio_sigma $unit_sigma $unit_count]}]
}

proc sizing::headroom_margin {cas_vds cas_vdsat} {
    variable headroom_margin
    return [expr {$cas_vds - $cas_vdsat - $headroom_margin}]
}

proc sizing::least {cases key} {
    if {[llength $cases] == 0} {
        error "no cases to search for the least $key"
    }
    set lowest {}
    foreach case $cases {
        if {$lowest eq {} || [dict get $case $key] < [dict get $lowest $key]} {
            set lowest $case
        }
    }
    return $lowest
}

proc sizing::headroom_worst {cases} {
    set marked {}
    foreach case $cases {
        dict set case margin [headroom_margin [dict get $case cas_vds] [dict get $case cas_vdsat]]
        lappend marked $case
    }
    return [least $marked margin]
}

proc sizing::describe_case {case} {
    set text [dict get $case corner]
    if {[dict exists $case res]} {
        append text " res " [dict get $case res]
    }
    if {[dict exists $case iin]} {
        append text [format " %.0f uA" [expr {[dict get $case iin] * 1e6}]]
    }
    if {[dict exists $case vout]} {
        append text [format " %.1f V" [dict get $case vout]]
    }
    if {[dict exists $case ibias]} {
        append text [format " IBIAS %g uA" [expr {[dict get $case ibias] * 1e6}]]
    }
    return $text
}

proc sizing::headroom_check {cases} {
    variable out_low
    variable headroom_margin
    set worst [headroom_worst $cases]
    if {[dict get $worst margin] < 0} {
        error [format "headroom: %s: cascode Vds at OUT = %.2f V is %.3f V, below Vdsat %.3f V + %.3f V" \
            [describe_case [dict remove $worst vout]] $out_low [dict get $worst cas_vds] \
            [dict get $worst cas_vdsat] $headroom_margin]
    }
    return $worst
}

proc sizing::unit_margin {unit_vds unit_vdsat} {
    variable headroom_margin
    return [expr {$unit_vds - $unit_vdsat - $headroom_margin}]
}

# The case of least unit margin and the case of least cascode margin, each
# with both margins set (unit_margin, margin)
proc sizing::stack_worst {cases} {
    set marked {}
    foreach case $cases {
        foreach key {unit_vds unit_vdsat cas_vds cas_vdsat} {
            if {![dict exists $case $key]} {
                error "headroom: [describe_case $case]: no $key"
            }
            if {![string is double -strict [dict get $case $key]]} {
                error "headroom: [describe_case $case]: $key is '[dict get $case $key]', not a number"
            }
        }
        dict set case unit_margin [unit_margin [dict get $case unit_vds] [dict get $case unit_vdsat]]
        dict set case margin [headroom_margin [dict get $case cas_vds] [dict get $case cas_vdsat]]
        lappend marked $case
    }
    return [dict create unit [least $marked unit_margin] cascode [least $marked margin]]
}

# The lower of the two least margins is named when both are short.
proc sizing::stack_check {cases} {
    variable out_low
    variable headroom_margin
    set worst [stack_worst $cases]
    set unit [dict get $worst unit]
    set lowest [dict get $unit unit_margin]
    if {$lowest < 0 && $lowest <= [dict get $worst cascode margin]} {
        error [format "headroom: %s: unit Vds at OUT = %.2f V is %.3f V, below Vdsat %.3f V + %.3f V" \
            [describe_case [dict remove $unit vout]] $out_low [dict get $unit unit_vds] \
            [dict get $unit unit_vdsat] $headroom_margin]
    }
    headroom_check $cases
    return $worst
}

# Bias draw from VDD, feeder and mirror room, and the room below VDD at the
# IBIAS pin, over every case
proc sizing::bias_check {cases} {
    variable bias_budget
    variable ibias_room_limit
    if {[llength $cases] == 0} {
        error "bias: no cases"
    }
    set draw [lindex [lsort -real -decreasing -index 1 \
        [lmap case $cases {list $case [dict get $case bias_draw]}]] 0 0]
    if {[dict get $draw bias_draw] > $bias_budget} {
        error [format "bias: %s: %.1f uA from VDD above %.0f uA" [describe_case $draw] \
            [expr {[dict get $draw bias_draw] * 1e6}] [expr {$bias_budget * 1e6}]]
    }
    set room [least $cases bias_margin]
    if {[dict get $room bias_margin] < 0} {
        error [format "bias: %s: feeder or mirror room short by %.0f mV" \
            [describe_case $room] [expr {-1e3 * [dict get $room bias_margin]}]]
    }
    set pin [least $cases ibias_room]
    if {[dict get $pin ibias_room] < $ibias_room_limit} {
        error [format "bias: %s: IBIAS pin %.3f V below VDD, under %.2f V" \
            [describe_case $pin] [dict get $pin ibias_room] $ibias_room_limit]
    }
    return [dict create draw $draw room $room pin $pin]
}

proc sizing::segments {total_ohms head_ohms ohms_per_um} {
    variable segment_min
    variable segment_max
    for {set count 1} {$count <= 64} {incr count} {
        set length [expr {($total_ohms / $count - $head_ohms) / $ohms_per_um}]
        if {$length <= $segment_max} {
            break
        }
    }
    set length [expr {round($length * 100.0) / 100.0}]
    if {$length < $segment_min || $length > $segment_max} {
        error [format "resistor of %.0f ohm needs %.2f um segments, outside %.0f to %.0f um" \
            $total_ohms $length $segment_min $segment_max]
    }
    return [list $count $length]
}

# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

# Core and cascode arrays share the column pitch of the unit, L + 1.67 um.
# Their rows are W + 1.5 um high, on a 10 by 10 grid with the dummies.
proc sizing::arrays_area {unit_w unit_l cas_w} {
    variable grid_size
    variable pitch_extra_x
    variable pitch_extra_y
    foreach {label number} [list "unit W" $unit_w "unit L" $unit_l "cascode W" $cas_w] {
        if {![string is double -strict $number] || $number <= 0} {
            error "area: $label '$number' is not a positive number"
        }
    }
    set columns [expr {$grid_size * ($unit_l + $pitch_extra_x)}]
    set rows [expr {$grid_size * ($unit_w + $cas_w + 2.0 * $pitch_extra_y)}]
    return [expr {$columns * $rows}]
}

proc sizing::block_area {unit_w unit_l cas_w} {
    variable area_drawn
    variable area_reference
    return [expr {$area_drawn + [arrays_area $unit_w $unit_l $cas_w] - [arrays_area {*}$area_reference]}]
}

proc sizing::unit_verdict {area sigma} {
    variable area_budget
    variable sigma_limit
    set reasons {}
    if {$area > $area_budget} {
        lappend reasons area
    }
    if {$sigma > $sigma_limit} {
        lappend reasons sigma
    }
    if {[llength $reasons] == 0} {
        return kept
    }
    return "over [join $reasons { and }]"
}

# ------------------------------------------------------------------------------
# Candidate choice
# ------------------------------------------------------------------------------

# IN is lowered before NA - IN, because IN only costs the upstream sink room
# while the unit loses output resistance quickly below its Vds budget.
proc sizing::target_steps {} {
    variable in_steps
    variable vds_steps
    set steps {}
    foreach vds_target $vds_steps {
        foreach in_target $in_steps {
            lappend steps [list $in_target $vds_target]
        }
    }
    return $steps
}

# The first entry, in step order, that keeps the headroom; otherwise the one
# that comes closest.
proc sizing::first_passing {entries} {
    if {[llength $entries] == 0} {
        error "no target steps to search for headroom"
    }
    set closest {}
    foreach entry $entries {
        if {[dict get $entry margin] >= 0} {
            return $entry
        }
        if {$closest eq {} || [dict get $entry margin] > [dict get $closest margin]} {
            set closest $entry
        }
    }
    return $closest
}

# The largest least swing Rout wins. Candidates within tie_fraction of it
# count as a tie, which the lower sigma takes and then the smaller area,
# because the mismatch row has less margin than the area row.
proc sizing::best_candidate {entries} {
    variable sigma_limit
    variable area_budget
    variable tie_fraction
    set eligible {}
    foreach entry $entries {
        if {[dict get $entry margin] >= 0 && [dict get $entry sigma] <= $sigma_limit && \
                [dict get $entry area] <= $area_budget} {
            lappend eligible $entry
        }
    }
    if {[llength $eligible] == 0} {
        error "candidates: none keeps the cascode headroom, $sigma_limit % sigma at every corner and $area_budget um2"
    }

    set top [tcl::mathfunc::max {*}[lmap entry $eligible {dict get $entry rout}]]
    set best {}
    foreach entry $eligible {
        if {[dict get $entry rout] < (1.0 - $tie_fraction) * $top} {
            continue
        }
        if {$best eq {}} {
            set best $entry
            continue
        }
        set key [list [dict get $entry sigma] [dict get $entry area] [expr {-[dict get $entry rout]}]]
        set held [list [dict get $best sigma] [dict get $best area] [expr {-[dict get $best rout]}]]
        foreach a $key b $held {
            if {$a < $b} {
                set best $entry
                break
            }
            if {$a > $b} {
                break
            }
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Halver decks
# ------------------------------------------------------------------------------

proc sizing::resistor_chain {name from to length count} {
    variable resistor
    set lines {}
    set node $from
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $to : "${name}_$i"}]
        lappend lines "x${name}_$i $node $next 0 $resistor l=$length"
        set node $next
    }
    return $lines
}

proc sizing::dummy_units {} {
    variable grid_size
    variable unit_count
    return [expr {$grid_size * $grid_size - $unit_count}]
}

proc sizing::geometry {w l} {
    variable diffusion_length
    set area [expr {$w * $diffusion_length}]
    set perimeter [expr {2.0 * ($w + $diffusion_length)}]
    set squares [expr {$diffusion_length / $w}]
    return [format "w=%s l=%s ad=%.6g as=%.6g pd=%.6g ps=%.6g nrd=%.6g nrs=%.6g" \
        $w $l $area $area $perimeter $perimeter $squares $squares]
}

# The replica NA is set above the IN replica by MK when the sizes give its
# width. While the unit is chosen there is no MK yet, and the resistor chain
# RS of the first layout stands in, solved for each target step.
proc sizing::halver_lines {copy sizes} {
    variable nfet
    variable thick_nfet
    variable pfet
    variable half_units
    variable bias_current
    variable out_low
    variable pfet_pair
    set unit [geometry [dict get $sizes unit_w] [dict get $sizes unit_l]]
    set cascode [geometry [dict get $sizes cas_w] [dict get $sizes cas_l]]
    set pfet_size [geometry [dict get $sizes pfet_w] [dict get $sizes pfet_l]]

    set vg_units "m=[dict get $sizes vg_units]"
    set mirror_units "m=[dict get $sizes mirror_units]"
    set cas_units "m=[dict get $sizes cas_units]"
    set pair "m=$pfet_pair"
    set half "m=$half_units"
    set ring "m=[dummy_units]"

    # core and cascodes, with their dummy rings as capacitors on VG and VC
    set template {
        x@ua  @na   @vg @in  0   $nfet $unit    $half
        x@ub  @nb   @vg @in  0   $nfet $unit    $half
        x@ca  @outa @vc @na  0   $nfet $cascode $half
        x@cb  @outb @vc @nb  0   $nfet $cascode $half
        x@du  0     @vg 0    0   $nfet $unit    $ring
        x@dc  0     @vc 0    0   $nfet $cascode $ring
    }

    # bias
    # The pfet diode and feeder are drawn as a common-centroid pair, so each
    # is two devices of the given size.
    append template {
        x@rep @vg   @vg @inr 0   $nfet $unit      $vg_units
        x@mir @pb   @vg @inr 0   $nfet $unit      $mirror_units
        x@pd  @pb   @pb vdd  vdd $pfet $pfet_size $pair
        x@pf  @vc   @pb vdd  vdd $pfet $pfet_size $pair
        x@rc  @vc   @vc @nar 0   $nfet $cascode   $cas_units
        v@rin @inr  @rin 0
        i@bias vdd  @vg $bias_current
        i@in  @in   0   200u
        v@outa @outa 0  $out_low
        v@outb @outb 0  $out_low
    }
    if {[dict exists $sizes k_w]} {
        set wide [geometry [dict get $sizes k_w] [dict get $sizes k_l]]
        append template {
            x@k   @nar  @vc @inr 0   $thick_nfet $wide
        }
    } else {
        append template {
            v@rs  @nar  @rs  0
        }
    }

    set lines [list "* halver copy $copy"]
    foreach line [split [subst -nobackslashes -nocommands $template] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] > 0} {
            lappend lines [string map [list @ ${copy}_] [join $words]]
        }
    }
    lappend lines {*}[resistor_chain ${copy}_rin ${copy}_rin 0 \
        [dict get $sizes rin_l] [dict get $sizes rin_segments]]
    if {![dict exists $sizes k_w]} {
        lappend lines {*}[resistor_chain ${copy}_rs ${copy}_rs ${copy}_inr \
            [dict get $sizes rs_l] [dict get $sizes rs_segments]]
    }
    lappend lines {*}[trim_lines $copy $sizes]
    return $lines
}

proc sizing::halver_probes {copy {sizes {}}} {
    variable nfet
    variable pfet
    set probes [trim_probes $copy $sizes]
    foreach node {in na nb vg vc inr nar pb} {
        lappend probes "v(${copy}_$node)"
    }
    lappend probes "i(v${copy}_rin)" "i(v${copy}_outa)" "i(v${copy}_outb)"
    if {[dict exists $sizes rs_l]} {
        lappend probes "i(v${copy}_rs)"
    }
    foreach parameter {id gm gds gmbs vdsat} {
        lappend probes [device x${copy}_ua $nfet $parameter]
        lappend probes [device x${copy}_ca $nfet $parameter]
    }
    lappend probes [device x${copy}_mir $nfet id] [device x${copy}_mir $nfet vdsat]
    lappend probes [device x${copy}_pd $pfet id]
    lappend probes [device x${copy}_pf $pfet id] [device x${copy}_pf $pfet vdsat]
    return $probes
}

# A condition is {Iin OUTA} with both outputs at OUTA, {Iin OUTA OUTB}, or
# {Iin OUTA OUTB IBIAS}; an empty OUTB is OUTA and an empty IBIAS nominal.
proc sizing::condition_parts {condition} {
    variable bias_current
    lassign $condition iin vout vout_b ibias
    if {$vout_b eq ""} {
        set vout_b $vout
    }
    if {$ibias eq ""} {
        set ibias $bias_current
    }
    return [list $iin $vout $vout_b $ibias]
}

proc sizing::condition_name {iin vout {vout_b {}} {ibias {}}} {
    variable bias_current
    set name [format "op_%.0fu_%.0fm" [expr {$iin * 1e6}] [expr {$vout * 1e3}]]
    if {$vout_b ne "" && $vout_b != $vout} {
        append name [format "_%.0fm" [expr {$vout_b * 1e3}]]
    }
    if {$ibias ne "" && abs($ibias - $bias_current) > 1e-12} {
        append name [format "_ib%.0fn" [expr {$ibias * 1e9}]]
    }
    return $name
}

proc sizing::halver_conditions {} {
    variable input_currents
    variable out_points
    set conditions {}
    foreach iin $input_currents {
        foreach vout $out_points {
            lappend conditions [list $iin $vout]
        }
    }
    return $conditions
}

proc sizing::headroom_conditions {} {
    variable input_currents
    variable out_low
    return [lmap iin $input_currents {list $iin $out_low}]
}

# Both outputs at 0.7 V, both input currents and every IBIAS
# every input current and IBIAS with both outputs at vout
proc sizing::bias_conditions {vout} {
    variable input_currents
    variable bias_currents
    set conditions {}
    foreach iin $input_currents {
        foreach ibias $bias_currents {
            lappend conditions [list $iin $vout $vout $ibias]
        }
    }
    return $conditions
}

proc sizing::stack_conditions {} {
    variable out_low
    return [bias_conditions $out_low]
}

proc sizing::local_point {} {
    variable out_low
    variable local_step
    return [expr {$out_low + $local_step}]
}

# As on the dc bench, the sink takes the full input current and OUTB stays
# at its nominal voltage while OUTA moves.
proc sizing::swing_conditions {{ibias {}}} {
    variable input_currents
    variable out_low
    variable out_high
    variable out_nominal
    set iin [lindex $input_currents 0]
    return [lmap vout [list $out_low [local_point] $out_high] {
        if {$ibias eq ""} {
            list $iin $vout $out_nominal
        } else {
            list $iin $vout $out_nominal $ibias
        }
    }]
}

# One deck holds a halver for every candidate copy and solves each input
# current, output voltage and IBIAS in turn with alter.
proc sizing::halver_deck {corner passive copies conditions {extra {}} {extra_probes {}}} {
    set lines [deck_head "halver sizing [dict get $corner name] $passive" \
        [dict get $corner process] $passive [dict get $corner temp]]
    lappend lines ".option reltol=1e-7 abstol=1e-15 vntol=1e-9"
    lappend lines "vdd vdd 0 [dict get $corner vdd]"
    set probes {}
    dict for {copy sizes} $copies {
        lappend lines {*}[halver_lines $copy $sizes]
        lappend probes {*}[halver_probes $copy $sizes]
    }
    lappend lines {*}$extra
    lappend probes {*}$extra_probes
    lappend lines {*}[save_lines $probes]
    lappend lines .control
    foreach condition $conditions {
        lassign [condition_parts $condition] iin vout vout_b ibias
        foreach copy [dict keys $copies] {
            lappend lines "alter i${copy}_in $iin"
            lappend lines "alter i${copy}_bias $ibias"
            lappend lines "alter v${copy}_outa $vout"
            lappend lines "alter v${copy}_outb $vout_b"
        }
        lappend lines op
        lappend lines "echo block [condition_name $iin $vout $vout_b $ibias]"
        lappend lines "print all"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

proc sizing::halver_results {blocks copy corner passive conditions} {
    variable nfet
    variable pfet
    variable feeder_margin
    set vdd [dict get $corner vdd]
    set cases {}
    foreach condition $conditions {
        lassign [condition_parts $condition] iin vout vout_b ibias
        set block [condition_name $iin $vout $vout_b $ibias]
        foreach node {in na nb vg vc inr nar pb} {
            set $node [value $blocks $block v(${copy}_$node)]
        }
        foreach parameter {id gm gds gmbs vdsat} {
            set unit_$parameter [value $blocks $block [device x${copy}_ua $nfet $parameter]]
            set cas_$parameter [value $blocks $block [device x${copy}_ca $nfet $parameter]]
        }
        set mirror_id [value $blocks $block [device x${copy}_mir $nfet id]]
        set mirror_vdsat [value $blocks $block [device x${copy}_mir $nfet vdsat]]
        set diode_id [expr {abs([value $blocks $block [device x${copy}_pd $pfet id]])}]
        set feeder_id [expr {abs([value $blocks $block [device x${copy}_pf $pfet id]])}]
        set feeder_vdsat [expr {abs([value $blocks $block [device x${copy}_pf $pfet vdsat]])}]
        set rin_current [value $blocks $block i(v${copy}_rin)]
        set outa [expr {-[value $blocks $block i(v${copy}_outa)]}]
        set outb [expr {-[value $blocks $block i(v${copy}_outb)]}]

        set half [half_resistance $cas_gm $cas_gmbs $cas_gds $unit_gds]
        set feeder [expr {$vdd - $vc - $feeder_vdsat - $feeder_margin}]
        set mirror [expr {$pb - $inr - $mirror_vdsat - $feeder_margin}]
        lappend cases [dict create \
            corner [dict get $corner name] res $passive \
            own [expr {$passive eq [dict get $corner res]}] \
            iin $iin vout $vout vout_b $vout_b ibias $ibias \
            in $in na $na nb $nb vg $vg vc $vc inr $inr nar $nar pb $pb \
            unit_vgs [expr {$vg - $in}] unit_vds [expr {$na - $in}] unit_vdsat $unit_vdsat \
            unit_gm_id [expr {$unit_gm / $unit_id}] unit_gds $unit_gds \
            cas_vgs [expr {$vc - $na}] cas_vsb $na cas_vds [expr {$vout - $na}] \
            cas_vdsat $cas_vdsat cas_gm $cas_gm cas_gmbs $cas_gmbs cas_gds $cas_gds \
            half_ohms $half rout [rout_bench $half] \
            mirror_id $mirror_id feeder_id $feeder_id feeder_vdsat $feeder_vdsat \
            feeder_room [expr {$vdd - $vc}] ibias_room [expr {$vdd - $vg}] \
            bias_margin [expr {min($feeder, $mirror)}] \
            bias_draw [expr {$ibias + $diode_id + $feeder_id}] \
            rin_current $rin_current \
            outa $outa outb $outb {*}[trim_results $blocks $block $copy]]
    }
    return $cases
}

proc sizing::operating_point {corner passive sizes {conditions {}}} {
    if {$conditions eq {}} {
        set conditions [halver_conditions]
    }
    set name "op_[dict get $corner name]_$passive"
    set blocks [run_ngspice $name [halver_deck $corner $passive [dict create c1 $sizes] $conditions]]
    return [halver_results $blocks c1 $corner $passive $conditions]
}

proc sizing::find_corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

# all: the corner's own passives and both resistor extremes; extremes: low
# and high only; own: the corner's own passives only
proc sizing::passive_settings {corner {mode all}} {
    set own [dict get $corner res]
    switch -- $mode {
        all {
            set settings {low high}
            if {$own ni $settings} {
                set settings [linsert $settings 0 $own]
            }
        }
        extremes {
            set settings {low high}
        }
        own {
            set settings [list $own]
        }
        default {
            error "unknown passive setting '$mode'"
        }
    }
    return $settings
}

proc sizing::sweep {corners copies label {conditions {}} {mode all}} {
    if {$conditions eq {}} {
        set conditions [halver_conditions]
    }
    set parts [split_copies $copies]
    set jobs [dict create]
    set runs {}
    foreach corner $corners {
        foreach passive [passive_settings $corner $mode] {
            set index 0
            foreach part $parts {
                set name "${label}_[dict get $corner name]_${passive}_[incr index]"
                dict set jobs $name [halver_deck $corner $passive $part $conditions]
                lappend runs $name $corner $passive [dict keys $part]
            }
        }
    }
    set outputs [run_batch $jobs]
    set cases [dict create]
    foreach copy [dict keys $copies] {
        dict set cases $copy {}
    }
    foreach {name corner passive names} $runs {
        foreach copy $names {
            dict lappend cases $copy {*}[halver_results [dict get $outputs $name] \
                $copy $corner $passive $conditions]
        }
    }
    return $cases
}

proc sizing::select {cases args} {
    set chosen {}
    foreach case $cases {
        set keep 1
        foreach {key value} $args {
            if {[dict get $case $key] != $value} {
                set keep 0
                break
            }
        }
        if {$keep} {
            lappend chosen $case
        }
    }
    return $chosen
}

proc sizing::symmetric {cases} {
    set chosen {}
    foreach case $cases {
        if {![dict exists $case vout_b] || [dict get $case vout_b] == [dict get $case vout]} {
            lappend chosen $case
        }
    }
    return $chosen
}

proc sizing::headroom_cases {cases} {
    variable out_low
    set chosen {}
    foreach case [select [symmetric $cases] vout $out_low] {
        if {[dict get $case res] ne "typical"} {
            lappend chosen $case
        }
    }
    return $chosen
}

proc sizing::swing_case {cases vout} {
    set found [select $cases vout $vout]
    if {[llength $found] != 1} {
        error [format "swing: %d cases at OUTA = %.2f V, not one" [llength $found] $vout]
    }
    return [lindex $found 0]
}

# Swing and local Rout for every corner, passive setting and IBIAS in the
# cases, with the unit gm/Id of half A at the lowest OUTA. A case without
# IBIAS is taken at the nominal bias.
proc sizing::swing_figures {cases} {
    variable input_currents
    variable out_low
    variable out_high
    variable out_nominal
    variable bias_current
    set settings {}
    set marked {}
    foreach case $cases {
        if {![dict exists $case ibias]} {
            dict set case ibias $bias_current
        }
        lappend marked $case
        set setting [list [dict get $case corner] [dict get $case res] [dict get $case ibias]]
        if {$setting ni $settings} {
            lappend settings $setting
        }
    }
    set figures {}
    foreach setting $settings {
        lassign $setting corner res ibias
        set group [select $marked corner $corner res $res ibias $ibias \
            iin [lindex $input_currents 0] vout_b $out_nominal]
        set low [swing_case $group $out_low]
        set step [swing_case $group [local_point]]
        set high [swing_case $group $out_high]
        set swing [slope_rout $out_low $out_high [dict get $low outa] [dict get $high outa]]
        set local [slope_rout $out_low [local_point] [dict get $low outa] [dict get $step outa]]
        lappend figures [dict create corner $corner res $res own [dict get $low own] ibias $ibias \
            swing_rout $swing swing_pct [expected_swing $swing] local_rout $local \
            unit_gm_id [dict get $low unit_gm_id]]
    }
    if {[llength $figures] == 0} {
        error "swing: no cases"
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Unit size
# ------------------------------------------------------------------------------

proc sizing::size_label {size} {
    lassign $size width length
    return [format %g/%g $width $length]
}

proc sizing::unit_tag {size} {
    lassign $size width length
    return [string map {. p} [format %gx%g $width $length]]
}

proc sizing::unit_deck {corner} {
    variable nfet
    variable unit_sizes
    variable input_currents
    variable unit_count
    variable in_steps
    set lines [deck_head "halver unit candidates [dict get $corner name]" \
        [dict get $corner process] [dict get $corner res] [dict get $corner temp]]
    lappend lines "vsource source 0 [lindex $in_steps 0]"
    set probes {}
    foreach size $unit_sizes {
        lassign $size width length
        foreach iin $input_currents {
            set tag [format "%s_%.0f" [unit_tag $size] [expr {$iin * 1e6}]]
            lappend lines "iunit_$tag 0 g_$tag [expr {$iin / $unit_count}]"
            lappend lines "xunit_$tag g_$tag g_$tag source 0 $nfet w=$width l=$length"
            lappend probes "v(g_$tag)" [device xunit_$tag $nfet gm] \
                [device xunit_$tag $nfet id] [device xunit_$tag $nfet vdsat]
        }
    }
    lappend lines {*}[save_lines $probes]
    lappend lines .control op "echo block unit" "print all" .endc .end
    return "[join $lines \n]\n"
}

proc sizing::unit_figures {blocks} {
    variable nfet
    variable unit_sizes
    variable input_currents
    variable in_steps
    set figures [dict create]
    foreach size $unit_sizes {
        foreach iin $input_currents {
            set tag [format "%s_%.0f" [unit_tag $size] [expr {$iin * 1e6}]]
            set gm [value $blocks unit [device xunit_$tag $nfet gm]]
            set id [value $blocks unit [device xunit_$tag $nfet id]]
            dict set figures $size $iin [dict create \
                vgs [expr {[value $blocks unit v(g_$tag)] - [lindex $in_steps 0]}] \
                gm_id [expr {$gm / $id}] \
                vdsat [value $blocks unit [device xunit_$tag $nfet vdsat]]]
        }
    }
    return $figures
}

# The expected sigma comes from a Pelgrom constant measured here, not read
# from the kit. Every candidate is forced to Iin/64 in mc_samples copies at
# tt_mm with a fixed seed, so the spread of Vgs is the threshold mismatch.
# The constant pooled over the candidates gives the sigma at every corner
# through that corner's gm/Id.
proc sizing::mismatch_deck {} {
    variable nfet
    variable unit_sizes
    variable mc_samples
    variable mc_seed
    variable unit_count
    variable input_currents
    set current [expr {[lindex $input_currents 0] / $unit_count}]
    set lines [deck_head "halver unit mismatch" tt_mm typical 27]
    lappend lines ".option seed=$mc_seed"
    foreach size $unit_sizes {
        lassign $size width length
        set tag [unit_tag $size]
        for {set k 1} {$k <= $mc_samples} {incr k} {
            lappend lines "i${tag}_$k 0 g${tag}_$k $current"
            lappend lines "x${tag}_$k g${tag}_$k g${tag}_$k 0 0 $nfet w=$width l=$length"
        }
    }
    lappend lines .control op "echo block mismatch" "print all" .endc .end
    return "[join $lines \n]\n"
}

proc sizing::pelgrom_constant {blocks} {
    variable unit_sizes
    variable mc_samples
    set pooled 0.0
    set spreads [dict create]
    foreach size $unit_sizes {
        lassign $size width length
        set tag [unit_tag $size]
        set values {}
        for {set k 1} {$k <= $mc_samples} {incr k} {
            lappend values [value $blocks mismatch v(g${tag}_$k)]
        }
        set spread [lindex [mean_sigma $values] 1]
        if {$spread <= 0} {
            error "mismatch run shows no spread of Vgs at [size_label $size]"
        }
        dict set spreads $size $spread
        set pooled [expr {$pooled + $spread ** 2 * $width * $length}]
    }
    return [dict create constant [expr {sqrt($pooled / [llength $unit_sizes])}] spreads $spreads]
}

proc sizing::characterize_units {corners} {
    set jobs [dict create mismatch [mismatch_deck]]
    foreach corner $corners {
        dict set jobs "unit_[dict get $corner name]" [unit_deck $corner]
    }
    set outputs [run_batch $jobs]
    set result [pelgrom_constant [dict get $outputs mismatch]]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set result figures $name [unit_figures [dict get $outputs unit_$name]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

# The replicas run at the density of a unit at 200 uA. The mirror is the
# largest that keeps the bias draw within half its budget, so an IBIAS of up
# to twice nominal still fits.
proc sizing::bias_counts {} {
    variable bias_current
    variable bias_budget
    variable input_currents
    variable unit_count
    set density [expr {[lindex $input_currents 0] / $unit_count}]
    set vg_units [expr {max(1, round($bias_current / $density))}]
    set mirror_units 1
    while {$bias_current * (1.0 + 2.0 * ($mirror_units + 1) / $vg_units) <= $bias_budget / 2.0} {
        incr mirror_units
    }
    return [dict create vg_units $vg_units mirror_units $mirror_units cas_units $mirror_units]
}

# RIN and RS from the mirrored bias that they carry, unless the copy has
# them already. A copy with MK has no RS.
proc sizing::first_resistors {sizes in_target vds_target} {
    variable bias_current
    variable sheet_nominal
    variable resistor_width
    set mirror [expr {$bias_current * [dict get $sizes mirror_units] / [dict get $sizes vg_units]}]
    set per_um [expr {$sheet_nominal / $resistor_width}]
    if {![dict exists $sizes rin_l] || ![dict exists $sizes rin_segments]} {
        lassign [segments [expr {$in_target / ($bias_current + 2.0 * $mirror)}] 0.0 $per_um] count length
        dict set sizes rin_segments $count
        dict set sizes rin_l $length
    }
    if {![dict exists $sizes k_w] && (![dict exists $sizes rs_l] || ![dict exists $sizes rs_segments])} {
        lassign [segments [expr {$vds_target / $mirror}] 0.0 $per_um] count length
        dict set sizes rs_segments $count
        dict set sizes rs_l $length
    }
    return $sizes
}

# Two lone segments of different length give the head and the body
# resistance of one segment at the corner.
proc sizing::probe_lines {} {
    variable resistor
    variable probe_lengths
    set lines {}
    set i 0
    foreach length $probe_lengths {
        incr i
        lappend lines "vprobe_$i probe_$i 0 1"
        lappend lines "xprobe_$i probe_$i 0 0 $resistor l=$length"
    }
    return $lines
}

# Every copy carries its own in_target, solved by RIN. A copy without MK
# also carries a vds_target for NA - IN, solved by RS. All copies that have
# not settled are solved together in each pass.
proc sizing::solve_batch {corner copies} {
    variable probe_lengths
    variable solve_tolerance
    variable out_nominal
    variable input_currents
    set passive [dict get $corner res]
    set conditions [list [list [lindex $input_currents 0] $out_nominal]]
    set block [condition_name {*}[lindex $conditions 0]]
    dict for {copy sizes} $copies {
        set vds_target [expr {[dict exists $sizes vds_target] ? [dict get $sizes vds_target] : ""}]
        if {![dict exists $sizes k_w] && $vds_target eq ""} {
            error "copy $copy has neither an MK width nor an NA - IN target"
        }
        dict set copies $copy [first_resistors $sizes [dict get $sizes in_target] $vds_target]
    }
    set open [dict keys $copies]
    for {set pass 1} {$pass <= 4 && [llength $open] > 0} {incr pass} {
        set part [dict create]
        foreach copy $open {
            dict set part $copy [dict get $copies $copy]
        }
        set jobs [dict create]
        set runs {}
        set index 0
        foreach chunk [split_copies $part] {
            set name "resistors_${pass}_[incr index]"
            dict set jobs $name [halver_deck $corner $passive $chunk $conditions \
                [probe_lines] {i(vprobe_1) i(vprobe_2)}]
            lappend runs $name [dict keys $chunk]
        }
        set outputs [run_batch $jobs]

        set still {}
        foreach {name names} $runs {
            set blocks [dict get $outputs $name]
            lassign $probe_lengths short long
            set short_ohms [expr {-1.0 / [value $blocks $block i(vprobe_1)]}]
            set long_ohms [expr {-1.0 / [value $blocks $block i(vprobe_2)]}]
            set per_um [expr {($long_ohms - $short_ohms) / ($long - $short)}]
            set head [expr {$short_ohms - $per_um * $short}]
            foreach copy $names {
                set sizes [dict get $copies $copy]
                set chained [expr {![dict exists $sizes k_w]}]
                set in_target [dict get $sizes in_target]
                set figures [lindex [halver_results $blocks $copy $corner $passive $conditions] 0]
                set in [dict get $figures in]
                set vds [dict get $figures unit_vds]
                set settled [expr {abs($in - $in_target) < $solve_tolerance}]
                if {$chained} {
                    set vds_target [dict get $sizes vds_target]
                    set settled [expr {$settled && abs($vds - $vds_target) < $solve_tolerance}]
                }
                if {$settled} {
                    continue
                }
                lappend still $copy

                set in_offset [expr {$in - [dict get $figures inr]}]
                set rin [expr {($in_target - $in_offset) / [dict get $figures rin_current]}]
                lassign [segments $rin $head $per_um] count length
                dict set sizes rin_segments $count
                dict set sizes rin_l $length
                if {$chained} {
                    set na_offset [expr {$vds - ([dict get $figures nar] - [dict get $figures inr])}]
                    set rs_current [value $blocks $block i(v${copy}_rs)]
                    set rs [expr {($vds_target - $na_offset) / $rs_current}]
                    lassign [segments $rs $head $per_um] count length
                    dict set sizes rs_segments $count
                    dict set sizes rs_l $length
                }
                dict set sizes last [format "IN %.3f V, unit Vds %.3f V" $in $vds]
                dict set copies $copy $sizes
            }
        }
        set open $still
    }
    if {[llength $open] > 0} {
        set copy [lindex $open 0]
        set sizes [dict get $copies $copy]
        set aim "IN [dict get $sizes in_target] V"
        if {[dict exists $sizes vds_target] && ![dict exists $sizes k_w]} {
            append aim " and NA - IN [dict get $sizes vds_target] V"
        }
        error "resistors do not settle at tt for [llength $open] copies, $copy at\
            [dict get $sizes last] against $aim"
    }
    dict for {copy sizes} $copies {
        dict set copies $copy [dict remove $sizes last]
    }
    return $copies
}

proc sizing::solve_resistors {corner sizes in_target {vds_target {}}} {
    dict set sizes in_target $in_target
    if {$vds_target ne ""} {
        dict set sizes vds_target $vds_target
    }
    return [dict get [solve_batch $corner [dict create c1 $sizes]] c1]
}

# ------------------------------------------------------------------------------
# Wide-swing bias
# ------------------------------------------------------------------------------
# MK sets NAR above INR in triode, so the unit Vds follows the unit Vdsat. A
# narrower MK gives the unit more Vds and the cascode less. MK is a
# thick-oxide device because its small overdrive rises with temperature
# against the fall of mobility, so NA - IN follows the unit Vdsat over
# temperature.

proc sizing::k_widths {} {
    variable k_narrowest
    variable k_widest
    variable k_step
    variable k_grid
    set count [expr {round(($k_widest - $k_narrowest) / $k_step)}]
    set widths {}
    for {set i 0} {$i <= $count} {incr i} {
        set width [expr {round(($k_narrowest + $i * $k_step) / $k_grid) * $k_grid}]
        lappend widths [format %.3f $width]
    }
    return $widths
}

# Entries in order of width, each with the least unit and cascode margins
# over the width's cases, the cases that set them, and the smaller of the two.
proc sizing::k_entries {searched} {
    if {[dict size $searched] == 0} {
        error "k search: no widths"
    }
    set entries {}
    foreach width [lsort -real [dict keys $searched]] {
        set cases [dict get $searched $width]
        if {[llength $cases] == 0} {
            error "k search: no cases at $width um"
        }
        set worst [stack_worst $cases]
        set unit [dict get $worst unit]
        set cascode [dict get $worst cascode]
        set unit_margin [dict get $unit unit_margin]
        set cas_margin [dict get $cascode margin]
        lappend entries [dict create width $width \
            unit_margin $unit_margin unit_at [describe_case [dict remove $unit vout]] \
            cas_margin $cas_margin cas_at [describe_case [dict remove $cascode vout]] \
            least_margin [expr {min($unit_margin, $cas_margin)}] \
            lowest_in [dict get [least $cases in] in]]
    }
    return $entries
}

proc sizing::k_passes {entry} {
    return [expr {[dict get $entry unit_margin] >= 0 && [dict get $entry cas_margin] >= 0}]
}

# Margins are compared in whole microvolts, so that a difference of exactly
# k_tie is not lost to rounding.
proc sizing::within_tie {top margin} {
    variable k_tie
    return [expr {round(1e6 * ($top - $margin)) < round(1e6 * $k_tie)}]
}

# The centred width has the greatest least margin, which leaves the unit and
# the cascode the most room together at their worst corners. Widths within
# k_tie of it count as a tie, which the narrower takes. Without a passing
# width the error names the range searched and the width that came closest.
proc sizing::centred_k {entries} {
    if {[llength $entries] == 0} {
        error "k search: no widths"
    }
    set sorted [lmap pair [lsort -real -index 1 [lmap entry $entries {list $entry [dict get $entry width]}]] {
        lindex $pair 0
    }]
    set passing {}
    set closest {}
    foreach entry $sorted {
        if {[k_passes $entry]} {
            lappend passing $entry
        }
        if {$closest eq {} || [dict get $entry least_margin] > [dict get $closest least_margin]} {
            set closest $entry
        }
    }
    if {[llength $passing] == 0} {
        error [format "k search: no MK width from %.3f to %.3f um keeps the unit and the cascode at Vdsat + 50 mV; closest %.3f um with unit margin %.1f mV (%s) and cascode margin %.1f mV (%s)" \
            [dict get [lindex $sorted 0] width] [dict get [lindex $sorted end] width] \
            [dict get $closest width] \
            [expr {1e3 * [dict get $closest unit_margin]}] [dict get $closest unit_at] \
            [expr {1e3 * [dict get $closest cas_margin]}] [dict get $closest cas_at]]
    }
    set top [tcl::mathfunc::max {*}[lmap entry $passing {dict get $entry least_margin}]]
    foreach entry $passing {
        if {[within_tie $top [dict get $entry least_margin]]} {
            return $entry
        }
    }
}

# The highest IN target whose centred width keeps both least margins at
# margin_aim, because a real sink needs the room at IN. When none reaches
# the aim, the target with the greatest least margin, the higher IN on equal
# margins. A level without a passing width has an empty width.
proc sizing::best_level {levels} {
    variable margin_aim
    if {[llength $levels] == 0} {
        error "IN levels: no IN targets"
    }
    set passing {}
    foreach level $levels {
        if {[dict get $level width] ne ""} {
            lappend passing $level
        }
    }
    if {[llength $passing] == 0} {
        set targets [lmap level $levels {dict get $level in_target}]
        error "IN levels: no IN target of [join $targets {, }] V has an MK width that keeps both margins"
    }

    set best {}
    foreach level $passing {
        if {[dict get $level least_margin] >= $margin_aim && \
                ($best eq {} || [dict get $level in_target] > [dict get $best in_target])} {
            set best $level
        }
    }
    if {$best ne {}} {
        return $best
    }

    foreach level $passing {
        if {$best eq {}} {
            set best $level
            continue
        }
        set margin [dict get $level least_margin]
        set held [dict get $best least_margin]
        if {$margin > $held || ($margin == $held && [dict get $level in_target] > [dict get $best in_target])} {
            set best $level
        }
    }
    return $best
}

# A line for a chosen level short of margin_aim, or nothing
proc sizing::aim_note {level} {
    variable margin_aim
    set margin [dict get $level least_margin]
    if {$margin >= $margin_aim} {
        return ""
    }
    return [format "IN %.3f V: no IN target keeps both least margins at %.0f mV; its least margin of %.1f mV misses the aim by %.1f mV" \
        [dict get $level in_target] [expr {1e3 * $margin_aim}] [expr {1e3 * $margin}] \
        [expr {1e3 * ($margin_aim - $margin)}]]
}

proc sizing::worst_swing {figures} {
    set worst {}
    foreach figure $figures {
        if {$worst eq {} || [dict get $figure swing_pct] > [dict get $worst swing_pct]} {
            set worst $figure
        }
    }
    if {$worst eq {}} {
        error "swing: no figures"
    }
    return $worst
}

proc sizing::k_table {title unit_w entries chosen} {
    set rows {}
    foreach entry $entries {
        set width [dict get $entry width]
        lappend rows [list [format %.3f $width] [format %.2f [expr {$unit_w / $width}]] \
            [millivolts [dict get $entry unit_margin]] [dict get $entry unit_at] \
            [millivolts [dict get $entry cas_margin]] [dict get $entry cas_at] \
            [format %.1f [expr {1e3 * [dict get $entry least_margin]}]] \
            [expr {$width == $chosen ? "chosen" : ([k_passes $entry] ? "passes" : "")}]]
    }
    table $title {"MK W (um)" k "unit margin (mV)" at "cascode margin (mV)" at "least margin (mV)" ""} $rows
}

# RIN is solved at tt and 200 uA for every IN target with the RS chain of
# the unit stage, then MK replaces RS for the search, and RIN is solved
# again with the chosen MK.
proc sizing::choose_bias {corners sizes} {
    variable in_levels
    variable bias_currents
    variable k_length
    variable margin_aim
    set tt [find_corner $corners tt]
    set widths [k_widths]
    dict set sizes k_l $k_length

    # RIN at every IN target
    set copies [dict create]
    set index 0
    foreach in_target $in_levels {
        dict set copies l[incr index] [dict merge $sizes [dict create in_target $in_target]]
    }
    set solved [solve_batch $tt $copies]

    # MK at every width, both margins at every corner, current and IBIAS
    set bases [dict map {level base} $solved {dict remove $base rs_l rs_segments vds_target}]
    set searches [k_search $corners $bases $widths wide]
    set levels [dict create]
    set passing [dict create]
    dict for {level searched} $searches {
        set entries [k_entries $searched]
        set in_target [dict get $solved $level in_target]
        if {[catch {centred_k $entries} entry]} {
            set entry [dict create width "" reason $entry]
        } else {
            dict set passing $level [dict merge [dict get $bases $level] [dict create k_w [dict get $entry width]]]
        }
        dict set levels $level [dict merge $entry [dict create in_target $in_target entries $entries]]
    }

    # swing at the centred width of every passing level
    if {[dict size $passing] > 0} {
        set conditions [concat {*}[lmap ibias $bias_currents {swing_conditions $ibias}]]
        set swings [sweep $corners $passing level_swing $conditions all]
        foreach level [dict keys $passing] {
            set worst [worst_swing [swing_figures [dict get $swings $level]]]
            dict set levels $level swing_pct [dict get $worst swing_pct]
            dict set levels $level swing_at [describe_case $worst]
        }
    }

    set failed [catch {best_level [dict values $levels]} best]
    set rows {}
    dict for {level entry} $levels {
        set row [list [format %.3f [dict get $entry in_target]]]
        if {[dict get $entry width] eq ""} {
            lappend row none - - - - - - - -
        } else {
            lappend row [format %.3f [dict get $entry width]] \
                [format %.2f [expr {[dict get $sizes unit_w] / [dict get $entry width]}]] \
                [millivolts [dict get $entry unit_margin]] [millivolts [dict get $entry cas_margin]] \
                [format %.1f [expr {1e3 * [dict get $entry least_margin]}]] \
                [volts [dict get $entry lowest_in]] [format %.3f [dict get $entry swing_pct]] \
                [dict get $entry swing_at]
        }
        lappend row [expr {!$failed && $entry eq $best ? "chosen" : ""}]
        lappend rows $row
    }
    table [format "IN targets at tt and 200 uA: centred MK, the width of greatest least margin over the unit and the cascode, each Vds - Vdsat - 50 mV (OUT = 0.7 V, both currents, IBIAS 9 to 11 uA, each corner with its own passives and both resistor extremes), the lowest IN there and the worst expected swing_err; the highest IN whose least margin reaches %.0f mV is chosen" \
        [expr {1e3 * $margin_aim}]] \
        {"IN (V)" "MK W (um)" k "unit margin (mV)" "cascode margin (mV)" "least margin (mV)" \
         "lowest IN (V)" "swing err (%)" at ""} $rows
    if {$failed} {
        foreach entry [dict values $levels] {
            if {[dict exists $entry reason]} {
                puts [format "  IN %.3f V: %s" [dict get $entry in_target] [dict get $entry reason]]
            }
        }
        error $best
    }
    set note [aim_note $best]
    if {$note ne ""} {
        puts $note
    }

    set width [dict get $best width]
    set in_target [dict get $best in_target]
    k_table [format "MK widths at IN %.3f V: least unit and cascode margins, each Vds - Vdsat - 50 mV, and the smaller of the two" \
        $in_target] [dict get $sizes unit_w] [dict get $best entries] $width
    set level [lindex [dict keys [dict filter $levels script {level entry} {expr {$entry eq $best}}]] 0]

    # RIN again with MK in place of RS; when it moves, the
    # width is searched again on the new RIN.
    set chosen [dict get $passing $level]
    for {set round 1} {$round <= 3} {incr round} {
        set resolved [solve_resistors $tt $chosen $in_target]
        if {[dict get $resolved rin_l] == [dict get $chosen rin_l] && \
                [dict get $resolved rin_segments] == [dict get $chosen rin_segments]} {
            return $resolved
        }
        set base [dict remove $resolved k_w]
        set entries [k_entries [dict get [k_search $corners [dict create $level $base] $widths wide] $level]]
        set entry [centred_k $entries]
        puts [format "RIN with MK in place: %d x %.2f um; MK searched again, centred %.3f um with least margin %.1f mV" \
            [dict get $resolved rin_segments] [dict get $resolved rin_l] [dict get $entry width] \
            [expr {1e3 * [dict get $entry least_margin]}]]
        set chosen [dict merge $resolved [dict create k_w [dict get $entry width]]]
    }
    error "bias: RIN and the MK width do not settle together at IN $in_target V"
}

# Every width for every level, with its cases at the stack conditions
proc sizing::k_search {corners bases widths label} {
    set copies [dict create]
    set names [dict create]
    dict for {level base} $bases {
        set index 0
        foreach width $widths {
            set copy ${level}w[incr index]
            dict set copies $copy [dict merge $base [dict create k_w $width]]
            dict set names $copy [list $level $width]
        }
    }
    set cases [sweep $corners $copies $label [stack_conditions] all]
    set searches [dict create]
    dict for {copy key} $names {
        lassign $key level width
        dict set searches $level $width [dict get $cases $copy]
    }
    return $searches
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# The input step asks every unit and cascode for more Vgs. The gate charge for
# it is drawn out of VG and VC at once, and the nodes then recover together:
# the bias ties them, so a dip of VG also pulls VC down for a while. With the
# divided trim, the tail node TT is a third node. It starts where the 100 uA
# point left it, less what the VG dip couples onto it through the cells' gate
# capacitance, and discharges through MT1 and the cells. The nodes are
# modelled with conductance and capacitance matrices G and C from the AC
# runs. Each half's current follows the nodes through a conductance y and
# their slopes through a transfer capacitance x, so Ia - Ia(final) is
# (y - x A) v with A = C^-1 G. The fall of IN itself is left out. On the
# settle bench at tt it is over by 50 ns (study/second/settle.tcl).
proc sizing::settle_model {figures} {
    set names {half_current in_before dvgs_unit dvgs_cas cgs_unit cgs_cas g c x y start}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "settling model: no $name"
        }
    }
    foreach name {half_current in_before dvgs_unit dvgs_cas cgs_unit cgs_cas} {
        set $name [settle_number $figures $name [expr {$name ne "in_before"}]]
    }
    set count [llength [dict get $figures x]]
    if {$count != 2 && $count != 3} {
        error "settling model: x has $count entries, not 2 or 3"
    }
    foreach name {x y start} {
        set $name [settle_list $figures $name $count]
    }
    foreach name {g c} {
        set $name [settle_list $figures $name [expr {$count * $count}]]
        for {set i 0} {$i < $count} {incr i} {
            if {[lindex [set $name] [expr {$i * ($count + 1)}]] <= 0} {
                error "settling model: $name has a diagonal that is not positive"
            }
        }
    }

    # A = C^-1 G, the kick -C^-1 q, and the current row y - x A
    set inverse [matrix_inverse $c]
    set a [matrix_product $inverse $g]
    set charge [lrepeat $count 0.0]
    lset charge 0 [expr {$cgs_unit * $dvgs_unit}]
    lset charge 1 [expr {$cgs_cas * $dvgs_cas}]
    set kick [lmap value [matrix_apply $inverse $charge] {expr {-$value}}]
    set initial [lmap value $start shift $kick {expr {$value + $shift}}]
    set row {}
    for {set j 0} {$j < $count} {incr j} {
        set sum [lindex $y $j]
        for {set i 0} {$i < $count} {incr i} {
            set sum [expr {$sum - [lindex $x $i] * [lindex $a [expr {$i * $count + $j}]]}]
        }
        lappend row $sum
    }

    set rates [eigenvalues $a]
    set real [lmap rate $rates {lindex $rate 0}]
    set slowest [tcl::mathfunc::min {*}$real]
    if {$slowest <= 0} {
        error "settling model: the bias nodes do not recover (slowest rate [format %.3g $slowest] 1/s)"
    }
    return [dict create half_current $half_current a $a kick $kick initial $initial row $row \
        rates $rates slowest [expr {1.0 / $slowest}] fastest [expr {1.0 / [tcl::mathfunc::max {*}$real]}] \
        in_low [expr {$in_before - $dvgs_unit + [lindex $kick 0]}]]
}

proc sizing::settle_number {figures name positive} {
    set value [dict get $figures $name]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "settling model: $name is '$value'"
    }
    if {$positive && $value <= 0} {
        error "settling model: $name is $value, must be positive"
    }
    return $value
}

# a vector or a flat square matrix of numbers
proc sizing::settle_list {figures name count} {
    set values [dict get $figures $name]
    if {[llength $values] != $count} {
        error "settling model: $name has [llength $values] entries, not $count"
    }
    set index 0
    foreach value $values {
        settle_number [dict create $name$index $value] $name$index 0
        incr index
    }
    return $values
}

# ------------------------------------------------------------------------------
# Matrices, flat lists of n by n entries row by row
# ------------------------------------------------------------------------------

proc sizing::matrix_order {m} {
    set order [expr {int(round(sqrt([llength $m])))}]
    if {$order == 0 || $order * $order != [llength $m]} {
        error "settling model: a matrix of [llength $m] entries is not square"
    }
    return $order
}

proc sizing::matrix_identity {order} {
    set m {}
    for {set i 0} {$i < $order} {incr i} {
        for {set j 0} {$j < $order} {incr j} {
            lappend m [expr {$i == $j ? 1.0 : 0.0}]
        }
    }
    return $m
}

# through the complex inverse, with no imaginary parts
proc sizing::matrix_inverse {m} {
    set inverse [complex_inverse [lmap entry $m {list [expr {double($entry)}] 0.0}] \
        "settling model: a singular matrix"]
    return [lmap entry $inverse {lindex $entry 0}]
}

proc sizing::matrix_product {m n} {
    set order [matrix_order $m]
    set result {}
    for {set i 0} {$i < $order} {incr i} {
        for {set j 0} {$j < $order} {incr j} {
            set sum 0.0
            for {set k 0} {$k < $order} {incr k} {
                set sum [expr {$sum + [lindex $m [expr {$i * $order + $k}]] * [lindex $n [expr {$k * $order + $j}]]}]
            }
            lappend result $sum
        }
    }
    return $result
}

proc sizing::matrix_apply {m v} {
    set order [matrix_order $m]
    set result {}
    for {set i 0} {$i < $order} {incr i} {
        set sum 0.0
        for {set k 0} {$k < $order} {incr k} {
            set sum [expr {$sum + [lindex $m [expr {$i * $order + $k}]] * [lindex $v $k]}]
        }
        lappend result $sum
    }
    return $result
}

# exp(-m t), by Taylor terms of a scaled matrix squared back up
proc sizing::matrix_exponential {m t} {
    set order [matrix_order $m]
    set norm 0.0
    for {set i 0} {$i < $order} {incr i} {
        set sum 0.0
        foreach entry [lrange $m [expr {$i * $order}] [expr {$i * $order + $order - 1}]] {
            set sum [expr {$sum + abs($entry)}]
        }
        set norm [expr {max($norm, $sum * abs($t))}]
    }
    set squarings [expr {$norm > 0.5 ? int(ceil(log($norm / 0.5) / log(2.0))) : 0}]
    set factor [expr {-$t / pow(2.0, $squarings)}]
    set scaled [lmap entry $m {expr {$entry * $factor}}]
    set result [matrix_identity $order]
    set term $result
    for {set k 1} {$k <= 18} {incr k} {
        set term [lmap entry [matrix_product $term $scaled] {expr {$entry / $k}}]
        set result [lmap sum $result entry $term {expr {$sum + $entry}}]
    }
    for {set i 0} {$i < $squarings} {incr i} {
        set result [matrix_product $result $result]
    }
    return $result
}

# Eigenvalues of a 2 by 2 or 3 by 3 matrix as {re im} pairs. The 3 by 3
# characteristic polynomial has a real root, found by bisection inside
# Cauchy's bound, and the rest is a quadratic.
proc sizing::eigenvalues {m} {
    set order [matrix_order $m]
    if {$order == 2} {
        lassign $m m11 m12 m21 m22
        return [quadratic_roots [expr {-($m11 + $m22)}] [expr {$m11 * $m22 - $m12 * $m21}]]
    }
    if {$order != 3} {
        error "settling model: eigenvalues of a $order by $order matrix"
    }
    lassign $m m11 m12 m13 m21 m22 m23 m31 m32 m33
    set p [expr {-($m11 + $m22 + $m33)}]
    set q [expr {$m11 * $m22 - $m12 * $m21 + $m11 * $m33 - $m13 * $m31 + $m22 * $m33 - $m23 * $m32}]
    set r [expr {-($m11 * ($m22 * $m33 - $m23 * $m32) - $m12 * ($m21 * $m33 - $m23 * $m31) \
        + $m13 * ($m21 * $m32 - $m22 * $m31))}]
    set high [expr {1.0 + max(abs($p), abs($q), abs($r))}]
    set low [expr {-$high}]
    for {set i 0} {$i < 400} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle == $low || $middle == $high} {
            break
        }
        if {(($middle + $p) * $middle + $q) * $middle + $r > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set root [expr {($low + $high) / 2.0}]
    return [concat [list [list $root 0.0]] \
        [quadratic_roots [expr {$p + $root}] [expr {$q + $root * ($p + $root)}]]]
}

# roots of l^2 + b l + c
proc sizing::quadratic_roots {b c} {
    set half [expr {-$b / 2.0}]
    set discriminant [expr {$half * $half - $c}]
    if {$discriminant >= 0} {
        set root [expr {sqrt($discriminant)}]
        return [list [list [expr {$half - $root}] 0.0] [list [expr {$half + $root}] 0.0]]
    }
    set root [expr {sqrt(-$discriminant)}]
    return [list [list $half [expr {-$root}]] [list $half $root]]
}

# ------------------------------------------------------------------------------
# Settling error and time
# ------------------------------------------------------------------------------

# the nodes away from their final values, t seconds after the edge
proc sizing::settle_nodes {model t} {
    return [matrix_apply [matrix_exponential [dict get $model a] $t] [dict get $model initial]]
}

# signed error of a half as a fraction of its current, for node values v
proc sizing::settle_fraction {model v} {
    set current 0.0
    foreach weight [dict get $model row] value $v {
        set current [expr {$current + $weight * $value}]
    }
    return [expr {$current / [dict get $model half_current]}]
}

# signed error of a half, as a fraction of its current, t seconds after the edge
proc sizing::settle_error {model t} {
    return [settle_fraction $model [settle_nodes $model $t]]
}

# The error may change sign, so it can leave the band again after a first
# entry. The nodes are stepped out to where the slowest mode has decayed past
# any reach of the band, the last exit is taken, and then refined by
# bisection.
proc sizing::settle_time {model band} {
    set start [expr {abs([settle_error $model 0.0])}]
    if {$start <= $band} {
        set start $band
    }
    set horizon [expr {[dict get $model slowest] * (log($start / $band) + 6.0)}]
    set steps 20000
    set step [expr {$horizon / $steps}]
    set propagator [matrix_exponential [dict get $model a] $step]
    set v [dict get $model initial]
    set states [list $v]
    for {set i 1} {$i <= $steps} {incr i} {
        set v [matrix_apply $propagator $v]
        lappend states $v
    }
    set last -1
    for {set i $steps} {$i >= 0} {incr i -1} {
        if {abs([settle_fraction $model [lindex $states $i]]) > $band} {
            set last $i
            break
        }
    }
    if {$last < 0} {
        return 0.0
    }
    set base [lindex $states $last]
    set low 0.0
    set high $step
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        set v [matrix_apply [matrix_exponential [dict get $model a] $middle] $base]
        if {abs([settle_fraction $model $v]) > $band} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$last * $step + $high}]
}

# ------------------------------------------------------------------------------
# Settling runs
# ------------------------------------------------------------------------------

# VG and VC, and TT where the trim is divided
proc sizing::settling_nodes {sizes} {
    if {[trim_form $sizes] eq "divided"} {
        return {vg vc tt}
    }
    return {vg vc}
}

# Small-signal drive of the nodes at 200 uA, and the device charges at 100
# and 200 uA. A unit AC current goes into one node at a time.
proc sizing::settling_deck {corner sizes} {
    variable input_currents
    variable out_nominal
    variable drive_frequencies
    set nodes [settling_nodes $sizes]
    set lines [deck_head "halver settling [dict get $corner name]" \
        [dict get $corner process] [dict get $corner res] [dict get $corner temp]]
    lappend lines ".option reltol=1e-7 abstol=1e-15 vntol=1e-9"
    lappend lines "vdd vdd 0 [dict get $corner vdd]"
    lappend lines {*}[halver_lines c1 $sizes]
    foreach node $nodes {
        lappend lines "ic1_drive_$node 0 c1_$node dc 0 ac 0"
    }
    set probes [settling_probes]
    lappend lines {*}[save_lines $probes]
    lappend lines .control
    foreach iin [lsort -real $input_currents] {
        lappend lines "alter ic1_in $iin" "alter vc1_outa $out_nominal" "alter vc1_outb $out_nominal" op \
            "echo block [condition_name $iin $out_nominal]" "print all"
    }
    foreach node $nodes {
        foreach other $nodes {
            lappend lines "alter @ic1_drive_$other\[acmag\] = [expr {$other eq $node}]"
        }
        foreach frequency $drive_frequencies band {low high} {
            lappend lines "ac lin 1 $frequency $frequency" "echo block drive_${node}_$band"
            foreach name [concat $nodes ia] {
                set vector [expr {$name eq "ia" ? "-i(vc1_outa)" : "v(c1_$name)"}]
                lappend lines "let ${name}_re = real($vector)" "let ${name}_im = imag($vector)" \
                    "print ${name}_re ${name}_im"
            }
        }
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

proc sizing::settling_probes {} {
    variable nfet
    set probes [halver_probes c1]
    lappend probes [device xc1_ua $nfet cgs] [device xc1_ca $nfet cgs]
    return $probes
}

# Model inputs from one settling run. The gate charge is taken at 200 uA,
# and each node starts at its 100 uA value less its 200 uA one. With a unit
# current into each node in turn, the node voltages form the impedance
# matrix Z and the output current the row Ia / I. Its inverse Y gives G and
# y from the low frequency and C and x from the high one.
proc sizing::settling_figures {blocks nodes} {
    variable nfet
    variable input_currents
    variable out_nominal
    variable drive_frequencies
    lassign [lsort -real $input_currents] low high
    set before [condition_name $low $out_nominal]
    set after [condition_name $high $out_nominal]
    foreach block [list $before $after] key {low high} {
        set vg [value $blocks $block v(c1_vg)]
        set vc [value $blocks $block v(c1_vc)]
        set in($key) [value $blocks $block v(c1_in)]
        set unit($key) [expr {$vg - $in($key)}]
        set cas($key) [expr {$vc - [value $blocks $block v(c1_na)]}]
    }
    set start [lmap node $nodes {
        expr {[value $blocks $before v(c1_$node)] - [value $blocks $after v(c1_$node)]}
    }]
    set ua_cgs [expr {abs([value $blocks $after [device xc1_ua $nfet cgs]])}]
    set ca_cgs [expr {abs([value $blocks $after [device xc1_ca $nfet cgs]])}]

    foreach band {low high} frequency $drive_frequencies {
        set omega [expr {2 * acos(-1) * $frequency}]
        set z {}
        foreach row $nodes {
            foreach column $nodes {
                set run drive_${column}_$band
                lappend z [list [value $blocks $run ${row}_re] [value $blocks $run ${row}_im]]
            }
        }
        set ia [lmap column $nodes {
            list [value $blocks drive_${column}_$band ia_re] [value $blocks drive_${column}_$band ia_im]
        }]
        set admittance [complex_inverse $z]
        set transfer [complex_row $ia $admittance]
        if {$band eq "low"} {
            set g [lmap entry $admittance {lindex $entry 0}]
            set y [lmap entry $transfer {lindex $entry 0}]
        } else {
            set c [lmap entry $admittance {expr {[lindex $entry 1] / $omega}}]
            set x [lmap entry $transfer {expr {[lindex $entry 1] / $omega}}]
        }
    }
    return [dict create half_current [expr {$high / 2.0}] in_before $in(low) \
        dvgs_unit [expr {$unit(high) - $unit(low)}] dvgs_cas [expr {$cas(high) - $cas(low)}] \
        cgs_unit [expr {2.0 * $ua_cgs}] cgs_cas [expr {2.0 * $ca_cgs}] g $g c $c x $x y $y \
        start $start nodes $nodes]
}

# Complex square inverse, entries as {re im}, by Gauss-Jordan with partial
# pivoting. A pivot below 1e-13 of the largest entry counts as singular.
proc sizing::complex_inverse {m {singular "settling: the drive runs do not separate the nodes"}} {
    set order [matrix_order $m]
    set scale [tcl::mathfunc::max {*}[lmap entry $m {complex_abs $entry}]]
    set rows {}
    for {set i 0} {$i < $order} {incr i} {
        set row [lrange $m [expr {$i * $order}] [expr {$i * $order + $order - 1}]]
        for {set j 0} {$j < $order} {incr j} {
            lappend row [list [expr {$i == $j ? 1.0 : 0.0}] 0.0]
        }
        lappend rows $row
    }
    for {set k 0} {$k < $order} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $order} {incr i} {
            if {[complex_abs [lindex $rows $i $k]] > [complex_abs [lindex $rows $pivot $k]]} {
                set pivot $i
            }
        }
        if {[complex_abs [lindex $rows $pivot $k]] <= 1e-13 * $scale} {
            error $singular
        }
        set swap [lindex $rows $k]
        lset rows $k [lindex $rows $pivot]
        lset rows $pivot $swap
        set head [lindex $rows $k $k]
        lset rows $k [lmap entry [lindex $rows $k] {complex_div $entry $head}]
        for {set i 0} {$i < $order} {incr i} {
            if {$i != $k} {
                set factor [lindex $rows $i $k]
                lset rows $i [lmap entry [lindex $rows $i] top [lindex $rows $k] {
                    complex_sub $entry [complex_mul $factor $top]
                }]
            }
        }
    }
    set inverse {}
    foreach row $rows {
        lappend inverse {*}[lrange $row $order end]
    }
    return $inverse
}

# row vector times a complex square matrix
proc sizing::complex_row {row m} {
    set order [llength $row]
    set result {}
    for {set j 0} {$j < $order} {incr j} {
        set sum {0.0 0.0}
        for {set i 0} {$i < $order} {incr i} {
            set sum [complex_add $sum [complex_mul [lindex $row $i] [lindex $m [expr {$i * $order + $j}]]]]
        }
        lappend result $sum
    }
    return $result
}

proc sizing::complex_abs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc sizing::complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc sizing::complex_add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc sizing::complex_sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc sizing::complex_div {a b} {
    lassign $b br bi
    set norm [expr {double($br * $br + $bi * $bi)}]
    return [complex_mul $a [list [expr {$br / $norm}] [expr {-$bi / $norm}]]]
}

# Runs the settling deck at every corner; returns corner name to figures.
proc sizing::settling_sweep {corners sizes} {
    set jobs [dict create]
    foreach corner $corners {
        dict set jobs "settling_[dict get $corner name]" [settling_deck $corner $sizes]
    }
    set outputs [run_batch $jobs]
    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set result $name [settling_figures [dict get $outputs settling_$name] [settling_nodes $sizes]]
    }
    return $result
}

proc sizing::settling_report {corners sizes} {
    variable settle_band
    variable settle_check
    set nodes [settling_nodes $sizes]
    set count [llength $nodes]
    set rows {}
    set sweep [settling_sweep $corners $sizes]
    dict for {name figures} $sweep {
        set model [settle_model $figures]
        set row [list $name]
        set index 0
        foreach node $nodes {
            set diagonal [expr {$index * ($count + 1)}]
            lappend row [format %.1f [expr {[lindex [dict get $figures g] $diagonal] * 1e6}]] \
                [format %.2f [expr {[lindex [dict get $figures c] $diagonal] * 1e12}]] \
                [format %.0f [expr {[lindex [dict get $figures x] $index] * 1e15}]] \
                [millivolts [lindex [dict get $model initial] $index]]
            incr index
        }
        lappend row [format %.0f [expr {[dict get $model slowest] * 1e9}]] \
            [format %.0f [expr {[dict get $model fastest] * 1e9}]] [volts [dict get $model in_low]] \
            [format %.4f [expr {100.0 * [settle_error $model $settle_check]}]] \
            [format %.0f [expr {1e9 * [settle_time $model $settle_band]}]]
        lappend rows $row
    }
    set header [list corner]
    foreach node $nodes {
        set label [string toupper $node]
        lappend header "g $label (uS)" "C $label (pF)" "x $label (fF)" "$label at 0 (mV)"
    }
    lappend header "slow (ns)" "fast (ns)" "IN low (V)" "error (%)" "settle (ns)"
    table [format "Settling after the 100 to 200 uA step: conductance, capacitance and transfer capacitance to Ia of each node at 200 uA and its deviation just after the edge, the slowest and fastest time constants, the lowest IN, and each half's error at %.0f ns and time into the %.1f %% band, without the fall of IN" \
        [expr {$settle_check * 1e9}] [expr {$settle_band * 100}]] $header $rows
    return $sweep
}

# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------
# The direct form is one narrow device from NA to IN with its gate on VG. The
# divided form is a chain of unit-geometry devices from IN to the tail TT and
# identical cells from TT, each through a switch pair to NA or NB. Decks hold
# code 8, so half the cells go to each side.

proc sizing::trim_form {sizes} {
    if {![dict exists $sizes trim_l]} {
        return ""
    }
    if {[dict exists $sizes trim_form]} {
        return [dict get $sizes trim_form]
    }
    return divided
}

proc sizing::trim_lines {copy sizes} {
    variable nfet
    variable trim_cells
    variable trim_series
    set form [trim_form $sizes]
    if {$form eq ""} {
        return {}
    }
    set p ${copy}_
    set cell [geometry [dict get $sizes trim_w] [dict get $sizes trim_l]]
    if {$form eq "direct"} {
        return [list "x${p}td ${p}na ${p}vg ${p}in 0 $nfet $cell"]
    }

    set unit [geometry [dict get $sizes unit_w] [dict get $sizes unit_l]]
    set switch [geometry [dict get $sizes switch_w] [dict get $sizes switch_l]]
    set half "m=[expr {$trim_cells / 2}]"
    set series [expr {[dict exists $sizes trim_series] ? [dict get $sizes trim_series] : $trim_series}]
    set lines {}
    set node ${p}in
    for {set k 1} {$k <= $series} {incr k} {
        set next [expr {$k == $series ? "${p}tt" : "${p}tx$k"}]
        lappend lines "x${p}tm$k $next ${p}vg $node 0 $nfet $unit"
        set node $next
    }
    lappend lines "x${p}tca ${p}tda ${p}vg ${p}tt 0 $nfet $cell $half"
    lappend lines "x${p}tcb ${p}tdb ${p}vg ${p}tt 0 $nfet $cell $half"
    lappend lines "x${p}tsa ${p}na vdd ${p}tda 0 $nfet $switch $half"
    lappend lines "x${p}tsb ${p}nb vdd ${p}tdb 0 $nfet $switch $half"
    lappend lines "x${p}toa ${p}nb 0 ${p}tda 0 $nfet $switch $half"
    lappend lines "x${p}tob ${p}na 0 ${p}tdb 0 $nfet $switch $half"
    return $lines
}

proc sizing::trim_probes {copy sizes} {
    variable nfet
    switch -- [trim_form $sizes] {
        direct {
            return [list [device x${copy}_td $nfet id] [device x${copy}_td $nfet gm]]
        }
        divided {
            return [list [device x${copy}_tca $nfet id] [device x${copy}_tca $nfet gm] v(${copy}_tt)]
        }
    }
    return {}
}

# Cell current, the unit current over it and the step 2 x cell / Ib, or an
# empty dict for a copy without trim.
proc sizing::trim_results {blocks block copy} {
    variable nfet
    variable half_units
    variable trim_cells
    set direct [string tolower [device x${copy}_td $nfet id]]
    set divided [string tolower [device x${copy}_tca $nfet id]]
    if {[dict exists $blocks $block $direct]} {
        set cell [value $blocks $block $direct]
        set gm [value $blocks $block [device x${copy}_td $nfet gm]]
    } elseif {[dict exists $blocks $block $divided]} {
        set share [expr {$trim_cells / 2}]
        set cell [expr {[value $blocks $block $divided] / $share}]
        set gm [expr {[value $blocks $block [device x${copy}_tca $nfet gm]] / $share}]
    } else {
        return {}
    }
    set unit [expr {[value $blocks $block [device x${copy}_ua $nfet id]] / $half_units}]
    set ib [expr {-[value $blocks $block i(v${copy}_outb)]}]
    if {$cell <= 0 || $ib <= 0} {
        error "trim: copy $copy in block $block has a cell current of $cell A and Ib of $ib A"
    }
    return [dict create trim_cell $cell trim_gm_id [expr {$gm / $cell}] \
        trim_ratio [expr {$unit / $cell}] trim_step [trim_step $cell $ib]]
}

proc sizing::trim_step {cell ib} {
    return [expr {100.0 * 2.0 * $cell / $ib}]
}

# Least and greatest step, the cell drift against the unit as greatest over
# least ratio less one, and the step range's geometric centre.
proc sizing::trim_spread {cases} {
    if {[llength $cases] == 0} {
        error "trim: no cases"
    }
    set steps [lmap case $cases {dict get $case trim_step}]
    set ratios [lmap case $cases {dict get $case trim_ratio}]
    set low [tcl::mathfunc::min {*}$steps]
    set high [tcl::mathfunc::max {*}$steps]
    dict create low $low high $high centre [expr {sqrt($low * $high)}] \
        drift [expr {[tcl::mathfunc::max {*}$ratios] / [tcl::mathfunc::min {*}$ratios] - 1.0}]
}

# A step window check: the least step must reach the window's floor and the
# greatest stay under its ceiling.
proc sizing::trim_inside {spread} {
    variable trim_window
    lassign $trim_window floor ceiling
    return [expr {[dict get $spread low] >= $floor && [dict get $spread high] <= $ceiling}]
}

# The candidate whose step range is centred nearest the target, on a log scale
proc sizing::trim_nearest {spreads} {
    variable trim_target
    set best ""
    set distance Inf
    dict for {length spread} $spreads {
        set d [expr {abs(log([dict get $spread centre] / $trim_target))}]
        if {$d < $distance} {
            set best $length
            set distance $d
        }
    }
    if {$best eq ""} {
        error "trim: no candidate size"
    }
    return $best
}

# The step of code 7 to 8 sets bit 3's eight cells against the other seven,
# so its sigma is the root of 15 times the cell sigma, relative to one step.
proc sizing::trim_step_sigma {gm_id constant width length} {
    return [expr {100.0 * sqrt(15.0) * $gm_id * $constant / sqrt($width * $length)}]
}

# Step at mean less and plus three sigma of the code 7 to 8 transition, for
# each case, and the least and greatest over all cases.
proc sizing::trim_sigma_window {cases constant width length} {
    if {[llength $cases] == 0} {
        error "trim: no cases"
    }
    set rows {}
    set low Inf
    set high -Inf
    foreach case $cases {
        foreach name {trim_step trim_gm_id} {
            if {![dict exists $case $name]} {
                error "trim: a case without $name"
            }
            set value [dict get $case $name]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
                error "trim: $name is '$value', not a positive number"
            }
        }
        set step [dict get $case trim_step]
        set sigma [expr {[trim_step_sigma [dict get $case trim_gm_id] $constant $width $length] / 100.0}]
        set below [expr {$step * (1.0 - 3.0 * $sigma)}]
        set above [expr {$step * (1.0 + 3.0 * $sigma)}]
        lappend rows [dict merge $case [dict create step_sigma $sigma step_low $below step_high $above]]
        set low [expr {min($low, $below)}]
        set high [expr {max($high, $above)}]
    }
    return [dict create low $low high $high rows $rows]
}

proc sizing::trim_conditions {} {
    variable out_nominal
    return [bias_conditions $out_nominal]
}

proc sizing::trim_table {title cases} {
    set rows {}
    foreach case $cases {
        lappend rows [list [dict get $case corner] [dict get $case res] \
            [format %.0f [expr {[dict get $case iin] * 1e6}]] \
            [format %.0f [expr {[dict get $case ibias] * 1e6}]] \
            [format %.1f [expr {[dict get $case trim_cell] * 1e9}]] \
            [format %.1f [dict get $case trim_gm_id]] \
            [format %.2f [dict get $case trim_ratio]] [format %.4f [dict get $case trim_step]]]
    }
    table $title {corner res "Iin (uA)" "IBIAS (uA)" "cell (nA)" "cell gm/Id (1/V)" "unit/cell" "step (%)"} $rows
}

proc sizing::trim_window_table {title window} {
    set rows {}
    foreach case [dict get $window rows] {
        lappend rows [list [dict get $case corner] [dict get $case res] \
            [format %.0f [expr {[dict get $case iin] * 1e6}]] \
            [format %.0f [expr {[dict get $case ibias] * 1e6}]] \
            [format %.4f [dict get $case trim_step]] \
            [format %.1f [expr {100 * [dict get $case step_sigma]}]] \
            [format %.4f [dict get $case step_low]] [format %.4f [dict get $case step_high]]]
    }
    table $title {corner res "Iin (uA)" "IBIAS (uA)" "step (%)" "sigma (% of step)" "-3 sigma (%)" "+3 sigma (%)"} $rows
}

proc sizing::choose_trim {corners sizes constant} {
    variable trim_direct_w
    variable trim_direct_l
    variable trim_drift_limit
    variable trim_length
    variable trim_widths
    variable trim_window
    variable trim_target
    variable switch_w
    variable switch_l
    variable trim_series
    variable trim_cells
    set conditions [trim_conditions]
    set sizes [dict merge $sizes [dict create switch_w $switch_w switch_l $switch_l]]

    # direct form
    set direct [dict merge $sizes [dict create trim_form direct trim_w $trim_direct_w trim_l $trim_direct_l]]
    set cases [dict get [sweep $corners [dict create d $direct] trim_direct $conditions] d]
    set spread [trim_spread $cases]
    trim_table [format "Trim step, direct form: one %.2f/%.2f um device from NA to IN, at code 8 with outputs at 1.1 V" \
        $trim_direct_w $trim_direct_l] $cases
    puts [format "Direct cell drift against the unit %.1f %% (limit %.0f %%)" \
        [expr {100 * [dict get $spread drift]}] [expr {100 * $trim_drift_limit}]]
    if {[dict get $spread drift] <= $trim_drift_limit} {
        error [format "trim: the direct cell drifts only %.1f %%, but the layout draws the divided form" \
            [expr {100 * [dict get $spread drift]}]]
    }

    # divided form over the candidate lengths
    set copies [dict create]
    foreach width $trim_widths {
        dict set copies $width [dict merge $sizes [dict create trim_w $width trim_l $trim_length \
            trim_series $trim_series]]
    }
    set swept [sweep $corners $copies trim_divided $conditions]
    set spreads [dict create]
    set rows {}
    dict for {width cases} $swept {
        set spread [trim_spread $cases]
        set window [trim_sigma_window $cases $constant $width $trim_length]
        dict set spreads $width $spread
        lappend rows [list [format %.2f $width] [format %.4f [dict get $spread low]] \
            [format %.4f [dict get $spread high]] [format %.4f [dict get $spread centre]] \
            [format %.1f [expr {100 * [dict get $spread drift]}]] \
            [format %.4f [dict get $window low]] [format %.4f [dict get $window high]] \
            [expr {[trim_inside $window] ? "inside" : "outside"}]]
    }
    lassign $trim_window floor ceiling
    table [format "Trim step, divided form: %d unit devices in series over %d cells of length %.2f um, IBIAS 9 to 11 uA, window %.3f to %.1f %% at three sigma, target %.4f %%" \
        $trim_series $trim_cells $trim_length $floor $ceiling $trim_target] \
        {"cell W (um)" "least (%)" "greatest (%)" "centre (%)" "drift (%)" "-3 sigma (%)" "+3 sigma (%)" window} $rows

    set width [trim_nearest $spreads]
    set length $trim_length
    set spread [dict get $spreads $width]
    set cases [dict get $swept $width]
    trim_table [format "Trim step, divided form with %.2f/%.2f um cells" $width $length] $cases
    set sigma [tcl::mathfunc::max {*}[lmap case $cases {
        trim_step_sigma [dict get $case trim_gm_id] $constant $width $length
    }]]
    puts [format "Chosen %.2f/%.2f um cells: step %.4f to %.4f %%, drift %.1f %%, span up about %.3f %% and down about %.3f %% at the least step, sigma of the code 7 to 8 step %.1f %% of a step" \
        $width $length [dict get $spread low] [dict get $spread high] \
        [expr {100 * [dict get $spread drift]}] [expr {7 * [dict get $spread low]}] \
        [expr {8 * [dict get $spread low]}] $sigma]

    if {[dict get $spread drift] > $trim_drift_limit} {
        error [format "trim: the divided cell drifts %.1f %% against the unit, above %.0f %%" \
            [expr {100 * [dict get $spread drift]}] [expr {100 * $trim_drift_limit}]]
    }
    if {![trim_inside $spread]} {
        error [format "trim: steps %.4f to %.4f %% leave the %.3f to %.1f %% window" \
            [dict get $spread low] [dict get $spread high] $floor $ceiling]
    }

    # mismatch window at each corner
    set window [trim_sigma_window $cases $constant $width $length]
    trim_window_table [format "Expected trim step at three sigma of the code 7 to 8 transition, %.2f/%.2f um cells, Pelgrom constant %.2f mV um" \
        $width $length [expr {$constant * 1e3}]] $window
    if {![trim_inside $window]} {
        error [format "trim: the three-sigma steps %.4f to %.4f %% leave the %.3f to %.1f %% window" \
            [dict get $window low] [dict get $window high] $floor $ceiling]
    }
    return [dict create trim_w $width trim_l $length trim_series $trim_series \
        switch_w $switch_w switch_l $switch_l]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc sizing::table {title header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    puts ""
    puts $title
    foreach row [linsert $rows 0 $header] {
        set i 0
        set line ""
        foreach cell $row {
            set width [lindex $widths $i]
            if {$i == 0} {
                append line [format "%-*s  " $width $cell]
            } else {
                append line [format "%*s  " $width $cell]
            }
            incr i
        }
        puts [string trimright $line]
    }
}

proc sizing::millivolts {value} {
    return [format %.0f [expr {$value * 1e3}]]
}

proc sizing::volts {value} {
    return [format %.3f $value]
}

proc sizing::megohms {value} {
    return [format %.1f [expr {$value / 1e6}]]
}

proc sizing::microamps {value} {
    return [format %.1f [expr {$value * 1e6}]]
}

# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

proc sizing::size_text {name value} {
    if {[string match *_units $name] || [string match *_segments $name] || [string match *_series $name]} {
        return [format %d $value]
    }
    set text [format %.3f $value]
    regsub {0{1,2}$} $text {} text
    return $text
}

# Sizes from a written sizes.tcl, read in an interpreter of its own
proc sizing::read_sizes {path} {
    variable size_names
    set child [interp create]
    try {
        $child eval [list source $path]
        set sizes [dict create]
        foreach name $size_names {
            dict set sizes $name [$child eval [list set halver_$name]]
        }
    } finally {
        interp delete $child
    }
    return $sizes
}

proc sizing::write_sizes {path sizes} {
    variable size_names
    set rule "# [string repeat - 78]"
    set lines [list $rule "# sizes.tcl   Halver device sizes, generated by sizing.tcl" $rule]
    foreach name $size_names {
        lappend lines [format "set %-20s %s" halver_$name [size_text $name [dict get $sizes $name]]]
    }
    write_text $path "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# A unit is kept when its expected sigma stays within the limit at every
# corner and the block stays within the area budget with its narrowest cascode.
proc sizing::choose_units {corners units} {
    variable unit_sizes
    variable input_currents
    variable mc_samples
    variable sigma_limit
    variable area_budget
    set nominal [lindex $input_currents 0]
    set constant [dict get $units constant]
    set rows {}
    set kept {}
    foreach size $unit_sizes {
        lassign $size width length
        set area [block_area $width $length [narrowest_cascode $width]]
        set row [list [size_label $size] [format %.0f $area] \
            [format %.2f [expr {1e3 * [dict get $units spreads $size]}]]]
        set worst 0.0
        foreach corner $corners {
            set gm_id [dict get $units figures [dict get $corner name] $size $nominal gm_id]
            set sigma [expected_sigma $gm_id $constant $width $length]
            set worst [expr {max($worst, $sigma)}]
            lappend row [format %.3f $sigma]
        }
        set verdict [unit_verdict $area $worst]
        lappend row $verdict
        if {$verdict eq "kept"} {
            lappend kept $size
        }
        lappend rows $row
    }
    set header {unit "area (um2)" "sigma Vt (mV)"}
    foreach corner $corners {
        lappend header "[dict get $corner name] (%)"
    }
    lappend header verdict
    table [format "Unit candidates: block area with the narrowest cascode, expected sigma(Ia/Ib) at 200 uA (Pelgrom constant %.2f mV um from %d fixed-seed tt_mm samples per size); kept within %.1f %% and %.0f um2" \
        [expr {$constant * 1e3}] $mc_samples $sigma_limit $area_budget] $header $rows
    if {[llength $kept] == 0} {
        error "unit: no candidate keeps $sigma_limit % at every corner within $area_budget um2"
    }
    return $kept
}

# Cascodes as wide as the unit or narrower, from the candidate widths
proc sizing::cascode_choices {unit_w} {
    variable cascode_widths
    set widths [list $unit_w]
    foreach width $cascode_widths {
        if {$width < $unit_w} {
            lappend widths $width
        }
    }
    return [lsort -real -unique $widths]
}

proc sizing::narrowest_cascode {unit_w} {
    return [lindex [cascode_choices $unit_w] 0]
}

# Every kept unit is tried with every cascode width and length that fits its
# column pitch, at every target step.
proc sizing::candidate_copies {units base} {
    variable cascode_lengths
    set copies [dict create]
    set index 0
    foreach size $units {
        lassign $size width length
        foreach cas_w [cascode_choices $width] {
            foreach cas_l $cascode_lengths {
                if {$cas_l > $length} {
                    continue
                }
                foreach step [target_steps] {
                    lassign $step in_target vds_target
                    dict set copies k[incr index] [dict merge $base [dict create \
                        unit_w $width unit_l $length cas_w $cas_w cas_l $cas_l \
                        in_target $in_target vds_target $vds_target]]
                }
            }
        }
    }
    return $copies
}

# Groups the copies by unit and cascode, each with its entries in step order
# and the least headroom margin of each entry.
proc sizing::headroom_entries {copies cases} {
    set groups [dict create]
    dict for {copy sizes} $copies {
        set key [list [dict get $sizes unit_w] [dict get $sizes unit_l] [dict get $sizes cas_w] \
            [dict get $sizes cas_l]]
        set worst [headroom_worst [headroom_cases [dict get $cases $copy]]]
        dict lappend groups $key [dict create copy $copy sizes $sizes \
            margin [dict get $worst margin] worst $worst]
    }
    return $groups
}

proc sizing::candidate_figures {entry cases constant} {
    set sizes [dict get $entry sizes]
    set figures [swing_figures $cases]
    set sigma 0.0
    foreach figure $figures {
        set value [expected_sigma [dict get $figure unit_gm_id] $constant \
            [dict get $sizes unit_w] [dict get $sizes unit_l]]
        set sigma [expr {max($sigma, $value)}]
    }
    set swing [least $figures swing_rout]
    set local [least $figures local_rout]
    return [dict merge $entry [dict create sigma $sigma \
        rout [dict get $swing swing_rout] rout_at [dict get $swing corner] \
        swing_pct [dict get $swing swing_pct] local_rout [dict get $local local_rout] \
        local_at [dict get $local corner]]]
}

proc sizing::choose_candidate {corners units constant} {
    variable pfet_widths
    variable pfet_length
    set tt [find_corner $corners tt]

    # headroom at every target step
    set base [dict merge [dict create pfet_w [lindex $pfet_widths end] pfet_l $pfet_length] \
        [bias_counts]]
    set copies [solve_batch $tt [candidate_copies $units $base]]
    set cases [sweep $corners $copies headroom [headroom_conditions] extremes]
    set groups [headroom_entries $copies $cases]

    # swing at the first step that keeps the headroom
    set passing [dict create]
    set firsts [dict create]
    dict for {key entries} $groups {
        set first [first_passing $entries]
        dict set firsts $key $first
        if {[dict get $first margin] >= 0} {
            dict set passing [dict get $first copy] [dict get $first sizes]
        }
    }
    set swings [dict create]
    if {[dict size $passing] > 0} {
        set swings [sweep $corners $passing swing [swing_conditions] own]
    }

    set entries {}
    set rows {}
    dict for {key first} $firsts {
        lassign $key width length cas_w cas_l
        set sizes [dict get $first sizes]
        set area [block_area $width $length $cas_w]
        set entry [dict merge $first [dict create area $area]]
        set row [list [size_label [list $width $length]] [size_label [list $cas_w $cas_l]]]
        if {[dict get $first margin] >= 0} {
            set entry [candidate_figures $entry [dict get $swings [dict get $first copy]] $constant]
            lappend row [format %.2f [dict get $sizes in_target]] [format %.2f [dict get $sizes vds_target]] \
                [millivolts [dict get $entry margin]] [describe_case [dict remove [dict get $entry worst] vout]] \
                [format %.3f [dict get $entry sigma]] \
                [megohms [dict get $entry rout]] [dict get $entry rout_at] \
                [format %.3f [dict get $entry swing_pct]] [megohms [dict get $entry local_rout]] \
                [format %.0f $area]
        } else {
            lappend row - - [millivolts [dict get $entry margin]] \
                [describe_case [dict remove [dict get $entry worst] vout]] - - - - - [format %.0f $area]
        }
        lappend entries $entry
        lappend rows $row
    }
    set failed [catch {best_candidate $entries} best]
    set rows [lmap row $rows entry $entries {
        linsert $row end [expr {!$failed && $entry eq $best ? "chosen" : ""}]
    }]
    table "Candidates at the first IN and NA - IN step that keeps the cascode headroom, with RS in place of MK (margin over both resistor extremes and currents at OUT = 0.7 V; \"-\" where no step does); sigma is the largest over the corners, swing Rout (2R) and Rout 0.70-0.72 V the least at the corners' own passives" \
        {unit cascode "IN (V)" "NA-IN (V)" "margin (mV)" at "sigma (%)" "swing Rout (MOhm)" at \
         "swing err (%)" "Rout 0.70-0.72 (MOhm)" "area (um2)" ""} $rows
    if {$failed} {
        error $best
    }
    return $best
}

proc sizing::choose_pfet {corners sizes} {
    variable pfet_widths
    variable pfet_length
    variable pfet_pair
    set copies [dict create]
    foreach width $pfet_widths {
        dict set copies p$width [dict merge $sizes [dict create pfet_w $width pfet_l $pfet_length]]
    }
    set cases [sweep $corners $copies pfet]
    set rows {}
    set chosen {}
    foreach width $pfet_widths {
        set worst [least [dict get $cases p$width] bias_margin]
        lappend rows [list "$pfet_pair x $width/$pfet_length" [millivolts [dict get $worst bias_margin]] \
            [describe_case [dict remove $worst vout]]]
        if {$chosen eq {} && [dict get $worst bias_margin] >= 0} {
            set chosen $width
        }
    }
    table "Pfet candidates: least room over the feeder and mirror, each Vds - Vdsat - 50 mV" \
        {pfet "room (mV)" at} $rows
    if {$chosen eq {}} {
        error "pfet: no candidate leaves the feeder and mirror saturated"
    }
    return $chosen
}

# Rows keep the order of corner and passive setting, then fall in input
# current and rise in IBIAS.
proc sizing::stack_table {cases} {
    set settings {}
    set keyed {}
    foreach case $cases {
        set setting [list [dict get $case corner] [dict get $case res]]
        if {$setting ni $settings} {
            lappend settings $setting
        }
        lappend keyed [list [lsearch -exact $settings $setting] [expr {-[dict get $case iin]}] \
            [dict get $case ibias] $case]
    }
    set sorted [lsort -real -index 2 $keyed]
    set sorted [lsort -real -index 1 $sorted]
    set sorted [lsort -integer -index 0 $sorted]
    set rows {}
    foreach item $sorted {
        set case [lindex $item 3]
        lappend rows [list [dict get $case corner] [dict get $case res] \
            [format %.0f [expr {[dict get $case iin] * 1e6}]] \
            [format %g [expr {[dict get $case ibias] * 1e6}]] \
            [volts [dict get $case in]] [volts [dict get $case unit_vds]] \
            [volts [dict get $case unit_vdsat]] \
            [millivolts [unit_margin [dict get $case unit_vds] [dict get $case unit_vdsat]]] \
            [volts [dict get $case cas_vds]] [volts [dict get $case cas_vdsat]] \
            [millivolts [headroom_margin [dict get $case cas_vds] [dict get $case cas_vdsat]]]]
    }
    table "Headroom stack at OUT = 0.7 V on both outputs; each margin is Vds - Vdsat - 50 mV" \
        {corner res "Iin (uA)" "IBIAS (uA)" "V(IN)" "NA-IN" "unit Vdsat" "unit margin (mV)" \
         "cas Vds" "cas Vdsat" "cas margin (mV)"} $rows
}

proc sizing::main {} {
    variable root
    variable here
    variable input_currents
    variable bias_current
    variable out_nominal
    variable out_low
    variable sigma_target
    variable sigma_limit
    variable swing_target
    variable swing_limit
    variable rout_target
    variable local_rout_limit
    variable size_names
    variable pfet_length
    variable inverter_nw
    variable inverter_pw
    variable inverter_l

    set started [clock milliseconds]
    set corners [read_corners [file join $root signoff halver.limits.toml]]
    set nominal [lindex $input_currents 0]

    # units
    set units [characterize_units $corners]
    set kept [choose_units $corners $units]

    # unit, cascode and targets, with RS standing in for MK
    set best [choose_candidate $corners $kept [dict get $units constant]]
    set sizes [dict get $best sizes]

    # pfet
    dict set sizes pfet_w [choose_pfet $corners $sizes]
    dict set sizes pfet_l $pfet_length

    # IN level and MK
    set sizes [choose_bias $corners $sizes]
    set in_target [dict get $sizes in_target]

    # trim
    set sizes [dict merge $sizes [choose_trim $corners $sizes [dict get $units constant]]]
    foreach name {inverter_nw inverter_pw inverter_l} {
        dict set sizes $name [set $name]
    }

    # final corners
    set conditions [concat [halver_conditions] [swing_conditions]]
    foreach condition [stack_conditions] {
        if {[lindex $condition 3] != $bias_current} {
            lappend conditions $condition
        }
    }
    set cases [dict get [sweep $corners [dict create c1 $sizes] final $conditions] c1]
    set swings [swing_figures [select $cases ibias $bias_current]]
    set levels [symmetric $cases]
    set rows {}
    set rout_rows {}
    set notes {}
    set corner_sigma [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [lindex [select $levels corner $name own 1 iin $nominal vout $out_nominal] 0]
        set sigma [expected_sigma [dict get $figures unit_gm_id] [dict get $units constant] \
            [dict get $sizes unit_w] [dict get $sizes unit_l]]
        dict set corner_sigma $name $sigma
        lappend rows [list $name [dict get $corner res] \
            [volts [dict get $figures unit_vgs]] [volts [dict get $figures unit_vdsat]] \
            [format %.1f [dict get $figures unit_gm_id]] \
            [volts [dict get $figures cas_vgs]] [volts [dict get $figures cas_vsb]] \
            [volts [dict get $figures vg]] [volts [dict get $figures vc]] \
            [volts [dict get $figures ibias_room]] [volts [dict get $figures feeder_room]] \
            [volts [dict get $figures feeder_vdsat]] [microamps [dict get $figures bias_draw]]]

        set own [lindex [select $swings corner $name own 1] 0]
        set other [least [select $swings corner $name own 0] swing_rout]
        set small [lindex [select $levels corner $name own 1 iin $nominal vout $out_low ibias $bias_current] 0]
        lappend rout_rows [list $name [dict get $corner res] \
            [megohms [dict get $own swing_rout]] [format %.3f [dict get $own swing_pct]] \
            [dict get $other res] [megohms [dict get $other swing_rout]] [format %.3f [dict get $other swing_pct]] \
            [megohms [dict get $own local_rout]] [megohms [dict get $small rout]] \
            [format %.3f $sigma]]

        if {$sigma > $sigma_target} {
            lappend notes [format "%s: expected sigma %.3f %% misses the %.1f %% target (limit %.1f %%)" \
                $name $sigma $sigma_target $sigma_limit]
        }
        foreach figure [list $own $other] label {"own passives" "resistor extreme"} {
            set text [format "%s, %s (res %s): swing Rout %.1f MOhm, expected swing_err %.3f %%" \
                $name $label [dict get $figure res] [expr {[dict get $figure swing_rout] / 1e6}] \
                [dict get $figure swing_pct]]
            if {[dict get $figure swing_pct] > $swing_limit} {
                lappend notes "$text, above the $swing_limit % limit"
            } elseif {[dict get $figure swing_pct] > $swing_target} {
                lappend notes "$text, above the $swing_target % line"
            } elseif {[dict get $figure swing_rout] < $rout_target} {
                lappend notes [format "%s, below the %.0f MOhm target" $text [expr {$rout_target / 1e6}]]
            }
        }
        if {[dict get $own local_rout] < $local_rout_limit} {
            lappend notes [format "%s: Rout 0.70-0.72 V %.1f MOhm below the %.0f MOhm limit" \
                $name [expr {[dict get $own local_rout] / 1e6}] [expr {$local_rout_limit / 1e6}]]
        }
    }
    table "Operating point at 200 uA, outputs at $out_nominal V, IBIAS 10 uA, corner passives" \
        {corner res "unit Vgs" "Vdsat" "gm/Id" "cas Vgs" "cas Vsb" VG VC "IBIAS room" \
         "VDD-VC" "pfet Vdsat" "bias (uA)"} $rows
    table "Output resistance (2R) at 200 uA and IBIAS 10 uA: swing Rout is 0.8 V over the change of Ia from OUTA = 0.7 to 1.5 V with OUTB at 1.1 V, swing err its expected dc swing_err_pct; Rout 0.70-0.72 V from the same change over 20 mV, small-signal at 0.7 V with both outputs there" \
        {corner res "swing Rout (MOhm)" "swing err (%)" "other res" "swing Rout (MOhm)" "swing err (%)" \
         "Rout 0.70-0.72 (MOhm)" "small-signal (MOhm)" "sigma (%)"} $rout_rows

    set stack [select $levels vout $out_low]
    stack_table $stack

    set rows {}
    foreach name $size_names {
        lappend rows [list halver_$name [size_text $name [dict get $sizes $name]]]
    }
    table [format "Sizes (IN %.3f V at tt and 200 uA, k = %.2f, block about %.0f um2)" \
        $in_target [expr {[dict get $sizes unit_w] / [dict get $sizes k_w]}] \
        [block_area [dict get $sizes unit_w] [dict get $sizes unit_l] [dict get $sizes cas_w]]] \
        {variable value} $rows

    settling_report $corners $sizes

    set worst_sigma [tcl::mathfunc::max {*}[dict values $corner_sigma]]
    if {$worst_sigma > $sigma_target} {
        puts [format "\nThe expected sigma(Ia/Ib) misses the %.1f %% target, at up to %.3f %%." \
            $sigma_target $worst_sigma]
    } else {
        puts [format "\nThe expected sigma(Ia/Ib) meets the %.1f %% target at every corner, at up to %.3f %%." \
            $sigma_target $worst_sigma]
    }
    if {[llength $notes] > 0} {
        puts "\nMisses against targets"
        foreach note $notes {
            puts "  $note"
        }
    }

    # checks
    stack_check $stack
    dict for {name sigma} $corner_sigma {
        if {$sigma > $sigma_limit} {
            error [format "sigma: %s: expected sigma(Ia/Ib) %.3f %% above %.1f %%" $name $sigma $sigma_limit]
        }
    }
    bias_check $cases

    write_sizes [file join $here sizes.tcl] $sizes
    puts [format "\nWrote blocks/halver/sizes.tcl in %.1f s" [expr {([clock milliseconds] - $started) / 1e3}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main} message]} {
        puts stderr "\nsizing: $message"
        exit 1
    }
}
