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
    # four constraint tables at the kit's nine points, three pulse widths, each group's index in both netlists
    # and six stored states
    assert text.count("| setup_falling |") == 20 and text.count("| hold_falling |") == 20
    assert text.count("| min_pulse_width |") == 2
    assert "## Minimum pulse width of SLEEP_B high (ns)" in text
    assert len(re.findall(r"^\| !?D&!?SLEEP_B&!?Q \|", text, re.MULTILINE)) == 6
    assert "in the kit" in text and "our plain unit" in text


def copied_units(folder):
    for flavour in latchreport.FLAVOURS:
        (folder / flavour / CORNER).mkdir(parents=True)
        for path in (ROOT / "liberty" / flavour / CORNER).glob(f"{CELL}.*"):
            shutil.copy(path, folder / flavour / CORNER / path.name)
    return folder / "plain" / CORNER / f"{CELL}.lib"


def test_a_unit_without_its_leakage_unit_fails(tmp_path):
    library = copied_units(tmp_path)
    library.write_text("\n".join(line for line in library.read_text().splitlines() if "leakage_power_unit" not in line))
    with pytest.raises(LatchReportError, match="leakage_power_unit"):
        latchreport.report(tmp_path, kit.find_kit().liberty(CORNER), "make latch-report", "a test")


def test_a_unit_whose_index_lacks_a_kit_point_fails(tmp_path):
    library = copied_units(tmp_path)
    text = library.read_text()
    start = text.index('timing_type : "hold_falling";')
    end = text.index("index_2", start)
    index = text.index('index_1 ("0.01,', start)
    assert index < end
    library.write_text(text[:index] + 'index_1 ("0.02,' + text[index + len('index_1 ("0.01,'):])
    with pytest.raises(LatchReportError, match="hold_falling.*lacks the kit's point 0.01"):
        latchreport.report(tmp_path, kit.find_kit().liberty(CORNER), "make latch-report", "a test")
