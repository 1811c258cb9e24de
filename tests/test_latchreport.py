import re
import shutil
from pathlib import Path

import pytest

from bremlim.inputs import kit
from bremlim.reports import latch as latchreport
from bremlim.reports.latch import LatchReportError

ROOT = Path(__file__).resolve().parents[1]
CELL = latchreport.CELL
CORNER = latchreport.CORNER


def test_report_of_the_committed_units():
    text = latchreport.report(ROOT / "liberty", kit.find_kit().liberty(CORNER), "make latch-report", "a test")
    assert text.startswith("# The isolation latch against the kit")
    # four constraint tables of nine points, three pulse widths and six stored states
    assert text.count("| setup_falling |") == 18 and text.count("| hold_falling |") == 18
    assert "## Minimum pulse width of SLEEP_B high (ns)" in text
    assert len(re.findall(r"^\| !?D&!?SLEEP_B&!?Q \|", text, re.MULTILINE)) == 6
    assert "in the kit" in text and "our plain unit" in text


def test_a_unit_without_its_leakage_unit_fails(tmp_path):
    for flavour in latchreport.FLAVOURS:
        folder = tmp_path / flavour / CORNER
        folder.mkdir(parents=True)
        for path in (ROOT / "liberty" / flavour / CORNER).glob(f"{CELL}.*"):
            shutil.copy(path, folder / path.name)
    library = tmp_path / "plain" / CORNER / f"{CELL}.lib"
    library.write_text("\n".join(line for line in library.read_text().splitlines() if "leakage_power_unit" not in line))
    with pytest.raises(LatchReportError, match="leakage_power_unit"):
        latchreport.report(tmp_path, kit.find_kit().liberty(CORNER), "make latch-report", "a test")
