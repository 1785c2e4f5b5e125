# ------------------------------------------------------------------------------
# ngspice.test   Model sections, batched runs and output parsing
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

namespace eval ngspice_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests ngspice]
}
source [file join $ngspice_test::root blocks ngspice.tcl]

proc ngspice_test::fake_ngspice {name body} {
    variable scratch
    set folder [file join $scratch fake]
    file mkdir $folder
    set path [file join $folder $name]
    ngspice::write_text $path "#!/bin/sh\n$body\n"
    file attributes $path -permissions 0755
    return $path
}

proc ngspice_test::with_env {name value body} {
    set saved [expr {[info exists ::env($name)] ? $::env($name) : ""}]
    set ::env($name) $value
    try {
        uplevel 1 $body
    } finally {
        if {$saved eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $saved
        }
    }
}

proc ngspice_test::with_ngspice {command body} {
    uplevel 1 [list ngspice_test::with_env NGSPICE $command $body]
}

proc ngspice_test::runs {} {
    variable scratch
    return [file join $scratch runs]
}

# a limits file of the given text, in the scratch folder
proc ngspice_test::limits {name text} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name.toml]
    ngspice::write_text $path $text
    return $path
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

test output-1.1 {an empty output fails} -body {
    ngspice::value [ngspice::parse_output ""] core v(in)
} -returnCodes error -result {ngspice output has no block core}

test output-1.2 {a missing value fails} -body {
    ngspice::value [ngspice::parse_output "block core\nv(vg) = 9.1e-01\n"] core v(in)
} -returnCodes error -result {ngspice output has no v(in) in block core}

test output-1.3 {a garbled value fails} -body {
    ngspice::value [ngspice::parse_output "block core\nv(in) = 2.0e-0x1\n"] core v(in)
} -returnCodes error -result {ngspice output gives v(in) in block core as '2.0e-0x1'}

test output-1.4 {a nan fails} -body {
    ngspice::value [ngspice::parse_output "block core\nv(in) = nan\n"] core v(in)
} -returnCodes error -match glob -result {*as 'nan'}

test output-1.5 {an ngspice error line fails} -body {
    ngspice::parse_output "block core\nError: no such vector v(in)\n"
} -returnCodes error -match glob -result {ngspice reported: Error: no such vector*}

test output-1.10 {print all names are found for v() and i() probes} -body {
    set blocks [ngspice::parse_output "block op\nc1_na = 4.2e-01\nvc1_outa#branch = -1.0e-04\n"]
    list [ngspice::value $blocks op v(c1_na)] [ngspice::value $blocks op i(vc1_outa)]
} -result {0.42 -0.0001}

test output-1.11 {a missing branch current fails} -body {
    set blocks [ngspice::parse_output "block op\nc1_na = 4.2e-01\n"]
    ngspice::value $blocks op i(vc1_outb)
} -returnCodes error -result {ngspice output has no i(vc1_outb) in block op}

test output-2.1 {values fall under the last block echoed, names in lower case} -body {
    set blocks [ngspice::parse_output "v(in) = 1\nblock a\nV(IN) = 0.15\nblock b\nv(in) = 0.18\n"]
    list [dict keys $blocks] [ngspice::value $blocks a v(in)] [ngspice::value $blocks b v(in)]
} -result {{a b} 0.15 0.18}

test output-2.2 {an inf fails} -body {
    ngspice::value [ngspice::parse_output "block core\nv(in) = inf\n"] core v(in)
} -returnCodes error -match glob -result {*as 'inf'}

test output-2.3 {device probes and their save lines} -body {
    set probe [ngspice::device xc1_ua sky130_fd_pr__nfet_01v8 vdsat]
    list $probe [ngspice::save_lines [list $probe v(c1_in)]]
} -result {{@m.xc1_ua.msky130_fd_pr__nfet_01v8[vdsat]} {{.save all} {.save @m.xc1_ua.msky130_fd_pr__nfet_01v8[vdsat]}}}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

test output-1.6 {garbage from ngspice fails the run} -body {
    ngspice_test::with_ngspice [ngspice_test::fake_ngspice garbage {echo "block core"; echo "v(in) = ?"}] {
        set blocks [ngspice::run_ngspice [ngspice_test::runs] garbage "title\n.end\n"]
        ngspice::value $blocks core v(in)
    }
} -returnCodes error -match glob -result {*as '?'}

test output-1.7 {an ngspice that exits with an error fails the run} -body {
    ngspice_test::with_ngspice [ngspice_test::fake_ngspice crash {echo "block core"; exit 3}] {
        ngspice::run_ngspice [ngspice_test::runs] crash "title\n.end\n"
    }
} -returnCodes error -match glob -result {ngspice failed in *crash*}

test output-1.8 {a missing ngspice fails the run} -body {
    ngspice_test::with_ngspice [file join $ngspice_test::scratch fake absent] {
        ngspice::run_ngspice [ngspice_test::runs] absent "title\n.end\n"
    }
} -returnCodes error -match glob -result {ngspice failed in *absent*}

test output-1.12 {more decks than run slots all finish} -body {
    set fake [ngspice_test::fake_ngspice slow {sleep 0.2; echo "block core"; echo "v(in) = 0.2"}]
    ngspice_test::with_env SIZING_JOBS 2 {
        ngspice_test::with_ngspice $fake {
            set jobs [dict create]
            foreach i {1 2 3 4 5} {
                dict set jobs slots_$i "title\n.end\n"
            }
            set results [ngspice::run_batch [ngspice_test::runs] $jobs]
        }
    }
    lmap name [dict keys $results] {ngspice::value [dict get $results $name] core v(in)}
} -result {0.2 0.2 0.2 0.2 0.2}

test output-1.13 {a garbled SIZING_JOBS fails} -body {
    ngspice_test::with_env SIZING_JOBS two {
        ngspice::run_slots
    }
} -returnCodes error -result {SIZING_JOBS must be a whole number of at least 1, got 'two'}

test run-1.1 {a zero SIZING_JOBS fails} -body {
    ngspice_test::with_env SIZING_JOBS 0 {
        ngspice::run_slots
    }
} -returnCodes error -result {SIZING_JOBS must be a whole number of at least 1, got '0'}

test run-1.2 {each caller's runs land in its own build folder, with one thread} -body {
    set fake [ngspice_test::fake_ngspice folder {echo "block core"; echo "v(in) = 0.3"}]
    set first [file join $ngspice_test::scratch first]
    set second [file join $ngspice_test::scratch second]
    file delete -force $first $second
    ngspice_test::with_ngspice $fake {
        ngspice::run_ngspice $first op "first deck\n.end\n"
        ngspice::run_ngspice $second op "second deck\n.end\n"
    }
    list [string trim [ngspice::read_text [file join $first op deck.sp]]] \
        [string trim [ngspice::read_text [file join $second op deck.sp]]] \
        [string trim [ngspice::read_text [file join $second op output.txt]]] \
        [lindex [split [ngspice::read_text [file join $first op .spiceinit]] \n] 0]
} -result {{first deck
.end} {second deck
.end} {block core
v(in) = 0.3} {set num_threads=1}}

test run-1.3 {a failed run starts no further deck} -body {
    set fake [ngspice_test::fake_ngspice stop {echo "block core"; exit 2}]
    set folder [file join $ngspice_test::scratch stop]
    file delete -force $folder
    ngspice_test::with_env SIZING_JOBS 1 {
        ngspice_test::with_ngspice $fake {
            catch {ngspice::run_batch $folder [dict create a "t\n.end\n" b "t\n.end\n"]} message
        }
    }
    list [file exists [file join $folder a deck.sp]] [file exists [file join $folder b]] \
        [string match "ngspice failed in *a: *" $message]
} -result {1 0 1}

# ------------------------------------------------------------------------------
# Models and corners
# ------------------------------------------------------------------------------

test models-1.1 {ss with high resistors swaps every passive file} -body {
    set lines [join [ngspice::model_lines ss high] \n]
    list [string match *parameters_res_high.spice* $lines] \
        [string match *parameters_cap_high.spice* $lines] \
        [string match *res_high__cap_high.spice* $lines] \
        [string match *_nom.spice* $lines] [string match *parameters_fet_ss.spice* $lines]
} -result {1 1 1 0 1}

test models-1.2 {an unknown section fails} -body {
    ngspice::model_lines xx typical
} -returnCodes error -match glob -result {no section xx in *}

test models-1.3 {a deck head gives the title, the section and the temperature} -body {
    set lines [ngspice::deck_head "a title" ff low 125]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines end] \
        [string match *parameters_res_low.spice* [join $lines \n]]
} -result {{a title} {* models ff, passives low} {.temp 125} 1}

test corners-1.1 {corners are read with their resistor corner, typical when absent} -body {
    set path [ngspice_test::limits two {
kind = "analog"
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
[[corner]]
name    = "ss_cold"   # comment
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
[[spec]]
name = "ratio_err"
}]
    lmap corner [ngspice::read_corners $path] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] \
            [dict get $corner temp] [dict get $corner res]
    }
} -result {{tt tt 1.8 27 typical} {ss_cold ss 1.62 -40 high}}

test corners-1.2 {a corner without its temperature fails} -body {
    ngspice::read_corners [ngspice_test::limits notemp {
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
}]
} -returnCodes error -match glob -result {corner without temp in *}

test corners-1.3 {an unknown resistor corner fails} -body {
    ngspice::read_corners [ngspice_test::limits badres {
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
res     = "nominal"
}]
} -returnCodes error -result {corner tt: unknown resistor corner nominal}

test corners-1.4 {a file without corners fails} -body {
    ngspice::read_corners [ngspice_test::limits none {kind = "analog"}]
} -returnCodes error -match glob -result {no corners in *}

test corners-1.5 {a missing file fails} -body {
    ngspice::read_corners [file join $ngspice_test::scratch absent.toml]
} -returnCodes error -match glob -result {couldn't open *absent.toml*}

cleanupTests
