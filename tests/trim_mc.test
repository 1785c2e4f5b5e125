# ------------------------------------------------------------------------------
# trim_mc.test   Widest trim steps and spans of one Monte Carlo sample
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases trim_mc]
source [file join [file dirname $here] benches halver trim_mc.tcl]

proc figures_of {name} {
    global cases
    set path [file join $cases $name trim.txt]
    set groups [trim::table_of $path $trim_mc::codes]
    trim::require_currents $groups $path $trim_mc::currents
    trim_mc::figures $groups
}

proc pick {figures args} {
    lmap name $args {format %.4f [dict get $figures $name]}
}

proc verdict {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return pass
}

# code 8 sits at 0.05 %, so the spans from zero would be 1.17 and 1.23 %, but
# from code 8 they are 7 x 0.16 = 1.12 % up and 8 x 0.16 = 1.28 % down
test plain-figures {steps and spans of equal steps} -body {
    pick [figures_of plain] step_max_pct step_min_pct span_up_pct span_down_pct
} -result {0.1600 0.1600 1.1200 1.2800}

test spread-200 {3 to 4 is the largest and 11 to 12 the smallest step at 200 uA} -body {
    pick [figures_of spread] step_3_200u_pct step_7_200u_pct step_11_200u_pct
} -result {0.1900 0.1600 0.1300}

test spread-worst {the largest and smallest over both currents, picked in either order} -body {
    pick [figures_of spread] step_max_pct step_min_pct step_3_100u_pct step_11_100u_pct
} -result {0.1900 0.1300 0.1300 0.1900}

# From code 8 the span up is 3 x 0.16 + 0.13 + 3 x 0.16 = 1.09 % at 200 uA and
# 3 x 0.16 + 0.19 + 3 x 0.16 = 1.15 % at 100 uA.
test spread-spans {the span figures are the lesser of both currents} -body {
    pick [figures_of spread] span_up_200u_pct span_up_100u_pct span_up_pct
} -result {1.0900 1.1500 1.0900}

# Down from code 8 it is 4 x 0.16 + 0.19 + 3 x 0.16 = 1.31 % at 200 uA and
# 4 x 0.16 + 0.13 + 3 x 0.16 = 1.25 % at 100 uA.
test spread-down-spans {the span down is the lesser of both currents} -body {
    pick [figures_of spread] span_down_200u_pct span_down_100u_pct span_down_pct
} -result {1.3100 1.2500 1.2500}

test spread-spans-swapped {with the currents' tables exchanged the lesser spans move to 200 uA} -body {
    set groups [trim::table_of [file join $cases spread trim.txt] $trim_mc::codes]
    set swapped [dict create 200 [dict get $groups 100] 100 [dict get $groups 200]]
    pick [trim_mc::figures $swapped] span_up_200u_pct span_up_100u_pct span_up_pct \
        span_down_200u_pct span_down_100u_pct span_down_pct
} -result {1.1500 1.0900 1.0900 1.2500 1.3100 1.2500}

test no-100 {a table without its 100 uA rows fails} -body {
    verdict {figures_of no_100}
} -match glob -result {error: *: no rows for 100 uA}

test no-code {a table without code 7 fails} -body {
    verdict {figures_of no_code7}
} -match glob -result {error: *: 7 codes for 100 uA, 8 needed (missing 7)}

test extra-code {a code outside the bench's codes fails} -body {
    verdict {figures_of extra_code}
} -match glob -result {error: * code 5 is not among the codes 0, 3, 4, 7, 8, 11, 12, 15}

test garbled {a value that is not a number fails} -body {
    verdict {figures_of garbled}
} -match glob -result {error: *'x' is not a number}

test missing-file {a missing table fails} -body {
    verdict {figures_of none}
} -match glob -result {error: * not found}

cleanupTests
