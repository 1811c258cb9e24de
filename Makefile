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

.PHONY: venv sample test signoff peer peer-report extraction-choice strap strap-report refine em-report cell-report \
	libraries stamps units assemble latch-report settling-report crease-report

CORNER := tt_025C_1v80
# the build units of the CI sample, by flavour
SAMPLE_PLAIN := $(shell awk '$$1 == "plain" {print $$2}' grids/ci_sample)
SAMPLE_EXTRACTED := $(shell awk '$$1 == "extracted" {print $$2}' grids/ci_sample)

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# The CI sample rebuilt in full into build/units, and the whole libraries from the committed units.
sample: units assemble

units: venv
	python -m bremlim characterise --flavour plain --corner $(CORNER) --cells $(SAMPLE_PLAIN) --out build/units
	OPENBLAS_NUM_THREADS=1 python -m bremlim characterise --flavour extracted --corner $(CORNER) \
		--cells $(SAMPLE_EXTRACTED) --out build/units

assemble: venv
	python -m bremlim assemble

# Every unit on the committed grids with every NLDM and EM midpoint checked, written over the
# committed unit files in liberty/.
libraries: venv
	python -m bremlim characterise --flavour plain --corner $(CORNER) --midpoints all --out liberty
	OPENBLAS_NUM_THREADS=1 python -m bremlim characterise --flavour extracted --corner $(CORNER) --midpoints all \
		--out liberty

stamps: venv
	OPENBLAS_NUM_THREADS=1 python -m bremlim stamps

peer: $(PEER)

$(PEER): peer/Cargo.toml peer/Cargo.lock $(wildcard peer/src/*.rs)
	CARGO_HOME=$(CURDIR)/build/cargo CARGO_TARGET_DIR=$(CURDIR)/build/peer \
		$(CARGO) build --quiet --release --locked --manifest-path peer/Cargo.toml

peer-report: venv peer
	OPENBLAS_NUM_THREADS=1 python -m bremlim.peec.compare --report reports/peec_peer.md \
		--run "commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d), $$(nproc) cores" $(CASES)

# The three Magic modes of the extracted flavour, each characterised and run
# through signoff, for the report "Choice of the extraction mode".
MODES := c rc rc_output
extraction-choice: venv
	mkdir -p build/choice
	for mode in $(MODES); do \
		python -m bremlim characterise --flavour extracted --extraction $$mode --refine \
			--grid build/choice/grid_$$mode.json --straps build/strap/$$mode \
			--netlists build/extracted/$$mode --out build/choice/$$mode || exit 1; \
		python -m bremlim assemble --units build/choice/$$mode --flavours extracted \
			--out build/lib/extracted_$$mode || exit 1; \
		printf '%s\n' 'include = "signoff/lpflow_extracted.limits.toml"' '[library]' \
			"netlist = \"build/extracted/$$mode/{cell}.spice\"" '[[corner]]' 'name = "tt_025C_1v80"' \
			"lib = [\"build/lib/extracted_$$mode/extracted/bremlim_lpflow_extracted__tt_025C_1v80.lib\"]" \
			> build/choice/lpflow_extracted_$$mode.toml; \
		signoff run build/choice/lpflow_extracted_$$mode.toml; \
		python -m bremlim.reports.histograms build/signoff/lpflow_extracted_$$mode/models/reference.tt_025C_1v80.csv \
			--out build/histograms/extracted_$$mode --label "extracted, $$mode" || exit 1; \
	done

strap: venv
	python -m bremlim strap

strap-report: venv
	python -m bremlim strap --compare --record build/screen/figures.json
	python -m bremlim.reports.strap build/screen/figures.json --out reports/strap_resistance.md \
		--run "commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d), $$(nproc) cores"

# Every NLDM and EM midpoint against a fresh run, refined to the bounds; writes the
# committed grid files in grids/ that every other build runs exactly.
refine: venv
	python -m bremlim characterise --flavour plain --corner $(CORNER) --refine
	OPENBLAS_NUM_THREADS=1 python -m bremlim characterise --flavour extracted --corner $(CORNER) --refine

em-report: venv
	python -m bremlim.reports.em liberty/extracted/$(CORNER)/*.em.json --out reports/em_tables.md \
		--run "commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d), $$(nproc) cores"

# Fresh strap runs of 15 slews by 15 loads through one crease of the clkinvkapwr_16 EM table
crease-report: venv
	OPENBLAS_NUM_THREADS=1 python -m bremlim.reports.crease --out reports/em_crease.md \
		--run "commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d), $$(nproc) cores"

# The latch's constraints, pulse width and stored-state leakage of the committed units against the kit
latch-report: venv
	python -m bremlim.reports.latch --out reports/latch.md \
		--run "commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d), $$(nproc) cores"

# The energy each edge still draws past its window, from the committed units' current records
settling-report: venv
	python -m bremlim.reports.settling liberty/plain/$(CORNER)/*.current.json liberty/extracted/$(CORNER)/*.current.json \
		--out reports/energy_settling.md \
		--run "make libraries at commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d), $$(nproc) cores"

# Kit medians, worst arcs items and pin access of every cell, from the last signoff runs, with the
# isobufsrc_16 netlists run against the kit's tables.
cell-report: venv
	python -m bremlim.reports.cells --plain build/signoff/lpflow_plain --extracted build/signoff/lpflow_extracted \
		--records liberty/extracted/$(CORNER)/*.em.json --gap build/gap --out reports/cells.md \
		--run "commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d), $$(nproc) cores"

signoff: venv
	signoff run signoff/lpflow_plain.toml
	signoff run signoff/lpflow_extracted.toml
	for flavour in plain extracted; do \
		python -m bremlim.reports.histograms build/signoff/lpflow_$$flavour/models/reference.tt_025C_1v80.csv \
			--out build/histograms/$$flavour --label $$flavour || exit 1; \
	done

test: venv peer
	OPENBLAS_NUM_THREADS=1 python -m bremlim.peec.compare $(CASES)
	OPENBLAS_NUM_THREADS=1 pytest -q -n auto --dist loadgroup tests
	$(MAKE) stamps
	$(MAKE) sample
	$(MAKE) signoff
	python -m bremlim.build.pending signoff/pending
