# ------------------------------------------------------------------------------
# drc_full.tcl   Magic DRC with the full rule set on GDS cells
# ------------------------------------------------------------------------------
# Magic takes no script arguments, so the GDS and the cells come in the
# environment.
if {[catch {
    gds read $env(KOUMAT_GDS)
    drc style drc(full)
    foreach cell $env(KOUMAT_CELLS) {
        load $cell
        select top cell
        drc check
        drc catchup
        puts "drc(full) $cell: [drc list count total] errors"
        foreach {why boxes} [drc listall why] {
            puts "  $why ([llength $boxes])"
        }
    }
} message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
