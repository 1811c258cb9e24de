# Libraries against the kit's tables

The run below is `.ci/run` on a clean clone of commit 4c8b984 with CI=true and an empty HOME, held to two cores with `taskset -c 0,1`, on 2026-12-20. It took 13 min 30 s of wall time. Its `signoff run` on `signoff/lpflow_plain.toml` and `signoff/lpflow_extracted.toml` compared the delay and slew tables of the two written libraries (`lpflow_inputiso1p_1` and `lpflow_isobufsrc_4` at `tt_025C_1v80`) with the kit's shipped tables of the same corner, and simulated the tables again in ngspice on the very netlists each library was characterised from.

| Figure | Plain | Extracted (Magic, `rc_output`) | Bound |
| --- | --- | --- | --- |
| kit median error (`kit_median_error_tt_025C_1v80_FLAVOUR_pct`) | 11.55% over 1256 entries | 5.75% over 1112 entries | 25% plain, 10% extracted |
| cell furthest from the kit | `inputiso1p_1`, 13.8% | `inputiso1p_1`, 8.35% | |
| median per arc, `inputiso1p_1` A-X and SLEEP-X | 13.36%, 14.18% | 8.99%, 7.01% | |
| median per arc, `isobufsrc_4` A-X and SLEEP-X | 11.01%, 10.27% | 6.71%, 3.58% | |
| delay and slew items of the check `arcs`, on and between grid points | 49 of 49 passed | 49 of 49 passed | 5% or 2 ps |
| `direct_inputiso1p_1` (worst error of average, RMS and peak output current over the bound) | 0.058 | 0.048 | at most 1 |
| `direct_isobufsrc_4` | 0.037 | 0.030 | at most 1 |

The per-arc medians are those that `python -m bremlim.datasheet` printed from each run's `models/reference.tt_025C_1v80.csv`, which also gives one histogram per arc under `build/histograms/` (an example is in the report "Choice of the extraction mode").

The plain netlists carry no wiring capacitance, so their delays sit below the kit's at small loads (for example `inputiso1p_1` A to X fall at 0.01 ns and 0.5 fF is 135 ps against the kit's 172 ps), and the pin capacitances are smaller than the kit's (1.07 fF against 1.46 fF on `inputiso1p_1` A). The extracted netlists add the layout's capacitance and the output net's resistance, which halves the median.

The per-entry comparisons are in `build/signoff/lpflow_FLAVOUR/models/reference.tt_025C_1v80.csv` of that run and are not committed.
