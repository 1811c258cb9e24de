# bremlim

bremlim derives timing, power and output-current models and electromigration (EM) and load limits for the sky130 low-power cells from our own ngspice runs, the EM limits traced to current density in the output metal. Each cell is simulated over a grid of input slew and output load, the waveforms are measured with the thresholds of the kit's shipped Liberty header, and the result is written as Liberty. The kit's Liberty is read for its header and as the reference our tables are compared against. No table is copied from it. Two netlist flavours are characterised: the kit's SPICE as shipped (plain) and our own Magic extraction of the kit layout (extracted). The output strap of each cell is read from the kit GDS, solved by our own PEEC filament solver, which is held against the fasterhenry crate, and written as a SPICE subcircuit for the EM runs (notes "Filament solver" and "Output strap" under `doc/`).

Every figure rests on the kit's device models in `libs.tech/combined`, the set that signoff simulates with, and each library's header says so. Both libraries hold all six cells at `tt_025C_1v80` (`sky130_fd_sc_hd__lpflow_inputiso1p_1`, `lpflow_isobufsrc_4`, `lpflow_isobufsrc_16`, `lpflow_clkbufkapwr_8`, `lpflow_clkinvkapwr_16` and `lpflow_inputisolatch_1`), and neither is signed off yet. The two KAPWR cells pull their output up from KAPWR, written as a `backup_power` pg_pin and the output's `related_power_pin`, and every rising output is checked to draw its charge from that pin. The isolation latch is written with the kit's groups: a `latch` group with SLEEP_B as its enable, the D to Q `combinational` arc, the SLEEP_B to Q `rising_edge` arc, `setup_falling` and `hold_falling` of D against SLEEP_B, `min_pulse_width` of SLEEP_B and the leakage of each stored state, each from runs that write the stored value first and check Q at its rail (note "Characterisation", section The isolation latch, and report "The isolation latch against the kit"). The extracted library also holds, for each output pin and related pin, an `em_max_toggle_rate` table on its own `em_lut_template` and the pin's `max_capacitance`, from strap runs of each cell's output (note "EM limits" under `doc/`), with a per-layer record `CELL.em.json` beside it; the latch's come from its D to Q arc. `signoff run signoff/lpflow_plain.toml` and `signoff run signoff/lpflow_extracted.toml` each judge the reading of the Liberty by OpenSTA and Yosys with its pins, tables and senses, the logic, the delay and slew tables and, at one grid point, the latch's constraints against ngspice (`arcs`), the median against the kit's tables (`reference`) and our benches (`spec`), with their `lock` and `rebuilt` checks. `rebuilt` holds each file of the build units that CI rebuilds (`grids/ci_sample`) to its committed copy, and `make stamps` shows that every other committed unit is what today's code and inputs would write. The extracted run's benches are `direct`, the output current per toggle against a periodic run of the strap netlist, and `strap`, the strap netlist toggled at the written EM rate. The extracted run also has its `faults` check, in which four planted patches must be caught: the strap's width halved, EM limits in mA read as A, the greatest rate taken as a pin's worst layer, and each edge's peak current taken for its charge. The EM rate of `clkinvkapwr_16` bends along a diagonal crease where its binding conductor changes, and its EM grid of 35 slews by 77 loads was refined by adding the crossings of the binding terms (note "EM limits"). Every energy starts from the steady state of its start state, and the energy each edge still draws past its window is measured (note "Characterisation", section Energy from the steady state). What is not met or not built yet stands with its reason on `signoff/pending`, which `make test` prints, and the last lines of the two signoff runs say whether anything else failed. The filament solver agrees with fasterhenry within 2% on every case (report "Filament solver against fasterhenry").

## Set-up

On a fresh machine of the project's kind, from the repository root:

| Command | What it does |
| --- | --- |
| `make sample` | creates `build/venv`, characterises the build units of the CI sample (`grids/ci_sample`) on the committed grids with their midpoint checks into `build/units/`, and writes both whole libraries from the committed unit files to `build/lib/plain/` and `build/lib/extracted/`, with every record beside them |
| `make test` | creates `build/venv`, builds the peer harness, compares the filament solver with it, runs pytest with one pytest-xdist worker a usable core (each worker runs one ngspice at a time in its own `build/pytest/gwN`), recomputes the stamp of every committed unit, does what `make sample` does, runs `signoff run` on both configurations, draws the error histograms under `build/histograms/` and prints `signoff/pending` |

`.ci/run` installs missing Debian packages, finds Python 3.11 and calls `make test`.

`make sample` on a clean clone of b3a983a, held to six cores while a two-core `.ci/run` used the other two, took 10 min 43 s with its venv, at most 0.6 GB in any one process, and left 3.5 GB under `build/` (2.1 GB of ngspice run folders, 0.85 GB of run cache, 0.56 GB of venv). Its characterisation took 21.8 minutes in that two-core `.ci/run` (report "Characterisation budget", section The package by stage on eight and two cores).

### Build units and whole libraries

A build unit is one cell in one flavour at one corner. Its files are committed under `liberty/FLAVOUR/CORNER/`: `CELL.lib`, a whole Liberty library that holds the one cell with the corner's header, `CELL.current.json`, the cell's output current record, and in the extracted flavour `CELL.em.json`, the per-layer EM record. Each file is headed as generated and carries the unit's stamp, a hash of everything the unit is built from, by content: the netlist it simulates and its strap netlist, the device model files, the deck templates, its grid entry, the limit file, the kit's Liberty header and cell, the ngspice and Magic versions and the source of every module that the unit build imports.

A user gets a whole library with `make assemble` (`python -m bremlim assemble`), which puts the committed unit files of each flavour together into `build/lib/FLAVOUR/bremlim_lpflow_FLAVOUR__tt_025C_1v80.lib` with no ngspice run, byte for byte the same on every run, and copies the records beside it. A cell with no unit file must stand on `signoff/pending` as not present, or assembly stops. `assemble --cells CELL ...` writes a library of the named cells alone and reads no pending file, and without it assembly stops naming the cells that have no unit file. `make libraries` rebuilds every unit on the committed grids with every NLDM, constraint and EM midpoint checked and writes the unit files over the committed ones. `make stamps` recomputes every unit's stamp (Magic and KLayout run, ngspice does not) and stops, naming `make libraries`, when a committed unit is not what today's inputs give.

## Tools

| Tool | Used for |
| --- | --- |
| Python 3.11 with numpy, scipy, joblib, liberty-parser, matplotlib, klayout, and pytest with pytest-xdist for the tests (pinned in `pyproject.toml`, all from PyPI) | the `bremlim` package |
| ngspice 45 | every simulation |
| Magic 8.3 with the kit's magicrc | the extracted netlists and the resistance network of an output net |
| KLayout 0.30 (the `klayout` Python module) | the output strap from the kit GDS |
| `signoff` (installed on the machine) | the project's sign-off |
| Rust (the machine's rustup toolchain, `RUSTUP_HOME=/root/.rustup`) with the crates `fasterhenry` 0.1.1, `serde` and `serde_json` from crates.io, locked in `peer/Cargo.lock` | the peer harness `bremlim-peer`, built with `CARGO_HOME` under `build/` |
| OpenSTA (`sta`) and Yosys | read the written Liberty, inside `signoff` and in our tests |
| the sky130A kit in `$PDK_ROOT` | cell SPICE, LEF, device models and the shipped Liberty header |

`signoff` is the project's sign-off and is needed to run the tests. Its last line gives the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`. The files under `signoff/*.limits.toml` are locked copies and are not edited here.

## Commands

```
python -m bremlim characterise [--flavour plain|extracted] [--extraction c|rc|rc_output] [--corner CORNER] [--cells CELL ...] [--out DIR] [--grid FILE] [--refine] [--sample FILE] [--midpoints sample|all] [--straps DIR]
python -m bremlim assemble [--units DIR] [--out DIR] [--flavours FLAVOUR ...] [--corner CORNER] [--pending FILE] [--cells CELL ...]
python -m bremlim stamps [--units DIR] [--corner CORNER] [--pending FILE] [--sample FILE] [--flavours FLAVOUR ...]
python -m bremlim strap [--cells CELL ...] [--out DIR] [--compare] [--record FILE]
python -m bremlim.bench direct RECORD CELL | strap RECORD LIBRARY CELL
python -m bremlim.build.pending signoff/pending
python -m bremlim.reports.histograms REFERENCE.csv --out DIR [--label TEXT]
python -m bremlim.reports.em CELL.em.json ... --out FILE [--run TEXT]
python -m bremlim.reports.cells --plain DIR --extracted DIR --records CELL.em.json ... --out FILE [--gap DIR] [--run TEXT]
python -m bremlim.reports.latch --out FILE --run TEXT [--units DIR]
python -m bremlim.reports.settling CELL.current.json ... --out FILE --run TEXT
python -m bremlim.reports.crease [--record FILE] [--grid FILE] [--straps DIR] --out FILE --run TEXT
python -m bremlim.reports.strap FIGURES.json --out FILE [--run TEXT]
python -m bremlim.peec.compare [--peer PATH] [--report FILE] GEOMETRY.json ...
```

Every option's help gives its default. `characterise --out DIR` writes each unit to `DIR/FLAVOUR/CORNER/` (default `build/units`), the layout that `assemble --units DIR` reads, so `make libraries` passes `--out liberty`. A library of a few cells is made like this:

```
python -m bremlim characterise --cells sky130_fd_sc_hd__lpflow_inputiso1p_1 --out build/mine
python -m bremlim assemble --units build/mine --out build/mine/lib --flavours plain --cells sky130_fd_sc_hd__lpflow_inputiso1p_1
```

`characterise` prints, for each arc and each latch constraint group, the final grid and the worst midpoint miss, or "no midpoint checked" for a cell whose midpoints the run does not check, and its header line names those cells. A corner with no grid file stops with the corners that have one, and a cell name that is not one of the six or that the kit's Liberty lacks stops with the names `--cells` takes. It then prints the number of decks (and how many came from the cache), the grid points, the ngspice CPU seconds and the wall seconds. `BREMLIM_JOBS` sets the number of ngspice workers (default: one per core). The extracted flavour runs Magic on a copy of each kit layout under `build/magic/`, in the mode that the report "Choice of the extraction mode" chose (`rc_output`), and `make extraction-choice` repeats that measurement.

Every build runs exactly the points of the library's committed grid file, `grids/LIBRARY.json`, and checks midpoints for the units named in `grids/ci_sample` (`--midpoints all`: every midpoint of every unit). A cell, arc or constraint group missing from the file, a netlist that changed since it was made, a load axis that no longer reaches `default_max_transition` or a checked midpoint past its bound stops the build with one line that names `make refine`, which extends and refines every axis of every cell and flavour afresh, picks each output's pin access and rewrites the files (note "Characterisation", section Grid). Every error that a user's input, a deck or a run can cause is printed as one line, with no traceback, and the command exits non-zero.

The extracted flavour then builds the output strap of each cell into `build/strap/`, with the pin access via at the position the grid file gives (the legal position of lowest allowed toggle rate, note "Output strap"), runs the EM grid of the committed file on the strap netlists, finds `max_capacitance` by bisection and writes the EM groups and `CELL.em.json`. The cells named in `grids/em_left_out` get no EM table and no `max_capacitance`, and stand on `signoff/pending` with their measured miss. `make em-report` rewrites the report "EM tables of the extracted library" from the records, `make cell-report` the report "The five combinational cells" from signoff's runs and the records, and `make latch-report` the report "The isolation latch against the kit" from the latch's committed units and the kit's Liberty. `make settling-report` rewrites the report "Energy past the window" from the units' current records: the energy each edge still draws past its window, at the first slew and the least load of each energy table. `make crease-report` rewrites the report "EM table through a crease", a dense check of `clkinvkapwr_16`'s EM table through one crease junction against fresh strap runs. The benches are run by signoff; outside it they stop with a message.

`strap` writes `build/screen/CELL.spice` for each cell at the via position of the DC screen, and with `--compare` prints each drain's DC resistance to the pin access from our bars, from a 2-D solve of the same li1 and from Magic; `make strap-report` rewrites the report "Strap resistance against Magic and a 2-D solve". `bremlim.reports.histograms` draws an error histogram per arc from signoff's `models/reference.CORNER.csv`.

`bremlim.peec.compare` solves each strap geometry with our solver and with `build/peer/release/bremlim-peer`, prints R and L side by side and exits non-zero if any entry differs by more than 2%. `make peer` builds the harness and `make peer-report` rewrites `reports/peec_peer.md`. The geometries are written by `python tests/cases/make_straps.py`.

## Layout

The package is laid out by stage, in the order data flows through it. A subpackage imports only the subpackages above it in the table below, and no two modules import each other (`tests/test_layers.py`).

| Path | Contents |
| --- | --- |
| `bremlim/sim/` | `spice` (decks, the run cache and the worker pool), `measure` (waveform figures), `table` (table lookup), `records` (the committed record form) |
| `bremlim/inputs/` | `kit` (kit files and the shipped header), `netlist` and `magic` (plain and extracted netlists), `grids` (the committed grid files) |
| `bremlim/peec/` | the filament solver: stack, geometry files, filaments, partial inductance, loop solve, crowding, peer comparison |
| `bremlim/timing/` | `arcs` (cell set-up, arc decks and edge figures that the combinational cells and the latch share), `characterise` (the combinational cells, grids and refinement, input power and leakage), `latch` (write phases, enable arc, constraint searches and the refinement of their tables, stored-state leakage), `logic`, `liberty` (the writer) |
| `bremlim/strap/` | `layout` (the output strap from the GDS), `strap` (strap netlists, the pin access screen, resistance against Magic), `sheet` (2-D resistance solve) |
| `bremlim/em/` | `limits` (limit file, toggle rates, verdicts), `access` (pin access by allowed rate), `tables` (EM tables, `max_capacitance` and the per-layer record of a unit) |
| `bremlim/build/` | `units` (the build of a unit), `stamp` (its stamp), `unitcheck` (every committed unit's stamp), `assemble` (whole libraries from units), `pending` (the list of unmet items) |
| `bremlim/reports/` | the reports, which write no unit: `cells`, `latch`, `settling`, `em`, `strap`, `crease` (the dense check through a crease) and `histograms` (error histograms per arc) |
| `bremlim/` | `errors.py` (the base of every error), `bench.py` (the benches that signoff runs), `cli.py` (the commands) |
| `bremlim/decks/` | SPICE deck templates |
| `bremlim/data/` | `sky130_stack.toml`, the strap layers from the kit's technology LEF, and `sky130_em_limits.toml`, their EM limits with sources and stand-ins |
| `peer/` | the Rust harness that solves a strap geometry with fasterhenry |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `liberty/` | the committed build units, `FLAVOUR/CORNER/CELL.lib` with the cell's records, written by `make libraries` |
| `grids/` | the committed grid file of each library with the pin access of each output, written by `make refine`, the CI sample `ci_sample`, and the cells whose EM tables are left out |
| `reports/` | short reports of measured figures, each naming its run |
| `doc/` | design notes and the design review |
| `tests/` | pytest; `tests/cases/` holds inputs we write, `tests/fixtures/` files taken from elsewhere, `tests/faults/` the planted patches |

Generated files go under `build/`, which git ignores.
