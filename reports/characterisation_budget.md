# Characterisation budget

The run below characterised the default sample (the plain netlists of `lpflow_inputiso1p_1` and `lpflow_isobufsrc_4` at `tt_025C_1v80`) from an empty cache with two ngspice workers, as CI has on a 2-core machine. It was made on commit 0aaa38e with

```
BREMLIM_JOBS=2 BREMLIM_BUILD=/tmp/timed2 python -m bremlim characterise --out /tmp/timed2/lib
```

on the 8-core session machine, so the other cores were free. The figures are the ones the command printed.

| Step | Decks | Grid points | ngspice CPU (s) | Wall (s) |
| --- | --- | --- | --- | --- |
| side states (one sensitising state per arc here, so no probe) | 0 | 0 | 0 | 0 |
| grid from the shipped index | 28 | 196 | 50.2 | 28.2 |
| load-axis extension at the largest slew | 6 | 44 | 26.4 | 25.6 |
| midpoints and refinement | 127 | 986 | 254.9 | 140.1 |
| input pin power and leakage | 6 | 42 | 12.9 | 7.2 |
| total | 167 | 1268 | 344.4 | 201.0 |

A grid point costs 0.27 s of ngspice CPU on average, including the model load of its deck. The architecture's budget assumed 0.5 s a deck plus 0.1 to 0.3 s a point, which these figures bear out. The midpoint checks cost three quarters of the time, since every pass runs the axis midpoints and cell centres of every table (about 2.5 times the grid itself).

The load-axis extension runs one arc after another, because each arc's extension needs its own result first, so its wall time is close to its CPU time.

## Against the architecture's budget

The architecture budgets 15 CPU minutes for the NLDM grids of six cells in two flavours (about 5,400 points). This sample needed 5.7 CPU minutes for two cells in one flavour. Scaled by cells and flavours, six cells in two flavours would take about 34 CPU minutes (17 minutes of wall time on two cores), about twice the budget line, although the whole budget of 60 minutes still holds. The cells with more arcs (the latch) and the EM strap runs are not in this figure.

In the same session, `.ci/run` on a clean clone of commit b2ed58b, with 8 workers, took 81 s of wall time and 338 s of ngspice CPU for the characterisation.

## EM tables on two cores

`.ci/run` on a clean clone of commit 7316830, with CI=true, an empty HOME and `taskset -c 0,1` (two ngspice workers), passed in 42 min 15 s of wall time. Its extracted characterisation printed the rows below; the EM rows run the strap netlists on the committed EM grid (1,594 points over four arcs), the fixed sample of EM midpoints and the `max_capacitance` bisection.

| Step | Decks | Grid points | ngspice CPU (s) | Wall (s) |
| --- | --- | --- | --- | --- |
| NLDM grid, extension, midpoints, input power and leakage | 150 | 1126 | 403.3 | 249.8 |
| EM grid | 200 | 1594 | 1436.4 | 895.8 |
| EM midpoint sample | 53 | 414 | 386.6 | 240.6 |
| max_capacitance bisection | 45 | 250 | 241.4 | 176.4 |
| total of the extracted characterisation | 448 | 3384 | 2467.7 | 1566.9 |

A strap point costs 0.90 s of ngspice CPU here, against 0.36 s for a point of the extracted NLDM grid. The wall time above the CPU time over two is the parent's own work (about 55 ms a point for the measurements and the filament figures) and the bisection's six rounds, each waiting for its slowest run. The same run's pytest took 3 min 5 s, the plain characterisation 4 min 17 s, and the three EM steps 22 of the 42 minutes. The refinement of every EM midpoint (`make refine-em`) is not in CI: from an empty cache it ran 7,597 strap points in 6,335 s of ngspice CPU, 26 minutes with eight workers. Adding the four other cells at this cost would pass the 60-minute bound (design review DR31).

## Five cells on two cores

`.ci/run` on a clean clone of commit ba4370d, with CI=true, an empty HOME and `taskset -c 2,3` (two ngspice workers), on the 8-core session machine while another clean-clone run used two other cores, gave the rows below. Both libraries now hold the five combinational cells and are built on the committed grids in `grids/`, with the NLDM and EM midpoints checked on `isobufsrc_4` and `clkbufkapwr_8` only. The EM table of `clkinvkapwr_16` is left out (`grids/em_left_out`), so its strap is not run. The figures are the ones the run printed.

| Step | Decks | Grid points | ngspice CPU (s) | Wall (s) |
| --- | --- | --- | --- | --- |
| plain, grid | 106 | 842 | 617.7 | 326.1 |
| plain, input pin power and leakage | 11 | 66 | 21.1 | 11.5 |
| extracted, grid | 96 | 754 | 609.9 | 321.9 |
| extracted, NLDM midpoint sample | 82 | 642 | 317.2 | 169.2 |
| extracted, input pin power and leakage | 11 | 62 | 27.9 | 15.2 |
| EM grid (seven arcs) | 388 | 3,081 | 2,103.7 | 1,360.2 |
| EM midpoint sample | 49 | 384 | 143.5 | 93.2 |
| max_capacitance bisection | 45 | 209 | 128.9 | 91.9 |
| extracted characterisation in all | 685 | 5,160 | 3,363.2 | 2,119.0 |

A strap point cost 0.68 s of ngspice CPU on average over the five straps, against 0.90 s for the first two cells with `K` lines and a twentieth of the transition as the largest step. The EM grid's wall time is 1.3 times its CPU time over two, because the parent works out each point's filament figures (0.17 s a point on average in `make refine`, where every deck came from the cache) on the same two cores.

The whole run passed (exit 0, both signoff runs SIGNOFF OPEN) in 63 min 50 s of wall time, past the 60-minute bound. Its pytest took 5 min 31 s and the plain characterisation 5 min 39 s. signoff printed 151 s for the checks of the plain run, and for the extracted run 207 s for `arcs`, 626 s for the benches (`spec`) and 158 s for the planted faults. Its `strap` bench of `isobufsrc_16` ran ten periods a point, and the longest points took minutes each.

A second clean-clone run, of commit 15b5809, in which the `strap` bench measures four periods after the first instead of ten, ran at the same time on two other cores (`taskset -c 0,1`). It passed (exit 0, both signoff runs SIGNOFF OPEN) in 58 min 53 s, with 415 s for the benches. That run is the one of the code as it stands, and it is within the 60-minute bound by one minute.

The cost has three large parts: the EM grid (22.7 minutes, 3,081 strap points), the extracted NLDM grid with its midpoint sample (8.2 minutes) and the benches. A minute of margin does not hold the latch of the next issue. The parts that can be cut without touching a bound are the parent's filament figures, which could run in the workers, and the plain flavour's grid, which runs the large cells at about 1 s a point.

## Build units and the CI sample on two cores

Every cell, flavour and corner is now a build unit with committed files and a stamp, and CI rebuilds only the units of `grids/ci_sample` (the plain and extracted `inputiso1p_1` and the extracted `clkbufkapwr_8`) with their midpoint checks. The other units are checked through their stamps, signoff's `arcs` and `reference` checks and the benches of every cell, all on the libraries assembled from the committed units. The strap figures of each EM point are now worked out in the worker that ran its deck, so the parent's share fell from about 0.20 s to 0.005 s of CPU a strap point (16 points of `isobufsrc_4`, two workers).

`.ci/run` on a clean clone of commit 0b69240, with CI=true, an empty HOME and `taskset -c 0,1` (two ngspice workers), passed in 31 min 37 s (1,897 s). A clean-clone `make libraries` ran on cores 2 to 7 of the same machine at the same time. The clone had no `../shared` beside it, so signoff's `lock` check had nothing to compare. The figures below are the ones the run printed.

| Step | Decks | Grid points | ngspice CPU (s) | Wall (s) |
| --- | --- | --- | --- | --- |
| pytest (867 passed, 7 xfailed) | | | | 409 |
| plain `inputiso1p_1`, grid, midpoints, input power and leakage | 59 | 464 | 102.2 | 62.0 |
| extracted sample, NLDM grid | 22 | 176 | 64.7 | 38.7 |
| extracted sample, NLDM midpoints | 57 | 439 | 154.9 | 85.4 |
| extracted sample, input power and leakage | 4 | 22 | 3.9 | 2.7 |
| extracted sample, EM grid (three arcs) | 145 | 1,158 | 456.4 | 302.0 |
| extracted sample, EM midpoint sample | 41 | 316 | 125.7 | 84.3 |
| extracted sample, `max_capacitance` bisection | 25 | 121 | 69.0 | 50.0 |
| extracted sample in all | 297 | 2,241 | 879.7 | 576.7 |

signoff printed, for the plain run, 31 s for `logic`, 47 s for `arcs` and 68 s for the benches, and for the extracted run 43 s for `logic`, 139 s for `arcs`, 424 s for the benches and 161 s for the planted faults. The rest (venv and pip, the peer harness, `make stamps`, assembly and the histograms) took the remaining ten minutes or so.

On all eight cores, `.ci/run` on another clean clone of 0b69240, this one with `../shared` beside it so that `lock` passed in both signoff runs, passed in 21 min 6 s (1,266 s), with pytest at 5 min 35 s.

The two-core run is 19 minutes shorter than the architecture's total of 50.5 minutes and 27 minutes shorter than the last run that built every unit (58 min 53 s), and it misses the goal of 30 minutes by under two. The EM grid of the sample costs 5 minutes where the whole EM grid cost 22.7. The bound of 60 minutes leaves about 28 minutes for the latch, which may take them in all: its extracted unit in the sample (guessed at 5 minutes), its benches and `arcs` items in both signoff runs, and its tests.

## The latch on two cores

The latch joined the libraries and the sample in commit 811506b: its extracted unit is rebuilt in full on
every landing, with its constraint searches, its EM grid and midpoint sample, and signoff judges its
arcs, constraints and benches in both runs. `.ci/run` on a clean clone of 811506b, with CI=true, an
empty HOME and `taskset -c 0,1` (two ngspice workers), with `../shared` beside it, passed in 41 min 22 s
(2,482 s). Both signoff runs ended SIGNOFF OPEN on the listed rows only. The figures below are the ones
the run printed.

| Step | Decks | Grid points | ngspice CPU (s) | Wall (s) |
| --- | --- | --- | --- | --- |
| pytest (910 passed, 7 xfailed) | | | | 470 |
| plain `inputiso1p_1`, grid, midpoints, input power and leakage | 59 | 464 | 94.9 | 58.8 |
| extracted sample, NLDM grid | 36 | 274 | 120.2 | 67.9 |
| extracted sample, NLDM midpoints | 87 | 679 | 268.5 | 146.0 |
| extracted sample, input power and leakage | 4 | 22 | 3.5 | 2.3 |
| extracted latch, input power, leakage and 42 constraint searches | 165 | 692 | 427.3 | 256.0 |
| extracted sample, EM grid (four arcs) | 174 | 1,389 | 528.6 | 346.1 |
| extracted sample, EM midpoint sample | 52 | 402 | 190.3 | 130.1 |
| extracted sample, `max_capacitance` bisection | 30 | 161 | 109.6 | 72.1 |
| extracted sample in all | 552 | 3,631 | 1,655.8 | 1,041.6 |

signoff printed, for the plain run, 47 s for `logic`, 72 s for `arcs` and 84 s for the benches, and for
the extracted run 71 s for `logic`, 206 s for `arcs`, 450 s for the benches and 181 s for the planted
faults.

Against the run of 0b69240 the latch added 9 min 45 s: 4.3 minutes of constraint searches, 1.9 minutes
of its EM grid, midpoint sample and `max_capacitance`, 1.5 minutes of its NLDM grid and midpoints, 3.3
minutes of signoff (logic, arcs, benches and faults of both runs) and 1 minute of pytest, less about two
minutes that the other steps ran faster. The run is 19 minutes inside the bound of 60 and 11 minutes over the goal of
30. Its largest parts are the EM grid of the sample (5.8 minutes), pytest (7.8 minutes) and the extracted
benches (7.5 minutes).

## Steady-state energy and the crease on two cores

Commit 9c5b258 adds to every unit build a falling-first run at each NLDM grid point, a 10 ms settling
run at the first slew and least load of each energy table, and the latch's held runs (each start state
held for 1 ms). The extracted signoff run benches `clkinvkapwr_16` again. `.ci/run` on a clean clone of
9c5b258, with CI=true, an empty HOME and `taskset -c 0,1` (two ngspice workers), with `../shared`
beside it, passed in 41 min 31 s (2,491 s). Both signoff runs ended SIGNOFF PASS. The figures below are
the ones the run printed.

| Step | Decks | Grid points | ngspice CPU (s) | Wall (s) |
| --- | --- | --- | --- | --- |
| pytest (975 passed, 9 xfailed) | | | | 427 |
| plain `inputiso1p_1` in all | 85 | 616 | 117.1 | 71.0 |
| of which falling edges from the steady state | 16 | 126 | 20.0 | 12.1 |
| of which energy past the window | 8 | 8 | 4.0 | 2.5 |
| extracted sample, NLDM grid | 36 | 274 | 127.9 | 72.1 |
| extracted sample, NLDM midpoints | 87 | 679 | 306.7 | 164.2 |
| extracted sample, falling edges from the steady state | 29 | 225 | 49.9 | 27.6 |
| extracted sample, input power and leakage | 6 | 38 | 4.4 | 2.7 |
| extracted sample, energy past the window | 12 | 12 | 8.8 | 5.3 |
| extracted latch, input power, held energies, leakage and 42 constraint searches | 188 | 824 | 459.9 | 258.0 |
| extracted sample, EM grid (four arcs) | 174 | 1,389 | 543.9 | 355.0 |
| extracted sample, EM midpoint sample | 52 | 402 | 169.0 | 109.0 |
| extracted sample, `max_capacitance` bisection | 30 | 161 | 101.5 | 64.9 |
| extracted sample in all | 618 | 4,016 | 1,778.9 | 1,077.1 |

signoff printed, for the plain run, 35 s for `logic`, 58 s for `arcs` and 70 s for the benches, and for
the extracted run 70 s for `logic`, 402 s for `arcs`, 487 s for the benches (two more with
`clkinvkapwr_16`) and 157 s for the planted faults. The run did not show which items of the extracted
`arcs` check took the 196 s more than in the run of 811506b.

Against the run of 811506b the run took 9 s more. The new runs cost 47 s of wall time in the two
characterisations (falling edges 39.7 s, settling 7.8 s); the latch's step took 258 s against 256 s
before, with its held runs added, and the extracted benches took 37 s more. The run is 18.5 minutes inside the bound of 60 and 11.5
minutes over the goal of 30.

`make libraries` after the change, on cores 2 to 7 of this machine while other jobs shared them, ran the
new decks of both flavours: the plain build's 113 falling-first decks (42 of them in the cache from trial
runs) took 198 s of ngspice CPU, and the
extracted build, whose `clkinvkapwr_16` EM grid of 35 slews by 77 loads ran in other chunks than in its
`make refine` and so mostly missed the cache, took 10,291 s of ngspice CPU and 48 minutes of wall time.
Rebuilt with every deck taken from the cache, the extracted build took 13.6 minutes on eight cores
without a single ngspice run.

## make libraries on a clean clone

`make venv libraries` on a clean clone of commit 0b69240, with an empty HOME and `taskset -c 2-7` (six ngspice workers, while the two-core `.ci/run` above used cores 0 and 1), took 47 min (2,819 s) from an empty cache and wrote every unit file byte for byte equal to the committed one, so `git status` in the clone showed no change. It checked every NLDM midpoint of both flavours and every EM midpoint, and none missed its bound.

| Step | Decks | Grid points | ngspice CPU (s) | Wall (s) |
| --- | --- | --- | --- | --- |
| plain, grid | 106 | 842 | 588.8 | 112.5 |
| plain, every midpoint | 280 | 2,212 | 1,515.0 | 272.5 |
| plain, input power and leakage | 11 | 66 | 27.0 | 9.7 |
| extracted, grid | 96 | 754 | 714.6 | 139.7 |
| extracted, every NLDM midpoint | 250 | 1,966 | 1,692.6 | 303.1 |
| extracted, input power and leakage | 11 | 62 | 27.3 | 9.9 |
| EM grid (seven arcs) | 388 | 3,081 | 2,175.3 | 512.4 |
| every EM midpoint | 1,072 | 8,560 | 5,880.8 | 1,285.8 |
| `max_capacitance` bisection | 45 | 209 | 168.1 | 65.1 |

The extracted `make refine` that wrote the committed grid file, with the pin access of each output, ran from an empty cache on this machine's eight cores while other jobs shared them: 1,901 decks, 14,716 points, 11,972 s of ngspice CPU and 72 min of wall time. It gave the same axes as the committed grid for every arc, and only the EM input key of `inputiso1p_1` changed, because its via moved to (2.020, 0.910) um.

## The package by stage on eight and two cores

Commit b3a983a lays the package out by stage, runs pytest under pytest-xdist (one worker a usable core,
each running one ngspice at a time in its own build folder, with `OPENBLAS_NUM_THREADS=1`) and hashes
the stamped modules by their syntax tree. Its decks are the same as before, so the characterisation did
no new work. Both runs below are `.ci/run` on a clean clone of b3a983a with CI=true, an empty HOME and
`../shared` beside it, on this 8-core machine. Both ended with exit 0, pytest at 1,046 passed and 9
xfailed, and both signoff runs SIGNOFF PASS. Step times are read from the run's clock (the log lines'
seconds since the start, and on eight cores, where that clock was not kept, the times of the files each
step writes).

| Step | 8 cores (min) | 2 cores, `taskset -c 0,1` (min) |
| --- | --- | --- |
| venv, pip, the peer harness and the peer comparison | 2.6 | 3.5 |
| pytest | 3.8 (226 s) | 5.6 (335 s) |
| stamps and the plain sample | 0.8 | 1.9 |
| extracted sample | 6.2 (370 s) | 20.2 (1,212 s) |
| signoff plain | 0.9 | 1.3 |
| signoff extracted | 8.4 | 12.7 |
| total | 22.9 (1,376 s) | 45.5 (2,730 s) |

The eight-core run is 5.4 minutes shorter than the clean-clone run of 3317d35 (28 min 21 s), whose
steps were not recorded, so it does not show where the time was saved. The two-core run is 4 minutes
longer than the run of 9c5b258 (41 min 31 s) and 14.5 minutes inside the bound of 60. Its pytest took
5.6 minutes against 7.1 serially there. Each worker keeps its own run cache, so decks that two test
modules share now run in each worker, and one test of the committed grid (25 decks one after another)
sets the floor. Everything else ran slower with the same work: the extracted sample took 1,212 s against
1,077 s with the same 618 decks, signoff's extracted `arcs` 422 s against 402 s and its benches 582 s
against 487 s, and the run does not show why. A `make sample` on another clean clone ran on cores 2 to 7
during the first eleven minutes of the two-core run, so that run's pytest and plain sample shared the
machine's memory and disks with it.

That `make sample` (venv, the three sampled units with their midpoint checks on six ngspice workers, and
the assembly) took 10 min 43 s, at most 0.6 GB in any one process, and left 3.5 GB under `build/`: 2.1 GB
of run folders, 0.85 GB of run cache and 0.56 GB of venv.

## The latch's refined constraint tables on eight and two cores

Commit a0a9447 refines the latch's setup, hold and pulse-width tables between the kit's index points
(note "Characterisation", section Grid). The extracted latch of the CI sample now searches the 273 grid
points of its setup and hold tables (10 by 13 and 11 by 13) for both D edges and its 8 pulse slews for
both written values, and the centres of each table's four corner cells, 582 searches and 6,026 runs
where it ran 42 searches before. Both runs below are `.ci/run` on a clean clone of a0a9447 with CI=true,
an empty HOME and `../shared` beside it, on this 8-core machine, one after the other. Both ended with
exit 0, pytest at 1,096 passed and 9 xfailed, and both signoff runs SIGNOFF PASS. Step times on two
cores are read from the log lines' seconds since the start, and on eight cores from the times of the
files each step writes.

| Step | 8 cores (min) | 2 cores, `taskset -c 0,1` (min) |
| --- | --- | --- |
| venv, pip, the peer harness and the peer comparison | 1.9 | 2.5 |
| pytest | 2.3 (136 s) | 2.9 (173 s) |
| stamps and the plain sample | 0.4 | 0.7 |
| extracted sample | 7.8 (471 s) | 21.0 (1,261 s) |
| of which the latch's input power, leakage and constraints | 5.4 (322 s) | 14.0 (838 s) |
| signoff plain | 0.5 | 0.9 |
| signoff extracted | 6.0 | 7.2 |
| total | 19.0 (1,142 s) | 35.2 (2,113 s) |

The latch's step took 1,620 s of ngspice CPU on eight cores and 1,440 s on two, for 714 decks. Both
runs are shorter than those of b3a983a (22.9 and 45.5 minutes) although they do more work: on two cores
the EM grid of the sample took 146 s against 355 s in the run of 9c5b258 with the same 174 decks, and
pytest 173 s against 335 s. The runs do not show why the machine ran faster today, so the two days'
figures are not compared step by step. On two cores the run is 25 minutes inside the bound of 60 and 5
minutes over the goal of 30.
