# ------------------------------------------------------------------------------
# ring_check.test   Guard ring check on damaged rings (runs in: magic)
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require koumat

set checker [file join $root koumat ring_check.py]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set scratch [file join $root build tests ring_check]
file delete -force $scratch
file mkdir $scratch

proc area {x0 y0 x1 y1} {
    box [koumat::draw::um $x0] [koumat::draw::um $y0] [koumat::draw::um $x1] [koumat::draw::um $y1]
}

# Array and ring named after the case, edited in the ring cell, written and
# dropped. The outer box of an nfet array's ring is -1.57 -1.57 28.02 15.57.
proc ring_case {tag edit {top ""} {device nfet_01v8} {type p} {net VSS}} {
    global scratch
    koumat::unitarray ${tag}_core -device $device -w 2 -l 2 -pattern {A B B A} -rows 2
    koumat::guardring ${tag}_ring -type $type -net $net -cells ${tag}_core
    load ${tag}_ring
    eval $edit
    set cells [list ${tag}_ring ${tag}_core]
    if {$top ne ""} {
        koumat::draw::open_cell ${tag}_top
        eval $top
        set cells [linsert $cells 0 ${tag}_top]
    }
    load [lindex $cells 0]
    gds write [file join $scratch $tag.gds]
    koumat::write_rings [file join $scratch $tag.rings]
    foreach cell $cells {
        koumat::draw::drop_cell $cell
    }
    return [file join $scratch $tag]
}

proc run {gds rings} {
    global python checker
    set code [catch {exec $python $checker $gds $rings 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

proc verdict {base} {
    lassign [run $base.gds $base.rings] status output
    list $status [lindex [split $output \n] end]
}

# Magic places the cuts of each remaining piece afresh, so the spacing
# depends on both ends of the erased stretch. Erased from x = 4.905 um
# along the bottom side, 0.66 um leaves 0.985 um between cuts and 0.74 um
# leaves 1.025 um.
proc bottom_cuts {tag length} {
    ring_case $tag "area 4.905 -1.57 [expr {4.905 + $length}] -1.0 ; erase psc ; paint psd"
}

proc garbled {tag text} {
    global scratch
    set path [file join $scratch $tag.rings]
    set handle [open $path w]
    puts $handle "# ring type net x0 y0 x1 y1 band (um)"
    puts -nonewline $handle $text
    close $handle
    return $path
}

set closed [ring_case closed {}]

# whole rings
test closed {a closed ring passes} -body {
    lassign [run $closed.gds $closed.rings] status output
    list $status [regexp -line {^closed_ring\s+p\s+VSS\s+24\s+closed$} $output] \
        [lindex [split $output \n] end]
} -result {0 1 {ring check: PASS}}

test n-ring {an n ring around a pfet array passes} -body {
    set base [ring_case well {} {} pfet_01v8 n VDD]
    lassign [run $base.gds $base.rings] status output
    list $status [regexp -line {^well_ring\s+n\s+VDD\s+24\s+closed$} $output] \
        [lindex [split $output \n] end]
} -result {0 1 {ring check: PASS}}

test placed {a ring placed off the origin in a top cell is checked where it lies} -body {
    verdict [ring_case placed {} {koumat::draw::place placed_ring 10 5}]
} -result {0 {ring check: PASS}}

# damaged rings
test tap-gap {a side without taps fails naming the gap} -body {
    set base [ring_case gap {area 27.45 -1.0 28.02 15.0 ; erase psd ; erase psc}]
    lassign [run $base.gds $base.rings] status output
    list $status [regexp -line {^gap_ring\s+p\s+VSS\s+24\s+1 gap$} $output] \
        [regexp {gap_ring: tap gap \(27.450 -1.000\)-\(28.020 15.000\)} $output]
} -result {1 1 1}

test contact-run {a side with taps but no contacts fails naming the run} -body {
    set base [ring_case bare {area 27.45 -1.0 28.02 15.0 ; erase psc ; paint psd}]
    lassign [run $base.gds $base.rings] status output
    list $status [regexp {tap gap} $output] [regexp {bare_ring: missing contact run} $output]
} -result {1 0 1}

test met1-strap {a side without metal 1 fails naming the met1 strap} -body {
    set base [ring_case unstrapped {area 27.45 -1.0 28.02 15.0 ; erase metal1}]
    lassign [run $base.gds $base.rings] status output
    list $status [regexp {tap gap|contact run|li strap} $output] \
        [regexp {unstrapped_ring: met1 strap open at \(27.735 -1.000\)-\(27.735 15.000\)} $output] \
        [lindex [split $output \n] end]
} -result {1 0 1 {ring check: FAIL (1 problem)}}

# Magic erases the tap contacts under the cut along with the li and keeps the
# tap diffusion. The cut therefore lies between the contacts on either side.
test li-strap {an li strap cut across one side fails naming the li strap} -body {
    set base [ring_case cut {area 27.45 7.0 28.02 7.5 ; erase locali}]
    lassign [run $base.gds $base.rings] status output
    list $status [regexp {tap gap|contact run|met1 strap} $output] \
        [regexp {cut_ring: li strap open at \(27.735 7.000\)-\(27.735 7.500\)} $output] \
        [lindex [split $output \n] end]
} -result {1 0 1 {ring check: FAIL (1 problem)}}

test spacing-under {cuts 0.985 um apart pass} -body {
    verdict [bottom_cuts under 0.66]
} -result {0 {ring check: PASS}}

test spacing-over {cuts 1.025 um apart fail with a 0.025 um run} -body {
    set base [bottom_cuts over 0.74]
    lassign [run $base.gds $base.rings] status output
    regexp {over_ring: missing contact run \(([-0-9.]+) [-0-9.]+\)-\(([-0-9.]+) } $output -> x0 x1
    list $status [format %.3f [expr {$x1 - $x0}]] [lindex [split $output \n] end]
} -result {1 0.025 {ring check: FAIL (1 problem)}}

test wrong-net {a ring labelled VDD while the list says VSS fails} -body {
    set base [ring_case relabel {
        area -1.57 -1.57 -1.0 15.57
        erase labels
        koumat::draw::text VDD metal1 -1.43 -1.43 -1.14 15.43
    }]
    lassign [run $base.gds $base.rings] status output
    list $status [regexp {relabel_ring: wrong net, the tap is on VDD, the list says VSS} $output]
} -result {1 1}

# The check names a net by the labels nearest the top, so the core's G
# reads as a pin of the ring's VSS and this short passes.
test short-to-pin {ring metal run onto the core's gate rail fails} -body {
    set base [ring_case short {koumat::draw::rect metal1 -1.2 4.5 0.6 4.8}]
    lassign [run $base.gds $base.rings] status output
    list $status [regexp {short_ring: wrong net, the tap is on G, VSS} $output]
} -result {1 1}

test stray-nfet {an nfet outside the ring in the top cell fails} -body {
    set base [ring_case stray {} {
        koumat::draw::place stray_ring 10 5
        koumat::draw::rect ndiff -5 0 -3 1
        koumat::draw::rect poly -4.25 -0.5 -3.75 1.5
    }]
    lassign [run $base.gds $base.rings] status output
    list $status [regexp {1 nfet outside every p ring, at \(-4.000 0.500\)} $output] \
        [lindex [split $output \n] end]
} -result {1 1 {ring check: FAIL (1 problem)}}

# inputs that stop the check
test missing-gds {a missing GDS fails} -body {
    run [file join $scratch none.gds] $closed.rings
} -match glob -result {2 {*GDS *none.gds: no such file*}}

test absent-ring {a listed ring that is not in the GDS fails} -body {
    run $closed.gds [garbled absent "t_absent p VSS -1.57 -1.57 28.02 15.57 0.57\n"]
} -match glob -result {2 {*ring t_absent is listed but is not a cell*}}

test garbled {a short line, a word in the box and a type x each fail} -body {
    lmap {tag line} {
        short   "closed_ring p VSS -1.57 -1.57 28.02 15.57\n"
        word    "closed_ring p VSS -1.57 low 28.02 15.57 0.57\n"
        type    "closed_ring x VSS -1.57 -1.57 28.02 15.57 0.57\n"
    } {
        lassign [run $closed.gds [garbled $tag $line]] status output
        list $status [regexp {cannot run: ring list .*, line 2: } $output]
    }
} -result {{2 1} {2 1} {2 1}}

test empty-list {a list with no rings fails} -body {
    run $closed.gds [garbled empty ""]
} -match glob -result {2 {*no rings listed*}}

cleanupTests
