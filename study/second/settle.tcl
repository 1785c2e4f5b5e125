# ------------------------------------------------------------------------------
# settle.tcl   Settling model against the settle bench at tt
# ------------------------------------------------------------------------------
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root blocks halver sizing.tcl]
source [file join $root benches halver settle.tcl]

namespace eval second {
    variable root $::root
    variable netlist [file join $root build netlist halver.spice]
    variable bench   [file join $root benches halver settle.sp]
    variable times   {100e-9 200e-9 500e-9}
    variable scale   0.1
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Core and cascode gates (dummy rings included) move to their own nets, fed
# from the bias through resistors that leave each drive at scale times its
# conductance. A scale of 1 leaves the netlist as drawn.
proc second::netlist_text {figures scale} {
    variable netlist
    set text [sizing::read_text $netlist]
    if {$scale == 1} {
        return $text
    }
    set lines {}
    set moved 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {$name in {XMA XMB XMDU}} {
            lset words 2 VG_CORE
            set line [join $words]
            incr moved
        } elseif {$name in {XMCA XMCB XMDC}} {
            lset words 2 VC_CORE
            set line [join $words]
            incr moved
        } elseif {[string tolower $name] eq ".ends"} {
            lassign [dict get $figures g] g_vg - - g_vc
            foreach node {VG VC} bias {IBIAS VC} g [list $g_vg $g_vc] {
                lappend lines [format "R%s_DRIVE %s %s_CORE %.6g" $node $bias $node \
                    [expr {(1.0 / $scale - 1.0) / $g}]]
            }
        }
        lappend lines $line
    }
    if {$moved != 6} {
        error "halver.spice: found $moved of the 6 core, cascode and dummy instances to move"
    }
    return [join $lines \n]
}

# The same resistors in the model: G of the core nodes is (G^-1 + R)^-1
proc second::series_drive {g scale} {
    lassign $g g11 - - g22
    lassign [sizing::matrix_inverse $g] z11 z12 z21 z22
    set r1 [expr {(1.0 / $scale - 1.0) / $g11}]
    set r2 [expr {(1.0 / $scale - 1.0) / $g22}]
    return [sizing::matrix_inverse [list [expr {$z11 + $r1}] $z12 $z21 [expr {$z22 + $r2}]]]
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

proc second::run_bench {name corner figures scale} {
    variable root
    sizing::run_batch [dict create $name [deck $corner [netlist_text $figures $scale]]]
    return [file join $root build sizing $name]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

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

# Within a factor of 2, or both within a tenth of the band of each other,
# which covers the zero crossing of an error that changes sign.
proc second::agree {expected measured} {
    if {abs($measured - $expected) < 0.1 * $sizing::settle_band} {
        return 1
    }
    if {$expected == 0} {
        return 0
    }
    set ratio [expr {$measured / $expected}]
    return [expr {$ratio >= 0.5 && $ratio <= 2.0}]
}

proc second::main {} {
    variable root
    variable times
    variable scale
    set corners [sizing::read_corners [file join $root signoff halver.limits.toml]]
    set tt [sizing::find_corner $corners tt]
    set sizes [sizing::read_sizes [file join $root blocks halver sizes.tcl]]
    set figures [dict get [sizing::settling_sweep [list $tt] $sizes] tt]

    set rows {}
    set failures {}
    foreach factor [list 1 $scale] label {"as designed" "drives x 0.1"} {
        set scaled [dict merge $figures [dict create g [series_drive [dict get $figures g] $factor]]]
        set model [sizing::settle_model $scaled]
        set folder [run_bench "second_settle_$factor" $tt $figures $factor]
        set bench [settle::figures [figures::table [file join $folder settle.dat]] \
            [figures::values [file join $folder settle_final.txt]]]
        set modelled [expr {[sizing::settle_time $model $sizing::settle_band] * 1e9}]
        set ratio [expr {$modelled > 0 ? [dict get $bench settle_a_ns] / $modelled : 0.0}]
        if {$factor == 1 && ($ratio < 0.5 || $ratio > 2.0)} {
            lappend failures [format "%s: settle bench %.0f ns against model %.0f ns" \
                $label [dict get $bench settle_a_ns] $modelled]
        }
        if {abs([dict get $model in_low] - [dict get $bench in_min_v]) > 0.02} {
            lappend failures [format "%s: lowest IN bench %.3f V against model %.3f V" \
                $label [dict get $bench in_min_v] [dict get $model in_low]]
        }
        set row [list $label [format %.0f $modelled] \
            [format %.0f [dict get $bench settle_a_ns]] \
            [format %.3f [dict get $model in_low]] [format %.3f [dict get $bench in_min_v]]]
        foreach t $times {
            set expected [sizing::settle_error $model $t]
            set measured [second::bench_error $folder $t]
            lappend row [format %.4f [expr {100 * $expected}]] [format %.4f [expr {100 * $measured}]]
            if {![agree $expected $measured]} {
                lappend failures [format "%s at %.0f ns: bench %.4f %% against model %.4f %%" \
                    $label [expr {$t * 1e9}] [expr {100 * $measured}] [expr {100 * $expected}]]
            }
        }
        lappend rows $row
    }
    set header {case "settle model (ns)" "settle bench (ns)" "IN low model (V)" "IN low bench (V)"}
    foreach t $times {
        set ns [format %.0f [expr {$t * 1e9}]]
        lappend header "model $ns ns (%)" "bench $ns ns (%)"
    }
    sizing::table "Half A after the 100 to 200 uA step at tt, schematic netlist: settling model against the settle bench, error of Ia against its final value" $header $rows
    if {[llength $failures]} {
        error "bench and model differ by more than a factor of 2: [join $failures {; }]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {second::main} message]} {
        puts stderr "\nsettle study: $message"
        exit 1
    }
}
