# ------------------------------------------------------------------------------
# make_cases.tcl   Sample folders of make mc for the table test
# ------------------------------------------------------------------------------
# The logs are written as run_log.txt because git ignores *.log; the test
# copies each tree and renames them. CI's three samples of each corner give
# sigmas 0.1, 0.2, 0.3, 0.05 and 0.1 %, so ss_hot is the worst corner. Each
# long run holds 11 samples in steps of equal size, the least a sigma
# interval takes, and the first three of each extracted 200 uA run are CI's.
set here [file dirname [file normalize [info script]]]

proc sample {folder value} {
    file mkdir $folder
    set handle [open [file join $folder run_log.txt] w]
    puts $handle "Note: Simulation executed from .control section"
    puts $handle [format "ratio_dev_pct = %.10e" $value]
    close $handle
}

proc samples {folder prefix values} {
    set number 0
    foreach value $values {
        sample [file join $folder ${prefix}_sample_[incr number]] $value
    }
}

set runs [file join $here runs]
file delete -force $runs

# CI's run
set ci [dict create \
    tt      {0.10 0.20 0.30} \
    ss_cold {0.10 0.30 0.50} \
    ss_hot  {0.00 0.30 0.60} \
    ff_cold {0.10 0.15 0.20} \
    ff_hot  {0.20 0.30 0.40}]
dict for {corner values} $ci {
    samples [file join $runs ci spec mc] $corner $values
}

# long runs: start and step
proc long_run {folder prefix start step} {
    set values {}
    for {set k 0} {$k < 11} {incr k} {
        lappend values [expr {$start + $k * $step}]
    }
    samples $folder $prefix $values
}

long_run [file join $runs schematic_tt spec mc]     tt_iin_200u     0.05 0.05
long_run [file join $runs schematic_tt spec mc]     tt_iin_100u     0.10 0.20
long_run [file join $runs extracted_tt spec mc]     tt_iin_200u     0.10 0.10
long_run [file join $runs extracted_tt spec mc]     tt_iin_100u     0.00 0.20
long_run [file join $runs extracted_ss_hot spec mc] ss_hot_iin_200u 0.00 0.30
long_run [file join $runs extracted_ss_hot spec mc] ss_hot_iin_100u 0.10 0.10

set handle [open [file join $runs worst] w]
puts $handle ss_hot
close $handle

set handle [open [file join $runs GENERATED] w]
puts $handle "Every file under this folder is written by tests/cases/mc_table/make_cases.tcl; do not edit."
close $handle
