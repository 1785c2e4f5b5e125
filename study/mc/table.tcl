# ------------------------------------------------------------------------------
# table.tcl   make mc: the worst corner of CI's 40 samples, and the table of
#             the 500-sample runs with CI's 40-sample figure beside each
# ------------------------------------------------------------------------------
#   tclsh study/mc/table.tcl worst FOLDER COUNT        prints the corner
#   tclsh study/mc/table.tcl table RUNS COUNT DOC      writes the table
# FOLDER holds signoff sim's sample folders of the mc bench; RUNS is make mc's
# folder, with ci/, schematic_tt/, extracted_tt/ and extracted_CORNER/.

namespace eval mc_table {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable ci_samples 40
    variable currents   {200u 100u}
    variable figure     ratio_dev_pct
}
source [file join $mc_table::root blocks ngspice.tcl]
source [file join $mc_table::root blocks stats.tcl]
source [file join $mc_table::root benches halver figures.tcl]

namespace eval mc_table {
    namespace import ::stats::*
}

# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

# The one ratio_dev_pct line of a sample's run.log
proc mc_table::deviation {folder} {
    variable figure
    set path [file join $folder run.log]
    if {![file isfile $path]} {
        error "$path not found"
    }
    set found {}
    foreach line [split [ngspice::read_text $path] \n] {
        if {[regexp "^\\s*$figure\\s*=\\s*(\\S+)\\s*\$" $line - text]} {
            lappend found [figures::number $text "$path, $figure"]
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] lines of $figure, 1 expected"
    }
    return [lindex $found 0]
}

proc mc_table::values {folder prefix count} {
    return [lmap sample [sample_folders $folder $prefix $count] {deviation $sample}]
}

# The corners of the specification, in the limits file's order
proc mc_table::corners {} {
    variable root
    return [lmap corner [ngspice::read_corners [file join $root signoff halver.limits.toml]] {
        dict get $corner name
    }]
}

# The corner of the largest sigma, from a dict of corner to sigma; the first
# named wins a tie
proc mc_table::worst {sigmas} {
    set worst ""
    dict for {corner sigma} $sigmas {
        if {$worst eq "" || $sigma > [dict get $sigmas $worst]} {
            set worst $corner
        }
    }
    if {$worst eq ""} {
        error "no corners to choose from"
    }
    return $worst
}

proc mc_table::ci_sigmas {folder count} {
    set sigmas [dict create]
    foreach corner [corners] {
        dict set sigmas $corner [lindex [mean_sigma [values $folder $corner $count]] 1]
    }
    return $sigmas
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# One row: view, corner, input current, samples, mean, sigma, its interval,
# CI's 40-sample figure, where that figure came from and whether it lies
# inside the interval
proc mc_table::row {view corner current values ci_sigma ci_source} {
    lassign [mean_sigma $values] mean sigma
    lassign [sigma_interval $sigma [llength $values]] low high
    set inside [expr {$ci_sigma >= $low && $ci_sigma <= $high}]
    return [dict create view $view corner $corner current $current samples [llength $values] \
        mean $mean sigma $sigma low $low high $high ci $ci_sigma source $ci_source inside $inside]
}

# Rows of every 500-sample run. CI's figure is its own run's sigma where CI
# runs that case (extracted, 200 uA); elsewhere it is the sigma of the same
# run's first 40 seeds, which are CI's seeds. Where CI does run the case, its
# samples must be the first 40 of the long run, value for value to 1e-6 of
# each value: the two runs differ in the printed digits and in the solver's
# last digits (about 1e-10 of a value), while another seed moves a value by
# its whole size.
proc mc_table::rows {runs count} {
    variable ci_samples
    variable currents
    if {$count < $ci_samples} {
        error "$count samples in a long run, fewer than CI's $ci_samples"
    }
    set worst [string trim [ngspice::read_text [file join $runs worst]]]
    if {$worst ni [corners]} {
        error "$runs/worst names '$worst', not a corner of the specification"
    }
    set cases [list schematic tt extracted tt]
    if {$worst ne "tt"} {
        lappend cases extracted $worst
    }
    set rows {}
    foreach {view corner} $cases {
        set folder [file join $runs ${view}_$corner spec mc]
        foreach current $currents {
            set values [values $folder ${corner}_iin_$current $count]
            set first [lrange $values 0 [expr {$ci_samples - 1}]]
            if {$view eq "extracted" && $current eq [lindex $currents 0]} {
                set ci [values [file join $runs ci spec mc] $corner $ci_samples]
                foreach a $ci b $first {
                    if {abs($a - $b) > 1e-6 * max(abs($a), 1e-3)} {
                        error "$corner: CI's samples differ from the first $ci_samples of the long run ($a against $b)"
                    }
                }
                set source "CI's run"
            } else {
                set ci $first
                set source "first $ci_samples seeds; CI runs no such case"
            }
            lappend rows [row $view $corner $current $values [lindex [mean_sigma $ci] 1] $source]
        }
    }
    return $rows
}

proc mc_table::commands {runs count} {
    set worst [string trim [ngspice::read_text [file join $runs worst]]]
    set lines [list "signoff sim signoff/halver.toml mc --samples 40 --out $runs/ci"]
    lappend lines "signoff sim signoff/halver.toml mc --schematic --corner tt --samples $count --at iin=200u,100u"
    lappend lines "signoff sim signoff/halver.toml mc --corner tt --samples $count --at iin=200u,100u"
    if {$worst ne "tt"} {
        lappend lines "signoff sim signoff/halver.toml mc --corner $worst --samples $count --at iin=200u,100u"
    }
    return $lines
}

proc mc_table::document {rows commands sigmas} {
    set lines [list \
        "..  Generated by study/mc/table.tcl from the runs of make mc; do not edit." \
        "" \
        "Monte Carlo over 500 seeds" \
        "==========================" \
        "" \
        "The mc bench (signed Ia/Ib - 1 in %, outputs at 1.1 V, code 8) over fixed seeds, one" \
        "ngspice run for each sample, as \`\`make mc\`\` ran it:" \
        "" \
        ".. code-block:: sh" \
        ""]
    foreach command $commands {
        lappend lines "   $command"
    }
    lappend lines "" \
        "CI's sigma of ratio_dev_pct over its 40 seeds on the extracted netlist, at 200 uA:" \
        ""
    dict for {corner sigma} $sigmas {
        lappend lines [format "- %s: %.4f %%" $corner $sigma]
    }
    lappend lines "" "The long runs on the extracted netlist are at tt and at [worst $sigmas], where that sigma is" \
        "largest. The row mc_sigma reads the bench at its 200 uA default, so no row reads the 100 uA lines." \
        "" \
        "Each sigma's interval is its 95 % confidence interval from the chi-square distribution." \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - View" \
        "     - Corner" \
        "     - Input" \
        "     - Samples" \
        "     - Mean (%)" \
        "     - Sigma (%)" \
        "     - 95 % interval (%)" \
        "     - 40-sample figure (%)" \
        "     - Its source" \
        "     - Inside"
    foreach row $rows {
        dict with row {
            lappend lines "   * - $view" "     - $corner" "     - [string map {u { uA}} $current]" \
                "     - $samples" [format "     - %.4f" $mean] [format "     - %.4f" $sigma] \
                [format "     - %.4f to %.4f" $low $high] [format "     - %.4f" $ci] "     - $source" \
                "     - [expr {$inside ? {yes} : {no}}]"
        }
    }
    lappend lines ""
    return $lines
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc mc_table::count {text} {
    if {![string is integer -strict $text] || $text < 11} {
        error "sample count '$text' is not a whole number of at least 11"
    }
    return $text
}

proc mc_table::main {arguments} {
    switch -- [lindex $arguments 0] {
        worst {
            if {[llength $arguments] != 3} {
                error "usage: table.tcl worst FOLDER COUNT"
            }
            lassign $arguments - folder count
            puts [worst [ci_sigmas $folder [count $count]]]
        }
        table {
            if {[llength $arguments] != 4} {
                error "usage: table.tcl table RUNS COUNT DOC"
            }
            variable ci_samples
            lassign $arguments - runs count doc
            set count [count $count]
            set rows [rows $runs $count]
            set sigmas [ci_sigmas [file join $runs ci spec mc] $ci_samples]
            set lines [document $rows [commands $runs $count] $sigmas]
            ngspice::write_text $doc "[join $lines \n]"
            foreach row $rows {
                dict with row {
                    puts [format "%-10s %-8s %-5s %4d  sigma %.4f %% (%.4f to %.4f), 40-sample %.4f %% %s" \
                        $view $corner $current $samples $sigma $low $high $ci \
                        [expr {$inside ? {inside} : {outside}}]]
                }
            }
            puts "wrote $doc"
        }
        default {
            error "usage: table.tcl worst FOLDER COUNT | table RUNS COUNT DOC"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    figures::main {mc_table::main $::argv}
}
