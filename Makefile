# aver-reset: characterisation, checks and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: install study sample lib check report test signoff clean

install:
	@echo "installing the Python package and its test dependencies"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

# Characterise every cell and corner built so far, then sign the whole set off
study: install
	$(PYTHON) -m aver study
	$(PYTHON) -m aver check --study
	$(SIGNOFF) run signoff/aging.toml

# Rebuild the CI sample from nothing
sample: install
	rm -rf build/runs build/lib build/netlists build/extracted
	$(PYTHON) -m aver sample

# Copy the rebuilt CI sample over the committed one, after a change of method
lib:
	cp build/lib/tt_025C_1v80.lib lib/tt_025C_1v80.lib

check: install
	$(PYTHON) -m aver check

report: install
	$(PYTHON) -m aver report

test: install
	$(PYTHON) -m pytest

signoff:
	$(SIGNOFF) run signoff/sample.toml

clean:
	rm -rf build
