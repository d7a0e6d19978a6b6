# cerqmix

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup check-tools irr pytest signoff test check-trim crossings clean layout datasheet

all: check-tools

# Python packages the benches and tests import
setup:
	$(PYTHON) -m pip install -q numpy scipy matplotlib pytest

# tools the project needs
check-tools:
	@for tool in ngspice signoff patch $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "missing kit: PDK_ROOT=$(PDK_ROOT) has no sky130A"; exit 1; }
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" || { echo "missing Python packages"; exit 1; }
	@echo "tools present"

# main job: the irr bench at tt
irr: setup check-tools layout
	signoff sim signoff/cerqmix.toml irr --corner tt

pytest: check-tools
	$(PYTHON) -m pytest -v tests

check-trim: check-tools
	$(PYTHON) -m pytest -v tests/test_trim_bank.py

# every configuration whole, with its wall time; any SIGNOFF FAIL fails
# The drawn blocks' configurations run beside cerqmix's, which takes most of the time, and print when done.
signoff: check-tools
	@mkdir -p build/signoff-logs; status=0; pids=""; \
	for config in $(filter-out signoff/cerqmix.toml,$(SIGNOFF_CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run $$config > build/signoff-logs/$$name.log 2>&1; rc=$$?; \
	    echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s" >> build/signoff-logs/$$name.log; exit $$rc ) & \
	  pids="$$pids $$!"; \
	done; \
	start=$$(date +%s); \
	signoff run signoff/cerqmix.toml || status=1; \
	echo "wall time of signoff run signoff/cerqmix.toml: $$(( $$(date +%s) - start )) s"; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out signoff/cerqmix.toml,$(SIGNOFF_CONFIGS)); do \
	  cat build/signoff-logs/$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: setup layout pytest signoff

# irr, pair and lo_gate benches at the locked and the crossing corners, outside CI; writes doc/crossings.rst
crossings: check-tools
	$(PYTHON) benches/crossings.py -j 3

# drawn IF core, Gilbert cell, CMFB and bias
layout: build/layout/ifcore.gds build/layout/gilbert.gds build/layout/cmfb.gds build/layout/bias.gds

build/layout/ifcore.gds: layout/ifcore.py layout/devices.py layout/passives.py layout/layers.py
	$(PYTHON_EXE) layout/ifcore.py

build/layout/gilbert.gds: layout/gilbert.py layout/ifcore.py layout/devices.py layout/passives.py layout/layers.py
	$(PYTHON_EXE) layout/gilbert.py

build/layout/cmfb.gds: layout/cmfb.py layout/block.py layout/devices.py layout/passives.py layout/layers.py
	$(PYTHON_EXE) layout/cmfb.py

build/layout/bias.gds: layout/bias.py layout/block.py layout/devices.py layout/passives.py layout/layers.py
	$(PYTHON_EXE) layout/bias.py

# datasheet and its plots from the last signoff run of both configurations (COMMIT names its tree)
datasheet:
	$(PYTHON) doc/plots.py $(if $(COMMIT),--commit $(COMMIT))
	$(PYTHON) doc/make_datasheet.py $(if $(COMMIT),--commit $(COMMIT))

clean:
	rm -rf build
