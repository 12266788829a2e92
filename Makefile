CORNER ?= tt
CONFIG := signoff/tavdcc.toml
PYTHON ?= python3
BLOCK_BENCHES := conveyor pair_dc buffer_loop dac_dc cm_ref_dc bias_dc
FILTER_BENCHES := tuning thd dynamic_range power function

CORE_GDS := build/layout/dccii_core.gds
CORE_LAYERS := Activ pSD NWell Metal1 Metal2 Metal3 Metal4 Metal5

.PHONY: all tables layout picture main signoff test check $(BLOCK_BENCHES) $(FILTER_BENCHES)

all: tables layout

# TABLES
tables:
	$(PYTHON) tables/gmid.py

# LAYOUT
layout:
	$(PYTHON) layout/dccii_core.py
	$(PYTHON) layout/rules.py $(CORE_GDS) --require $(CORE_LAYERS)

picture: layout
	klayout -zz -r layout/picture.py -rd gds=$(CORE_GDS) -rd png=doc/layout_dccii_core.png

# ONE BENCH AT ONE CORNER
$(BLOCK_BENCHES) $(FILTER_BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# MAIN JOB
main:
	for bench in $(FILTER_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# SIGN-OFF AND TESTS
signoff:
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

check: all signoff test
