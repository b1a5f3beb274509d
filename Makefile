# abeam-drive

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/abeam_drive.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/abeam_drive.sim

export OPENBLAS_NUM_THREADS := 1

.PHONY: all venv check gmid plots layout layout-plot run crossings ci clean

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

# Datasheet plots from the typical runs
plots: venv
	$(PY) doc/plots.py

# Drawn core: the PCells run in $PYTHON_EXE (KLayout), the script itself in the environment
layout: venv
	$(PY) layout/pa_core.py

# Picture of the drawn core for the documents
layout-plot: layout
	$(PY) layout/plot_layout.py

# Whole amplifier at typical: calibration, S-parameters, drive sweeps
# signoff sim exits non-zero while a row is unmet or not measured (cal_cycles waits for
# the search logic), so each bench runs to the end and its verdict is printed with the tables.
run: venv
	@for bench in calibration sparam power; do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || echo "run: signoff sim $$bench ended non-zero, its verdict is above"; \
	done
	@for bench in calibration sparam power; do cat $(SIM).$$bench/spec/table.md; echo; done

# Crossing corners outside CI, recorded in doc/crossings.md
crossings: venv
	$(PY) doc/crossings.py

# Everything that CI runs
ci: check layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
