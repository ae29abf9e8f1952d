# ------------------------------------------------------------------------------
# Makefile    crest-bound views, tests and sign-off
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS   := INV_X1 BUF_X2 TAP TIEL

GDS  := $(CELLS:%=build/gds/%.gds)
LEF  := $(CELLS:%=build/lef/%.lef) build/lef/crest7_site.lef
MAG  := $(CELLS:%=build/mag/%.mag)

.PHONY: all views test test-own test-signoff clean
.DELETE_ON_ERROR:

all: $(GDS) $(LEF) $(MAG)

# ------------------------------------------------------------------------------
# Layouts redrawn from the drawing scripts
# ------------------------------------------------------------------------------

$(MAG) &: cells/draw.tcl $(wildcard cells/draw/*.tcl) tech/template.tcl
	@mkdir -p build/mag
	$(MAGIC) cells/draw.tcl > build/mag/draw.log 2>&1 || { tail -20 build/mag/draw.log; exit 1; }

# ------------------------------------------------------------------------------
# GDS and LEF from the committed layouts
# ------------------------------------------------------------------------------

build/gds/%.gds build/lef/%.lef &: cells/%.mag scripts/views.tcl
	@mkdir -p build/gds build/lef
	CELL=$* MAG_DIR=cells GDS_OUT=build/gds/$*.gds LEF_DIR=build/lef \
	    $(MAGIC) scripts/views.tcl > build/lef/$*.log 2>&1 || { tail -20 build/lef/$*.log; exit 1; }

build/lef/crest7_site.lef: scripts/site_lef.tcl tech/template.tcl
	@mkdir -p build/lef
	tclsh scripts/site_lef.tcl $@

# ------------------------------------------------------------------------------
# Committed copies
# ------------------------------------------------------------------------------

views:
	$(MAKE) $(MAG)
	cp $(MAG) cells/
	$(MAKE) all
	mkdir -p lef
	cp $(LEF) lef/

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: test-own test-signoff

test-own: all
	$(PYTHON_EXE) tests/run_tests.py

test-signoff: all
	signoff run signoff/crest7.toml

clean:
	rm -rf build
