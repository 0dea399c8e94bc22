# udon-audit: main job, sign-off and tests.
#   make audit   - build our cells and run every udon-audit check and the yield report on them
#   make test    - quick unit tests, then the sign-off (what .ci/run calls)
PY      ?= python3.11
VENV    := .venv
VPY     := $(VENV)/bin/python
BUILD   := build
# the cores this run may use (CPU affinity); not `nproc`, which obeys the OMP_NUM_THREADS=1 exported below
NPROC   ?= $(shell python3 -c 'import os; print(len(os.sched_getaffinity(0)))')
export PYTHONPATH := $(CURDIR)
# ngspice is built with OpenMP: we parallelise by processes, so each one gets one thread, and its
# OpenMP threads sleep instead of spinning when idle: two ngspice processes sharing 2 cores with the
# default (spinning) policy took >100 s each on a deck that takes 15 s with PASSIVE
export OMP_NUM_THREADS := 1
export OMP_WAIT_POLICY := PASSIVE

.PHONY: venv audit test unit cells signoff liberty clean

venv: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	@command -v $(PY) >/dev/null || { echo "udon-audit: required tool '$(PY)' is not on PATH"; exit 2; }
	$(PY) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[rules,test,plot]'
	touch $@

unit: venv
	$(VPY) -m pytest -q -m "not slow" tests

clean:
	rm -rf $(BUILD)

# The CI sign-off: every stage, timed, with a summary table and 'N passed, N failed'.
test: venv
	$(VPY) -m flow.ci

cells: venv
	$(VPY) -m cells.build --out $(BUILD)/cells

# Per-cell sign-off (all cells, or CELLS="inv_1 buf_2"): layout (DRC, LVS, XOR), extracted simulation at
# tt/ss (combinational cells), udon-audit check; the CI summary table at the end; non-zero on any failure.
signoff: cells
	$(VPY) -m flow.ci --only layout sim check --cells $(CELLS)

# Main job: build our cells, then every udon-audit check and the yield report on them.
audit: cells
	$(VPY) -m udon_audit check --platform sky130hd --lef cells/views/udon_sc_hd.lef \
	  --gds $(BUILD)/cells/udon_sc_hd.gds $(addprefix --lib ,$(wildcard cells/views/lib/*.lib)) \
	  $(addprefix --verilog ,$(wildcard cells/views/*.v)) --jobs $(NPROC) --json $(BUILD)/audit/check.json
	$(VPY) -m udon_audit yield --strict --gds $(BUILD)/cells/udon_sc_hd.gds --lef cells/views/udon_sc_hd.lef \
	  --json $(BUILD)/audit/yield.json

# Views from our own ngspice runs (Liberty tt/ss/ff, Verilog with specify), reports, datasheets.
liberty: cells
	$(VPY) -m characterization.liberty
	$(VPY) -m characterization.verilog
	$(VPY) -m characterization.clockcells
	$(MAKE) nrbl-views

# The yield reports from their commands, then every README figure, the core datasheets and every datasheet's
# Devices section from the committed data (flow/figures.py); CI's stage `figures` compares them.
.PHONY: figures
figures: cells
	$(VPY) -m flow.yield_reports
	$(VPY) -m flow.figures

include mk/nrbl.mk mk/block.mk mk/realblock.mk

# Versioned library files in dist/udon_sc_hd-<version>/ (LEF, Liberty, Verilog, CDL, GDS) and the tag
# v<version>; refused, with the rows printed, while reports/unmet.tsv holds an unmet figure.
.PHONY: release
release: cells
	$(VPY) -m flow.release
