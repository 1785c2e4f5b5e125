# ------------------------------------------------------------------------------
# crossings.test   Crossing grid, its report and its refusals
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root study crossings report.tcl]
set cases [file join $root tests cases crossings]
set scratch [file join $root build tests crossings]
file delete -force $scratch
file mkdir $scratch
cd $root
source $script

# configurations, relative to the root as signoff reads them
set config tests/cases/crossings/config
set study $config/study.toml
set own $config/own.toml

# 2026-03-04 12:00 UTC
set stamp 1772625600

proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [string trimright $text]
}

# script runs
# Returns the exit code, stdout and stderr.
proc run {args} {
    global script scratch
    set out [file join $scratch stdout.txt]
    set err [file join $scratch stderr.txt]
    set code 0
    if {[catch {exec tclsh $script {*}$args > $out 2> $err} message options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    list $code [contents $out] [contents $err]
}

# run folder from the plain case
# Options replace the dc values (-dc NAME), a bench's command (-command BENCH
# NAME) or remove a path under the runs (-remove PATH).
proc runs {args} {
    global cases scratch stamp
    set folder [file join $scratch runs]
    file delete -force $folder
    file copy [file join $cases plain] $folder
    foreach {option value} $args {
        switch -- $option {
            -dc {
                file copy -force [file join $cases dc $value.csv] [file join $folder dc spec values.csv]
            }
            -command {
                lassign $value bench name
                file copy -force [file join $cases command $name] [file join $folder $bench command]
            }
            -remove {
                file delete -force [file join $folder $value]
            }
        }
    }
    foreach path [glob -nocomplain [file join $folder * spec values.csv]] {
        file mtime $path $stamp
    }
    return $folder
}

# report of a run folder
# Returns the exit code, stdout, stderr and the document, or "none" when no
# document was written.
proc report {args} {
    global scratch study own
    set output [file join $scratch crossings.rst]
    file delete -force $output
    set folder [runs {*}$args]
    lassign [run report $study $own $folder $output] code out err
    set document none
    if {[file exists $output]} {
        set document [contents $output]
    }
    list $code $out $err $document
}

# refusal message, or "accepted"
proc refusal {args} {
    lassign [report {*}$args] code - err document
    if {$code == 0} {
        return accepted
    }
    if {$document ne "none"} {
        return "exit $code, and a document was written"
    }
    return "exit $code: $err"
}

# one cell of a list-table, by row and column number in the table after a heading
proc cell {document heading row column} {
    set start [string first $heading $document]
    if {$start < 0} {
        error "no heading $heading"
    }
    set rows [regexp -all -inline -line {^   \* - .*(?:\n     - .*)*} [string range $document $start end]]
    set fields [regexp -all -inline -line {(?:\* |  )- (.*)$} [lindex $rows $row]]
    lindex $fields [expr {2 * $column + 1}]
}

proc corner_names {path} {
    lmap case [crossings::grid [crossings::config $path]] {dict get $case name}
}

# ------------------------------------------------------------------------------
# Grid of the halver study
# ------------------------------------------------------------------------------

test crossings-halver-sixteen {the halver study crosses sixteen cases, tt left out} -body {
    set names [corner_names study/crossings/halver.toml]
    list [llength $names] [expr {"tt" in $names}] \
        [lmap name {ss_cold ss_hot ff_cold ff_hot} {expr {$name in $names}}]
} -result {16 0 {1 1 1 1}}

test crossings-halver-names {each own crossing is named process_temperature_passives_supply} -body {
    set wrong {}
    foreach case [crossings::grid [crossings::config study/crossings/halver.toml]] {
        set name [dict get $case name]
        if {$name in {ss_cold ss_hot ff_cold ff_hot}} {
            continue
        }
        set expected [format %s_%s_%s_%s [dict get $case process] \
            [expr {[dict get $case temp] < 0 ? "cold" : "hot"}] [dict get $case passives] \
            [string map {. v} [dict get $case vdd]]]
        if {$name ne $expected} {
            lappend wrong "$name, expected $expected"
        }
    }
    set wrong
} -result {}

test crossings-halver-benches {the study benches match the halver configuration} -body {
    set signed [dict create]
    foreach bench [dict get [crossings::config signoff/halver.toml] bench] {
        dict set signed [dict get $bench name] $bench
    }
    set differences {}
    foreach bench [dict get [crossings::config study/crossings/halver.toml] bench] {
        set name [dict get $bench name]
        if {![dict exists $signed $name]} {
            lappend differences "$name not in the halver configuration"
        } elseif {[lsort -stride 2 $bench] ne [lsort -stride 2 [dict get $signed $name]]} {
            lappend differences "$name differs"
        }
    }
    list [crossings::benches [crossings::config study/crossings/halver.toml]] $differences
} -result {{dc rout settle trim} {}}

test crossings-corners-mode {corners prints the --corner list} -body {
    run corners $study
} -result {0 ff_cold_high_1v62,ss_cold {}}

# ------------------------------------------------------------------------------
# Configurations refused
# ------------------------------------------------------------------------------

test crossings-grid-gap {a grid with a crossing left out is refused} -body {
    run corners $config/grid_gap.toml
} -result {1 {} {error: the grid lacks ff high 125 C 1.62 V}}

test crossings-grid-twice {one crossing under two names is refused} -body {
    lrange [run corners $config/grid_twice.toml] 0 1
} -result {1 {}} -match glob

test crossings-grid-twice-message {the two names are given} -body {
    lindex [run corners $config/grid_twice.toml] 2
} -result {error: corners ss_cold and ss_cold_high_1v62 are the same case*} -match glob

test crossings-passives-split {res and cap at opposite corners are refused} -body {
    lindex [run corners $config/passives_split.toml] 2
} -result {error: corner ff_cold_high_1v62 has res high and cap low, the passives must match}

test crossings-toml-garbled {a line that is not TOML is refused with its number} -body {
    run corners $config/garbled.toml
} -result {1 {} {error: * line 7: 'vdd     1.62' is not read}} -match glob

test crossings-include-missing {a missing included file is refused} -body {
    run corners $config/include_missing.toml
} -result {1 {} {error: *absent.toml not found}} -match glob

test crossings-limit-unrecorded {a limit on a figure the study does not record is refused} -body {
    set output [file join $scratch unrecorded.rst]
    list [run report $study $config/own_unrecorded.toml [runs] $output] [file exists $output]
} -result {{1 {} {error: dc.cas_margin_v has a limit but no row of tests/cases/crossings/config/study.toml records it}} 0}

test crossings-usage {a wrong argument count is refused} -body {
    lrange [run report $study] 0 1
} -result {1 {}}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

proc rows_config {rows} {
    set spec {}
    set index 0
    foreach row $rows {
        lappend spec [dict merge [dict create name row[incr index] source here] $row]
    }
    dict create corner {} bench {} spec $spec
}

proc bounds {rows} {
    set limit [dict get [crossings::limits [list [rows_config $rows]] {dc}] dc figure]
    list [dict get $limit min] [dict get $limit max]
}

test crossings-min-larger-last {the larger min is taken, given last} -body {
    bounds {{figure dc.figure min 0.3} {figure dc.figure min 0.35}}
} -result {0.35 {}}

test crossings-min-larger-first {the larger min is taken, given first} -body {
    bounds {{figure dc.figure min 0.35} {figure dc.figure min 0.3}}
} -result {0.35 {}}

test crossings-max-smaller-last {the smaller max is taken, given last} -body {
    bounds {{figure dc.figure max 0.1} {figure dc.figure max 0.08}}
} -result {{} 0.08}

test crossings-max-smaller-first {the smaller max is taken, given first} -body {
    bounds {{figure dc.figure max 0.08} {figure dc.figure max 0.1}}
} -result {{} 0.08}

test crossings-limits-other-bench {rows of benches outside the study are left out} -body {
    dict keys [crossings::limits [list [rows_config {{figure mc.figure max 1} {figure dc.figure max 2}}]] {dc}]
} -result {dc}

test crossings-limits-halver {the halver limits of the dc bench} -body {
    set limits [crossings::limits [list [crossings::config study/crossings/halver.toml] \
        [crossings::config signoff/halver.toml]] {dc rout settle trim}]
    lmap figure {ratio_err_pct swing_err_pct ibias_room_v} {
        crossings::limit_text [dict get $limits dc $figure]
    }
} -result {{at most 0.1 %} {at most 0.1 %} {at least 0.3 V}}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

test crossings-plain {plain runs give a document without misses} -body {
    lassign [report] code out err document
    list $code $out $err [string match "*Every value meets its limit at every case and IBIAS.*" $document]
} -result [list 0 "[file join $scratch crossings.rst]: 2 cases, 2 IBIAS values, 0 misses" {} 1]

test crossings-plain-head {the document names its script, date and commands} -body {
    lassign [report] - - - document
    list [lindex [split $document \n] 0] \
        [string match "*runs made on 2026-03-04 (UTC*on the netlist extracted from the layout.*" \
            [string map {\n " "} $document]] \
        [string match "*\n   signoff sim tests/cases/crossings/config/study.toml rout --corner*" $document]
} -result {{.. This file is generated by study/crossings/report.tcl and is not edited by hand.} 1 1}

test crossings-plain-signed {a case from the limits file is named as a signed-off corner} -body {
    lassign [report] - - - document
    string match "*The case ss_cold is also a corner of the specification, which is signed off.*" \
        [string map {\n " "} $document]
} -result 1

test crossings-plain-header {a figure's column names its tightest limit} -body {
    lassign [report] - - - document
    list [cell $document "2 dc bench" 0 6] [cell $document "2 dc bench" 0 8] [cell $document "3 rout bench" 0 6]
} -result {{ratio_err_pct, at most 0.1 %} {compliance_v, at most 0.65 V} {rout_dc_min_mohm, at least 5 MOhm}}

test crossings-plain-row {a row gives the case, its conditions and values} -body {
    lassign [report] - - - document
    lmap column {0 1 2 3 4 5 6 7 8} {cell $document "2 dc bench" 4 $column}
} -result {ss_cold ss high -40 1.62 11 0.018 0.49 0.62}

test crossings-max-inside {a value just under its max is met} -body {
    lassign [report -dc max_inside] code out - document
    list $code [string range $out end-7 end] [cell $document "2 dc bench" 4 8]
} -result {0 {0 misses} 0.6499999}

test crossings-max-at {a value equal to its max is met} -body {
    lassign [report -dc max_at] code out - document
    list $code [string range $out end-7 end] [cell $document "2 dc bench" 4 8]
} -result {0 {0 misses} 0.65}

test crossings-max-past {a value just over its max misses} -body {
    lassign [report -dc max_past] code out - document
    list $code [string match "*, 1 miss" $out] [cell $document "2 dc bench" 4 8] \
        [lmap column {0 1 2 3 4} {cell $document "5 Misses" 1 $column}]
} -result {0 1 {0.6500001 (miss)} {ss_cold 11 dc.compliance_v 0.6500001 {at most 0.65 V}}}

test crossings-min-inside {a value just over its min is met} -body {
    lassign [report -dc min_inside] code out - document
    list $code [string range $out end-7 end] [cell $document "2 dc bench" 4 7]
} -result {0 {0 misses} 0.3000001}

test crossings-min-past {a value just under its min misses} -body {
    lassign [report -dc min_past] code out - document
    list $code [cell $document "2 dc bench" 4 7] [lmap column {0 1 2 3 4} {cell $document "5 Misses" 1 $column}] \
        [string match "*One value misses its limit.*" $document]
} -result {0 {0.2999999 (miss)} {ss_cold 11 dc.ibias_room_v 0.2999999 {at least 0.3 V}} 1}

test crossings-least-first {least before greatest in case order} -body {
    lassign [report] - - - document
    lmap column {0 1 2 3 4 5} {cell $document "4 Figures without a limit" 1 $column}
} -result {dc.in_200_v V 0.148 {ff_cold_high_1v62, 11 uA} 0.162 {ss_cold, 9 uA}}

test crossings-least-last {greatest before least in case order} -body {
    lassign [report -dc swapped] - - - document
    lmap column {0 1 2 3 4 5} {cell $document "4 Figures without a limit" 1 $column}
} -result {dc.in_200_v V 0.148 {ss_cold, 9 uA} 0.162 {ff_cold_high_1v62, 11 uA}}

test crossings-repeated-same {a value repeated unchanged is taken once} -body {
    lindex [report -dc repeated_same] 0
} -result 0

test crossings-ibias-order {IBIAS given in another order is the same sweep} -body {
    lindex [report -command {rout reordered}] 0
} -result 0

# ------------------------------------------------------------------------------
# Runs refused
# ------------------------------------------------------------------------------

test crossings-missing-folder {a missing bench folder is refused} -body {
    refusal -remove rout
} -result {exit 1: error: * not found} -match glob

test crossings-missing-values {a missing values.csv is refused} -body {
    refusal -remove rout/spec/values.csv
} -result {exit 1: error: *values.csv not found} -match glob

test crossings-missing-command {a missing command file is refused} -body {
    refusal -remove dc/command
} -result {exit 1: error: *command not found} -match glob

test crossings-missing-case {a case without values is refused} -body {
    refusal -dc missing_case
} -result {exit 1: error: *values.csv: no values at ss_cold ibias=11u} -match glob

test crossings-missing-ibias {an IBIAS value without values is refused} -body {
    refusal -dc missing_ibias
} -result {exit 1: error: *values.csv: no values at ff_cold_high_1v62 ibias=9u} -match glob

test crossings-missing-figure {a figure absent from one case is refused} -body {
    refusal -dc missing_figure
} -result {exit 1: error: *values.csv: compliance_v missing at ss_cold ibias=9u} -match glob

test crossings-garbled-line {a line with four fields is refused} -body {
    refusal -dc garbled_line
} -result {exit 1: error: *values.csv line 4: 'ratio_err,ss_cold ibias=9u,0.021,layout' is not row,where,value,unit,netlist} -match glob

test crossings-garbled-value {a value that is not a number is refused} -body {
    refusal -dc garbled_value
} -result {exit 1: error: *values.csv line 4, ratio_err: '0.02l' is not a number} -match glob

test crossings-nan-value {a nan value is refused} -body {
    refusal -dc nan_value
} -result {exit 1: error: *values.csv line 4, ratio_err: 'nan' is not a number} -match glob

test crossings-bad-header {a values.csv without its header is refused} -body {
    refusal -dc bad_header
} -result {exit 1: error: *values.csv line 1: 'row,where,value,unit' is not the header*} -match glob

test crossings-empty {an empty values.csv is refused} -body {
    refusal -dc empty
} -result {exit 1: error: *values.csv line 1: '' is not the header*} -match glob

test crossings-outside-grid {a corner outside the grid is refused} -body {
    refusal -dc outside_grid
} -result {exit 1: error: *values.csv line 18: 'tt' is not a case of the grid} -match glob

test crossings-ibias-not-asked {an IBIAS the command did not sweep is refused} -body {
    refusal -dc ibias_not_asked
} -result {exit 1: error: *values.csv line 18: IBIAS 10 uA was not asked for by the command} -match glob

test crossings-no-ibias {a value without its IBIAS is refused} -body {
    refusal -dc no_ibias
} -result {exit 1: error: *values.csv line 2: 'ff_cold_high_1v62' has no IBIAS} -match glob

test crossings-unknown-row {a row the study does not hold is refused} -body {
    refusal -dc unknown_row
} -result {exit 1: error: *values.csv line 18: row 'swing_err' is not a row of the study} -match glob

test crossings-given-twice {a value given twice with different numbers is refused} -body {
    refusal -dc given_twice
} -result {exit 1: error: *values.csv line 18: ratio_err_pct at ss_cold ibias=9u given twice with different values} -match glob

test crossings-mixed-netlists {values from two netlists in one run are refused} -body {
    refusal -dc mixed_netlists
} -result {exit 1: error: *values.csv: values from netlists layout and schematic, not one} -match glob

test crossings-command-no-at {a command without an IBIAS sweep is refused} -body {
    refusal -command {rout no_at}
} -result {exit 1: error: *command: the command has no '--at ibias=...'} -match glob

test crossings-command-not-sim {a command other than signoff sim is refused} -body {
    refusal -command {rout not_sim}
} -result {exit 1: error: *command: 'signoff run tests/cases/crossings/config/study.toml' is not a signoff sim command} -match glob

test crossings-command-other-currents {benches swept at other IBIAS values are refused} -body {
    refusal -command {rout other_currents}
} -result {exit 1: error: *rout: IBIAS 9, 10, 11 uA, other benches 9, 11 uA} -match glob

test crossings-refusal-keeps-document {a refused run leaves the previous document in place} -body {
    set output [file join $scratch kept.rst]
    set handle [open $output w]
    puts $handle previous
    close $handle
    run report $study $own [runs -dc missing_case] $output
    contents $output
} -result previous

cleanupTests
