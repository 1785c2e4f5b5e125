# ------------------------------------------------------------------------------
# netlist.mk   Halver schematic netlist rule
# ------------------------------------------------------------------------------

HALVER_XSCHEMRC = blocks/xschemrc

.PHONY: halver.spice
halver.spice: build/netlist/halver.spice

# Some xschem runs exit 1 without a netlist when HOME has no .xschem folder.
# xschem also writes '?' for a tcleval() attribute that it cannot evaluate, so
# the netlist is checked before it is kept.
build/netlist/halver.spice: blocks/halver/halver.sch blocks/halver/halver.sym \
                            blocks/halver/sizes.tcl blocks/halver/netlist.tcl blocks/xschemrc
	mkdir -p "$(HOME)/.xschem" build/netlist
	rm -f $@
	xschem -s -q -x -r --rcfile $(HALVER_XSCHEMRC) \
	    -o build/netlist --netlist_filename halver.spice \
	    --tcl 'set undo_type memory; set top_is_subckt 1; source blocks/halver/sizes.tcl' \
	    --command 'source blocks/halver/netlist.tcl' \
	    blocks/halver/halver.sch
	grep -q '^\.subckt halver IN OUTA OUTB IBIAS VDD VSS$$' $@ || { rm -f $@; exit 1; }
	! grep -n '?' $@ || { rm -f $@; exit 1; }
