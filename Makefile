# =============================================================================
# Makefile  -  WURL-RAMP build, demo and test targets
# =============================================================================

SHELL    := /bin/bash
PYTHON   ?= python3
KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell
LIBERTY  := $(CELL_LIB)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := ptat_core vbe_ref ramp_gen comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
RUNS     := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views netlists rtl synth demo test pytest signoff pending crossings clean

all: views demo

views: netlists rtl synth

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

# -----------------------------------------------------------------------------
# Crossings, outside CI
# -----------------------------------------------------------------------------
# Each block's shortest bench at the corners that the specification's ranges
# allow beyond the signed-off three, the model's SOA warnings at ff_hot, a
# 100 us VDDA ramp, VDDD 100 us after VDDA, and the ripple bench at eight
# phases. Every run prints into build/crossings/crossings.log.

CROSSING      := signoff sim crossings/crossings.toml -j 2
CROSS_CORNERS := ss_hot ff_cold ff_hot_3v0 sf fs ff_wcs_passives ss_bcs_passives
MAIN_CORNERS  := tt ss_cold ff_hot

build/crossings/ripple_phases.sp: benches/ripple.sp
	@mkdir -p build/crossings
	sed 's/^set phases_deg = ( 0 180 )$$/set phases_deg = ( 0 45 90 135 180 225 270 315 )/' $< > $@
	@grep -q '^set phases_deg = ( 0 45 ' $@ || { echo "ripple.sp has no phase list to widen"; rm -f $@; exit 1; }

crossings: views build/crossings/ripple_phases.sp
	@set -o pipefail; { \
	for corner in $(CROSS_CORNERS); do \
	    $(CROSSING) startup loop comparator_delay code_linearity conversion --corner $$corner --out build/crossings/$$corner || exit 1; \
	done; \
	$(CROSSING) startup conversion --corner ff_hot_soa --out build/crossings/soa || exit 1; \
	$(PYTHON) -m wurl_ramp.soa_report build/crossings/soa || exit 1; \
	for corner in $(MAIN_CORNERS); do \
	    $(CROSSING) startup --corner $$corner --at tramp=1e-4 --out build/crossings/slow_ramp_$$corner || exit 1; \
	    $(CROSSING) startup --corner $$corner --at vddd_delay=1e-4 --out build/crossings/vddd_late_$$corner || exit 1; \
	    $(CROSSING) ripple_phases --corner $$corner --out build/crossings/ripple_$$corner || exit 1; \
	done; } 2>&1 | tee build/crossings/crossings.log

clean:
	rm -rf build
