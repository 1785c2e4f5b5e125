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

    # MOS devices of sky130A with their polarity and Magic gate types, as the
    # kit's Magic extraction rules name them
    variable transistors {
        sky130_fd_pr__nfet_01v8             {n nfet,scnfet}
        sky130_fd_pr__nfet_01v8_lvt         {n nfetlvt}
        sky130_fd_pr__special_nfet_01v8     {n scnfet}
        sky130_fd_pr__special_nfet_latch    {n npd}
        sky130_fd_pr__special_nfet_pass     {n npass}
        sky130_fd_pr__nfet_03v3_nvt         {n nnfet}
        sky130_fd_pr__nfet_05v0_nvt         {n mvnnfet}
        sky130_fd_pr__nfet_g5v0d10v5        {n mvnfet}
        sky130_fd_pr__esd_nfet_g5v0d10v5    {n mvnfetesd}
        sky130_fd_pr__nfet_g5v0d16v0        {n mvnfet}
        sky130_fd_pr__nfet_20v0             {n mvnfet}
        sky130_fd_pr__nfet_20v0_nvt         {n mvnnfet}
        sky130_fd_pr__pfet_01v8             {p pfet,scpfet}
        sky130_fd_pr__pfet_01v8_lvt         {p pfetlvt}
        sky130_fd_pr__pfet_01v8_mvt         {p pfetmvt}
        sky130_fd_pr__pfet_01v8_hvt         {p pfethvt,scpfethvt}
        sky130_fd_pr__special_pfet_01v8_hvt {p scpfethvt}
        sky130_fd_pr__special_pfet_latch    {p ppu}
        sky130_fd_pr__pfet_g5v0d10v5        {p mvpfet}
        sky130_fd_pr__esd_pfet_g5v0d10v5    {p mvpfetesd}
        sky130_fd_pr__pfet_g5v0d16v0        {p mvpfet}
        sky130_fd_pr__pfet_20v0             {p mvpfet}
    }

    # unit lines of a failed neighbour rule shown in the error, per class
    variable shown 8
}

# ------------------------------------------------------------------------------
# Extraction file
# ------------------------------------------------------------------------------
# Devices of a Magic .ext file, each a dict. Transistors of the kit carry
# the lower-left corner of the gate (x, y in um and px, py in the file's
# units), w and l in um, and the bulk, gate, left and right nets; every
# other device carries its kind and model only.
proc koumat::centroid::read_ext {path unit} {
    variable keywords
    variable transistors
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
        if {$keyword eq "fet"} {
            error "centroid_check: $path line $number is an old-style fet line, which is not read"
        }
        if {$keyword ne "device"} {
            continue
        }

        # device msubckt MODEL x0 y0 x1 y1 params "sub" "gate" len attrs "t1" len attrs ...
        set tokens [regexp -all -inline {"[^"]*"|\S+} $line]
        lassign $tokens - kind model x0 y0
        if {$kind ne "msubckt" || ![dict exists $transistors $model]} {
            lappend devices [dict create kind $kind model $model]
            continue
        }
        if {![string is integer -strict $x0] || ![string is integer -strict $y0]} {
            error "centroid_check: $path line $number has no device position"
        }
        set rest [lrange $tokens 7 end]
        set parameters [dict create]
        while {[llength $rest] && [regexp {^([a-z0-9]+)=(\S+)$} [lindex $rest 0] -> key value]} {
            dict set parameters $key $value
            set rest [lrange $rest 1 end]
        }
        foreach key {w l} {
            if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]
                    || [dict get $parameters $key] <= 0} {
                error "centroid_check: $path line $number: $model has no $key"
            }
        }
        set terminals [lrange $rest 1 end]
        if {![regexp {^"([^"]+)"$} [lindex $rest 0] -> bulk] || [llength $terminals] < 9 \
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
        lappend devices [dict create kind $kind model $model px $x0 py $y0 \
            x [um $x0 $unit] y [um $y0 $unit] \
            w [um [dict get $parameters w] $unit] l [um [dict get $parameters l] $unit] \
            bulk $bulk gate [lindex $nets 0] left [lindex $nets 1] right [lindex $nets 2]]
    }
    if {!$tech} {
        error "centroid_check: $path has no tech line, not a Magic extraction"
    }
    return $devices
}

proc koumat::centroid::um {value unit} {
    return [expr {round($value * $unit * 1e6) / 1e6}]
}

# Gate rectangle of every transistor, x0 y0 x1 y1 in um, probed in the
# loaded cell. The .ext file gives only the gate's lower-left corner, and
# the corner alone would misplace a turned device or one of another size.
proc koumat::centroid::probe_gates {devices unit} {
    variable transistors
    set saved [units]
    units internal
    try {
        set placed {}
        foreach d $devices {
            if {![dict exists $d px]} {
                lappend placed $d
                continue
            }
            set model [dict get $d model]
            set x [dict get $d px]
            set y [dict get $d py]
            box values $x $y [expr {$x + 1}] [expr {$y + 1}]
            select clear
            set bbox {}
            catch {
                select chunk [lindex [dict get $transistors $model] 1]
                set bbox [select bbox]
            }
            select clear
            lassign $bbox a0 b0 a1 b1
            set where [format "(%.3f, %.3f)" [dict get $d x] [dict get $d y]]
            if {[llength $bbox] != 4 || $a0 > $x || $b0 > $y || $a1 <= $x || $b1 <= $y} {
                error "centroid_check: no gate of $model found at $where"
            }
            set sides [lsort -real [list [um [expr {$a1 - $a0}] $unit] [um [expr {$b1 - $b0}] $unit]]]
            set wanted [lsort -real [list [dict get $d w] [dict get $d l]]]
            if {abs([lindex $sides 0] - [lindex $wanted 0]) > 1e-3
                    || abs([lindex $sides 1] - [lindex $wanted 1]) > 1e-3} {
                error "centroid_check: the gate of $model at $where is not one W by L rectangle, so it cannot be placed"
            }
            dict set d x0 [um $a0 $unit]
            dict set d y0 [um $b0 $unit]
            dict set d x1 [um $a1 $unit]
            dict set d y1 [um $b1 $unit]
            lappend placed $d
        }
    } finally {
        units {*}$saved
    }
    return $placed
}

# ------------------------------------------------------------------------------
# Classes, groups and rules
# ------------------------------------------------------------------------------
# last part of a flattened net name (halver_core_0.VSS is VSS)
proc koumat::centroid::tail {net} {
    return [lindex [split $net .] end]
}

proc koumat::centroid::class_name {d} {
    regsub {^sky130_fd_pr__} [dict get $d model] {} short
    return [format "%s %g/%g" $short [dict get $d w] [dict get $d l]]
}

# A dummy has both diffusions on one net, or is off: an nfet with its gate
# on its bulk or VSS, a pfet with its gate on its bulk or VDD.
proc koumat::centroid::dummy {d} {
    variable transistors
    if {[dict get $d left] eq [dict get $d right]} {
        return 1
    }
    set gate [dict get $d gate]
    if {$gate eq [dict get $d bulk]} {
        return 1
    }
    set rail [expr {[lindex [dict get $transistors [dict get $d model]] 0] eq "n" ? "VSS" : "VDD"}]
    return [expr {[string toupper [tail $gate]] eq $rail}]
}

proc koumat::centroid::centre {d} {
    return [list [expr {([dict get $d x0] + [dict get $d x1]) / 2.0}] \
        [expr {([dict get $d y0] + [dict get $d y1]) / 2.0}]]
}

# The most frequent step between neighbouring distinct values, or "" when
# every value is the same
proc koumat::centroid::pitch {values} {
    set distinct [lsort -real -unique [lmap v $values {format %.3f $v}]]
    if {[llength $distinct] < 2} {
        return ""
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

# Group of each active device of a class. The net on more than half of the
# devices is the class's common net, and a device on it is grouped by its
# other terminal. Other devices are grouped by both nets. Of two nets on
# equally many devices, a supply or bulk net is the common one, so that a
# diode-connected device is grouped by its drain; two other nets leave the
# class without one.
proc koumat::centroid::groups_of {active} {
    set counts [dict create]
    set rails {VDD VSS}
    foreach d $active {
        foreach net [lsort -unique [list [dict get $d left] [dict get $d right]]] {
            dict incr counts $net
        }
        lappend rails [dict get $d bulk]
    }
    set ranked {}
    foreach net [dict keys $counts] {
        set n [dict get $counts $net]
        if {2 * $n > [llength $active]} {
            lappend ranked [list $net [expr {2 * $n + ($net in $rails || [string toupper [tail $net]] in {VDD VSS})}]]
        }
    }
    set ranked [lsort -integer -decreasing -index 1 $ranked]
    set common ""
    if {[llength $ranked] == 1 || ([llength $ranked] > 1
            && [lindex $ranked 0 1] > [lindex $ranked 1 1])} {
        set common [lindex $ranked 0 0]
    }
    set named {}
    foreach d $active {
        set nets [lsort [list [dict get $d left] [dict get $d right]]]
        if {$common in $nets} {
            set group [lindex [lmap net $nets {expr {$net eq $common ? [continue] : $net}}] 0]
        } else {
            set group [join $nets /]
        }
        lappend named $group $d
    }
    return [list $common $named]
}

proc koumat::centroid::named {group nets} {
    foreach part [split $group /] {
        if {$part in $nets || [tail $part] in $nets} {
            return 1
        }
    }
    return 0
}

# Sides of a unit with no transistor beside it. A transistor is beside a
# side when its gate overlaps the unit's across that side and its near edge
# lies within one class pitch of the unit's gate edge.
proc koumat::centroid::lonely_sides {unit devices pitch_x pitch_y} {
    set eps 1e-6
    set ux0 [dict get $unit x0]
    set uy0 [dict get $unit y0]
    set ux1 [dict get $unit x1]
    set uy1 [dict get $unit y1]
    set missing {}
    foreach side {left right below above} {
        set found 0
        foreach d $devices {
            if {$d eq $unit} {
                continue
            }
            set x0 [dict get $d x0]
            set y0 [dict get $d y0]
            set x1 [dict get $d x1]
            set y1 [dict get $d y1]
            set across_y [expr {$y0 < $uy1 - $eps && $y1 > $uy0 + $eps}]
            set across_x [expr {$x0 < $ux1 - $eps && $x1 > $ux0 + $eps}]
            switch $side {
                left  { set gap [expr {$ux0 - $x1}]; set across $across_y; set step $pitch_x }
                right { set gap [expr {$x0 - $ux1}]; set across $across_y; set step $pitch_x }
                below { set gap [expr {$uy0 - $y1}]; set across $across_x; set step $pitch_y }
                above { set gap [expr {$y0 - $uy1}]; set across $across_x; set step $pitch_y }
            }
            if {$across && $gap > -$eps && $gap < $step + $eps} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend missing $side
        }
    }
    return $missing
}

proc koumat::centroid::sides_text {sides} {
    set words [lmap side $sides {expr {$side in {left right} ? "on the $side" : $side}}]
    if {[llength $words] == 1} {
        return [lindex $words 0]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Classes, groups, counts, centroids and neighbours of a device list. Prints
# the table and returns the report, a dict from class to its facts. Every
# failed rule is one line of the error raised.
proc koumat::centroid::evaluate {devices what {nets {}}} {
    variable transistors
    variable shown
    set mos {}
    set others [dict create]
    foreach d $devices {
        if {![dict exists $d gate]} {
            dict incr others [dict get $d model]
        } elseif {![dict exists $d x0]} {
            error "$what: the transistor at ([dict get $d x], [dict get $d y]) has no gate rectangle"
        } else {
            lappend mos $d
        }
    }
    set other_text [join [lmap {model n} $others {format "%d %s" $n $model}] {, }]
    if {[llength $mos] == 0} {
        error "$what: no transistors of the kit[expr {$other_text eq "" ? "" : ", only $other_text"}]"
    }

    set classes [dict create]
    foreach d $mos {
        dict lappend classes [class_name $d] $d
    }

    set report [dict create]
    set problems {}
    set found_nets {}
    set judged 0
    foreach class [lsort -dictionary [dict keys $classes]] {
        set members [dict get $classes $class]
        set active [lmap d $members {expr {[dummy $d] ? [continue] : $d}}]
        lassign [groups_of $active] common named
        set groups [dict create]
        set places [dict create]
        foreach {group d} $named {
            if {[llength $nets] && ![named $group $nets]} {
                continue
            }
            dict lappend groups $group [centre $d]
            dict lappend places $group $d
            foreach part [split $group /] {
                lappend found_nets $part [tail $part]
            }
        }

        set pitch_x [pitch [lmap d $members {lindex [centre $d] 0}]]
        set pitch_y [pitch [lmap d $members {lindex [centre $d] 1}]]
        if {$pitch_x eq ""} {
            set pitch_x $pitch_y
        }
        if {$pitch_y eq ""} {
            set pitch_y $pitch_x
        }
        if {[llength $active] == 0} {
            set status "dummies only"
        } elseif {[dict size $groups] == 0} {
            set status "not named"
        } elseif {[dict size $groups] == 1} {
            set status "one group, unmatched"
        } elseif {$pitch_x eq ""} {
            set status "judged"
            lappend problems "class $class: every unit lies in one place, no pitch"
        } else {
            set status "judged"
        }
        set summary [koumat::pattern::summary $groups]
        dict set report $class [dict create status $status common $common \
            pitch [list $pitch_x $pitch_y] active [llength $active] \
            dummies [expr {[llength $members] - [llength $active]}] groups $summary]
        if {$status ne "judged"} {
            continue
        }
        incr judged
        if {$pitch_x eq ""} {
            continue
        }

        # counts and centroids against the first group
        set first [lindex [dict keys $summary] 0]
        set count [dict get $summary $first count]
        lassign [dict get $summary $first centroid] fx fy
        set tx [expr {0.01 * $pitch_x}]
        set ty [expr {0.01 * $pitch_y}]
        dict for {group facts} $summary {
            set n [dict get $facts count]
            if {$n != $count} {
                lappend problems "class $class: group $group has $n units and group $first has $count, every group needs the same count"
            }
            lassign [dict get $facts centroid] gx gy
            foreach axis {x y} offset [list [expr {$gx - $fx}] [expr {$gy - $fy}]] \
                    limit [list $tx $ty] step [list $pitch_x $pitch_y] {
                if {abs($offset) > $limit} {
                    lappend problems [format "class %s: centroid of group %s (%.4f, %.4f) differs from group %s (%.4f, %.4f) by %.4f um in %s, more than %g (1 %% of the %s pitch %g um)" \
                        $class $group $gx $gy $first $fx $fy [expr {abs($offset)}] $axis $limit $axis $step]
                }
            }
        }

        # a transistor beside every side of each judged unit
        set lonely {}
        dict for {group units} $places {
            foreach d $units {
                set sides [lonely_sides $d $mos $pitch_x $pitch_y]
                if {[llength $sides]} {
                    lassign [centre $d] cx cy
                    lappend lonely [format "class %s: unit of group %s at (%.3f, %.3f) has no neighbour %s" \
                        $class $group $cx $cy [sides_text $sides]]
                }
            }
        }
        lappend problems {*}[lrange $lonely 0 [expr {$shown - 1}]]
        if {[llength $lonely] > $shown} {
            lappend problems "class $class: [expr {[llength $lonely] - $shown}] more units without a neighbour on some side"
        }
        set report_lonely($class) $lonely
    }

    # missing nets and nothing to compare
    foreach net $nets {
        if {$net ni $found_nets} {
            lappend missing $net
        }
    }
    if {[info exists missing]} {
        lappend problems "-nets: no group on [join $missing {, }]"
    }
    if {$judged == 0} {
        lappend problems "nothing to compare, no device class holds two or more groups"
    }

    # table
    puts [format "%s: %d transistors in %d class%s%s" $what [llength $mos] [dict size $classes] \
        [expr {[dict size $classes] == 1 ? "" : "es"}] \
        [expr {$other_text eq "" ? "" : ", other devices not read: $other_text"}]]
    dict for {class facts} $report {
        lassign [dict get $facts pitch] px py
        set pitch_text [expr {$px eq "" ? "no pitch" : [format "pitch %.3f x %.3f um" $px $py]}]
        puts [format "  class %s: %s, %d active and %d dummy units, %s" $class $pitch_text \
            [dict get $facts active] [dict get $facts dummies] [dict get $facts status]]
        if {[dict size [dict get $facts groups]] == 0} {
            continue
        }
        puts [format "    %-20s %6s %12s %12s" group units "x (um)" "y (um)"]
        dict for {group summary} [dict get $facts groups] {
            lassign [dict get $summary centroid] x y
            puts [format "    %-20s %6d %12.4f %12.4f" $group [dict get $summary count] $x $y]
        }
        if {[info exists report_lonely($class)]} {
            foreach line $report_lonely($class) {
                puts "    $line"
            }
        }
    }
    if {[llength $problems]} {
        return -code error -errorcode [list KOUMAT CENTROID $report] \
            [join [lmap line $problems {string cat "$what: " $line}] \n]
    }
    return $report
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
proc koumat::centroid_check {cell args} {
    set o [koumat::options centroid_check $args {-nets ""} {}]
    set nets [dict get $o -nets]
    if {[catch {llength $nets}]} {
        error "-nets: not a well-formed list of net names"
    }
    foreach net $nets {
        if {![regexp {^[^\s/]+$} $net]} {
            error "-nets: '$net' is not a net name"
        }
    }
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

    # extraction in a scratch folder, gates probed in the extracted cell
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
        set unit [expr {round([cif scale out] * 1e6) / 1e6}]
        set devices [koumat::centroid::read_ext [file join $folder $target.ext] $unit]
        set devices [koumat::centroid::probe_gates $devices $unit]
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
    return [koumat::centroid::evaluate $devices "centroid_check $cell" $nets]
}
