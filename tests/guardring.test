# ------------------------------------------------------------------------------
# guardring.test   Cascode and guard ring checks (runs in: magic)
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require koumat

proc outcome {command name args} {
    set code [catch {$command $name {*}$args} message]
    list $code [koumat::draw::cell_exists $name] $message
}

# guard ring before anything is drawn
test ring-nothing-drawn {a ring with nothing drawn is refused} -body {
    outcome koumat::guardring t_ring3 -type p -net VSS
} -match glob -result {1 0 {guardring: nothing to surround*}}

# cascode
test cascode-no-core {-match of a missing cell is refused} -body {
    outcome koumat::cascode t_cas0 -device nfet_01v8 -match t_none
} -match glob -result {1 0 {-match: 't_none' is not a cell drawn by koumat::unitarray*}}

test cascode-plain-cell {-match of a cell not drawn by unitarray is refused} -body {
    koumat::draw::open_cell t_plain
    outcome koumat::cascode t_cas1 -device nfet_01v8 -match t_plain
} -match glob -result {1 0 {-match: 't_plain' is not a cell drawn by koumat::unitarray*}}

test cascode-nokit {device nokit is refused} -body {
    koumat::unitarray t_core -device nfet_01v8 -w 3 -l 3 -pattern {A B B A} -rows 2
    outcome koumat::cascode t_cas2 -device nokit -match t_core
} -match glob -result {1 0 {-device: unknown device 'nokit'*}}

test cascode-too-long {a cascode longer than the core pitch allows is refused} -body {
    outcome koumat::cascode t_cas3 -device nfet_01v8 -match t_core -l 5
} -match glob -result {1 0 {-l: 5 um needs a column pitch*}}

test cascode-drawn {a cascode on the core grid has the core's columns and pitch} -body {
    koumat::cascode t_cas -device nfet_01v8 -match t_core -w 3 -l 0.5
    set core [koumat::facts t_core]
    set cas [koumat::facts t_cas]
    list [expr {[dict get $cas columns] == [dict get $core columns]}] \
        [expr {[dict get $cas pitch_x] == [dict get $core pitch_x]}] \
        [expr {[lindex [dict get $cas origin] 1] == [dict get $core height]}]
} -result {1 1 1}

# guard ring
test ring-type {a type other than p or n is refused} -body {
    outcome koumat::guardring t_ring0 -type x -net VSS
} -match glob -result {1 0 {-type: must be p or n*}}

test ring-net {a missing net is refused} -body {
    outcome koumat::guardring t_ring1 -type p
} -match glob -result {1 0 {-net: required by guardring*}}

test ring-cells {a cell that is not loose is refused} -body {
    outcome koumat::guardring t_ring2 -type p -net VSS -cells t_plain
} -match glob -result {1 0 {-cells: 't_plain' is not a cell drawn since the last guard ring*}}

test ring-drawn {the ring holds the core and the cascode and passes Magic DRC} -body {
    koumat::guardring t_ring -type p -net VSS
    load t_ring
    select top cell
    drc check
    drc catchup
    list [lsort [cellname list children t_ring]] [drc list count total]
} -result {{t_cas t_core} 0}

test ring-tie-blocked {a cell boxed in on both sides is refused and no ring is left} -body {
    foreach {cell x} {t_west 0 t_middle 30 t_east 60} {
        koumat::unitarray $cell -device nfet_01v8 -w 2 -l 1 -pattern {A B B A} -rows 1
        koumat::origin $cell $x 0
    }
    outcome koumat::guardring t_ring4 -type p -net VSS -cells {t_west t_middle t_east}
} -match glob -result {1 0 {-cells: t_middle has no free side for its VSS tie to the ring*}}

# keep-out between enclosed cells, for the ties to the ring
test keepout {a box 1.01 um from another cell is clear, 0.99 um away is blocked, from either side} -body {
    dict set koumat::registry t_left [dict create box {0 0 10 10} origin {0 0} device ""]
    dict set koumat::registry t_right [dict create box {0 0 10 10} origin {20 0} device ""]
    set cells {t_left t_right}
    list [koumat::clear $cells t_left 10 2 18.99 3] [koumat::clear $cells t_left 10 2 19.01 3] \
        [koumat::clear $cells t_right 11.01 2 20 3] [koumat::clear $cells t_right 10.99 2 20 3]
} -result {1 0 1 0}

test keepout-well {a pfet array's extent includes its well overhang} -body {
    dict set koumat::registry t_well [dict create box {0 0 10 10} origin {5 5} device pfet_01v8]
    koumat::extent t_well
} -result {4.6 4.6 15.4 15.4}

cleanupTests
quit -noprompt
