CONFIG := signoff/elvnr.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/installed

# benches call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test unit signoff function sweep plots bands records study crossings layout extract clean

# python environment, made when it is missing
$(READY): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(READY)

# the test command of the README: unit tests, then one whole-macro run at typical
test: unit function

unit: $(READY)
	$(PYTHON) -m pytest -q tests

function: $(READY) extract
	signoff sim $(CONFIG) function --corner typical

signoff: $(READY) extract
	signoff run $(CONFIG)

# every band at 12 vtune points, every corner; results go to doc/results/sweep.txt
sweep: $(READY) extract
	$(PYTHON) tools/sweep.py --output doc/results/sweep.txt

plots: $(READY)
	$(PYTHON) tools/plots.py
	$(PYTHON) tools/plot_datasheet.py

# band table of the band-search logic, from the model fitted at tt, ss and ff at test conditions
bands: $(READY) extract
	$(PYTHON) tools/model_records.py bands

# the model's frequency and kvco over vtune and its conductance over the tail code, every corner
records: $(READY) extract
	$(PYTHON) tools/model_records.py records

# candidate tanks in the model at every corner at the trimmed codes; results go to doc/results/design_study.txt
study: $(READY) extract
	$(PYTHON) tools/design_study.py

# the function bench at the crossings that the corners leave out, and the trimmed output and tuning cases;
# results go to doc/results/crossings.txt, crossings_output.txt and crossings_tuning.txt
crossings: $(READY) extract
	$(PYTHON) tools/crossings.py

# drawn cells, from the kit's PCells; PYTHON_EXE is the python that has the klayout module
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/elvnr_core.py
	$(PYTHON_EXE) layout/elvnr_output.py

# extracted cells, which every configuration simulates: Magic's netlists with the varactor and the wiring resistance
extract: layout
	$(PYTHON_EXE) tools/extract_core.py
	$(PYTHON_EXE) tools/extract_output.py

clean:
	rm -rf build
