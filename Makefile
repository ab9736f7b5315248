# almgyr
SIGNOFF ?= signoff
CONFIG := signoff/almgyr.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORNERS := tt ss_cold ff_hot
MAIN_BENCHES := ac tran thd noise wake pd stab startup

-include mk/logic.mk
-include mk/model.mk

CROSSINGS := ss_high_cold,ff_low_hot,ss_bcs,ff_wcs,tt_cold,tt_hot
CROSSING_BENCHES := vdta vdtabias startup stab outbuf lshift pd ac wake

.PHONY: all typical test unit layout layout-check signoff vdta-bench sweep mismatch crossings clean

all: typical

# main benches at the typical corner, then the results table
typical: cosim
	@for bench in $(MAIN_BENCHES); do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@cat build/signoff/almgyr.sim.*/spec/table.md

unit:
	$(PYTHON) -m pytest -q tests

test: cosim flow unit logic layout-check signoff

# the drawn gyrator core: GDS, Magic cells, extracted netlists, and the netlist that the benches take
layout:
	@mkdir -p build
	rm -f build/gds/gyrator.gds build/layout/gyrator_lvs.spice build/layout/gyrator_pex.spice build/layout/gyrator.spice
	$(MAGIC) layout/gyrator.tcl < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@! grep -B2 '^Error' build/layout.log
	@grep '^gyrator:' build/layout.log
	$(PYTHON_EXE) scripts/core_netlist.py build/layout/gyrator_pex.spice build/gds/gyrator.gds \
	  cells/gyrator.spice build/layout/gyrator.spice
	$(PYTHON) scripts/wiring.py build/layout/gyrator.spice a1

# the project's own checks of the core: LVS without the isolboxes, the rings, and two kit rules
layout-check: layout
	$(PYTHON_EXE) scripts/check_core.py
	$(PYTHON_EXE) scripts/kit_rules.py build/gds/gyrator.gds

# the layout picture of the datasheet
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/gyrator.gds doc/gyrator_layout.png

# every configuration in signoff/, each whole; a limits file is included by its configuration
signoff: cosim layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

# vdta block bench at every corner
vdta-bench:
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) vdta --corner $$corner || exit 1; \
	done

# cutoff at all eight trim codes at every corner and at both temperature extremes of the passives
# A code that oscillates or gives no cutoff is reported, and the target fails at the end.
sweep:
	@status=0; \
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) sweep --corner $$corner --samples 0 || status=1; \
	done; \
	$(SIGNOFF) sim $(CONFIG) sweep --corner ff_hot --at temp=-40 --samples 0 || status=1; \
	$(SIGNOFF) sim $(CONFIG) sweep --corner ss_cold --at temp=105 --samples 0 || status=1; \
	exit $$status

# ac bench over 30 mismatch samples at tt and at ff_hot, with the untrimmed cutoff's spread
# Each run is held at its corner's own temperature with --at, so that the rows at the temperature
# extremes add no samples of their own. signoff sim exits non-zero while a row is missed, so its
# rows are printed and the record is still made; the script fails on a missing or garbled run.
mismatch:
	-$(SIGNOFF) sim $(CONFIG) ac --corner tt --at temp=27 --samples 30 --out build/mismatch/tt
	$(PYTHON) scripts/mismatch.py build/mismatch/tt/spec/ac
	-$(SIGNOFF) sim $(CONFIG) ac --corner ff_hot --at temp=105 --samples 30 --out build/mismatch/ff_hot
	$(PYTHON) scripts/mismatch.py build/mismatch/ff_hot/spec/ac

# each block's shortest bench, the power-down bench and the filter's ac and wake at the six crossings, outside CI
# Every run is kept in build/crossings; the target fails at the end if any bench failed to run or
# missed a row.
crossings: cosim
	@mkdir -p build/crossings
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at the crossings"; \
	  $(SIGNOFF) sim signoff/crossings.toml $$bench --corner $(CROSSINGS) --out build/crossings/$$bench \
	    > build/crossings/$$bench.txt 2>&1 || status=1; \
	  grep -v '^Not a sign-off' build/crossings/$$bench.txt; \
	done; \
	exit $$status

clean:
	rm -rf build
