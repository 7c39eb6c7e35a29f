# =============================================================================
# Makefile  -  WURL-RAMP build, demo and test targets
# =============================================================================

PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
CELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell
LIBERTY  := $(CELL_LIB)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := ptat_core vbe_ref ramp_gen comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
RUNS     := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views netlists layout layout-png rtl synth demo test pytest signoff pending clean

all: views demo

views: netlists layout rtl synth

# -----------------------------------------------------------------------------
# Leaf netlists from xschem
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, so it gets a home of its own under build/
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# PTAT core layout from Magic
# -----------------------------------------------------------------------------

layout: build/layout/ptat_core.gds

# Magic stops at the first Tcl error and then reads no more, so the build
# checks its log for the line that the script prints last.
build/layout/ptat_core.gds: layout/ptat_core.tcl scripts/gds_fixup.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ptat_core.tcl < /dev/null > build/layout/magic.log 2>&1 || true
	@grep -q '^wrote build/layout/ptat_core_magic.gds' build/layout/magic.log \
	    || { grep -i -A5 'error' build/layout/magic.log | head -40; exit 1; }
	$(KLAYOUT_PYTHON) scripts/gds_fixup.py build/layout/ptat_core_magic.gds $@ ptat_core

# The PNG is committed, so it is remade only on request.
layout-png: build/layout/ptat_core.gds scripts/plot_layout.py
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $< ptat_core doc/ptat_core_layout.png

# -----------------------------------------------------------------------------
# Sequencer for Icarus and as kit cells
# -----------------------------------------------------------------------------

rtl: build/rtl/wurl_ramp_seq.vvp

# The kit's cell models draw 'sorry: ifnone' notes from Icarus; they are kept
# in the log and do not stop the build.
build/rtl/wurl_ramp_seq.vvp: rtl/wurl_ramp_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s wurl_ramp_seq -o $@ $< \
	    $(CELL_LIB)/verilog/sg13g2_stdcell.v $(CELL_LIB)/verilog/sg13g2_udp.v \
	    > build/rtl/iverilog.log 2>&1 || { cat build/rtl/iverilog.log; exit 1; }

synth: build/synth/wurl_ramp_seq_gates.spice

build/synth/wurl_ramp_seq.json: rtl/wurl_ramp_seq.sv scripts/synth_seq.tcl
	@mkdir -p build/synth
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -c scripts/synth_seq.tcl > build/synth/yosys.log 2>&1 \
	    || { tail -20 build/synth/yosys.log; exit 1; }

build/synth/wurl_ramp_seq_gates.spice: build/synth/wurl_ramp_seq.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< wurl_ramp_seq $(CELL_LIB)/spice/sg13g2_stdcell.spice $@

# -----------------------------------------------------------------------------
# One conversion at typical
# -----------------------------------------------------------------------------

demo: views
	$(PYTHON) -m wurl_ramp.demo

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: views pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and the first failure is reported at the end.
signoff: views
	@status=0; for config in $(RUNS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
