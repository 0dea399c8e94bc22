# NRBL register (issue 6): acceptance simulation of the 32-stage register.
#   make nrbl-sim            - Magic-extracted (rc) cells, tt and ss: reports/nrbl.md, nrbl.json, nrbl_outputs.png
#   make nrbl-sim-schematic  - the same on the hand-written schematics (cells/cdl), report to build/nrbl/schematic
.PHONY: nrbl-sim nrbl-sim-schematic

$(VENV)/.plot-stamp: pyproject.toml | venv
	$(VENV)/bin/pip install -q -e '.[plot]'
	touch $@

nrbl-sim: venv $(VENV)/.plot-stamp
	$(VPY) -m characterization.nrbl.run --netlists extracted --out reports

nrbl-sim-schematic: venv $(VENV)/.plot-stamp
	mkdir -p $(BUILD)/nrbl/schematic
	$(VPY) -m characterization.nrbl.run --netlists schematic --out $(BUILD)/nrbl/schematic
