# ------------------------------------------------------------------------------
# sqrtn.test   Square-root study: netlist, decks, kit terms and figures
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases sqrtn]
source [file join $root study sqrtn sqrtn.tcl]

proc verdict {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return pass
}

proc case_text {name} {
    global cases
    ngspice::read_text [file join $cases $name]
}

proc unit_of {name} {
    sqrtn::unit_from_netlist [case_text $name]
}

# header text including the model files of two case folders, one path
# quoted and one bare
proc kit_header {global_folder fet_folder} {
    global cases
    join [list "* corner tt" \
        ".include \"[file join $cases $global_folder models_global.spice]\"" \
        ".include [file join $cases $fet_folder models_fet.spice]" \
        ".temp 27"] \n
}

set header "* corner tt\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 27"
set unit   [dict create w 9 l 4.5 a 32 b 32]
set sizes  [dict create unit_w 9.0 unit_l 4.5 vg_units 3]
set kit    [dict create constant 3.356e-3 factor 1 beta 0.0]

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

test unit-schematic {the schematic netlist counts XMA and XMB only} -body {
    unit_of schematic.spice
} -result {w 9 l 4.5 a 32 b 32}

test unit-extracted {suffixed nets and one line per unit} -body {
    unit_of extracted.spice
} -result {w 9 l 4.5 a 2 b 2}

test unit-no-halver {a netlist without the halver fails} -body {
    verdict {unit_of no_halver.spice}
} -result {error: netlist has no subcircuit halver}

test unit-none {a halver without core units fails} -body {
    verdict {unit_of no_units.spice}
} -result {error: netlist has no unit (nfet with its gate on IBIAS from IN to NA or NB)}

test unit-two-sizes {units of two sizes fail} -body {
    verdict {unit_of two_sizes.spice}
} -result {error: the units differ in size: 8 4.5, 9 4.5 (W L in um)}

test unit-unequal {unequal counts on NA and NB fail} -body {
    verdict {unit_of unequal.spice}
} -result {error: 32 units on NA against 30 on NB}

test unit-nokit {a device of no known kit fails} -body {
    verdict {unit_of nokit.spice}
} -result {error: XMT1: device 'NOKIT_NFET' not known}

test unit-garbled {a garbled W fails} -body {
    verdict {unit_of garbled_width.spice}
} -result {error: XMA: w is '9.0x', not a positive number}

test sizes-read {the sizing script's reader gives the sizes the study uses} -body {
    set read [sizing::read_sizes [file join $root blocks halver sizes.tcl]]
    lmap key {unit_w unit_l vg_units} {dict exists $read $key}
} -result {1 1 1}

test check-equal {the netlist's unit against sizes.tcl} -body {
    verdict {sqrtn::check_unit $unit $sizes}
} -result pass

test check-off {W or L 1 % off fails naming the size} -body {
    list [verdict {sqrtn::check_unit [dict replace $unit w 9.09] $sizes}] \
        [verdict {sqrtn::check_unit [dict replace $unit l 4.455] $sizes}]
} -result {{error: unit W is 9.09 um in the netlist against 9.0 um in sizes.tcl} {error: unit L is 4.455 um in the netlist against 4.5 um in sizes.tcl}}

# ------------------------------------------------------------------------------
# Header and decks
# ------------------------------------------------------------------------------

test header-set {mismatch and seed are set} -body {
    sqrtn::header_with $header 1 100002
} -result {{* corner tt} {.param MC_MM_SWITCH=1} {.option seed=100002} {.temp 27}}

test header-no-seed {a header without the seed line fails} -body {
    verdict {sqrtn::header_with "* corner tt\n.param MC_MM_SWITCH=0" 1 5}
} -result {error: header sets MC_MM_SWITCH 1 times and the seed 0 times, once each expected}

test header-two-switches {a header with two MC_MM_SWITCH lines fails} -body {
    verdict {sqrtn::header_with "$header\n.param  mc_mm_switch = 1" 1 5}
} -result {error: header sets MC_MM_SWITCH 2 times and the seed 1 times, once each expected}

test halves-eight {one row of the halver's pattern} -body {
    sqrtn::halves 8
} -result {A B B A B A A B}

test halves-sixteen {the second row runs the other way} -body {
    sqrtn::halves 16
} -result {A B B A B A A B B A A B A B B A}

test halves-refused {12, 4 and x are refused} -body {
    lmap count {12 4 x} {verdict {sqrtn::halves $count}}
} -result {{error: unit count '12' is not a whole number of rows of 8} {error: unit count '4' is not a whole number of rows of 8} {error: unit count 'x' is not a whole number of rows of 8}}

# unit current 200 uA / 64 = 3.125 uA: 3 replicas take 9.375 uA, 8 units 25 uA
test deck-units {one instance per unit, four on each side} -body {
    set lines [split [sqrtn::deck [sqrtn::header_with $header 1 7] 8 $unit $sizes 0] \n]
    set units [lsearch -all -inline -regexp $lines {^xu[0-9]+ }]
    list [llength $units] \
        [llength [lsearch -all -regexp $units {^xu[0-9]+ na vg in 0 sky130_fd_pr__nfet_01v8 w=9 l=4.5 mult=1 m=1$}]] \
        [llength [lsearch -all -regexp $units {^xu[0-9]+ nb vg in 0 sky130_fd_pr__nfet_01v8 w=9 l=4.5 mult=1 m=1$}]] \
        [lsearch -inline $lines {ivg *}] [lsearch -inline $lines {iin *}]
} -result {8 4 4 {ivg 0 vg 9.375e-06} {iin in 0 2.5e-05}}

test deck-probes {the device probes only in the nominal deck} -body {
    lmap nominal {1 0} {
        set text [sqrtn::deck [sqrtn::header_with $header $nominal 1] 32 $unit $sizes $nominal]
        llength [lsearch -all [split $text \n] {*@m.xu1.msky130_fd_pr__nfet_01v8\[*}]
    }
} -result {4 0}

test jobs-seeds {run names, and each size's seeds from its own block} -body {
    set jobs [sqrtn::jobs $header $unit $sizes 2 0]
    set settings {^\.(param|option) }
    list [dict keys $jobs] \
        [lsearch -all -inline -regexp [split [dict get $jobs n32_s2] \n] $settings] \
        [lsearch -all -inline -regexp [split [dict get $jobs n8_nominal] \n] $settings]
} -result {{n8_nominal n8_s1 n8_s2 n32_nominal n32_s1 n32_s2 n128_nominal n128_s1 n128_s2} {{.param MC_MM_SWITCH=1} {.option seed=200002}} {{.param MC_MM_SWITCH=0} {.option seed=1}}}

test jobs-block {the corner's block shifts every sample seed} -body {
    set jobs [sqrtn::jobs $header $unit $sizes 2 800000]
    lsearch -all -inline -regexp [split [dict get $jobs n128_s1] \n] {^\.option seed}
} -result {{.option seed=1100001}}

test jobs-stride {as many samples as the stride fail} -body {
    verdict {sqrtn::jobs $header $unit $sizes 100000 0}
} -result {error: 100000 samples do not fit a seed stride of 100000}

test seed-corners {the five corners draw five blocks, and another signoff seed others} -body {
    set corners {tt ss_cold ss_hot ff_cold ff_hot}
    set plain [lmap corner $corners {sqrtn::seed_block "" $corner}]
    set other [lmap corner $corners {sqrtn::seed_block 10001 $corner}]
    list [llength [lsort -unique $plain]] [llength [lsort -unique [concat $plain $other]]]
} -result {5 10}

test seed-range {every block and its seeds stay below 2^31} -body {
    set worst [expr {($sqrtn::seed_blocks - 1) * $sqrtn::seed_block_size + 3 * $sqrtn::seed_stride + 99999}]
    list [expr {$worst < 2 ** 31}] [expr {[sqrtn::seed_block "" tt] % $sqrtn::seed_block_size}]
} -result {1 0}

test seed-garbled {a garbled SIGNOFF_SEED or an empty corner fails} -body {
    list [verdict {sqrtn::seed_block 12x tt}] [verdict {sqrtn::seed_block "" ""}]
} -result {{error: SIGNOFF_SEED is '12x', not a whole number} {error: no corner for the seed block}}

# ------------------------------------------------------------------------------
# The unit device's models
# ------------------------------------------------------------------------------

proc models_of {name} {
    sqrtn::device_models [case_text [file join models $name models_fet.spice]]
}

test models-kept {the lines outside subcircuits and the unit's subcircuit are kept} -body {
    split [string trimright [models_of plain] \n] \n
} -result {{* FET models cut down for the unit-model tests} {.param global_one = 1} {* between the subcircuits} {.subckt sky130_fd_pr__nfet_01v8 d g s b} {+ mult=1} {Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}} {.model nshort_model.1 nmos} {+ lmin = 1e-6} {.ends sky130_fd_pr__nfet_01v8} {.param global_two = 2}}

test models-refused {a missing, doubled, open, stray or nested subcircuit fails} -body {
    lmap name {none twice open stray nested} {verdict {models_of $name}}
} -result {{error: models_fet.spice has 0 subcircuits sky130_fd_pr__nfet_01v8, 1 expected} {error: models_fet.spice has 2 subcircuits sky130_fd_pr__nfet_01v8, 1 expected} {error: models_fet.spice: subcircuit other_fet has no .ends} {error: models_fet.spice line 4: .ends outside a subcircuit} {error: models_fet.spice line 3: subcircuit sky130_fd_pr__nfet_01v8 starts inside other_fet}}

test models-kit {the kit's FET file gives the unit's subcircuit in a fifth of its size} -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    set whole [ngspice::read_text $path]
    set kept [sqrtn::device_models $whole]
    list [regexp -all -line -nocase {^\.subckt\s+sky130_fd_pr__nfet_01v8\s} $kept] \
        [regexp -all -line -nocase {^\.subckt} $kept] [expr {5 * [string length $kept] < [string length $whole]}]
} -result {1 1 1}

test reduced-header {the FET file's include, quoted or bare, is replaced} -body {
    set reduced [sqrtn::header_reduced [kit_header kit kit] /run/unit_models.spice]
    lsearch -all -inline [split $reduced \n] {.include*}
} -match glob -result {{.include "*/kit/models_global.spice"} {.include "/run/unit_models.spice"}}

test reduced-refused {a header without the FET file, or with it twice, fails} -body {
    list [verdict {sqrtn::header_reduced $header /run/unit_models.spice}] \
        [verdict {sqrtn::header_reduced "[kit_header kit kit]\n[kit_header kit kit]" /run/unit_models.spice}]
} -result {{error: header includes models_fet.spice 0 times, once expected} {error: header includes models_fet.spice 2 times, once expected}}

test jobs-full {sample 1 of each size runs again on the whole header, with its seed} -body {
    set full "$header\n* whole FET file"
    set jobs [sqrtn::jobs $header $unit $sizes 2 800000 $full]
    set seed {^\.option seed}
    list [lsearch -all -inline [dict keys $jobs] *_full] \
        [lsearch -all -inline -regexp [split [dict get $jobs n32_full] \n] $seed] \
        [lsearch -all -inline -regexp [split [dict get $jobs n32_s1] \n] $seed] \
        [lsearch [split [dict get $jobs n32_full] \n] {* whole FET file}] \
        [lsearch [split [dict get $jobs n32_s1] \n] {* whole FET file}]
} -match glob -result {{n8_full n32_full n128_full} {{.option seed=1000001}} {{.option seed=1000001}} [0-9]* -1}

proc model_results {reduced full} {
    set results [dict create]
    foreach count $sqrtn::counts {
        dict set results n${count}_s1 [dict create split [dict create ratio_dev_pct $reduced]]
        dict set results n${count}_full [dict create split [dict create ratio_dev_pct $full]]
    }
    return $results
}

test check-models-equal {the same figure on both files passes} -body {
    verdict {sqrtn::check_models [model_results -0.167836 -0.167836]}
} -result pass

test check-models-differ {a figure that differs in the last digit fails, either way round} -body {
    list [verdict {sqrtn::check_models [model_results -0.167836 -0.167837]}] \
        [verdict {sqrtn::check_models [model_results -0.167837 -0.167836]}]
} -result {{error: 8 units: sample 1 gives -0.167836 % on the unit's models and -0.167837 % on the whole FET file} {error: 8 units: sample 1 gives -0.167837 % on the unit's models and -0.167836 % on the whole FET file}}

test check-models-missing {a missing run on the whole file fails} -body {
    verdict {sqrtn::check_models [dict remove [model_results 0.1 0.1] n128_full]}
} -result {error: run n128_full gave no result}

# ------------------------------------------------------------------------------
# Kit mismatch terms
# ------------------------------------------------------------------------------

test kit-cases {the constant and the factor are read} -body {
    sqrtn::kit_mismatch [kit_header kit kit]
} -result {constant 3.356e-03 factor (0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999) beta 0.0}

test kit-second-term {a second MC_MM_SWITCH term fails} -body {
    verdict {sqrtn::kit_mismatch [kit_header kit kit_second_term]}
} -match glob -result {error: sky130_fd_pr__nfet_01v8: a mismatch term the estimate does not hold: Msky130_fd_pr__nfet_01v8 *mulu0*}

test kit-no-constant {a missing constant fails} -body {
    verdict {sqrtn::kit_mismatch [kit_header kit_no_constant kit]}
} -result {error: models_global.spice gives no threshold constant sw_mm_vth0_sky130_fd_pr__nfet_01v8}

test kit-no-subckt {a missing subcircuit fails} -body {
    verdict {sqrtn::kit_mismatch [kit_header kit kit_no_subckt]}
} -result {error: models_fet.spice has no subcircuit sky130_fd_pr__nfet_01v8}

test kit-no-include {a header without the model file fails} -body {
    verdict {sqrtn::kit_mismatch $header}
} -result {error: header includes no models_global.spice}

test kit-real {the kit's own model files} -body {
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set text ".include \"[file join $folder models_global.spice]\"\n.include \"[file join $folder models_fet.spice]\""
    expr {[dict get [sqrtn::kit_mismatch $text] constant] == 3.356e-3}
} -result 1

# The kit's factor at W 9 and L 4.5 by hand:
# (0.064 / 4.5 + 0.992) (0.245 / 9 + 0.965) (0.056 / 40.5 + 0.999)
# = 1.006222 x 0.992222 x 1.000383 = 0.99878
test factor-kit {the kit's geometry factor at 9 by 4.5 um} -body {
    set factor [sqrtn::geometry_factor [dict get [sqrtn::kit_mismatch [kit_header kit kit]] factor] 9 4.5]
    set hand [expr {(0.008*8/4.5+0.992)*(0.035*7/9+0.965)*(0.001*56/40.5+0.999)}]
    list [format %.5f $factor] [expr {abs($factor - $hand) < 1e-12}]
} -result {0.99878 1}

test factor-other-name {an expression holding another name fails} -body {
    verdict {sqrtn::geometry_factor {(0.008*8/l+0.992)*nf} 9 4.5}
} -result {error: geometry factor '(0.008*8/l+0.992)*nf' holds more than W, L and numbers}

# 100 x 2 x 15.53 x 3.356e-3 / sqrt(40.5) / sqrt(8) = 0.5791 %
test pelgrom-hand {the estimate at 8 units by hand} -body {
    format %.4f [sqrtn::pelgrom $kit 15.53 9 4.5 8]
} -result 0.5791

test pelgrom-count {four times the units halve the sigma, twice divide it by sqrt 2} -body {
    set base [sqrtn::pelgrom $kit 15.53 9 4.5 8]
    list [format %.9f [expr {$base / [sqrtn::pelgrom $kit 15.53 9 4.5 16]}]] \
        [format %.9f [expr {$base / [sqrtn::pelgrom $kit 15.53 9 4.5 32]}]]
} -result [list [format %.9f [expr {sqrt(2)}]] 2.000000000]

# unit threshold term 15.53 x 3.356e-3 / sqrt(40.5) = 8.190e-3, beta 6.0e-3
test pelgrom-beta {a current-factor term adds in quadrature} -body {
    set threshold [expr {15.53 * 3.356e-3 / sqrt(40.5)}]
    set hand [expr {200.0 * sqrt($threshold ** 2 + 6.0e-3 ** 2) / sqrt(8)}]
    set estimate [sqrtn::pelgrom [dict replace $kit beta 6.0e-3] 15.53 9 4.5 8]
    expr {abs($estimate - $hand) < 1e-12}
} -result 1

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

test deviation-worst {the larger deviation in both orders} -body {
    list [format %.6f [sqrtn::worst_deviation {{0.55 0.5} {0.3 0.4}}]] \
        [format %.6f [sqrtn::worst_deviation {{0.3 0.4} {0.55 0.5}}]]
} -result {25.000000 25.000000}

test deviation-zero {an expected sigma of 0 fails} -body {
    verdict {sqrtn::worst_deviation {{0.5 0}}}
} -result {error: expected sigma '0' is not a positive number}

test deviation-empty {no pairs fail} -body {
    verdict {sqrtn::worst_deviation {}}
} -result {error: no sigmas to compare}

test agrees-edge {25.0 % agrees, 25.01 % does not} -body {
    list [sqrtn::agrees 25.0] [sqrtn::agrees 25.01]
} -result {1 0}

test limits-spec {the slope row of the specification} -body {
    sqrtn::slope_limits [file join $root signoff halver.limits.toml]
} -result {min -0.6 max -0.4}

test limits-no-row {a limits file without the row fails} -body {
    verdict {sqrtn::slope_limits [file join $cases no_row.limits.toml]}
} -match glob -result {error: */no_row.limits.toml: row sqrtn_slope has no min}

test limits-no-max {a row without max fails} -body {
    verdict {sqrtn::slope_limits [file join $cases no_max.limits.toml]}
} -match glob -result {error: */no_max.limits.toml: row sqrtn_slope has no max}

test slope-verdict {inside and either side of the window} -body {
    set limits [sqrtn::slope_limits [file join $root signoff halver.limits.toml]]
    lmap slope {-0.5 -0.39 -0.61 -0.41 -0.59} {sqrtn::verdict $slope $limits}
} -result {inside {above -0.4} {below -0.6} inside inside}

# nominal runs at 3.125 uA a unit, Vds 0.43 - 0.14 = 0.29 V against 0.1 V
proc results {samples} {
    set probe {@m.xu1.msky130_fd_pr__nfet_01v8}
    set results [dict create]
    foreach count $sqrtn::counts {
        dict set results n${count}_nominal [dict create split [dict create ratio_dev_pct 0.0 \
            v(in) 0.14 $probe\[gm\] 4.853e-05 $probe\[id\] 3.125e-06 $probe\[vdsat\] 0.1]]
        for {set k 1} {$k <= $samples} {incr k} {
            dict set results n${count}_s$k [dict create split [dict create \
                ratio_dev_pct [expr {($k - 2) * 8.0 / $count}] v(in) 0.14]]
        }
    }
    return $results
}

test collect-sizes {deviations and the nominal unit per size} -body {
    set measured [sqrtn::collect [results 3] $unit 3]
    list [dict keys $measured] [dict get $measured 32 values] \
        [format %.4f [dict get $measured 8 gm_id]] [dict get $measured 128 vdsat]
} -result {{8 32 128} {-0.25 0.0 0.25} 15.5296 0.1}

test collect-counts {a study of two sizes takes only their runs} -setup {
    set results [results 2]
    set saved $sqrtn::counts
    set sqrtn::counts {8 32}
} -body {
    dict keys [sqrtn::collect $results $unit 2]
} -cleanup {
    set sqrtn::counts $saved
} -result {8 32}

test collect-missing {a missing sample run fails} -body {
    verdict {sqrtn::collect [dict remove [results 3] n32_s3] $unit 3}
} -result {error: run n32_s3 gave no result}

test collect-garbled {a garbled value fails} -body {
    set results [results 3]
    dict set results n8_s2 split ratio_dev_pct 0.1x
    verdict {sqrtn::collect $results $unit 3}
} -result {error: ngspice output gives ratio_dev_pct in block split as '0.1x'}

test collect-current {a unit current 10 % off fails} -body {
    set results [results 3]
    dict set results n8_nominal split {@m.xu1.msky130_fd_pr__nfet_01v8[id]} 3.4375e-06
    verdict {sqrtn::collect $results $unit 3}
} -result {error: 8 units: nominal unit current 3.438e-06 A, not within 5 % of 3.125e-06 A}

test collect-vdsat {a Vds not above Vdsat fails} -body {
    set results [results 3]
    dict set results n128_nominal split {@m.xu1.msky130_fd_pr__nfet_01v8[vdsat]} 0.30
    verdict {sqrtn::collect $results $unit 3}
} -result {error: 128 units: unit Vds 0.290 V is not above its Vdsat 0.300 V}

test collect-split {a deviation of 60 % fails} -body {
    set results [results 3]
    dict set results n32_s1 split ratio_dev_pct 60
    verdict {sqrtn::collect $results $unit 3}
} -result {error: run n32_s1: Ia/Ib - 1 is 60.0 %, the splitter does not split}

# Eleven samples at k x step for k = -5 to 5 give sigma step x sqrt(11), so
# the sigmas 0.3317, 0.1658 and 0.0829 % fall with slope -0.5 exactly. Each
# point weighs 2 x 10 = 20, so the error is 1 / sqrt(20 x 8 (ln 2)^2) = 0.1141.
proc spread {step} {
    lmap k {-5 -4 -3 -2 -1 0 1 2 3 4 5} {expr {$k * $step}}
}
set measured [dict create \
    8   [dict create values [spread 0.1]   gm_id 15.53] \
    32  [dict create values [spread 0.05]  gm_id 18.0] \
    128 [dict create values [spread 0.025] gm_id 16.0]]

test summary-slope {the slope is the log-log fit of the three sigmas} -body {
    set summary [sqrtn::summary $measured $kit $unit]
    set sigma [expr {0.1 * sqrt(11)}]
    set fit [stats::loglog_fit [list [list 8 $sigma 11] [list 32 [expr {$sigma / 2}] 11] \
        [list 128 [expr {$sigma / 4}] 11]]]
    list [format %.9f [dict get $summary figures slope]] [format %.9f [dict get $fit slope]] \
        [format %.9f [dict get $summary figures slope_se]] [format %.9f [dict get $fit error]]
} -result {-0.500000000 -0.500000000 0.114055057 0.114055057}

# Estimates 0.5791, 0.3356 and 0.1492 %: deviations 42.7, 50.6 and 44.4 %
test summary-pelgrom {the Pelgrom deviation is the largest of the three} -body {
    set summary [sqrtn::summary $measured $kit $unit]
    set deviations [lmap {count sigma gm_id} {8 0.1 15.53 32 0.05 18.0 128 0.025 16.0} {
        set estimate [expr {200.0 * $gm_id * 3.356e-3 / sqrt(40.5) / sqrt($count)}]
        expr {100.0 * abs($sigma * sqrt(11) / $estimate - 1.0)}
    }]
    list [format %.2f [dict get $summary figures pelgrom_dev_pct]] [lmap value $deviations {format %.2f $value}]
} -result {50.59 {42.73 50.59 44.41}}

# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

test setting-values {unset gives the default, 5 is taken, 0 and x fail} -setup {
    unset -nocomplain ::env(SQRTN_TEST_SETTING)
} -body {
    set results [list [sqrtn::setting SQRTN_TEST_SETTING 100 1]]
    set ::env(SQRTN_TEST_SETTING) 5
    lappend results [sqrtn::setting SQRTN_TEST_SETTING 100 1]
    foreach value {0 x} {
        set ::env(SQRTN_TEST_SETTING) $value
        lappend results [verdict {sqrtn::setting SQRTN_TEST_SETTING 100 1}]
    }
    set results
} -cleanup {
    unset -nocomplain ::env(SQRTN_TEST_SETTING)
} -result {100 5 {error: SQRTN_TEST_SETTING must be a whole number of at least 1, got '0'} {error: SQRTN_TEST_SETTING must be a whole number of at least 1, got 'x'}}

test environment-unset {an unset name fails} -setup {
    unset -nocomplain ::env(SQRTN_TEST_UNSET)
} -body {
    verdict {sqrtn::environment SQRTN_TEST_UNSET}
} -result {error: SQRTN_TEST_UNSET is not set; run this as the sqrtn bench of signoff/halver.toml}

# ------------------------------------------------------------------------------
# Zero sizes and negative deviations
# ------------------------------------------------------------------------------

test element-zero {a W, L or m of 0 fails naming it} -body {
    lmap line {
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=0 l=0.5}
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0}
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=0}
    } {verdict {spice_read::element $line {}}}
} -result {{error: XM1: w is '0', not a positive number} {error: XM1: l is '0', not a positive number} {error: XM1: m is '0', not a positive number}}

test collect-split-negative {a deviation of -60 % fails as +60 % does} -body {
    set results [results 3]
    dict set results n32_s1 split ratio_dev_pct -60
    verdict {sqrtn::collect $results $unit 3}
} -result {error: run n32_s1: Ia/Ib - 1 is -60.0 %, the splitter does not split}

# ------------------------------------------------------------------------------
# Quoted values and multipliers
# ------------------------------------------------------------------------------

proc area_of {line} {
    dict get [spice_read::element $line {}] area
}

test quoted-read {a plain number in quotes or braces is read for w, l, m and mult} -body {
    list [area_of {XM1 D G S B sky130_fd_pr__nfet_01v8 w='1' l=0.5}] \
        [area_of {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l={0.5}}] \
        [area_of {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 m='2'}] \
        [area_of {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult={ 2 } m={2}}]
} -result {0.5 0.5 1.0 1.0}

test quoted-expression {an expression for w, l, m or mult fails naming it} -body {
    lmap line {
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w='2*wunit' l=0.5}
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l={lunit}}
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 m='count'}
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult={count} m=2}
    } {verdict {spice_read::element $line {}}}
} -result {{error: XM1: w is the expression '2*wunit', not a plain number} {error: XM1: l is the expression {lunit}, not a plain number} {error: XM1: m is the expression 'count', not a plain number} {error: XM1: mult is the expression {count}, not a plain number}}

test quoted-unit {quoted sizes and multipliers count as bare ones} -body {
    unit_of quoted.spice
} -result {w 9 l 4.5 a 32 b 32}

test value-forms {hexadecimal, infinite, overflowing and repeated values fail} -body {
    lmap line {
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=0x10 l=0.5}
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=inf l=0.5}
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1e400 l=0.5}
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 m=2}
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad='0.29 m=2}
    } {verdict {spice_read::element $line {}}}
} -result {{error: XM1: w is '0x10', not a positive number} {error: XM1: w is 'inf', not a positive number} {error: XM1: w is '1e400', not a positive number} {error: XM1: m given 2 times} {error: XM1: unbalanced quote or brace}}

# Tcl would take 010 as octal 8.
test value-leading-zero {m=010 is ten devices} -body {
    area_of {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=010}
} -result 5.0

test mult-equal {mult equal to m, or m alone as Magic writes it, multiplies the area} -body {
    list [area_of {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4}] \
        [area_of {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4.0}] \
        [area_of {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4}]
} -result {2.0 2.0 2.0}

test mult-differs {mult without m, or unequal to m either way, fails} -body {
    lmap line {
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4}
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=2}
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=2 m=4}
        {XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4.001}
        {M1 D G S B nmos w=1 l=0.5 mult=2}
    } {verdict {spice_read::element $line {}}}
} -result {{error: XM1: mult 4 and m 1 differ, and ngspice takes m as the device count and mult for the mismatch only} {error: XM1: mult 4 and m 2 differ, and ngspice takes m as the device count and mult for the mismatch only} {error: XM1: mult 2 and m 4 differ, and ngspice takes m as the device count and mult for the mismatch only} {error: XM1: mult 4 and m 4.001 differ, and ngspice takes m as the device count and mult for the mismatch only} {error: M1: mult 2 and m 1 differ, and ngspice takes m as the device count and mult for the mismatch only}}

test mult-unit {units with mult=32 and no m fail instead of counting one each} -body {
    verdict {unit_of mult_only.spice}
} -result {error: XMA: mult 32 and m 1 differ, and ngspice takes m as the device count and mult for the mismatch only}

test words-brace {a stray or nested brace is refused} -body {
    list [verdict {spice_read::words "XM1 D G S B n w=1\} l=1"}] \
        [verdict {spice_read::words "XM1 D G S B n w=\{a\{b\}\} l=1"}]
} -result {{error: XM1: unbalanced quote or brace} {error: XM1: unbalanced quote or brace}}

cleanupTests
