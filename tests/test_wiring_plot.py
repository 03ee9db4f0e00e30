import shutil
from pathlib import Path

import pytest

import scripts

CASES = Path(__file__).parent / "cases" / "wiring_loss"
SCRIPT = Path(__file__).parent.parent / "doc" / "wiring_plot.py"

wiring_plot = scripts.load(SCRIPT)

CELLS = [
    dict(name="letra_case_a", generator="mos_array", device="nfet_01v8", w=1, l=0.15),
    dict(name="letra_case_b", generator="ringed_array", device="pfet_01v8", w=2, l=0.15, fingers=3, rows=2),
    dict(name="letra_ringed_case_c", generator="ringed_array", device="nfet_01v8", w=2, l=1.3, fingers=4, rows=2),
]
LOSSES = {
    "letra_case_a": dict(tt=3, ss=2, ff=5.1),
    "letra_case_b": dict(tt=6, ss=4, ff=5),
    "letra_ringed_case_c": dict(tt=1, ss=1.5, ff=0.5),
}


def test_cells_are_grouped_by_device_with_their_worst_corner():
    grouped = wiring_plot.points(CELLS, LOSSES)
    assert list(grouped) == list(wiring_plot.DEVICES)
    assert grouped["nfet_01v8"] == [
        dict(name="letra_case_a", l=0.15, fingers=1, loss=5.1),
        dict(name="letra_ringed_case_c", l=1.3, fingers=8, loss=1.5),
    ]
    assert grouped["pfet_01v8"] == [dict(name="letra_case_b", l=0.15, fingers=6, loss=6)]
    assert grouped["nfet_05v0_nvt"] == []


def test_losses_from_the_logs_of_a_run():
    grouped = wiring_plot.points(CELLS[:2], wiring_plot.wiring_loss.read_losses(CASES / "run"))
    assert [point["loss"] for point in grouped["nfet_01v8"] + grouped["pfet_01v8"]] == [5.1, 6]


def test_device_outside_the_five_fails():
    cells = CELLS + [dict(name="letra_case_d", generator="mos_array", device="nfet_nokit", w=1, l=0.5)]
    losses = dict(LOSSES, letra_case_d=dict(tt=1, ss=1, ff=1))
    with pytest.raises(wiring_plot.TableError, match=r"letra_case_d \(nfet_nokit\)"):
        wiring_plot.points(cells, losses)


@pytest.mark.parametrize("corner", wiring_plot.CORNERS)
def test_cell_without_a_corner_fails(corner):
    losses = {name: dict(loss) for name, loss in LOSSES.items()}
    del losses["letra_ringed_case_c"][corner]
    with pytest.raises(wiring_plot.TableError, match=rf"letra_ringed_case_c \({corner}\)"):
        wiring_plot.points(CELLS, losses)


def test_loss_that_is_not_finite_fails():
    losses = dict(LOSSES, letra_case_b=dict(tt=6, ss=float("nan"), ff=5))
    with pytest.raises(wiring_plot.TableError, match=r"letra_case_b \(ss nan\)"):
        wiring_plot.points(CELLS, losses)


def test_cell_missing_from_the_logs_fails():
    with pytest.raises(wiring_plot.TableError, match=r"letra_ringed_case_c \(tt, ss, ff\)"):
        wiring_plot.points(CELLS, wiring_plot.wiring_loss.read_losses(CASES / "run"))


def test_failed_plot_overwrites_nothing(tmp_path, capsys):
    out = tmp_path / "plot.png"
    out.write_bytes(b"kept")
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    (run / "spec" / "mos" / "ss" / "run.log").unlink()
    for argument in (str(tmp_path / "nowhere"), str(run)):
        assert wiring_plot.main(["--run", argument, "--out", str(out), "--commit", "test"]) == 1
        assert "error:" in capsys.readouterr().err
    assert out.read_bytes() == b"kept"
    assert list(tmp_path.glob("*.png")) == [out]
