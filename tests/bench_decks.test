# ------------------------------------------------------------------------------
# bench_decks.test   mc and trim decks on a stand-in halver
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

namespace eval decks {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests bench_decks]
    variable standin [file join $root tests cases bench_decks standin.spice]
}
source [file join $decks::root benches halver trim.tcl]
source [file join $decks::root blocks ngspice.tcl]
namespace eval decks {
    namespace import ::ngspice::read_text ::ngspice::write_text
}

# ngspice in a folder, in the HSPICE mode as under signoff; returns its output
proc decks::ngspice_in {folder} {
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\n"
    set here [pwd]
    cd $folder
    try {
        set code [catch {exec ngspice -b run.sp 2>@1} output]
    } finally {
        cd $here
    }
    write_text [file join $folder run.log] $output
    if {$code} {
        error "ngspice failed in $folder: $output"
    }
    return $output
}

# deck run
# The bench deck follows the stand-in, as signoff puts the cells ahead of it.
# Returns the run folder.
proc decks::run {name bench {parameters {}}} {
    variable root
    variable scratch
    variable standin
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set lines [split [read_text [file join $root benches halver $bench]] \n]
    set body [join [lrange $lines 1 end] \n]
    foreach {parameter value} $parameters {
        set pattern "(?n)^\\.param $parameter = \\S+$"
        if {![regsub $pattern $body ".param $parameter = $value" body]} {
            error "$bench has no .param $parameter line"
        }
    }
    write_text [file join $folder run.sp] "[lindex $lines 0]\n[read_text $standin]\n$body"
    ngspice_in $folder
    return $folder
}

# stand-in ratio
# Half A carries x / Ra + 1 uA and half B x / Rb, where Ra is 10 kOhm times
# 1 - 0.001 (code - 8) and Rb is 10 kOhm, and the halves add up to the input.
proc decks::expected {code input_ua} {
    set ra [expr {1e4 * (1 - 0.001 * ($code - 8))}]
    set rb 1e4
    set x [expr {($input_ua * 1e-6 - 1e-6) / (1.0 / $ra + 1.0 / $rb)}]
    set ia [expr {$x / $ra + 1e-6}]
    set ib [expr {$x / $rb}]
    return [expr {$ia / $ib - 1}]
}

# rows of trim.txt against the stand-in, as the largest relative difference
proc decks::worst_difference {folder} {
    set table [figures::table [file join $folder trim.txt]]
    set worst 0.0
    foreach input [dict get $table iin_ua] code [dict get $table code] \
            deviation [dict get $table ratio_dev] {
        set want [expect_nonzero [expected $code $input]]
        set worst [expr {max($worst, abs($deviation / $want - 1))}]
    }
    return $worst
}

proc decks::expect_nonzero {value} {
    if {$value == 0} {
        error "the stand-in gives a zero deviation"
    }
    return $value
}

# (current, code) pairs of trim.txt in file order
proc decks::pairs {folder} {
    set table [figures::table [file join $folder trim.txt]]
    lmap input [dict get $table iin_ua] code [dict get $table code] {
        format %g/%g $input $code
    }
}

proc decks::printed {folder name} {
    set log [read_text [file join $folder run.log]]
    if {![regexp "(?n)^$name = (\\S+)$" $log -> value]} {
        error "$name not printed in $folder"
    }
    return $value
}

proc decks::relative {value expected} {
    expr {abs($value / $expected - 1) < 1e-6 ? "ok" : "$value, expected $expected"}
}

# ------------------------------------------------------------------------------
# mc deck
# ------------------------------------------------------------------------------

test mc-rows {the mc deck labels each row with the code and current applied} -body {
    decks::pairs [decks::run mc-200 mc.sp]
} -result {200/0 200/3 200/4 200/7 200/8 200/11 200/12 200/15 100/0 100/3 100/4 100/7 100/8 100/11 100/12 100/15}

test mc-values {every row of the mc deck matches the stand-in} -body {
    expr {[decks::worst_difference [file join $decks::scratch mc-200]] < 1e-5}
} -result 1

test mc-mid-200 {ratio_dev_pct is the mid code at 200 uA} -body {
    decks::relative [decks::printed [file join $decks::scratch mc-200] ratio_dev_pct] \
        [expr {100 * [decks::expected 8 200]}]
} -result ok

test mc-mid-100 {with iin at 100 uA, ratio_dev_pct is the mid code at 100 uA} -body {
    set folder [decks::run mc-100 mc.sp {iin 100u}]
    list [decks::relative [decks::printed $folder ratio_dev_pct] [expr {100 * [decks::expected 8 100]}]] \
        [lrange [decks::pairs $folder] 0 1] [lrange [decks::pairs $folder] 8 9]
} -result {ok {100/0 100/3} {200/0 200/3}}

test mc-post {trim_mc.tcl reads the mc deck's trim.txt} -body {
    set folder [file join $decks::scratch mc-200]
    set output [exec tclsh [file join $decks::root benches halver trim_mc.tcl] $folder]
    regexp -line {^step_max_pct = } $output
} -result 1

test mc-other-current {an input of 50 uA sweeps 50 and 250 uA, which trim_mc.tcl refuses} -body {
    set folder [decks::run mc-50 mc.sp {iin 50u}]
    list [lsort -unique [lmap pair [decks::pairs $folder] {lindex [split $pair /] 0}]] \
        [catch {exec tclsh [file join $decks::root benches halver trim_mc.tcl] $folder} message] \
        [string match "*no rows for 200 uA*" $message]
} -result {{250 50} 1 1}

# ------------------------------------------------------------------------------
# trim deck
# ------------------------------------------------------------------------------

test trim-rows {the trim deck gives every code at 200 and then 100 uA} -body {
    set pairs [decks::pairs [decks::run trim trim.sp]]
    set want {}
    foreach input {200 100} {
        for {set code 0} {$code < 16} {incr code} {
            lappend want $input/$code
        }
    }
    expr {$pairs eq $want}
} -result 1

test trim-values {every row of the trim deck matches the stand-in} -body {
    expr {[decks::worst_difference [file join $decks::scratch trim]] < 1e-5}
} -result 1

# ------------------------------------------------------------------------------
# Sweeps that continue from the point before
# ------------------------------------------------------------------------------

# The lines from "unset ngbehavior" to "source continue.cmd" of a deck
proc decks::mode_lines {bench} {
    variable root
    set lines [split [read_text [file join $root benches halver $bench]] \n]
    set first [lsearch -exact $lines {unset ngbehavior}]
    set last [lsearch -exact $lines {source continue.cmd}]
    if {$first < 0 || $last < $first} {
        error "$bench does not drop the HSPICE mode"
    }
    return [lrange $lines $first $last]
}

# Newton iterations of a diode swept over 11 points in the HSPICE mode, with
# the control lines given ahead of the sweep
proc decks::diode_iterations {name lines} {
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder run.sp] [join [list "diode sweep" \
        "iin 0 d 200u" "d1 d 0 dm" ".model dm d is=1e-14" "r1 d 0 1e6" \
        ".control" {*}$lines "dc iin 200u 190u -1u" "rusage totiter" ".endc" ".end"] \n]
    set output [ngspice_in $folder]
    if {![regexp -line {^Total iterations = (\d+)} $output -> iterations]} {
        error "no iteration count in $folder"
    }
    return $iterations
}

test mode-lines {the dc, mc, rout and trim decks drop the mode with the same lines} -body {
    lsort -unique [lmap bench {dc.sp mc.sp rout.sp trim.sp} {decks::mode_lines $bench}]
} -result {{{unset ngbehavior} {echo *ng_script > continue.cmd} {source continue.cmd}}}

test mode-continues {after the lines a sweep in the HSPICE mode takes under half the iterations} -body {
    set cold [decks::diode_iterations cold {}]
    set warm [decks::diode_iterations warm [decks::mode_lines mc.sp]]
    list [expr {$cold >= 80}] [expr {2 * $warm < $cold}]
} -result {1 1}

test missing-parameter {an override of a parameter the deck lacks fails} -body {
    decks::run nothing trim.sp {iin 100u}
} -returnCodes error -match glob -result {trim.sp has no .param iin line}

cleanupTests
