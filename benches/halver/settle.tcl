# ------------------------------------------------------------------------------
# settle.tcl   Settling time and input low point after the step
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] figures.tcl]
namespace eval settle {}

# sample times
proc settle::check_time {time {file settle.dat}} {
    if {[llength $time] < 2} {
        error "$file: too few data rows ([llength $time]), at least 2 needed"
    }
    set previous [lindex $time 0]
    set row 1
    foreach now [lrange $time 1 end] {
        incr row
        if {$now <= $previous} {
            error "$file data row $row: time [format %.6g $now] s does not follow [format %.6g $previous] s"
        }
        set previous $now
    }
}

# 50 % point of the input edge
proc settle::edge {time sink} {
    set first [lindex $sink 0]
    set last [lindex $sink end]
    if {$last <= $first || $last - $first < 0.1 * abs($first)} {
        error "settle.dat column isink: [format %.6g $first] A to [format %.6g $last] A is not a rising step of at least 10 %"
    }
    set half [expr {($first + $last) / 2.0}]
    for {set row 1} {$row < [llength $sink]} {incr row} {
        set after [lindex $sink $row]
        if {$after >= $half} {
            set before [lindex $sink $row-1]
            set start [lindex $time $row-1]
            set span [expr {[lindex $time $row] - $start}]
            return [expr {$start + ($half - $before) * $span / ($after - $before)}]
        }
    }
    error "settle.dat column isink: never reaches [format %.6g $half] A"
}

# last exit from the band
# An output still outside the band at the last sample gives the stop time,
# so a drift or a half that never enters fails its limit.
proc settle::last_exit {time current final t50 name} {
    set band [expr {1e-3 * abs($final)}]
    for {set row [expr {[llength $current] - 1}]} {$row >= 0} {incr row -1} {
        if {abs([lindex $current $row] - $final) > $band} {
            set exit [lindex $time $row]
            if {$exit < $t50} {
                error "settle.dat column $name: last sample outside the band is at [format %.6g $exit] s, before the edge at [format %.6g $t50] s"
            }
            return [expr {($exit - $t50) * 1e9}]
        }
    }
    error "settle.dat column $name: never outside the band of [format %.6g $band] A around [format %.6g $final] A, the step is missing"
}

# tail rows after the end of settle.dat
# The tail must start by the end of settle.dat, so that no stretch of the
# run goes unchecked, and must reach past it.
proc settle::tail_rows {tail end} {
    set columns {time ia ib v(in)}
    figures::require $tail $columns "settle_tail.dat header"
    set time [dict get $tail time]
    settle::check_time $time settle_tail.dat
    if {[lindex $time 0] > $end} {
        error "settle_tail.dat: first time [format %.6g [lindex $time 0]] s is after the end of settle.dat at [format %.6g $end] s"
    }
    if {[lindex $time end] <= $end} {
        error "settle_tail.dat: last time [format %.6g [lindex $time end]] s does not reach past the end of settle.dat at [format %.6g $end] s"
    }

    set first [expr {[lsearch -real -sorted -bisect $time $end] + 1}]
    set rows [dict create]
    foreach name $columns {
        dict set rows $name [lrange [dict get $tail $name] $first end]
    }
    return $rows
}

# all figures
proc settle::figures {table tail finals} {
    figures::require $table {time isink ia ib v(in)} "settle.dat header"
    figures::require $finals {ia_final ib_final} settle_final.txt
    set time [dict get $table time]
    settle::check_time $time
    set t50 [settle::edge $time [dict get $table isink]]
    set rest [settle::tail_rows $tail [lindex $time end]]
    lappend time {*}[dict get $rest time]

    set figures [dict create]
    foreach half {a b} {
        set final [dict get $finals i${half}_final]
        if {$final == 0} {
            error "settle_final.txt: i${half}_final is zero"
        }
        set current [concat [dict get $table i$half] [dict get $rest i$half]]
        dict set figures settle_${half}_ns [settle::last_exit $time $current $final $t50 i$half]
    }
    dict set figures settle_ns [expr {max([dict get $figures settle_a_ns], [dict get $figures settle_b_ns])}]
    dict set figures in_min_v [tcl::mathfunc::min {*}[dict get $table v(in)] {*}[dict get $rest v(in)]]
    return $figures
}

# figures of a run folder
proc settle::run_figures {folder} {
    set table [figures::table [file join $folder settle.dat]]
    set finals [figures::values [file join $folder settle_final.txt]]
    set tail [figures::table [file join $folder settle_tail.dat]]
    return [settle::figures $table $tail $finals]
}

# folder to stdout
proc settle::run {folder} {
    figures::print [settle::run_figures $folder]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    figures::main {settle::run [figures::folder $::argv]}
}
