# abeam-drive

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/abeam_drive.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/abeam_drive.sim
BLOCKS := pa_core bias_gen comparator

export OPENBLAS_NUM_THREADS := 1

.PHONY: all venv check gmid plots datasheet rtl layout layout-plot extract extract-check run crossings ci clean

all: check

# Python environment with the pinned packages
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Unit tests of the measurements and the lookup
check: venv
	$(PY) -m pytest -q tests

# gm/ID tables and their plot
gmid: venv
	$(PY) -m sizing.gmid
	$(PY) -m sizing.plot_gmid

# Datasheet plots and characteristics from the run folders of the last make ci
plots: venv
	$(PY) doc/plots.py

datasheet: venv
	$(PY) doc/datasheet.py

# Search logic compiled by Icarus for the co-simulation with the transistors
rtl: build/rtl/cal_sar.vvp
build/rtl/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Drawn blocks: the PCells run in $PYTHON_EXE (KLayout), the scripts themselves in the environment
layout: venv
	for block in $(BLOCKS); do $(PY) layout/$$block.py || exit 1; done

# Pictures of the drawn blocks for the documents
layout-plot: layout
	for block in $(BLOCKS); do $(PY) layout/plot_layout.py $$block || exit 1; done

# Netlists of the drawn blocks with their fingers merged into the schematic's devices
# An empty BLOCK_netlist makes signoff write Magic's own netlist, which the merge reads.
define extract_block
signoff extract signoff/$(1).toml $(1) -D $(1)_netlist= --to build/extracted/magic/
$(PY) layout/merge_fingers.py build/extracted/magic/$(1).spice build/extracted/$(1)_merged.spice --cell $(1) --schematic $(2)
endef

extract: layout
	$(call extract_block,pa_core,circuits/pa_core.spice circuits/pa_feedback.spice)
	$(call extract_block,bias_gen,circuits/bias_gen.spice)
	$(call extract_block,comparator,circuits/comparator.spice)

# sparam at tt on Magic's netlist and on the merged one, outside CI
extract-check: extract
	$(PY) layout/extract_check.py

# Calibration logic through the OpenROAD flow, in build/flow
.PHONY: flow flow-plot
flow:
	benches/flow.sh

# Picture of the routed logic for the documents (KLayout's Python)
flow-plot: flow
	$(PYTHON_EXE) doc/cal_sar_layout.py

# Whole amplifier at typical: cal_sar's search through d_cosim, the same search followed by drive
# at 1.9 GHz, S-parameters and drive sweeps at calibrated bias
# Each bench runs to the end whatever its verdict, which is printed with the tables.
run: extract rtl
	@for bench in calibration whole sparam power; do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || echo "run: signoff sim $$bench ended non-zero, its verdict is above"; \
	done
	@for bench in calibration whole sparam power; do cat $(SIM).$$bench/spec/table.md; echo; done

# Crossing corners outside CI, recorded in doc/crossings.md
crossings: extract
	$(PY) doc/crossings.py

# Everything that CI runs
# The drawn blocks' configurations run first, side by side, while the build folder is small, because
# each planted fault copies the whole project. Their logs are printed when they end, and every run
# must end with a zero exit.
ci: check extract rtl
	@mkdir -p build/ci
	@status=0; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config, log in build/ci/$$name.log"; \
		( signoff run $$config > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.status ) & \
	done; \
	wait; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config:"; cat build/ci/$$name.log; \
		[ "$$(cat build/ci/$$name.status 2>/dev/null)" = 0 ] || { echo "ci: signoff run $$config failed"; status=1; }; \
	done; \
	echo "signoff run $(CONFIG)"; signoff run $(CONFIG) || status=1; \
	echo "Open items in signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
