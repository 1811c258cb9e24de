"""The package's layers: a subpackage imports only those above it, and no modules import each other in a circle."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parents[1] / "bremlim"
# the architecture's order of the stages; a subpackage may import those before it
STAGES = ("sim", "inputs", "peec", "timing", "strap", "em", "build", "views", "reports")
# errors.py and the package's own __init__ sit under every stage, the commands over all of them
BASE = ("errors", "")
COMMANDS = ("bench", "cli", "__main__")


class LayerError(ValueError):
    pass


def module_name(root, path):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def _resolve(root, parts):
    """The module that a dotted name under the package stands for, or None where it names no file."""
    path = root.joinpath(*parts)
    if path.with_suffix(".py").is_file():
        return ".".join(parts)
    if (path / "__init__.py").is_file():
        return ".".join(parts)
    return None


def imports(root):
    """Every module of the package under root with the package modules it imports, lazily too."""
    found = {}
    for path in sorted(root.rglob("*.py")):
        name = module_name(root, path)
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except SyntaxError as error:
            raise LayerError(f"{path}: {error}") from None
        package = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
        package = [part for part in package if part]
        targets = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom) and node.level:
                if node.level - 1 > len(package):
                    raise LayerError(f"{path}: a relative import reaches above the package")
                base = package[:len(package) - (node.level - 1)]
                if node.module:
                    base = base + node.module.split(".")
                for alias in node.names:
                    target = _resolve(root, base + [alias.name]) or _resolve(root, base)
                    if target is None:
                        raise LayerError(f"{path}: line {node.lineno} imports {'.'.join(base)}, which is not there")
                    targets.add(target)
            elif isinstance(node, (ast.Import, ast.ImportFrom)):
                names = [alias.name for alias in node.names] if isinstance(node, ast.Import) else [node.module or ""]
                for dotted in names:
                    parts = dotted.split(".")
                    if parts[0] == root.name:
                        target = _resolve(root, parts[1:])
                        if target is None:
                            raise LayerError(f"{path}: line {node.lineno} imports {dotted}, which is not there")
                        targets.add(target)
        targets.discard(name)
        found[name] = targets
    return found


def rank(name):
    head = name.split(".")[0]
    if head in BASE:
        return -1
    if head in COMMANDS:
        return len(STAGES)
    if head not in STAGES:
        raise LayerError(f"module {name} is in no stage of the layout")
    return STAGES.index(head)


def upward(graph):
    """Imports of a module in a later stage by a module in an earlier one."""
    return sorted(f"{source} imports {target}" for source, targets in graph.items() for target in targets
                  if rank(target) > rank(source))


def circles(graph):
    """Each circle of imports once, as the modules along it."""
    found, state, stack = [], {}, []

    def visit(name):
        state[name] = "open"
        stack.append(name)
        for target in sorted(graph.get(name, ())):
            if state.get(target) == "open":
                found.append(stack[stack.index(target):] + [target])
            elif target not in state:
                visit(target)
        stack.pop()
        state[name] = "done"

    for name in sorted(graph):
        if name not in state:
            visit(name)
    return found


def test_no_import_runs_up_the_stages():
    assert upward(imports(PACKAGE)) == []


def test_no_modules_import_each_other():
    assert circles(imports(PACKAGE)) == []


def test_every_module_stands_in_a_stage():
    for name in imports(PACKAGE):
        rank(name)


def test_the_commands_and_errors_stay_at_the_root():
    graph = imports(PACKAGE)
    for name in ("errors", "bench", "cli"):
        assert name in graph
    assert not [source for source, targets in graph.items() for target in targets
                if target in ("bench", "cli") and rank(source) < len(STAGES)]


# made-up packages

def make_package(root, files):
    for name, text in files.items():
        path = root / "bremlim" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for folder in [root / "bremlim", *(path for path in (root / "bremlim").rglob("*") if path.is_dir())]:
        (folder / "__init__.py").touch()
    return root / "bremlim"


def test_an_import_of_a_later_stage_is_found(tmp_path):
    root = make_package(tmp_path, {"sim/spice.py": "from ..timing import arcs\n", "timing/arcs.py": "from ..sim import spice\n"})
    assert upward(imports(root)) == ["sim.spice imports timing.arcs"]


def test_an_import_of_an_earlier_stage_and_of_errors_pass(tmp_path):
    root = make_package(tmp_path, {"timing/arcs.py": "from ..sim import spice\nfrom ..errors import BremlimError\n",
                                   "sim/spice.py": "def run():\n    from . import measure\n",
                                   "sim/measure.py": "", "errors.py": ""})
    graph = imports(root)
    assert upward(graph) == []
    assert graph["sim.spice"] == {"sim.measure"}


def test_a_lazy_import_up_the_stages_is_found(tmp_path):
    root = make_package(tmp_path, {"em/limits.py": "def rate():\n    from ..reports import em\n", "reports/em.py": ""})
    assert upward(imports(root)) == ["em.limits imports reports.em"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_two_modules_that_import_each_other_make_a_circle(tmp_path, order):
    first, second = order
    root = make_package(tmp_path, {f"timing/{first}.py": f"from . import {second}\n",
                                   f"timing/{second}.py": f"def late():\n    from . import {first}\n"})
    assert [sorted(set(circle)) for circle in circles(imports(root))] == [["timing.a", "timing.b"]]


def test_a_longer_circle_is_found_once(tmp_path):
    root = make_package(tmp_path, {"sim/a.py": "from . import b\n", "sim/b.py": "from . import c\n",
                                   "sim/c.py": "from . import a\n"})
    assert circles(imports(root)) == [["sim.a", "sim.b", "sim.c", "sim.a"]]


def test_a_module_outside_the_stages_fails(tmp_path):
    root = make_package(tmp_path, {"extra/thing.py": ""})
    with pytest.raises(LayerError, match="no stage"):
        [rank(name) for name in imports(root)]


def test_a_garbled_module_fails(tmp_path):
    root = make_package(tmp_path, {"sim/spice.py": "def run(:\n"})
    with pytest.raises(LayerError, match="spice.py"):
        imports(root)


def test_an_import_of_a_missing_module_fails(tmp_path):
    root = make_package(tmp_path, {"sim/spice.py": "from ..nowhere import thing\n"})
    with pytest.raises(LayerError, match="not there"):
        imports(root)
