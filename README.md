# bremlim

bremlim derives timing, power and output-current models for the sky130 low-power cells from our own ngspice runs, and is growing towards electromigration (EM) and load limits traced to current density in the output metal. Each cell is simulated over a grid of input slew and output load, the waveforms are measured with the thresholds of the kit's shipped Liberty header, and the result is written as Liberty. The kit's Liberty is read for its header and as the reference our tables are compared against. No table is copied from it.

Today the plain-netlist library of `sky130_fd_sc_hd__lpflow_inputiso1p_1` and `sky130_fd_sc_hd__lpflow_isobufsrc_4` at `tt_025C_1v80` is built and signed off. Everything not built yet is listed, with its reason, in `signoff/pending`.

## Set-up

On a fresh machine of the project's kind, from the repository root:

| Command | What it does |
| --- | --- |
| `make sample` | creates `build/venv`, characterises the default sample and writes its Liberty to `build/lib/plain/` |
| `make test` | creates `build/venv`, runs pytest, characterises the sample, runs `signoff run signoff/lpflow_plain.toml` and prints `signoff/pending` |

`.ci/run` installs missing Debian packages, finds Python 3.11 and calls `make test`.

## Tools

| Tool | Used for |
| --- | --- |
| Python 3.11 with numpy, scipy, joblib, liberty-parser, matplotlib, klayout (pinned in `pyproject.toml`, all from PyPI) | the `bremlim` package |
| ngspice 45 | every simulation |
| `signoff` (installed on the machine) | the project's sign-off |
| OpenSTA (`sta`) and Yosys | read the written Liberty, inside `signoff` and in our tests |
| the sky130A kit in `$PDK_ROOT` | cell SPICE, LEF, device models and the shipped Liberty header |

`signoff` is the project's sign-off and is needed to run the tests. Its last line gives the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`. The files under `signoff/*.limits.toml` are locked copies and are not edited here.

## Commands

```
python -m bremlim characterise --flavour plain --corner tt_025C_1v80 [--cells CELL ...] [--out DIR]
python -m bremlim.pending signoff/pending
```

`characterise` prints, for each arc, the final grid and the worst midpoint miss, and then the number of decks (and how many came from the cache), the grid points, the ngspice CPU seconds and the wall seconds. `BREMLIM_JOBS` sets the number of ngspice workers (default: one per core).

## Layout

| Path | Contents |
| --- | --- |
| `bremlim/` | the package: `kit.py` (kit files, shipped header), `netlist.py`, `spice.py` (decks, cache, worker pool), `measure.py`, `table.py`, `logic.py`, `characterise.py`, `liberty.py`, `bench.py`, `pending.py`, `cli.py` |
| `bremlim/decks/` | SPICE deck templates |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `liberty/` | the committed sample of the written library |
| `reports/` | short reports of measured figures, each naming its run |
| `doc/` | design notes and the design review |
| `tests/` | pytest; `tests/cases/` holds inputs we write, `tests/fixtures/` files taken from elsewhere |

Generated files go under `build/`, which git ignores.
