Design review
=============

This table records the review of the bremlim plan (the bremlim architecture) against the bremlim specification.
Each finding came with a case that fails under the plan as first written, and the plan was changed as the fix column says.
DR1 to DR12 were checked against the kit files and a timing run. DR13 to DR15 came from a second review that only read the plan. Nothing was simulated for them, so no run has confirmed their figures yet. DR21 to DR24 came from a review of the change to the CI budget, which read the specification, the architecture, the change, signoff's help and the project as it had landed. DR16 to DR20 came from a review of the characterisation as built (the bremlim architecture together with the note on characterisation), which read the kit's Liberty and LEF files and ran one script to count via positions, and no simulation. DR25 to DR29 came from a review of the output strap as built (the specification, the architecture and the notes on the filament solver and the output strap), which ran Magic, KLayout, ngspice and numpy on the kit files and read no project code. DR30 to DR36 came from a review of the change to the EM tables (the specification, the note on EM limits and the section on toggle currents of the note on the filament solver), which ran small numpy models of a bar, an edge and an interpolated curve, and no ngspice. DR30 is the change itself, found while building it, and DR37 was found by the first run of the ``strap`` bench. DR38 to DR42 came from a review of the change for the other three combinational cells (the specification and the change only), which ran ngspice on the kit SPICE of ``clkinvkapwr_16``, KLayout on the kit layout and small numpy sums, and read no project code. DR43 to DR47 came from a review of the change to build units with stamps and a sampled CI (the specification and the whole plan as changed), which read them and the project and ran nothing. DR48 to DR53 came from a review of the latch's characterisation (the specification, the architecture, the note on characterisation with its new section on the latch, and signoff's help), which ran ngspice on the kit SPICE of ``inputisolatch_1`` at the smallest load and read no project code. DR54 to DR58 came from a review of crossing insertion in the EM refinement (the specification, the note on EM limits and the crease functions of ``emtable.py`` with their test), which ran the refinement on made-up surfaces with numpy and no ngspice. DR59 and DR60 are the two repairs of the issue "Energy from the steady state, and EM tables through their creases" themselves, found by runs made outside the project. DR61 to DR68 came from a review of the energy from the steady state (the specification and the note's sections Measurements and Energy from the steady state only), which ran ngspice on the kit SPICE of ``isobufsrc_16``, ``isobufsrc_4``, ``inputiso1p_1``, ``clkinvkapwr_16`` and ``inputisolatch_1`` and OpenSTA on a made-up library, and read no project code. DR73 came from a review of the second release and the package layout (the specification and the whole plan as changed), which ran four short ngspice jobs and read the signoff command's help. It reported five findings, of which four were taken and one was checked false. Only DR73 is in this table so far, because the others belong to the leakage definition, the budget of the second release, the hot corners and the hdll twins, which are not built yet.

Where the covering column says "not built yet", the fix exists only in the design and the item stands on the pending list under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - DR1
     - Starting ngspice once per grid point loads the device models every time. The whole ``tt`` library section costs about 9 s of CPU to load, and even at 0.7 s a run the 1,960 grid runs, 1,440 midpoint runs and 1,440 bisection steps overrun the 60-minute CI limit on 2 cores.
     - blocks a requirement
     - Decks include the per-file model set that signoff's own decks use (about 0.5 s to load). One deck covers an arc and pass and loops over its points in ``.control``, and constraint bisection runs inside the deck from the shipped value down to 1 ps. Seven ``clkinvkapwr_16`` transients took 1.15 s in one process. See bremlim architecture, sections Runner and Budget.
     - The timed run of ``python -m bremlim characterise``, which prints decks, points and CPU seconds, recorded in the report "Characterisation budget".
   * - DR2
     - For ``inputiso1p_1`` at 0.165 pF the li1 average limit allows about 850 MHz, but its transition window of about 10 ns caps toggling above 50 MHz. With that cap written into ``em_max_toggle_rate`` every entry becomes a switching limit, and the ``strap`` bench run at it sees about 6% of the density limit, outside its 5% bound.
     - blocks a requirement
     - ``em_max_toggle_rate`` holds the EM rate only. The switching limit is reported separately in the per-layer record and on the datasheet. Where it is the lower of the two, the ``strap`` bench runs at the switching limit and scales the expected density.
     - Not built yet. Issue 5 (EM tables), pending row ``bremlim:em:tables``, with a unit test at a point whose switching limit is below its EM rate and such a point in the ``strap`` bench.
   * - DR3
     - On ``clkinvkapwr_16`` near 0.14 pF the RMS limit binds on the 0.01 ns slew row at a load about three times smaller than on the 1.5 ns row. Reading ``max_capacitance`` from the largest slew alone writes a load about three times too high.
     - wrong results
     - ``max_capacitance`` is the smallest crossing over every slew row (bremlim architecture, section Toggle rate and load limit).
     - Not built yet. Issue 5 (EM tables), pending row ``bremlim:em:tables``, with a test on unequal slew rows in both orders.
   * - DR4
     - The shipped load axis grows about four times a step (0.574 to 2.351 pF). The allowed rate falls as 1/C, so a linear read at the midpoint is 58% high, and a ``max_capacitance`` read from the table can be 58% above the safe load.
     - wrong results
     - EM tables use their own template with load steps of at most 1.5 times, and every midpoint is checked against a fresh strap run to 2%. ``max_capacitance`` is found by bisection on fresh runs, and the ``strap`` bench has points off the grid on both axes.
     - Not built yet. Issue 5 (EM tables), pending row ``bremlim:em:tables``, with the midpoint check on every EM table and the off-grid ``strap`` bench points.
   * - DR5
     - In ``inputisolatch_1`` the SLEEP_B to Q arc with D at 1 starts from whatever Q the operating point settles on. If Q is already 1 there is no edge, and a start near mid-rail gives a false delay. Hold-state leakage and the setup and hold searches share the gap.
     - blocks a requirement
     - Each latch deck first writes the opposite value, then checks that Q sits at the expected rail before the measured edge and fails the run if it does not (bremlim architecture, section Measurements).
     - ``tests/test_latch.py``: a run whose write phase leaves Q at the wrong rail fails from each stored value, naming the stored value and the voltage, and the rail check at 10% of the supply just inside and just past its limit. Every latch deck of ``make libraries`` runs the check.
   * - DR6
     - KLayout's default decomposition of the ``clkinvkapwr_16`` Y net leaves a li1 sliver 6.43 um long and 0.04 um wide. Taken as a bar along its length it puts about 2.1 kohm across the fingers' current path, or a cross-section a fifth of the rail's, and makes a false worst bar with a rate 5 to 25 times too low.
     - wrong results
     - Polygons are cut into horizontal trapezoids along the current, pieces under 0.17 um wide are merged into a neighbour, and a run stops if a narrower bar is left. The DC resistance of every net must be within 10% of Magic's ``extresist`` (bremlim architecture, section Output strap).
     - ``tests/test_layout.py`` (the sliver of the default decomposition is merged) and ``tests/test_strap_record.py`` (the strap that the EM runs simulate on ``clkinvkapwr_16``, with every bar named as in its record ``CELL.em.json``, has no li1 bar under 0.17 um). The 10% bound against Magic holds on one cell (DR28).
   * - DR7
     - The 125 C corners of the next release would reuse limits that hold at Tj = 90 C. Black's equation puts the allowed average density at 125 C between 2.7 and 3.5 times lower.
     - wrong results
     - The EM evaluation stops at any corner hotter than the limit's ``tj_c`` unless the limit file supplies a temperature rule with its own source. Until then the 125 C EM tables stay pending.
     - Not built yet. Issue 5 (EM tables), pending row ``bremlim:em:tables``, with tests at ``tj_c`` just under and just over the corner temperature.
   * - DR8
     - Transforming each point over its own window gives every point different harmonic frequencies. That is about 24,000 loop solves for ``isobufsrc_16``, and the budget had no line for them.
     - degrades
     - Each cell uses one record length and sample step, so the transfer is solved once per harmonic (about 500 for ``isobufsrc_16``) and reused at every point. The budget now has a line for the solves.
     - Not built yet. Issue 5 (EM tables), pending row ``bremlim:em:tables``, with the solve time in the timed run and a test that one point's filament currents agree between its own transform and the shared one.
   * - DR9
     - The planted fault that halves the strap width changes the table and the ``strap`` bench together, since both read the same geometry. The bench still passes and the fault goes uncaught.
     - blocks a requirement
     - The fault entry names the DC resistance comparison against Magic, run in a light build (bremlim architecture, section Faults).
     - Not built yet. Issue 4 (strap), pending row ``bremlim:faults:strap_width_halved``, caught by the signoff faults check on that entry.
   * - DR10
     - At the last shipped load of ``isobufsrc_4`` (0.2545 pF) with a 1.5 ns input, the A to X rise slew is 1.347 ns in our plain run and 1.477 ns in the kit. The 1.5 ns crossing that sets the slew term of ``max_capacitance`` then lies off the grid and is lost or clamped.
     - wrong results
     - The load axis is extended past the shipped ``max_capacitance`` until the output slew at the largest input slew passes ``default_max_transition``. A term that the grid does not bracket fails the run.
     - ``tests/test_characterise.py`` on the load-axis extension, with the crossing inside the grid, just past its end and never reached (which must fail). The written plain library carries the extended load axis.
   * - DR11
     - Scaling met1's RMS figure (6.1 mA/um) to li1 by density gives 1.74 mA/um, at which li1 (12.8 ohm/sq) heats 8.4 times more per unit area than met1 does at its own limit. A 0.17 um li1 bar then gets an RMS bound of 393 MHz, where equal heating gives 47 MHz.
     - wrong results
     - The li1 RMS stand-in is 0.60 mA/um, chosen for equal heating per area, and the limit file states that reason (bremlim architecture, section Limit file).
     - Not built yet. Issue 5 (EM tables), pending row ``bremlim:em:tables``, with a unit test of the conversion against the hand figure.
   * - DR12
     - ``check`` was to print each layer's worst segment, density, limit and source from the Liberty file, which keeps only the least layer figure. The verdict tests and the planted layer-pick fault need figures per layer.
     - blocks a requirement
     - A per-pin, per-layer record is written beside each Liberty file. ``check`` reads both and fails when a table entry is not the least layer figure of the record.
     - Not built yet. Issue 5 (EM tables), pending row ``bremlim:em:tables``, with verdict tests on the record that include the planted layer-pick fault.
   * - DR13
     - The pin access search tries only the centres of the pin's LEF rectangles. On ``isobufsrc_16`` the drain ports spread along the 13.5 um li1 strap, and a via at the centre of a long rectangle splits the current in two, while a router can land near one end and put almost all of it in the adjoining bar. The RMS density then doubles and the allowed rate is about a quarter of the tabled one. The pick also ranks by current instead of density, so 1.0 mA in a 0.34 um bar (2.9 mA/um) wins over 0.8 mA in a 0.17 um bar (4.7 mA/um). Table, record and ``strap`` bench share the via position, so no check sees it.
     - wrong results
     - Every legal via position (every track point and every rectangle's centre and long-side ends where the via fits) is judged by the least allowed toggle rate over its bars and cuts. The drain currents come from strap runs at the middle of each arc's timing grid at a provisional position, split over each position's bars by a DC solve. Conductors below a millionth of the largest charge take no part, rates within a relative 1e-6 tie and the next-lowest conductor decides, and remaining ties go to the least x, then the least y.
     - ``tests/test_access.py`` (the pick with unequal rates in both orders, an end track below a centre, ties to round-off, rates moved by 1e-9 either way, a stub below and above the negligible share) and ``tests/test_access_cell.py`` (the pick of ``inputiso1p_1`` from its real runs in both orders) and the positions with their rates in each ``CELL.em.json``. The report "The five combinational cells" gives the rate at the pick next to the rectangle centres.
   * - DR14
     - ``check`` takes a toggle rate and a load for each pin but no input slew, while the EM rate is tabled against slew and load. At the budgeted load the fastest slew row may allow f0 and the slowest 3 f0. A budget of 2 f0 then passes when the check reads the slow or a nominal slew, yet a pin driven by a fast edge runs at twice its limit.
     - blocks a requirement
     - The budget gives each pin an input slew range, which is the whole slew index when none is given, and the verdict uses the lowest EM rate within that range.
     - Not built yet (verdicts). Pending row ``bremlim:verdict:command``, with a test where the slowest row passes and the fastest fails.
   * - DR15
     - ``inputisolatch_1`` stores Q = 0 and D rises after SLEEP_B falls. When hold is met Q makes no edge, so a search on delay growth can only find where the new D is still captured, which is the setup limit. Written as hold it gives hold = -setup, and a D edge slightly later passes the written hold yet lets Q flip late or hang.
     - wrong results
     - Delay growth is used for setup only. Hold is searched as the earliest D change after which Q keeps its stored value to the end of the run, within a stated disturbance limit.
     - ``tests/test_latch.py``: a real hold search of ``inputisolatch_1`` (D falling, 10 ps slews) ends below zero where Q never leaves its rail, and the setup search at the same point ends above zero; a second run works at each limit and fails 5 ps short of it; the hold judge just inside and just past the 10% disturbance limit.
   * - DR16
     - Each run of an arc holds one rising and one falling input edge. For ``inputisolatch_1`` SLEEP_B to Q (a ``rising_edge`` arc with both ``cell_rise`` and ``cell_fall``) the falling enable edge closes the latch and Q does not move, so the second half has no output crossing, the run fails and the arc drops out. A Q rise and a Q fall need opposite D values, and a 50 ps start leaves no room for the write phase of DR5.
     - blocks a requirement
     - Latch enable arcs get two rising SLEEP_B edges per run with D changed while SLEEP_B is low and a write phase before each, and only the rising edges are measured.
     - ``tests/test_latch.py`` (both opening edges are measured in one run, and a run with a wrong stored value fails), and signoff's ``arcs`` check of the SLEEP_B to Q tables in both libraries.
   * - DR17
     - Trying every legal via position (DR13) means 48 on-grid positions over the six pins, not six. Running the full strap grid at each one costs about 40,000 strap runs (96 CPU minutes) and takes CI past 60 minutes on 2 cores. On ``clkinvkapwr_16`` Y, 19 of the 21 rectangles that can hold a cut have no on-grid position, so the track grid alone misses most of the pin.
     - blocks a requirement
     - Changed: one position is run, the one with the lowest rate on real drain currents (DR13), since the full grid at two positions would pass the CI budget. The positions off the track grid are judged with the rest.
     - ``tests/test_access.py``. The pick rests on one point an arc; the ranking at other points is not checked.
   * - DR18
     - Internal energy took the load's C V^2 off the output rising edge only, while the kit's tables take half of it off each edge, as Liberty's switching power assumes. At ``isobufsrc_4`` SLEEP to X with 0.2545 pF the kit gives 0.433 and -0.395 pJ, and our split would give about 0.02 pJ on each edge by the review's estimate. The sum of both edges agreed.
     - wrong results
     - Half of C V^2 now comes off each edge. The sum that signoff compares is unchanged.
     - ``tests/test_characterise.py`` (charge per toggle case) checks the falling edge at -C V^2 / 2 and the rising edge at +C V^2 / 2 within 15% at the largest load of ``isobufsrc_4`` A to X. The plain library of ``make sample`` is written with it.
   * - DR19
     - Leakage is an operating point per input state, but with SLEEP_B low the operating point does not decide the stored Q of ``inputisolatch_1``. The kit gives 0.00348 and 0.01017 nW for the two stored values at D low, so one state of each pair is wrong by about three times, or far more where Q settles between the rails.
     - wrong results
     - Each stored state is set up by a short write phase (or ``.ic`` on the storage nodes), Q is checked at its rail, and the supply current is read at the end.
     - Built with a write phase from the other value and a 1 ms hold, with Q checked at its rail at the end. ``tests/test_latch.py`` runs the two stored values at D low and a state that is never written, which must fail. Report "The isolation latch against the kit" gives every state beside the kit's.
   * - DR20
     - Sizing both halves of a record from the first edge's transition cuts the slower edge short. At ``isobufsrc_4`` SLEEP to X, 0.01 ns and 0.2545 pF the fall takes 0.304 ns and the rise 1.481 ns, so a half sized from the fall leaves about 1.8% of the rise's peak current flowing at its end, loses charge and takes a tail current for leakage.
     - wrong results
     - No change was needed. Both halves are sized from the larger of the rise and fall transitions of the arc, extrapolated past the shipped loads, and a window whose current never settles stops the run.
     - ``tests/test_characterise.py`` (``estimate_transition`` takes the larger edge, in both orders), and the measurement tests of a window that never settles.
   * - DR21
     - CI builds a sample library of two cells and compares it with a committed library of six. signoff's ``rebuilt`` compares the library's groups first, finds six cells against two and fails without comparing a figure.
     - blocks a requirement
     - Built, then replaced by build units (DR43 to DR47): each unit file holds one cell, CI rebuilds the sampled units and ``rebuilt`` compares each of their files with the committed one, so whole is compared with whole.
     - ``signoff run`` on both configurations in ``.ci/run`` with ``rebuilt`` passing on every file of the sampled units. ``tests/test_grids.py`` (a grid file with an arc missing, a changed netlist, a load axis short of the slew limit, a sampled midpoint miss, a real arc thinned back to its shipped index).
   * - DR22
     - The ``direct`` bench row of a cell outside a sample reads that cell's record, which a sample run never writes, so the bench exits non-zero. The ``strap`` bench, ``check`` and the mapped design lose their inputs the same way.
     - blocks a requirement
     - Every cell's records are committed with its unit and put in place by ``assemble`` on every CI run (DR45).
     - The ``direct`` benches of all five cells in the plain configuration and of the four with an EM table in the extracted one, and their ``strap`` benches, in ``.ci/run``.
   * - DR23
     - A change to the ``max_capacitance`` search passes CI when only sampled cells are rebuilt, since signoff does not simulate ``max_capacitance``, and a committed library keeps a value about three times too high until the next whole build.
     - wrong results
     - Every committed unit carries a stamp that hashes the source of the modules its build imports, ``emtable.py`` among them, so a change to the search moves every extracted stamp and ``make stamps`` stops CI until ``make libraries`` has rewritten the units.
     - ``make stamps`` in every CI run, and ``tests/test_stamp.py`` (an edit of ``em.py`` moves every extracted stamp).
   * - DR24
     - The plan's total passed the 30-minute switch at the first release, and the strap row was priced at half the measured cost of a point without DR17's two via positions.
     - degrades
     - The budget is rebuilt from the measured 0.27 s a point and a speed-up of 1.7 on two workers. Each issue that adds cells times ``.ci/run`` held to two cores.
     - ``.ci/run`` held to two cores: 13 min 30 s on commit 4c8b984 with two cells (report "Libraries against the kit's tables"), and 58 min 53 s on commit 15b5809 with five cells on the committed grids and sampled midpoint checks (report "Characterisation budget").
   * - DR25
     - The DC screen of the pin access gives each edge the same total current and scores a position by one bar. On ``inputiso1p_1`` the 0.315 um middle piece carries a whole edge at every one of the six positions, so all tie, and the first (y 0.51) leaves the larger fall current out of it. With the review's run at 165 fF the middle piece then allows 1.66 GHz, where a via at y 1.19 or above puts the fall in it and allows 1.09 GHz. The drive-width shares are also wrong where each arc drives part of the fingers (``isobufsrc_16`` A to X falls through the left eight only).
     - wrong results
     - A bar now scores the sum of its rise and fall currents, which changes the pick on ``isobufsrc_16`` and ``clkbufkapwr_8``. Ties and shares stay as they are: the pick by allowed toggle rate on real drain currents, at the worst two positions (DR13, DR17), comes with the EM tables.
     - ``tests/test_strap.py`` (screen in both orders), and the pick by allowed rate on real drain currents, ``tests/test_access.py`` (DR13).
   * - DR26
     - The technology LEF gives licon no resistance, and the solver took cut resistance from the LEF with one conductivity a layer, so a licon bar could not be loaded, or one figure would be 3.2 times off on one diffusion type.
     - blocks a requirement
     - Already built: two cut layers ``licon_ndiff`` and ``licon_pdiff`` carry Magic's contact figures (185 and 585 ohm a cut) with that source, and the note on the filament solver says so.
     - ``tests/test_layout.py`` (all six straps load and solve), ``tests/test_peec.py`` (stack fields).
   * - DR27
     - One strap netlist path a cell, ``build/strap/CELL.spice``, but DR17 runs EM at two via positions. A deck rendered for the first position and run after the second is written would simulate the second under the first's cache key.
     - wrong results
     - One position is written, so one path serves. The probe runs at the provisional position and the grid runs at the pick include different files, and the cache key hashes the included text.
     - Not needed while one position is written; the deck cache key hashes the strap file as included.
   * - DR28
     - The 10% bound against Magic holds on ``clkinvkapwr_16`` only. Our bars read up to 24% above a 2-D solve of the same li1 and Magic up to 29% below it (report "Strap resistance against Magic and a 2-D solve"), so the halved-width fault is caught on one cell of six. The 2-D solve first ran on a 0.01 um grid, which moves a 0.17 um finger edge by 5 nm.
     - degrades
     - The 2-D solve now runs on the 5 nm drawn grid and stands as the second reference in the report. The bound against Magic is kept as designed, and the cells that miss it are listed. The bar model's missing spread into the finger tops is not fixed.
     - ``tests/test_strap_resistance.py``, ``tests/test_sheet.py``. Pending row ``bremlim:strap:magic_resistance``.
   * - DR29
     - No check compared a bar current with an independent figure. The via check holds by Kirchhoff's law whatever the assignment, and the delay check sees only series resistance, so a swap of the A and SLEEP devices between the halves of ``isobufsrc_16`` would pass both.
     - degrades
     - The devices KLayout assigns to each drain are compared with Magic's own extraction, by the gate nets that hang from Magic's node under the drain.
     - ``tests/test_strap_resistance.py`` (drain assignment on the four cells where Magic has such nodes). ``inputiso1p_1`` and ``inputisolatch_1`` are not compared.
   * - DR30
     - One record per cell (DR8) needs 80,930 samples on the EM grid of ``isobufsrc_4``, past the 65,536 a record holds, and one edge alone can need 94,339: a 10 ps input ramp kicks the drains through the gate overlap for about a picosecond. The midpoint check of every EM point on every build is three strap runs a grid point, about 70 CPU minutes for the first two cells at 1.1 s a run.
     - blocks a requirement
     - The DC split is applied at ngspice's samples and only T(f) minus T(0) goes through an FFT on a record per edge, from a spline of the transfer (82 solves a cell). ``make refine-em`` checks every midpoint and commits the grid, and every build runs that grid with a fixed sample of midpoints.
     - ``tests/test_em_tables.py`` (split against a record that resolves every edge, within 1e-3), ``tests/test_crowding.py`` (spline against direct solves, split against the shared record), ``tests/test_emtable.py`` (sample, grid file).
   * - DR31
     - With the four other cells built, the EM grids and midpoint samples of the six cells' 20 arcs need 55 to 73 minutes on two cores before bisection, timing runs, benches and signoff, past the 60-minute bound.
     - blocks a requirement
     - CI builds every EM grid on committed axes and checks midpoints on the fixed sample only. The strap runs lost their ``K`` lines and take a coarser largest step (DR38).
     - ``.ci/run`` held to two cores, 58 min 53 s with five cells (DR38).
   * - DR32
     - The ``strap`` bench compared each bar with its own limit. Where a cut or a filament binds, the worst bar lands short of its limit on a correct table (a cut at 0.72 of the bar's rate leaves the bar at 0.85 of its RMS limit), and the bench reads 15% off.
     - blocks a requirement
     - The bench measures every bar and cut of the strap, each cut against its figure per cut, and takes the worst share of a limit over all of them. A filament that binds by crowding would still leave its bar short. On these straps the filaments of a bar share its current by area up to 1.7e-3 at 10 GHz, so a binding filament sits within rounding of its bar.
     - ``tests/test_bench.py`` (worst share in both orders, a cut's RMS not judged), the ``strap`` rows of ``signoff/lpflow_extracted.toml``.
   * - DR33
     - The note on EM limits named no check of a halved strap width. Table and bench both read the halved geometry, so the bench lands at 0%.
     - blocks a requirement
     - Already covered: the planted halved width is caught by the DC resistance against Magic's extresist (DR9), on ``clkinvkapwr_16`` only (DR28).
     - signoff ``faults`` entry ``strap_width_halved``, ``tests/test_strap_resistance.py``.
   * - DR34
     - Linear interpolation of a rate that falls as C^-1.2 lies above the curve between grid points. A refined 1.25 step passes the 2% midpoint gate yet reads 1.65% high at 1.126 times its lower load, so a verdict there passes a layer 1.5% past its limit.
     - wrong results
     - Not fixed in the table, since Liberty readers interpolate linearly and the 2% gate bounds the error. The ``check`` command, when built, reads the record's grid points and interpolates log rate against log load.
     - Pending row ``bremlim:verdict:command``.
   * - DR35
     - The note claimed T(f) minus T(0) stays under 1e-4 of the DC split up to 10 THz. The review's own filament model of a met1 bar gives 1.8e-3 at 1 GHz, and a synthetic kick came out 17% low on its corner filament.
     - wrong results
     - The claim is replaced by the solver's own figures on the straps (1.7e-4 at 1 GHz, 0.17 at 1 THz) and a comparison with a record that resolves every edge (within 7e-4 in q, s and peak at four points). Our filaments are graded for 10 GHz, so crowding at the kick's own frequencies is not resolved, and the note says so.
     - ``tests/test_em_tables.py`` (split against the resolving record).
   * - DR36
     - A committed EM grid goes stale without notice when the limit file or a strap netlist changes, since the sample checks about 85 of some 840 midpoints an arc.
     - degrades
     - The grid file holds a hash of each cell's strap netlist (comments left out) and the limit file, and a build whose inputs differ fails and names ``make refine-em``. A change of the solver or the measurement code is not in the hash. ``make refine-em`` writes no file while a midpoint still misses after three passes, and names the arcs.
     - ``tests/test_emtable.py`` (input key, garbled grid file).
   * - DR37
     - The filament solve took the drain currents as its only ports, so every drain's charge reached the via in the solve while in the run part of it stays on the net's own capacitance along the strap. At 0.5 fF and a 1.5 ns slew on ``isobufsrc_4`` A to X the binding li1 filament came out 1.4 times its bar's density, and the ``strap`` bench, which measures bars, landed 29% under the expected share at the switching limit.
     - wrong results
     - Every strap node now has a port to the pin, with its current read from the run's bar currents by Kirchhoff's law, so the solve sees the node currents of the run.
     - ``tests/test_em_tables.py`` (a bar's filaments carry its own charge within 0.5%, and at 0.5 fF every bar's least filament rate is within 1% of the bar's), the ``strap`` rows of ``signoff/lpflow_extracted.toml``.
   * - DR38
     - Recomputed from the change's own figures, the EM grids of five cells (four new arcs at about 400 points, 1 to 2.9 s of CPU a point), their bisection and the samples need about 47 minutes on two cores, and with NLDM and signoff the run lands at 61 to 66 minutes (estimate).
     - blocks a requirement
     - The strap netlist lost its ``K`` lines (five to eight times faster on the large straps), the strap runs take a fifth of the output transition as their largest step instead of a twentieth (twice as fast, bar figures within 6.4e-4), and the longest decks start first. The bound is checked by timing ``.ci/run`` on a clean clone held to two cores.
     - ``.ci/run`` on a clean clone held to two cores: 58 min 53 s on commit 15b5809 and 63 min 50 s on commit ba4370d, whose ``strap`` bench still ran ten periods (report "Characterisation budget", section Five cells on two cores). The margin is one minute.
   * - DR39
     - A rail check against the whole output charge with no stated window or pin set fails correct cells: on ``clkinvkapwr_16`` at 0.5 fF VPB supplies 60% of the output charge and VGND sixteen times it, and over a 20% to 80% window KAPWR gives only 60% of it at 2.35 pF.
     - blocks a requirement
     - Already as built: the window is the output current's transition window, from the input ramp's start until the current stays under 0.1% of its peak, and only the ``primary_power`` and ``backup_power`` pins are compared. The related pin must give 95% of the output charge and 95% of what those pins deliver, so no absolute floor is needed.
     - ``tests/test_rails.py`` (bounds just inside and past, a real ``clkbufkapwr_8`` rise, a deck with KAPWR and VPWR swapped), and every rising point of both KAPWR cells in each build.
   * - DR40
     - Leaving cells out until the library median passes depends on the order the cells are tried, and can drop a cell that the library could hold.
     - wrong results
     - No cell is left out: every library median passes with all five cells. The report gives each cell's own median beside the library's.
     - The ``reference`` check of both configurations and the report "The five combinational cells".
   * - DR41
     - The grid hash covered the netlists only, so a change of the deck template would move every table while the committed grids stay unchecked outside the two sampled cells.
     - degrades
     - The NLDM and EM hashes now include the ``arc.sp`` template. The measurement code and the ngspice version are still not hashed (DR36), and signoff's ``arcs`` check stays the only between-point check of the cells outside the sample.
     - ``tests/test_grids.py`` (the key follows the template).
   * - DR42
     - Via positions at rectangle centres and ends may lie under the cell's met1 (on ``clkinvkapwr_16`` the finger centre at (0.70, 2.065) um has its cut under the KAPWR rail), so the EM grid could be built for a via no router can place.
     - degrades
     - Already as built: every position off the track grid passes the same cut-inside-pin and landing clearance test as the track points.
     - ``tests/test_layout.py`` (every candidate of the six cells, on and off the grid, inside the pin and clear of met1).
   * - DR43
     - The stamp hashed the cache keys of every deck, which hold the absolute path of each included netlist, so stamps written in one checkout never equal those recomputed in a clean clone elsewhere. The ``max_capacitance`` bisection decks depend on results and cannot be rendered without ngspice. CI would stop on every landing.
     - blocks a requirement
     - The stamp hashes the unit's inputs by content: the netlists (comments left out), the model files keyed by their path under the kit, the deck templates, the unit's grid entry with its pin access, the limit file, the kit's header and cell, the tool versions and the source of the modules that the unit build imports.
     - ``tests/test_stamp.py`` (two clones in different folders give equal stamps) and ``make stamps`` in every CI run.
   * - DR44
     - The sample row was priced at 14 minutes. With ``isobufsrc_4`` and ``clkbufkapwr_8`` at the measured 0.85 s a strap point on two cores it costs about 22 minutes, and the total passes 55 minutes before the latch.
     - blocks a requirement
     - The sample is chosen by measured cost (``inputiso1p_1`` for the VPWR path, 560 EM points against 1,250) and the design is adopted only after a timed two-core run. The parent's filament figures of each strap point are computed in the workers.
     - ``.ci/run`` on a clean clone of commit 0b69240 held to two cores: 31 min 37 s (report "Characterisation budget", section Build units and the CI sample on two cores).
   * - DR45
     - Only the extracted records were to be committed. The plain ``direct`` bench of a cell outside the sample reads a current record that no CI run writes, exits non-zero, and fails every landing.
     - blocks a requirement
     - The compact current record of every unit is committed in both flavours, and ``assemble`` puts every record where the benches read it.
     - ``tests/test_assemble.py`` (each plain ``direct`` bench finds its record), and the benches of every cell in both signoff runs.
   * - DR46
     - The latch is in the sample but has no grid entry, so the sample step stops every landing. A sampled unit later left out for a miss fails the same way and drops the path it was chosen for.
     - blocks a requirement
     - The sample holds only units with a grid entry and committed files, and ``make stamps`` stops on one that lacks either. The latch joins it when it is built.
     - ``tests/test_stamp.py`` (a sampled unit with no grid entry, a stale, missing and garbled unit file, the committed sample whole).
   * - DR47
     - The stamp hashed the whole package, so an edit to the bench or a report module would force a full ``make libraries`` from a cold cache.
     - degrades
     - Only the modules that ``units.py`` imports, directly or through others, are hashed. ``cli.py``, the benches, the reports, the pending list, ``assemble.py`` and ``unitcheck.py`` are not.
     - ``tests/test_stamp.py`` (an edit of ``bench.py`` leaves every stamp, an edit of ``em.py`` moves every extracted stamp).
   * - DR48
     - ``min_pulse_width`` passed any pulse after which Q ends at the new value, from a width of zero. At 1.5 ns the search gave 1.135 ns (writing 0), a pulse whose top is 0.82 V and never crosses the 0.9 V threshold, so STA cannot time it, and Q came 1.34 ns after the opening edge against 0.282 ns after a full pulse.
     - wrong results
     - The written width is never less than the ramp's own length (at 0.5 ns and 1.5 ns that floor is the figure, as in the kit), and a pass now also needs Q's delay from the opening edge within ``violation_delay_degrade_pct`` of the longest pulse's.
     - ``tests/test_latch.py`` (the wider of the two written values in either order, the ramp's floor, and the judge's delay limit), and signoff's ``pulse`` item in both runs.
   * - DR49
     - The EM table of Q comes from D to Q as the latch's fastest toggles, which holds at 0.01 ns only. At 1.5 ns and 23.6 fF SLEEP_B to Q carries 9% (rise) and 12% (fall) more squared charge a toggle, and at 0.5 fF a toggle driven by SLEEP_B may use 1.77 times less than the D table allows.
     - wrong results
     - None in this change. The table is written with ``related_pin`` D, as the issue asks, the note on characterisation states where it does not serve, and the table of SLEEP_B stands on the pending list.
     - Pending row ``bremlim:em:latch_enable_table``.
   * - DR50
     - Where the cell still works 30% short of a written setup or hold (setup of D falling at 1.5 and 0.01 ns works at 27.1 ps against 38.8 ps written, hold near zero has little margin, and 0.7 times a negative hold is a later data edge), signoff's ``arcs`` check could find the limit too loose.
     - blocks a requirement, if signoff judged so
     - None needed. Signoff's point short of the limit is the written value less the largest of 30% of its size, a tenth of a delay, 5% of the ramp and 2 ps, so it is always an earlier data edge, and it asks there for a disturbance or a push-out of more than 1%, which our 10% criteria exceed.
     - signoff's ``setup``, ``hold`` and ``pulse`` items of the latch pass in both runs (for example, plain hold of D rising at 0.5 and 0.01 ns: 163 ps written, works at 171.2 ps, disturbed at 114.1 ps).
   * - DR51
     - With the trapezoidal method the 1 ms leakage hold rang after the 10 ps write edges (Q by 0.05 V about its rail, VPWR by 12.7 uA) and the rail check alone still passed.
     - wrong results
     - The latch deck integrates with gear, as every deck does, and a leakage run now fails unless each supply current lies within 1% of its value at half the hold and a powered supply delivers it.
     - ``tests/test_latch.py`` (a current just inside and just past 1% in both directions, and a supply taking current).
   * - DR52
     - At ngspice's default gmin the latch's six states leak 17.5 to 18.2 pA, at gmin 1e-15 4.1 to 4.6 pA, so gmin sets the figure and hides the kit's threefold difference between the two stored values.
     - degrades
     - None in this change. Leakage is taken at signoff's configured gmin for every cell (bremlim architecture, section Measurements), which signoff's items compare with; report "The isolation latch against the kit" gives our ratio and the VPWR current beside the kit's.
     - Report "The isolation latch against the kit", section Leakage of each stored state.
   * - DR53
     - The architecture's model include set leaves ``corner_factor``, ``process_mc_factor`` and ``mismatch_factor`` undefined, and ngspice stops on it.
     - blocks a requirement
     - Already as built: ``bremlim/decks/models.sp`` sets the three to 1 ahead of the includes.
     - Every deck of ``make libraries``.
   * - DR54
     - A crossing replaced the midpoint of its interval in every row, so a crossing near one end left the curvature of the rest unhalved. On one load interval from 1 to 2.5 with terms C^-1.2 and C^-0.5 meeting at 0.06 of it, midpoint halving ended at 1.93% and crossings at 2.88%, and a copy of the ``clkinvkapwr_16`` case failed ``make refine``.
     - blocks a requirement
     - The midpoint is still added unless a crossing lies within a quarter of the interval of it.
     - ``tests/test_em_crease.py`` (a crossing near an end keeps the midpoint, one near the middle replaces it).
   * - DR55
     - Every missed row added its own crossing 5% of an interval apart, a whole column each, so a grid grew to 2,638 runs where halving took 1,125 at the same 1.65% worst miss.
     - degrades
     - Crossings are at least 10% of the interval (in log) from an end and from each other.
     - ``tests/test_em_crease.py`` (close crossings, the margin just inside and just past at both ends).
   * - DR56
     - A centre added its crossing on both axes even where its miss came from curvature along the other, and pass 3 added 1.807365 fF beside 1.808136 fF.
     - degrades
     - No point is added within 1% in ratio of an end of its interval or of a crossing already taken.
     - ``tests/test_em_crease.py`` (no point within 1% of an end).
   * - DR57
     - Where a third term binds between the two that bind the ends (log slopes -0.2, -1 and -3 over 1 to 2.5), the crossing of the outer two lay where the third binds, on no crease, and the miss after three passes was 10.1% against 1.6% for halving.
     - degrades
     - No crossing is taken where a third term lies below both at the crossing (by more than a share of 1e-6); the midpoint is added instead.
     - ``tests/test_em_crease.py`` (a third term at the crossing, and the same term moved away).
   * - DR58
     - The crossings of one interval were taken greedily in order of miss, so a miss changed by 1e-15 changed the grid (one load at 1.26576 against two at 1.23114 and 1.30134).
     - degrades
     - The crossings of an interval are taken from the lowest fraction up, whatever the order of the misses.
     - ``tests/test_em_crease.py`` (close crossings given in two orders).
   * - DR59
     - The EM rate of ``clkinvkapwr_16`` (extracted) is the least of smooth terms, and near 79 ps and 1.83 fF the binding conductor and limit side switch from ``li1_16_0`` RMS to ``li1_19_1`` average along a diagonal crease that a tensor grid cannot follow. Three passes of midpoint halving left 3.2%, and the cell was left out of the extracted library.
     - blocks a requirement
     - Crossing insertion (DR54 to DR58), with up to four passes. ``make refine`` of the cell ended at 35 slews by 77 loads with a worst midpoint of 2.00%, and the cell is back in the library with its EM table, ``max_capacitance``, record and benches.
     - ``tests/test_em_crease.py`` (the made-up crease: midpoints still miss after three passes, crossings come within 2%); ``make libraries``, which checks every EM midpoint of every cell; the dense check of 15 slews by 15 loads through one crease junction in the report "EM table through a crease" (``make crease-report``).
   * - DR60
     - The energy of a falling input edge came from the second half of a run whose input had risen half a run earlier, so a node that only subthreshold conduction moves had not reached the state that the ``when`` and its leakage describe. ``isobufsrc_16`` SLEEP with A low: fall +20.54 fJ against +30.75 fJ from signoff's run of each edge from its DC state, rise plus fall 0.006 fJ against 10.23 fJ (plain, 10 ps, 0.5 fF).
     - blocks a requirement
     - Every energy starts from the steady state of its start state: a falling-first run from the DC operating point for combinational cells and the latch's open arc, and the state held for 1 ms with a step guide for the latch's stored states (note "Characterisation", section Energy from the steady state). The energy past each window is measured and listed.
     - ``tests/test_input_energy.py`` (each edge within 5% of a run that holds the start state for 1 ms and integrates each supply on its own; swapped, doubled and half edges fail; rise plus fall within a factor of 1.35); ``tests/test_characterise.py`` (the falling-first run); ``tests/test_settling.py``; signoff's rough energy items in both runs.
   * - DR61
     - The note did not say which supplies an energy integrates. ``clkinvkapwr_16`` draws from KAPWR alone and VPWR carries none of its charge (a VPWR-only Y rise came out at -32.4 fJ against +134.6 fJ from KAPWR at 20 fF), and in ``isobufsrc_16`` 30.0 of the 32.4 fJ of SLEEP's fall flows through VPB.
     - blocks a requirement
     - Already as built: every energy sums each supply at a positive voltage (VPWR or KAPWR, and VPB). The note now says so.
     - ``tests/test_input_energy.py`` (``clkinvkapwr_16`` Y from A, each edge against a held run that integrates each of the cell's supplies, KAPWR among them).
   * - DR62
     - The note named no integration method. After a 1 ms hold at 20 us steps the trapezoidal rule gave -346 fJ for SLEEP's fall on ``isobufsrc_16`` where gear gave +30.8 fJ, and the supply current rang by 1.38 uA in a 10 ms run.
     - blocks a requirement
     - Already as built: every deck uses gear with ``trtol=1``, the test's held runs too. The note now says so.
     - The settling rule of each long run (a current still moving fails the build).
   * - DR63
     - The step guide was validated with the hold cut to 5 ns, where the first steps into the ramp are short anyway (0.1% there), while after the full hold an unguided run lost 4%.
     - degrades
     - Validated after the full hold: SLEEP_B falling with D low, a latch state with a single operating point, lay within 0.25% of a run from that operating point at 0.2 ps steps; the held run of ``isobufsrc_16`` SLEEP's fall within 0.2% of the table from the DC state.
     - ``tests/test_input_energy.py``; the run of the latch recorded in the comment of ``latch.py`` and the note.
   * - DR64
     - The reviewer's held reference for SLEEP's fall on ``isobufsrc_16`` gave 30.84 fJ against the table's 32.38 fJ (4.8%, inside the 5% tolerance by little), with the node at 1.773 V after a 1 ms hold.
     - degrades
     - The test's held run starts at the DC operating point, integrates with ``trtol=1`` and a step guide, and gave 32.31 fJ (0.2% from the table).
     - ``tests/test_input_energy.py`` (its error is printed when it fails).
   * - DR65
     - A factor of 1.35 on the sum of two edges of opposite sign contradicts 5% on each edge: ``isobufsrc_4`` SLEEP (-11.92 and +12.95 fJ) with 4% on each edge in opposite directions puts the sum 1.95 times off.
     - degrades
     - Kept: the factor is signoff's rough item, which the issue asks the table to meet, and the test applies it to the pins it holds, whose sums are not near zero except ``inputiso1p_1`` A (-0.52 and +0.78 fJ). A pin that misses it would stand as a listed miss.
     - ``tests/test_input_energy.py`` (the sum against the held runs' sum).
   * - DR66
     - The tail rule did not say how signs count: ``inputiso1p_1`` A rise has a tail of +0.112 fJ on an edge of -0.52 fJ.
     - cosmetic
     - Shares are taken in magnitude, as built, and the note says so.
     - ``tests/test_settling.py`` (negative edge, negative tail, both negative).
   * - DR67
     - An output edge's window ends with the output current, while internal nodes go on drawing supply current: ``isobufsrc_4`` SLEEP to X fall at 10 ps misses 0.76 fJ of a -2.58 fJ edge in the first 10 ns, and the tail runs on for microseconds.
     - degrades
     - Kept: the tail is measured at the first slew and least load of every table, and each one past 5% stands on ``bremlim:power:slow_settling``. A 10 ns window for output edges would make every NLDM run several times longer for the fast cells, and much of the tail lies past 10 ns anyway (``isobufsrc_16`` A to X fall, plain, 10 ps, 0.5 fF: of the 9.0 fJ that arrives after 0.2 ns, 3.6 fJ arrives after 1 ns and 2.1 fJ after 10 ns, in the settling run of ``make libraries``).
     - The report "Energy past the window".
   * - DR68
     - Nothing held the split of an output pin's energy between its edges: signoff judges the sum, and OpenSTA took the pairs (+0.05, -0.03) and (+0.01, +0.01) pJ alike, so a swapped ``rise_power`` and ``fall_power`` passed every check.
     - blocks a requirement
     - One output arc per supply kind is held edge by edge against a held run over the windows of its record.
     - ``tests/test_input_energy.py`` (``isobufsrc_4`` X from SLEEP and ``clkinvkapwr_16`` Y from A; swapped and half edges fail).
   * - DR73
     - The stamp's input list left out the tool versions, the planted fault patches would no longer apply once their files moved, and the flat package broke the stage order in four places: the pin access pick imported the EM module, the netlist and Magic modules the run module, the crease check the unit build, and assembly the pending list. ``characterise.py`` and ``latch.py`` also imported each other.
     - wrong results
     - The package is laid out by stage (``sim``, ``inputs``, ``peec``, ``timing``, ``strap``, ``em``, ``build`` and ``reports``, with ``views`` to come with the Verilog and SDF views), with what the cells and the latch share in ``timing/arcs.py``. The pin access pick is in ``em/``, the crease check in ``reports/``, the pending list in ``build/``. The stamp names the ngspice, Magic and KLayout versions and hashes each stamped module's syntax tree without docstrings. The fault patches moved with their files.
     - ``tests/test_layers.py`` (no import runs up the stages, no circle); ``tests/test_stamp.py`` (a changed tool version moves the stamps, a comment or docstring edit moves none); signoff's ``faults`` check of the extracted run, which applies the four moved patches.
   * - DR74
     - Plain hold of D rising at SLEEP_B 0.25 ns and D 0.01 ns needs 98.0 ps where the 3 by 3 table gives 82.1 ps.
     - wrong results
     - Constraint tables refined and checked at midpoints like the NLDM grid.
     - ``tests/test_latch_between.py``, ``tests/test_constraint_grid.py``
