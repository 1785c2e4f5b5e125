# ------------------------------------------------------------------------------
# sink_second.test   Mirror sink loss against the hand calculation
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root study second sink.tcl]
set cases [file join $root tests cases sink_second]
set scratch [file join $root build tests sink_second]
file mkdir $scratch
source $script

proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [string trimright $text]
}

# script runs
# Returns the exit code, stdout, the number of stderr lines and stderr.
proc run {args} {
    global script scratch
    set out [file join $scratch stdout.txt]
    set err [file join $scratch stderr.txt]
    set code 0
    if {[catch {exec tclsh $script {*}$args > $out 2> $err} message options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set errors [contents $err]
    list $code [contents $out] [llength [split $errors \n]] $errors
}

# case folders
# Each case is copied into a run folder of its own, with run_log.txt as
# run.log, because git ignores *.log.
proc folder {name} {
    global cases scratch
    set source [file join $cases $name]
    if {![file isdirectory $source]} {
        error "case $source not found"
    }
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach file {sink.txt run_log.txt} {
        if {[file exists [file join $source $file]]} {
            file copy [file join $source $file] [file join $folder [string map {run_log.txt run.log} $file]]
        }
    }
    return $folder
}

proc case {name} {
    run [folder $name]
}

# printed figures as a dict
proc printed {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# figures against expected values, to 1e-8 relative
proc compare {figures expected} {
    if {[dict keys $figures] ne [dict keys $expected]} {
        return "names [dict keys $figures]"
    }
    dict for {name value} $expected {
        set figure [dict get $figures $name]
        if {abs($figure - $value) > 1e-8 * abs($value)} {
            return "$name = $figure, expected $value"
        }
    }
    return ok
}

proc near {value expected} {
    if {abs($value - $expected) <= 1e-12 * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# hand model
# Gate 0.64 V, drain 0.15 V, Vdsat 0.11 V, gds 120 and 10 uS:
#   10u x 0.49 + 110u x 0.04 x (1 - 0.04 / 0.53) = 8.967924528 uA
set point {
    sink_gate_v       0.64
    sink_drain_v      0.15
    sink_ref_a        2e-4
    sink_gds_out_s    1.2e-4
    sink_gds_ref_s    1e-5
    sink_vdsat_out_v  0.11
}

test lost-current {the lost current of the hand model} -body {
    near [sink::lost_current $point] [expr {1e-5 * 0.49 + 1.1e-4 * 0.04 * (1 - 0.04 / 0.53)}]
} -result ok

test lost-saturated-only {equal conductances leave the straight line through gds_ref} -body {
    near [sink::lost_current [dict replace $point sink_gds_out_s 1e-5]] [expr {1e-5 * 0.49}]
} -result ok

test hand-loss {the loss in percent of 200 uA} -body {
    near [sink::hand_loss $point] [expr {8.967924528301887e-6 / 2e-4 * 100}]
} -result ok

test hand-reference {a reference 1 uA high adds it to the delivered current} -body {
    near [sink::hand_loss [dict replace $point sink_ref_a 2.01e-4]] \
        [expr {(8.967924528301887e-6 - 1e-6) / 2e-4 * 100}]
} -result ok

# difference limit
test check-inside {differences of 0 and 20 % pass} -body {
    list [sink::check 0] [sink::check 20]
} -result {{} {}}

test check-over {a difference of 20.001 % fails} -body {
    sink::check 20.001
} -returnCodes error -result {hand and bench sink loss differ by 20.001 % of the bench figure, more than 20 %}

# cases through the script
test within {a bench of 5 % against a hand value of 4.484 %} -body {
    lassign [case within] code output - errors
    list $code $errors [compare [printed $output] {
        sink_loss_bench_pct      5
        sink_loss_hand_pct       4.483962264
        sink_loss_difference_pct 10.32075472
    }]
} -result {0 {} ok}

test above-inside {a hand value 19.99 % above the bench passes} -body {
    lassign [case above_inside] code output - errors
    list $code $errors [dict get [printed $output] sink_loss_difference_pct]
} -result {0 {} 19.99}

test above-over {a hand value 20.01 % above the bench fails after printing} -body {
    lassign [case above_over] code output - errors
    list $code [dict get [printed $output] sink_loss_difference_pct] $errors
} -result {1 20.01 {error: hand and bench sink loss differ by 20.01 % of the bench figure, more than 20 %}}

test below-inside {a hand value 19.99 % below the bench passes} -body {
    lassign [case below_inside] code output - errors
    list $code $errors [dict get [printed $output] sink_loss_difference_pct]
} -result {0 {} 19.99}

test below-over {a hand value 20.01 % below the bench fails} -body {
    lassign [case below_over] code output - errors
    list $code [dict get [printed $output] sink_loss_difference_pct] $errors
} -result {1 20.01 {error: hand and bench sink loss differ by 20.01 % of the bench figure, more than 20 %}}

test twice {a bench figure twice the hand value fails} -body {
    lassign [case twice] code output - errors
    list $code $errors
} -result {1 {error: hand and bench sink loss differ by 50 % of the bench figure, more than 20 %}}

# command line
test usage-none {no folder fails} -body {
    run
} -result {1 {} 1 {error: usage: tclsh study/second/sink.tcl DC_FOLDER}}

test usage-two {two folders fail} -body {
    run [folder within] [folder twice]
} -result {1 {} 1 {error: usage: tclsh study/second/sink.tcl DC_FOLDER}}

test missing-folder {a folder that does not exist fails} -body {
    run [file join $scratch absent]
} -match glob -result {1 {} 1 {error: folder */absent not found}}

# refusals
test no-sink {a run without sink.txt fails} -body {
    case no_sink
} -match glob -result {1 {} 1 {error: */no_sink/sink.txt not found}}

test no-log {a run without run.log fails} -body {
    case no_log
} -match glob -result {1 {} 1 {error: */no_log/run.log not found}}

test no-loss {a log without sink_loss_pct fails} -body {
    case no_loss
} -match glob -result {1 {} 1 {error: */run.log: no sink_loss_pct line}}

test loss-twice {sink_loss_pct printed twice fails} -body {
    case loss_twice
} -match glob -result {1 {} 1 {error: */run.log: sink_loss_pct given 2 times}}

test loss-garbled {a garbled sink_loss_pct fails with its line} -body {
    case loss_garbled
} -match glob -result {1 {} 1 {error: */run.log line 6, sink_loss_pct: '5.0e+0x' is not a number}}

test loss-zero {a zero bench loss fails} -body {
    case loss_zero
} -match glob -result {1 {} 1 {error: */run.log: sink_loss_pct is 0 %, must be positive}}

test no-gds-ref {a sink.txt without sink_gds_ref_s fails} -body {
    case no_gds_ref
} -result {1 {} 1 {error: sink.txt: missing sink_gds_ref_s}}

test sink-garbled {a line of sink.txt that is not name = number fails} -body {
    case sink_garbled
} -match glob -result {1 {} 1 {error: */sink.txt line 3: 'sink_drain_v 0.15' is not 'name = number'}}

test below-vdsat {an output drain below Vdsat fails} -body {
    case below_vdsat
} -result {1 {} 1 {error: sink.txt: output drain 0.1 V is not above its Vdsat 0.11 V, the hand model does not apply}}

test above-gate {an output drain above the gate fails} -body {
    case above_gate
} -result {1 {} 1 {error: sink.txt: output drain 0.7 V is not below the reference drain 0.64 V}}

test gds-out-zero {a zero output conductance fails} -body {
    case gds_out_zero
} -result {1 {} 1 {error: sink.txt: sink_gds_out_s is 0, must be positive}}

cleanupTests
