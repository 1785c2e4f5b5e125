# ------------------------------------------------------------------------------
# unitarray.test   Primitive argument checks and drawn arrays (runs in: magic)
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require koumat

set user_pattern {A B B A B A A B}

proc refused {name args} {
    set code [catch {koumat::unitarray $name {*}$args} message]
    list $code [koumat::draw::cell_exists $name] $message
}

proc one_more_a {} {
    set array [koumat::pattern::expand {A B B A B A A B} 8]
    lset array 0 1 A
    return $array
}

# refused before drawing, no cell left
test counts-33-31 {33 A against 31 B is refused} -body {
    refused t_counts -device nfet_01v8 -w 2 -l 2 -pattern [one_more_a]
} -match glob -result {1 0 {-pattern: group B has 31 units and group A has 33*}}

test centroid-a-left {A one pitch left of B is refused} -body {
    refused t_centroid_a -device nfet_01v8 -w 2 -l 2 -pattern {{A B A B} {A B A B}}
} -match glob -result {1 0 {-pattern: centroid of group B*}}

test centroid-b-left {B one pitch left of A is refused} -body {
    refused t_centroid_b -device nfet_01v8 -w 2 -l 2 -pattern {{B A B A} {B A B A}}
} -match glob -result {1 0 {-pattern: centroid of group B (1.0000*}}

test empty-pattern {an empty pattern is refused} -body {
    refused t_empty -device nfet_01v8 -w 2 -l 2 -pattern {} -rows 8
} -match glob -result {1 0 {-pattern: empty*}}

test unequal-rows {rows of unequal length are refused} -body {
    refused t_rows -device nfet_01v8 -w 2 -l 2 -pattern {{A B B A} {B A A}}
} -match glob -result {1 0 {-pattern: rows of unequal length*}}

test rows-disagree {-rows that disagree with the list form are refused} -body {
    refused t_disagree -device nfet_01v8 -w 2 -l 2 -pattern {{A B} {B A}} -rows 4
} -match glob -result {1 0 {-rows: 4 disagrees*}}

test dummies-zero {-dummies 0 is refused} -body {
    refused t_dummies -device nfet_01v8 -w 2 -l 2 -pattern $user_pattern -rows 8 -dummies 0
} -match glob -result {1 0 {-dummies: must be a whole number of at least 1*}}

test garbled {a pattern that is not a list is refused} -body {
    refused t_garbled -device nfet_01v8 -w 2 -l 2 -pattern "\{A B B A" -rows 8
} -match glob -result {1 0 {-pattern: not a well-formed list*}}

test unknown-device {device nokit is refused} -body {
    refused t_nokit -device nokit -w 2 -l 2 -pattern $user_pattern -rows 8
} -match glob -result {1 0 {-device: unknown device 'nokit'*}}

test short-gate {a length under the device's least is refused} -body {
    refused t_short -device nfet_01v8 -w 2 -l 0.1 -pattern $user_pattern -rows 8
} -match glob -result {1 0 {-l: 0.1 um is outside 0.15*}}

test off-grid {a width off the grid is refused} -body {
    refused t_grid -device nfet_01v8 -w 2.001 -l 2 -pattern $user_pattern -rows 8
} -match glob -result {1 0 {-w: 2.001 um is off the 0.005 um grid*}}

test narrow-for-buses {a width too small for the row buses is refused} -body {
    refused t_narrow -device nfet_01v8 -w 0.6 -l 2 -pattern $user_pattern -rows 8
} -match glob -result {1 0 {-w: 0.6 um leaves*}}

test unknown-option {an unknown option is refused} -body {
    refused t_option -device nfet_01v8 -w 2 -l 2 -pattern $user_pattern -rows 8 -colour red
} -match glob -result {1 0 {-colour: unknown option*}}

test existing-cell {a name already in use is refused} -body {
    koumat::draw::open_cell t_taken
    refused t_taken -device nfet_01v8 -w 2 -l 2 -pattern $user_pattern -rows 8
} -match glob -result {1 1 {NAME: cell 't_taken' exists already*}}

# drawn arrays
proc extracted {cell} {
    set folder [file join [pwd] build tests extract_$cell]
    file mkdir $folder
    set back [pwd]
    cd $folder
    load $cell
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    cd $back
    set handle [open [file join $folder $cell.spice]]
    set text [read $handle]
    close $handle
    set drains [dict create]
    foreach line [split $text \n] {
        if {[string match X* $line] && [string match *nfet_01v8* $line]} {
            lassign $line - drain gate source
            dict incr drains "$drain $gate $source"
        }
    }
    return $drains
}

test user-array-drawn {the user's pattern with -rows 8 draws 64 units and the dummy ring} -body {
    koumat::unitarray t_core -device nfet_01v8 -w 4 -l 4 -pattern $user_pattern -rows 8 -dummies 1
    set facts [koumat::facts t_core]
    list [dict get $facts rows] [dict get $facts columns]
} -result {10 10}

test user-array-extracts {the drawn core extracts to 32 units on each drain and 36 dummies} -body {
    set drains [extracted t_core]
    lsort -stride 2 -index 0 $drains
} -result {{D_A G S} 32 {D_B G S} 32 {VSS VSS VSS} 36}

test two-dummy-rings {-dummies 2 draws two rings} -body {
    koumat::unitarray t_two -device nfet_01v8 -w 2 -l 1 -pattern {A B B A} -rows 2 -dummies 2
    set drains [extracted t_two]
    lsort -stride 2 -index 0 $drains
} -result {{D_A G S} 4 {D_B G S} 4 {VSS VSS VSS} 40}

test dummygate-unknown {-dummygate takes tie or gate only} -body {
    refused t_dg_word -device nfet_01v8 -w 2 -l 2 -pattern {A B B A} -rows 2 -dummygate nokit
} -match glob -result {1 0 {-dummygate: must be tie or gate*}}

test dummygate-two-rings {-dummygate gate with two dummy rings is refused} -body {
    refused t_dg_two -device nfet_01v8 -w 2 -l 2 -pattern {A B B A} -rows 2 -dummies 2 -dummygate gate
} -match glob -result {1 0 {-dummygate: gate needs exactly one dummy ring*}}

test dummygate-extracts {gated dummies extract with their gates on G, source and drain on VSS} -body {
    koumat::unitarray t_gated -device nfet_01v8 -w 4 -l 4 -pattern $user_pattern -rows 8 -dummygate gate
    set drains [extracted t_gated]
    lsort -stride 2 -index 0 $drains
} -result {{D_A G S} 32 {D_B G S} 32 {VSS G VSS} 36}

test dummygate-cascode {cascode dummies with -dummygate gate sit on the cascode gate} -body {
    koumat::cascode t_gated_cas -device nfet_01v8 -match t_gated -w 4 -l 1 -dummygate gate
    set drains [extracted t_gated_cas]
    lsort -stride 2 -index 0 $drains
} -result {{D_A G S_A} 32 {D_B G S_B} 32 {VSS G VSS} 36}

test dummygate-drc {the gated array and its cascodes have no Magic DRC error} -body {
    set errors 0
    foreach cell {t_gated t_gated_cas} {
        load $cell
        select top cell
        drc check
        drc catchup
        incr errors [drc list count total]
    }
    set errors
} -result 0

test drawn-array-drc {the user's array has no Magic DRC error} -body {
    load t_core
    select top cell
    drc check
    drc catchup
    drc list count total
} -result 0

cleanupTests
quit -noprompt
