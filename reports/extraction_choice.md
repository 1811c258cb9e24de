# Choice of the extraction mode

The extracted flavour is characterised from our own Magic 8.3.629 extraction of the kit layout. Three modes were built for `lpflow_inputiso1p_1` and `lpflow_isobufsrc_4` at `tt_025C_1v80`, each characterised on its own netlists and run through signoff, which simulated those same netlists. The runs were made on commit 4ebbb6c with

```
make extraction-choice
```

which characterises each mode into `build/lib/extracted_MODE`, runs `signoff run` on a configuration that points at that library and its netlists, and draws the error histograms. The kit median is signoff's `reference` figure, the median of |own / kit - 1| over every delay and slew entry.

| Mode | Magic extraction | Kit median | inputiso1p_1 A-X | inputiso1p_1 SLEEP-X | isobufsrc_4 A-X | isobufsrc_4 SLEEP-X | arcs |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `c` | devices and capacitance | 6.97% | 8.80% | 6.47% | 7.90% | 5.76% | 49 of 49 |
| `rc` | `extresist` on every net | 9.19% | 11.11% | 9.52% | 11.33% | 7.98% | 49 of 49 |
| `rc_output` | `extresist` on the output net only | 5.75% | 8.99% | 7.01% | 6.71% | 3.58% | 49 of 49 |

The per-arc medians come from `python -m bremlim.datasheet` on signoff's `models/reference.tt_025C_1v80.csv` of each run. The plain library of the same two cells has a kit median of 11.55% (report "Libraries against the kit's tables").

We keep `rc_output`, which has the lowest median. It is the default of `--extraction` and the mode of `build/extracted/CELL.spice`, which `signoff/lpflow_extracted.toml` names. Resistance on every net slows the small cells more than the kit's tables do, as the architecture's own measurement found.

Magic 8.3.629 counts the coupling capacitance of a net that `extresist` splits twice, once as coupling and once to the substrate, and drops the substrate capacitance of nets that it renames. Our netlists put each net's capacitance back to its C-only total (`netlist.tidy`, with a test), so the three modes differ only in their resistance. In `rc` and `rc_output` Magic joins every port label of the output net into one node, which on cells with several labels shorts part of the output net. We leave that as Magic writes it, since a library netlist has no single access point, and the strap netlists replace the output net's resistance with the strap.

![isobufsrc_4 A to X, extracted rc_output](extracted_isobufsrc_4_A-X.png)
