# ------------------------------------------------------------------------------
# trim_mc.tcl   Widest trim steps and spans of one Monte Carlo sample
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] trim.tcl]
namespace eval trim_mc {
    variable codes       {0 3 4 7 8 11 12 15}
    variable transitions {3 7 11}
    variable currents    {200 100}
}

# A sample's own ratio error moves the deviation at every code alike, so the
# spans are taken from code 8, the untrimmed part, to the ends.
proc trim_mc::figures {groups} {
    variable codes
    variable transitions
    set each [dict create]
    set steps {}
    set ups {}
    set downs {}
    dict for {label deviations} $groups {
        set at [dict create]
        foreach code $codes deviation $deviations {
            dict set at $code $deviation
        }
        foreach from $transitions {
            set step [expr {[dict get $at [expr {$from + 1}]] - [dict get $at $from]}]
            dict set each step_${from}_${label}u_pct $step
            lappend steps $step
        }
        set up [expr {[dict get $at 15] - [dict get $at 8]}]
        set down [expr {[dict get $at 8] - [dict get $at 0]}]
        dict set each span_up_${label}u_pct $up
        dict set each span_down_${label}u_pct $down
        lappend ups $up
        lappend downs $down
    }
    set figures [dict create \
        step_max_pct  [tcl::mathfunc::max {*}$steps] \
        step_min_pct  [tcl::mathfunc::min {*}$steps] \
        span_up_pct   [tcl::mathfunc::min {*}$ups] \
        span_down_pct [tcl::mathfunc::min {*}$downs]]
    return [dict merge $figures $each]
}

proc trim_mc::run {folder} {
    variable codes
    variable currents
    set path [file join $folder trim.txt]
    set groups [trim::table_of $path $codes]
    trim::require_currents $groups $path $currents
    figures::print [trim_mc::figures $groups]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    figures::main {trim_mc::run [figures::folder $::argv]}
}
