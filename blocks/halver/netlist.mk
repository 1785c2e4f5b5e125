# ------------------------------------------------------------------------------
# netlist.mk   Halver schematic netlist rule
# ------------------------------------------------------------------------------

HALVER_XSCHEMRC = blocks/xschemrc
HALVER_TCL      = 'set undo_type memory; set top_is_subckt 1; source blocks/halver/sizes.tcl;\
                   append XSCHEM_LIBRARY_PATH :[pwd]/blocks/halver'

.PHONY: halver.spice
halver.spice: build/netlist/halver.spice

# Some xschem runs exit 1 without a netlist when HOME has no .xschem folder.
# xschem also writes '?' for a tcleval() attribute that it cannot evaluate, and
# only a comment for a symbol that it cannot find, so the netlist is checked
# before it is kept. The trim cell symbol sits beside halver.sch, outside the
# kit's library path, so that folder is added to the path.
build/netlist/halver.spice: blocks/halver/halver.sch blocks/halver/halver.sym \
                            blocks/halver/halver_trimcell.sch blocks/halver/halver_trimcell.sym \
                            blocks/halver/sizes.tcl blocks/halver/netlist.tcl blocks/xschemrc
	mkdir -p "$(HOME)/.xschem" build/netlist
	rm -f $@
	xschem -s -q -x -r --rcfile $(HALVER_XSCHEMRC) \
	    -o build/netlist --netlist_filename halver.spice \
	    --tcl $(HALVER_TCL) \
	    --command 'source blocks/halver/netlist.tcl' \
	    blocks/halver/halver.sch
	grep -q '^\.subckt halver IN OUTA OUTB IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS$$' $@ || { rm -f $@; exit 1; }
	! grep -n '?' $@ || { rm -f $@; exit 1; }
	! grep -n 'IS MISSING' $@ || { rm -f $@; exit 1; }
