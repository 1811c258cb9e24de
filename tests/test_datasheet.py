from pathlib import Path

import pytest

from bremlim.reports.histograms import DatasheetError, by_arc, histograms, main, median_error, read_reference

CASE = Path(__file__).parent / "cases" / "reference_small.csv"


def test_signed_error_and_median_per_arc():
    rows = read_reference(CASE)
    assert [round(row["error"], 6) for row in rows] == [0.1, -0.05, -0.2, 0.02, 0.3]
    arcs = by_arc(rows)
    assert median_error(arcs[("sky130_fd_sc_hd__lpflow_inputiso1p_1", "A-X")]) == pytest.approx(0.1)
    assert median_error(arcs[("sky130_fd_sc_hd__lpflow_isobufsrc_4", "SLEEP-X")]) == pytest.approx(0.16)
    assert median_error(rows) == pytest.approx(0.1)


def test_negative_kit_delay_is_compared(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(CASE.read_text().replace(",95,100", ",-24,-6"))
    errors = [row["error"] for row in read_reference(path)]
    assert errors[1] == pytest.approx(3.0)


def test_one_plot_an_arc(tmp_path):
    paths = histograms(read_reference(CASE), tmp_path, "plain")
    assert sorted(path.name for path in paths) == ["lpflow_inputiso1p_1_A-X.png", "lpflow_isobufsrc_4_SLEEP-X.png"]
    assert all(path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" for path in paths)


@pytest.mark.parametrize("change,message", [
    (lambda text: text.replace(",kit_ps", ",kit"), "no column kit_ps"),
    (lambda text: text.replace(",110,100", ",fast,100"), "not a number"),
    (lambda text: text.replace(",95,100", ",95,0"), "cannot be compared"),
    (lambda text: text.splitlines()[0] + "\n", "no entries"),
])
def test_garbled_reference_fails(tmp_path, change, message):
    path = tmp_path / "reference.csv"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(DatasheetError, match=message):
        read_reference(path)


def test_missing_reference_fails_in_one_line(tmp_path, capsys):
    assert main([str(tmp_path / "absent.csv"), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.count("\n") == 1
