# ------------------------------------------------------------------------------
# headroom.tcl   Sizing levels against the dc bench at tt
# ------------------------------------------------------------------------------
namespace eval headroom {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # input currents in uA, both outputs at 0.7 V
    variable currents {200 100}
    variable out_low  0.7

    # accepted difference in volts
    variable tolerance 0.010
}
source [file join $headroom::root benches halver figures.tcl]
source [file join $headroom::root blocks halver sizing.tcl]

# names of the compared levels, in print order
proc headroom::names {} {
    variable currents
    set names {}
    foreach current $currents {
        lappend names in_${current}_v na_in_${current}_v
    }
    return $names
}

# ------------------------------------------------------------------------------
# dc bench
# ------------------------------------------------------------------------------

# The bench log holds other lines as well, so only lines that start with one
# of the names are read, and each must be 'name = number' exactly once.
proc headroom::measured {path} {
    set wanted [names]
    set found [dict create]
    foreach pair [figures::lines $path] {
        lassign $pair number line
        if {![regexp {^(\w+)\M} $line -> name] || $name ni $wanted} {
            continue
        }
        if {![regexp {^\w+\s*=\s*(\S+)$} $line -> text]} {
            error "$path line $number: '$line' is not '$name = number'"
        }
        if {[dict exists $found $name]} {
            error "$path line $number: $name given twice"
        }
        dict set found $name [figures::number $text "$path line $number, $name"]
    }
    figures::require $found $wanted $path
    return [dict create {*}[concat {*}[lmap name $wanted {list $name [dict get $found $name]}]]]
}

# ------------------------------------------------------------------------------
# Sizing deck
# ------------------------------------------------------------------------------

# The sizing script's operating point at tt with typical passives and IBIAS
# 10 uA, on the sizes in sizes.tcl
proc headroom::sized {} {
    variable root
    variable currents
    variable out_low
    set sizing::build [file join $root build second headroom]
    set sizes [sizing::read_sizes [file join $root blocks halver sizes.tcl]]
    set corners [sizing::read_corners [file join $root signoff halver.limits.toml]]
    set tt [sizing::find_corner $corners tt]
    set conditions [lmap current $currents {list [expr {$current * 1e-6}] $out_low}]
    set cases [sizing::operating_point $tt typical $sizes $conditions]
    return [levels $cases]
}

# levels by name from sizing cases
proc headroom::levels {cases} {
    variable currents
    set levels [dict create]
    foreach case $cases {
        foreach key {iin in unit_vds} {
            if {![dict exists $case $key]} {
                error "sizing case without $key"
            }
            if {![figures::finite [dict get $case $key]]} {
                error "sizing case $key is '[dict get $case $key]', not a number"
            }
        }
        set label [format %.0f [expr {[dict get $case iin] * 1e6}]]
        if {[dict exists $levels in_${label}_v]} {
            error "sizing cases give $label uA twice"
        }
        dict set levels in_${label}_v [dict get $case in]
        dict set levels na_in_${label}_v [dict get $case unit_vds]
    }
    figures::require $levels [names] "sizing cases"
    return [dict create {*}[concat {*}[lmap name [names] {list $name [dict get $levels $name]}]]]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# rows of name, sizing, bench, difference and failure
proc headroom::compare {sized bench} {
    variable tolerance
    figures::require $sized [names] "sizing levels"
    figures::require $bench [names] "dc bench"
    set rows {}
    foreach name [names] {
        set expected [dict get $sized $name]
        set measured [dict get $bench $name]
        set difference [expr {$measured - $expected}]
        set failure ""
        if {abs($difference) > $tolerance} {
            set failure [format "%s: bench %.4f V against sizing %.4f V, %.1f mV apart, limit %.0f mV" \
                $name $measured $expected [expr {1e3 * abs($difference)}] [expr {1e3 * $tolerance}]]
        }
        lappend rows [list $name $expected $measured $difference $failure]
    }
    return $rows
}

proc headroom::check {rows} {
    figures::fail_on $rows "sizing and dc bench differ"
}

proc headroom::print {rows} {
    set lines [lmap row $rows {
        lassign $row name expected measured difference failure
        list $name [format %.4f $expected] [format %.4f $measured] \
            [format %.1f [expr {1e3 * $difference}]] [expr {$failure eq "" ? "ok" : "fail"}]
    }]
    sizing::table "V(IN) and NA - IN at tt, both outputs at 0.7 V, IBIAS 10 uA: sizing deck against the dc bench" \
        {figure "sizing (V)" "bench (V)" "difference (mV)" verdict} $lines
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc headroom::folder {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh study/second/headroom.tcl DC_FOLDER"
    }
    set folder [lindex $arguments 0]
    if {![file isdirectory $folder]} {
        error "folder $folder not found"
    }
    return $folder
}

# The bench log is read before ngspice starts, so a bad log fails at once.
proc headroom::run {folder} {
    set bench [measured [file join $folder run.log]]
    set rows [compare [sized] $bench]
    print $rows
    check $rows
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    figures::main {headroom::run [headroom::folder $::argv]}
}
