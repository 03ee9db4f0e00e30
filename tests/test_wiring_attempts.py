import shutil
from pathlib import Path

import pytest

import scripts

SCRIPT = Path(__file__).parent.parent / "review" / "wiring_attempts.py"
RUN = Path(__file__).parent / "cases" / "wiring_loss" / "run"

wiring_attempts = scripts.load(SCRIPT)


def test_run_without_the_attempts_fails():
    with pytest.raises(wiring_attempts.AttemptError, match="no loss of letra_mos_nfet_01v8_w6245_l1205_12x2__chosen"):
        wiring_attempts.read(RUN)


def test_missing_log_fails_and_keeps_the_table(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / "mos" / "ss" / "run.log").unlink()
    out = tmp_path / "attempts.rst"
    out.write_text("kept\n")
    assert wiring_attempts.main(["read", "--run", str(run), "--out", str(out)]) == 1
    assert out.read_text() == "kept\n"


def test_every_listed_miss_is_a_listed_cell():
    cells = wiring_attempts.listed()
    assert all(name in cells for name in wiring_attempts.MISSES)


def test_most_straps_are_the_ends_of_the_range():
    entry = dict(device="nfet_01v8", w=1.0, l=0.15, fingers=2, rows=1)
    straps = wiring_attempts.straps_of(entry, "most")
    assert (straps.contact_columns, straps.sd_height, straps.bus, straps.spine, straps.met3) == (8, 3.0, 4.0, 4.0, True)
    with pytest.raises(wiring_attempts.AttemptError):
        wiring_attempts.straps_of(entry, "nothing")
