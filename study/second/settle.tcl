# ------------------------------------------------------------------------------
# settle.tcl   Settling model against the settle bench at tt
# ------------------------------------------------------------------------------
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root blocks halver sizing.tcl]
source [file join $root benches halver settle.tcl]
source [file join $root blocks spice_read.tcl]

namespace eval second {
    namespace import ::spice_read::*
    variable root $::root
    variable netlist [file join $root build netlist halver.spice]
    variable bench   [file join $root benches halver settle.sp]
    variable block   HALVER
    variable times   {20e-9 50e-9 100e-9 200e-9 300e-9 500e-9}
    variable scale   0.1

    # VG is the IBIAS pin and VC an inner net. The sizing deck prefixes both
    # with its copy name.
    variable drives        {IBIAS VC}
    variable model_drives  {C1_VG C1_VC}
    variable model_stops   {0 VDD C1_IN C1_OUTA C1_OUTB}
    variable supplies      {0 VSS VDD}

    # accepted model against bench
    # The model is linear, while MT1 and the cells leave their small-signal
    # range in the first tens of ns after the edge, so the bench's tail lags
    # the model by up to 1.42 times at 100 ns. A factor of 1.5 either way
    # still fails a model off by 2.
    variable agreement        1.5
    variable in_tolerance     0.02
    variable final_tolerance  0.02
    variable load_match       1e-3
}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

# Gate area on one pin of a subcircuit, and whether a channel or resistor
# inside reaches that pin.
proc second::pin_use {subckts name pin {depth 0}} {
    if {$depth > 20} {
        error "subcircuit $name nests deeper than 20 levels"
    }
    set area 0.0
    set channel 0
    foreach element [elements [dict get $subckts $name body] $subckts] {
        set nodes [dict get $element nodes]
        switch -- [dict get $element kind] {
            mos {
                lassign $nodes drain gate source
                if {$gate eq $pin} {
                    set area [expr {$area + [dict get $element area]}]
                }
                if {$pin in [list $drain $source]} {
                    set channel 1
                }
            }
            path {
                if {$pin in [lrange $nodes 0 1]} {
                    set channel 1
                }
            }
            call {
                set inner [dict get $subckts [dict get $element model] pins]
                foreach node $nodes inside $inner {
                    if {$node eq $pin} {
                        set use [pin_use $subckts [dict get $element model] $inside [expr {$depth + 1}]]
                        set area [expr {$area + [dict get $element m] * [dict get $use area]}]
                        set channel [expr {$channel || [dict get $use channel]}]
                    }
                }
            }
        }
    }
    return [dict create area $area channel $channel]
}

proc second::shared {nodes others} {
    foreach node $nodes {
        if {$node in $others} {
            return 1
        }
    }
    return 0
}

proc second::all_in {nodes others} {
    foreach node $nodes {
        if {$node ni $others} {
            return 0
        }
    }
    return 1
}

# nodes through which an element carries current
proc second::channel_nodes {element subckts} {
    set nodes [dict get $element nodes]
    switch -- [dict get $element kind] {
        mos {
            return [list [lindex $nodes 0] [lindex $nodes 2]]
        }
        path {
            return [lrange $nodes 0 1]
        }
        call {
            set model [dict get $element model]
            set result {}
            foreach node $nodes pin [dict get $subckts $model pins] {
                if {[dict get [pin_use $subckts $model $pin] channel] && $node ni $result} {
                    lappend result $node
                }
            }
            return $result
        }
    }
    return {}
}

# Elements joined by their channels to the start nodes, without passing
# through a stop node. Returns the element indices.
proc second::channel_group {elements subckts starts stops} {
    set nodes $starts
    set members {}
    set grown 1
    while {$grown} {
        set grown 0
        set index 0
        foreach element $elements {
            if {$index ni $members} {
                set channel [channel_nodes $element $subckts]
                if {[shared $channel $nodes]} {
                    lappend members $index
                    set grown 1
                    foreach node $channel {
                        if {$node ni $nodes && $node ni $stops} {
                            lappend nodes $node
                        }
                    }
                }
            }
            incr index
        }
    }
    return [lsort -integer $members]
}

# ------------------------------------------------------------------------------
# Bias and loads
# ------------------------------------------------------------------------------

# The bias is every element whose channel reaches a drive node without
# passing a port or supply. A load is any other element with a gate on a
# drive node. Each drive must be held by a diode-connected bias device.
proc second::loads {elements subckts drives stops} {
    set bias [channel_group $elements $subckts $drives $stops]
    foreach drive $drives {
        set held 0
        foreach index $bias {
            set element [lindex $elements $index]
            lassign [dict get $element nodes] drain gate
            if {[dict get $element kind] eq "mos" && $drain eq $drive && $gate eq $drive} {
                set held 1
            }
        }
        if {!$held} {
            error "no diode-connected bias device holds $drive"
        }
    }

    set result [dict create bias $bias]
    foreach drive $drives {
        dict set result $drive [dict create area 0.0 members {}]
    }
    set index 0
    foreach element $elements {
        if {$index ni $bias} {
            foreach drive $drives {
                set area 0.0
                switch -- [dict get $element kind] {
                    mos {
                        if {[lindex [dict get $element nodes] 1] eq $drive} {
                            set area [dict get $element area]
                        }
                    }
                    call {
                        set model [dict get $element model]
                        foreach node [dict get $element nodes] pin [dict get $subckts $model pins] {
                            if {$node eq $drive} {
                                set use [pin_use $subckts $model $pin]
                                set area [expr {$area + [dict get $element m] * [dict get $use area]}]
                            }
                        }
                    }
                }
                if {$area > 0} {
                    dict set result $drive area [expr {[dict get $result $drive area] + $area}]
                    dict set result $drive members [concat [dict get $result $drive members] $index]
                }
            }
        }
        incr index
    }
    return $result
}

# The trim band hangs from VG beside the core. The core units are the VG
# loads whose drain feeds a VC load, and the dummies sit on supplies alone.
# Every other VG load and all that its channels reach, short of the core's
# nets, a port or a supply, is the band.
proc second::trim_band {elements subckts loads drives stops} {
    lassign $drives vg vc
    set cascode_sources {}
    foreach index [dict get $loads $vc members] {
        lappend cascode_sources [lindex [dict get [lindex $elements $index] nodes] 2]
    }
    set core_nets {}
    set seeds {}
    foreach index [dict get $loads $vg members] {
        set element [lindex $elements $index]
        set channel [channel_nodes $element $subckts]
        if {[dict get $element kind] eq "mos" && [lindex $channel 0] in $cascode_sources} {
            lappend core_nets {*}$channel
        } elseif {![all_in $channel $stops]} {
            lappend seeds $index
        }
    }
    if {![llength $core_nets]} {
        error "no core unit found under a cascode"
    }
    set starts {}
    foreach index $seeds {
        foreach node [channel_nodes [lindex $elements $index] $subckts] {
            if {$node ni $stops && $node ni $core_nets} {
                lappend starts $node
            }
        }
    }
    set band [channel_group $elements $subckts $starts [concat $stops $core_nets]]
    foreach index $band {
        if {$index in [dict get $loads bias]} {
            error "the trim band reaches the bias through [dict get [lindex $elements $index] name]"
        }
    }
    return [lsort -integer -unique [concat $seeds $band]]
}

# ------------------------------------------------------------------------------
# Netlist editing
# ------------------------------------------------------------------------------

# The block's subcircuit with its loads and the halver's parsed elements
proc second::read_block {text} {
    variable block
    variable drives
    variable supplies
    set subckts [subckts [logical_lines $text]]
    if {![dict exists $subckts $block]} {
        error "netlist has no subcircuit [string tolower $block]"
    }
    set pins [dict get $subckts $block pins]
    foreach drive $drives {
        if {$drive ni $pins && ![string match *$drive* [dict get $subckts $block body]]} {
            error "[string tolower $block] has no net $drive"
        }
    }
    set stops $supplies
    foreach pin $pins {
        if {$pin ni $drives && $pin ni $stops} {
            lappend stops $pin
        }
    }
    set elements [elements [dict get $subckts $block body] $subckts]
    set loads [loads $elements $subckts $drives $stops]
    return [dict create subckts $subckts elements $elements loads $loads stops $stops]
}

# Gate area of the loads on VG and VC in the sizing deck, in um2
proc second::model_loads {sizes} {
    variable model_drives
    variable model_stops
    set lines [logical_lines [join [sizing::halver_lines c1 $sizes] \n]]
    set elements [elements $lines {}]
    set loads [loads $elements {} $model_drives $model_stops]
    return [lmap drive $model_drives {dict get $loads $drive area}]
}

proc second::check_loads {loads expected where} {
    variable drives
    variable load_match
    foreach drive $drives area $expected {
        set found [dict get $loads $drive area]
        if {abs($found - $area) > $load_match * $area} {
            error [format "%s: loads on %s have %.4g um2 of gate, the sizing deck %.4g um2" \
                $where $drive $found $area]
        }
    }
}

# Netlist text rebuilt from logical lines, with the block's body replaced
proc second::rebuild {subckts body} {
    variable block
    set lines [dict get $subckts "" body]
    dict for {name subckt} $subckts {
        if {$name eq ""} {
            continue
        }
        lappend lines ".subckt [string tolower $name] [join [dict get $subckt pins]]"
        lappend lines {*}[expr {$name eq $block ? $body : [dict get $subckt body]}]
        lappend lines .ends
    }
    return "[join $lines \n]\n"
}

# Every load on a drive moves to its own net, fed from the drive through a
# resistor that leaves that drive at scale times its conductance g.
proc second::weakened {text expected conductances scale} {
    variable drives
    set parsed [read_block $text]
    dict with parsed {}
    check_loads $loads $expected "netlist as drawn"
    set moved [dict create]
    foreach drive $drives {
        foreach index [dict get $loads $drive members] {
            dict lappend moved $index $drive
        }
    }
    set body {}
    set index 0
    foreach element $elements {
        set line [dict get $element line]
        if {[dict exists $moved $index]} {
            set words [regexp -all -inline {\S+} $line]
            set position 1
            foreach node [dict get $element nodes] {
                set gate [expr {[dict get $element kind] ne "mos" || $position == 2}]
                if {$gate && $node in [dict get $moved $index]} {
                    lset words $position ${node}_CORE
                }
                incr position
            }
            set line [join $words]
        }
        lappend body $line
        incr index
    }
    foreach drive $drives g $conductances {
        lappend body [format "R%s_DRIVE %s %s_CORE %.6g" $drive $drive $drive [expr {(1.0 / $scale - 1.0) / $g}]]
    }
    set text [rebuild $subckts $body]
    check_loads [dict get [read_block $text] loads] {0 0} "weakened netlist, left on the drives"
    return $text
}

# The netlist with the trim band taken out
proc second::without_trim {text expected} {
    variable drives
    set parsed [read_block $text]
    dict with parsed {}
    set band [trim_band $elements $subckts $loads $drives $stops]
    set body {}
    set index 0
    foreach element $elements {
        if {$index ni $band} {
            lappend body [dict get $element line]
        }
        incr index
    }
    set text [rebuild $subckts $body]
    check_loads [dict get [read_block $text] loads] $expected "netlist without the trim band"
    return $text
}

# ------------------------------------------------------------------------------
# Model and bench
# ------------------------------------------------------------------------------

# The drive resistors in the model. They sit between the bias and the loads
# of VG and VC, the first two nodes, so that block of G becomes
# (G^-1 + R)^-1 and the tail node's row and column stay as they are.
proc second::series_drive {g scale} {
    set order [sizing::matrix_order $g]
    set block [list [lindex $g 0] [lindex $g 1] [lindex $g $order] [lindex $g [expr {$order + 1}]]]
    lassign $block g11 - - g22
    lassign [sizing::matrix_inverse $block] z11 z12 z21 z22
    set r1 [expr {(1.0 / $scale - 1.0) / $g11}]
    set r2 [expr {(1.0 / $scale - 1.0) / $g22}]
    lassign [sizing::matrix_inverse [list [expr {$z11 + $r1}] $z12 $z21 [expr {$z22 + $r2}]]] h11 h12 h21 h22
    set result $g
    lset result 0 $h11
    lset result 1 $h12
    lset result $order $h21
    lset result [expr {$order + 1}] $h22
    return $result
}

# The bench deck with the kit's sections included directly, as signoff does
proc second::deck {corner netlist} {
    variable bench
    set body [lrange [split [sizing::read_text $bench] \n] 1 end]
    set head [sizing::deck_head "halver settle study" [dict get $corner process] \
        [dict get $corner res] [dict get $corner temp]]
    set deck [join [concat $head [list $netlist] $body] \n]
    return [string map [list ".param vdd = 1.8" ".param vdd = [dict get $corner vdd]"] $deck]
}

# error of half A against its final value, as a fraction, at t after the edge
proc second::bench_error {folder t} {
    set table [figures::table [file join $folder settle.dat]]
    set finals [figures::values [file join $folder settle_final.txt]]
    set time [dict get $table time]
    set edge [settle::edge $time [dict get $table isink]]
    set final [dict get $finals ia_final]
    set target [expr {$edge + $t}]
    set current [dict get $table ia]
    for {set row 1} {$row < [llength $time]} {incr row} {
        if {[lindex $time $row] >= $target} {
            set t0 [lindex $time $row-1]
            set t1 [lindex $time $row]
            set i0 [lindex $current $row-1]
            set i1 [lindex $current $row]
            set value [expr {$i0 + ($i1 - $i0) * ($target - $t0) / ($t1 - $t0)}]
            return [expr {($value - $final) / $final}]
        }
    }
    error "settle.dat ends before [format %.0f [expr {$t * 1e9}]] ns after the edge"
}

# measured over expected within the agreement factor either way
proc second::within_factor {expected measured} {
    variable agreement
    set ratio [expr {double($measured) / $expected}]
    return [expr {$ratio >= 1.0 / $agreement && $ratio <= $agreement}]
}

# Within the agreement factor, or within a hundredth of the band of each
# other, which covers the zero crossing of an error that changes sign.
proc second::agree {expected measured} {
    if {abs($measured - $expected) < 0.01 * $sizing::settle_band} {
        return 1
    }
    if {$expected == 0} {
        return 0
    }
    return [within_factor $expected $measured]
}

# settling times, both positive, within the agreement factor
proc second::agree_time {expected measured} {
    if {$expected <= 0 || $measured <= 0} {
        return 0
    }
    return [within_factor $expected $measured]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# One row: case, figure, model, bench, verdict and failure text. A figure
# before the case's first compared time is printed but not judged.
proc second::row {label figure model bench compared passed} {
    set verdict [expr {!$compared ? "not compared" : ($passed ? "ok" : "fail")}]
    set failure [expr {$compared && !$passed ? "$label, $figure: bench $bench against model $model" : ""}]
    return [list $label $figure $model $bench $verdict $failure]
}

# Rows of one case from its model and bench folder
proc second::case_rows {case model folder} {
    variable times
    variable in_tolerance
    variable final_tolerance
    set label [dict get $case label]
    set bench [settle::run_figures $folder]
    set rows {}

    set modelled [expr {[sizing::settle_time $model $sizing::settle_band] * 1e9}]
    set measured [dict get $bench settle_a_ns]
    lappend rows [row $label "settle (ns)" [format %.0f $modelled] [format %.0f $measured] \
        [dict get $case judge_time] [agree_time $modelled $measured]]

    # A failed operating point leaves the 100 uA values in place, so the
    # final current is checked against half the input.
    set half [dict get $model half_current]
    set final [dict get [figures::values [file join $folder settle_final.txt]] ia_final]
    lappend rows [row $label "final Ia (uA)" [format %.3f [expr {$half * 1e6}]] \
        [format %.3f [expr {$final * 1e6}]] 1 [expr {abs($final - $half) <= $final_tolerance * $half}]]

    set low [dict get $model in_low]
    set measured [dict get $bench in_min_v]
    lappend rows [row $label "lowest IN (V)" [format %.3f $low] [format %.3f $measured] \
        1 [expr {abs($low - $measured) <= $in_tolerance}]]

    foreach t $times {
        set expected [sizing::settle_error $model $t]
        set measured [bench_error $folder $t]
        lappend rows [row $label [format "error at %.0f ns (%%)" [expr {$t * 1e9}]] \
            [format %.4f [expr {100 * $expected}]] [format %.4f [expr {100 * $measured}]] \
            [expr {$t >= [dict get $case from]}] [agree $expected $measured]]
    }
    return $rows
}

proc second::print {rows} {
    set lines [lmap row $rows {lrange $row 0 4}]
    sizing::table "Half A after the 100 to 200 uA step at tt, schematic netlist: settling model against the settle bench, error of Ia against its final value" \
        {case figure model bench verdict} $lines
}

proc second::main {} {
    variable root
    variable netlist
    variable scale
    set corners [sizing::read_corners [file join $root signoff halver.limits.toml]]
    set tt [sizing::find_corner $corners tt]
    set sizes [sizing::read_sizes [file join $root blocks halver sizes.tcl]]
    set bare [dict remove $sizes trim_l]
    set text [sizing::read_text $netlist]

    # loads of the sizing deck, with and without the trim band
    set expected [model_loads $sizes]
    set expected_bare [model_loads $bare]
    check_loads [dict get [read_block $text] loads] $expected "netlist as drawn"

    set sweep [dict create]
    foreach {name case_sizes} [list full $sizes bare $bare] {
        dict set sweep $name [dict get [sizing::settling_sweep [list $tt] $case_sizes] tt]
    }
    set bare_text [without_trim $text $expected_bare]
    # Without the trim band the fall of IN, which the model leaves out, sets
    # the settling time and the error up to about 20 ns, so that case is
    # compared from 50 ns and its settling time is printed only.
    set cases {}
    foreach {name label figures netlist loads from judge} [list \
            designed "as designed" full $text $expected 20e-9 1 \
            bare "trim band removed" bare $bare_text $expected_bare 50e-9 0] {
        lappend cases [dict create name $name label $label figures $figures scale 1 from $from \
            judge_time $judge netlist $netlist]
        set g [dict get $sweep $figures g]
        set order [sizing::matrix_order $g]
        lappend cases [dict create name ${name}_weak label "$label, drives x $scale" figures $figures \
            scale $scale from $from judge_time $judge \
            netlist [weakened $netlist $loads [list [lindex $g 0] [lindex $g [expr {$order + 1}]]] $scale]]
    }

    set jobs [dict create]
    foreach case $cases {
        dict set jobs second_settle_[dict get $case name] [deck $tt [dict get $case netlist]]
    }
    sizing::run_batch $jobs

    set rows {}
    foreach case $cases {
        set figures [dict get $sweep [dict get $case figures]]
        set figures [dict merge $figures [dict create g [series_drive [dict get $figures g] [dict get $case scale]]]]
        set folder [file join $root build sizing second_settle_[dict get $case name]]
        lappend rows {*}[case_rows $case [sizing::settle_model $figures] $folder]
    }
    print $rows
    figures::fail_on $rows "bench and model differ"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {second::main} message]} {
        puts stderr "\nsettle study: $message"
        exit 1
    }
}
