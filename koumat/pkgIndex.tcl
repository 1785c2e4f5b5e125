# ------------------------------------------------------------------------------
# pkgIndex.tcl   Package index for koumat
# ------------------------------------------------------------------------------
package ifneeded koumat 0.1 [list apply {{dir} {
    foreach file {koumat rules pattern draw unitarray cascode guardring centroid_check} {
        source [file join $dir $file.tcl]
    }
    package provide koumat 0.1
}} $dir]
