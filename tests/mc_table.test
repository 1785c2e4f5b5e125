# ------------------------------------------------------------------------------
# mc_table.test   Worst corner and table of the make mc runs
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases mc_table]
set scratch [file join $root build tests mc_table]
source [file join $root study mc table.tcl]

proc verdict {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return pass
}

proc rounded {values {digits 6}} {
    lmap value $values {format %.${digits}f $value}
}

# The logs are kept as run_log.txt because git ignores *.log. Each case is
# copied to a folder of its own under build/tests with the logs as run.log.
proc copy_tree {source target} {
    file mkdir $target
    foreach path [glob -nocomplain -directory $source *] {
        set name [file tail $path]
        if {[file isdirectory $path]} {
            copy_tree $path [file join $target $name]
        } elseif {$name eq "run_log.txt"} {
            file copy $path [file join $target run.log]
        } else {
            file copy $path [file join $target $name]
        }
    }
}

proc fresh {source name} {
    global scratch
    set target [file join $scratch $name]
    file delete -force $target
    copy_tree $source $target
    return $target
}

proc runs {name} {
    global cases
    fresh [file join $cases runs] runs_$name
}

proc log_folder {name} {
    global cases
    fresh [file join $cases logs $name] log_$name
}

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# rows of the 11-sample runs at three CI samples
proc rows_of {runs} {
    set saved $mc_table::ci_samples
    set mc_table::ci_samples 3
    try {
        return [mc_table::rows $runs 11]
    } finally {
        set mc_table::ci_samples $saved
    }
}

# each row as view, corner, current, CI figure and its source
proc row_summary {runs} {
    lmap row [rows_of $runs] {
        list [dict get $row view] [dict get $row corner] [dict get $row current] \
            [format %.4f [dict get $row ci]] [dict get $row source]
    }
}

# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

test deviation-one {the one ratio_dev_pct line} -body {
    mc_table::deviation [log_folder one]
} -result 0.12

test deviation-none {a log without the figure fails} -body {
    verdict {mc_table::deviation [log_folder none]}
} -match glob -result {error: */run.log: 0 lines of ratio_dev_pct, 1 expected}

test deviation-two {a log with the figure twice fails} -body {
    verdict {mc_table::deviation [log_folder two]}
} -match glob -result {error: */run.log: 2 lines of ratio_dev_pct, 1 expected}

test deviation-garbled {a garbled value fails} -body {
    verdict {mc_table::deviation [log_folder garbled]}
} -match glob -result {error: */run.log, ratio_dev_pct: '1.2e-0x' is not a number}

test deviation-no-log {a folder without run.log fails} -body {
    set folder [file join $scratch log_missing]
    file delete -force $folder
    file mkdir $folder
    verdict {mc_table::deviation $folder}
} -match glob -result {error: */log_missing/run.log not found}

test values-order {a corner's deviations in sample order} -body {
    rounded [mc_table::values [file join [runs values] ci spec mc] ss_cold 3] 2
} -result {0.10 0.30 0.50}

test corners-spec {the corners of the limits file in order} -body {
    mc_table::corners
} -result {tt ss_cold ss_hot ff_cold ff_hot}

# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------

test worst-larger {the larger sigma in both orders} -body {
    list [mc_table::worst {tt 0.21 ss_hot 0.24}] [mc_table::worst {ss_hot 0.24 tt 0.21}]
} -result {ss_hot ss_hot}

test worst-tie {a tie goes to the first named} -body {
    list [mc_table::worst {ss_cold 0.24 ff_hot 0.24}] [mc_table::worst {ff_hot 0.24 ss_cold 0.24}]
} -result {ss_cold ff_hot}

test worst-empty {no corners fail} -body {
    verdict {mc_table::worst {}}
} -result {error: no corners to choose from}

test ci-sigmas {CI's sigma at every corner} -body {
    set sigmas [mc_table::ci_sigmas [file join [runs sigmas] ci spec mc] 3]
    list [dict keys $sigmas] [rounded [dict values $sigmas] 4] [mc_table::worst $sigmas]
} -result {{tt ss_cold ss_hot ff_cold ff_hot} {0.1000 0.2000 0.3000 0.0500 0.1000} ss_hot}

test ci-sigmas-missing {a corner short of a sample fails} -body {
    set folder [file join [runs ci_missing] ci spec mc]
    file delete -force [file join $folder ff_hot_sample_2]
    verdict {mc_table::ci_sigmas $folder 3}
} -match glob -result {error: ff_hot: sample 2 of 3 not found in * (2 found)}

# ------------------------------------------------------------------------------
# Table rows
# ------------------------------------------------------------------------------

# CI's samples equal the long runs' first three, so the source tells where
# each figure was taken from
test rows-sources {CI's own run for extracted 200 uA, first seeds elsewhere} -body {
    row_summary [runs sources]
} -result {{schematic tt 200u 0.0500 {first 3 seeds; CI runs no such case}} {schematic tt 100u 0.2000 {first 3 seeds; CI runs no such case}} {extracted tt 200u 0.1000 {CI's run}} {extracted tt 100u 0.2000 {first 3 seeds; CI runs no such case}} {extracted ss_hot 200u 0.3000 {CI's run}} {extracted ss_hot 100u 0.1000 {first 3 seeds; CI runs no such case}}}

test rows-tt-worst {with tt the worst corner no third case is run} -body {
    set folder [runs tt_worst]
    write_file [file join $folder worst] tt
    lmap row [row_summary $folder] {lrange $row 0 2}
} -result {{schematic tt 200u} {schematic tt 100u} {extracted tt 200u} {extracted tt 100u}}

# 0 to 3.0 % in steps of 0.3: mean 1.5, sigma 0.3 sqrt(110 / 10) = 0.994987
test rows-long-run {the row's own sigma is over all 11 samples} -body {
    set row [lindex [rows_of [runs long]] 4]
    list [dict get $row samples] [rounded [list [dict get $row mean] [dict get $row sigma] [dict get $row ci]]]
} -result {11 {1.500000 0.994987 0.300000}}

test rows-ci-differs {a CI run that differs from the long run's first samples fails} -body {
    set folder [runs differs]
    write_file [file join $folder ci spec mc tt_sample_2 run.log] "ratio_dev_pct = 2.5e-01"
    verdict {row_summary $folder}
} -result {error: tt: CI's samples differ from the first 3 of the long run (0.25 against 0.2)}

test rows-ci-below {a CI sample below the long run's fails as one above does} -body {
    set folder [runs below]
    write_file [file join $folder ci spec mc tt_sample_2 run.log] "ratio_dev_pct = 1.5e-01"
    verdict {row_summary $folder}
} -result {error: tt: CI's samples differ from the first 3 of the long run (0.15 against 0.2)}

test rows-ci-digits {a CI run that differs only in the last digits is taken} -body {
    set folder [runs digits]
    write_file [file join $folder ci spec mc tt_sample_2 run.log] "ratio_dev_pct = 2.00000001e-01"
    lindex [row_summary $folder] 2
} -result {extracted tt 200u 0.1000 {CI's run}}

test rows-short {long runs shorter than CI's sample count fail} -body {
    verdict {mc_table::rows [runs short] 39}
} -result {error: 39 samples in a long run, fewer than CI's 40}

test rows-unknown-worst {an unknown corner in worst fails} -body {
    set folder [runs unknown]
    write_file [file join $folder worst] nokit_corner
    verdict {row_summary $folder}
} -match glob -result {error: */worst names 'nokit_corner', not a corner of the specification}

test rows-missing {a missing sample of a long run fails} -body {
    set folder [runs missing]
    file delete -force [file join $folder extracted_ss_hot spec mc ss_hot_iin_100u_sample_11]
    verdict {row_summary $folder}
} -match glob -result {error: ss_hot_iin_100u: sample 11 of 11 not found in * (10 found)}

# eleven samples at k x 0.01 % for k = -5 to 5: sigma 0.01 sqrt(11)
set eleven [lmap k {-5 -4 -3 -2 -1 0 1 2 3 4 5} {expr {$k * 0.01}}]

test row-inside {CI's figure just inside either end of the interval} -body {
    lassign [stats::sigma_interval [expr {0.01 * sqrt(11)}] 11] low high
    list [dict get [mc_table::row extracted tt 200u $eleven [expr {$low * (1 + 1e-9)}] ci] inside] \
        [dict get [mc_table::row extracted tt 200u $eleven [expr {$high * (1 - 1e-9)}] ci] inside]
} -result {1 1}

test row-outside {CI's figure just past either end of the interval} -body {
    lassign [stats::sigma_interval [expr {0.01 * sqrt(11)}] 11] low high
    list [dict get [mc_table::row extracted tt 200u $eleven [expr {$low * (1 - 1e-9)}] ci] inside] \
        [dict get [mc_table::row extracted tt 200u $eleven [expr {$high * (1 + 1e-9)}] ci] inside]
} -result {0 0}

test commands-worst {the worst corner adds its own long run} -body {
    set folder [runs commands]
    set full [mc_table::commands $folder 500]
    write_file [file join $folder worst] tt
    list [llength $full] [lindex $full end] [llength [mc_table::commands $folder 500]]
} -result {4 {signoff sim signoff/halver.toml mc --corner ss_hot --samples 500 --at iin=200u,100u} 3}

test document-rows {one list-table row for each run, CI's sigmas listed} -body {
    set folder [runs document]
    set lines [mc_table::document [rows_of $folder] [mc_table::commands $folder 11] \
        [mc_table::ci_sigmas [file join $folder ci spec mc] 3]]
    list [llength [lsearch -all $lines {   \* - *}]] [lsearch -inline $lines {- ss_hot:*}]
} -result {7 {- ss_hot: 0.3000 %}}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test count-least {10 and x are refused, 11 is taken} -body {
    list [verdict {mc_table::count 10}] [verdict {mc_table::count x}] [mc_table::count 11]
} -result {{error: sample count '10' is not a whole number of at least 11} {error: sample count 'x' is not a whole number of at least 11} 11}

test main-word {a wrong first word fails with the usage} -body {
    list [verdict {mc_table::main {}}] [verdict {mc_table::main {plot a b}}]
} -result {{error: usage: table.tcl worst FOLDER COUNT | table RUNS COUNT DOC} {error: usage: table.tcl worst FOLDER COUNT | table RUNS COUNT DOC}}

test main-arguments {a wrong argument count fails with the usage} -body {
    list [verdict {mc_table::main {worst folder}}] [verdict {mc_table::main {table runs 500}}]
} -result {{error: usage: table.tcl worst FOLDER COUNT} {error: usage: table.tcl table RUNS COUNT DOC}}

test main-count {worst with a count below 11 fails} -body {
    verdict {mc_table::main [list worst [file join [runs main] ci spec mc] 3]}
} -result {error: sample count '3' is not a whole number of at least 11}

cleanupTests
