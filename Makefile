# ============================================================================
# Makefile   Build, simulate and check Boxtone
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

XSCHEM_CELLS    := cascode_sw clk_buf drv_pre drv_final cas_bias classe_net drv_rail rail_keep
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
SCHEDULES       := $(patsubst benches/%.codes,build/benches/%.dsrc,$(wildcard benches/*.codes))

.PHONY: all netlists rtl schedules extracted stress sim char linearize crossed crossings plots layout-plot check pytest signoff clean
.PHONY: decoder decoder-tb decoder-reset decoder-flow

all: netlists rtl schedules layout extracted stress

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
# Segment decoder checks
# ----------------------------------------------------------------------------

DECODER_BENCHES := decoder_tb decoder_reset

decoder: $(DECODER_BENCHES:%=build/decoder/%.vvp)

build/decoder/%.vvp: benches/%.sv rtl/seg_decoder.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s $* -o $@ $^

decoder-tb: build/decoder/decoder_tb.vvp
	vvp -n $<

decoder-reset: build/decoder/decoder_reset.vvp
	vvp -n $<

# stock ORFS flow on two threads into build/decoder_flow, then OpenSTA at
# the slow and fast corners
decoder-flow:
	flow/decoder_flow.sh

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: build/layout/drac_core.gds build/layout/drac_core.spice

build/layout/drac_core.gds: layout/drac_core.tcl spice/boxtone.spice spice/drac_core.spice \
  spice/sw_array.spice build/xschem/drv_final.spice
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1 || { tail build/layout/magic.log; exit 1; }
	@grep -q '^drac_core: ' build/layout/magic.log || { tail build/layout/magic.log; exit 1; }

# LVS netlist: drac_core and sw_array with the frozen segment scales, which
# must equal those in boxtone, and without the wire-load estimates that the
# drawing replaces
build/layout/drac_core.spice: spice/drac_core.spice spice/sw_array.spice spice/boxtone.spice
	@mkdir -p $(@D)
	scales=$$(sed -n '/^\.subckt boxtone /,/^[^+]/s/^+ *\(s0=[^ ]* s1=[^ ]* s2=[^ ]* s3=[^ ]*\).*/\1/p' spice/boxtone.spice); \
	cat spice/drac_core.spice spice/sw_array.spice | grep -v '^c' \
	  | sed "s/^+ s0=1 s1=1 s2=1 s3=1$$/+ $$scales/" > $@; \
	test -n "$$scales" && test $$(grep -c "^+ $$scales" $@) -eq 2 \
	  || { echo "$@: segment scales not set"; rm -f $@; exit 1; }

# Magic's extraction has one device per finger, which slows a whole-circuit
# run about fourteenfold, so the benches take the fingers merged as m copies.
extracted: build/extracted/drac_core.merged.spice

build/extracted/drac_core.spice: build/layout/drac_core.gds build/layout/drac_core.spice \
  $(XSCHEM_NETLISTS) signoff/drac_core.toml
	signoff extract signoff/drac_core.toml drac_core

build/extracted/drac_core.merged.spice: build/extracted/drac_core.spice boxtone/fingers.py
	$(PYTHON) -m boxtone.fingers $< $@

# ----------------------------------------------------------------------------
# Stress probes
# ----------------------------------------------------------------------------

# Every lv and hv device under xdut, found in the netlists that the benches
# simulate, with drac_core as its merged extraction. Writes the device list
# for the post and the include that saves and reduces the drain-source nets.
STRESS_NETLISTS := benches/harness.inc spice/sw_array.spice spice/boxtone.spice \
  $(XSCHEM_NETLISTS) build/extracted/drac_core.merged.spice

stress: build/benches/stress.inc

build/benches/stress.inc: $(STRESS_NETLISTS) boxtone/stress.py
	$(PYTHON) -m boxtone.stress --output build/benches/stress $(STRESS_NETLISTS)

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

# crossed corners of the specification's ranges, each block's shortest bench
# and the whole circuit, run outside CI and recorded in the design notes; the
# temperature and bias are pinned so that the stress rows' combinations are
# not replayed
CROSSED        := fast_hot_low:85:3.0 slow_cold_bcs:-40:3.0 fast_wcs:-40:3.6
CROSSED_BENCHES := rail_loop rail_start burst full sweep
CROSSED_JOBS   ?= 6

crossed: all
	@mkdir -p build/signoff/crossed
	@for case in $(CROSSED); do \
	  for bench in $(CROSSED_BENCHES); do echo "$$case:$$bench"; done; \
	done | xargs -P $(CROSSED_JOBS) -I CASE sh -c ' \
	  set -- $$(echo CASE | tr : " "); \
	  signoff sim signoff/crossed/crossed.toml $$4 --corner $$1 --samples 0 \
	    --at temp=$$2 --at vbias=$$3 --out build/signoff/crossed/$$4.$$1 \
	    > build/signoff/crossed/$$4.$$1.log 2>&1 \
	  || echo "crossed: $$4 at $$1 missed a row or did not run, see build/signoff/crossed/$$4.$$1.log"'
	@grep -h -e "^row" -e " temp=" build/signoff/crossed/*.log

# full bench at every crossing of the drain supply, temperature and VBIAS
# ends with typical, slow and fast transistors (each with its corner's
# passives), run outside CI and recorded in the design notes
CROSSING_CORNERS := tt slow fast
CROSSING_JOBS    ?= 8

crossings: all
	@mkdir -p build/signoff/crossings
	@for corner in $(CROSSING_CORNERS); do for vdd in 1.08 1.32; do \
	  for temp in -40 85; do for vbias in 3.0 3.6; do \
	    echo "$$corner:$$vdd:$$temp:$$vbias"; \
	  done; done; done; done | xargs -P $(CROSSING_JOBS) -I CASE sh -c ' \
	  set -- $$(echo CASE | tr : " "); \
	  signoff sim signoff/boxtone.toml full --corner $$1 --samples 0 -j 1 \
	    --at vdd=$$2 --at temp=$$3 --at vbias=$$4 \
	    --out build/signoff/crossings/$$1.$$2.$$3.$$4 \
	    > build/signoff/crossings/$$1.$$2.$$3.$$4.log 2>&1 \
	  || grep -q "^full " build/signoff/crossings/$$1.$$2.$$3.$$4.log \
	  || { echo "crossings: CASE did not run"; exit 1; }'
	@grep -h "^full " build/signoff/crossings/*.log \
	  | sed -E 's/: .*(pout_dbm=[^,]*), (drain_eff_pct=[^,]*),.*(vrail_mean_v=[^,]*),.*/: \1 \2 \3/'
	@! grep -h -e "^row pout_full[a-z_]*, missed" -e "^row drain_eff_full[a-z_]*, missed" \
	  build/signoff/crossings/*.log

# datasheet plots from the last whole sign-off run
plots:
	$(PYTHON) -m boxtone.plots build/signoff/boxtone/spec --run-name "$(RUN)"

# the layout plot of the datasheet, through the klayout module of the kit's Python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-plot: layout
	$(KLAYOUT_PYTHON) boxtone/layout_plot.py build/layout/drac_core.gds doc/layout.png --height 300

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
