"""PEEC filament solver for the output strap."""

from .geometry import GeometryError, Strap, Subdivision, load, subdivision_for
from .inductance import InductanceError
from .solve import LoopSystem
from .stack import STACK, StackError, load_stack
