"""Layer stack: thickness, heights and resistivity of the strap layers."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..errors import BremlimError

STACK = Path(__file__).resolve().parent.parent / "data" / "sky130_stack.toml"

FIELDS = {
    "routing": ("thickness_um", "sheet_ohm_per_sq", "bottom_um", "source", "height_source"),
    "cut": ("cut_um", "resistance_ohm_per_cut", "bottom_um", "height_um", "source", "height_source"),
}


class StackError(BremlimError, ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    kind: str
    bottom_um: float
    thickness_um: float
    source: str
    sheet_ohm_per_sq: float = math.nan
    resistance_ohm_per_cut: float = math.nan
    cut_um: float = math.nan

    @property
    def centre_um(self):
        return self.bottom_um + self.thickness_um / 2

    def conductivity(self, length_um=None):
        """S/m of a bar on this layer; a cut needs the length its bar spans."""
        if self.kind == "routing":
            return 1.0 / (self.sheet_ohm_per_sq * self.thickness_um * 1e-6)

        # A cut is drawn as one bar of the cut's section between the centres
        # of the layers it joins, so its conductivity is set to give exactly
        # the LEF resistance over that length, not the drawn cut height.
        if length_um is None or not length_um > 0:
            raise StackError(f"cut layer {self.name} needs the length of its bar")
        area = (self.cut_um * 1e-6) ** 2
        return length_um * 1e-6 / (self.resistance_ohm_per_cut * area)


def load_stack(path=STACK):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StackError(f"{path}: {error}") from None
    layers = data.get("layer")
    if not isinstance(layers, dict) or not layers:
        raise StackError(f"{path}: no [layer.NAME] tables")

    stack = {}
    for name, table in layers.items():
        kind = table.get("kind")
        if kind not in FIELDS:
            raise StackError(f"{path}: layer {name} has kind {kind!r}; it must be routing or cut")
        for field in FIELDS[kind]:
            if field not in table:
                raise StackError(f"{path}: layer {name} has no {field}")
            value = table[field]
            if field.endswith("source"):
                if not isinstance(value, str) or not value.strip():
                    raise StackError(f"{path}: layer {name} has an empty {field}")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StackError(f"{path}: layer {name} {field} is not a number")
            elif value <= 0 and field != "bottom_um":
                raise StackError(f"{path}: layer {name} {field} is {value}; it must be positive")
        if kind == "routing":
            stack[name] = Layer(name, kind, float(table["bottom_um"]), float(table["thickness_um"]),
                                table["source"], sheet_ohm_per_sq=float(table["sheet_ohm_per_sq"]))
        else:
            stack[name] = Layer(name, kind, float(table["bottom_um"]), float(table["height_um"]),
                                table["source"], resistance_ohm_per_cut=float(table["resistance_ohm_per_cut"]),
                                cut_um=float(table["cut_um"]))
    return stack
