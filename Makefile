# ------------------------------------------------------------------------------
# Makefile   Layouts, netlists, sign-off and tests
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
ROOT    := $(CURDIR)
KOUMAT  := $(wildcard koumat/*.tcl)
PYTHON_EXE ?= python3

# signoff's own -j, given to every signoff run and signoff sim when set
SIGNOFF_JOBS   ?=
SIGNOFF_OPTION  = $(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS))

.PHONY: all halver.gds lvs-halver pex-halver signoff test sizes second centroid-check ring-check crossings trim-mc \
        mc sqrtn no-kit
all: halver.gds halver.spice signoff

include blocks/halver/netlist.mk

# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------
# Without the kit Magic and xschem run with no technology and stop late on a
# missing cell, so the targets that read the kit are refused before they start.
ifeq ($(wildcard $(MAGICRC)),)
build/gds/halver.gds build/netlist/halver.spice centroid-check test: | no-kit

no-kit:
	@echo "$(if $(PDK_ROOT),PDK_ROOT ($(PDK_ROOT)) holds no sky130A/libs.tech/magic/sky130A.magicrc,PDK_ROOT is not set). Set PDK_ROOT to the folder that holds sky130A." >&2; exit 1
endif

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------
halver.gds: build/gds/halver.gds

build/gds/halver.gds: blocks/halver/halver.tcl blocks/halver/sizes.tcl blocks/write_gds.tcl $(KOUMAT)
	mkdir -p build/gds build/magic/halver
	cd build/magic/halver && KOUMAT_LAYOUT=$(ROOT)/blocks/halver/halver.tcl KOUMAT_CELL=halver \
	    KOUMAT_GDS=$(ROOT)/$@ $(MAGIC) $(ROOT)/blocks/write_gds.tcl < /dev/null > build.log 2>&1 \
	    || { tail -20 build.log; rm -f $(ROOT)/$@; exit 1; }
	test -s $@ && test -s $(@:.gds=.rings)

build/gds/halver.rings: build/gds/halver.gds

# ------------------------------------------------------------------------------
# Sizing, sign-off
# ------------------------------------------------------------------------------
sizes:
	tclsh blocks/halver/sizing.tcl

# ------------------------------------------------------------------------------
# Own layout checks on the built GDS
# ------------------------------------------------------------------------------
centroid-check: build/gds/halver.gds
	mkdir -p build/magic/centroid
	cd build/magic/centroid && KOUMAT_GDS=$(ROOT)/build/gds/halver.gds KOUMAT_CELLS="halver_core halver_cas" \
	    $(MAGIC) $(ROOT)/blocks/check_centroid.tcl < /dev/null > check.log 2>&1; \
	    status=$$?; grep -E '^(PASS|FAIL|error|centroid_check)|^  (class |  )' check.log; exit $$status

ring-check: build/gds/halver.gds build/gds/halver.rings
	$(PYTHON_EXE) koumat/ring_check.py build/gds/halver.gds build/gds/halver.rings

lvs-halver: build/gds/halver.gds build/netlist/halver.spice
	signoff run signoff/halver.toml --only lvs $(SIGNOFF_OPTION)

pex-halver: build/gds/halver.gds build/netlist/halver.spice
	signoff extract signoff/halver.toml halver

signoff: build/gds/halver.gds build/netlist/halver.spice
	signoff run signoff/halver.toml $(SIGNOFF_OPTION)

# Second methods at tt: swing_err against the rout bench, the mirror sink loss
# against a hand calculation from its operating point, V(IN) and NA - IN of the
# sizing deck against the dc bench, the settling model against the settle bench
# as designed and with the trim band removed, each with its drives as drawn and
# weakened, and the trim deviations at codes 0, 8 and 15 against a hand
# calculation. The rout, dc and trim runs at tt are the ones in SECOND_RUNS, the
# spec folder of a sign-off run, when it is given (make test gives its own
# run's), and are simulated here otherwise.
SECOND_RUNS ?=
SECOND_ROUT  = $(or $(SECOND_RUNS),build/second/rout/spec)/rout/tt
SECOND_DC    = $(or $(SECOND_RUNS),build/second/dc/spec)/dc/tt
SECOND_TRIM  = $(or $(SECOND_RUNS),build/second/trim/spec)/trim/tt

second: build/gds/halver.gds build/netlist/halver.spice
ifeq ($(SECOND_RUNS),)
	signoff sim signoff/halver.toml rout --corner tt $(SIGNOFF_OPTION) --out build/second/rout
	signoff sim signoff/halver.toml dc --corner tt $(SIGNOFF_OPTION) --out build/second/dc
	signoff sim signoff/halver.toml trim --corner tt $(SIGNOFF_OPTION) --out build/second/trim
endif
	tclsh study/second/swing.tcl $(SECOND_ROUT) $(SECOND_DC)
	tclsh study/second/sink.tcl $(SECOND_DC)
	tclsh study/second/headroom.tcl $(SECOND_DC)
	tclsh study/second/settle.tcl
	tclsh study/second/trim.tcl $(SECOND_TRIM)

# ------------------------------------------------------------------------------
# Crossings, run once outside CI
# ------------------------------------------------------------------------------
# Every bench runs even when one misses a row, because signoff sim exits 1 on a
# miss. The report refuses a run with a value missing.
CROSSINGS      := study/crossings/halver.toml
CROSSINGS_AT   := ibias=9u,10u,11u
CROSSINGS_JOBS ?= $(or $(SIGNOFF_JOBS),6)
CROSSINGS_RUNS := build/crossings
CROSSINGS_DOC  := doc/crossings.rst

crossings: build/gds/halver.gds build/netlist/halver.spice
	@corners=$$(tclsh study/crossings/report.tcl corners $(CROSSINGS)) || exit 1; \
	benches=$$(tclsh study/crossings/report.tcl benches $(CROSSINGS)) || exit 1; \
	mkdir -p $(CROSSINGS_RUNS); \
	for bench in $$benches; do \
	    command="signoff sim $(CROSSINGS) $$bench --corner $$corners --at $(CROSSINGS_AT) -j $(CROSSINGS_JOBS) --out $(CROSSINGS_RUNS)/$$bench"; \
	    echo "$$command"; \
	    $$command > $(CROSSINGS_RUNS)/$$bench.log 2>&1; \
	    echo "exit $$?, log $(CROSSINGS_RUNS)/$$bench.log"; \
	    mkdir -p $(CROSSINGS_RUNS)/$$bench && echo "$$command" > $(CROSSINGS_RUNS)/$$bench/command; \
	done
	tclsh study/crossings/report.tcl report $(CROSSINGS) signoff/halver.toml $(CROSSINGS_RUNS) $(CROSSINGS_DOC)

test:
	bash tests/stages.sh

# ------------------------------------------------------------------------------
# Trim steps over Monte Carlo samples, run once outside CI
# ------------------------------------------------------------------------------
# signoff sim draws samples at the corners it is given, one corner a run. It
# exits 1 when a nominal trim row misses, so its status is printed and the
# study decides; the study refuses a corner with a sample missing.
TRIM_MC_SAMPLES ?= 100
TRIM_MC_JOBS    ?= $(or $(SIGNOFF_JOBS),6)
TRIM_MC_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
TRIM_MC_RUNS    := build/trim_mc

trim-mc: build/gds/halver.gds build/netlist/halver.spice
	rm -rf $(TRIM_MC_RUNS) && mkdir -p $(TRIM_MC_RUNS)
	for corner in $(TRIM_MC_CORNERS); do \
	    signoff sim signoff/halver.toml trim --corner $$corner --samples $(TRIM_MC_SAMPLES) \
	        -j $(TRIM_MC_JOBS) --out $(TRIM_MC_RUNS)/$$corner > $(TRIM_MC_RUNS)/$$corner.log 2>&1; \
	    echo "$$corner: signoff sim exit $$?, log $(TRIM_MC_RUNS)/$$corner.log"; \
	done
	tclsh study/trim/steps.tcl $(TRIM_MC_RUNS) $(TRIM_MC_SAMPLES) $(TRIM_MC_CORNERS)

# ------------------------------------------------------------------------------
# Monte Carlo over 500 seeds, run outside CI
# ------------------------------------------------------------------------------
# The mc bench over 500 fixed seeds at tt, on the schematic and on the
# extracted netlist, and on the extracted netlist at the corner where CI's
# 40-sample sigma is worst, at 200 and 100 uA input. CI's 40-sample run is
# repeated first (same seeds, same netlists) to find that corner. signoff sim
# exits 1 when a row misses, so its status is printed and the table decides;
# the table refuses a run with a sample missing.
MC_SAMPLES := 500
MC_AT      := iin=200u,100u
MC_JOBS    ?= $(or $(SIGNOFF_JOBS),6)
MC_RUNS    := build/mc
MC_DOC     := doc/mc.rst

mc: build/gds/halver.gds build/netlist/halver.spice
	rm -rf $(MC_RUNS) && mkdir -p $(MC_RUNS)
	signoff sim signoff/halver.toml mc --samples 40 -j $(MC_JOBS) --out $(MC_RUNS)/ci > $(MC_RUNS)/ci.log 2>&1; \
	    echo "ci (40 samples, every corner, extracted): signoff sim exit $$?"
	corner=$$(tclsh study/mc/table.tcl worst $(MC_RUNS)/ci/spec/mc 40) || exit 1; \
	echo "worst corner of CI's 40 samples: $$corner"; \
	echo $$corner > $(MC_RUNS)/worst; \
	runs="schematic:tt extracted:tt"; [ "$$corner" = tt ] || runs="$$runs extracted:$$corner"; \
	for run in $$runs; do \
	    view=$${run%%:*}; at=$${run#*:}; \
	    flag=; [ $$view = schematic ] && flag=--schematic; \
	    signoff sim signoff/halver.toml mc $$flag --corner $$at --samples $(MC_SAMPLES) --at $(MC_AT) \
	        -j $(MC_JOBS) --out $(MC_RUNS)/$${view}_$$at > $(MC_RUNS)/$${view}_$$at.log 2>&1; \
	    echo "$$view $$at ($(MC_SAMPLES) samples): signoff sim exit $$?"; \
	done
	tclsh study/mc/table.tcl table $(MC_RUNS) $(MC_SAMPLES) $(MC_DOC)

# ------------------------------------------------------------------------------
# Square-root study over 1,000 samples at tt, run outside CI
# ------------------------------------------------------------------------------
# The sqrtn bench of signoff/halver.toml with 1,000 samples for each size, on
# the schematic (the study reads only the unit's size from it). The report
# compares the fitted sigma at 64 units with make mc's schematic run at tt.
SQRTN_SAMPLES ?= 1000
SQRTN_JOBS    ?= 6
SQRTN_RUNS    := build/sqrtn
SQRTN_DOC     := doc/sqrtn.rst

sqrtn: build/netlist/halver.spice
	test -d $(MC_RUNS)/schematic_tt || { echo "make mc first: the report needs its schematic run at tt"; exit 1; }
	rm -rf $(SQRTN_RUNS)
	SQRTN_SAMPLES=$(SQRTN_SAMPLES) SQRTN_JOBS=$(SQRTN_JOBS) signoff sim signoff/halver.toml sqrtn \
	    --schematic --corner tt $(SIGNOFF_OPTION) --out $(SQRTN_RUNS) > $(SQRTN_RUNS).log 2>&1; \
	    echo "sqrtn ($(SQRTN_SAMPLES) samples, tt): signoff sim exit $$?"
	tclsh study/sqrtn/report.tcl $(SQRTN_RUNS)/spec/sqrtn/tt $(SQRTN_SAMPLES) \
	    $(MC_RUNS)/schematic_tt/spec/mc $(MC_SAMPLES) $(SQRTN_DOC)
