Output strap
============

The output strap is the li1 of a cell's output net, from the drain contacts of
the output transistors to the via where a router lands on the pin. It is read
from the kit GDS, solved with the filament solver (note "Filament solver") and
written as a SPICE subcircuit that the EM runs simulate.

Geometry
--------

``strap/layout.py`` reads the cell with KLayout and traces the output net from its
li1 label through li1, licon on diffusion, mcon and met1, the way the kit's
KLayout LVS deck connects them. MOS devices are extracted at the same time
(gate = poly over diffusion, type from the implants, ``hvtp`` for the
``pfet_01v8_hvt`` devices).

The net's li1 is cut by horizontal trapezoid decomposition, so every cut lies
across the current. A piece narrower than the li1 minimum width (0.17 um) is
merged into the neighbour that shares the longest edge with it, narrowest
first, and a piece that stays narrow stops the run. With horizontal
trapezoids no such piece arises in the six cells; KLayout's default
decomposition does leave the 6.43 by 0.04 um step of the ``clkinvkapwr_16`` Y
net, and the tests show the merge removing it there.

Each piece becomes bars along its centre line, in the direction in which its
junctions and contacts spread (its longer side on a tie, because on a squat
piece the longer side can lie across the current). Pieces joined end to end
share the narrowest one's centre line. A bar that ends on another piece runs
to that piece's centre line, so bars overlap at junctions as usual in PEEC.

Each licon of the net is a cut bar from its li1 node down to a diffusion node
of its own. The licons on one drain region form a cluster, whose diffusion
nodes are one ``equiv`` group and one port of the strap. The technology LEF
gives licon no resistance, so the contact figures of Magic's extraction rules
stand in: 185 ohm a cut on n diffusion and 585 ohm on p diffusion, which is
most of a pull-up's drain-to-pin resistance. Each cluster takes the devices
whose drain it is, matched to the netlist by type, gate net, width and length.
Unlabelled gate nets are named as Magic names them (``a_X_Y`` from the lowest
point of the net's leftmost edge, on Magic's 5 nm grid).

Pin access
----------

The legal via positions of a pin are the points of the li1 track grid where
the technology LEF's ``L1M1_PR`` fits (its cut inside the pin's li1 and its
met1 landing clear of the cell's own met1), together with the centre and the
two ends of the long side of every pin rectangle that can hold the cut, on the
manufacturing grid. On ``isobufsrc_16`` that is 60 positions, 11 of them on the
track grid.

The via is placed at the position with the lowest allowed toggle rate over all
bars and cuts. To rank them we need the real drain currents, so the strap is
first built at a provisional position (the one whose densest bar is densest in
a DC split of unit drain currents shared by drive width) and each arc of the
output is run on it at the middle point of its timing grid. The drain-cluster
currents of those runs, for the rise and the fall, are then split over the
bars of every candidate position by a DC nodal solve of the bars'
conductances, and each bar's and cut's charge and squared charge per toggle
give its allowed rate with the layer limits, as in the EM tables. A position
scores the least rate over its bars, cuts and arcs.

Many positions are equal in every way that matters, and the pick must not be
left to round-off. On ``inputiso1p_1`` six positions along the pin give the
same rate on every conductor that carries current, and the pick moved between
(2.070, 0.850) and (2.020, 0.910) um from a machine with eight cores to one
with two, decided by a bar that carries about 1e-28 C a toggle against 1e-13 C
in the spine. The screen therefore works as follows.

* A conductor whose charge per toggle is below a millionth of the largest
  conductor's at that position takes no part in the ranking, since its rate
  is round-off.
* Each position's rates, lowest first, form its profile. The positions are
  narrowed rank by rank, and at each rank only those within a relative 1e-6 of
  the lowest rate there stay. Round-off between machines moves a rate by about
  1e-12, and no EM figure means anything at 1e-6. A profile that has ended
  counts as infinite at the ranks beyond it.
* Positions that still tie go to the least x, then the least y.

The result depends neither on the order in which the positions are listed nor
on round-off, and ``tests/test_access_cell.py`` checks it on the real runs of
``inputiso1p_1`` in both orders. Where a bar carries the same current from every
position (a finger group's bar on ``isobufsrc_16`` does), the least rates tie
and the next-lowest conductors decide.

The pick is a build input. ``make refine`` makes it and writes it, with the
rate, layer and binding conductor of every legal position, to the extracted
grid file, and every other build builds the strap at that position and copies
the screen into ``CELL.em.json``.

The screen neglects the share of the drain charge that stays on the strap's
own capacitance, which sends slightly more current through the bars near the
via than a run does, and it leaves filament crowding out (the filament solve
finds crowding factors within 1e-6 of one at 1 and 10 GHz on these straps).

Strap netlist
-------------

``python -m bremlim strap`` rewrites each cell's extracted netlist so that each
output transistor's drain lands on its cluster's port node. The output net's
own resistors are dropped and its pieces joined, since the strap stands for
them. The ports join the pin through a subcircuit with each bar as a resistor
(its DC resistance), an inductor (its partial self inductance) and a 0 V
source in series, so every bar current can be saved. The mutual inductance
between bars stays in the filament solve and is not written as ``K`` lines.
With them a strap run of ``isobufsrc_16`` (2,777 couplings over 129 bars) took
eight times as long, that of ``clkinvkapwr_16`` five times and that of
``isobufsrc_4`` twice, while no bar's charge or squared charge per toggle
moved by more than 2.2e-4 of the worst bar's and no peak by more than 0.14%
(nine points from 0.01 to 1.5 ns and 5 fF to 0.5 pF on each of the three
cells). The capacitors on the
output net are summed by their other node, since those are in parallel, and
each sum is spread over the strap's nodes by the drawn area of the routing
bars that meet there. On ``isobufsrc_4`` that leaves 210 capacitors of 870
and saves about a sixth of a strap run's time. The netlists are written to
``build/strap/CELL.spice``.

Checks
------

On ``isobufsrc_4`` at one grid point, the bar currents into the via equal the
pin current within 1% at the largest load, and the A to X delay of the strap
netlist lies within 5% of the extracted library
(``tests/test_strap_netlist.py``).

The design bounds the strap's DC resistance from every cluster to the via at
10% of Magic's ``extresist`` of the same net. We also solve the same li1 by
finite differences on the 5 nm grid the layout is drawn on, with each contact
spreading its current over its cut, as a second reference. The report "Strap resistance against
Magic and a 2-D solve" gives the figures of each cell. Our bars read up to
13% above the 2-D solve, because they leave out the current that spreads into
the finger tops along a spine. Magic reads below it, by 27% on the long spine
of ``isobufsrc_16``, and on ``inputiso1p_1`` and ``inputisolatch_1`` its
network has no node under the drain contacts to compare with. The 10% bound
holds on ``clkinvkapwr_16`` alone, and the other cells stand on the pending
list. The planted patch that halves the li1 width raises the strap's
resistance there by 86%, which the same test catches through signoff's
``faults`` check.

The devices that KLayout assigns to each drain are compared with Magic's own
extraction of the same layout, by the gate nets of the devices that hang from
Magic's node under that drain. This holds on the four cells where Magic's
network has such nodes.
