# aver-reset: characterisation, checks and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff

# Built cells and corners to narrow the study to, separated by spaces (empty for all)
CELLS ?=
CORNERS ?=
SELECTION = $(foreach cell,$(CELLS),--cell $(cell)) $(foreach corner,$(CORNERS),--corner $(corner))

.PHONY: install study sample lib check report stepcap bench test signoff clean

install:
	@echo "installing the Python package and its test dependencies"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

# Characterise every cell and corner built so far, or those of CELLS and CORNERS, then sign the set off
study: install
	$(PYTHON) -m aver study $(SELECTION)
	$(PYTHON) -m aver check --study $(SELECTION)
	$(SIGNOFF) run signoff/aging.toml

# Rebuild the CI sample from nothing
sample: install
	rm -rf build/runs build/lib build/netlists build/extracted
	$(PYTHON) -m aver sample

# Copy the rebuilt CI sample over the committed one, after a change of method
lib:
	cp build/lib/tt_025C_1v80.lib build/lib/tt_100C_1v80.lib lib/

check: install
	$(PYTHON) -m aver check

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

clean:
	rm -rf build
