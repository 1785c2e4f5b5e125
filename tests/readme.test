# ------------------------------------------------------------------------------
# readme.test   The README's Magic session, headless
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# commands of the session block, the lines that start with "% "
proc session {} {
    global root
    set handle [open [file join $root README.md]]
    set text [read $handle]
    close $handle
    set commands {}
    foreach line [split $text \n] {
        if {[string match "% *" $line]} {
            lappend commands [string range $line 2 end]
        }
    }
    return $commands
}

test session-found {the README holds a session of five commands} -body {
    llength [session]
} -result 5

# Magic's output of the session, run once
proc session_output {} {
    global root session_log
    if {[info exists session_log]} {
        return $session_log
    }
    set script ""
    foreach command [session] {
        append script "if {\[catch {$command} message\]} {puts \"SESSION-ERROR: \$message\"}\n"
    }
    append script "puts \"SESSION-CELLS: \[lsort \[cellname list children halver\]\]\"\n"
    append script "quit -noprompt\n"
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(TCLLIBPATH) $root
    catch {exec -ignorestderr magic -dnull -noconsole -rcfile $rc << $script 2>@1} session_log
    return $session_log
}

test session-runs {the session runs in Magic with TCLLIBPATH at the clone} -body {
    set output [session_output]
    list [regexp -all {SESSION-ERROR[^\n]*} $output] [regexp -inline {SESSION-CELLS: [^\n]*} $output] \
        [regexp -all -line {^  class nfet_01v8 4/4: .* judged$} $output] \
        [regexp -all -line {^    D_[AB] +32 +29\.8750 +27\.3500$} $output]
} -result {0 {{SESSION-CELLS: halver_cas halver_core}} 1 2}

test session-quiet {drawing prints no box report} -body {
    regexp -all {Root cell box} [session_output]
} -result 0

cleanupTests
