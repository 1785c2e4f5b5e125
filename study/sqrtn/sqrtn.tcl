# ------------------------------------------------------------------------------
# sqrtn.tcl   Square-root study: mismatch sigma of source-coupled splitters
#             of 8, 32 and 128 halver units, its log-log slope, and the
#             Pelgrom estimate from the kit's mismatch terms
# ------------------------------------------------------------------------------
# As the sqrtn bench of signoff/halver.toml (a command bench), it reads
# $SIGNOFF_HEADER for the corner, takes the unit's W and L from the halver in
# $SIGNOFF_NETLIST, runs every sample as its own ngspice run with its own
# fixed seed in its own folder under $SIGNOFF_DIR, and prints the figures.
# SQRTN_SAMPLES sets the samples for each size (100 by default) and
# SQRTN_JOBS the ngspice runs at once (1 by default, each on one thread).

namespace eval sqrtn {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $sqrtn::root blocks halver sizing.tcl]
source [file join $sqrtn::root blocks spice_read.tcl]
source [file join $sqrtn::root benches halver figures.tcl]
source [file join $sqrtn::root koumat pattern.tcl]

namespace eval sqrtn {
    namespace import ::ngspice::* ::stats::* ::spice_read::*

    variable counts   {8 32 128}
    variable samples  100
    variable jobs     1

    # The halver's core pattern (blocks/halver/halver.tcl), eight units a row
    variable pattern {A B B A B A A B}

    # The halver at 200 uA input; its unit current is this over its unit count
    variable input_current 200e-6

    # IN and NA of the halver at tt, 200 uA and outputs at 1.1 V, from the dc
    # bench (signoff sim signoff/halver.toml dc --schematic --corner tt:
    # in_v = 0.14051, na_v = 0.42859). The replica's source is held at the IN
    # level, so the splitter's IN settles there at every corner, and NA and NB
    # are held at the NA level.
    variable in_level 0.14
    variable na_level 0.43

    # Seeds: sample k of the i-th size runs with seed block + i * stride + k.
    # The block is drawn from SIGNOFF_SEED and the corner, so each corner and
    # each signoff seed gives its own draw, and every seed stays below 2^31.
    variable seed_stride 100000
    variable seed_blocks 5000
    variable seed_block_size 400000

    # Measured sigma against the Pelgrom estimate, and the fitted sigma at 64
    # units against the halver's own run: at most 25 % apart, which catches a
    # factor of 2 and the factor of sqrt(2) between a unit's and a pair's
    # mismatch.
    variable tolerance 0.25

    variable nfet sky130_fd_pr__nfet_01v8
    variable nets_a NA
    variable nets_b NB
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# A net's name as drawn: the extracted netlist adds __label... to each piece
proc sqrtn::base_net {node} {
    return [string toupper [regsub {__.*$} $node {}]]
}

# The halver's core units in a netlist: every nfet_01v8 with its gate on
# IBIAS (VG) and its channel from IN to NA or NB. Returns w, l and the unit
# count on each side. Every unit must have the same W and L.
proc sqrtn::unit_from_netlist {text} {
    variable nfet
    variable nets_a
    variable nets_b
    set subckts [subckts [logical_lines $text]]
    if {![dict exists $subckts HALVER]} {
        error "netlist has no subcircuit halver"
    }
    set counts [dict create $nets_a 0 $nets_b 0]
    set geometries {}
    foreach line [dict get $subckts HALVER body] {
        set element [element $line $subckts]
        if {[dict get $element kind] ne "mos" || ![string equal -nocase [dict get $element model] $nfet]} {
            continue
        }
        lassign [lmap node [dict get $element nodes] {base_net $node}] drain gate source
        if {$gate ne "IBIAS"} {
            continue
        }
        set side ""
        foreach name [list $nets_a $nets_b] {
            if {[lsort [list $drain $source]] eq [lsort [list IN $name]]} {
                set side $name
            }
        }
        if {$side eq ""} {
            continue
        }
        set w [parameter $line w ""]
        set l [parameter $line l ""]
        set m [dict get $element m]
        if {$m != round($m)} {
            error "[dict get $element name]: multiplier $m is not whole"
        }
        dict incr counts $side [expr {round($m)}]
        lappend geometries [format "%g %g" $w $l]
    }
    set geometries [lsort -unique $geometries]
    if {[llength $geometries] == 0} {
        error "netlist has no unit (nfet with its gate on IBIAS from IN to NA or NB)"
    }
    if {[llength $geometries] > 1} {
        error "the units differ in size: [join $geometries {, }] (W L in um)"
    }
    if {[dict get $counts $nets_a] != [dict get $counts $nets_b]} {
        error "[dict get $counts $nets_a] units on $nets_a against [dict get $counts $nets_b] on $nets_b"
    }
    lassign [lindex $geometries 0] w l
    return [dict create w $w l $l a [dict get $counts $nets_a] b [dict get $counts $nets_b]]
}

# The unit in the netlist must be the one sizes.tcl gives
proc sqrtn::check_unit {unit sizes} {
    foreach {key name} {w unit_w l unit_l} {
        set drawn [dict get $unit $key]
        set sized [dict get $sizes $name]
        if {abs($drawn - $sized) > 1e-6 * $sized} {
            error "unit [string toupper $key] is $drawn um in the netlist against $sized um in sizes.tcl"
        }
    }
}

# The corner's header with mismatch on or off and the seed set. The header
# must set MC_MM_SWITCH and the seed once each.
proc sqrtn::header_with {text mismatch seed} {
    set lines {}
    set switches 0
    set seeds 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.param\s+MC_MM_SWITCH\s*=} $line]} {
            set line ".param MC_MM_SWITCH=$mismatch"
            incr switches
        } elseif {[regexp -nocase {^\s*\.option\s+seed\s*=} $line]} {
            set line ".option seed=$seed"
            incr seeds
        }
        lappend lines $line
    }
    if {$switches != 1 || $seeds != 1} {
        error "header sets MC_MM_SWITCH $switches times and the seed $seeds times, once each expected"
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Half A or B of each unit, in the halver's pattern, row after row
proc sqrtn::halves {count} {
    variable pattern
    set width [llength $pattern]
    if {![string is integer -strict $count] || $count < $width || $count % $width} {
        error "unit count '$count' is not a whole number of rows of $width"
    }
    return [concat {*}[koumat::pattern::expand $pattern [expr {$count / $width}]]]
}

proc sqrtn::unit_current {unit} {
    variable input_current
    return [expr {$input_current / ([dict get $unit a] + [dict get $unit b])}]
}

# A source-coupled splitter of count units: common gate VG from a replica of
# the halver's VG device, common source IN sunk by count unit currents, and
# NA and NB held at the halver's NA level. No cascodes. Every unit is its own
# instance, so each gets its own mismatch draw.
proc sqrtn::deck {header count unit sizes nominal} {
    variable nfet
    variable in_level
    variable na_level
    set w [dict get $unit w]
    set l [dict get $unit l]
    set current [unit_current $unit]
    set replicas [dict get $sizes vg_units]
    set lines [list "sqrtn splitter of $count units" {*}$header]
    lappend lines "ivg 0 vg [format %.6g [expr {$replicas * $current}]]"
    lappend lines "xvg vg vg inr 0 $nfet w=$w l=$l mult=$replicas m=$replicas"
    lappend lines "vinr inr 0 $in_level"
    lappend lines "iin in 0 [format %.6g [expr {$count * $current}]]"
    lappend lines "vna na 0 $na_level" "vnb nb 0 $na_level"
    set index 0
    foreach half [halves $count] {
        incr index
        lappend lines "xu$index n[string tolower $half] vg in 0 $nfet w=$w l=$l mult=1 m=1"
    }
    set probes {}
    if {$nominal} {
        foreach kind {gm id vdsat} {
            lappend probes [device xu1 $nfet $kind]
        }
    }
    lappend lines {*}[save_lines $probes]
    lappend lines ".options reltol=1e-7 abstol=1e-15 klu"
    lappend lines .control op "let ratio_dev_pct = (i(vna) / i(vnb) - 1) * 100" \
        "echo block split" "print ratio_dev_pct v(in)"
    if {$nominal} {
        lappend lines "print [join $probes { }]"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# First seed of a corner's block. Signoff leaves SIGNOFF_SEED empty for a row
# without samples, which is the study's own case under signoff run.
proc sqrtn::seed_block {seed corner} {
    variable seed_blocks
    variable seed_block_size
    if {$seed ne "" && ![string is integer -strict $seed]} {
        error "SIGNOFF_SEED is '$seed', not a whole number"
    }
    if {$corner eq ""} {
        error "no corner for the seed block"
    }
    return [expr {([zlib crc32 "$seed/$corner"] % $seed_blocks) * $seed_block_size}]
}

# Run names: n<count>_nominal, and n<count>_s<k> with its seed. Given the
# corner's whole header as well, n<count>_full repeats sample 1 on it.
proc sqrtn::jobs {header_text unit sizes samples block {full_text ""}} {
    variable counts
    variable seed_stride
    if {$samples >= $seed_stride} {
        error "$samples samples do not fit a seed stride of $seed_stride"
    }
    set jobs [dict create]
    set index 0
    foreach count $counts {
        incr index
        dict set jobs n${count}_nominal \
            [deck [header_with $header_text 0 1] $count $unit $sizes 1]
        for {set k 1} {$k <= $samples} {incr k} {
            set seed [expr {$block + $index * $seed_stride + $k}]
            dict set jobs n${count}_s$k [deck [header_with $header_text 1 $seed] $count $unit $sizes 0]
        }
        if {$full_text ne ""} {
            set seed [expr {$block + $index * $seed_stride + 1}]
            dict set jobs n${count}_full [deck [header_with $full_text 1 $seed] $count $unit $sizes 0]
        }
    }
    return $jobs
}

# ------------------------------------------------------------------------------
# The unit device's models
# ------------------------------------------------------------------------------
# The kit's FET file holds every FET of the kit, and reading it takes most of
# a small deck's run. The decks therefore include a file of the statements
# outside any subcircuit and the unit device's own subcircuit, written once
# for the corner. Sample 1 of each size runs on the whole file too, and both
# runs must print the same figure, so the draw is the one of the whole file.

# Lines of the FET file that the unit device needs
proc sqrtn::device_models {text} {
    variable nfet
    set kept {}
    set inside ""
    set blocks 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                error "models_fet.spice line $number: subcircuit [lindex $words 1] starts inside $inside"
            }
            set inside [lindex $words 1]
            if {[string equal -nocase $inside $nfet]} {
                incr blocks
            }
        }
        if {$inside eq "" || [string equal -nocase $inside $nfet]} {
            lappend kept $line
        }
        if {$first eq ".ends"} {
            if {$inside eq ""} {
                error "models_fet.spice line $number: .ends outside a subcircuit"
            }
            set inside ""
        }
    }
    if {$inside ne ""} {
        error "models_fet.spice: subcircuit $inside has no .ends"
    }
    if {$blocks != 1} {
        error "models_fet.spice has $blocks subcircuits $nfet, 1 expected"
    }
    return "[join $kept \n]\n"
}

# The header with the FET file replaced by the unit device's models
proc sqrtn::header_reduced {header_text path} {
    set lines {}
    set replaced 0
    foreach line [split $header_text \n] {
        if {[file tail [included $line]] eq "models_fet.spice"} {
            set line ".include \"$path\""
            incr replaced
        }
        lappend lines $line
    }
    if {$replaced != 1} {
        error "header includes models_fet.spice $replaced times, once expected"
    }
    return [join $lines \n]
}

# Sample 1 of each size on the unit's models and on the whole file
proc sqrtn::check_models {results} {
    variable counts
    foreach count $counts {
        set values {}
        foreach name [list n${count}_s1 n${count}_full] {
            if {![dict exists $results $name]} {
                error "run $name gave no result"
            }
            lappend values [value [dict get $results $name] split ratio_dev_pct]
        }
        lassign $values reduced full
        if {$reduced != $full} {
            error "$count units: sample 1 gives $reduced % on the unit's models and $full % on the whole FET file"
        }
    }
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

# Per size: the samples' ratio deviations and the nominal unit's gm/Id, Id,
# Vdsat and V(IN). A run missing from the results, or a figure missing or not
# a number, is an error.
proc sqrtn::collect {results unit samples} {
    variable counts
    variable nfet
    variable na_level
    set sizes [dict create]
    foreach count $counts {
        set name n${count}_nominal
        if {![dict exists $results $name]} {
            error "run $name gave no result"
        }
        set blocks [dict get $results $name]
        set gm [value $blocks split [device xu1 $nfet gm]]
        set id [value $blocks split [device xu1 $nfet id]]
        set vdsat [value $blocks split [device xu1 $nfet vdsat]]
        set in [value $blocks split v(in)]
        set current [unit_current $unit]
        if {abs($id - $current) > 0.05 * $current} {
            error "$count units: nominal unit current [format %.4g $id] A, not within 5 % of [format %.4g $current] A"
        }
        if {$na_level - $in <= $vdsat} {
            error "$count units: unit Vds [format %.3f [expr {$na_level - $in}]] V is not above its Vdsat [format %.3f $vdsat] V"
        }
        set values {}
        for {set k 1} {$k <= $samples} {incr k} {
            set name n${count}_s$k
            if {![dict exists $results $name]} {
                error "run $name gave no result"
            }
            set deviation [value [dict get $results $name] split ratio_dev_pct]
            if {abs($deviation) > 50} {
                error "run $name: Ia/Ib - 1 is $deviation %, the splitter does not split"
            }
            lappend values $deviation
        }
        dict set sizes $count [dict create values $values gm_id [expr {$gm / $id}] \
            id $id vdsat $vdsat in $in]
    }
    return $sizes
}

# ------------------------------------------------------------------------------
# The kit's mismatch terms
# ------------------------------------------------------------------------------

# The file that an .include line names, or nothing for another line
proc sqrtn::included {line} {
    if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line - path]} {
        return $path
    }
    return ""
}

# Model files named in the header
proc sqrtn::header_file {header_text name} {
    foreach line [split $header_text \n] {
        set path [included $line]
        if {$path ne "" && [file tail $path] eq $name} {
            return $path
        }
    }
    error "header includes no $name"
}

# The threshold constant (V um) of the nfet, the geometry factor expression
# on it, and the current-factor term. The kit's nfet_01v8 subcircuit draws
# its mismatch once, as swx_vth, and scales it into delvto. Any other line of
# the subcircuit that uses MC_MM_SWITCH would be a term this estimate leaves
# out, so it is an error.
proc sqrtn::kit_mismatch {header_text} {
    variable nfet
    set global [read_text [header_file $header_text models_global.spice]]
    set name sw_mm_vth0_$nfet
    if {![regexp -line -nocase "^\\+?\\s*$name\\s*=\\s*(\\S+)" $global - constant] ||
            ![string is double -strict $constant] || $constant <= 0} {
        error "models_global.spice gives no threshold constant $name"
    }
    set body {}
    set inside 0
    foreach line [logical_lines [read_text [header_file $header_text models_fet.spice]]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set inside [string equal -nocase [lindex $words 1] $nfet]
            continue
        }
        if {$inside && [string equal -nocase [lindex $words 0] .ends]} {
            break
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {![llength $body]} {
        error "models_fet.spice has no subcircuit $nfet"
    }
    set draw "$name\\*mismatch_factor\\*MC_MM_SWITCH\\*AGAUSS\\(0,1\\.0,1\\)/sqrt\\(l\\*w\\*mult\\)"
    set uses 0
    set factor ""
    foreach line $body {
        set plain [string map {" " ""} $line]
        set count [regexp -all -nocase {MC_MM_SWITCH} $plain]
        regexp -nocase {delvto=\{swx_vth\*([^\}]+)\}} $plain - factor
        if {$count == 0} {
            continue
        }
        if {$count != 1 || ![regexp -nocase "swx_vth=\\x7b\[^\\x7d\]*\\+$draw\\+" $plain]} {
            error "$nfet: a mismatch term the estimate does not hold: $line"
        }
        incr uses
    }
    if {$uses != 1} {
        error "$nfet: $uses threshold draws, 1 expected"
    }
    if {$factor eq ""} {
        error "$nfet: no delvto = {swx_vth * geometry factor}"
    }
    return [dict create constant $constant factor $factor beta 0.0]
}

# The geometry factor at W and L in um
proc sqrtn::geometry_factor {expression w l} {
    set text [regsub -all {\ml\M} [regsub -all {\mw\M} $expression "($w)"] "($l)"]
    if {![regexp {^[-+*/().0-9eE ]+$} $text]} {
        error "geometry factor '$expression' holds more than W, L and numbers"
    }
    return [expr $text]
}

# The Pelgrom estimate of sigma(Ia/Ib - 1) in % for count units: twice the
# unit's current sigma over sqrt(count), the unit's sigma being gm/Id times
# its threshold sigma, with the current-factor sigma added in quadrature
proc sqrtn::pelgrom {kit gm_id w l count} {
    set threshold [expr {[dict get $kit constant] * [geometry_factor [dict get $kit factor] $w $l] / sqrt($w * $l)}]
    set unit [expr {hypot($gm_id * $threshold, [dict get $kit beta])}]
    return [expr {100.0 * 2.0 * $unit / sqrt($count)}]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The larger of |a / b - 1|, in %, over pairs
proc sqrtn::worst_deviation {pairs} {
    set worst ""
    foreach pair $pairs {
        lassign $pair measured expected
        if {![string is double -strict $expected] || $expected <= 0} {
            error "expected sigma '$expected' is not a positive number"
        }
        set deviation [expr {100.0 * abs($measured / $expected - 1.0)}]
        if {$worst eq "" || $deviation > $worst} {
            set worst $deviation
        }
    }
    if {$worst eq ""} {
        error "no sigmas to compare"
    }
    return $worst
}

# Does a deviation in % lie within the tolerance
proc sqrtn::agrees {deviation} {
    variable tolerance
    return [expr {$deviation <= 100.0 * $tolerance}]
}

# The slope's limits from the locked row sqrtn_slope
proc sqrtn::slope_limits {path} {
    set limits [dict create]
    set inside 0
    set row ""
    foreach line [split [read_text $path] \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[spec]]}}]
            set row ""
            continue
        }
        if {$inside && [regexp {^name\s*=\s*"([^"]*)"$} $line - row]} {
            continue
        }
        if {$inside && $row eq "sqrtn_slope" && [regexp {^(min|max)\s*=\s*(\S+)$} $line - key value]} {
            dict set limits $key [figures::number $value "$path, sqrtn_slope $key"]
        }
    }
    foreach key {min max} {
        if {![dict exists $limits $key]} {
            error "$path: row sqrtn_slope has no $key"
        }
    }
    return $limits
}

# inside, or the side it misses on
proc sqrtn::verdict {slope limits} {
    if {$slope < [dict get $limits min]} {
        return "below [dict get $limits min]"
    }
    if {$slope > [dict get $limits max]} {
        return "above [dict get $limits max]"
    }
    return inside
}

# Rows of the table and the figures. Each row: units, samples, mean, sigma,
# its 95 % interval, gm/Id, the Pelgrom estimate and the deviation from it.
proc sqrtn::summary {sizes kit unit} {
    set rows {}
    set points {}
    set pairs {}
    dict for {count size} $sizes {
        set values [dict get $size values]
        lassign [mean_sigma $values] mean sigma
        lassign [sigma_interval $sigma [llength $values]] low high
        set estimate [pelgrom $kit [dict get $size gm_id] [dict get $unit w] [dict get $unit l] $count]
        lappend rows [list $count [llength $values] $mean $sigma $low $high \
            [dict get $size gm_id] $estimate [worst_deviation [list [list $sigma $estimate]]]]
        lappend points [list $count $sigma [llength $values]]
        lappend pairs [list $sigma $estimate]
    }
    set fit [loglog_fit $points]
    set figures [dict create slope [dict get $fit slope] slope_se [dict get $fit error]]
    foreach row $rows {
        dict set figures sigma_[lindex $row 0]_pct [lindex $row 3]
    }
    dict set figures pelgrom_dev_pct [worst_deviation $pairs]
    return [dict create rows $rows fit $fit figures $figures]
}

proc sqrtn::table_lines {rows} {
    set lines [list [format "%-6s %-7s %-9s %-9s %-19s %-7s %-9s %s" \
        units samples mean_pct sigma_pct "95% interval" gm/Id pelgrom deviation]]
    foreach row $rows {
        lassign $row count samples mean sigma low high gm_id estimate deviation
        lappend lines [format "%-6d %-7d %-9.4f %-9.4f %-19s %-7.2f %-9.4f %.1f %%" \
            $count $samples $mean $sigma [format "%.4f..%.4f" $low $high] $gm_id $estimate $deviation]
    }
    return $lines
}

# Machine-readable table for the report: one line per size
proc sqrtn::write_table {path rows} {
    set lines [list "units samples mean_pct sigma_pct low_pct high_pct gm_id pelgrom_pct deviation_pct"]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.10g $value}] " "]
    }
    write_text $path "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

proc sqrtn::setting {name default least} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return $default
    }
    set value $::env($name)
    if {![string is integer -strict $value] || $value < $least} {
        error "$name must be a whole number of at least $least, got '$value'"
    }
    return $value
}

proc sqrtn::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this as the sqrtn bench of signoff/halver.toml"
    }
    return $::env($name)
}

proc sqrtn::bench {} {
    variable root
    variable samples
    variable jobs
    set samples [setting SQRTN_SAMPLES $samples 11]
    set ::env(SIZING_JOBS) [setting SQRTN_JOBS $jobs 1]
    set header_text [read_text [environment SIGNOFF_HEADER]]
    set folder [environment SIGNOFF_DIR]
    set unit [unit_from_netlist [read_text [environment SIGNOFF_NETLIST]]]
    set sizes [sizing::read_sizes [file join $root blocks halver sizes.tcl]]
    check_unit $unit $sizes
    set kit [kit_mismatch $header_text]
    if {![info exists ::env(SIGNOFF_SEED)]} {
        error "SIGNOFF_SEED is not set; run this as the sqrtn bench of signoff/halver.toml"
    }
    set block [seed_block $::env(SIGNOFF_SEED) [environment SIGNOFF_CORNER]]

    set models [file join [file normalize $folder] unit_models.spice]
    write_text $models [device_models [read_text [header_file $header_text models_fet.spice]]]
    set reduced [header_reduced $header_text $models]
    set results [ngspice::run_batch [file join $folder runs] \
        [jobs $reduced $unit $sizes $samples $block $header_text]]
    check_models $results
    set measured [collect $results $unit $samples]
    set summary [summary $measured $kit $unit]
    write_table [file join $folder sqrtn.txt] [dict get $summary rows]

    puts [format "unit %g/%g um from the netlist, %d units in the halver; %d samples for each size, seeds from %d" \
        [dict get $unit w] [dict get $unit l] [expr {[dict get $unit a] + [dict get $unit b]}] $samples \
        [expr {$block + 100001}]]
    puts [join [table_lines [dict get $summary rows]] \n]
    puts [format "kit threshold constant %.4g mV um, current-factor term %g" \
        [expr {1e3 * [dict get $kit constant]}] [dict get $kit beta]]
    figures::print [dict get $summary figures]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    figures::main sqrtn::bench
}
