from pathlib import Path

import pytest

import scripts

bias = scripts.load("ldo/probes/bias.py", "bias_probe")

CASES = Path(__file__).resolve().parent / "cases" / "bias_probe"
RUN = "bias_mixed.sp at tt 27 C"
TYPICAL = bias.Point("tt", ("tt", "nom", "nom"), 27)
HOT = bias.Point("ff", ("ff", "low", "low"), 125)


def read(name):
    return (CASES / name).read_text()


def row(point, supply, unit, candidate="mixed", off_block=1e-11, startup=1e-7):
    return {"candidate": candidate, "point": point, "supply": supply, "unit": unit,
            "block": 3e-6, "startup": startup, "off_unit": 1e-12, "off_block": off_block}


# operating points

def test_operating_points_are_read():
    values = bias.parse_operating_points(read("dc_good.out"), RUN)
    assert values[("on", "2.1")]["unit"] == pytest.approx(1.98816e-6)
    assert values[("on", "3.3")]["startup"] == pytest.approx(2.88586e-7)
    assert values[("off", "3.3")]["block"] == pytest.approx(3.94608e-11)


@pytest.mark.parametrize("case, message", [
    ("dc_missing.out", "no 'off' line at VIN 3.3"),
    ("dc_garbled.out", "unit (on, VIN 2.1) is '1.98x16E-06'"),
    ("dc_empty.out", "startup (on, VIN 3.3) is ''"),
    ("dc_unparsed.out", "unparsed field 'block'"),
    ("dc_twice.out", "two 'on' lines at VIN 2.1"),
])
def test_bad_operating_points_name_the_run(case, message):
    with pytest.raises(bias.ProbeError) as error:
        bias.parse_operating_points(read(case), RUN)
    assert str(error.value).startswith(RUN)
    assert message in str(error.value)


# ratios and extremes

def test_ratio_is_against_tt_27_at_the_same_supply():
    rows = bias.growth([row(TYPICAL, "2.1", 2e-6), row(TYPICAL, "3.3", 2.5e-6),
                        row(HOT, "2.1", 3e-6), row(HOT, "3.3", 3e-6)])
    assert [item["ratio"] for item in rows] == pytest.approx([1, 1, 1.5, 1.2])


def test_ratio_needs_a_positive_reference():
    with pytest.raises(bias.ProbeError, match="not positive"):
        bias.growth([row(TYPICAL, "2.1", 0.0), row(HOT, "2.1", 3e-6)])


def test_ratio_needs_the_reference_point():
    with pytest.raises(bias.ProbeError, match="no tt 27 C point at VIN 2.1"):
        bias.growth([row(HOT, "2.1", 3e-6)])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_extremes_in_both_orders(order):
    rows = [dict(row(TYPICAL, "2.1", 2e-6), ratio=1.10), dict(row(HOT, "3.3", 3e-6), ratio=1.30)]
    rows = [rows[index] for index in order]
    assert bias.greatest(rows, "ratio")["point"] is HOT
    assert bias.least(rows, "ratio")["point"] is TYPICAL


# start-up waveforms

def ramp_wave(dip=None):
    times = [index * 0.5e-6 for index in range(41)]
    values = [min(time / 10.5e-6, 1.0) * 2e-6 for time in times]
    if dip:
        values[times.index(dip)] = 1.5e-6
    return times, values


def test_startup_figures_by_hand():
    figures = bias.startup_figures(*ramp_wave(), 0.0, RUN)
    assert figures["final"] == pytest.approx(2e-6)
    assert figures["reach"] == pytest.approx(9.45e-6)
    assert figures["settled"] == pytest.approx(9.5e-6)
    assert figures["ripple"] == 0


def test_settling_waits_for_a_late_dip():
    figures = bias.startup_figures(*ramp_wave(dip=12e-6), 0.0, RUN)
    assert figures["reach"] == pytest.approx(9.45e-6)
    assert figures["settled"] == pytest.approx(12.5e-6)


def test_times_count_from_the_event():
    figures = bias.startup_figures(*ramp_wave(), 1e-6, RUN)
    assert figures["reach"] == pytest.approx(8.45e-6)


def test_dead_block_is_an_error():
    times, _ = ramp_wave()
    with pytest.raises(bias.ProbeError, match="did not start"):
        bias.startup_figures(times, [0.0] * len(times), 0.0, RUN)
    falling = [3e-6 - 2e-6 * index / (len(times) - 1) for index in range(len(times))]
    with pytest.raises(bias.ProbeError, match="never rises through 90 %"):
        bias.startup_figures(times, falling, 0.0, RUN)


@pytest.mark.parametrize("case, message", [
    ("wave_fields.txt", "wave line 2 has 3 fields"),
    ("wave_number.txt", "wave line 2 is '2.0e-1z'"),
])
def test_bad_waves_name_the_line(case, message):
    with pytest.raises(bias.ProbeError, match=message):
        bias.parse_wave(read(case), RUN)


def test_short_wave_is_an_error():
    with pytest.raises(bias.ProbeError, match="too few"):
        bias.parse_wave(" 0 1e-6\n 1e-6 2e-6\n", RUN)


def test_reach_of_ngspice():
    assert bias.parse_reach(read("reach_good.out"), RUN) == pytest.approx(3.00743e-6)
    with pytest.raises(bias.ProbeError, match="found no 90 % crossing"):
        bias.parse_reach(read("reach_none.out"), RUN)
    with pytest.raises(bias.ProbeError, match="found 0"):
        bias.parse_reach("", RUN)


# limits of the chosen circuit

@pytest.mark.parametrize("off_block, startup, passed", [
    (9.99e-9, 0.999e-6, (True, True)),
    (10.01e-9, 0.999e-6, (False, True)),
    (9.99e-9, 1.001e-6, (True, False)),
])
def test_limits_just_past(off_block, startup, passed):
    rows = [row(TYPICAL, "2.1", 2e-6), row(HOT, "3.3", 2e-6, off_block=off_block, startup=startup)]
    checks = bias.verdicts(rows, [])
    assert tuple(result for _, result in checks) == passed
    assert "ff 125 C, VIN 3.3 V" in checks[0][0]


def test_unsettled_startup_fails():
    item = {"case": "ramp 2.1", "point": TYPICAL, "start": 0.0, "end": 40e-6,
            "settled": 36e-6, "ripple": 0.0}
    assert bias.verdicts([row(TYPICAL, "2.1", 2e-6)], [item])[-1][1] is False
    item.update(settled=30e-6, ripple=2e-3)
    assert bias.verdicts([row(TYPICAL, "2.1", 2e-6)], [item])[-1][1] is False
    item.update(ripple=0.5e-3)
    assert bias.verdicts([row(TYPICAL, "2.1", 2e-6)], [item])[-1][1] is True


# points

def test_points_of_the_specification():
    points = bias.all_points()
    assert len(points) == 16
    assert points[-1].name == "sf res low 125 C"
    assert sum(point.label == "ff" and point.temp == 125 for point in points) == 1


@pytest.mark.parametrize("case, message", [
    ("limits_garbled.toml", "not valid TOML"),
    ("limits_no_quiescent.toml", "no quiescent row"),
    ("limits_no_tt.toml", "no tt corner at 27 C"),
    ("limits_bad_corner.toml", "unknown process 'nokit'"),
    ("limits_absent.toml", "no such file"),
])
def test_bad_limits_are_named(case, message):
    with pytest.raises(bias.ProbeError) as error:
        bias.spec_points(CASES / case)
    assert case in str(error.value)
    assert message in str(error.value)


# whole runs

def canned(bad_point):
    good, bad = read("dc_good.out"), read("dc_missing.out")
    return lambda folder, deck, point, case=None: bad if point.name == bad_point else good


def test_bad_run_writes_nothing(tmp_path, monkeypatch, capsys):
    out = tmp_path / "bias_results.txt"
    out.write_text("old\n")
    monkeypatch.setattr(bias, "run_deck", canned("fs 125 C"))
    assert bias.main(["--folder", str(tmp_path / "runs"), "--out", str(out)]) == 1
    assert "at fs 125 C: no 'off' line at VIN 3.3" in capsys.readouterr().err
    assert out.read_text() == "old\n"


def test_results_say_they_are_generated(tmp_path, monkeypatch):
    out = tmp_path / "bias_results.txt"
    monkeypatch.setattr(bias, "run_deck", canned(None))
    monkeypatch.setattr(bias, "startup", lambda rows, folder: [])
    assert bias.main(["--folder", str(tmp_path / "runs"), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("# Generated by ldo/probes/bias.py")
    assert "worst ratio 1.000 at tt -40 C, VIN 2.1 V" in text


def test_chosen_circuit_gives_the_unit_current(tmp_path):
    output = bias.run_deck(tmp_path / "run", "bias_mixed.sp", TYPICAL)
    values = bias.parse_operating_points(output, RUN)
    assert values[("on", "2.1")]["unit"] == pytest.approx(2e-6, rel=0.03)
    assert values[("off", "2.1")]["block"] < 10e-9
