import pytest

from bremlim.build import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return str(path)


def test_open_items_pass(tmp_path, capsys):
    path = write(tmp_path, "lpflow_plain:liberty:cell_a/tt/present  not characterised yet\n"
                           "bremlim:em:tables  not built yet\n")
    assert pending.main([path]) == 0
    assert "2 open items" in capsys.readouterr().out


@pytest.mark.parametrize("key", [
    "lpflow_plain:arcs",
    "lpflow_plain:arcs:cell_a/tt/delay/A-X/rise",
    "lpflow_plain:arcs:cell_a/tt/slew/A-X/fall/between",
    "lpflow_plain:arcs:cell_a/tt/*",
    "lpflow_plain:arcs:cell_a/tt/energy",
    "lpflow_plain:arcs:cell_a/tt/energy*/A",
    "lpflow_*:reference:tt/plain",
    "lpflow_plain:spec:direct_isobufsrc_4",
    "lpflow_extracted:spec:strap",
    "bremlim:views:timed_paths",
    "bremlim:em:strap_bench/cell_a",
])
def test_accuracy_gate_fails(tmp_path, key):
    path = write(tmp_path, f"bremlim:em:tables  not built yet\n{key}  missed by 6%\n")
    assert pending.main([path]) == 1


@pytest.mark.parametrize("key", ["lpflow_plain:spec:power_rows", "bremlim:views:timed_pathsfinder", "bremlim:arcsx:item",
                                 "lpflow_plain:arcs:cell_a/tt/energy/SLEEP", "lpflow_plain:arcs:cell_a/tt/leakage/!A&B"])
def test_near_miss_names_are_not_gates(tmp_path, key):
    assert pending.gate(key) is None


@pytest.mark.parametrize("text", [
    "bremlim:em:tables\n",
    "bremlim:em:tables    \n",
    "no key here at all\n",
    "bremlim  reason without a check\n",
])
def test_garbled_rows_fail(tmp_path, text):
    assert pending.main([write(tmp_path, text)]) == 1


def test_missing_file_fails(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 1


def test_project_list_holds_no_gate():
    assert pending.main(["signoff/pending"]) == 0
