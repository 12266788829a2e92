CORNER ?= tt
CONFIG := signoff/tavdcc.toml
PYTHON ?= python3
BLOCK_BENCHES := conveyor pair_dc buffer_loop dac_dc cm_ref_dc bias_dc
FILTER_BENCHES := tuning thd dynamic_range power function model
CORNERS := tt,ss_cold,ss_hot,ff_cold
JOBS ?= 3
RECORDS ?= build/records
COMMIT = $(shell git describe --always --dirty 2>/dev/null || echo unknown)
CROSSINGS := crossings/tavdcc_crossings.toml
CROSSING_BENCHES := conveyor buffer_loop pair_dc cm_ref_dc dac_dc bias_dc tuning
CROSSING_CORNERS := ss_cold,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot

CORE_GDS := build/layout/dccii_core.gds
CORE_LAYERS := Activ pSD NWell Metal1 Metal2 Metal3 Metal4 Metal5

.PHONY: all tables layout picture main signoff test check conveyor_hd $(BLOCK_BENCHES) $(FILTER_BENCHES)
.PHONY: codes codes_corners code31 code0 power_codes crossings crossings_thd model_records records plots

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
$(BLOCK_BENCHES) $(FILTER_BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# SHORT CONVEYOR BENCH
# Drive levels from this corner's thd run, then the conveyor pair at them
conveyor_hd: layout
	signoff sim $(CONFIG) thd --corner $(CORNER) --samples 0 --out build/conveyor_hd_drive
	$(PYTHON) -m tavdcc.conveyor_hd drive build/conveyor_hd_drive/spec/thd/$(CORNER) $(CORNER) "the thd bench at $(CORNER), extracted core"
	signoff sim $(CONFIG) conveyor_hd --corner $(CORNER) --schematic

# MAIN JOB
main: layout
	for bench in $(FILTER_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# SIGN-OFF AND TESTS
signoff:
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

check: all signoff test

# PLOTS
# The datasheet's plots from the last sign-off run; not part of CI, and it needs matplotlib
plots:
	$(PYTHON) doc/plots.py build/signoff/tavdcc doc/

# RECORDS
# Each target keeps its runs under RECORDS and types its table out even when a run fails, then
# exits with the runs' status, so a failure is recorded as well.
codes: layout
	signoff sim $(CONFIG) codes --corner $(CORNER) -j 1 --out $(RECORDS)/codes_$(CORNER); status=$$?; \
	$(PYTHON) -m tavdcc.records codes $(COMMIT) $(RECORDS)/codes_$(CORNER) || exit 1; exit $$status

codes_corners: layout
	signoff sim $(CONFIG) codes --corner $(CORNERS) -j $(JOBS) --out $(RECORDS)/codes; status=$$?; \
	$(PYTHON) -m tavdcc.records codes $(COMMIT) $(RECORDS)/codes > records/codes.md.new || exit 1; mv records/codes.md.new records/codes.md; exit $$status

code31: layout
	signoff sim $(CONFIG) thd_code31 --corner tt,ff_cold -j $(JOBS) --out $(RECORDS)/code31; status=$$?; \
	$(PYTHON) -m tavdcc.records code31 $(COMMIT) $(RECORDS)/code31 > records/code31.md.new || exit 1; mv records/code31.md.new records/code31.md; exit $$status

code0: layout
	signoff sim records/tavdcc_records.toml tuning --corner ff_cold --samples 20 -j $(JOBS) --out $(RECORDS)/code0; \
	status=$$?; $(PYTHON) -m tavdcc.records code0 $(COMMIT) $(RECORDS)/code0 > records/code0.md.new || exit 1; mv records/code0.md.new records/code0.md; exit $$status

# Supply power at every code, typical corner
power_codes: layout
	signoff sim $(CONFIG) power_codes --corner tt -j 1 --out $(RECORDS)/power; status=$$?; \
	$(PYTHON) -m tavdcc.records power $(COMMIT) $(RECORDS)/power > records/power.md.new || exit 1; mv records/power.md.new records/power.md; exit $$status

# The model bench at four corners and its table
model_records: layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out $(RECORDS)/model; status=$$?; \
	$(PYTHON) -m tavdcc.records model $(COMMIT) $(RECORDS)/model > records/model.md.new || exit 1; mv records/model.md.new records/model.md; exit $$status

# Fast and hot at low supply is ff_cold moved to 85 C and 3.0 V
crossings: layout
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
	  --out $(RECORDS)/crossings; first=$$?; \
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner ff_cold --at temp=85 --at vdd=3.0 --samples 0 -j $(JOBS) \
	  --out $(RECORDS)/crossings_fast_hot_low; second=$$?; \
	$(PYTHON) -m tavdcc.records crossings $(COMMIT) $(RECORDS)/crossings $(RECORDS)/crossings_fast_hot_low \
	  > records/crossings.md.new || exit 1; mv records/crossings.md.new records/crossings.md; [ $$first -eq 0 ] && [ $$second -eq 0 ]

# THD at mid code and its 20 mismatch samples at 3.0 V and -40 C, fast and typical devices
crossings_thd: layout
	signoff sim $(CROSSINGS) thd --corner ff_low_cold,tt_low_cold --samples 20 -j $(JOBS) --out $(RECORDS)/crossings_thd; \
	status=$$?; $(PYTHON) -m tavdcc.records thd_crossings $(COMMIT) $(RECORDS)/crossings_thd > records/crossings_thd.md.new || exit 1; \
	mv records/crossings_thd.md.new records/crossings_thd.md; exit $$status

records: codes_corners code31 code0 power_codes crossings crossings_thd model_records
