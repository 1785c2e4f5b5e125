# ------------------------------------------------------------------------------
# escape.test   Layout mutations the flow's own checks must refuse
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases escape]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set magic [list magic -dnull -noconsole -rcfile \
    [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
set scratch [file join $root build tests escape]
file delete -force $scratch
file mkdir [file join $scratch control] [file join $scratch mutant]

# ------------------------------------------------------------------------------
# Jobs, two at a time
# ------------------------------------------------------------------------------
# Each job is a log, a command and the environment it adds. Output is drained
# as it comes, so that neither job stalls on a full pipe.
proc start {log command environment} {
    set saved {}
    foreach {key value} $environment {
        if {[info exists ::env($key)]} {
            lappend saved $key $::env($key)
        }
        set ::env($key) $value
    }
    set channel [open |[list {*}$command < /dev/null 2>@1] r]
    foreach {key value} $environment {
        unset ::env($key)
    }
    array set ::env $saved
    fconfigure $channel -blocking 0
    fileevent $channel readable [list drain $channel [open $log w]]
    dict set ::running $channel ""
    return $channel
}

proc drain {channel log} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    dict set ::statuses $channel $status
    dict unset ::running $channel
}

proc side_by_side {jobs} {
    set ::running [dict create]
    set ::statuses [dict create]
    set channels [lmap job $jobs {start {*}$job}]
    while {[dict size $::running]} {
        vwait ::running
    }
    lmap channel $channels {dict get $::statuses $channel}
}

proc text_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Checks of the flow
# ------------------------------------------------------------------------------
proc job {check folder} {
    global magic python root cases
    set gds [file join $folder halver.gds]
    set log [file join $folder $check.log]
    switch $check {
        drc {
            list $log [list {*}$magic [file join $cases drc_full.tcl]] \
                [list KOUMAT_GDS $gds KOUMAT_CELLS halver_core]
        }
        centroid {
            list $log [list {*}$magic [file join $root blocks check_centroid.tcl]] \
                [list KOUMAT_GDS $gds KOUMAT_CELLS halver_core]
        }
        rings {
            list $log [list $python [file join $root koumat ring_check.py] $gds \
                [file join $folder halver.rings]] {}
        }
    }
}

# verdict text and state (pass, refuse or none) of one check from its log
proc verdict {check log status} {
    set text [text_of $log]
    switch $check {
        drc {
            if {$status == 0 && [regexp -line {^(drc\(full\) halver_core: (\d+) errors)$} $text -> line count]} {
                return [list $line [expr {$count ? "refuse" : "pass"}]]
            }
        }
        centroid {
            if {$status == 0 && [regexp -line {^(PASS centroid_check halver_core)$} $text -> line]} {
                return [list $line pass]
            }
            if {$status == 1 && [regexp -line {^(FAIL .*)$} $text -> line]} {
                return [list $line refuse]
            }
        }
        rings {
            if {$status < 2 && [regexp -line {^(ring check: (PASS|FAIL).*)$} $text -> line word]} {
                return [list $line [expr {$word eq "PASS" ? "pass" : "refuse"}]]
            }
        }
    }
    list "$check: no verdict, exit $status, log $log" none
}

# ------------------------------------------------------------------------------
# Drawn copy, mutant and the runs
# ------------------------------------------------------------------------------
# The halver is drawn from source into the scratch folder, as make draws
# build/gds, because the suites run before make. The patch removes strip 5
# (between grid columns 4 and 5, the core's middle) of row 3.
set problem ""
set results [dict create]
set patch_report ""
if {[catch {
    set here_before [pwd]
    cd $scratch
    set control [file join $scratch control]
    set mutant [file join $scratch mutant]
    lassign [side_by_side [list [list [file join $scratch draw.log] \
        [list {*}$magic [file join $root blocks write_gds.tcl]] \
        [list KOUMAT_LAYOUT [file join $root blocks halver halver.tcl] KOUMAT_CELL halver \
            KOUMAT_GDS [file join $control halver.gds]]]]] status
    if {$status != 0} {
        error "drawing the halver failed, log [file join $scratch draw.log]"
    }

    set patch_report [exec $python [file join $cases tap_strip_deleted.py] \
        [file join $control halver.gds] [file join $mutant halver.gds] halver_core 5 3 2>@1]
    file copy [file join $control halver.rings] [file join $mutant halver.rings]

    foreach check {drc centroid rings} {
        set statuses [side_by_side [list [job $check $control] [job $check $mutant]]]
        foreach copy {control mutant} status $statuses {
            dict set results $copy $check [verdict $check [file join $scratch $copy $check.log] $status]
        }
    }
    cd $here_before
} message]} {
    set problem $message
    catch {cd $here_before}
}

proc report {copy} {
    global problem results
    if {$problem ne ""} {
        error $problem
    }
    dict for {check found} [dict get $results $copy] {
        lassign $found text state
        puts [format "%-8s %-9s %-7s %s" $copy $check $state $text]
    }
    return [dict get $results $copy]
}

# ------------------------------------------------------------------------------
# Tap strip deleted, its cuts left on field oxide
# ------------------------------------------------------------------------------
test tap-strip-found {the patch finds the core's middle tap strip, at one place in halver_core and halver} -body {
    if {$problem ne ""} {
        error $problem
    }
    puts $patch_report
    regexp -line {^halver_core: strip (\d+) of (\d+), row \d+ of \d+, at (.*)$} $patch_report -> strip strips core
    regexp -line {^halver: strip at (.*)$} $patch_report -> top
    regexp -line {^licon cuts in the strip: (\d+)$} $patch_report -> cuts
    regexp -line {^licon cuts on field oxide: (\d+)$} $patch_report -> field
    list [expr {$strip == ($strips - 1) / 2}] [expr {$core eq $top}] [expr {$field == $cuts && $cuts > 0}]
} -result {1 1 1}

test tap-strip-control {the drawn copy passes drc(full), centroid_check and the ring check} -body {
    lmap {check found} [report control] {lindex $found 1}
} -result {pass pass pass}

test tap-strip-deleted {the copy without the strip's tap is refused by at least one check} -body {
    set refused {}
    set silent {}
    dict for {check found} [report mutant] {
        switch [lindex $found 1] {
            refuse {lappend refused $check}
            none {lappend silent $check}
        }
    }
    if {[llength $silent]} {
        return "no verdict from: [join $silent {, }]"
    }
    if {[llength $refused] == 0} {
        return "passed every check"
    }
    return "refused by: [join $refused {, }]"
} -match glob -result {refused by: *}

cleanupTests
