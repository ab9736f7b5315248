# almgyr
SIGNOFF ?= signoff
CONFIG := signoff/almgyr.toml
PYTHON ?= python3
CORNERS := tt ss_cold ff_hot
MAIN_BENCHES := ac tran thd noise wake pd stab startup

-include mk/logic.mk
-include mk/model.mk

.PHONY: all typical test unit signoff vdta-bench sweep mismatch clean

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

test: cosim flow unit logic signoff

signoff:
	$(SIGNOFF) run $(CONFIG)

# vdta block bench at every corner
vdta-bench:
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) vdta --corner $$corner || exit 1; \
	done

# cutoff at all eight trim codes at every corner
sweep:
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) sweep --corner $$corner || exit 1; \
	done

# ac bench over 30 mismatch samples at tt, with the untrimmed cutoff's spread
# signoff sim exits non-zero while a row is missed (f3db_untrimmed_sigma stands in signoff/pending),
# so its rows are printed and the record is still made; the script fails on a missing or garbled run
mismatch:
	-$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 30 --out build/mismatch
	$(PYTHON) scripts/mismatch.py build/mismatch/spec/ac

clean:
	rm -rf build
