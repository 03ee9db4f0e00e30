import shutil
from pathlib import Path

import pytest

import scripts

CASES = Path(__file__).parent / "cases" / "wiring_loss"
SCRIPT = Path(__file__).parent.parent / "doc" / "wiring_loss.py"

wiring_loss = scripts.load(SCRIPT)

CELLS = [
    dict(name="letra_case_a", generator="mos_array", device="nfet_01v8", w=1, l=0.15),
    dict(name="letra_case_b", generator="ringed_array", device="pfet_01v8", w=2, l=0.15, fingers=3, rows=2,
         contact_columns=2, sd_height=2.2),
]


def table(run):
    return wiring_loss.rows(CELLS, wiring_loss.read_losses(run), wiring_loss.read_areas(run))


def test_worst_corner_is_taken_whichever_corner_holds_it():
    # a is worst at ff (5.1 over tt 3), b at tt (6 over ff 5): 5 itself is not over
    rows = {row["name"]: row for row in table(CASES / "run")}
    assert rows["letra_case_a"]["worst"] == 5.1
    assert rows["letra_case_b"]["worst"] == 6
    text = wiring_loss.rst(list(rows.values()), "test run")
    assert "3.00 / 2.00 / 5.10 (over)" in text
    assert "6.00 / 4.00 / 5.00 (over)" in text
    assert "2 (2.2)" in text and "pfet_01v8 in its ring" in text
    # case a gives no contacts, so its column shows what the chooser drew
    assert f"- {wiring_loss.drawn(CELLS[0])}\n" in text and wiring_loss.drawn(CELLS[0]).endswith(", chosen")


def test_limit_itself_is_not_over(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    log = run / "spec" / "mos" / "ff" / "run.log"
    log.write_text(log.read_text().replace("wiring_loss_pct = 5.1", "wiring_loss_pct = 5"))
    log = run / "spec" / "mos" / "tt" / "run.log"
    log.write_text(log.read_text().replace("wiring_loss_pct = 6", "wiring_loss_pct = 5"))
    assert "(over)" not in wiring_loss.rst(table(run), "test run")


@pytest.mark.parametrize("damage, message", [
    (lambda run: (run / "spec" / "mos" / "ss" / "run.log").unlink(), "ss/run.log"),
    (lambda run: (run / "spec" / "mos" / "tt" / "run.log").write_text("ngspice crashed\n"), "no wiring_loss_pct"),
    (lambda run: (run / "report.json").write_text("{"), "report.json"),
    (lambda run: (run / "spec" / "mos" / "ff" / "run.log").write_text(
        "letra_case_a: iref 1 A, iarray 1 A\nwiring_loss_pct = 1\n"), "letra_case_b"),
    (lambda run: (run / "spec" / "mos" / "ff" / "run.log").write_text(
        "letra_case_a: iref 1 A, iarray 1 A\nwiring_loss_pct = nan%\n"
        "letra_case_b: iref 1 A, iarray 1 A\nwiring_loss_pct = 1\n"), "not a number"),
])
def test_missing_or_garbled_run_fails(tmp_path, damage, message):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    damage(run)
    with pytest.raises(wiring_loss.TableError, match=message):
        table(run)


def test_failed_table_overwrites_nothing(tmp_path, capsys):
    out = tmp_path / "table.rst"
    out.write_text("kept\n")
    assert wiring_loss.main(["--run", str(tmp_path / "nowhere"), "--out", str(out), "--commit", "test"]) == 1
    assert "error:" in capsys.readouterr().err
    assert out.read_text() == "kept\n"
