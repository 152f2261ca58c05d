# aver-reset: characterisation, checks and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff

# Built cells and corners to narrow the study to, separated by spaces (empty for all)
CELLS ?=
CORNERS ?=
SELECTION = $(foreach cell,$(CELLS),--cell $(cell)) $(foreach corner,$(CORNERS),--corner $(corner))

.PHONY: install study sample refine refine-plain lib check paths report stepcap bench test signoff clean

install:
	@echo "installing the Python package and its test dependencies"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

# Characterise every cell and corner built so far, or those of CELLS and CORNERS, then sign the set off
study: install
	$(PYTHON) -m aver study $(SELECTION)
	$(PYTHON) -m aver check --study $(SELECTION)
	$(SIGNOFF) run signoff/aging.toml
	$(SIGNOFF) run signoff/plain.toml

# Rebuild the CI sample from nothing
sample: install
	rm -rf build/runs build/lib build/netlists build/extracted
	$(PYTHON) -m aver sample

# Probe the constraint tables of every built cell and corner between their grid points, and
# write the refined grids to inputs/constraint_grids.toml and reports/grid_refinement.md
refine: install
	$(PYTHON) -m aver refine $(SELECTION)

# Refine the plain library's grids in the same way on the kit's plain SPICE, and write them to
# inputs/plain_constraint_grids.toml and reports/plain_grid_refinement.md
refine-plain: install
	$(PYTHON) -m aver refine --plain $(SELECTION)

# Copy the rebuilt CI sample over the committed one, after a change of method
lib:
	cp build/lib/tt_025C_1v80.lib build/lib/tt_100C_1v80.lib build/lib/tt_100C_1v80_vth_10y.lib lib/
	mkdir -p lib/plain
	cp build/lib/plain/tt_025C_1v80.lib lib/plain/

check: install
	$(PYTHON) -m aver check

# Map the reset tree onto each library of the CI sample, time it in OpenSTA and play its paths back
paths: install
	$(PYTHON) -m aver paths

report: install
	$(PYTHON) -m aver report

# Search every constraint table's corners at several step caps and a fifth of each
stepcap: install
	$(PYTHON) -m aver stepcap

# Characterise dfrtp_1 at tt_025C_1v80 from nothing in build/bench/ against its budget, and search
# three constraint points both in one deck and with one deck per step
bench: install
	$(PYTHON) -m aver bench

test: install
	$(PYTHON) -m pytest

signoff:
	$(SIGNOFF) run signoff/sample.toml
	$(SIGNOFF) run signoff/plain.toml

clean:
	rm -rf build
