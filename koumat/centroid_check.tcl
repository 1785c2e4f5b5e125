# ------------------------------------------------------------------------------
# centroid_check.tcl   Unit counts and centroids read from a drawn cell
# ------------------------------------------------------------------------------
namespace eval koumat::centroid {
    # runs so far, for the scratch folder's name
    variable runs 0

    # keywords of a Magic .ext file
    variable keywords {
        timestamp version tech style scale resistclasses parameters node substrate
        attr equiv fet device use merge cap subcap killnode resist distance port abstract
    }
}

# Transistors of a Magic .ext file. Returns a list of dicts with the model,
# the lower-left corner of the gate in um, and the gate and two channel
# terminal nets.
proc koumat::centroid::read_ext {path unit} {
    variable keywords
    if {![file readable $path]} {
        error "centroid_check: no extraction file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set devices {}
    set tech 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set keyword [lindex [split $line] 0]
        if {$keyword ni $keywords} {
            error "centroid_check: $path line $number is not extraction output: '[string range $line 0 60]'"
        }
        if {$keyword eq "tech"} {
            set tech 1
        }
        if {$keyword ne "device"} {
            continue
        }

        # device msubckt MODEL x0 y0 x1 y1 params "sub" "gate" len attrs "t1" len attrs ...
        set tokens [regexp -all -inline {"[^"]*"|\S+} $line]
        lassign $tokens - kind model x0 y0
        if {$kind ne "msubckt"} {
            error "centroid_check: $path line $number has a device of kind '$kind', only msubckt is read"
        }
        if {![string is integer -strict $x0] || ![string is integer -strict $y0]} {
            error "centroid_check: $path line $number has no device position"
        }
        set rest [lrange $tokens 7 end]
        while {[llength $rest] && [string first = [lindex $rest 0]] > 0 \
                && [string index [lindex $rest 0] 0] ne "\""} {
            set rest [lrange $rest 1 end]
        }
        set terminals [lrange $rest 1 end]
        if {[string index [lindex $rest 0] 0] ne "\"" || [llength $terminals] < 9 \
                || [llength $terminals] % 3} {
            error "centroid_check: $path line $number: garbled device terminals"
        }
        set nets {}
        foreach {name length attributes} $terminals {
            if {![regexp {^"([^"]+)"$} $name -> net] || ![string is integer -strict $length]} {
                error "centroid_check: $path line $number: garbled device terminal '$name'"
            }
            lappend nets $net
        }
        lappend devices [dict create model $model \
            x [expr {round($x0 * $unit * 1e6) / 1e6}] y [expr {round($y0 * $unit * 1e6) / 1e6}] \
            gate [lindex $nets 0] source [lindex $nets 1] drain [lindex $nets 2]]
    }
    if {!$tech} {
        error "centroid_check: $path has no tech line, not a Magic extraction"
    }
    return $devices
}

# last part of a flattened net name (halver_core_0.VSS is VSS)
proc koumat::centroid::tail {net} {
    return [lindex [split $net .] end]
}

# The most frequent step between neighbouring distinct values
proc koumat::centroid::pitch {values axis} {
    set distinct [lsort -real -unique [lmap v $values {format %.3f $v}]]
    if {[llength $distinct] < 2} {
        error "centroid_check: every unit lies in one [expr {$axis eq "x" ? "column" : "row"}], no $axis pitch"
    }
    set counts [dict create]
    foreach a [lrange $distinct 0 end-1] b [lrange $distinct 1 end] {
        dict incr counts [format %.3f [expr {$b - $a}]]
    }
    set best ""
    dict for {step n} $counts {
        if {$best eq "" || $n > [dict get $counts $best] || ($n == [dict get $counts $best] && $step < $best)} {
            set best $step
        }
    }
    return $best
}

# Counts, centroids and neighbours of the units in a device list. Prints the
# table, returns the report dict, raises an error on a failed rule.
proc koumat::centroid::evaluate {devices what} {
    set known {}
    foreach {name rule} $koumat::rules::devices {
        dict set known [dict get $rule model] [dict get $rule tie]
    }
    set units [lmap d $devices {expr {[dict exists $known [dict get $d model]] ? $d : [continue]}}]
    set models [lsort -unique [lmap d $units {dict get $d model}]]
    if {[llength $models] == 0} {
        error "$what: no transistors"
    }
    if {[llength $models] > 1} {
        error "$what: transistors of more than one kind ([join $models {, }])"
    }
    set tie [dict get $known [lindex $models 0]]

    # dummies and the net common to every active unit
    set active {}
    foreach d $units {
        if {[tail [dict get $d source]] eq $tie && [tail [dict get $d drain]] eq $tie} {
            continue
        }
        lappend active $d
    }
    if {[llength $active] == 0} {
        error "$what: no active units, every transistor has source and drain on $tie"
    }
    set common [lsort -unique [list [dict get [lindex $active 0] source] [dict get [lindex $active 0] drain]]]
    foreach d $active {
        set common [lmap net $common {expr {$net in [list [dict get $d source] [dict get $d drain]] ? $net : [continue]}}]
    }

    # groups by drain net
    set groups [dict create]
    foreach d $active {
        set nets [lsort -unique [list [dict get $d source] [dict get $d drain]]]
        set own [lmap net $nets {expr {$net in $common ? [continue] : $net}}]
        if {[llength $own] == 0} {
            set own $nets
        }
        dict lappend groups [join $own /] [list [dict get $d x] [dict get $d y]]
    }

    set pitch_x [pitch [lmap d $units {dict get $d x}] x]
    set pitch_y [pitch [lmap d $units {dict get $d y}] y]
    set report [koumat::pattern::summary $groups]

    puts [format "%s: unit pitch %.3f x %.3f um, %d active and %d dummy units" \
        $what $pitch_x $pitch_y [llength $active] [expr {[llength $units] - [llength $active]}]]
    puts [format "  %-16s %6s %12s %12s" group units "x (um)" "y (um)"]
    dict for {group facts} $report {
        lassign [dict get $facts centroid] x y
        puts [format "  %-16s %6d %12.4f %12.4f" $group [dict get $facts count] $x $y]
    }

    koumat::pattern::compare $report [list [expr {0.01 * $pitch_x}] [expr {0.01 * $pitch_y}]] $what

    # a neighbour, active or dummy, on every side of each active unit
    set lonely {}
    foreach d $active {
        set x [dict get $d x]
        set y [dict get $d y]
        foreach {side dx dy} [list left -$pitch_x 0 right $pitch_x 0 below 0 -$pitch_y above 0 $pitch_y] {
            set found 0
            foreach other $units {
                if {abs([dict get $other x] - $x - $dx) < $pitch_x / 2.0
                        && abs([dict get $other y] - $y - $dy) < $pitch_y / 2.0} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                lappend lonely [format "(%.3f, %.3f) %s" $x $y $side]
            }
        }
    }
    if {[llength $lonely]} {
        error "$what: [llength $lonely] sides of active units have no neighbour: [join [lrange $lonely 0 4] {, }][expr {[llength $lonely] > 5 ? ", ..." : ""}]"
    }
    return $report
}

proc koumat::centroid_check {cell} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell] || ![koumat::draw::cell_exists $cell]} {
        error "CELL: no cell '$cell' to check"
    }
    set previous [cellname list window]
    set here [pwd]
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        koumat_centroid_[pid]_[incr koumat::centroid::runs]]
    set flat koumat_centroid_flat
    set target $cell
    if {[llength [cellname list children $cell]]} {
        set target $flat
    }

    # extraction in a scratch folder
    try {
        file mkdir $folder
        load $cell -silent
        if {$target eq $flat} {
            flatten $flat
            load $flat -silent
        }
        cd $folder
        extract all
        cd $here
        set devices [koumat::centroid::read_ext [file join $folder $target.ext] \
            [expr {round([cif scale out] * 1e6) / 1e6}]]
    } finally {
        cd $here
        file delete -force $folder
        if {![string match (*) $previous] && [koumat::draw::cell_exists $previous]} {
            load $previous -silent
        }
        if {[koumat::draw::cell_exists $flat]} {
            koumat::draw::drop_cell $flat
        }
    }
    return [koumat::centroid::evaluate $devices "centroid_check $cell"]
}
