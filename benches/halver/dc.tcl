# ------------------------------------------------------------------------------
# dc.tcl   Output compliance from the dc bench sweeps
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] figures.tcl]
namespace eval dc {
    # sweep grid in volts
    variable low    0.5
    variable high   1.5
    variable step   0.02

    # least segment resistance above the knee, in ohms
    variable least  5e6

    # sweeps by half and input current in uA
    variable sweeps {a200 b200 a100 b100}
}

# required columns
proc dc::columns {} {
    variable sweeps
    set names {}
    foreach sweep $sweeps {
        lappend names v_$sweep i_$sweep
    }
    return $names
}

# voltage grid of one sweep
# The knee is read as the lower end of a segment, so every sweep must run
# over the same grid of equal steps.
proc dc::check_grid {sweep voltages} {
    variable low
    variable high
    variable step
    set count [expr {round(($high - $low) / $step) + 1}]
    if {[llength $voltages] != $count} {
        error "compliance.dat sweep $sweep: [llength $voltages] rows, $count expected from $low to $high V in steps of $step V"
    }
    set row 0
    foreach voltage $voltages {
        set expected [expr {$low + $row * $step}]
        incr row
        if {abs($voltage - $expected) > 1e-9} {
            error "compliance.dat sweep $sweep data row $row: v_$sweep is [format %.6g $voltage] V, [format %.6g $expected] V expected"
        }
    }
}

# segment resistances of one sweep
proc dc::resistances {sweep voltages currents reltol abstol} {
    set resistances {}
    for {set k 0} {$k < [llength $voltages] - 1} {incr k} {
        set start [lindex $voltages $k]
        set current [lindex $currents $k]
        set difference [expr {[lindex $currents $k+1] - $current}]
        set where "compliance.dat sweep $sweep segment [format %.2f $start] V"
        figures::check_resolution $where di $difference $current $reltol $abstol
        if {$difference <= 0} {
            error "$where: di is [format %.6g $difference] A, the output current must rise with the voltage"
        }
        lappend resistances [expr {([lindex $voltages $k+1] - $start) / $difference}]
    }
    return $resistances
}

# knee of one sweep
# Segments are taken from the top down, so a dip below the least resistance
# anywhere above the first crossing moves the knee up past the dip. A
# relative slack of 1e-9 lets a segment printed exactly at the limit pass.
proc dc::knee {sweep voltages resistances} {
    variable least
    set floor [expr {$least * (1 - 1e-9)}]
    set count [llength $resistances]
    set k $count
    while {$k > 0 && [lindex $resistances $k-1] >= $floor} {
        incr k -1
    }
    if {$k == $count} {
        error [format "compliance.dat sweep %s: the top segment from %.2f V has %.6g MOhm, below %.6g MOhm, so the sweep never reaches it" \
            $sweep [lindex $voltages end-1] [expr {[lindex $resistances end] / 1e6}] [expr {$least / 1e6}]]
    }
    return [lindex $voltages $k]
}

# all figures
proc dc::figures {table tolerances} {
    variable sweeps
    figures::check_tolerances $tolerances compliance_tolerance.txt
    figures::require $table [dc::columns] "compliance.dat header"
    set reltol [dict get $tolerances reltol]
    set abstol [dict get $tolerances abstol]
    set knees {}
    foreach sweep $sweeps {
        set voltages [dict get $table v_$sweep]
        dc::check_grid $sweep $voltages
        set resistances [dc::resistances $sweep $voltages [dict get $table i_$sweep] $reltol $abstol]
        lappend knees [dc::knee $sweep $voltages $resistances]
    }
    dict create compliance_v [tcl::mathfunc::max {*}$knees]
}

# folder to stdout
proc dc::run {folder} {
    set tolerances [figures::values [file join $folder compliance_tolerance.txt]]
    set table [figures::table [file join $folder compliance.dat]]
    figures::print [dc::figures $table $tolerances]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    figures::main {dc::run [figures::folder $::argv]}
}
