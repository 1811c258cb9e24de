import json

import pytest

from bremlim.reports import cells as cellreport
from bremlim.reports.cells import ReportError

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_16"


def item(name, table, ngspice):
    return {"name": f"{CELL}/tt_025C_1v80/{name}", "status": "pass", "table_ps": table, "ngspice_ps": [ngspice]}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_item_by_share_of_the_bound(order):
    # 3 ps off 100 ps is 0.6 of 5 ps; 1.5 ps off 20 ps is 0.75 of the 2 ps floor
    items = [item("delay/A-X/rise", 103.0, 100.0), item("slew/A-X/fall", 21.5, 20.0),
             {"name": f"{CELL}/tt_025C_1v80/energy/A", "status": "pass"}]
    if order:
        items.reverse()
    ratio, found, value = cellreport.worst_arcs_item(items, CELL)
    assert found["name"].endswith("slew/A-X/fall") and ratio == pytest.approx(0.75) and value == 20.0


def test_a_range_is_judged_at_its_nearer_end():
    ranged = {**item("slew/A-X/rise", 106.0, 100.0), "ngspice_ps": [100.0, 106.2]}
    ratio, found, value = cellreport.worst_arcs_item([ranged, item("delay/A-X/rise", 101.0, 100.0)], CELL)
    assert found["name"].endswith("delay/A-X/rise") and ratio == pytest.approx(0.2)


def test_cell_without_items_fails():
    with pytest.raises(ReportError, match="no delay or slew item"):
        cellreport.worst_arcs_item([item("delay/A-X/rise", 1.0, 1.0)], "sky130_fd_sc_hd__lpflow_isobufsrc_4")


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(ReportError):
        cellreport.read_run(tmp_path)
    (tmp_path / "report.json").write_text(json.dumps({"checks": {}}))
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "reference.tt_025C_1v80.csv").write_text("cell,arc\n")
    with pytest.raises(ReportError):
        cellreport.read_run(tmp_path)


def record(positions, picked):
    return {"cell": CELL, "strap": {"position_um": picked, "access": {"positions": positions}}}


def test_access_rows_give_the_pick_and_the_centres():
    positions = [{"position_um": [1.0, 2.0], "rate": 3e8, "layer": "li1", "conductor": "li1_1_0", "centre": True},
                 {"position_um": [1.5, 2.0], "rate": 2e8, "layer": "li1", "conductor": "li1_1_1", "centre": False},
                 {"position_um": [3.0, 2.0], "rate": 4e8, "layer": "mcon", "conductor": "mcon_via", "centre": True}]
    line = cellreport.access_rows([record(positions, [1.5, 2.0])])[-1]
    assert "(1.500, 2.000) | 2e+08 | li1 li1_1_1 | 3e+08 to 4e+08 |" in line
    with pytest.raises(ReportError, match="not among"):
        cellreport.access_rows([record(positions, [9.0, 9.0])])
