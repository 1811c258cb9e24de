# Set-up and test entry points; see README.

PYTHON ?= python3.11
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLBACKEND := Agg

.PHONY: venv sample test signoff

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

sample: venv
	python -m bremlim characterise --flavour plain --corner tt_025C_1v80

signoff: sample
	signoff run signoff/lpflow_plain.toml

test: venv
	pytest -q tests
	$(MAKE) signoff
	python -m bremlim.pending signoff/pending
