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
