Filament solver
===============

The strap solver in ``bremlim/peec/`` finds how a port current spreads over the
bars of an output strap and over the cross-section of each bar. It follows
Ruehli's partial element formulation and the loop analysis of Kamon, Tsuk and
White (*FASTHENRY: a multipole-accelerated 3-D inductance extraction program*,
IEEE Trans. MTT 42(9), 1994), written from the papers.

Geometry
--------

A strap is a set of nodes and straight bars between them. Each bar has a layer,
a width, a thickness, a conductivity and, where it matters, the direction of its
width. A node sits on the centre line of the bars it joins, at the mid-height of
their layer, so bars overlap at a junction as usual in PEEC. Ports are node
pairs driven by current sources. An ``equiv`` group joins nodes that are one
electrical node with no conductor drawn between them, such as the diffusion
ends of the contacts on one drain.

Layer data come from ``bremlim/data/sky130_stack.toml``. Thickness, sheet
resistance and the mcon cut resistance are the nominal figures of the kit's
technology LEF. The LEF gives licon no resistance, so two cut layers,
``licon_ndiff`` and ``licon_pdiff``, take the contact figures of the Magic
technology file's extraction rules (185 and 585 ohm a cut) and say so in
their source. Heights come from the Magic technology file, because the LEF
gives none. A conductivity is the reciprocal of sheet resistance times
thickness. A contact is drawn as one bar of the cut's square section between
the centres of the two layers it joins, with its conductivity set so that the
bar has exactly the LEF resistance per cut. A stack layer without one of its
fields stops the load with the layer and field named.

Geometry files are JSON in micrometres. They are checked on reading: every
field present and finite, widths positive, nodes defined, a routing bar as thick
as its layer, a cut bar of the cut's section, and each conductivity equal to
what the stack gives. A file that fails a check names the bar, node or port.

Filaments
---------

Each bar is cut into ``across`` by ``through`` filaments. The sizes are graded
geometrically by a ratio of 2 from each surface towards the middle, so the
outer filament is the smallest. The counts are the least that bring the outer
filament to a third of the skin depth at the highest frequency solved, with at
least 3 across and 2 through, and at most 32 a side. One grid is used for every
bar of a strap, taken from the bar that needs the most. This costs a few
filaments on the narrow bars, and it lets the fasterhenry peer solve exactly the
same filaments, because its graded grid is one per geometry.

On the straps of these cells the minimum grid is enough up to 10 GHz. The skin
depth at 10 GHz is about 5.7 um in li1 and 1.1 um in met1.

Partial elements
----------------

A filament's resistance is rho l / A. Its self inductance and its mutual
inductance with every parallel filament use the closed form for two parallel
straight segments with any offset and overlap (Grover, *Inductance
Calculations*, straight filaments), in which the centre distance is replaced by
the geometric mean distance of the two rectangular sections. For one filament
with itself that is the self distance of its rectangle, which gives Rosa's and
Grover's bar formula. The geometric mean distance of two rectangles is exact
(a closed form of the fourfold integral of ln r) when the sections are closer
than ten section sizes, and the centre distance beyond that.

Filaments that are neither parallel nor perpendicular are integrated from
Neumann's formula by composite Gauss-Legendre quadrature of order 8. The panels
are doubled until the result settles to 1e-7, at most 8 times, and a pair that
does not settle stops the solve. Perpendicular filaments do not couple. The
straps of these cells are Manhattan, so only the closed form is used on them.

Loop solve
----------

A spanning tree of the bars is taken, with one filament of each tree bar in the
tree. Every other filament closes one internal loop, and each port closes one
loop through the tree from its plus node to its minus node. With the branch
impedance Z = R + j omega L, the loop impedance is M Z M^T. The port impedance
matrix is the Schur complement of the internal loops, and the filament currents
for given port currents follow from the same solve. M R M^T and M L M^T are
formed once, so a frequency costs one complex solve of the internal block.

The solver reports the port R and L matrices per frequency, the filament
current phasors for given port currents (``LoopSystem.transfer`` gives the
whole transfer from port currents to filaments), each bar's own R(f) and L(f)
with its filaments in parallel, and the partial inductance between bars with
uniform current for the strap netlist.

Toggle currents
---------------

``crowding.py`` turns the port currents of a toggle into filament currents.
Every point of a cell is put on one record: one sample step and one length,
so the port-to-filament transfer is solved once per harmonic and reused at
every point (design review DR8). The step starts at the finest median ngspice
step among the cell's points and halves until every point's resampled
currents stay within 1% of its peak port current, and the length covers the
longest window, rounded up to a fast FFT size. On the two points of the
``isobufsrc_4`` strap netlist test (ngspice run ``8ce70a9d4f7d8023``) that
gives a 2.4 ps step and 3,750 samples, or 1,876 harmonics, four times the
architecture's estimate. Per filament the module gives the integrals of
|J| and J^2 over the toggle and the peak |J|, and per bar the crowding
factor, the peak filament density over the mean. A cut is judged by its
current, so its filaments are summed by the caller.

Checks
------

The tests in ``tests/test_peec.py`` hold the solve to hand figures: DC
resistance to rho l / A within 0.1% (and a bar 0.2% off fails), the self
inductance of bars of five aspect ratios and the mutual inductance of parallel
bars at four offsets to Grover's formulas within 1%, the quadrature to the
closed form, and R(f) of a wide met1 bar to the skin-effect asymptote
rho l / (2 w delta) within 10%. That last bar is cut into one filament across,
so that its current can only crowd through the thickness. It lands 1.7% low
in that test, since the asymptote is for a slab of unbounded width and the bar
is 100 um wide.

``tests/test_peer.py`` is the accuracy gate against the fasterhenry crate: our
R and L must agree with the peer within 2% on every entry of the port matrices,
at 1 MHz, 1 GHz and 10 GHz, on the five geometries written by
``tests/cases/make_straps.py``. A miss fails CI. The figures of the last
comparison are in the report "Filament solver against fasterhenry".
