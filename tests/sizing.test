# ------------------------------------------------------------------------------
# sizing.test   Halver sizing checks and operating point
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

namespace eval sizing_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root blocks halver sizing.tcl]
    variable scratch [file join $root build sizing tests]
}
source $sizing_test::script

proc sizing_test::case {corner res iin cas_vds cas_vdsat} {
    return [dict create corner $corner res $res iin $iin vout 0.7 \
        cas_vds $cas_vds cas_vdsat $cas_vdsat]
}

proc sizing_test::fake_ngspice {name body} {
    variable scratch
    set folder [file join $scratch fake]
    file mkdir $folder
    set path [file join $folder $name]
    sizing::write_text $path "#!/bin/sh\n$body\n"
    file attributes $path -permissions 0755
    return $path
}

proc sizing_test::with_ngspice {command body} {
    set saved [expr {[info exists ::env(NGSPICE)] ? $::env(NGSPICE) : ""}]
    set ::env(NGSPICE) $command
    try {
        uplevel 1 $body
    } finally {
        if {$saved eq ""} {
            unset -nocomplain ::env(NGSPICE)
        } else {
            set ::env(NGSPICE) $saved
        }
    }
}


# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

test headroom-1.1 {a cascode left with 0.05 V at 0.7 V stops the sizing} -body {
    sizing::headroom_check [list \
        [sizing_test::case tt low 200e-6 0.250 0.063] \
        [sizing_test::case ss_cold high 200e-6 0.050 0.050]]
} -returnCodes error -match glob -result {headroom: ss_cold res high 200 uA: cascode Vds at OUT = 0.70 V is 0.050 V, below Vdsat 0.050 V + 0.050 V}

test headroom-1.2 {1 mV inside Vdsat + 50 mV passes} -body {
    set worst [sizing::headroom_check [list [sizing_test::case ff_hot high 100e-6 0.124 0.073]]]
    format %.4f [dict get $worst margin]
} -result 0.0010

test headroom-1.3 {1 mV outside Vdsat + 50 mV stops} -body {
    sizing::headroom_check [list [sizing_test::case ff_hot high 100e-6 0.122 0.073]]
} -returnCodes error -match glob -result {headroom: ff_hot res high 100 uA: *0.122 V*}

test headroom-1.4 {the worst failing case is named when it comes first} -body {
    sizing::headroom_check [list \
        [sizing_test::case ss_cold low 200e-6 0.100 0.080] \
        [sizing_test::case ff_hot high 100e-6 0.120 0.080]]
} -returnCodes error -match glob -result {headroom: ss_cold res low 200 uA:*}

test headroom-1.5 {the worst failing case is named when it comes last} -body {
    sizing::headroom_check [list \
        [sizing_test::case ff_hot high 100e-6 0.120 0.080] \
        [sizing_test::case ss_cold low 200e-6 0.100 0.080]]
} -returnCodes error -match glob -result {headroom: ss_cold res low 200 uA:*}

test headroom-1.6 {the least passing margin is found in either order} -body {
    set cases [list \
        [sizing_test::case tt high 200e-6 0.300 0.060] \
        [sizing_test::case ss_hot high 100e-6 0.160 0.070] \
        [sizing_test::case ff_cold low 100e-6 0.250 0.050]]
    set forward [sizing::headroom_worst $cases]
    set backward [sizing::headroom_worst [lreverse $cases]]
    list [dict get $forward corner] [dict get $backward corner] \
        [format %.3f [dict get $forward margin]]
} -result {ss_hot ss_hot 0.040}

test headroom-1.7 {the check covers both resistor extremes and both currents at 0.7 V only} -body {
    set cases {}
    foreach res {typical low high} {
        foreach iin {200e-6 100e-6} {
            foreach vout {0.7 1.1} {
                lappend cases [dict create corner tt res $res iin $iin vout $vout \
                    cas_vds 0.2 cas_vdsat 0.06]
            }
        }
    }
    lmap case [sizing::headroom_cases $cases] {
        list [dict get $case res] [dict get $case iin] [dict get $case vout]
    }
} -result {{low 200e-6 0.7} {low 100e-6 0.7} {high 200e-6 0.7} {high 100e-6 0.7}}

test headroom-1.8 {a case with the other output elsewhere is left out of the headroom stack} -body {
    set cases [list \
        [dict create corner tt res low iin 200e-6 vout 0.7 vout_b 0.7 cas_vds 0.2 cas_vdsat 0.06] \
        [dict create corner tt res low iin 200e-6 vout 0.7 vout_b 1.1 cas_vds 0.1 cas_vdsat 0.06]]
    lmap case [sizing::headroom_cases $cases] {dict get $case vout_b}
} -result 0.7

# ------------------------------------------------------------------------------
# Rout and sigma
# ------------------------------------------------------------------------------

test rout-1.1 {Rout is reported as twice the half resistance} -body {
    sizing::rout_bench 12.5e6
} -result 25000000.0

test rout-1.2 {half resistance of a cascoded unit} -body {
    format %.4g [sizing::half_resistance 1e-3 2e-4 1e-5 1e-5]
} -result 1.22e+07

test rout-1.3 {the operating point reports Rout as 2R of the parsed devices} -body {
    set corner [dict create name tt res typical vdd 1.8 temp 27]
    set text "block [sizing::condition_name 200e-6 0.7]\n"
    foreach probe [sizing::halver_probes c1] {
        switch -glob -- $probe {
            {*_ca.*\[gm\]} {set v 1e-3}
            {*_ca.*\[gmbs\]} {set v 2e-4}
            {*_ca.*\[gds\]} {set v 1e-5}
            {*_ua.*\[gds\]} {set v 1e-5}
            {*\[id\]} {set v 1e-4}
            default {set v 0.5}
        }
        append text "$probe = $v\n"
    }
    set blocks [sizing::parse_output $text]
    set case [lindex [sizing::halver_results $blocks c1 $corner typical {{200e-6 0.7}}] 0]
    list [format %.4g [dict get $case half_ohms]] [format %.4g [dict get $case rout]]
} -result {1.22e+07 2.44e+07}

test sigma-1.1 {sigma of Ia/Ib is twice the unit sigma over the root of 64} -body {
    format %.4f [sizing::ratio_sigma 0.008 64]
} -result 0.0020

test sigma-1.2 {a unit of unequal W and L is judged by its gate area} -body {
    format %.4f [sizing::expected_sigma 15.0 3.5e-3 8 4]
} -result 0.2320

# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------

proc sizing_test::swing_case {corner res vout outa {gm_id 15.0}} {
    return [dict create corner $corner res $res own [expr {$res ne "low"}] iin 200e-6 \
        vout $vout vout_b 1.1 outa $outa unit_gm_id $gm_id]
}

test swing-1.1 {32 MOhm gives the 0.05 % line of the swing row} -body {
    format %.4f [sizing::expected_swing 32e6]
} -result 0.0500

test swing-1.2 {16 MOhm gives the 0.1 % limit} -body {
    format %.4f [sizing::expected_swing 16e6]
} -result 0.1000

test swing-1.3 {Rout is 0.8 V over the change of Ia} -body {
    format %.4g [sizing::slope_rout 0.7 1.5 100e-6 [expr {100e-6 + 20e-9}]]
} -result 4e+07

test swing-1.4 {a change just outside the resolution is measured} -body {
    format %.4g [sizing::slope_rout 0.7 0.72 100e-6 [expr {100e-6 + 150e-12}]]
} -result 1.333e+08

test swing-1.5 {a change just inside the resolution fails} -body {
    sizing::slope_rout 0.7 0.72 100e-6 [expr {100e-6 + 50e-12}]
} -returnCodes error -match glob -result {Rout: Ia changes by 5e-11 A from 0.70 to 0.72 V, within the resolution*}

test swing-1.6 {a current that falls as OUTA rises fails} -body {
    sizing::slope_rout 0.7 1.5 100e-6 [expr {100e-6 - 20e-9}]
} -returnCodes error -match glob -result {Rout: Ia changes by -2e-08 A*}

test swing-1.7 {a garbled current fails} -body {
    sizing::slope_rout 0.7 1.5 100e-6 1.0e-0x4
} -returnCodes error -result {Rout: '1.0e-0x4' is not a number}

test swing-1.8 {swing and local Rout of each corner, least found in either order} -body {
    set cases [list \
        [sizing_test::swing_case tt typical 0.7 100.000e-6] \
        [sizing_test::swing_case tt typical 0.72 100.001e-6] \
        [sizing_test::swing_case tt typical 1.5 100.020e-6] \
        [sizing_test::swing_case ff_hot low 0.7 100.000e-6] \
        [sizing_test::swing_case ff_hot low 0.72 100.002e-6] \
        [sizing_test::swing_case ff_hot low 1.5 100.050e-6]]
    set figures [sizing::swing_figures $cases]
    set forward [sizing::least $figures swing_rout]
    set backward [sizing::least [lreverse $figures] swing_rout]
    list [lmap figure $figures {format %.3g [dict get $figure swing_rout]}] \
        [lmap figure $figures {format %.3g [dict get $figure local_rout]}] \
        [dict get $forward corner] [dict get $backward corner] \
        [format %.3f [dict get $forward swing_pct]]
} -result {{4e+07 1.6e+07} {2e+07 1e+07} ff_hot ff_hot 0.100}

test swing-1.9 {a corner without its OUTA = 1.5 V case fails} -body {
    sizing::swing_figures [list \
        [sizing_test::swing_case tt typical 0.7 100.000e-6] \
        [sizing_test::swing_case tt typical 0.72 100.001e-6]]
} -returnCodes error -result {swing: 0 cases at OUTA = 1.50 V, not one}

test swing-1.10 {the swing conditions hold OUTB at 1.1 V with the full input current} -body {
    sizing::swing_conditions
} -result {{200e-6 0.7 1.1} {200e-6 0.72 1.1} {200e-6 1.5 1.1}}

# ------------------------------------------------------------------------------
# Area and unit candidates
# ------------------------------------------------------------------------------

test area-1.1 {the 6/6 reference gives the drawn block area} -body {
    format %.0f [sizing::block_area 6 6 6]
} -result 16700

test area-1.2 {8/4 units with 8 um cascodes take a shorter pitch} -body {
    format %.0f [sizing::block_area 8 4 8]
} -result 15968

test area-1.3 {a garbled size fails} -body {
    sizing::block_area 8 4x 8
} -returnCodes error -result {area: unit L '4x' is not a positive number}

test area-1.4 {a missing size fails} -body {
    sizing::block_area 8 4 ""
} -returnCodes error -result {area: cascode W '' is not a positive number}

test units-1.1 {a unit at the area budget and the sigma limit is kept} -body {
    sizing::unit_verdict 18000.0 0.3
} -result kept

test units-1.2 {a unit just over the area budget is dropped} -body {
    sizing::unit_verdict 18000.1 0.2
} -result {over area}

test units-1.3 {a unit just over the sigma limit is dropped} -body {
    sizing::unit_verdict 15000.0 0.3001
} -result {over sigma}

test units-1.4 {both reasons are named} -body {
    sizing::unit_verdict 18000.1 0.3001
} -result {over area and sigma}

test units-1.5 {unit labels and deck tags of a half-micron length} -body {
    list [sizing::size_label {7 3.5}] [sizing::unit_tag {7 3.5}] [sizing::size_label {6 6}]
} -result {7/3.5 7x3p5 6/6}

test units-1.5b {cascodes are as wide as the unit or narrower} -body {
    list [sizing::cascode_choices 9.0] [sizing::cascode_choices 5.0] [sizing::narrowest_cascode 9.0]
} -result {{6.0 9.0} 5.0 6.0}

test units-1.6 {a cascode longer than the unit does not fit its column pitch} -body {
    set copies [sizing::candidate_copies {{4 2}} [dict create pfet_w 64]]
    set lengths [lsort -unique -real [lmap {name sizes} $copies {dict get $sizes cas_l}]]
    list [expr {[dict size $copies] / [llength [sizing::target_steps]]}] $lengths
} -result {3 {1.0 1.5 2.0}}

# ------------------------------------------------------------------------------
# Candidate choice
# ------------------------------------------------------------------------------

proc sizing_test::entry {name margin sigma rout area} {
    return [dict create name $name margin $margin sigma $sigma rout $rout area $area]
}

test steps-1.1 {IN is lowered before NA - IN} -body {
    set steps [sizing::target_steps]
    list [lrange $steps 0 1] [lindex $steps 3] [lindex $steps 4]
} -result {{{0.18 0.27} {0.17 0.27}} {0.15 0.27} {0.18 0.26}}

test steps-1.2 {the first step that keeps the headroom is taken, not the widest margin} -body {
    dict get [sizing::first_passing [list \
        [dict create step 1 margin -0.004] \
        [dict create step 2 margin 0.001] \
        [dict create step 3 margin 0.020]]] step
} -result 2

test steps-1.3 {with no step passing the closest is returned, in either order} -body {
    set entries [list [dict create step 1 margin -0.030] [dict create step 2 margin -0.002] \
        [dict create step 3 margin -0.010]]
    list [dict get [sizing::first_passing $entries] step] \
        [dict get [sizing::first_passing [lreverse $entries]] step]
} -result {2 2}

test steps-1.4 {an entry without a margin fails} -body {
    sizing::first_passing [list [dict create step 1]]
} -returnCodes error -match glob -result {*margin*}

test choose-1.1 {the largest least swing Rout wins in either order} -body {
    set entries [list [sizing_test::entry a 0.004 0.28 16.4e6 15968] \
        [sizing_test::entry b 0.010 0.24 8.2e6 13866]]
    list [dict get [sizing::best_candidate $entries] name] \
        [dict get [sizing::best_candidate [lreverse $entries]] name]
} -result {a a}

test choose-1.2 {a near tie goes to the lower sigma in either order} -body {
    set entries [list [sizing_test::entry a 0.004 0.28 30.0e6 15968] \
        [sizing_test::entry b 0.004 0.20 28.5e6 16700]]
    set near [list [sizing_test::entry a 0.004 0.28 28.5e6 15968] \
        [sizing_test::entry b 0.004 0.20 30.0e6 16700]]
    list [dict get [sizing::best_candidate $entries] name] \
        [dict get [sizing::best_candidate [lreverse $entries]] name] \
        [dict get [sizing::best_candidate $near] name] \
        [dict get [sizing::best_candidate [lreverse $near]] name]
} -result {b b b b}

test choose-1.2b {a near tie of equal sigma goes to the smaller area in either order} -body {
    set entries [list [sizing_test::entry a 0.004 0.25 30.0e6 15968] \
        [sizing_test::entry b 0.004 0.25 28.5e6 16700]]
    list [dict get [sizing::best_candidate $entries] name] \
        [dict get [sizing::best_candidate [lreverse $entries]] name]
} -result {a a}

test choose-1.3 {just past the tie the larger Rout wins over the lower sigma} -body {
    set entries [list [sizing_test::entry a 0.004 0.28 30.0e6 15968] \
        [sizing_test::entry b 0.004 0.20 28.49e6 16700]]
    list [dict get [sizing::best_candidate $entries] name] \
        [dict get [sizing::best_candidate [lreverse $entries]] name]
} -result {a a}

test choose-1.3b {a candidate just over the area budget is left out} -body {
    dict get [sizing::best_candidate [list \
        [sizing_test::entry a 0.010 0.20 40e6 18000.5] \
        [sizing_test::entry b 0.010 0.20 20e6 18000.0]]] name
} -result b

test choose-1.4 {a candidate 1 mV short of the headroom is left out} -body {
    dict get [sizing::best_candidate [list \
        [sizing_test::entry a -0.001 0.20 40e6 15000] \
        [sizing_test::entry b 0.000 0.20 20e6 15000]]] name
} -result b

test choose-1.5 {a candidate just over the sigma limit is left out} -body {
    dict get [sizing::best_candidate [list \
        [sizing_test::entry a 0.010 0.3001 40e6 15000] \
        [sizing_test::entry b 0.010 0.3000 20e6 15000]]] name
} -result b

test choose-1.6 {no eligible candidate stops the sizing} -body {
    sizing::best_candidate [list [sizing_test::entry a -0.001 0.20 40e6 15000]]
} -returnCodes error -match glob -result {candidates: none keeps the cascode headroom*}

test choose-1.7 {an entry without its Rout fails} -body {
    sizing::best_candidate [list [dict create name a margin 0.01 sigma 0.2 area 15000]]
} -returnCodes error -match glob -result {*rout*}

# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

test output-1.1 {an empty output fails} -body {
    sizing::value [sizing::parse_output ""] core v(in)
} -returnCodes error -result {ngspice output has no block core}

test output-1.2 {a missing value fails} -body {
    sizing::value [sizing::parse_output "block core\nv(vg) = 9.1e-01\n"] core v(in)
} -returnCodes error -result {ngspice output has no v(in) in block core}

test output-1.3 {a garbled value fails} -body {
    sizing::value [sizing::parse_output "block core\nv(in) = 2.0e-0x1\n"] core v(in)
} -returnCodes error -result {ngspice output gives v(in) in block core as '2.0e-0x1'}

test output-1.4 {a nan fails} -body {
    sizing::value [sizing::parse_output "block core\nv(in) = nan\n"] core v(in)
} -returnCodes error -match glob -result {*as 'nan'}

test output-1.5 {an ngspice error line fails} -body {
    sizing::parse_output "block core\nError: no such vector v(in)\n"
} -returnCodes error -match glob -result {ngspice reported: Error: no such vector*}

test output-1.6 {garbage from ngspice fails the run} -body {
    sizing_test::with_ngspice [sizing_test::fake_ngspice garbage {echo "block core"; echo "v(in) = ?"}] {
        set blocks [sizing::run_ngspice tests_garbage "title\n.end\n"]
        sizing::value $blocks core v(in)
    }
} -returnCodes error -match glob -result {*as '?'}

test output-1.7 {an ngspice that exits with an error fails the run} -body {
    sizing_test::with_ngspice [sizing_test::fake_ngspice crash {echo "block core"; exit 3}] {
        sizing::run_ngspice tests_crash "title\n.end\n"
    }
} -returnCodes error -match glob -result {ngspice failed in *tests_crash*}

test output-1.8 {a missing ngspice fails the run} -body {
    sizing_test::with_ngspice [file join $sizing_test::scratch fake absent] {
        sizing::run_ngspice tests_absent "title\n.end\n"
    }
} -returnCodes error -match glob -result {ngspice failed in *tests_absent*}

test output-1.10 {print all names are found for v() and i() probes} -body {
    set blocks [sizing::parse_output "block op\nc1_na = 4.2e-01\nvc1_outa#branch = -1.0e-04\n"]
    list [sizing::value $blocks op v(c1_na)] [sizing::value $blocks op i(vc1_outa)]
} -result {0.42 -0.0001}

test output-1.11 {a missing branch current fails} -body {
    set blocks [sizing::parse_output "block op\nc1_na = 4.2e-01\n"]
    sizing::value $blocks op i(vc1_outb)
} -returnCodes error -result {ngspice output has no i(vc1_outb) in block op}

test output-1.12 {more decks than run slots all finish} -body {
    set fake [sizing_test::fake_ngspice slow {sleep 0.2; echo "block core"; echo "v(in) = 0.2"}]
    set saved [expr {[info exists ::env(SIZING_JOBS)] ? $::env(SIZING_JOBS) : ""}]
    set ::env(SIZING_JOBS) 2
    try {
        sizing_test::with_ngspice $fake {
            set jobs [dict create]
            foreach i {1 2 3 4 5} {
                dict set jobs tests_slots_$i "title\n.end\n"
            }
            set results [sizing::run_batch $jobs]
        }
    } finally {
        if {$saved eq ""} {
            unset -nocomplain ::env(SIZING_JOBS)
        } else {
            set ::env(SIZING_JOBS) $saved
        }
    }
    lmap name [dict keys $results] {sizing::value [dict get $results $name] core v(in)}
} -result {0.2 0.2 0.2 0.2 0.2}

test output-1.13 {a garbled SIZING_JOBS fails} -body {
    set saved [expr {[info exists ::env(SIZING_JOBS)] ? $::env(SIZING_JOBS) : ""}]
    set ::env(SIZING_JOBS) two
    try {
        sizing::run_slots
    } finally {
        if {$saved eq ""} {
            unset -nocomplain ::env(SIZING_JOBS)
        } else {
            set ::env(SIZING_JOBS) $saved
        }
    }
} -returnCodes error -result {SIZING_JOBS must be a whole number of at least 1, got 'two'}

test output-1.14 {copies are split into decks of at most 40, in order} -body {
    set copies [dict create]
    for {set i 1} {$i <= 85} {incr i} {
        dict set copies k$i {}
    }
    set parts [sizing::split_copies $copies]
    list [lmap part $parts {dict size $part}] \
        [expr {[concat {*}[lmap part $parts {dict keys $part}]] eq [dict keys $copies]}]
} -result {{28 28 29} 1}

test output-1.9 {the script exits non-zero on garbled ngspice output} -body {
    set fake [sizing_test::fake_ngspice silent {echo "block mismatch"; echo "v(g4_1) = x"}]
    sizing_test::with_ngspice $fake {
        set code [catch {exec [info nameofexecutable] $sizing_test::script 2>@1} message]
    }
    list $code [string match "*sizing: *" $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

test deck-1.1 {the pfet diode and feeder are each two devices of the given size} -body {
    set sizes [dict create unit_w 8 unit_l 4 cas_w 8 cas_l 1 vg_units 3 mirror_units 2 \
        cas_units 2 pfet_w 8.0 pfet_l 1.0 rin_l 6.78 rin_segments 1 rs_l 17.55 rs_segments 2]
    set lines [sizing::halver_lines c1 $sizes]
    lmap line $lines {
        if {![regexp {^xc1_p[df] } $line]} continue
        list [lindex $line 0] [lsearch -inline [lrange $line 6 end] w=*] [lindex $line end]
    }
} -result {{xc1_pd w=8.0 m=2} {xc1_pf w=8.0 m=2}}

test deck-1.2 {an output pair gets its own block name} -body {
    list [sizing::condition_name 200e-6 0.7 1.1] [sizing::condition_name 200e-6 0.7 0.7] \
        [sizing::condition_name 200e-6 0.7]
} -result {op_200u_700m_1100m op_200u_700m op_200u_700m}

test deck-1.3 {the deck sets OUTB apart from OUTA} -body {
    set sizes [dict create unit_w 8 unit_l 4 cas_w 8 cas_l 1 vg_units 3 mirror_units 2 \
        cas_units 2 pfet_w 8.0 pfet_l 1.0 rin_l 6.78 rin_segments 1 rs_l 17.55 rs_segments 2]
    set corner [dict create name tt process tt res typical vdd 1.8 temp 27]
    set deck [sizing::halver_deck $corner typical [dict create c1 $sizes] {{200e-6 1.5 1.1}}]
    regexp -all -inline {alter vc1_out[ab] \S+} $deck
} -result {{alter vc1_outa 1.5} {alter vc1_outb 1.1}}

test deck-1.4 {an unknown passive setting fails} -body {
    sizing::passive_settings [dict create name tt res typical] nominal
} -returnCodes error -result {unknown passive setting 'nominal'}

# ------------------------------------------------------------------------------
# Models and resistors
# ------------------------------------------------------------------------------

test models-1.1 {ss with high resistors swaps every passive file} -body {
    set lines [join [sizing::model_lines ss high] \n]
    list [string match *parameters_res_high.spice* $lines] \
        [string match *parameters_cap_high.spice* $lines] \
        [string match *res_high__cap_high.spice* $lines] \
        [string match *_nom.spice* $lines] [string match *parameters_fet_ss.spice* $lines]
} -result {1 1 1 0 1}

test models-1.2 {an unknown section fails} -body {
    sizing::model_lines xx typical
} -returnCodes error -match glob -result {no section xx in *}

test resistor-1.1 {a long chain is split into segments of at most 20 um} -body {
    sizing::segments [expr {45.0 * 913.7}] 0.0 913.7
} -result {3 15.0}

test resistor-1.2 {a chain shorter than 2 um fails} -body {
    sizing::segments 1000.0 0.0 913.7
} -returnCodes error -match glob -result {resistor of 1000 ohm needs 1.09 um segments*}

test sizes-1.1 {sizes written by the script read back unchanged} -body {
    set sizes [sizing::read_sizes [file join $sizing_test::root blocks halver sizes.tcl]]
    set path [file join $sizing_test::scratch sizes_round.tcl]
    file mkdir $sizing_test::scratch
    sizing::write_sizes $path $sizes
    expr {[sizing::read_sizes $path] eq $sizes}
} -result 1

test sizes-1.2 {a sizes file without one of the sizes fails} -body {
    file mkdir $sizing_test::scratch
    set path [file join $sizing_test::scratch sizes_short.tcl]
    set text [sizing::read_text [file join $sizing_test::root blocks halver sizes.tcl]]
    sizing::write_text $path [regsub -line {^set halver_rs_l .*$} $text ""]
    sizing::read_sizes $path
} -returnCodes error -result {can't read "halver_rs_l": no such variable}

# ------------------------------------------------------------------------------
# Settling model
# ------------------------------------------------------------------------------

# Two separate nodes of 10 pF on 100 uS (100 ns each). Each gate charge is
# 0.1 pC, so each node dips 10 mV.
proc sizing_test::settle_figures {args} {
    return [dict merge [dict create half_current 100e-6 in_before 0.18 \
        dvgs_unit 0.03 dvgs_cas 0.03 cgs_unit 3.333333e-12 cgs_cas 3.333333e-12 \
        g {1e-4 0 0 1e-4} c {10e-12 0 0 10e-12} x {1e-12 1e-12}] $args]
}

# fourth-order Runge-Kutta of dv/dt = -A v, for a check of the closed form
proc sizing_test::integrate {model t} {
    set a [dict get $model a]
    set v [dict get $model kick]
    set steps 4000
    set h [expr {$t / $steps}]
    for {set i 0} {$i < $steps} {incr i} {
        set k1 [sizing_test::slope $a $v]
        set k2 [sizing_test::slope $a [sizing_test::step $v $k1 [expr {$h / 2}]]]
        set k3 [sizing_test::slope $a [sizing_test::step $v $k2 [expr {$h / 2}]]]
        set k4 [sizing_test::slope $a [sizing_test::step $v $k3 $h]]
        set v [lmap vi $v a1 $k1 a2 $k2 a3 $k3 a4 $k4 {
            expr {$vi + $h / 6.0 * ($a1 + 2 * $a2 + 2 * $a3 + $a4)}
        }]
    }
    return $v
}

proc sizing_test::slope {a v} {
    lmap entry [sizing::matrix_apply $a $v] {expr {-$entry}}
}

proc sizing_test::step {v k h} {
    lmap vi $v ki $k {expr {$vi + $h * $ki}}
}

test settle-1.1 {dips, time constants and the lowest IN of a hand case} -body {
    set model [sizing::settle_model [sizing_test::settle_figures]]
    concat [lmap value [dict get $model kick] {format %.4g $value}] \
        [lmap key {slowest fastest in_low} {format %.4g [dict get $model $key]}]
} -result {-0.01 -0.01 1e-07 1e-07 0.14}

test settle-1.2 {the error at the edge is x times each dip over its time constant} -body {
    set model [sizing::settle_model [sizing_test::settle_figures]]
    format %.4g [sizing::settle_error $model 0.0]
} -result 0.002

test settle-1.3 {the error falls by e over one time constant} -body {
    set model [sizing::settle_model [sizing_test::settle_figures]]
    format %.4g [expr {[sizing::settle_error $model 0.0] / [sizing::settle_error $model 100e-9]}]
} -result 2.718

test settle-1.4 {the band is entered after tau times ln of error over band} -body {
    set model [sizing::settle_model [sizing_test::settle_figures]]
    format %.2f [expr {[sizing::settle_time $model 1e-3] * 1e9}]
} -result 69.31

# A 500 ns node whose term starts at twice the band enters it after
# 500 ns x ln 2 = 347 ns, while the other node's term is gone after 23 ns.
test settle-1.5 {a slow VG drive sets the time when VC is fast} -body {
    set model [sizing::settle_model [sizing_test::settle_figures g {2e-5 0 0 1e-3} x {10e-12 1e-12}]]
    format %.0f [expr {[sizing::settle_time $model 1e-3] * 1e9}]
} -result 347

test settle-1.6 {a slow VC drive sets the time when VG is fast} -body {
    set model [sizing::settle_model [sizing_test::settle_figures g {1e-3 0 0 2e-5} x {1e-12 10e-12}]]
    format %.0f [expr {[sizing::settle_time $model 1e-3] * 1e9}]
} -result 347

# The fast VC term starts at +2 % and crosses zero near 24 ns; the slow VG
# term of -0.2 % then keeps the error out of the band until 347 ns.
test settle-1.7 {the last exit counts when the error changes sign} -body {
    set model [sizing::settle_model [sizing_test::settle_figures g {2e-5 0 0 1e-3} x {-10e-12 2e-12}]]
    list [expr {[sizing::settle_error $model 30e-9] < 0}] \
        [format %.0f [expr {[sizing::settle_time $model 1e-3] * 1e9}]]
} -result {1 347}

test settle-1.8 {an error already inside the band gives zero} -body {
    set model [sizing::settle_model [sizing_test::settle_figures x {1e-15 1e-15}]]
    sizing::settle_time $model 1e-3
} -result 0.0

# One 500 ns term that starts at e x 1.001 times the band is 0.1 % over it
# at 500 ns; at e x 0.999 times it is inside.
test settle-1.9 {an error just over the band at 500 ns settles after 500 ns, just under before} -body {
    foreach factor {1.001 0.999} {
        set model [sizing::settle_model [sizing_test::settle_figures g {2e-5 0 0 1e-3} \
            x [list [expr {5e-12 * exp(1) * $factor}] 0.0]]]
        lappend result [expr {[sizing::settle_time $model 1e-3] > 500e-9}]
    }
    set result
} -result {1 0}

test settle-1.10 {coupled nodes follow the closed form, real modes} -body {
    set model [sizing::settle_model [sizing_test::settle_figures \
        g {4e-5 -1e-5 -3e-5 2e-5} c {16e-12 -1e-12 -0.5e-12 4.5e-12}]]
    set closed [sizing::settle_nodes $model 300e-9]
    set numeric [sizing_test::integrate $model 300e-9]
    lmap a $closed b $numeric {expr {abs($a - $b) < 1e-7 * 0.01}}
} -result {1 1}

test settle-1.11 {coupled nodes follow the closed form, ringing modes} -body {
    set model [sizing::settle_model [sizing_test::settle_figures \
        g {4e-5 2e-4 -2e-4 4e-5} c {10e-12 0 0 10e-12}]]
    set closed [sizing::settle_nodes $model 300e-9]
    set numeric [sizing_test::integrate $model 300e-9]
    list [expr {[dict get $model q2] < 0}] {*}[lmap a $closed b $numeric {expr {abs($a - $b) < 1e-7 * 0.01}}]
} -result {1 1 1}

test settle-1.12 {a missing figure fails} -body {
    sizing::settle_model [dict remove [sizing_test::settle_figures] x]
} -returnCodes error -result {settling model: no x}

test settle-1.13 {a capacitance matrix of three entries fails} -body {
    sizing::settle_model [sizing_test::settle_figures c {1e-12 0 1e-12}]
} -returnCodes error -result {settling model: c has 3 entries, not 4}

test settle-1.14 {a negative drive conductance fails} -body {
    sizing::settle_model [sizing_test::settle_figures g {-1e-4 0 0 1e-4}]
} -returnCodes error -result {settling model: g has a diagonal that is not positive}

test settle-1.15 {a garbled transfer capacitance fails} -body {
    sizing::settle_model [sizing_test::settle_figures x {1e-12 nan}]
} -returnCodes error -result {settling model: x1 is 'nan'}

test settle-1.16 {bias nodes that do not recover fail} -body {
    sizing::settle_model [sizing_test::settle_figures g {1e-4 2e-4 2e-4 1e-4}]
} -returnCodes error -match glob -result {settling model: the bias nodes do not recover*}

# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

proc sizing_test::trim_case {step ratio} {
    return [dict create corner tt res typical iin 200e-6 trim_step $step trim_ratio $ratio]
}

proc sizing_test::trim_sizes {} {
    return [dict create unit_w 9.0 unit_l 4.5 trim_w 2.5 trim_l 5.75 switch_w 0.42 switch_l 0.15]
}

# One parsed block at 200 uA and 1.1 V, from probe and value pairs
proc sizing_test::trim_block {pairs} {
    set text "block [sizing::condition_name 200e-6 1.1]\n"
    foreach {probe value} $pairs {
        append text "$probe = $value\n"
    }
    return [sizing::parse_output $text]
}

# The cell probe is on all eight cells of side A.
proc sizing_test::divided_pairs {cell_id} {
    lassign [sizing::trim_probes c1 [sizing_test::trim_sizes]] id gm tail
    return [list $id $cell_id $gm 1.6e-5 $tail 0.3 \
        [sizing::device xc1_ua $sizing::nfet id] 9.6e-5 i(vc1_outb) -1.0e-4]
}

proc sizing_test::fields {line} {
    set parameters [lrange $line 6 end]
    return [list {*}[lrange $line 0 3] [lsearch -inline $parameters w=*] \
        [lsearch -inline $parameters l=*] [lsearch -inline $parameters m=*]]
}

test trim-1.1 {the step is 2 x cell over Ib in percent} -body {
    format %.4f [sizing::trim_step 81e-9 90e-6]
} -result 0.1800

test trim-2.1 {least and greatest step are found with the extremes at either end} -body {
    set cases [list [sizing_test::trim_case 0.14 32.0] [sizing_test::trim_case 0.16 32.0] \
        [sizing_test::trim_case 0.19 32.0]]
    lmap spread [list [sizing::trim_spread $cases] [sizing::trim_spread [lreverse $cases]]] {
        lmap key {low high centre} {format %.4f [dict get $spread $key]}
    }
} -result {{0.1400 0.1900 0.1631} {0.1400 0.1900 0.1631}}

test trim-2.2 {drift is the greatest over the least unit/cell ratio less one, in either order} -body {
    set cases [list [sizing_test::trim_case 0.16 34.5] [sizing_test::trim_case 0.16 32.0] \
        [sizing_test::trim_case 0.16 30.0]]
    list [format %.4f [dict get [sizing::trim_spread $cases] drift]] \
        [format %.4f [dict get [sizing::trim_spread [lreverse $cases]] drift]]
} -result {0.1500 0.1500}

test trim-2.3 {an empty case list fails} -body {
    sizing::trim_spread {}
} -returnCodes error -result {trim: no cases}

test trim-3.1 {steps just inside and just outside the window} -body {
    lmap range {{0.1291 0.18} {0.1289 0.18} {0.15 0.1999} {0.15 0.2001}} {
        sizing::trim_inside [dict create low [lindex $range 0] high [lindex $range 1]]
    }
} -result {1 0 1 0}

test trim-4.1 {the centre nearest the target wins with it first or last} -body {
    set first [dict create 5.75 {centre 0.161} 5.0 {centre 0.19} 6.5 {centre 0.135}]
    set last [dict create 5.0 {centre 0.19} 6.5 {centre 0.135} 5.75 {centre 0.161}]
    list [sizing::trim_nearest $first] [sizing::trim_nearest $last]
} -result {5.75 5.75}

# The target times 1.18 is nearer on a log scale than the target over 1.2,
# though farther in percent.
test trim-4.2 {nearness is taken on a log scale} -body {
    set spreads [dict create 5.0 [dict create centre [expr {0.1606 * 1.18}]] \
        6.5 [dict create centre [expr {0.1606 / 1.2}]]]
    set reversed [dict create 6.5 [dict get $spreads 6.5] 5.0 [dict get $spreads 5.0]]
    list [sizing::trim_nearest $spreads] [sizing::trim_nearest $reversed]
} -result {5.0 5.0}

test trim-4.3 {no candidate length fails} -body {
    sizing::trim_nearest {}
} -returnCodes error -result {trim: no candidate length}

# The root of 15 over 2.5 x 1.5 um2 is 2, so the sigma is 2 x 20 x 5 mV um.
test trim-5.1 {sigma of the code 7 to 8 step against a hand number} -body {
    format %.2f [sizing::trim_step_sigma 20.0 5e-3 2.5 1.5]
} -result 20.00

test trim-6.1 {cell, ratio and step from the divided-form probes} -body {
    set blocks [sizing_test::trim_block [sizing_test::divided_pairs 6.4e-7]]
    set results [sizing::trim_results $blocks [sizing::condition_name 200e-6 1.1] c1]
    list [dict keys $results] [format %.3g [dict get $results trim_cell]] \
        [format %.1f [dict get $results trim_gm_id]] [format %.2f [dict get $results trim_ratio]] \
        [format %.4f [dict get $results trim_step]]
} -result {{trim_cell trim_gm_id trim_ratio trim_step} 8e-08 25.0 37.50 0.1600}

test trim-6.2 {a block without trim probes gives no trim figures} -body {
    set blocks [sizing_test::trim_block [list \
        [sizing::device xc1_ua $sizing::nfet id] 9.6e-5 i(vc1_outb) -1.0e-4]]
    sizing::trim_results $blocks [sizing::condition_name 200e-6 1.1] c1
} -result {}

test trim-6.3 {a zero or negative cell current fails} -body {
    set result {}
    foreach current {0.0 -6.4e-7} {
        set blocks [sizing_test::trim_block [sizing_test::divided_pairs $current]]
        lappend result [catch {sizing::trim_results $blocks [sizing::condition_name 200e-6 1.1] c1} message] \
            [string match "trim: copy c1 in block op_200u_1100m has a cell current of *" $message]
    }
    set result
} -result {1 1 1 1}

test trim-6.4 {only a trimmed copy saves the cell probes} -body {
    set probes [sizing::halver_probes c1 [sizing_test::trim_sizes]]
    list [lrange $probes 0 2] [expr {[lrange $probes 3 end] eq [sizing::halver_probes c1]}]
} -result {{{@m.xc1_tca.msky130_fd_pr__nfet_01v8[id]} {@m.xc1_tca.msky130_fd_pr__nfet_01v8[gm]} v(c1_tt)} 1}

test trim-7.1 {sizes without a trim length give no trim devices} -body {
    set sizes [dict remove [sizing_test::trim_sizes] trim_l]
    list [sizing::trim_lines c1 $sizes] [sizing::trim_probes c1 $sizes]
} -result {{} {}}

test trim-7.2 {two unit devices in series from IN to the tail} -body {
    lmap line [sizing::trim_lines c1 [sizing_test::trim_sizes]] {
        if {![string match xc1_tm* $line]} continue
        sizing_test::fields $line
    }
} -result {{xc1_tm1 c1_tx1 c1_vg c1_in w=9.0 l=4.5 {}} {xc1_tm2 c1_tt c1_vg c1_tx1 w=9.0 l=4.5 {}}}

test trim-7.3 {eight cells a side from the tail, each side with its switches} -body {
    lmap line [sizing::trim_lines c1 [sizing_test::trim_sizes]] {
        if {[string match xc1_tm* $line]} continue
        sizing_test::fields $line
    }
} -result {{xc1_tca c1_tda c1_vg c1_tt w=2.5 l=5.75 m=8} {xc1_tcb c1_tdb c1_vg c1_tt w=2.5 l=5.75 m=8} {xc1_tsa c1_na vdd c1_tda w=0.42 l=0.15 m=8} {xc1_tsb c1_nb vdd c1_tdb w=0.42 l=0.15 m=8} {xc1_toa c1_nb 0 c1_tda w=0.42 l=0.15 m=8} {xc1_tob c1_na 0 c1_tdb w=0.42 l=0.15 m=8}}

test trim-7.4 {cells and switches carry their diffusion geometry} -body {
    lmap line [sizing::trim_lines c1 [sizing_test::trim_sizes]] {
        if {![regexp {^xc1_t(ca|sa) } $line]} continue
        lmap field {ad pd nrs} {lsearch -inline $line $field=*}
    }
} -result {{ad=0.725 pd=5.58 nrs=0.116} {ad=0.1218 pd=1.42 nrs=0.690476}}

# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

# Halving the unit current moves its Vgs by about 6 %, so the tolerance is 2 %.
test operating-1.1 {unit Vgs at tt and 200 uA agrees with a plain core netlist} -body {
    set sizes [sizing::read_sizes [file join $sizing_test::root blocks halver sizes.tcl]]
    set corners [sizing::read_corners [file join $sizing_test::root signoff halver.limits.toml]]
    set tt [sizing::find_corner $corners tt]
    set case [lindex [sizing::operating_point $tt typical $sizes {{200e-6 1.1}}] 0]

    set folder [file join $sizing_test::scratch core]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $sizing_test::root tests cases halver_core_op.sp] [file join $folder deck.sp]
    sizing::write_text [file join $folder models.spice] \
        "[join [sizing::model_lines tt typical] \n]\n"
    sizing::write_text [file join $folder params.spice] [format \
        ".param vg_volts=%.6f drain_volts=%.6f unit_w=%s unit_l=%s\n" \
        [dict get $case vg] [dict get $case na] [dict get $sizes unit_w] [dict get $sizes unit_l]]
    sizing::write_text [file join $folder .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    set start [pwd]
    set ::env(SPICE_USERINIT_DIR) $folder
    cd $folder
    try {
        exec ngspice -b deck.sp >output.txt 2>errors.txt
    } finally {
        cd $start
        unset ::env(SPICE_USERINIT_DIR)
    }
    set blocks [sizing::parse_output [sizing::read_text [file join $folder output.txt]]]
    set plain [sizing::value $blocks core unit_vgs]
    set sized [dict get $case unit_vgs]
    set difference [expr {abs($sized - $plain) / $plain}]
    if {$difference > 0.02} {
        error [format "unit Vgs %.4f V from sizing, %.4f V from the plain core" $sized $plain]
    }
    list [expr {$plain > 0.5 && $plain < 1.0}] [format %.1f [expr {-1e6 * [sizing::value $blocks core halves]}]]
} -result {1 200.0}

cleanupTests
