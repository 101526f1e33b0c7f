PYTHON ?= python3
CONFIG := signoff/elvnr.toml

.PHONY: test unit signoff function sweep plots clean

# the test command of the README: unit tests, then one whole-macro run at typical
test: unit function

unit:
	$(PYTHON) -m pytest -q tests

function:
	signoff sim $(CONFIG) function --corner typical

signoff:
	signoff run $(CONFIG)

# every band at 12 vtune points, every corner; results go to doc/results/sweep.txt
sweep:
	$(PYTHON) tools/sweep.py --output doc/results/sweep.txt

plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
