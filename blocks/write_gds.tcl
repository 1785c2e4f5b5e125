# ------------------------------------------------------------------------------
# write_gds.tcl   Runs a layout script, writes its GDS and ring list
# ------------------------------------------------------------------------------
# Magic takes no script arguments, so the script, cell and file come in the
# environment.
if {[catch {
    source $env(KOUMAT_LAYOUT)
    load $env(KOUMAT_CELL)
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count != 0} {
        puts stderr "$env(KOUMAT_CELL): $count Magic DRC errors"
        foreach {why boxes} [drc listall why] {
            puts stderr "  $why ([llength $boxes])"
        }
        exit 1
    }
    gds write $env(KOUMAT_GDS)
    koumat::write_rings [file rootname $env(KOUMAT_GDS)].rings
} message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
