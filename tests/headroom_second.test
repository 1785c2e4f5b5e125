# ------------------------------------------------------------------------------
# headroom_second.test   Sizing levels against the dc bench at tt
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root study second headroom.tcl]
set case_root [file join $root tests cases headroom_second]
set scratch [file join $root build tests headroom_second]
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

# case folder
# The dc logs are kept as run_log.txt because git ignores *.log. Each case is
# copied into a folder of its own with the log as run.log.
proc folder {name} {
    global case_root scratch
    set source [file join $case_root $name]
    if {![file isdirectory $source]} {
        error "case $source not found"
    }
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    if {[file exists [file join $source run_log.txt]]} {
        file copy [file join $source run_log.txt] [file join $folder run.log]
    }
    return $folder
}

proc log_of {name} {
    file join [folder $name] run.log
}

# levels of the good case
set sized [dict create in_200_v 0.1501 na_in_200_v 0.2379 in_100_v 0.1833 na_in_100_v 0.2336]

proc shifted {name millivolts} {
    global sized
    dict set bench $name [expr {[dict get $sized $name] + $millivolts / 1e3}]
    return [dict merge $sized $bench]
}

proc verdicts {rows} {
    lmap row $rows {expr {[lindex $row end] eq "" ? "ok" : "fail"}}
}

# ------------------------------------------------------------------------------
# dc bench log
# ------------------------------------------------------------------------------

test log-good {the four levels are read among the other lines, in order} -body {
    headroom::measured [log_of good]
} -result {in_200_v 0.1501 na_in_200_v 0.2379 in_100_v 0.1833 na_in_100_v 0.2336}

test log-missing {a log without one level fails} -body {
    headroom::measured [log_of missing]
} -returnCodes error -match glob -result {*run.log: missing na_in_100_v}

test log-garbled {a garbled level fails} -body {
    headroom::measured [log_of garbled]
} -returnCodes error -match glob -result {*run.log line 1, in_200_v: '1.5e-0x1' is not a number}

test log-twice {a level given twice fails} -body {
    headroom::measured [log_of twice]
} -returnCodes error -match glob -result {*run.log line 4: in_100_v given twice}

test log-bad-line {a level line with a unit fails} -body {
    headroom::measured [log_of bad_line]
} -returnCodes error -match glob -result {*run.log line 1: 'in_200_v = 0.150 V' is not 'in_200_v = number'}

test log-nan {a nan level fails} -body {
    headroom::measured [log_of nan]
} -returnCodes error -match glob -result {*na_in_200_v: 'nan' is not a number}

test log-empty {an empty log fails} -body {
    headroom::measured [log_of empty]
} -returnCodes error -match glob -result {*run.log is empty}

test log-absent {a folder without its log fails} -body {
    headroom::measured [log_of no_log]
} -returnCodes error -match glob -result {*run.log not found}

# ------------------------------------------------------------------------------
# Sizing cases
# ------------------------------------------------------------------------------

proc sizing_case {iin in vds} {
    dict create corner tt res typical iin $iin vout 0.7 in $in unit_vds $vds
}

test levels-both {levels by name from the two sizing cases, in either order} -body {
    set cases [list [sizing_case 200e-6 0.1501 0.2379] [sizing_case 100e-6 0.1833 0.2336]]
    list [headroom::levels $cases] [expr {[headroom::levels [lreverse $cases]] eq [headroom::levels $cases]}]
} -result {{in_200_v 0.1501 na_in_200_v 0.2379 in_100_v 0.1833 na_in_100_v 0.2336} 1}

test levels-one {a single input current fails} -body {
    headroom::levels [list [sizing_case 200e-6 0.1501 0.2379]]
} -returnCodes error -result {sizing cases: missing in_100_v, na_in_100_v}

test levels-twice {two cases at one current fail} -body {
    headroom::levels [list [sizing_case 200e-6 0.1501 0.2379] [sizing_case 200e-6 0.1502 0.2379]]
} -returnCodes error -result {sizing cases give 200 uA twice}

test levels-garbled {a garbled sizing level fails} -body {
    headroom::levels [list [sizing_case 200e-6 0.1501 0.2379] [sizing_case 100e-6 0.1833 nan]]
} -returnCodes error -result {sizing case unit_vds is 'nan', not a number}

test levels-no-vds {a sizing case without its unit Vds fails} -body {
    headroom::levels [list [dict remove [sizing_case 200e-6 0.1501 0.2379] unit_vds]]
} -returnCodes error -result {sizing case without unit_vds}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

test compare-equal {equal levels pass} -body {
    set rows [headroom::compare $sized $sized]
    list [lmap row $rows {lindex $row 0}] [verdicts $rows]
} -result {{in_200_v na_in_200_v in_100_v na_in_100_v} {ok ok ok ok}}

test compare-in-under {IN 9.9 mV apart passes, either sign} -body {
    concat [verdicts [headroom::compare $sized [shifted in_200_v 9.9]]] \
        [verdicts [headroom::compare $sized [shifted in_200_v -9.9]]]
} -result {ok ok ok ok ok ok ok ok}

test compare-in-over {IN 10.1 mV apart fails, either sign} -body {
    concat [verdicts [headroom::compare $sized [shifted in_100_v 10.1]]] \
        [verdicts [headroom::compare $sized [shifted in_100_v -10.1]]]
} -result {ok ok fail ok ok ok fail ok}

test compare-vds-under {NA - IN 9.9 mV apart passes} -body {
    verdicts [headroom::compare $sized [shifted na_in_100_v 9.9]]
} -result {ok ok ok ok}

test compare-vds-over {NA - IN 10.1 mV apart fails, either sign} -body {
    concat [verdicts [headroom::compare $sized [shifted na_in_200_v 10.1]]] \
        [verdicts [headroom::compare $sized [shifted na_in_200_v -10.1]]]
} -result {ok fail ok ok ok fail ok ok}

test compare-message {the check names every figure that is off} -body {
    set bench [dict merge [shifted in_200_v 12.0] [dict create na_in_100_v 0.2200]]
    headroom::check [headroom::compare $sized $bench]
} -returnCodes error -result {sizing and dc bench differ: in_200_v: bench 0.1621 V against sizing 0.1501 V, 12.0 mV apart, limit 10 mV; na_in_100_v: bench 0.2200 V against sizing 0.2336 V, 13.6 mV apart, limit 10 mV}

test compare-missing {a bench without one level fails before any comparison} -body {
    headroom::compare $sized [dict remove $sized in_100_v]
} -returnCodes error -result {dc bench: missing in_100_v}

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

test script-usage {no folder fails} -body {
    lrange [run] 0 0
} -result 1

test script-absent {a folder that does not exist fails} -body {
    run [file join $scratch absent]
} -result [list 1 {} 1 "error: folder [file join $scratch absent] not found"]

test script-garbled {a garbled log fails before ngspice starts} -body {
    set result [run [folder garbled]]
    list [lindex $result 0] [lindex $result 1] [string match "*'1.5e-0x1' is not a number" [lindex $result 3]]
} -result {1 {} 1}

test script-no-log {a folder without run.log fails} -body {
    set result [run [folder no_log]]
    list [lindex $result 0] [string match "*run.log not found" [lindex $result 3]]
} -result {1 1}

# The log is written from the sizing deck's own levels, moved by the given
# millivolts on one figure, so the case follows sizes.tcl.
proc bench_folder {name figure millivolts} {
    global scratch
    set levels [headroom::sized]
    dict set levels $figure [expr {[dict get $levels $figure] + $millivolts / 1e3}]
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set lines [list "No. of Data Rows : 1"]
    dict for {key value} $levels {
        lappend lines [format "%s = %.10e" $key $value]
    }
    sizing::write_text [file join $folder run.log] "[join $lines \n]\n"
    return $folder
}

test script-agree {levels 9 mV apart pass and print the table} -body {
    set result [run [bench_folder agree na_in_100_v 9.0]]
    list [lindex $result 0] [llength [regexp -all -inline -line {  ok$} [lindex $result 1]]] \
        [lindex $result 3]
} -result {0 4 {}}

test script-apart {a level 11 mV apart fails and is named} -body {
    set result [run [bench_folder apart in_200_v -11.0]]
    list [lindex $result 0] [llength [regexp -all -inline -line {  fail$} [lindex $result 1]]] \
        [string match "error: sizing and dc bench differ: in_200_v: *11.0 mV apart, limit 10 mV" [lindex $result 3]]
} -result {1 1 1}

cleanupTests
