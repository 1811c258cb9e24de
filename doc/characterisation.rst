Characterisation
================

This note describes how bremlim turns ngspice runs into Liberty tables for the six cells in both
netlist flavours at ``tt_025C_1v80``. The combinational cells come first and the isolation latch has a
section of its own. The parts that are not built yet are listed in ``signoff/pending``, and the rules
they must follow are at the end.

Decks
-----

Every deck starts with the per-file model include set of ``libs.tech/combined`` (``bremlim/decks/models.sp``),
which loads in about half a second. A deck covers one arc and holds up to eight grid points, run one
after another in a ``.control`` loop with ``alterparam`` and ``reset``, so the models load once per deck.
Each point is one transient with two input edges. The related input ramps up at 50 ps and back down half
a record later, so one run gives both output edges. Side inputs are held at the sensitising state. Where a
function has more than one, a probe run at the middle of the grid picks the slowest.

The input is a straight ramp from rail to rail whose time between the slew thresholds equals the index
value times ``slew_derate_from_library``. The output drives its load through a 0 V source (``vsense``),
so the output current is saved directly, and each supply pin has a source of its own.

Each half of the record lasts the ramp plus twelve times the expected output transition plus 1 ns. The
expected transition is read from the shipped tables and only sizes the run. The largest time step is a
twentieth of that transition, between 1 ps and 50 ps. Against a step of a fortieth of the input ramp this
moved delay, slew and charge by at most 0.15% at a fifth of the CPU time (five points of the
``isobufsrc_4`` SLEEP to X arc, corners of the grid and one inside).

A deck's text, with a hash of every file it includes, is the cache key. Decks run in a ``joblib`` pool,
each in its own folder ``build/runs/KEY/``, with ``set num_threads=1``. A run that exits non-zero, prints
an error or a time-step failure, or lacks an output raises with the deck path and gives no value.

Measurements
------------

Thresholds, derate and units come from the shipped header on every run. Delay runs from the input's
``input_threshold_pct`` crossing to the output's ``output_threshold_pct`` crossing. The output crossing is
searched from the start of the input ramp, so a negative delay under a slow input is kept as measured
(``isobufsrc_4`` SLEEP to X at 1.5 ns and the smallest load is one). Slew is the time between the slew
thresholds divided by the derate.

The transition window starts with the input ramp and ends where the output current stays below 0.1% of
its peak for the rest of the half record. Over it we integrate the magnitude and the square of the output
current (charge and squared charge per toggle) and take the peak. The average and RMS current at a toggle
rate f are then f (q_rise + q_fall) / 2 and sqrt(f (s_rise + s_fall) / 2). Energy is the supply charge
times vdd over the window, less the leakage measured at the end of the half record, and less half of
C V^2 on each output edge. That is the split of the kit's tables, and it leaves the switching energy that
an STA tool adds for every transition out of the tables. The falling edge's energy is negative at large
loads because of it. The sum of both edges, which signoff compares, is the same under either split.

An input edge that leaves the output still (the input pin's ``internal_power``) has no output current
to end its window. Its energy is the supply charge times vdd over 10 ns from the start of the input
ramp, less the mean supply current of the 2 ns before the edge, and the library header says so. The
input current dies out within tens of picoseconds, but the supply current runs on while internal nodes
settle, which cut the first version of this figure short by up to 16%.

Pin capacitance is the input source's charge over the swing, at the grid point
nearest 0.1 ns and the smallest load, the larger of the arcs the pin drives (for the latch, of its arcs
and of the runs that toggle the pin with Q held). Leakage is an operating point for every input state
of a combinational cell. The latch's stored states are written first (section The isolation latch).

Energy from the steady state
----------------------------

Liberty's internal power under a ``when`` is the energy of an edge from the state that ``when`` names,
the state whose ``leakage_power`` the library writes. Every energy figure therefore starts from the
steady state of its start state:

- For a combinational cell, and for the latch's D to Q arc with the latch open, that is the DC operating
  point, as for the leakage states. The run of each grid point that raises the input first gives the
  rising input edge from it. The falling input edge gets a second run that starts with the input high at
  its DC operating point and stops where the first run's second edge would begin; only its energy is
  taken, and delay, slew and output current stay those of the first run, on which the grids and the EM
  tables were refined. In ``isobufsrc_16`` with A low, the node between the A and SLEEP pull-ups floats
  while SLEEP is high and settles at the supply over milliseconds; in the first run SLEEP falls 12 ns
  after it rose, long before that, so the old table gave +20.54 fJ for the fall of SLEEP where the run
  from the DC state gives +32.38 fJ (plain, 10 ps, 0.5 fF).
- The latch's stored states have no single operating point. Each edge of SLEEP_B to Q and each edge of
  D and SLEEP_B with Q held starts from its state written and held for 1 ms, as long as the leakage
  states are held, at steps of up to 20 us. After such a hold ngspice's first steps into the ramp come
  out too long (4% off one edge of ``isobufsrc_16`` in a trial run), so a step guide of 50 corners 1 ps
  apart from the ramp start sets them. SLEEP_B falling with D low starts from a state with a single
  operating point, and its guided run after the hold lay within 0.25% of a run from that operating
  point at steps of 0.2 ps (plain netlist, first slew, least load). The window of SLEEP_B to Q is the
  one the arc's own run found.

Every energy is the charge of each supply at a positive voltage (VPWR or KAPWR, and VPB) times its
voltage, and every deck integrates with ngspice's gear method and ``trtol=1``: the trapezoidal rule
rings from step to step once a hold has made the steps long.

The windows are those above: from the input ramp until the output current stays below 0.1% of its peak
for an output edge, 10 ns for an input edge with the output held. An edge's own current is over within
them, and a cell toggled at 100 MHz has its next edge 10 ns later. Some nodes settle by subthreshold
conduction for microseconds to milliseconds and go on drawing supply current past any window a clock
period allows. At the first slew and the least load of each energy table, a second run from the same
start state goes on for 10 ms after the edge (steps of up to 20 us), must have settled (over its second
half the supply current moves by less than would carry 1% of the edge's energy), and the supply energy
past the window above its final current is recorded in the unit's current record (``settling``). The
report "Energy past the window" (``make settling-report``) lists every one, and a tail of more than 5%
of its edge, both in magnitude, stands on the pending row ``bremlim:power:slow_settling`` with its
cell, pin and edge. The figure stays in the library: it is the energy of the stated window.

Each input pin's two edges are held within 5% against runs of another form, which hold the start state
for 1 ms, integrate VPWR, VPB, VGND and VNB each on its own and take each one's own current at the edge
as its leakage (``tests/test_input_energy.py``), and the sum of the two edges within a factor of 1.35
of the same runs' sum. The two edges of one output arc, which signoff judges only as their sum
(``isobufsrc_4`` X from SLEEP, first slew and least load), are held the same way over the windows of the
arc's record. A table with the edges swapped, with both doubled or with one edge halved fails that test.

Grid
----

The grid starts from the shipped index of each arc. At the largest input slew the load axis is extended
by steps of 1.5 times, at most eight, until the worst output slew reaches ``default_max_transition``.
A grid that never gets there stops the run. Every table is then checked by fresh runs at the midpoints
along each axis and at the centre of every cell. Where linear interpolation misses a run by more than 60%
of the 5% or 2 ps arc bound, a point is added on the axis that carries the miss, for at most three
passes. We refine at 60% of the bound because signoff simulates its check points again with its own
solver settings, and the two runs differ by up to about 1%. The midpoints left over after the last pass
are printed with their miss.

That is ``make refine``. It runs the extension and the midpoint passes for every cell and flavour, the EM
grid's in the extracted flavour too, and writes each arc's final slews and loads to one committed file
per library, ``grids/LIBRARY.json``, headed as generated by ``make refine``. Every other build, CI's
included, runs exactly those points. The file holds a hash of each cell's netlist with its comments left
out (for the EM grid, of the strap netlist and the limit file), and a build stops and names
``make refine`` when a cell or arc has no entry, when a hash differs, when the committed axes lack a point
of the shipped index, or when the output slew at the last committed load and the largest slew no longer
reaches ``default_max_transition``.

In the extracted flavour ``make refine`` also picks each output's pin access (note "Output
strap") and writes the position to the grid file, so every other build places the via there.

The latch's ``setup_falling``, ``hold_falling`` and ``min_pulse_width`` tables are refined in the same
way, by searches instead of delay runs. Each starts from the kit's constraint index (0.01, 0.5 and 1.5 ns
of SLEEP_B by the same three slews of D, and those of SLEEP_B alone for the pulse width). A fresh search
is run at the midpoint of every interval of each axis and at the centre of every table cell, for both D
edges, and for the pulse width at the midpoint of every interval of its one axis, on the width it writes.
Where linear interpolation misses a search by more than 60% of the 5% or 2 ps bound, a slew is added on
the axis that carries the miss. The pulse width is the larger of the searched width and the ramp's own
length, so it has a corner where the two cross, and that slew is added as well, found by linear
interpolation between its neighbours unless it lies within 5% of the interval from either end. Setup and
hold bend hard between 0.01 and 0.5 ns. In the refinement that wrote the committed grid files they took
four passes in both netlists, and these tables may take up to eight. The rise and fall tables of a group
share its index, setup and hold each have their own, and the kit's points stay on every axis. ``make
refine`` writes the final slews to the constraint section of the grid file, and every other build
searches exactly those points. ``make libraries`` searches every constraint midpoint again, and a build
of the CI sample the centres of each table's four corner cells and the first and last midpoints of the
pulse width. A miss past the bound stops the build.

Build units
-----------

A build unit is one cell in one flavour at one corner, and its files are committed under
``liberty/FLAVOUR/CORNER/``: ``CELL.lib``, a whole library with the corner's header that holds the one
cell, ``CELL.current.json``, the output current record, and in the extracted flavour ``CELL.em.json``, the
per-layer EM record. ``make libraries`` writes them from the committed grids and checks every NLDM
midpoint against the 5% or 2 ps bound and every EM midpoint against 2%, and a miss stops it. The whole
library of a flavour is put together from the unit files by ``python -m bremlim assemble``, with no
ngspice run. The header of every unit must be the same, the templates and voltage maps are merged, and
the cells follow a fixed order, so the same unit files always give the same bytes.

The records are printed to four significant digits, so that a rebuild on another machine of the same
kind gives the same words, since round-off between machines moves a figure by about 1e-12. Grid
coordinates come from the grid files and are printed exactly, because the benches look points up by
them. Each arc's points are a table, one row a point, with the columns that are the same on every row
written once. The EM record keeps at every grid point the output current figures of both edges, the
pin's EM rate, switching limit and binding layer, and each layer's worst conductor with its average and
RMS rates and its peak. A layer's densities at any toggle rate follow from those rates and its limit.

Each unit file carries a stamp, a hash of everything the unit is built from, by content and never by
path: the netlist it simulates with its comments left out (and the strap netlist for the EM table),
the device model files keyed by their path under the kit, the deck templates, the unit's grid entry with
its pin access, the limit file, the kit's Liberty header and the cell's own group in it, the kit's LEF,
the versions of ngspice, Magic and KLayout, and the syntax tree of every module of the package that
``build/units.py`` imports, directly or through another, with docstrings left out. An edit to a comment
or a docstring therefore moves no stamp, while any change to the code does. The benches, the reports,
the pending list, ``build/assemble.py``, ``build/unitcheck.py`` and ``cli.py`` are not among those
modules, so editing them moves no stamp either.
``make stamps`` recomputes every stamp, which runs Magic and KLayout to make the netlists and straps but
no simulation, and stops with a line naming ``make libraries`` when a committed file's stamp differs,
when a file is missing or garbled, when a file belongs to no unit, or when a cell has no unit file and
no row on ``signoff/pending``.

CI rebuilds in full only the units named in ``grids/ci_sample``, with their NLDM midpoints and a fixed
sample of their constraint and EM midpoints, and signoff's ``rebuilt`` holds every file of those units to
the committed one: a ``.lib`` file figure by figure within 1%, a record word for word. Today the sample
is the plain and the extracted unit of ``inputiso1p_1``, which pulls its output up from VPWR and is the
cheapest cell, the extracted unit of ``clkbufkapwr_8``, the KAPWR cell with an EM table, and the
extracted latch, whose decks, searches and EM table no other unit takes. The other units are still judged
on every landing: signoff's ``arcs`` check simulates one point between grid points of every delay and
slew table and the latch's constraints at one grid point only, ``reference`` takes the kit median, the
benches play every record back in ngspice, and the stamp shows that the committed files are what today's
code would write from today's inputs.

Supplies
--------

Every pg_pin is driven by its own source at the voltage the header maps it to, and every source's
current is saved. ``clkbufkapwr_8`` and ``clkinvkapwr_16`` pull their output up from KAPWR
(``backup_power``), and VPWR (``primary_power``) has no device on it in the kit SPICE. Their output
names KAPWR as its ``related_power_pin``. On every rising output edge the related power pin must supply
at least 95% of the output charge and 95% of the charge all power pins deliver over the transition
window, and a run that fails this stops the build with the charge of each pin. This holds for every
cell, so a deck that wired a KAPWR cell's pull-up to the VPWR source would fail
(``tests/test_rails.py``). Energy is the sum over every power pin.

The isolation latch
-------------------

``lpflow_inputisolatch_1`` is transparent while SLEEP_B is high, so Q follows D, and it stores when
SLEEP_B falls. Its decks come from their own template (``bremlim/decks/latch.sp``), in which D and
SLEEP_B are piecewise-linear sources whose corners every run moves with ``alterparam``. An edge is timed
at its input threshold crossing, as in Liberty, and an input's waveform is the sum of its ramps clipped
to the rails. A pulse shorter than its own edges therefore reaches only part of the swing, which is
also how signoff builds it. Edges that only lead up to a measurement take 10 ps, the least slew of the
kit's index, and each is followed by 1 ns of quiet time.

Every run starts from the operating point with SLEEP_B high, where Q is decided by D, and writes the
value it needs by moving D while the latch is open. Before each measured edge the run checks that Q lies
within 10% of the supply of the rail its stored value puts it at. A run that fails this stops the build
with the stored value and the voltage found (DR5).

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - D to Q (``combinational``)
     - SLEEP_B held high, D toggled as in any arc, Q checked low before the rise and high before the fall.
   * - SLEEP_B to Q (``rising_edge``)
     - Two opening edges a run (DR16). SLEEP_B falls with Q at 1, D falls while the latch is closed, and
       SLEEP_B rises (Q falls). Then SLEEP_B falls with Q at 0, D rises, and SLEEP_B rises again (Q rises).
       Only the rising edges are timed, at the point's slew.
   * - ``setup_falling`` of D
     - The latch is open with Q at the old value, D moves at the constrained slew, and SLEEP_B falls at the
       related slew, offset later. The cell works where Q ends at the new value and the D to Q delay is at
       most ``violation_delay_degrade_pct`` (10%) above the delay at the far end of the search.
   * - ``hold_falling`` of D
     - SLEEP_B falls on the old value and D moves offset later. The cell works where Q stays within 10% of
       the supply of its stored rail for the whole run (DR15). There is no output edge to time.
   * - ``min_pulse_width`` of SLEEP_B
     - The latch is closed on the old value, D moves, and SLEEP_B pulses high for the width at the related
       slew on both edges. The cell works where Q ends within 10% of the supply of the new value and its
       delay from the opening edge is at most ``violation_delay_degrade_pct`` above the delay of the
       longest pulse. The table takes the larger of writing 0 and writing 1, and never less than the
       ramp's own length.
   * - internal power of D and SLEEP_B
     - SLEEP_B toggled with D and Q low, and D toggled with the latch closed on Q low, each edge counted
       over 10 ns as for the combinational cells, from its start state held for 1 ms (section Energy from
       the steady state). The pin's charge comes from runs with a 1 ns settle. The ``when`` names Q.
   * - leakage
     - Each of the six stored states is written from the other value, the latch is closed where SLEEP_B is
       low, D moves to its level, and the state is held for 1 ms with steps of up to 20 us. Q is checked
       at its rail and the supply currents are read at the end. Each current must lie within 1% of its
       value at 0.5 ms, and a powered supply must deliver it, or the run fails. In a plain run the VPWR
       current was still about 30 times its final value 8 ns after the last edge, and moved by under
       0.3% from 0.1 ms to 1 ms.

A pulse shorter than its ramps never reaches the rail, and below half of them it does not cross the
threshold at which a timing tool measures its width. Such a pulse can still write the latch (at 1.5 ns
the plain netlist is written by a pulse whose top is 0.82 V), but its width means nothing to STA, so the
written width is never less than the ramp. At 0.5 ns and 1.5 ns that floor is the figure, as in the kit.

Each constraint is a bisection for the least offset at which the cell works, at every point of the
committed constraint index, which holds the kit's 3 related by 3 constrained slews (3 slews for the
pulse) and the slews that refinement added between them (section Grid). The interval runs from minus to
plus both ramps and 1 ns (from 0 to twice the ramp and 2 ns for the pulse). The far end is run first, so
that setup has its reference delay. A search at a point of the kit's index then runs the near end and
halves the interval 14 times, which leaves under 1 ps of the widest interval. A search at a point between
searched ones is seeded instead. It first runs the two ends of a bracket around the value that linear
interpolation of the searched points gives, 5 ps and a tenth of the spread of the points it interpolates
between either side (the two on a line of the grid, or the four corners of a cell). Where the bracket
misses the limit it falls back to the near end of the interval, and it halves until its interval is as
narrow as an unseeded search's would be. The committed index is searched in the order of the refinement
passes that made it, so each point is seeded from the points of earlier passes, and the midpoints from
the whole table. A search whose interval does not bracket the limit stops the build, and the limit
written is the working end. Every search's step runs together in shared decks of up to ten runs, so the
models load once per deck. Setup, hold and pulse are run at the smallest load of the D to Q grid.

The EM table, ``max_capacitance`` and the per-layer record of Q come from the D to Q arc, on the strap
netlist as for the other cells, so the table's ``related_pin`` is D. At the fastest slew the two arcs
carry the same current within 0.5%, but at slow slews SLEEP_B reaches the output stage through two
inverters and switches it faster. The design review found 9% to 12% more squared charge a toggle for
SLEEP_B to Q at 1.5 ns and 23.6 fF, so a toggle driven by the enable may use up to 1.77 times less than
the D table allows (at 0.5 fF). The table with ``related_pin`` SLEEP_B is not built yet and stands on the
pending list. The ``direct`` bench plays back arcs that toggle one input only, so the SLEEP_B to Q
current figures of both records are not played back either.

Parts not built yet
-------------------

This rule comes from the design review (DR14) and binds the part when it is built.

* Verdicts. The budget gives an input slew range for each pin, and the whole slew index where it gives
  none. The verdict takes the lowest EM rate in that range at the budgeted load.
