# ------------------------------------------------------------------------------
# sink.tcl   Mirror sink loss against a hand calculation
# ------------------------------------------------------------------------------
namespace eval sink {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # current fed to the sink reference, as in the dc bench
    variable reference 200e-6

    # accepted difference, as a share of the bench figure
    variable tolerance 0.2
}
source [file join $sink::root benches halver figures.tcl]

# names read from sink.txt
proc sink::names {} {
    list sink_gate_v sink_drain_v sink_ref_a sink_gds_out_s sink_gds_ref_s sink_vdsat_out_v
}

# operating point checks
# The hand model holds only for an output device above its Vdsat and below
# the reference drain, with both conductances positive.
proc sink::check_point {values} {
    foreach name {sink_gds_out_s sink_gds_ref_s sink_ref_a} {
        set value [dict get $values $name]
        if {$value <= 0} {
            error "sink.txt: $name is [format %.6g $value], must be positive"
        }
    }
    set gate [dict get $values sink_gate_v]
    set drain [dict get $values sink_drain_v]
    set vdsat [dict get $values sink_vdsat_out_v]
    if {$drain <= $vdsat} {
        error [format "sink.txt: output drain %.6g V is not above its Vdsat %.6g V, the hand model does not apply" \
            $drain $vdsat]
    }
    if {$gate <= $drain} {
        error [format "sink.txt: output drain %.6g V is not below the reference drain %.6g V" $drain $gate]
    }
}

# current lost between the two drain voltages
# Above Vdsat the output conductance is taken as the reference's own, which
# holds at the gate, plus an excess that falls as the inverse square of the
# distance x from Vdsat and equals the output device's excess at its drain.
# Integrated from the output drain up to the gate, the excess gives
# (gds_out - gds_ref) x_out (1 - x_out / x_ref). A straight line with the
# conductance of either end misses by a factor of 2 to 6, because gds falls
# steeply just above the knee.
proc sink::lost_current {values} {
    set gate [dict get $values sink_gate_v]
    set drain [dict get $values sink_drain_v]
    set vdsat [dict get $values sink_vdsat_out_v]
    set out [dict get $values sink_gds_out_s]
    set ref [dict get $values sink_gds_ref_s]
    set out_distance [expr {$drain - $vdsat}]
    set ref_distance [expr {$gate - $vdsat}]
    expr {$ref * ($gate - $drain) + ($out - $ref) * $out_distance * (1 - $out_distance / $ref_distance)}
}

# hand loss in percent of the reference current
proc sink::hand_loss {values} {
    variable reference
    figures::require $values [sink::names] sink.txt
    sink::check_point $values
    set delivered [expr {[dict get $values sink_ref_a] - [sink::lost_current $values]}]
    expr {(1 - $delivered / $reference) * 100}
}

# bench loss from the dc bench log
proc sink::measured {path} {
    set found {}
    foreach pair [figures::lines $path] {
        lassign $pair number line
        if {![regexp {^sink_loss_pct\M} $line]} {
            continue
        }
        if {![regexp {^sink_loss_pct\s*=\s*(\S+)$} $line -> value]} {
            error "$path line $number: '$line' is not 'sink_loss_pct = number'"
        }
        lappend found [figures::number $value "$path line $number, sink_loss_pct"]
    }
    if {[llength $found] == 0} {
        error "$path: no sink_loss_pct line"
    }
    if {[llength $found] > 1} {
        error "$path: sink_loss_pct given [llength $found] times"
    }
    set value [lindex $found 0]
    if {$value <= 0} {
        error "$path: sink_loss_pct is [format %.6g $value] %, must be positive"
    }
    return $value
}

# all figures
proc sink::figures {values measured} {
    set hand [sink::hand_loss $values]
    dict create \
        sink_loss_bench_pct      $measured \
        sink_loss_hand_pct       $hand \
        sink_loss_difference_pct [expr {abs($hand - $measured) / $measured * 100}]
}

# difference check
proc sink::check {difference} {
    variable tolerance
    if {$difference > $tolerance * 100} {
        error [format "hand and bench sink loss differ by %.6g %% of the bench figure, more than %.6g %%" \
            $difference [expr {$tolerance * 100}]]
    }
}

# command line
proc sink::folder {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh study/second/sink.tcl DC_FOLDER"
    }
    set folder [lindex $arguments 0]
    if {![file isdirectory $folder]} {
        error "folder $folder not found"
    }
    return $folder
}

# folder to stdout
# The figures are printed before the difference is judged, so a failing run
# still shows its numbers.
proc sink::run {folder} {
    set values [figures::values [file join $folder sink.txt]]
    set measured [sink::measured [file join $folder run.log]]
    set figures [sink::figures $values $measured]
    figures::print $figures
    sink::check [dict get $figures sink_loss_difference_pct]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    figures::main {sink::run [sink::folder $::argv]}
}
