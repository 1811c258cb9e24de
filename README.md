# bremlim

bremlim derives timing, power and output-current models for the sky130 low-power cells from our own ngspice runs, and is growing towards electromigration (EM) and load limits traced to current density in the output metal. Each cell is simulated over a grid of input slew and output load, the waveforms are measured with the thresholds of the kit's shipped Liberty header, and the result is written as Liberty. The kit's Liberty is read for its header and as the reference our tables are compared against. No table is copied from it. The output strap will be solved by our own PEEC filament solver (`bremlim/peec/`, described in the note "Filament solver" under `doc/`), which is held against the fasterhenry crate.

Today the plain-netlist library holds `sky130_fd_sc_hd__lpflow_inputiso1p_1` and `sky130_fd_sc_hd__lpflow_isobufsrc_4` at `tt_025C_1v80`, and it is not signed off yet. For both cells `signoff run signoff/lpflow_plain.toml` passes the reading of the Liberty by OpenSTA and Yosys with its pins, tables and senses, the logic, the delay and slew tables against ngspice (`arcs`), the median against the kit's tables (`reference`) and the direct output-current benches (`spec`), and its `lock` and `rebuilt` checks pass as well. The run ends `SIGNOFF OPEN`, because the `liberty` check fails on the cells of the set that are not characterised yet. Those rows, and everything else not built yet, stand with their reasons on `signoff/pending`. The filament solver is built and agrees with fasterhenry within 2% on every case, as the report "Filament solver against fasterhenry" gives case by case. It is not used by a library yet.

## Set-up

On a fresh machine of the project's kind, from the repository root:

| Command | What it does |
| --- | --- |
| `make sample` | creates `build/venv`, characterises the default sample and writes its Liberty to `build/lib/plain/` |
| `make test` | creates `build/venv`, builds the peer harness, compares the filament solver with it, runs pytest, characterises the sample, runs `signoff run signoff/lpflow_plain.toml` and prints `signoff/pending` |

`.ci/run` installs missing Debian packages, finds Python 3.11 and calls `make test`.

## Tools

| Tool | Used for |
| --- | --- |
| Python 3.11 with numpy, scipy, joblib, liberty-parser, matplotlib, klayout (pinned in `pyproject.toml`, all from PyPI) | the `bremlim` package |
| ngspice 45 | every simulation |
| `signoff` (installed on the machine) | the project's sign-off |
| Rust (the machine's rustup toolchain, `RUSTUP_HOME=/root/.rustup`) with the crates `fasterhenry` 0.1.1, `serde` and `serde_json` from crates.io, locked in `peer/Cargo.lock` | the peer harness `bremlim-peer`, built with `CARGO_HOME` under `build/` |
| OpenSTA (`sta`) and Yosys | read the written Liberty, inside `signoff` and in our tests |
| the sky130A kit in `$PDK_ROOT` | cell SPICE, LEF, device models and the shipped Liberty header |

`signoff` is the project's sign-off and is needed to run the tests. Its last line gives the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`. The files under `signoff/*.limits.toml` are locked copies and are not edited here.

## Commands

```
python -m bremlim characterise --flavour plain --corner tt_025C_1v80 [--cells CELL ...] [--out DIR]
python -m bremlim.pending signoff/pending
python -m bremlim.peec.compare [--peer PATH] [--report FILE] GEOMETRY.json ...
```

`characterise` prints, for each arc, the final grid and the worst midpoint miss, and then the number of decks (and how many came from the cache), the grid points, the ngspice CPU seconds and the wall seconds. `BREMLIM_JOBS` sets the number of ngspice workers (default: one per core).

`bremlim.peec.compare` solves each strap geometry with our solver and with `build/peer/release/bremlim-peer`, prints R and L side by side and exits non-zero if any entry differs by more than 2%. `make peer` builds the harness and `make peer-report` rewrites `reports/peec_peer.md`. The geometries are written by `python tests/cases/make_straps.py`.

## Layout

| Path | Contents |
| --- | --- |
| `bremlim/` | the package: `kit.py` (kit files, shipped header), `netlist.py`, `spice.py` (decks, cache, worker pool), `measure.py`, `table.py`, `logic.py`, `characterise.py`, `liberty.py`, `bench.py`, `pending.py`, `cli.py` |
| `bremlim/decks/` | SPICE deck templates |
| `bremlim/peec/` | the filament solver: stack, geometry files, filaments, partial inductance, loop solve, peer comparison |
| `bremlim/data/` | `sky130_stack.toml`, the strap layers from the kit's technology LEF |
| `peer/` | the Rust harness that solves a strap geometry with fasterhenry |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `liberty/` | the committed sample of the written library |
| `reports/` | short reports of measured figures, each naming its run |
| `doc/` | design notes and the design review |
| `tests/` | pytest; `tests/cases/` holds inputs we write, `tests/fixtures/` files taken from elsewhere |

Generated files go under `build/`, which git ignores.
