"""Bars cut into parallel filaments over their cross-section."""

from dataclasses import dataclass

import numpy as np

from .geometry import GeometryError, MICRON, graded_extents


@dataclass
class Filaments:
    start: np.ndarray        # (n, 3) m
    end: np.ndarray          # (n, 3) m
    direction: np.ndarray    # (n, 3) unit, along the current
    width_dir: np.ndarray    # (n, 3) unit
    height_dir: np.ndarray   # (n, 3) unit
    width: np.ndarray        # (n,) m
    thickness: np.ndarray    # (n,) m
    conductivity: np.ndarray  # (n,) S/m
    bar: np.ndarray          # (n,) index of the bar each filament belongs to

    def __len__(self):
        return len(self.bar)

    @property
    def length(self):
        return np.linalg.norm(self.end - self.start, axis=1)

    @property
    def area(self):
        return self.width * self.thickness

    @property
    def resistance(self):
        return self.length / (self.conductivity * self.area)


def bar_basis(start, end, width_dir=None):
    """Unit vectors along, across and through a bar; height = length x width."""
    along = end - start
    along = along / np.linalg.norm(along)
    if width_dir is None:
        hint = np.cross([0.0, 0.0, 1.0], along)
        if np.linalg.norm(hint) < 1e-9:
            hint = np.array([1.0, 0.0, 0.0])
    else:
        hint = np.asarray(width_dir, dtype=float)
    across = hint - along * np.dot(hint, along)
    if np.linalg.norm(across) < 1e-9 * max(np.linalg.norm(hint), 1e-300):
        raise GeometryError("width_dir is parallel to the bar")
    across = across / np.linalg.norm(across)
    return along, across, np.cross(along, across)


def cut(strap, subdivision=None):
    grid = subdivision or strap.subdivision
    rows = {key: [] for key in Filaments.__dataclass_fields__}
    for index, bar in enumerate(strap.bars):
        a, b = strap.node(bar.start).position, strap.node(bar.end).position
        try:
            along, across, through = bar_basis(a, b, bar.width_dir)
        except GeometryError as error:
            raise GeometryError(f"bar {bar.name}: {error}") from None
        width, thickness = bar.width * MICRON, bar.thickness * MICRON
        widths = graded_extents(width, grid.across, grid.ratio)
        thicknesses = graded_extents(thickness, grid.through, grid.ratio)
        width_centres = np.cumsum(widths) - widths / 2 - width / 2
        thickness_centres = np.cumsum(thicknesses) - thicknesses / 2 - thickness / 2
        for j, (t_centre, t_size) in enumerate(zip(thickness_centres, thicknesses)):
            for i, (w_centre, w_size) in enumerate(zip(width_centres, widths)):
                offset = across * w_centre + through * t_centre
                rows["start"].append(a + offset)
                rows["end"].append(b + offset)
                rows["direction"].append(along)
                rows["width_dir"].append(across)
                rows["height_dir"].append(through)
                rows["width"].append(w_size)
                rows["thickness"].append(t_size)
                rows["conductivity"].append(bar.conductivity)
                rows["bar"].append(index)
    return Filaments(**{key: np.array(value) for key, value in rows.items()})
