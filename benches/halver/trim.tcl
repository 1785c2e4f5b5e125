# ------------------------------------------------------------------------------
# trim.tcl   Trim step and span over the 16 codes
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] figures.tcl]
namespace eval trim {}

# one data row
proc trim::check_row {where current code ia ib} {
    foreach name {iin_ua ia_ua ib_ua} value [list $current $ia $ib] {
        if {$value <= 0} {
            error "$where: $name is [format %.6g $value], must be positive"
        }
    }
    if {$code != floor($code) || $code < 0 || $code > 15} {
        error "$where: code [format %.6g $code] is not a whole number from 0 to 15"
    }
}

# table to deviations
# The result maps each current label (200 for 200 uA) to the deviations in
# percent at the given codes, in that order. Currents keep the order of the
# file.
proc trim::table_of {path {wanted {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}} {
    set table [figures::table $path]
    figures::require $table {iin_ua code ratio_dev ia_ua ib_ua} "$path header"
    set numbers [lmap pair [lrange [figures::lines $path] 1 end] {lindex $pair 0}]
    if {[llength $numbers] == 0} {
        error "$path: no data rows under the header"
    }

    # rows by current
    set groups [dict create]
    set seen [dict create]
    foreach number $numbers current [dict get $table iin_ua] code [dict get $table code] \
            deviation [dict get $table ratio_dev] ia [dict get $table ia_ua] ib [dict get $table ib_ua] {
        set where "$path line $number"
        trim::check_row $where $current $code $ia $ib
        set code [expr {int($code)}]
        if {$code ni $wanted} {
            error "$where: code $code is not among the codes [join $wanted {, }]"
        }
        if {[dict exists $seen $current $code]} {
            error "$where: code $code given twice for [format %g $current] uA, first on line [dict get $seen $current $code]"
        }
        dict set seen $current $code $number
        dict set groups $current $code [expr {100 * $deviation}]
    }

    # complete groups
    set result [dict create]
    set labels [dict create]
    dict for {current codes} $groups {
        set name "[format %g $current] uA"
        if {[dict size $codes] != [llength $wanted]} {
            set missing [lmap code $wanted {
                if {[dict exists $codes $code]} continue
                set code
            }]
            error "$path: [dict size $codes] codes for $name, [llength $wanted] needed (missing [join $missing {, }])"
        }
        set label [format %.0f $current]
        if {[dict exists $labels $label]} {
            error "$path: $name and [dict get $labels $label] both print as ${label}u"
        }
        dict set labels $label $name
        dict set result $label [lmap code $wanted {dict get $codes $code}]
    }
    return $result
}

# first extreme step
# Steps within 1e-9 % count as equal, so the rounding of 100 * ratio_dev does
# not decide which code is named on a tie. Sign 1 finds the largest, -1 the
# smallest.
proc trim::extreme {steps sign} {
    set best [lindex $steps 0]
    set best_code 0
    set code 0
    foreach step $steps {
        if {$sign * ($step - $best) > 1e-9} {
            set best $step
            set best_code $code
        }
        incr code
    }
    return [list $best $best_code]
}

# all figures
proc trim::figures {groups} {
    set each [dict create]
    set highs {}
    set lows {}
    set ups {}
    set downs {}
    dict for {label deviations} $groups {
        set steps [lmap this [lrange $deviations 0 end-1] next [lrange $deviations 1 end] {
            expr {$next - $this}
        }]
        set high [trim::extreme $steps 1]
        set low [trim::extreme $steps -1]
        set up [lindex $deviations end]
        set down [expr {-[lindex $deviations 0]}]
        lappend highs $high
        lappend lows $low
        lappend ups $up
        lappend downs $down
        dict set each step_max_${label}u_pct  [lindex $high 0]
        dict set each step_min_${label}u_pct  [lindex $low 0]
        dict set each span_up_${label}u_pct   $up
        dict set each span_down_${label}u_pct $down
        dict set each mid_${label}u_pct       [lindex $deviations 8]
    }

    # worst of the currents, first current on a tie
    lassign [trim::extreme [lmap pair $highs {lindex $pair 0}] 1] step_max current
    set step_max_code [lindex $highs $current 1]
    lassign [trim::extreme [lmap pair $lows {lindex $pair 0}] -1] step_min current
    set step_min_code [lindex $lows $current 1]

    set figures [dict create \
        step_max_pct  $step_max \
        step_min_pct  $step_min \
        span_up_pct   [tcl::mathfunc::min {*}$ups] \
        span_down_pct [tcl::mathfunc::min {*}$downs] \
        step_max_code $step_max_code \
        step_min_code $step_min_code]
    return [dict merge $figures $each]
}

# Both input currents of the bench must be there, so a run that lost one
# cannot pass on the other alone.
proc trim::require_currents {groups path currents} {
    foreach current $currents {
        if {![dict exists $groups $current]} {
            error "$path: no rows for $current uA"
        }
    }
}

# folder to stdout
proc trim::run {folder} {
    set path [file join $folder trim.txt]
    set groups [trim::table_of $path]
    trim::require_currents $groups $path {200 100}
    figures::print [trim::figures $groups]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    figures::main {trim::run [figures::folder $::argv]}
}
