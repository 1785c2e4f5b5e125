# ------------------------------------------------------------------------------
# ngspice.tcl   Kit model sections and batched ngspice runs
# ------------------------------------------------------------------------------

namespace eval ngspice {
    variable parallel_runs 2
    variable batch         {}
    variable output
    variable batch_done

    # kit
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable library  [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    variable library_text [dict create]

    namespace export read_text write_text read_corners section_lines model_lines deck_head \
        ngspice_command run_slots parse_output printed_name value device save_lines
}

# ------------------------------------------------------------------------------
# Files and corners
# ------------------------------------------------------------------------------

proc ngspice::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ngspice::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The [[corner]] tables of a limits file, each with its resistor corner
proc ngspice::read_corners {path} {
    set corners {}
    set current {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key [string trim $value]
        }
    }
    if {$inside} {
        lappend corners $current
    }

    set checked {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "corner without $key in $path: $corner"
            }
        }
        if {![dict exists $corner res]} {
            dict set corner res typical
        }
        if {[dict get $corner res] ni {typical low high}} {
            error "corner [dict get $corner name]: unknown resistor corner [dict get $corner res]"
        }
        lappend checked $corner
    }
    if {[llength $checked] == 0} {
        error "no corners in $path"
    }
    return $checked
}

# ------------------------------------------------------------------------------
# Model sections
# ------------------------------------------------------------------------------

proc ngspice::section_lines {path section} {
    variable library_text
    set path [file normalize $path]
    if {![dict exists $library_text $path]} {
        dict set library_text $path [read_text $path]
    }
    set folder [file dirname $path]
    set lines {}
    set inside 0
    set found 0
    foreach line [split [dict get $library_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$keyword eq ".endl"} {
            break
        }
        switch -- $keyword {
            .include {
                set target [string trim [lindex $words 1] {"'}]
                lappend lines ".include [file normalize [file join $folder $target]]"
            }
            .lib {
                set target [string trim [lindex $words 1] {"'}]
                lappend lines {*}[section_lines [file join $folder $target] [lindex $words 2]]
            }
            default {
                lappend lines $line
            }
        }
    }
    if {!$found} {
        error "no section $section in $path"
    }
    return $lines
}

# The kit pairs resistor corners with tt only, so the ss and ff sections are
# given their passive corner here by swapping the included files.
proc ngspice::model_lines {section passive} {
    variable library
    set lines [section_lines $library $section]
    if {$passive eq "typical"} {
        return $lines
    }
    set swap [list \
        parameters_res_nom       parameters_res_$passive \
        parameters_cap_nom       parameters_cap_$passive \
        res_typical__cap_typical res_${passive}__cap_${passive}]
    set swapped {}
    set count 0
    foreach line $lines {
        set changed [string map $swap $line]
        if {$changed ne $line} {
            incr count
            set target [lindex $changed 1]
            if {![file exists $target]} {
                error "model file $target is missing"
            }
        }
        lappend swapped $changed
    }
    if {$count < 3} {
        error "section $section: found $count of the passive files to swap for $passive"
    }
    return $swapped
}

proc ngspice::deck_head {title section passive temp} {
    set lines [list $title]
    lappend lines "* models $section, passives $passive"
    lappend lines {*}[model_lines $section $passive]
    lappend lines ".temp $temp"
    return $lines
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc ngspice::ngspice_command {} {
    if {[info exists ::env(NGSPICE)] && $::env(NGSPICE) ne ""} {
        return $::env(NGSPICE)
    }
    return ngspice
}

proc ngspice::run_slots {} {
    variable parallel_runs
    set slots $parallel_runs
    if {[info exists ::env(SIZING_JOBS)] && $::env(SIZING_JOBS) ne ""} {
        set slots $::env(SIZING_JOBS)
    }
    if {![string is integer -strict $slots] || $slots < 1} {
        error "SIZING_JOBS must be a whole number of at least 1, got '$slots'"
    }
    return $slots
}

proc ngspice::prepare_run {build name deck} {
    set folder [file join $build $name]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    write_text [file join $folder deck.sp] $deck
    return $folder
}

proc ngspice::start_run {name folder} {
    variable batch
    variable output
    set start [pwd]
    set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? $::env(SPICE_USERINIT_DIR) : ""}]
    set ::env(SPICE_USERINIT_DIR) $folder
    cd $folder
    try {
        set channel [open |[list {*}[ngspice_command] -b deck.sp 2>errors.txt] r]
    } finally {
        cd $start
        if {$saved eq ""} {
            unset -nocomplain ::env(SPICE_USERINIT_DIR)
        } else {
            set ::env(SPICE_USERINIT_DIR) $saved
        }
    }
    fconfigure $channel -blocking 0
    set output($name) ""
    dict incr batch running
    fileevent $channel readable [list ngspice::collect_run $name $folder $channel]
}

proc ngspice::collect_run {name folder channel} {
    variable batch
    variable output
    variable batch_done
    if {[catch {
        append output($name) [read $channel]
        set finished [eof $channel]
    } message]} {
        set finished 1
        dict lappend batch failures "$folder: $message"
    }
    if {!$finished} {
        return
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set text $output($name)
    unset output($name)
    dict incr batch running -1
    write_text [file join $folder output.txt] $text
    if {[catch {close $channel} message]} {
        dict lappend batch failures "$folder: $message"
    } elseif {[catch {parse_output $text} blocks]} {
        dict lappend batch failures "$folder: $blocks"
    } else {
        dict set batch results $name $blocks
    }
    set batch_done 1
}

# Each deck runs in a folder of its own under build. At most run_slots decks
# run at once, each ngspice on one thread, and the batch fails as a whole when
# any run fails. No run is started after the first failure.
proc ngspice::run_batch {build jobs} {
    variable batch
    set slots [run_slots]
    set batch [dict create running 0 results {} failures {}]
    set waiting [dict keys $jobs]
    while {[llength $waiting] > 0 || [dict get $batch running] > 0} {
        while {[llength $waiting] > 0 && [dict get $batch running] < $slots && \
                [llength [dict get $batch failures]] == 0} {
            set waiting [lassign $waiting name]
            set folder [prepare_run $build $name [dict get $jobs $name]]
            if {[catch {start_run $name $folder} message]} {
                dict lappend batch failures "$folder: $message"
            }
        }
        if {[llength [dict get $batch failures]] > 0} {
            set waiting {}
        }
        if {[dict get $batch running] > 0} {
            vwait ::ngspice::batch_done
        }
    }
    set failures [dict get $batch failures]
    set results [dict get $batch results]
    set batch {}
    if {[llength $failures] > 0} {
        error "ngspice failed in [join $failures {; }]"
    }
    return $results
}

proc ngspice::run_ngspice {build name deck} {
    return [dict get [run_batch $build [dict create $name $deck]] $name]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# Values are grouped under the last "block NAME" line that the deck echoed.
proc ngspice::parse_output {text} {
    set blocks [dict create]
    set block ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^block\s+(\S+)$} $line -> block]} {
            dict set blocks $block [dict create]
            continue
        }
        if {[regexp -nocase {^error\M} $line]} {
            error "ngspice reported: $line"
        }
        if {$block ne "" && [regexp {^(\S+)\s+=\s+(\S+)$} $line -> name value]} {
            dict set blocks $block [string tolower $name] $value
        }
    }
    return $blocks
}

# "print all" names a node voltage by the node alone and a source current
# as SOURCE#branch, so v() and i() probes are also looked up by those names.
proc ngspice::printed_name {name} {
    if {[regexp {^v\(([^(),]+)\)$} $name -> node]} {
        return $node
    }
    if {[regexp {^i\(([^(),]+)\)$} $name -> source]} {
        return "$source#branch"
    }
    return ""
}

proc ngspice::value {blocks block name} {
    set name [string tolower $name]
    if {![dict exists $blocks $block]} {
        error "ngspice output has no block $block"
    }
    set key $name
    if {![dict exists $blocks $block $key]} {
        set key [printed_name $name]
        if {$key eq "" || ![dict exists $blocks $block $key]} {
            error "ngspice output has no $name in block $block"
        }
    }
    set text [dict get $blocks $block $key]
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "ngspice output gives $name in block $block as '$text'"
    }
    return [expr {double($text)}]
}

proc ngspice::device {instance kind parameter} {
    return "@m.$instance.m$kind\[$parameter\]"
}

# Printing probes one by one takes time that grows with the square of the
# deck, so every deck saves its device probes and prints them all at once.
proc ngspice::save_lines {probes} {
    set lines [list ".save all"]
    foreach probe $probes {
        if {[string match @* $probe]} {
            lappend lines ".save $probe"
        }
    }
    return $lines
}
