# Set-up and test entry points; see README.

PYTHON ?= python3.11
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH):/root/.cargo/bin
export MPLBACKEND := Agg

# Rust harness of the fasterhenry peer, built with nothing from HOME
export RUSTUP_HOME ?= /root/.rustup
CARGO ?= cargo
PEER := build/peer/release/bremlim-peer
CASES := $(wildcard tests/cases/strap_*.json) tests/cases/skin_met1_wide.json

.PHONY: venv sample test signoff peer peer-report

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

sample: venv
	python -m bremlim characterise --flavour plain --corner tt_025C_1v80

peer: $(PEER)

$(PEER): peer/Cargo.toml peer/Cargo.lock $(wildcard peer/src/*.rs)
	CARGO_HOME=$(CURDIR)/build/cargo CARGO_TARGET_DIR=$(CURDIR)/build/peer \
		$(CARGO) build --quiet --release --locked --manifest-path peer/Cargo.toml

peer-report: venv peer
	OPENBLAS_NUM_THREADS=1 python -m bremlim.peec.compare --report reports/peec_peer.md \
		--run "commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d), $$(nproc) cores" $(CASES)

signoff: sample
	signoff run signoff/lpflow_plain.toml

test: venv peer
	OPENBLAS_NUM_THREADS=1 python -m bremlim.peec.compare $(CASES)
	pytest -q tests
	$(MAKE) signoff
	python -m bremlim.pending signoff/pending
