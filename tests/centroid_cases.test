# ------------------------------------------------------------------------------
# centroid_cases.test   centroid_check on hand-painted cells (runs in: magic)
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require koumat
set cases [file join $here cases centroid_check]

source [file join $cases paint.tcl]
foreach script {pair mirror comparator shorted counts limits kit bent} {
    source [file join $cases $script.tcl]
}

# code, the report (also on failure) and the error's lines
proc judged {cell args} {
    set code [catch {koumat::centroid_check $cell {*}$args} result options]
    if {$code} {
        set report [lindex [dict get $options -errorcode] 2]
        return [list $code $report [split $result \n]]
    }
    return [list 0 $result {}]
}

proc groups {report class} {
    set result {}
    dict for {group facts} [dict get $report $class groups] {
        lappend result $group [dict get $facts count] \
            {*}[lmap value [dict get $facts centroid] {format %.4f $value}]
    }
    return $result
}

# lines of the error that match a pattern
proc lines {messages pattern} {
    llength [lsearch -all -glob $messages $pattern]
}

# ------------------------------------------------------------------------------
# Differential pair
# ------------------------------------------------------------------------------
test pair-classes {the pair's long units match and its short diode dummies are set aside} -body {
    lassign [judged pair_cc] code report messages
    list [dict keys $report] [dict get $report {nfet_01v8 2/0.5} status] \
        [dict get $report {nfet_01v8 2/4} status] [groups $report {nfet_01v8 2/4}]
} -result {{{nfet_01v8 2/0.5} {nfet_01v8 2/4}} {dummies only} judged {DA 2 11.0000 8.5000 DB 2 11.0000 8.5000}}

test pair-row-ends {with dummies only at the row ends the pair fails on the neighbour rule alone} -body {
    lassign [judged pair_cc] code report messages
    list $code [llength $messages] [lines $messages "*no neighbour below"] \
        [lines $messages "*no neighbour above"] [lines $messages "*: centroid of*"] [lines $messages "*units and*"]
} -result {1 4 2 2 0 0}

test pair-ringed {with short dummies above and below the pair passes} -body {
    lassign [judged pair_cc_ringed] code report messages
    list $code [groups $report {nfet_01v8 2/4}]
} -result {0 {DA 2 11.0000 8.5000 DB 2 11.0000 8.5000}}

test pair-one-row {one row with a dummy at each end names each unit and its missing sides} -body {
    lassign [judged pair_row] code report messages
    list $code [lsort $messages]
} -result {1 {{centroid_check pair_row: class nfet_01v8 2/2: unit of group DA at (21.000, 6.000) has no neighbour below and above} {centroid_check pair_row: class nfet_01v8 2/2: unit of group DA at (6.000, 6.000) has no neighbour below and above} {centroid_check pair_row: class nfet_01v8 2/2: unit of group DB at (11.000, 6.000) has no neighbour below and above} {centroid_check pair_row: class nfet_01v8 2/2: unit of group DB at (16.000, 6.000) has no neighbour below and above}}}

# ------------------------------------------------------------------------------
# pfet mirrors
# ------------------------------------------------------------------------------
test mirror-classes {the 4 by 4 pfet mirror matches and its off dummies on the drain nets are set aside} -body {
    lassign [judged mirror_cc] code report messages
    list [dict get $report {pfet_01v8 2/0.5} status] [groups $report {pfet_01v8 2/4}] \
        [lines $messages "*: centroid of*"] [lines $messages "*units and*"] [lines $messages "*no neighbour*"]
} -result {{dummies only} {DA 8 17.0000 13.5000 DB 8 17.0000 13.5000} 0 0 8}

test mirror-ringed {with long dummy rows above and below the mirror passes} -body {
    lassign [judged mirror_cc_ringed] code report messages
    list $code [dict get $report {pfet_01v8 2/4} dummies] [groups $report {pfet_01v8 2/4}]
} -result {0 12 {DA 8 17.0000 13.5000 DB 8 17.0000 13.5000}}

test mirror-side-by-side {a 1:1 mirror side by side fails on its centroid in x} -body {
    lassign [judged mirror_side] code report messages
    list $code [lindex $messages 0] [dict get $report {pfet_01v8 2/0.5} status] \
        [dict keys [dict get $report {pfet_01v8 2/0.5} groups]]
} -result {1 {centroid_check mirror_side: class pfet_01v8 2/4: centroid of group OUT (14.0000, 6.0000) differs from group G (8.0000, 6.0000) by 6.0000 um in x, more than 0.06 (1 % of the x pitch 6 um)} {one group, unmatched} NB}

# ------------------------------------------------------------------------------
# Comparator of 5 V devices
# ------------------------------------------------------------------------------
test comparator-classes {the 5 V comparator is read as five classes} -body {
    lassign [judged comparator] code report messages
    lmap class [dict keys $report] {list $class [dict get $report $class status]}
} -result {{{nfet_g5v0d10v5 2/1} judged} {{nfet_g5v0d10v5 4/1} judged} {{nfet_g5v0d10v5 8/1} {one group, unmatched}} {{pfet_g5v0d10v5 1/1} judged} {{pfet_g5v0d10v5 2/1} judged}}

test comparator-input-pair {the input pair side by side fails on its centroid in x} -body {
    lassign [judged comparator] code report messages
    list $code [lsearch -inline -glob $messages "*class nfet_g5v0d10v5 4/1: centroid*"]
} -result {1 {centroid_check comparator: class nfet_g5v0d10v5 4/1: centroid of group Y (10.5000, 12.0000) differs from group X (5.5000, 12.0000) by 5.0000 um in x, more than 0.05 (1 % of the x pitch 5 um)}}

test comparator-nets {-nets X Y judges the classes with groups on X and Y only} -body {
    lassign [judged comparator -nets {X Y}] code report messages
    list $code [lmap class [dict keys $report] {dict get $report $class status}] \
        [dict keys [dict get $report {pfet_g5v0d10v5 1/1} groups]] [lines $messages "*OUTP (*"]
} -result {1 {judged judged {not named} judged {not named}} {X Y} 0}

test comparator-nets-missing {a named net that the comparator lacks is named} -body {
    lassign [judged comparator -nets {X Y INM}] code report messages
    lsearch -inline -glob $messages "*-nets*"
} -result {centroid_check comparator: -nets: no group on INM}

# ------------------------------------------------------------------------------
# Shorted drains, counts and limits
# ------------------------------------------------------------------------------
test shorted-drains {a 4 by 4 array with A and B drains shorted has nothing to compare (F2)} -body {
    lassign [judged shorted] code report messages
    list $code [dict get $report {nfet_01v8 2/2} status] [groups $report {nfet_01v8 2/2}] $messages
} -result {1 {one group, unmatched} {D/S 16 13.5000 13.5000} {{centroid_check shorted: nothing to compare, no device class holds two or more groups}}}

test counts-a-larger {9 A and 7 B painted by hand fail on counts} -body {
    lassign [judged count_a] code report messages
    list $code [lindex $messages 0]
} -result {1 {centroid_check count_a: class nfet_01v8 2/2: group DB has 7 units and group DA has 9, every group needs the same count}}

test counts-b-larger {7 A and 9 B painted by hand fail on counts} -body {
    lassign [judged count_b] code report messages
    list $code [lindex $messages 0]
} -result {1 {centroid_check count_b: class nfet_01v8 2/2: group DB has 9 units and group DA has 7, every group needs the same count}}

test limit-x-inside {an A unit 0.39 um right moves A's centroid 0.975 % of the pitch and passes} -body {
    lassign [judged limit_x_inside] code report messages
    list $code [groups $report {nfet_01v8 2/2}]
} -result {0 {DA 8 13.5488 13.5000 DB 8 13.5000 13.5000}}

test limit-x-past {an A unit 0.41 um right moves A's centroid 1.025 % of the pitch and fails in x} -body {
    lassign [judged limit_x_past] code report messages
    list $code $messages
} -match glob -result {1 {{centroid_check limit_x_past: class nfet_01v8 2/2: centroid of group DB (13.5000, 13.5000) differs from group DA (13.5512, 13.5000) by 0.051* um in x, more than 0.05 (1 % of the x pitch 5 um)}}}

test limit-y-inside {an A unit 0.39 um up passes} -body {
    lassign [judged limit_y_inside] code report messages
    list $code [groups $report {nfet_01v8 2/2}]
} -result {0 {DA 8 13.5000 13.5488 DB 8 13.5000 13.5000}}

test limit-y-past {an A unit 0.41 um up fails in y} -body {
    lassign [judged limit_y_past] code report messages
    list $code $messages
} -match glob -result {1 {{centroid_check limit_y_past: class nfet_01v8 2/2: centroid of group DB (13.5000, 13.5000) differs from group DA (13.5000, 13.5512) by 0.051* um in y, more than 0.05 (1 % of the y pitch 5 um)}}}

test limit-b-x-past {a B unit 0.41 um left fails in x} -body {
    lassign [judged limit_b_x_past] code report messages
    list $code $messages
} -match glob -result {1 {{centroid_check limit_b_x_past: class nfet_01v8 2/2: centroid of group DB (13.4488, 13.5000) differs from group DA (13.5000, 13.5000) by 0.051* um in x*}}}

test limit-b-y-past {a B unit 0.41 um down fails in y} -body {
    lassign [judged limit_b_y_past] code report messages
    list $code $messages
} -match glob -result {1 {{centroid_check limit_b_y_past: class nfet_01v8 2/2: centroid of group DB (13.5000, 13.4488) differs from group DA (13.5000, 13.5000) by 0.051* um in y*}}}

test limit-turned {the square with every device turned passes at the same centroids} -body {
    lassign [judged limit_turned] code report messages
    list $code [groups $report {nfet_01v8 2/2}]
} -result {0 {DA 8 13.5000 13.5000 DB 8 13.5000 13.5000}}

# ------------------------------------------------------------------------------
# Cells of the kit's generator
# ------------------------------------------------------------------------------
test kit-pair {two-finger cells of the kit's generator in A B B A, wired by labels, pass} -body {
    lassign [judged kit_pair] code report messages
    list $code [dict keys $report] [dict get $report {nfet_01v8 2/1} dummies] \
        [groups $report {nfet_01v8 2/1}]
} -result {0 {{nfet_01v8 2/1}} 28 {DA 4 13.7500 9.0000 DB 4 13.7500 9.0000}}

test kit-pair-split {the same cells in A A B B fail on the centroid in x} -body {
    lassign [judged kit_pair_split] code report messages
    list $code $messages
} -result {1 {{centroid_check kit_pair_split: class nfet_01v8 2/1: centroid of group DB (17.2500, 9.0000) differs from group DA (10.2500, 9.0000) by 7.0000 um in x, more than 0.0129 (1 % of the x pitch 1.29 um)}}}

test bent-gate {a gate bent into an L cannot be placed and fails naming the device} -body {
    catch {koumat::centroid_check bent} message
    set message
} -result {centroid_check: the gate of sky130_fd_pr__nfet_01v8 at (0.000, 0.000) is not one W by L rectangle, so it cannot be placed}

cleanupTests
