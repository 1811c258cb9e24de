EM limits
=========

``bremlim/data/sky130_em_limits.toml`` gives, for each layer of the output
strap, its average and RMS current per micron of drawn width (routing layers)
or its average current per cut (contacts), the junction temperature at which
the figure holds and the document it comes from. ``em.py`` reads and checks
the file and converts the figures once, to A/m^2 of cross-section with the
layer thickness of the stack, and to A per cut.

=============================  ===============  ===============  ==========================
Layer                          Average          RMS              Source
=============================  ===============  ===============  ==========================
met1                           2.8 mA/um        6.1 mA/um        technology LEF
mcon                           0.36 mA a cut    not given        technology LEF
li1                            0.8 mA/um        0.60 mA/um       stand-in from met1
licon (n and p diffusion)      0.36 mA a cut    not given        stand-in from mcon
=============================  ===============  ===============  ==========================

All hold at Tj = 90 C. The li1 average is met1's at equal current density
(8.0e9 A/m^2), and its RMS figure is set for equal Joule heating per area
(design review DR11). The LEF gives no peak figure and no RMS figure for a
cut, so those are reported as not judged. A layer that a strap uses with no
figure and no stand-in stops the run, and so does a corner hotter than a
layer's ``tj_c`` while the file gives no temperature rule with its own source
(DR7).

Toggle rate
-----------

For a bar, filament or cut with per-toggle integrals q (of the current's
magnitude) and s (of its square) for the rise and the fall, the largest toggle
rate it allows is the smaller of 2 I_avg / (q_rise + q_fall) and
2 I_rms^2 / (s_rise + s_fall). A toggle is one output edge, so a clock of f
toggles its output 2 f times a second. The EM rate of a pin at a point is the
least over its conductors and layers, and the layer and conductor that set it
are kept with it. The switching limit is a separate figure: toggles 1 / f
apart overlap once 1 / f is shorter than the longer transition window. (The
design review's DR2 quotes 50 MHz for a 10 ns window, counting cycles; in
toggles the same limit is 100 MHz.)

The reference toggle rate of the EM term of ``max_capacitance`` is 2e8 toggles
a second, a 100 MHz clock, because two of the cells are clock cells and a
clock is the busiest net a cell can drive.

Verdicts
--------

A pin's worst layer is the one with the least allowed rate. A verdict passes
only if that layer allows the budgeted rate, so a pick of the wrong layer
shows in the verdict, and where a budget gives several slew rows the least
rate among them counts (DR14). The planted patches that read mA as A and that
pick the greatest rate instead of the least are both caught by
``tests/test_em.py`` through signoff's ``faults`` check.

The EM tables, the strap runs over their grid, the crowding solve,
``max_capacitance``, the per-layer record and the ``strap`` bench are not
built yet and stand on the pending list.
