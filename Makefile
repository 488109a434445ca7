PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= function
CORNER ?= tt
CROSSINGS := ss_cold,ss_cold_3v0,ff_hot_low,ff_hot_low_3v0,ss_cold_bcs,ff_cold_wcs
CROSSINGS_OUT ?= build/crossings
LOCKED := tt,ss_cold,ss_hot,ff_cold,ff_hot
RECORDS_OUT ?= build/model_records
SKEW_OUT ?= build/skew

.PHONY: setup function sim tables pytest layout layout-png signoff test iq-sweep loop-attempts plots crossings model-records skew

# The layout script needs the kit's PCells, which run only in the klayout module of $(PYTHON_EXE).
setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	$(PYTHON_EXE) -m pip install --no-cache-dir --quiet $$(grep -i '^gdstk' requirements.txt)

# MAIN JOB
function: setup layout
	signoff sim signoff/spordel.toml function --corner tt

sim: setup layout
	signoff sim signoff/spordel.toml $(BENCH) --corner $(CORNER)

# DESIGN DATA
tables: setup
	$(PYTHON) tools/sizing_tables.py --out build/tables --jobs 2

iq-sweep: setup
	$(PYTHON) tools/iq_sweep.py

loop-attempts: setup
	$(PYTHON) tools/loop_attempts.py
	$(PYTHON) tools/loop_attempts.py --rows

plots: setup layout
	$(PYTHON) tools/plots.py

# LAYOUT
layout: setup
	$(PYTHON_EXE) layout/cc_core.py --out build/gds/cc_core.gds --wells bench/cc_core_wells.spice
	$(PYTHON_EXE) layout/cc_core_dual.py --out build/gds/cc_core_dual.gds
	$(PYTHON_EXE) layout/drv_hv.py --out build/gds/drv_hv.gds
	$(PYTHON_EXE) layout/ls_hv.py --out build/gds/ls_hv.gds --wells bench/ls_hv_wells.spice

layout-png: setup
	$(PYTHON_EXE) layout/cc_core.py --out build/gds/cc_core.gds --png doc/img/cc_core_layout.png
	$(PYTHON_EXE) layout/cc_core_dual.py --out build/gds/cc_core_dual.gds --png doc/img/cc_core_dual_layout.png
	$(PYTHON_EXE) layout/drv_hv.py --out build/gds/drv_hv.gds --png doc/img/drv_hv_layout.png
	$(PYTHON_EXE) layout/ls_hv.py --out build/gds/ls_hv.gds --png doc/img/ls_hv_layout.png

# OUTSIDE CI
# Each block's shortest bench at the crossings that the specification's ranges allow (doc/notes/crossings.md).
crossings: setup layout
	signoff sim crossings/cc_core_crossings.toml core_delay --corner $(CROSSINGS) -j 2 --out $(CROSSINGS_OUT)/cc_core
	signoff sim crossings/cc_core_dual_crossings.toml core_dual_delay --corner $(CROSSINGS) -j 2 --out $(CROSSINGS_OUT)/cc_core_dual
	signoff sim crossings/spordel_crossings.toml delay20 delay200 loop --corner $(CROSSINGS) --samples 0 -j 2 --out $(CROSSINGS_OUT)/spordel

# The function and recovery benches at the skewed corners, with the recovery step to 0.02 FS as well as 0.04 FS.
# The record is written even when a run shows wrong pulses, so that failures are kept too.
SKEW_NAME ?= the run of `make skew` at $(shell git rev-parse --short HEAD)
skew: setup layout
	-signoff sim records/skew.toml function --corner sf_cold,fs_hot --samples 0 -j 4 --out $(SKEW_OUT)/function
	-signoff sim records/skew.toml recovery --corner sf_cold,fs_hot --at final=0.02,0.04 --samples 0 -j 4 --out $(SKEW_OUT)/recovery
	$(PYTHON) tools/skew_record.py $(SKEW_OUT) --name '$(SKEW_NAME)' > doc/notes/skew-record.md

# The model's delay sweep and long PWM records at every locked corner, with their tables and plots (model note).
# The tables name the run with the commit it ran on, and the duty plot takes the transistor duty rows of the same commit.
RECORDS_NAME ?= the run of `make model-records` at $(shell git rev-parse --short HEAD)
model-records: setup layout
	signoff sim records/model.toml model_records --corner $(LOCKED) -j 3 --out $(RECORDS_OUT)/records
	signoff sim signoff/spordel.toml duty20 duty200 --corner $(LOCKED) -j 3 --out $(RECORDS_OUT)/duty
	$(PYTHON) tools/model_records.py $(RECORDS_OUT)/records --name '$(RECORDS_NAME)' --values $(RECORDS_OUT)/duty/spec/values.csv

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: pytest
	@mkdir -p build
	@$(MAKE) --no-print-directory signoff
