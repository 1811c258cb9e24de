"""Loop (mesh) solve of the filament network, Z = R + j omega L."""

from collections import deque

import numpy as np

from . import filaments as filament_cut
from .geometry import GeometryError
from .inductance import partial_inductance


class LoopSystem:
    """Filaments, their partial elements and a loop basis, set up once.

    Internal loops come first, then one loop per port, so a solve at a
    frequency is the Schur complement of the internal block.
    """

    def __init__(self, strap, subdivision=None):
        self.strap = strap
        self.filaments = filament_cut.cut(strap, subdivision)
        self.resistance = self.filaments.resistance
        self.inductance = partial_inductance(self.filaments)
        self.loops = self._loop_matrix()
        self.internal = self.loops.shape[0] - len(strap.ports)
        self.loop_resistance = (self.loops * self.resistance) @ self.loops.T
        self.loop_inductance = self.loops @ self.inductance @ self.loops.T

    # loop basis

    def _loop_matrix(self):
        strap, fil = self.strap, self.filaments
        index = strap.electrical_nodes()
        ends = [(index[bar.start], index[bar.end]) for bar in strap.bars]
        first = {}
        for k, bar in enumerate(fil.bar):
            first.setdefault(int(bar), k)

        count = max(index.values()) + 1
        adjacent = [[] for _ in range(count)]
        for bar, (a, b) in enumerate(ends):
            adjacent[a].append((bar, b, 1.0))
            adjacent[b].append((bar, a, -1.0))

        # spanning forest over bars; parent holds (node, filament, sign towards child)
        parent, depth, tree = {}, {}, set()
        for root in range(count):
            if root in depth:
                continue
            depth[root], parent[root] = 0, None
            queue = deque([root])
            while queue:
                node = queue.popleft()
                for bar, other, sign in adjacent[node]:
                    if other not in depth:
                        depth[other] = depth[node] + 1
                        parent[other] = (node, first[bar], sign)
                        tree.add(bar)
                        queue.append(other)

        def path(start, stop):
            """Filament signs along the tree from start to stop."""
            row = np.zeros(len(fil))
            a, b, tail = start, stop, []
            while a != b:
                lower = a if depth[a] >= depth[b] else b
                if parent[lower] is None:
                    return None
                up, filament, sign = parent[lower]
                if lower == a:
                    row[filament] -= sign
                    a = up
                else:
                    tail.append((filament, sign))
                    b = up
            for filament, sign in tail:
                row[filament] += sign
            return row

        rows = []
        for k, bar in enumerate(fil.bar):
            bar = int(bar)
            if bar in tree and first[bar] == k:
                continue
            a, b = ends[bar]
            row = path(b, a)
            row[k] += 1.0
            rows.append(row)
        for port in strap.ports:
            if index[port.plus] == index[port.minus]:
                raise GeometryError(f"port {port.name}: {port.plus} and {port.minus} are one node")
            row = path(index[port.plus], index[port.minus])
            if row is None:
                raise GeometryError(f"port {port.name}: {port.plus} and {port.minus} are not connected")
            rows.append(row)
        return np.array(rows).reshape(len(rows), len(fil))

    # solves

    def _blocks(self, frequency):
        omega = 2 * np.pi * frequency
        z = self.loop_resistance + 1j * omega * self.loop_inductance
        e = self.internal
        return z[:e, :e], z[:e, e:], z[e:, e:]

    def port_impedance(self, frequency):
        ee, ep, pp = self._blocks(frequency)
        if ee.shape[0] == 0:
            return pp
        return pp - ep.T @ np.linalg.solve(ee, ep)

    def transfer(self, frequency):
        """Filament currents (rows) per unit current into each port (columns)."""
        ee, ep, _ = self._blocks(frequency)
        ports = np.eye(len(self.strap.ports))
        internal = -np.linalg.solve(ee, ep) if ee.shape[0] else np.zeros((0, ports.shape[1]))
        return self.loops.T @ np.vstack([internal, ports])

    def filament_currents(self, frequency, port_currents):
        return self.transfer(frequency) @ np.asarray(port_currents, dtype=complex)

    def sweep(self, frequencies):
        """Port R (ohm) and L (H) matrices, one per frequency."""
        resistance, inductance = [], []
        for frequency in frequencies:
            if not frequency > 0:
                raise GeometryError(f"frequency {frequency} Hz: inductance needs a positive frequency")
            z = self.port_impedance(frequency)
            resistance.append(z.real)
            inductance.append(z.imag / (2 * np.pi * frequency))
        return np.array(resistance), np.array(inductance)

    def bar_impedance(self, frequency):
        """Each bar alone, its filaments in parallel between its two nodes."""
        omega = 2 * np.pi * frequency
        values = []
        for bar in range(len(self.strap.bars)):
            members = np.flatnonzero(self.filaments.bar == bar)
            z = np.diag(self.resistance[members]) + 1j * omega * self.inductance[np.ix_(members, members)]
            admittance = np.linalg.solve(z, np.ones(len(members), dtype=complex)).sum()
            values.append(1.0 / admittance)
        return np.array(values)

    def bar_rl(self, frequency):
        z = self.bar_impedance(frequency)
        return z.real, z.imag / (2 * np.pi * frequency)

    def bar_inductance(self):
        """Partial inductance between bars (H) with uniform current over each section."""
        share = self.filaments.area / np.bincount(self.filaments.bar, weights=self.filaments.area)[self.filaments.bar]
        weights = np.zeros((len(self.strap.bars), len(self.filaments)))
        weights[self.filaments.bar, np.arange(len(self.filaments))] = share
        return weights @ self.inductance @ weights.T
