# ------------------------------------------------------------------------------
# rout_fixture.test   Rout bench method on ideal resistor fixtures
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches halver rout.sp]
set extractor [file join $root benches halver rout.tcl]
set fixture [file join $root tests cases rout_fixture.spice]
set scratch [file join $root build tests rout_fixture]
file mkdir $scratch

proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [string trimright $text]
}

proc write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# deck for one fixture
# The overrides follow the include because ngspice keeps the last .param.
proc deck {overrides} {
    global bench fixture
    set lines [split [contents $bench] \n]
    set head [list [lindex $lines 0] ".include $fixture"]
    dict for {name value} $overrides {
        lappend head ".param $name = $value"
    }
    join [concat $head [lrange $lines 1 end]] \n
}

# child process
# Returns the exit code. Stderr joins stdout when no file is named for it, and
# a child killed by a signal is an error.
proc child {folder out err args} {
    set errors [expr {$err eq "" ? "2>@1" : "2>$err"}]
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec {*}$args > $out $errors} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "[lindex $args 0] failed: $message"
            }
            return [lindex $code 2]
        }
        return 0
    } finally {
        cd $here
    }
}

# bench run
# Runs the deck on the fixture in its own folder and then rout.tcl on that
# folder. Returns the exit code, stdout and stderr of rout.tcl.
proc bench_run {name overrides} {
    global scratch extractor
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    write [file join $folder .spiceinit] "set num_threads=1"
    write [file join $folder rout.sp] [deck $overrides]

    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
    try {
        set code [child $folder ngspice.log "" ngspice -b rout.sp]
    } finally {
        unset -nocomplain ::env(SPICE_USERINIT_DIR)
        array set ::env $saved
    }
    if {$code != 0} {
        error "ngspice exited $code, see [file join $folder ngspice.log]"
    }
    if {![file isfile [file join $folder rout.txt]]} {
        error "ngspice wrote no rout.txt in $folder"
    }

    set code [child $folder rout_tcl.out rout_tcl.err tclsh $extractor $folder]
    list $code [contents [file join $folder rout_tcl.out]] [contents [file join $folder rout_tcl.err]]
}

# figures of a passing run, as a dict
proc figures_of {name overrides} {
    lassign [bench_run $name $overrides] code output errors
    if {$code != 0 || $errors ne ""} {
        error "rout.tcl exit $code: $errors"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# figure within a relative tolerance in percent
proc within {figures name expected percent} {
    set value [dict get $figures $name]
    if {abs($value - $expected) <= $percent / 100.0 * abs($expected)} {
        return ok
    }
    return "$name = $value, expected $expected within $percent %"
}

# setup
test ngspice-on-path {ngspice is found, so the bench runs below cannot skip} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test deck-head {the deck is the bench with the fixture included after its title} -body {
    set bench_lines [split [contents $bench] \n]
    set deck_lines [split [deck {fixture_rout_a 5meg}] \n]
    list [expr {[lindex $deck_lines 0] eq [lindex $bench_lines 0]}] \
        [lindex $deck_lines 1] [lindex $deck_lines 2] \
        [expr {[lrange $deck_lines 3 end] eq [lrange $bench_lines 1 end]}]
} -result [list 1 ".include $fixture" {.param fixture_rout_a = 5meg} 1]

# both methods on 10 MOhm
test ten-ten {dc and ac read 10 MOhm on both halves and agree within 0.5 %} -body {
    set figures [figures_of ten_ten {}]
    list [within $figures rout_dc_min_mohm 10 0.5] [within $figures rout_ac_min_mohm 10 0.5] \
        [expr {[dict get $figures agree_pct] < 0.5}]
} -result {ok ok 1}

# least over the halves
test five-ten {5 MOhm on A and 10 MOhm on B give a least of 5 MOhm from A} -body {
    set figures [figures_of five_ten {fixture_rout_a 5meg fixture_rout_b 10meg}]
    list [within $figures rout_dc_min_mohm 5 0.5] [within $figures rout_ac_min_mohm 5 0.5] \
        [within $figures rout_dc_a_min_mohm 5 0.5] [within $figures rout_dc_b_min_mohm 10 0.5] \
        [expr {[dict get $figures agree_pct] < 0.5}]
} -result {ok ok ok ok 1}

test ten-five {10 MOhm on A and 5 MOhm on B give a least of 5 MOhm from B} -body {
    set figures [figures_of ten_five {fixture_rout_a 10meg fixture_rout_b 5meg}]
    list [within $figures rout_dc_min_mohm 5 0.5] [within $figures rout_ac_min_mohm 5 0.5] \
        [within $figures rout_dc_a_min_mohm 10 0.5] [within $figures rout_dc_b_min_mohm 5 0.5] \
        [expr {[dict get $figures agree_pct] < 0.5}]
} -result {ok ok ok ok 1}

# resolution guard
# With reltol 1e-9, abstol 1e-15 and 100 uA the limit is about 1e-11 A, and
# 20 mV over 1e15 ohm is 2e-17 A.
test beyond-resolution {a 1e15 ohm output is refused by the resolution guard} -body {
    bench_run huge {fixture_rout_a 1e15 fixture_rout_b 1e15}
} -match glob -result {1 {} {error: *below the resolution limit*}}

cleanupTests
