# ------------------------------------------------------------------------------
# report.tcl   Crossing grid results as a datasheet
# ------------------------------------------------------------------------------
# Paths in the configurations are taken from the current folder, which must be
# the project's root, as for signoff itself.

namespace eval crossings {
    variable here [file dirname [file normalize [info script]]]
    variable header "row,where,value,unit,netlist"
    variable digits %.5g
}
namespace eval toml {}
source [file join [file dirname [file dirname $crossings::here]] benches halver figures.tcl]

# ------------------------------------------------------------------------------
# TOML subset
# ------------------------------------------------------------------------------
# Enough of TOML for the sign-off configurations: tables, arrays of tables,
# strings, numbers, booleans, arrays and inline tables. Anything else is
# refused with its line number.

# comment removal outside strings
proc toml::uncomment {line} {
    set quote ""
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quote eq "\"" && $char eq "\\"} {
            incr i
        } elseif {$quote ne ""} {
            if {$char eq $quote} {
                set quote ""
            }
        } elseif {$char in {\" '}} {
            set quote $char
        } elseif {$char eq "#"} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    return $line
}

# bracket depth outside strings
proc toml::depth {text} {
    set depth 0
    set quote ""
    set length [string length $text]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $text $i]
        if {$quote eq "\"" && $char eq "\\"} {
            incr i
        } elseif {$quote ne ""} {
            if {$char eq $quote} {
                set quote ""
            }
        } elseif {$char in {\" '}} {
            set quote $char
        } elseif {$char in {[ \{}} {
            incr depth
        } elseif {$char in {] \}}} {
            incr depth -1
        }
    }
    return $depth
}

proc toml::skip {text index} {
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
    return $index
}

# one value
# Returns the value and the index just after it.
proc toml::value {text index} {
    set index [toml::skip $text $index]
    set char [string index $text $index]
    if {$char eq "\""} {
        set value ""
        incr index
        while {1} {
            set char [string index $text $index]
            if {$char eq ""} {
                error "string without its closing quote"
            }
            incr index
            if {$char eq "\""} {
                return [list $value $index]
            }
            if {$char eq "\\"} {
                set escape [string index $text $index]
                incr index
                switch -- $escape {
                    n       {set char \n}
                    t       {set char \t}
                    \"      {set char \"}
                    \\      {set char \\}
                    default {error "escape \\$escape is not read"}
                }
            }
            append value $char
        }
    }
    if {$char eq "'"} {
        set end [string first ' $text [expr {$index + 1}]]
        if {$end < 0} {
            error "string without its closing quote"
        }
        return [list [string range $text [expr {$index + 1}] [expr {$end - 1}]] [expr {$end + 1}]]
    }
    if {$char eq "\["} {
        set items {}
        set index [toml::skip $text [expr {$index + 1}]]
        while {[string index $text $index] ne "\]"} {
            lassign [toml::value $text $index] item index
            lappend items $item
            set index [toml::skip $text $index]
            set char [string index $text $index]
            if {$char eq ","} {
                set index [toml::skip $text [expr {$index + 1}]]
            } elseif {$char ne "\]"} {
                error "array item followed by '$char'"
            }
        }
        return [list $items [expr {$index + 1}]]
    }
    if {$char eq "\{"} {
        set table [dict create]
        set index [toml::skip $text [expr {$index + 1}]]
        while {[string index $text $index] ne "\}"} {
            if {![regexp -start $index -indices {\A([A-Za-z0-9_-]+)\s*=} $text whole key]} {
                error "inline table entry without 'key ='"
            }
            set name [string range $text {*}$key]
            lassign [toml::value $text [expr {[lindex $whole 1] + 1}]] item index
            if {[dict exists $table $name]} {
                error "key $name given twice"
            }
            dict set table $name $item
            set index [toml::skip $text $index]
            set char [string index $text $index]
            if {$char eq ","} {
                set index [toml::skip $text [expr {$index + 1}]]
            } elseif {$char ne "\}"} {
                error "inline table entry followed by '$char'"
            }
        }
        return [list $table [expr {$index + 1}]]
    }
    if {![regexp -start $index -indices {\A[-+0-9A-Za-z_.:]+} $text span]} {
        error "no value"
    }
    set word [string range $text {*}$span]
    if {$word ni {true false} && ![regexp {^[-+]?([0-9_]+\.?[0-9_]*|\.[0-9_]+)([eE][-+]?[0-9]+)?$} $word]} {
        error "'$word' is not a string, number or boolean"
    }
    return [list [string map {_ {}} $word] [expr {[lindex $span 1] + 1}]]
}

# whole file
# The result maps each top-level key to its value, each [table] to a dict and
# each [[array]] to a list of dicts.
proc toml::load {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set document [dict create]
    set arrays {}
    set section {}
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        set number [expr {$i + 1}]
        set line [string trim [toml::uncomment [lindex $lines $i]]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]$} $line -> name]} {
            if {[dict exists $document $name] && $name ni $arrays} {
                error "$path line $number: $name is already a table"
            }
            lappend arrays $name
            dict lappend document $name [dict create]
            set section [list $name end]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]$} $line -> name]} {
            if {[dict exists $document $name]} {
                error "$path line $number: $name given twice"
            }
            dict set document $name [dict create]
            set section [list $name]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]} {
            error "$path line $number: '$line' is not read"
        }
        while {[toml::depth $text] > 0 && $i + 1 < $count} {
            incr i
            append text " " [string trim [toml::uncomment [lindex $lines $i]]]
        }
        if {[catch {toml::value $text 0} result]} {
            error "$path line $number: $result"
        }
        lassign $result value end
        if {[string trim [string range $text $end end]] ne ""} {
            error "$path line $number: '[string trim [string range $text $end end]]' after the value"
        }

        if {[llength $section] == 0} {
            set table $document
        } elseif {[llength $section] == 1} {
            set table [dict get $document [lindex $section 0]]
        } else {
            set table [lindex [dict get $document [lindex $section 0]] end]
        }
        if {[dict exists $table $key]} {
            error "$path line $number: $key given twice"
        }
        dict set table $key $value
        if {[llength $section] == 0} {
            set document $table
        } elseif {[llength $section] == 1} {
            dict set document [lindex $section 0] $table
        } else {
            set entries [dict get $document [lindex $section 0]]
            lset entries end $table
            dict set document [lindex $section 0] $entries
        }
    }
    return $document
}

# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

# configuration with its includes
# Included corners, benches and rows come first. Each corner and row keeps the
# file it was read from, so a limits file included twice counts once.
proc crossings::config {path {trail {}}} {
    set path [file normalize $path]
    if {$path in $trail} {
        error "$path includes itself"
    }
    set document [toml::load $path]
    set config [dict create corner {} bench {} spec {}]
    if {[dict exists $document include]} {
        foreach included [dict get $document include] {
            set inner [crossings::config $included [list {*}$trail $path]]
            foreach key {corner bench spec} {
                dict set config $key [list {*}[dict get $config $key] {*}[dict get $inner $key]]
            }
        }
    }
    if {[dict exists $document bench]} {
        dict set config bench [list {*}[dict get $config bench] {*}[dict get $document bench]]
    }
    foreach key {corner spec} {
        if {[dict exists $document $key]} {
            foreach entry [dict get $document $key] {
                dict set entry source $path
                dict lappend config $key $entry
            }
        }
    }
    return $config
}

proc crossings::field {entry key what} {
    if {![dict exists $entry $key]} {
        error "$what has no $key"
    }
    return [dict get $entry $key]
}

# benches of the study
proc crossings::benches {config} {
    set names {}
    foreach bench [dict get $config bench] {
        set name [crossings::field $bench name "a bench"]
        if {$name in $names} {
            error "bench $name given twice"
        }
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "no benches"
    }
    return $names
}

# crossing grid
# Every corner away from the typical process is a case. Their process,
# passives, temperatures and supplies must cross completely, each case once.
proc crossings::grid {config} {
    set cases {}
    set names {}
    foreach corner [dict get $config corner] {
        set name [crossings::field $corner name "a corner"]
        if {$name in $names} {
            error "corner $name given twice"
        }
        lappend names $name
        set process [crossings::field $corner process "corner $name"]
        if {$process eq "tt"} {
            continue
        }
        set res [crossings::field $corner res "corner $name"]
        set cap [crossings::field $corner cap "corner $name"]
        if {$res ne $cap} {
            error "corner $name has res $res and cap $cap, the passives must match"
        }
        set temp [figures::number [crossings::field $corner temp "corner $name"] "corner $name temp"]
        set vdd [figures::number [crossings::field $corner vdd "corner $name"] "corner $name vdd"]
        lappend cases [dict create name $name process $process passives $res \
            temp [format %g $temp] vdd [format %g $vdd] source [crossings::field $corner source "corner $name"]]
    }
    if {[llength $cases] == 0} {
        error "no corner away from tt"
    }

    set axes {process passives temp vdd}
    set size 1
    foreach axis $axes {
        set levels($axis) [lsort -unique [lmap case $cases {dict get $case $axis}]]
        set size [expr {$size * [llength $levels($axis)]}]
    }
    set seen [dict create]
    foreach case $cases {
        set key [lmap axis $axes {dict get $case $axis}]
        if {[dict exists $seen $key]} {
            error "corners [dict get $seen $key] and [dict get $case name] are the same case ([join $key {, }])"
        }
        dict set seen $key [dict get $case name]
    }
    if {[dict size $seen] != $size} {
        set missing {}
        foreach process $levels(process) {
            foreach passives $levels(passives) {
                foreach temp $levels(temp) {
                    foreach vdd $levels(vdd) {
                        if {![dict exists $seen [list $process $passives $temp $vdd]]} {
                            lappend missing "$process $passives $temp C $vdd V"
                        }
                    }
                }
            }
        }
        error "the grid lacks [join $missing {, }]"
    }
    lsort -command crossings::order $cases
}

proc crossings::order {first second} {
    foreach axis {process passives} {
        set compare [string compare [dict get $first $axis] [dict get $second $axis]]
        if {$compare != 0} {
            return $compare
        }
    }
    foreach axis {temp vdd} {
        set difference [expr {[dict get $first $axis] - [dict get $second $axis]}]
        if {$difference != 0} {
            return [expr {$difference < 0 ? -1 : 1}]
        }
    }
    return 0
}

# figure name split
proc crossings::figure_parts {figure where} {
    if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} $figure -> bench name]} {
        error "$where: figure '$figure' is not BENCH.NAME"
    }
    list $bench $name
}

# figures the study records
# Maps each row name of the study to its bench and figure name.
proc crossings::recorded {config benches} {
    set recorded [dict create]
    foreach row [dict get $config spec] {
        set name [crossings::field $row name "a row"]
        set figure [crossings::field $row figure "row $name"]
        lassign [crossings::figure_parts $figure "row $name"] bench figure
        if {$bench ni $benches} {
            continue
        }
        if {[dict exists $recorded $name]} {
            error "row $name given twice"
        }
        dict set recorded $name [list $bench $figure]
    }
    return $recorded
}

# limits of every figure
# A figure takes the largest min and the smallest max over all rows on it.
# Rows of benches outside the study are left out.
proc crossings::limits {configs benches} {
    set limits [dict create]
    set counted {}
    foreach config $configs {
        foreach row [dict get $config spec] {
            set name [crossings::field $row name "a row"]
            set key [list [dict get $row source] $name]
            if {$key in $counted} {
                continue
            }
            lappend counted $key
            lassign [crossings::figure_parts [crossings::field $row figure "row $name"] "row $name"] bench figure
            if {$bench ni $benches} {
                continue
            }
            if {![dict exists $limits $bench $figure]} {
                dict set limits $bench $figure [dict create min {} max {} unit {}]
            }
            set limit [dict get $limits $bench $figure]
            foreach bound {min max} {
                if {![dict exists $row $bound]} {
                    continue
                }
                set value [figures::number [dict get $row $bound] "row $name $bound"]
                set old [dict get $limit $bound]
                if {$old eq ""} {
                    dict set limit $bound $value
                } elseif {$bound eq "min"} {
                    dict set limit min [expr {max($old, $value)}]
                } else {
                    dict set limit max [expr {min($old, $value)}]
                }
            }
            if {[dict get $limit unit] eq "" && [dict exists $row unit]} {
                dict set limit unit [dict get $row unit]
            }
            dict set limits $bench $figure $limit
        }
    }
    return $limits
}

proc crossings::limited {limits bench figure} {
    if {![dict exists $limits $bench $figure]} {
        return 0
    }
    expr {[dict get $limits $bench $figure min] ne "" || [dict get $limits $bench $figure max] ne ""}
}

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

# SPICE number with its scale letter
proc crossings::spice {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> number scale]} {
        error "$where: '$text' is not a SPICE number"
    }
    set value [figures::number $number $where]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# IBIAS key, in uA
proc crossings::microamps {text where} {
    format %g [expr {[crossings::spice $text $where] * 1e6}]
}

# command that made a bench's run
# The IBIAS values come from its --at option, so a value the run left out is
# found missing.
proc crossings::command {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    if {$text eq "" || [llength [split $text \n]] != 1} {
        error "$path must hold exactly one command line"
    }
    set words [regexp -all -inline {\S+} $text]
    if {[lrange $words 0 1] ne {signoff sim}} {
        error "$path: '$text' is not a signoff sim command"
    }
    set currents {}
    foreach word [lrange $words 2 end] previous [lrange $words 1 end-1] {
        if {$previous eq "--at" && [regexp {^ibias=(.+)$} $word -> list]} {
            if {[llength $currents]} {
                error "$path: IBIAS is swept twice"
            }
            foreach item [split $list ,] {
                lappend currents [crossings::microamps $item "$path, IBIAS"]
            }
        }
    }
    if {[llength $currents] == 0} {
        error "$path: the command has no '--at ibias=...'"
    }
    if {[llength [lsort -unique $currents]] != [llength $currents]} {
        error "$path: an IBIAS value is repeated"
    }
    list $text [lsort -real $currents]
}

# one bench's values.csv
# Returns a dict of netlist names and of values by corner, IBIAS and figure.
proc crossings::values {path bench recorded names currents} {
    variable header
    if {![file isfile $path]} {
        error "$path not found"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {[string trimright [lindex $lines 0] \r] ne $header} {
        error "$path line 1: '[lindex $lines 0]' is not the header '$header'"
    }

    set values [dict create]
    set netlists {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        set where "$path line $number"
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$where: '$line' is not $header"
        }
        lassign $fields row place text unit netlist
        if {![dict exists $recorded $row]} {
            error "$where: row '$row' is not a row of the study"
        }
        lassign [dict get $recorded $row] owner figure
        if {$owner ne $bench} {
            error "$where: row $row belongs to bench $owner, not $bench"
        }
        set words [regexp -all -inline {\S+} $place]
        set corner [lindex $words 0]
        if {$corner ni $names} {
            error "$where: '$corner' is not a case of the grid"
        }
        set current ""
        foreach word [lrange $words 1 end] {
            if {![regexp {^ibias=(.+)$} $word -> setting] || $current ne ""} {
                error "$where: '$place' is not 'CORNER ibias=VALUE'"
            }
            set current [crossings::microamps $setting "$where, IBIAS"]
        }
        if {$current eq ""} {
            error "$where: '$place' has no IBIAS"
        }
        if {$current ni $currents} {
            error "$where: IBIAS $current uA was not asked for by the command"
        }
        if {![regexp {^[A-Za-z0-9_]+$} $netlist]} {
            error "$where: netlist '$netlist' is not a name"
        }
        set value [figures::number $text "$where, $row"]
        if {[dict exists $values $corner $current $figure]
            && [dict get $values $corner $current $figure] != $value} {
            error "$where: $figure at $corner ibias=${current}u given twice with different values"
        }
        dict set values $corner $current $figure $value
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }

    # completeness
    set figures {}
    foreach {row pair} $recorded {
        lassign $pair owner figure
        if {$owner eq $bench && $figure ni $figures} {
            lappend figures $figure
        }
    }
    foreach corner $names {
        foreach current $currents {
            if {![dict exists $values $corner $current]} {
                error "$path: no values at $corner ibias=${current}u"
            }
            foreach figure $figures {
                if {![dict exists $values $corner $current $figure]} {
                    error "$path: $figure missing at $corner ibias=${current}u"
                }
            }
        }
    }
    if {[llength $netlists] != 1} {
        error "$path: values from netlists [join $netlists { and }], not one"
    }
    dict create values $values netlist [lindex $netlists 0] figures $figures
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc crossings::limit_text {limit} {
    set min [dict get $limit min]
    set max [dict get $limit max]
    set unit [dict get $limit unit]
    set suffix [expr {$unit eq "" ? "" : " $unit"}]
    if {$min ne "" && $max ne ""} {
        return "[format %g $min] to [format %g $max]$suffix"
    }
    if {$min ne ""} {
        return "at least [format %g $min]$suffix"
    }
    return "at most [format %g $max]$suffix"
}

# value as printed in a table
# A value that rounds onto a bound it does not equal is printed in full, so a
# near miss never reads as the limit itself.
proc crossings::shown {value limit} {
    variable digits
    set text [format $digits $value]
    foreach bound {min max} {
        set edge [dict get $limit $bound]
        if {$edge ne "" && $text == $edge && $value != $edge} {
            return [format %.10g $value]
        }
    }
    return $text
}

proc crossings::misses {limit value} {
    set min [dict get $limit min]
    set max [dict get $limit max]
    expr {($min ne "" && $value < $min) || ($max ne "" && $value > $max)}
}

# list-table
proc crossings::table {rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row $rows {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

proc crossings::count {number noun} {
    if {$number == 1} {
        return "1 $noun"
    }
    return "$number [expr {[string match *s $noun] ? "${noun}es" : "${noun}s"}]"
}

# paragraph wrapped at 100 columns
proc crossings::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return "[join $lines \n]\n\n"
}

proc crossings::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n\n"
}

proc crossings::case_cells {case current} {
    list [dict get $case name] [dict get $case process] [dict get $case passives] \
        [dict get $case temp] [dict get $case vdd] $current
}

proc crossings::sentence_list {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# whole report
# Every input is read and checked before the document is written, so a
# refused run leaves the previous document in place.
proc crossings::report {study own runs output} {
    variable digits
    set config [crossings::config $study]
    set benches [crossings::benches $config]
    set cases [crossings::grid $config]
    set names [lmap case $cases {dict get $case name}]
    set recorded [crossings::recorded $config $benches]
    set limits [crossings::limits [list $config [crossings::config $own]] $benches]

    # every limited figure must be recorded
    dict for {bench figures} $limits {
        dict for {figure limit} $figures {
            if {![crossings::limited $limits $bench $figure]} {
                continue
            }
            if {[list $bench $figure] ni [dict values $recorded]} {
                error "$bench.$figure has a limit but no row of $study records it"
            }
        }
    }

    # runs
    set runs_read [dict create]
    set commands {}
    set times {}
    set currents {}
    set netlists {}
    foreach bench $benches {
        set folder [file join $runs $bench]
        if {![file isdirectory $folder]} {
            error "$folder not found"
        }
        lassign [crossings::command [file join $folder command]] text bench_currents
        if {[llength $currents] && $bench_currents ne $currents} {
            error "$folder: IBIAS [join $bench_currents {, }] uA, other benches [join $currents {, }] uA"
        }
        set currents $bench_currents
        lappend commands $text
        set csv [file join $folder spec values.csv]
        dict set runs_read $bench [crossings::values $csv $bench $recorded $names $currents]
        lappend times [file mtime $csv]
        set netlist [dict get $runs_read $bench netlist]
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }

    # header
    set first [clock format [tcl::mathfunc::min {*}$times] -gmt 1 -format %Y-%m-%d]
    set last [clock format [tcl::mathfunc::max {*}$times] -gmt 1 -format %Y-%m-%d]
    set dates [expr {$first eq $last ? "on $first" : "from $first to $last"}]
    switch -- $netlists {
        schematic {set netlist_text "the schematic netlist, not the extracted layout"}
        layout    {set netlist_text "the netlist extracted from the layout"}
        default   {set netlist_text "the [join $netlists { and }] netlists"}
    }

    set title "[string totitle [file rootname [file tail $study]]] crossings"
    set text ".. This file is generated by study/crossings/report.tcl and is not edited by hand.\n\n"
    append text [string repeat = [string length $title]] \n $title \n [string repeat = [string length $title]] \n\n
    append text [crossings::paragraph "This document is generated by study/crossings/report.tcl from the\
        runs made $dates (UTC, from the times of their values.csv files) on $netlist_text.\
        The runs were made by these commands."]
    append text "::\n\n"
    foreach command $commands {
        append text "   $command\n"
    }
    append text \n

    # grid
    set section 1
    set levels {}
    foreach axis {process passives temp vdd} {
        dict set levels $axis [lsort -unique [lmap case $cases {dict get $case $axis}]]
    }
    set included [lmap case $cases {
        if {[dict get $case source] eq [file normalize $study]} continue
        dict get $case name
    }]
    set signed ""
    if {[llength $included] == 1} {
        set signed "The case $included is also a corner of the specification, which is signed off."
    } elseif {[llength $included] > 1} {
        set signed "The cases [crossings::sentence_list $included] are also corners of the specification,\
            which are signed off."
    }
    append text [crossings::heading "$section Grid" =]
    append text [crossings::paragraph "The block is run at every crossing of process\
        [crossings::sentence_list [dict get $levels process]],\
        [crossings::sentence_list [dict get $levels passives]] passives,\
        temperatures of [crossings::sentence_list [dict get $levels temp]] C and\
        supplies of [crossings::sentence_list [dict get $levels vdd]] V, [crossings::count [llength $cases] case] in all,\
        each at IBIAS of [crossings::sentence_list $currents] uA.\
        The passives are the resistor and capacitor corner together.\
        $signed\
        The limit of a figure is the tightest over every row on it in $own, $study and the files they include.\
        A value outside its limit is marked (miss)."]

    # bench tables
    set misses {}
    foreach bench $benches {
        incr section
        set figures [lmap figure [dict get $runs_read $bench figures] {
            if {![crossings::limited $limits $bench $figure]} continue
            set figure
        }]
        append text [crossings::heading "$section $bench bench" =]
        if {[llength $figures] == 0} {
            append text [crossings::paragraph "No figure of the $bench bench has a limit."]
            continue
        }
        append text [crossings::paragraph "The table below gives every $bench figure that has a limit,\
            at each case and IBIAS."]
        set head {Case Process Passives {Temperature (C)} {VDD (V)} {IBIAS (uA)}}
        foreach figure $figures {
            lappend head "$figure, [crossings::limit_text [dict get $limits $bench $figure]]"
        }
        set rows [list $head]
        foreach case $cases {
            foreach current $currents {
                set row [crossings::case_cells $case $current]
                foreach figure $figures {
                    set limit [dict get $limits $bench $figure]
                    set value [dict get $runs_read $bench values [dict get $case name] $current $figure]
                    set cell [crossings::shown $value $limit]
                    if {[crossings::misses $limit $value]} {
                        append cell " (miss)"
                        lappend misses [list [dict get $case name] $current $bench.$figure \
                            [format %.10g $value] [crossings::limit_text $limit]]
                    }
                    lappend row $cell
                }
                lappend rows $row
            }
        }
        append text [crossings::table $rows] \n
    }

    # figures without a limit
    set rows [list {Figure Unit Least {Least at} Greatest {Greatest at}}]
    foreach bench $benches {
        foreach figure [dict get $runs_read $bench figures] {
            if {[crossings::limited $limits $bench $figure]} {
                continue
            }
            set least ""
            set greatest ""
            foreach case $cases {
                foreach current $currents {
                    set value [dict get $runs_read $bench values [dict get $case name] $current $figure]
                    set place "[dict get $case name], ${current} uA"
                    if {$least eq "" || $value < [lindex $least 0]} {
                        set least [list $value $place]
                    }
                    if {$greatest eq "" || $value > [lindex $greatest 0]} {
                        set greatest [list $value $place]
                    }
                }
            }
            set unit ""
            if {[dict exists $limits $bench $figure]} {
                set unit [dict get $limits $bench $figure unit]
            }
            lappend rows [list $bench.$figure $unit [format $digits [lindex $least 0]] [lindex $least 1] \
                [format $digits [lindex $greatest 0]] [lindex $greatest 1]]
        }
    }
    incr section
    append text [crossings::heading "$section Figures without a limit" =]
    if {[llength $rows] == 1} {
        append text [crossings::paragraph "Every figure recorded has a limit."]
    } else {
        append text [crossings::paragraph "The table below gives the least and the greatest value of each\
            figure without a limit, over every case and IBIAS, with the case where it occurs."]
        append text [crossings::table $rows] \n
    }

    # misses
    incr section
    append text [crossings::heading "$section Misses" =]
    if {[llength $misses] == 0} {
        append text [string trimright [crossings::paragraph "Every value meets its limit at every case and IBIAS."]] \n
    } else {
        if {[llength $misses] == 1} {
            append text [crossings::paragraph "One value misses its limit. The table below gives it."]
        } else {
            append text [crossings::paragraph "The table below lists the [llength $misses] values\
                that miss their limits."]
        }
        append text [crossings::table [list {Case {IBIAS (uA)} Figure Value Limit} {*}$misses]]
    }

    # write
    set partial $output.partial
    set handle [open $partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $partial $output
    return "$output: [crossings::count [llength $cases] case], [crossings::count [llength $currents] {IBIAS value}],\
        [crossings::count [llength $misses] miss]"
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc crossings::usage {} {
    error "usage: report.tcl corners CONFIG | benches CONFIG | report CONFIG OWN_CONFIG RUNS OUTPUT"
}

proc crossings::main {arguments} {
    set mode [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    switch -- $mode {
        corners {
            if {[llength $rest] != 1} crossings::usage
            puts [join [lmap case [crossings::grid [crossings::config {*}$rest]] {dict get $case name}] ,]
        }
        benches {
            if {[llength $rest] != 1} crossings::usage
            puts [crossings::benches [crossings::config {*}$rest]]
        }
        report {
            if {[llength $rest] != 4} crossings::usage
            puts [crossings::report {*}$rest]
        }
        default crossings::usage
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    figures::main {crossings::main $::argv}
}
