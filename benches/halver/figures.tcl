# ------------------------------------------------------------------------------
# figures.tcl   Shared input parsing for the bench extractors
# ------------------------------------------------------------------------------
namespace eval figures {}

# input folder
proc figures::folder {arguments} {
    if {[llength $arguments] > 1} {
        error "too many arguments ([llength $arguments]), give at most one folder"
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "no input folder, give one or set SIGNOFF_DIR"
    }
    if {![file isdirectory $folder]} {
        error "folder $folder not found"
    }
    return $folder
}

# file lines
# Blank lines and lines starting with * or # are dropped. Each line kept is a
# pair of its line number and its text, so errors can point at the line.
proc figures::lines {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* #}} {
            continue
        }
        lappend lines [list $number $line]
    }
    if {[llength $lines] == 0} {
        error "$path is empty"
    }
    return $lines
}

# finite test
# Any arithmetic on NaN raises an error in Tcl, hence the catch.
proc figures::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) <= 1.7976931348623157e308}} inside]} {
        return 0
    }
    return $inside
}

# one number
# Tcl alone would also take hex, NaN and Inf, so the text must be decimal.
proc figures::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {![figures::finite $value]} {
        error "$where: '$text' is not finite"
    }
    return $value
}

# name = value file
proc figures::values {path} {
    set values [dict create]
    foreach pair [figures::lines $path] {
        lassign $pair number line
        set where "$path line $number"
        if {![regexp {^([^\s=]+)\s*=\s*(\S+)$} $line -> name text]} {
            error "$where: '$line' is not 'name = number'"
        }
        if {[dict exists $values $name]} {
            error "$where: $name given twice"
        }
        dict set values $name [figures::number $text "$where, $name"]
    }
    return $values
}

# header line
proc figures::header {path number line} {
    set header [regexp -all -inline {\S+} $line]
    foreach name $header {
        if {[regexp {^[-+.0-9]} $name]} {
            error "$path line $number: '$name' is a number, the header line is missing"
        }
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        error "$path line $number: a column name is repeated in the header"
    }
    return $header
}

# table with a header line
# The result maps each column name to its list of values, in row order.
proc figures::table {path} {
    set lines [figures::lines $path]
    set header [figures::header $path {*}[lindex $lines 0]]
    set columns [lmap name $header {list}]
    foreach pair [lrange $lines 1 end] {
        lassign $pair number line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number: [llength $fields] fields for [llength $header] columns"
        }
        set index 0
        foreach name $header text $fields {
            lset columns $index end+1 [figures::number $text "$path line $number, column $name"]
            incr index
        }
    }

    set table [dict create]
    foreach name $header column $columns {
        dict set table $name $column
    }
    return $table
}

# required entries
proc figures::require {dictionary names where} {
    set missing [lmap name $names {
        if {[dict exists $dictionary $name]} continue
        set name
    }]
    if {[llength $missing]} {
        error "$where: missing [join $missing {, }]"
    }
}

# solver tolerances read back from a deck
proc figures::check_tolerances {values where} {
    figures::require $values {reltol abstol} $where
    if {[dict get $values reltol] <= 0} {
        error "$where: reltol must be positive"
    }
    if {[dict get $values abstol] < 0} {
        error "$where: abstol must not be negative"
    }
}

# resolution guard
# A difference of two solved currents is trusted only at 100 times the
# current tolerance of the solver at that current. The decimal limit of a
# printed deck is rarely an exact double, so a difference printed equal to
# it is let through by a relative slack of 1e-12.
proc figures::check_resolution {where name difference current reltol abstol} {
    set limit [expr {100 * ($reltol * abs($current) + $abstol)}]
    if {abs($difference) < $limit * (1 - 1e-12)} {
        error "$where: |$name| = [format %.7g $difference] A is below the resolution limit [format %.7g $limit] A"
    }
}

# printed figures
# Every value is checked before the first line goes out, so a failure never
# leaves part of the figures on stdout. Ten digits keep a figure just under
# a limit from printing as the limit itself.
proc figures::print {figures} {
    dict for {name value} $figures {
        if {![figures::finite $value]} {
            error "figure $name is '$value', not a finite number"
        }
    }
    dict for {name value} $figures {
        puts "$name = [format %.10g $value]"
    }
}

# command line wrapper
proc figures::main {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr "error: [string map {\n { }} $message]"
        exit 1
    }
    exit 0
}

# failures of a comparison
# Each row of a second-method comparison ends with its failure text, empty
# when the row agrees. Every failure is named in one error.
proc figures::fail_on {rows heading} {
    set failures {}
    foreach row $rows {
        set failure [lindex $row end]
        if {$failure ne ""} {
            lappend failures $failure
        }
    }
    if {[llength $failures]} {
        error "$heading: [join $failures {; }]"
    }
}
