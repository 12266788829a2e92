CORNER ?= tt
CONFIG := signoff/tavdcc.toml
PYTHON ?= python3
BLOCK_BENCHES := conveyor pair_dc buffer_loop dac_dc cm_ref_dc bias_dc
FILTER_BENCHES := tuning thd dynamic_range power function

.PHONY: all tables main signoff test check conveyor_hd $(BLOCK_BENCHES) $(FILTER_BENCHES)

all: tables

# TABLES
tables:
	$(PYTHON) tables/gmid.py

# ONE BENCH AT ONE CORNER
$(BLOCK_BENCHES) $(FILTER_BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# SHORT CONVEYOR BENCH
# Drive levels from this corner's thd run, then the conveyor pair at them
conveyor_hd:
	signoff sim $(CONFIG) thd --corner $(CORNER) --samples 0 --out build/conveyor_hd_drive
	$(PYTHON) -m tavdcc.conveyor_hd drive build/conveyor_hd_drive/spec/thd/$(CORNER) $(CORNER) "the thd bench at $(CORNER), schematic"
	signoff sim $(CONFIG) conveyor_hd --corner $(CORNER)

# MAIN JOB
main:
	for bench in $(FILTER_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# SIGN-OFF AND TESTS
signoff:
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

check: all signoff test
