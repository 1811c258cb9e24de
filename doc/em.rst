EM limits
=========

``bremlim/data/sky130_em_limits.toml`` gives, for each layer of the output
strap, its average and RMS current per micron of drawn width (routing layers)
or its average current per cut (contacts), the junction temperature at which
the figure holds and the document it comes from. ``bremlim/em/limits.py``
reads and checks the file and converts the figures once, to A/m^2 of
cross-section with the layer thickness of the stack, and to A per cut.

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

EM tables
---------

The EM tables come from strap runs: the extracted netlist of the cell with its
output drains landed on the strap netlist (see the note on the output strap),
one run per grid point, every bar's current saved from its 0 V source. Each
bar and cut gets its per-toggle integrals from those currents, and each
filament of the routing bars gets them from the drain currents through the
filament transfer (see the note on the filament solver). The EM rate of a
point is the least over filaments, bars, cuts and layers. The switching limit
stays beside it in the record.

A strap run takes a fifth of the output transition as its largest time step,
where the timing runs take a twentieth. ngspice's own error control still
sets the step through each edge, so on nine points of ``isobufsrc_16`` (0.01
to 1.5 ns, 5 fF to 0.5 pF) no bar's charge, squared charge or peak per toggle
moved by more than 6.4e-4 of the worst bar's, and the runs took half the time.
The benches run at a twentieth, so they also check the coarser step.

Each table has its own ``em_lut_template``: the timing slews of the arc and a
load axis from the arc's least to its greatest timing load in steps of at most
1.5 times. The axis is extended by 1.5 times a step until every slew row falls
below the reference toggle rate, so the EM term of ``max_capacitance`` is
bracketed. ``em_max_toggle_rate`` is written in toggles per ``time_unit``
(1/ns), one output edge a toggle. The stored copies of the Liberty reference
that we could read do not state the attribute's unit, so the library header
says which unit it is, and the row ``bremlim:em:toggle_rate_unit`` stays
pending until the reference is read.

The rate falls a little faster than 1 / C (about as C^-1.2 where RMS binds),
so a 1.5 times step misses linear interpolation at its midpoint by up to 6%,
and most load steps above 10 fF need a point in between. ``make refine``
runs every midpoint (along each axis and each cell's centre) on a fresh strap
run, adds a slew or load where one misses by more than 2%, repeats up to four
passes and writes the axes to the library's committed grid file
``grids/bremlim_lpflow_extracted__tt_025C_1v80.json`` beside the NLDM axes
(note "Characterisation", section Grid). Every other build runs exactly that
grid. ``make libraries`` checks every midpoint of every arc. For the units of
``grids/ci_sample`` a CI build checks a fixed sample of midpoints: along the load axis at the fastest and slowest slew, along the slew
axis at the least, middle and greatest load, and the centres of the four
corner cells. A sampled miss over 2% fails the build and names
``make refine``. A grid made for other timing slews fails the build the same
way, and so does one whose cell has a different strap netlist or limit file:
the grid file holds a hash of each cell's strap netlist (its comment lines
left out) and of the limit file. A change of the code alone is caught by the
stamp of each unit instead (note "Characterisation", section Build units). ``make refine`` writes no file while an EM midpoint still misses
after its fourth pass, and names the arcs. A cell whose EM table cannot be
brought within the bound is named with its measured miss in
``grids/em_left_out``. Its EM table and ``max_capacitance`` are then left out
of the library and its strap is not run, the library header says so, and the
cell stands on the pending list. No cell is left out today.

The rate is the least of many smooth terms, one for each conductor (its
filaments aside) and limit side, so it bends where the binding term changes.
In ``clkinvkapwr_16`` the RMS term of ``li1_16_0`` and the average and RMS
terms of ``li1_19_1`` take turns near 1.8 fF, along a crease that wanders
across the slew rows, and the rate bends by 3% to 7% across it. A tensor grid
cannot follow such a crease, and halving an interval only halves the miss.
Where the two ends of a missed interval, or the four corners of a missed
cell's centre, are bound by different terms, refinement therefore adds the
point where those two terms cross instead of the midpoint: every run records
each term's rate, the terms go about as a power of slew and load, and the
crossing is where the log of their ratio, taken as linear in log slew and log
load between the ends, changes sign. No crossing is taken where a third term
lies below both there, since the crease is then another one. A centre adds
its crossing on both axes. Several rows of one interval may ask for different
crossings. They are taken from the lowest up, each at least 10% of the
interval (in log) from an end and from the last one taken and at least 1%
away in ratio, so the pick does not depend on which row missed most. The
midpoint is still added unless a crossing lies within a quarter of the
interval of it, because a crossing near an end leaves the curvature of the
rest unhalved. ``tests/test_em_crease.py`` holds the method on a made-up
surface with a diagonal crease, where three passes of midpoints still miss
by 3.2% and crossings come within 1.8%, and on the cases of the design review
(DR54 to DR58). On ``clkinvkapwr_16`` (extracted), the
``make refine`` of this method ran four passes, which added 7, 14, 3 and 1
slews and 26, 25, 2 and 1 loads, and ended at a grid of 35 slews by 77 loads
whose worst midpoint misses by 2.00%, within the bound; three passes had left
2.1% at 89.6 ps and 1.904 fF. The crease wanders across the slew rows, so
nearly every row asks for a load of its own, and the grid holds 2,695 points
where the other EM arcs hold 217 to 665.

The full check costs about three
runs per grid point, which CI on two cores cannot pay for every cell (see the
budget in the report "Characterisation budget").

max_capacitance
---------------

``max_capacitance`` of an output pin is the smallest of two loads over its
arcs. The EM term is the least load, over every slew row, at which the EM rate
falls to the reference rate. The slew term is the load at which the output
slew at the largest input slew reaches ``default_max_transition``. Each is
bracketed by the grid (a term without a bracket fails the run) and bisected on
fresh strap runs until the bracket is within 1% (at most 12 runs), and the low
end of the last bracket is written, so the figure there still meets the limit.
Only the slew rows whose crossing, read off the grid by linear interpolation,
lies within 5% of the least row's are bisected. The grid reads the rate within
the 2% midpoint bound, so a row further out cannot hold the least load, and
the record keeps its grid bracket. This takes the bisection from every slew
row of every arc (about 13 rows an arc) to the one to three rows near the
least.

The report "EM tables of the extracted library" gives the binding layer at
three points of each arc and ``max_capacitance`` with both terms. In its run
(commit b1273ce) the crowding factor of every binding bar is one within 1e-6
at 1 and 10 GHz, as expected on li1. On ``isobufsrc_4`` the li1 RMS stand-in
binds, and its EM term puts ``max_capacitance`` of X at 0.0775 pF (the 0.01 ns
row), under the 0.2545 pF of the kit's shipped Liberty, since the stand-in is
set for equal heating per area (DR11). On ``inputiso1p_1`` the via's figure
per cut binds at large loads, the EM term lies at 0.99 pF, and the slew term
(0.1375 pF, against the kit's 0.1648 pF) sets ``max_capacitance``.

Per-layer record
----------------

Beside the Liberty file each cell gets ``CELL.em.json``. After the generated
line and the unit's stamp it holds the limits in force (the file, the
reference rate with its reason, and each layer's source, stand-in and
``tj_c``), the strap (its netlist, the via position, the number of bars, the
pin access screen with the rate of every legal position, and each bar's layer
and drawn width, null for a cut), the solves and frequency span of the
filament transfer, the supply voltages, and an entry for each arc.

An arc's entry gives its pins, side inputs, sense and timing type, the axes
``slews_s`` and ``loads_f``, a summary, the points and the
``max_capacitance`` terms. The summary takes the first corner, the middle and
the last corner of the grid, and gives at each the binding layer, conductor
and limit side, the EM rate, the switching limit, the binding bar's crowding
factor at 1 and 10 GHz and the run key. ``max_capacitance`` keeps both terms,
the last bracket of each bisected slew row, the grid bracket of every other
row (``em_rows_on_the_grid``), the reference rate, the slew limit and the
number of bisection runs.

The points are the grid points only, one row a point in slew-major order, so
``clkinvkapwr_16`` and its 35 by 77 grid give 2,695 rows. The midpoints that a
build checks are judged and then dropped. The rows are stored as a table,
where ``columns`` names the fields of each row and ``same`` holds, once, every
field that is equal on all rows. Figures are written to four significant
digits and grid coordinates exactly, so a rebuild on another machine writes
the same text. ``EM_POINT``, ``EM_EDGE`` and ``EM_LAYER`` in
``bremlim/build/units.py`` choose the fields below.

=================================================  ==============================================================
Field                                              Meaning
=================================================  ==============================================================
``slew_s``, ``load_f``                             the grid point (s, F)
``ramp_s``                                         the full duration of the input ramp (s)
``rise.*``, ``fall.*``                             for each output edge, the transition (s), the charge (C) and
                                                   squared charge (A^2 s) per toggle, the peak current (A), and
                                                   the window (s, from the start of the input ramp)
``em_rate``                                        the pin's EM rate (toggles/s)
``layer``, ``conductor``, ``binding``              the layer, conductor and limit side that set it
``switching_limit``                                the switching limit (toggles/s)
``run``                                            the run key of the point's deck
``layers.L.conductor``                             the worst conductor of layer L
``layers.L.average_rate``, ``rms_rate``            the rate that conductor allows on each limit side (toggles/s)
``layers.L.at_em_rate.peak``, ``unit``             its peak, in the unit named beside it (A/m^2 of section on a
                                                   routing layer, A per cut on a cut)
``layers.L.limit``                                 the layer's average, RMS and peak limit in the same unit, null
                                                   where the file gives none
``layers.L.not_judged``, ``source``, ``stand_in``  the limit sides that are not judged, the source of the figure
                                                   and any stand-in with its reason
=================================================  ==============================================================

Each edge's delay, energy and input capacitance, the average and RMS at the
EM rate, each layer's least rate and binding side, and the window lengths
(``windows``) are left out. The benches and verdicts read none of them, and
the densities follow from the rates and the limit.

A rate that sets no limit is written as null, with its reason beside it under
the rate's key and ``_reason``. A cut has no RMS figure, so every point of
``mcon`` reads::

   "layers.mcon.rms_rate": null,
   "layers.mcon.rms_rate_reason": "The limit file gives mcon no RMS figure, so its RMS current is not judged.",

A worst conductor that carries no current gives null rates with the reason
"li1_9_5 carries no current." (for a conductor named ``li1_9_5``). A reason
is written only beside a null rate. Where a rate is null on some rows and not
on others, its reason is a column that is null on the rows with a number.

The records are strict JSON. The benches and the reports read them through
``records.load`` in ``bremlim/sim/records.py``, so a record that holds
``Infinity`` or ``NaN``, or is garbled, fails with one line that names the
file.

Benches
-------

signoff runs two of our benches on the strap netlist. ``direct`` runs the
cell with a periodic input for ten periods at two points of each arc and
compares the average, RMS and peak output current with the record's figures
per toggle (5% or 5 uA). ``strap`` reads the written ``em_max_toggle_rate``
at four points of each arc (one on the grid, one off it in both axes, one in
the last interval of both axes, and the least load at the slowest slew whose
switching limit is below its EM rate), runs the strap netlist with a periodic
input at the tabled rate and measures every bar's and cut's average and RMS
current from its 0 V source over four periods after the first, by when the
current is periodic. The worst share of a limit over
all of them, cuts against their figure per cut, must land within 5% of the
limit. Where the least switching limit of the grid points around a point is
below the tabled rate, the bench runs at that switching limit instead and
compares only the figure that binds at the nearest grid point, scaled
linearly for the average and by the square root for RMS. It also runs no
faster than one toggle in 1.25 input ramps, because at 0.5 fF and a 1.5 ns
slew ``isobufsrc_16`` settles within its input ramp and its switching limit
would leave the pulse no room. The bench reads the
same strap geometry as the table, so a halved width is caught by the strap's
resistance against Magic instead (see the note on the output strap).
