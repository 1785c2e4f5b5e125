# ------------------------------------------------------------------------------
# check_centroid.tcl   centroid_check on array cells of a built GDS
# ------------------------------------------------------------------------------
# Magic takes no script arguments, so the GDS and the cells come in the
# environment.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
set failed 0
if {[catch {
    package require koumat
    gds read $env(KOUMAT_GDS)
    foreach cell $env(KOUMAT_CELLS) {
        if {[catch {koumat::centroid_check $cell} message]} {
            puts "FAIL $message"
            incr failed
        } else {
            puts "PASS centroid_check $cell"
        }
    }
} message]} {
    puts stderr "error: $message"
    exit 1
}
if {$failed} {
    exit 1
}
quit -noprompt
