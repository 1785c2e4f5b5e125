# ------------------------------------------------------------------------------
# trim.tcl   Trim bench against the hand calculation at tt
# ------------------------------------------------------------------------------
namespace eval trim_hand {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # currents in uA and codes compared
    variable currents {200 100}
    variable codes    {0 8 15}
    variable cells    16

    # accepted bench against hand
    variable tolerance 0.05
    variable middle    0.01
}
source [file join $trim_hand::root blocks halver sizing.tcl]
source [file join $trim_hand::root benches halver trim.tcl]

# ------------------------------------------------------------------------------
# Hand values
# ------------------------------------------------------------------------------

# deviation Ia/Ib - 1 in percent at one code
# Ia + Ib stays at Iin because the cells draw from the input itself, so only
# Ia - Ib = (2c - 16) I1 moves with the code.
proc trim_hand::deviation {code cell iin} {
    variable cells
    set moved [expr {(2.0 * $code - $cells) * $cell}]
    set ib [expr {($iin - $moved) / 2.0}]
    if {$ib <= 0} {
        error [format "code %d: Ib is %.6g A with a cell current of %.6g A at %.6g A in" \
            $code $ib $cell $iin]
    }
    expr {100.0 * $moved / $ib}
}

# hand deviations by current label and code, from sizing cases
proc trim_hand::hand {cases} {
    variable codes
    set hand [dict create]
    foreach case $cases {
        foreach name {iin trim_cell} {
            if {![dict exists $case $name]} {
                error "sizing case without $name"
            }
            if {![figures::finite [dict get $case $name]] || [dict get $case $name] <= 0} {
                error "sizing case $name is '[dict get $case $name]', not a positive number"
            }
        }
        set iin [dict get $case iin]
        set label [format %.0f [expr {$iin * 1e6}]]
        if {[dict exists $hand $label]} {
            error "sizing cases give $label uA twice"
        }
        foreach code $codes {
            dict set hand $label $code [deviation $code [dict get $case trim_cell] $iin]
        }
    }
    return $hand
}

# cell current of the sizing deck at tt, code 8, 1.1 V outputs and nominal IBIAS
proc trim_hand::cell_cases {} {
    variable root
    set sizing::build [file join $root build second trim_cell]
    set sizes [sizing::read_sizes [file join $root blocks halver sizes.tcl]]
    set corners [sizing::read_corners [file join $root signoff halver.limits.toml]]
    set corner [sizing::find_corner $corners tt]
    set conditions [lmap condition [sizing::trim_conditions] {
        if {[lindex $condition 3] != $sizing::bias_current} continue
        set condition
    }]
    set cases [sizing::sweep [list $corner] [dict create c1 $sizes] second_trim $conditions own]
    return [dict get $cases c1]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# bench deviations by current label and code
proc trim_hand::by_code {groups} {
    set bench [dict create]
    dict for {label deviations} $groups {
        set code 0
        foreach deviation $deviations {
            dict set bench $label $code $deviation
            incr code
        }
    }
    return $bench
}

proc trim_hand::entry {values side label code} {
    if {![dict exists $values $label]} {
        error "$side: no $label uA"
    }
    if {![dict exists $values $label $code]} {
        error "$side: no code $code at $label uA"
    }
    set value [dict get $values $label $code]
    if {![figures::finite $value]} {
        error "$side: code $code at $label uA is '$value', not a number"
    }
    return $value
}

# rows of current, code, hand, bench, difference and failure
# Every entry is read before any is judged, so a missing code is an error
# and never a pass.
proc trim_hand::compare {hand bench} {
    variable currents
    variable codes
    variable cells
    variable tolerance
    variable middle
    set pairs {}
    foreach label $currents {
        foreach code $codes {
            lappend pairs [list $label $code [entry $hand hand $label $code] \
                [entry $bench bench $label $code]]
        }
    }

    set rows {}
    foreach pair $pairs {
        lassign $pair label code expected measured
        set where "$label uA code $code"
        set failure ""
        if {2 * $code == $cells} {
            if {abs($measured) > $middle} {
                set failure [format "%s: bench %.6g %% is beyond %.6g %%" $where $measured $middle]
            }
        } elseif {$expected * $measured <= 0} {
            set failure [format "%s: bench %.6g %% against hand %.6g %%, not the same sign" \
                $where $measured $expected]
        } elseif {abs($measured - $expected) > $tolerance * abs($expected)} {
            set failure [format "%s: bench %.6g %% is %.3g %% off hand %.6g %%, limit %.3g %%" \
                $where $measured [expr {100 * abs($measured / $expected - 1)}] $expected \
                [expr {100 * $tolerance}]]
        }
        lappend rows [list $label $code $expected $measured [expr {$measured - $expected}] $failure]
    }
    return $rows
}

proc trim_hand::check {rows} {
    figures::fail_on $rows "bench and hand differ"
}

proc trim_hand::print {title rows} {
    set lines [lmap row $rows {
        lassign $row label code expected measured difference failure
        list $label $code [format %.5f $expected] [format %.5f $measured] \
            [format %.5f $difference] [expr {$failure eq "" ? "ok" : "fail"}]
    }]
    sizing::table $title {"Iin (uA)" code "hand (%)" "bench (%)" "difference (%)" verdict} $lines
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc trim_hand::folder {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh study/second/trim.tcl TRIM_FOLDER"
    }
    set folder [lindex $arguments 0]
    if {![file isdirectory $folder]} {
        error "folder $folder not found"
    }
    return $folder
}

# The bench file is read before ngspice starts, so a bad file fails at once.
proc trim_hand::run {folder} {
    set groups [trim::table_of [file join $folder trim.txt]]
    set cases [cell_cases]
    set rows [compare [hand $cases] [by_code $groups]]
    set cells [join [lmap case $cases {
        format "%.2f nA at %.0f uA" [expr {[dict get $case trim_cell] * 1e9}] \
            [expr {[dict get $case iin] * 1e6}]
    }] " and "]
    print "Trim deviation Ia/Ib - 1 at tt: hand value from a cell current of $cells against the trim bench" $rows
    check $rows
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    figures::main {trim_hand::run [trim_hand::folder $::argv]}
}
