# ------------------------------------------------------------------------------
# steps.tcl   Trim steps over Monte Carlo samples
# ------------------------------------------------------------------------------
namespace eval steps {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable currents {200 100}
    variable window   {0.129 0.2}
    variable ibias    10e-6
}
source [file join $steps::root benches halver trim.tcl]
source [file join $steps::root blocks halver sizing.tcl]
namespace eval steps {
    namespace import ::stats::sample_folders
}

# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

# Deviations of every sample: current label to a list of 16-entry lists
proc steps::read_samples {folders} {
    variable currents
    set result [dict create]
    foreach folder $folders {
        set path [file join $folder trim.txt]
        set groups [trim::table_of $path]
        trim::require_currents $groups $path $currents
        foreach current $currents {
            dict lappend result $current [dict get $groups $current]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

# Cells that a transition from code c switches: bit j's 2^j cells in and the
# 2^j - 1 cells of the lower bits out, j being the lowest clear bit of c.
proc steps::switched {code} {
    set bit 0
    while {($code >> $bit) & 1} {
        incr bit
    }
    return [expr {(1 << ($bit + 1)) - 1}]
}

# For each transition c to c + 1 (index c) the mean and sigma of the step in
# percent, and the spans up (code 15) and down (code 0). A sample's own ratio
# error moves both spans, so they are also taken from code 8, which is the
# range that the trim has about the untrimmed part.
proc steps::transitions {samples} {
    set rows {}
    for {set code 0} {$code < 15} {incr code} {
        set values [lmap deviations $samples {
            expr {[lindex $deviations [expr {$code + 1}]] - [lindex $deviations $code]}
        }]
        lappend rows [stats::mean_sigma $values]
    }
    set up [stats::mean_sigma [lmap deviations $samples {lindex $deviations 15}]]
    set down [stats::mean_sigma [lmap deviations $samples {expr {-[lindex $deviations 0]}}]]
    set up_mid [stats::mean_sigma [lmap deviations $samples {expr {[lindex $deviations 15] - [lindex $deviations 8]}}]]
    set down_mid [stats::mean_sigma [lmap deviations $samples {expr {[lindex $deviations 8] - [lindex $deviations 0]}}]]
    return [dict create steps $rows up $up down $down up_mid $up_mid down_mid $down_mid]
}

# The transition whose mean plus three sigma is greatest, and the one whose
# mean less three sigma is least. The first code wins a tie.
proc steps::worst {rows} {
    set high -Inf
    set low Inf
    set code 0
    foreach row $rows {
        set numbers [expr {[string is list $row] && [llength $row] == 2}]
        if {$numbers} {
            foreach value $row {
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                    set numbers 0
                }
            }
        }
        if {!$numbers || [lindex $row 1] < 0} {
            error "transition $code to [expr {$code + 1}]: '$row' is not a mean and a sigma of at least 0"
        }
        lassign $row mean sigma
        if {$mean + 3 * $sigma > $high} {
            set high [expr {$mean + 3 * $sigma}]
            set high_code $code
        }
        if {$mean - 3 * $sigma < $low} {
            set low [expr {$mean - 3 * $sigma}]
            set low_code $code
        }
        incr code
    }
    if {$code == 0} {
        error "no transitions"
    }
    return [dict create high $high high_code $high_code low $low low_code $low_code]
}

# Failure texts of one corner: a window edge crossed at three sigma
proc steps::verdict {corner current worst} {
    variable window
    lassign $window floor ceiling
    set failures {}
    if {[dict get $worst high] > $ceiling} {
        lappend failures [format "%s %s uA: code %d to %d reaches %.4f %% at three sigma, above %.3f %%" \
            $corner $current [dict get $worst high_code] [expr {[dict get $worst high_code] + 1}] \
            [dict get $worst high] $ceiling]
    }
    if {[dict get $worst low] < $floor} {
        lappend failures [format "%s %s uA: code %d to %d falls to %.4f %% at three sigma, below %.3f %%" \
            $corner $current [dict get $worst low_code] [expr {[dict get $worst low_code] + 1}] \
            [dict get $worst low] $floor]
    }
    return $failures
}

# ------------------------------------------------------------------------------
# Expected sigma
# ------------------------------------------------------------------------------

# Step and sigma of the code 7 to 8 transition from the sizing script, in
# percent, by corner and current label, at each corner's own resistor
# corner and nominal IBIAS.
proc steps::expected {names} {
    variable root
    variable ibias
    set corners {}
    foreach corner [sizing::read_corners [file join $root signoff halver.limits.toml]] {
        if {[dict get $corner name] in $names} {
            lappend corners $corner
        }
    }
    if {[llength $corners] != [llength $names]} {
        error "corners [join $names {, }]: only [llength $corners] are in the specification"
    }
    set sizes [sizing::read_sizes [file join $root blocks halver sizes.tcl]]
    set constant [dict get [sizing::characterize_units $corners] constant]
    set cases [dict get [sizing::sweep $corners [dict create c1 $sizes] trim_expected \
        [sizing::trim_conditions]] c1]
    set result [dict create]
    foreach case $cases {
        if {![dict get $case own] || abs([dict get $case ibias] - $ibias) > 1e-12} {
            continue
        }
        set step [dict get $case trim_step]
        set sigma [expr {$step * [sizing::trim_step_sigma [dict get $case trim_gm_id] $constant \
            [dict get $sizes trim_w] [dict get $sizes trim_l]] / 100.0}]
        dict set result [dict get $case corner] [format %.0f [expr {[dict get $case iin] * 1e6}]] \
            [list $step $sigma]
    }
    return $result
}

# Rows of corner, current, expected step and sigma, measured mean and sigma,
# their ratio and a failure text when the sigmas are more than a factor of 2
# apart.
proc steps::compare_sigma {measured expected} {
    set rows {}
    dict for {corner currents} $measured {
        dict for {current pair} $currents {
            if {![dict exists $expected $corner $current]} {
                error "no expected sigma for $corner at $current uA"
            }
            lassign $pair mean sigma
            lassign [dict get $expected $corner $current] step model
            if {$model <= 0} {
                error "expected sigma for $corner at $current uA is $model"
            }
            set ratio [expr {$sigma / $model}]
            set failure ""
            if {$ratio < 0.5 || $ratio > 2.0} {
                set failure [format "%s %s uA: measured sigma %.4f %% against %.4f %% expected" \
                    $corner $current $sigma $model]
            }
            lappend rows [list $corner $current $step $mean $model $sigma $ratio $failure]
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc steps::report {folders count expected} {
    variable currents
    set summary {}
    set failures {}
    set middle [dict create]
    dict for {corner folder} $folders {
        set samples [read_samples [sample_folders $folder $corner $count]]
        set rows {}
        set figures [dict create]
        foreach current $currents {
            dict set figures $current [transitions [dict get $samples $current]]
        }
        for {set code 0} {$code < 15} {incr code} {
            set row [list "$code to [expr {$code + 1}]" [switched $code]]
            foreach current $currents {
                lassign [lindex [dict get $figures $current steps] $code] mean sigma
                lappend row [format %.4f $mean] [format %.4f $sigma] [format %.4f [expr {$mean - 3 * $sigma}]] \
                    [format %.4f [expr {$mean + 3 * $sigma}]]
            }
            lappend rows $row
        }
        set header {transition cells}
        foreach current $currents {
            lappend header "mean $current (%)" "sigma $current (%)" "-3 sigma $current" "+3 sigma $current"
        }
        sizing::table "Trim steps at $corner over $count samples" $header $rows

        foreach current $currents {
            set result [dict get $figures $current]
            set worst [worst [dict get $result steps]]
            lassign [dict get $result up] up_mean up_sigma
            lassign [dict get $result down] down_mean down_sigma
            lassign [dict get $result up_mid] up_mid_mean up_mid_sigma
            lassign [dict get $result down_mid] down_mid_mean down_mid_sigma
            lassign [lindex [dict get $result steps] 7] middle_mean middle_sigma
            dict set middle $corner $current [list $middle_mean $middle_sigma]
            lappend summary [list $corner $current \
                [format "%.4f (%d to %d)" [dict get $worst low] [dict get $worst low_code] [expr {[dict get $worst low_code] + 1}]] \
                [format "%.4f (%d to %d)" [dict get $worst high] [dict get $worst high_code] [expr {[dict get $worst high_code] + 1}]] \
                [format %.4f $middle_sigma] \
                [format %.4f [expr {$up_mean - 3 * $up_sigma}]] [format %.4f [expr {$down_mean - 3 * $down_sigma}]] \
                [format %.4f [expr {$up_mid_mean - 3 * $up_mid_sigma}]] \
                [format %.4f [expr {$down_mid_mean - 3 * $down_mid_sigma}]]]
            lappend failures {*}[verdict $corner $current $worst]
        }
    }
    sizing::table "Three-sigma step window over $count samples: least and greatest step with its transition, sigma of the code 7 to 8 step, and the spans at mean less three sigma, from zero and from code 8" \
        {corner "Iin (uA)" "least (%)" "greatest (%)" "sigma 7 to 8 (%)" "span up (%)" "span down (%)" \
         "up from 8 (%)" "down to 8 (%)"} $summary

    set rows [compare_sigma $middle $expected]
    sizing::table "Code 7 to 8 step: sizing script against the samples, each corner's own resistor corner, IBIAS 10 uA" \
        {corner "Iin (uA)" "step sized (%)" "step mean (%)" "sigma sized (%)" "sigma measured (%)" ratio verdict} \
        [lmap row $rows {
            lassign $row corner current step mean model sigma ratio failure
            list $corner $current [format %.4f $step] [format %.4f $mean] [format %.4f $model] \
                [format %.4f $sigma] [format %.2f $ratio] [expr {$failure eq "" ? "ok" : "fail"}]
        }]
    foreach row $rows {
        if {[lindex $row end] ne ""} {
            lappend failures [lindex $row end]
        }
    }
    return $failures
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# Each corner's samples are in RUNS/CORNER/spec/trim, as make trim-mc leaves them.
proc steps::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh study/trim/steps.tcl RUNS SAMPLES CORNER..."
    }
    lassign $arguments runs count
    if {![string is integer -strict $count] || $count < 2} {
        error "sample count '$count' is not a whole number of at least 2"
    }
    set corners [lrange $arguments 2 end]
    set folders [dict create]
    foreach corner $corners {
        dict set folders $corner [file join $runs $corner spec trim]
    }
    set failures [report $folders $count [expected $corners]]
    if {[llength $failures]} {
        puts "\nOutside the step window at three sigma, or sigma more than a factor of 2 from the sizing script:"
        foreach failure $failures {
            puts "  $failure"
        }
    }
    return [llength $failures]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {steps::main $::argv} message]} {
        puts stderr "error: [string map {\n { }} $message]"
        exit 2
    }
    exit [expr {$message > 0}]
}
