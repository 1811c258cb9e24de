# Plain library against the kit's tables

The run below is `.ci/run` on a clean clone of commit f033310, held to two cores with `taskset -c 0,1`, on 2026-12-19. Its `signoff run signoff/lpflow_plain.toml` compared the delay and slew tables of the written plain library (`lpflow_inputiso1p_1` and `lpflow_isobufsrc_4` at `tt_025C_1v80`) with the kit's shipped tables of the same corner and simulated the tables again in ngspice.

| Figure | Value | Bound |
| --- | --- | --- |
| kit median error, plain netlists (`kit_median_error_tt_025C_1v80_plain_pct`) | 11.55% over 1256 entries | at most 25% |
| cell furthest from the kit | `lpflow_inputiso1p_1`, 13.8% | |
| delay and slew items of the check `arcs`, on and between grid points | 49 of 49 passed | 5% or 2 ps |
| `direct_inputiso1p_1` (worst error of average, RMS and peak output current over the bound) | 0.058 | at most 1 |
| `direct_isobufsrc_4` | 0.037 | at most 1 |

The plain netlists carry no wiring capacitance, so our delays sit below the kit's at small loads (for example `inputiso1p_1` A to X fall at 0.01 ns and 0.5 fF is 135 ps against the kit's 172 ps), and the pin capacitances are smaller than the kit's (1.07 fF against 1.46 fF on `inputiso1p_1` A). The extracted flavour, which is the product, is not built yet.

The per-entry comparison is in `build/signoff/lpflow_plain/models/reference.tt_025C_1v80.csv` of that run and is not committed.
