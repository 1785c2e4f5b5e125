# ------------------------------------------------------------------------------
# Makefile   Layouts, netlists, sign-off and tests
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
ROOT    := $(CURDIR)
KOUMAT  := $(wildcard koumat/*.tcl)

.PHONY: all halver.gds lvs-halver pex-halver signoff test sizes
all: halver.gds halver.spice signoff

include blocks/halver/netlist.mk

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------
halver.gds: build/gds/halver.gds

build/gds/halver.gds: blocks/halver/halver.tcl blocks/halver/sizes.tcl blocks/write_gds.tcl $(KOUMAT)
	mkdir -p build/gds build/magic/halver
	cd build/magic/halver && KOUMAT_LAYOUT=$(ROOT)/blocks/halver/halver.tcl KOUMAT_CELL=halver \
	    KOUMAT_GDS=$(ROOT)/$@ $(MAGIC) $(ROOT)/blocks/write_gds.tcl < /dev/null > build.log 2>&1 \
	    || { tail -20 build.log; rm -f $(ROOT)/$@; exit 1; }
	test -s $@

# ------------------------------------------------------------------------------
# Sizing, sign-off
# ------------------------------------------------------------------------------
sizes:
	tclsh blocks/halver/sizing.tcl

lvs-halver: build/gds/halver.gds build/netlist/halver.spice
	signoff run signoff/halver.toml --only lvs

pex-halver: build/gds/halver.gds build/netlist/halver.spice
	signoff extract signoff/halver.toml halver

signoff: build/gds/halver.gds build/netlist/halver.spice
	signoff run signoff/halver.toml

test:
	bash tests/stages.sh
