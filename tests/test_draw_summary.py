import json
import shutil
from pathlib import Path

import pytest

import scripts

SCRIPT = Path(__file__).parent.parent / "review" / "draw_summary.py"
CASES = Path(__file__).parent / "cases" / "draw_summary"

draw_summary = scripts.load(SCRIPT)


def test_counts_of_a_draw():
    counts = draw_summary.summary(CASES / "draw" / "1", CASES / "run")
    assert (counts["cells"], counts["drc"], counts["lvs"], counts["met3"]) == (2, 1, 2, 1)
    assert counts["chosen"] == 1 and counts["marginal"] == 1 and counts["unreachable"] == 0


def test_cell_missing_from_the_report_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["lvs"]["items"].pop()
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(draw_summary.SummaryError, match="no lvs result for draw_mos_00"):
        draw_summary.summary(CASES / "draw" / "1", run)


@pytest.mark.parametrize("damage, message", [
    (lambda draw, run: (run / "report.json").write_text("{"), "report.json"),
    (lambda draw, run: (draw / "spice" / "draw_mos_00.spice").write_text(".subckt draw_mos_00\n"), "no contacts line"),
    (lambda draw, run: (draw / "spice" / "draw_mos_00.spice").write_text("* Contacts: looks fine.\n"), "no known kind"),
])
def test_garbled_input_fails(tmp_path, damage, message):
    draw, run = tmp_path / "draw", tmp_path / "run"
    shutil.copytree(CASES / "draw" / "1", draw)
    shutil.copytree(CASES / "run", run)
    damage(draw, run)
    with pytest.raises(draw_summary.SummaryError, match=message):
        draw_summary.summary(draw, run)
