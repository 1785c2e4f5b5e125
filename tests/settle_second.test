# ------------------------------------------------------------------------------
# settle_second.test   Drive edit and comparison of the settling study
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases settle_second]
source [file join [file dirname $here] study second settle.tcl]

proc case_text {name} {
    global cases
    sizing::read_text [file join $cases $name]
}

proc verdict {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return pass
}

# second node of the named elements, the gate or the cell's VG pin
proc gates {text names} {
    set parsed [second::read_block $text]
    set result {}
    foreach element [dict get $parsed elements] {
        set name [dict get $element name]
        if {$name in $names} {
            lappend result $name [lindex [dict get $element nodes] 1]
        }
    }
    return $result
}

proc names {text} {
    lmap element [dict get [second::read_block $text] elements] {dict get $element name}
}

# hand loads of halver.spice in um2
# VG: units 2 x 3 x 2 twice, dummies 4 x 6, trim series 6 twice, two cells
# of 4 x 1. VC: cascodes 2 x 1 x 2 twice, dummies 4 x 2.
set full {68 16}
set bare {48 16}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test loads-hand {the loads of the small halver match the hand areas} -body {
    set loads [dict get [second::read_block [case_text halver.spice]] loads]
    list [dict get $loads IBIAS area] [dict get $loads VC area]
} -result {68.0 16.0}

test bias-group {the bias is the feeder, diodes, MK, mirror and RIN} -body {
    set parsed [second::read_block [case_text halver.spice]]
    lsort [lmap index [dict get $parsed loads bias] {
        dict get [lindex [dict get $parsed elements] $index] name
    }]
} -result {XMCR XMK XMMR XMPD XMPF XMVG XRIN}

# 64 + 36 unit places and one trim series unit of 9 x 4.5 um, 16 cells of
# 1.9 x 20 um: 101 x 40.5 + 16 x 38 = 4698.5 um2. VC: 100 x 6 x 1.5.
test loads-sizing-hand {the sizing deck's loads against the hand figure} -body {
    set sizes [sizing::read_sizes [file join [file dirname $here] blocks halver sizes.tcl]]
    lmap area [second::model_loads $sizes] {format %.3f $area}
} -result {4698.500 900.000}

test loads-sizing-bare {without trim_l the sizing deck keeps the core and dummies} -body {
    set sizes [sizing::read_sizes [file join [file dirname $here] blocks halver sizes.tcl]]
    lmap area [second::model_loads [dict remove $sizes trim_l]] {format %.3f $area}
} -result {4050.000 900.000}

test continuation {a continuation line joins its element} -body {
    lindex [second::logical_lines "* title\nXA 1 2 3 4 m\n+ W=1 L=2\n\n+ m=3"] 0
} -result {XA 1 2 3 4 m  W=1 L=2  m=3}

test continuation-first {a netlist that starts with a continuation fails} -body {
    verdict {second::logical_lines "+ W=1"}
} -result {error: netlist starts with a continuation line}

# ------------------------------------------------------------------------------
# Weakened drives
# ------------------------------------------------------------------------------

test weakened-moves-all {every load on VG and VC moves, the bias stays} -body {
    set text [second::weakened [case_text halver.spice] $full {1e-4 2e-4} 0.1]
    gates $text {XMA XMB XMDU XMT1 XMT2 XCELL[1] XCELL[0] XMCA XMCB XMDC XMVG XMMR XMCR XMK}
} -result {XMCR VC XMK VC XMVG IBIAS XMMR IBIAS XMA IBIAS_CORE XMB IBIAS_CORE XMCA VC_CORE XMCB VC_CORE XMDU IBIAS_CORE XMDC VC_CORE XMT1 IBIAS_CORE XMT2 IBIAS_CORE {XCELL[1]} IBIAS_CORE {XCELL[0]} IBIAS_CORE}

# R = (1 / 0.1 - 1) / g: 9 / 1e-4 and 9 / 2e-4
test weakened-resistors {the drive resistors sit in the block only} -body {
    set text [second::weakened [case_text halver.spice] $full {1e-4 2e-4} 0.1]
    set parsed [second::subckts [second::logical_lines $text]]
    list [lsearch -all -inline [dict get $parsed HALVER body] R*] \
        [lsearch -all -inline [dict get $parsed CELL body] R*]
} -result {{{RIBIAS_DRIVE IBIAS IBIAS_CORE 90000} {RVC_DRIVE VC VC_CORE 45000}} {}}

test weakened-cell-pins {the trim cell keeps its own VG pin and body} -body {
    set text [second::weakened [case_text halver.spice] $full {1e-4 2e-4} 0.1]
    dict get [second::subckts [second::logical_lines $text]] CELL
} -result {pins {TT VG NA NB SA} body {{XMSA NA SA D VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42} {XMSB NB SB D VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42} {XMD D VG TT VSS sky130_fd_pr__nfet_01v8 L=4 W=1}}}

test weakened-missing-dummy {a netlist without the VG dummies fails} -body {
    verdict {second::weakened [case_text no_dummy.spice] $full {1e-4 2e-4} 0.1}
} -result {error: netlist as drawn: loads on IBIAS have 44 um2 of gate, the sizing deck 68 um2}

test weakened-missing-cell {a netlist with one trim cell left out fails} -body {
    verdict {second::weakened [case_text no_cell.spice] $full {1e-4 2e-4} 0.1}
} -result {error: netlist as drawn: loads on IBIAS have 64 um2 of gate, the sizing deck 68 um2}

# 0.1 % of 68 um2 is 0.068 um2
test weakened-match-limit {loads 0.05 um2 short pass, 0.1 um2 short fail} -body {
    list [verdict {second::weakened [case_text halver.spice] {68.05 16} {1e-4 2e-4} 0.1}] \
        [verdict {second::weakened [case_text halver.spice] {68.1 16} {1e-4 2e-4} 0.1}]
} -result {pass {error: netlist as drawn: loads on IBIAS have 68 um2 of gate, the sizing deck 68.1 um2}}

test weakened-vc-short {VC loads that differ fail too} -body {
    verdict {second::weakened [case_text halver.spice] {68 17} {1e-4 2e-4} 0.1}
} -result {error: netlist as drawn: loads on VC have 16 um2 of gate, the sizing deck 17 um2}

# ------------------------------------------------------------------------------
# Trim band
# ------------------------------------------------------------------------------

test trim-band-removed {the band goes, the core, dummies, bias and inverter stay} -body {
    names [second::without_trim [case_text halver.spice] $bare]
} -result {XMPD XMPF XMCR XMK XMVG XMMR XRIN XMA XMB XMCA XMCB XMDU XMDC XMIN XMIP}

test trim-band-bare-loads {the netlist without the band must match the bare sizing loads} -body {
    verdict {second::without_trim [case_text halver.spice] $full}
} -result {error: netlist without the trim band: loads on IBIAS have 48 um2 of gate, the sizing deck 68 um2}

test trim-band-then-weakened {the bare netlist can be weakened} -body {
    set text [second::weakened [second::without_trim [case_text halver.spice] $bare] $bare {1e-4 2e-4} 0.1]
    gates $text {XMA XMDU XMCA XMDC}
} -result {XMA IBIAS_CORE XMCA VC_CORE XMDU IBIAS_CORE XMDC VC_CORE}

# ------------------------------------------------------------------------------
# Garbled netlists
# ------------------------------------------------------------------------------

test no-ends {a block without .ends fails} -body {
    verdict {second::read_block [case_text no_ends.spice]}
} -result {error: subcircuit HALVER has no .ends}

test nokit {a device of no known kit fails} -body {
    verdict {second::read_block [case_text nokit.spice]}
} -result {error: XMT2: device 'NOKIT_NFET' not known}

test no-width {a MOSFET without W fails} -body {
    verdict {second::read_block [case_text no_width.spice]}
} -result {error: XMT2: no w}

test garbled-width {a width that is not a number fails} -body {
    verdict {second::read_block [case_text garbled_width.spice]}
} -result {error: XMT2: w is '3x', not a positive number}

test cell-channel {a trim cell that draws current from VG joins the bias and fails the loads} -body {
    verdict {second::weakened [case_text cell_channel.spice] $full {1e-4 2e-4} 0.1}
} -match glob -result {error: netlist as drawn: loads on IBIAS have * um2 of gate, the sizing deck 68 um2}

test no-vc-diode {VC held by no diode-connected device fails} -body {
    verdict {second::read_block [case_text no_vc_diode.spice]}
} -result {error: no diode-connected bias device holds VC}

test other-block {a netlist without the halver fails} -body {
    verdict {second::read_block [case_text other_block.spice]}
} -result {error: netlist has no subcircuit halver}

test empty-text {an empty netlist fails} -body {
    verdict {second::read_block ""}
} -result {error: netlist has no subcircuit halver}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

test agree-edges {at and just past a factor of 1.5, both ways} -body {
    list [second::agree 1e-3 1.5e-3] [second::agree 1e-3 1.51e-3] \
        [second::agree 1.5e-3 1e-3] [second::agree 1.51e-3 1e-3] \
        [second::agree -1e-3 -1.5e-3] [second::agree -1e-3 -1.51e-3]
} -result {1 0 1 0 1 0}

test agree-factor-2 {a model off by 2 fails either way} -body {
    list [second::agree 1e-3 2e-3] [second::agree 2e-3 1e-3] \
        [second::agree -1e-3 -2e-3] [second::agree -2e-3 -1e-3]
} -result {0 0 0 0}

test agree-time-edges {settling times at and just past a factor of 1.5, both ways} -body {
    list [second::agree_time 100 150] [second::agree_time 100 151] \
        [second::agree_time 150 100] [second::agree_time 151 100] \
        [second::agree_time 100 200] [second::agree_time 200 100]
} -result {1 0 1 0 0 0}

test agree-time-zero {a settling time of zero on either side fails} -body {
    list [second::agree_time 0 100] [second::agree_time 100 0] [second::agree_time 0 0]
} -result {0 0 0}

# a hundredth of the 0.1 % band is 1e-5
test agree-absolute {a sign change agrees only within 1e-5} -body {
    list [second::agree 4e-6 -4e-6] [second::agree 6e-6 -6e-6] [second::agree 0 9e-6] \
        [second::agree 0 1.1e-5] [second::agree -1e-4 1e-4]
} -result {1 0 1 0 0}

test bench-error-hand {100 ns after the edge is 99.9 uA against 100 uA} -body {
    format %.6f [second::bench_error [file join $cases step] 100e-9]
} -result -0.001000

test bench-error-between {150 ns after the edge lies midway between 99.9 and 100.2 uA} -body {
    format %.6f [second::bench_error [file join $cases step] 150e-9]
} -result 0.000500

test bench-error-short {a waveform that ends early fails} -body {
    verdict {second::bench_error [file join $cases short] 500e-9}
} -result {error: settle.dat ends before 500 ns after the edge}

test bench-error-missing {a missing folder fails} -body {
    string match "error: *" [verdict {second::bench_error [file join $cases none] 100e-9}]
} -result 1

test row-verdicts {compared rows pass or fail, others are printed only} -body {
    list [lrange [second::row case fig 1 1 1 1] 4 end] [lrange [second::row case fig 1 3 1 0] 4 end] \
        [lrange [second::row case fig 1 3 0 0] 4 end]
} -result {{ok {}} {fail {case, fig: bench 3 against model 1}} {{not compared} {}}}

# A model whose kick leaves IN at 0.18 - 0.03 - 3.33 pF x 30 mV / 10 pF,
# 0.14 V, against 0.12 V on the bench.
proc model {in_before} {
    sizing::settle_model [dict create half_current 100e-6 in_before $in_before \
        dvgs_unit 0.03 dvgs_cas 0.03 cgs_unit 3.333333e-12 cgs_cas 3.333333e-12 \
        g {1e-4 0 0 1e-4} c {10e-12 0 0 10e-12} x {1e-12 1e-12} y {0 0} start {0 0}]
}

proc verdicts {folder in_before {judge 0}} {
    global cases
    set case [dict create label case from 200e-9 judge_time $judge]
    lmap row [second::case_rows $case [model $in_before] [file join $cases $folder]] {
        list [lindex $row 1] [lindex $row 4]
    }
}

test case-rows-in {lowest IN 19 mV apart passes, 21 mV apart fails} -body {
    list [lindex [verdicts step 0.179] 2] [lindex [verdicts step 0.181] 2]
} -result {{{lowest IN (V)} ok} {{lowest IN (V)} fail}}

test case-rows-from {errors before the first compared time are printed only} -body {
    lmap pair [lrange [verdicts step 0.18] 3 end] {lindex $pair 1}
} -result {{not compared} {not compared} {not compared} fail fail fail}

test case-rows-final {a final Ia of half the expected current fails} -body {
    list [lindex [verdicts step 0.18] 1] [lindex [verdicts final_low 0.18] 1]
} -result {{{final Ia (uA)} ok} {{final Ia (uA)} fail}}

test case-rows-time {the settling time is judged only where the case asks} -body {
    list [lindex [verdicts step 0.18 0] 0] [lindex [verdicts step 0.18 1] 0]
} -result {{{settle (ns)} {not compared}} {{settle (ns)} fail}}

# ------------------------------------------------------------------------------
# Drive resistors in the model
# ------------------------------------------------------------------------------

# Taking the second drive from g11 gives 5.263e-05 in place of 1e-05.
test series-drive-diagonal {drives at a tenth of their conductance, two nodes} -body {
    lmap value [second::series_drive {1e-3 0 0 1e-4} 0.1] {format %.4g $value}
} -result {0.0001 0 0 1e-05}

# (G^-1 + R)^-1 by hand, with R of 9 and 90 kOhm
test series-drive-coupled {coupled drives at a tenth of their conductance} -body {
    lmap value [second::series_drive {1e-3 -2e-4 -2e-4 1e-4} 0.1] {format %.4g $value}
} -result {9.467e-05 -2.959e-06 -2.959e-06 9.467e-06}

test series-drive-tail {a tail node's row and column stay as they are} -body {
    lmap value [second::series_drive {1e-3 0 0 0 1e-4 0 -5e-5 0 6e-5} 0.1] {format %.4g $value}
} -result {0.0001 0 0 0 1e-05 0 -5e-05 0 6e-05}

cleanupTests
