# ============================================================================
# Makefile   Build, simulate and check Boxtone
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

XSCHEM_CELLS    := cascode_sw drv_pre drv_final cas_bias classe_net
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
SCHEDULES       := $(patsubst benches/%.codes,build/benches/%.dsrc,$(wildcard benches/*.codes))

.PHONY: all netlists rtl schedules sim char linearize crossed plots check pytest signoff clean

all: netlists rtl schedules

netlists: $(XSCHEM_NETLISTS)
rtl: build/rtl/seg_decoder.vvp
schedules: $(SCHEDULES)

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

# xschem exits 10 on an ERC error; a missing symbol is caught by the greps
build/xschem/%.spice: cells/%.sch cells/%.sym cells/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -x -q -r --rcfile cells/xschemrc --tcl 'set undo_type memory' \
	  -o $(@D) --command 'netlist_cell $*' < /dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@if grep -q 'IS MISSING' $@; then echo "$@: missing symbol"; rm -f $@; exit 1; fi

# ----------------------------------------------------------------------------
# Segment decoder for d_cosim
# ----------------------------------------------------------------------------

# ivlng loads ngspice's own VPI module at run time, so no -m here
build/rtl/seg_decoder.vvp: rtl/seg_decoder.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s seg_decoder -o $@ $<

build/benches/%.dsrc: benches/%.codes boxtone/stimulus.py
	mkdir -p $(@D)
	$(PYTHON) -m boxtone.stimulus $< $@

# ----------------------------------------------------------------------------
# Simulation and checks
# ----------------------------------------------------------------------------

sim: all
	signoff sim signoff/boxtone.toml full --corner tt

# stack on-resistance and drain charge, one corner a run
char: all
	@for corner in tt slow slow_cold fast; do \
	  signoff sim signoff/boxtone.toml stack --corner $$corner || exit 1; \
	done

# crossed corners of the specification's ranges, run outside CI and recorded
# in the design notes; the temperature and bias are pinned so that the stress
# rows' combinations are not replayed
CROSSED := fast_hot_low:85:3.0 slow_cold_bcs:-40:3.0 fast_wcs:-40:3.6

crossed: all
	@for case in $(CROSSED); do \
	  set -- $$(echo $$case | tr : ' '); \
	  signoff sim signoff/crossed/crossed.toml full --corner $$1 --samples 0 \
	    --at temp=$$2 --at vbias=$$3 --out build/signoff/crossed/full.$$1; \
	done

# datasheet plots from the last whole sign-off run
plots:
	$(PYTHON) -m boxtone.plots build/signoff/boxtone/spec --run-name "$(RUN)"

# segment scaling loop at tt, then the tt-frozen INL at every corner
linearize: all
	$(PYTHON) -m boxtone.linearize

pytest: all
	$(PYTHON) -m pytest -q tests

# every configuration whole; SIGNOFF FAIL or ERROR stops the check
signoff: all
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

check: pytest signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
