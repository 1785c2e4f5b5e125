# ------------------------------------------------------------------------------
# all.tcl   Runs every tcltest suite and prints the closing count
# ------------------------------------------------------------------------------
# A suite whose first lines name Magic runs inside Magic, the others in tclsh.
# A failure listed in tests/misses is counted and printed but does not fail
# the run; a suite that prints no tcltest summary counts as one failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

proc listed_misses {path} {
    set names {}
    if {![file exists $path]} {
        return $names
    }
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend names [lindex $line 0]
    }
    close $handle
    return $names
}

proc needs_magic {path} {
    set handle [open $path]
    set head [read $handle 400]
    close $handle
    return [regexp {runs in: magic} $head]
}

# suites from another folder, for the runner's own test
set folder $here
if {[lindex $argv 0] eq "-dir"} {
    set folder [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}

set misses [listed_misses [file join $folder misses]]
set passed 0
set failed 0
set unlisted {}
set suites [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $argv]} {
    set suites [lmap name $argv {file join $folder $name}]
}
if {[llength $suites] == 0} {
    puts "no suites in $folder"
    puts "0 passed, 1 failed"
    exit 1
}

foreach suite $suites {
    set name [file tail $suite]
    set log [file join $root build tests [file rootname $name].out]
    file mkdir [file dirname $log]
    set start [clock milliseconds]
    if {[needs_magic $suite]} {
        set script "set argv {}\nset argc 0\nsource {$suite}\nquit -noprompt\n"
        catch {exec -ignorestderr magic -dnull -noconsole -rcfile $magicrc << $script > $log 2>@1}
    } else {
        catch {exec -ignorestderr tclsh $suite < /dev/null > $log 2>@1}
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set handle [open $log]
    set output [read $handle]
    close $handle
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts "$name: no tcltest summary, counted as one failure (log: $log)"
        puts [join [lrange [split $output \n] end-15 end] \n]
        incr failed
        lappend unlisted $name
        continue
    }
    if {$skipped > 0} {
        puts "$name: $skipped skipped, counted as failures"
        incr failed $skipped
        lappend unlisted "$name (skipped)"
    }
    incr passed $ok
    incr failed $bad
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {$test ni $misses} {
            lappend unlisted $test
        }
        puts "$name: $test failed[expr {$test in $misses ? " (listed miss)" : ""}]"
    }
    puts [format "%-22s %4d passed %3d failed  %6.1f s" $name $ok $bad $seconds]
}

if {[llength $unlisted]} {
    puts "failures not listed in tests/misses: [join $unlisted {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
