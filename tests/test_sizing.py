"""Hand sizing of letra_ldo against its own probes and against simulations of the schematic."""

import re
from pathlib import Path

import pytest

from letra import ldo_sim, sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
BENCHES = ROOT / "ldo" / "benches"


@pytest.fixture(scope="module")
def sized():
    return sizing.Sizing()


def point(bench, corner, temp, name, **values):
    if not ldo_sim.SIZED.is_file():
        pytest.fail(f"{ldo_sim.SIZED} is missing: run make netlist before the tests")
    return ldo_sim.bench(BENCHES / bench, corner, temp, name, params=values)


# worst-case picks

def test_worst_picks_the_largest_in_both_orders():
    assert sizing.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert sizing.worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert sizing.worst({"a": 1.0, "b": 2.0}, larger=False) == ("a", 1.0)
    assert sizing.worst({"b": 2.0, "a": 1.0}, larger=False) == ("a", 1.0)


def test_worst_of_nothing_fails():
    with pytest.raises(sizing.SizingError):
        sizing.worst({})


def test_iq_worst_point_follows_the_bias_growth(sized):
    units = dict(sized.units)
    own = dict(sized.bias_own)
    for hot, cold in ((("ss", 125, 3.3), ("ff", -40, 3.3)), (("ff", -40, 3.3), ("ss", 125, 3.3))):
        grown = dict(units)
        grown[hot] = 3 * units[hot]
        other = sizing.Sizing(data=sized.data, bias=(grown, own))
        totals = {key: other.iq(*key[:2], "1.8", key[2]) for key in units}
        assert sizing.worst(totals)[0] == hot


def test_pass_worst_corner_follows_the_weaker_device(sized):
    assert sized.pass_worst in {(c, t) for c in sizing.CORNERS for t in sizing.TEMPS}
    dropouts = {key: sized.dropout(*key) for key in ((sized.pass_worst), ("ff", -40))}
    assert sizing.worst(dropouts)[0] == sized.pass_worst


# probe results

@pytest.mark.parametrize("name, message", [
    ("bias_missing.txt", "no unit current of candidate mixed at fs 27 C, VIN 3.3 V"),
    ("bias_garbled.txt", "unparsed bias result line"),
    ("bias_empty.txt", "no single section"),
    ("nothing_here.txt", "cannot read"),
])
def test_bad_bias_results_fail_with_their_name(name, message):
    with pytest.raises(sizing.SizingError, match=re.escape(message)):
        sizing.unit_currents(CASES / name)


def test_good_bias_results_load():
    units, own = sizing.unit_currents(CASES / "bias_good.txt")
    assert units["tt", 27, 3.3] == pytest.approx(2.018e-6, rel=0.05)


def test_garbled_bias_circuit_fails():
    with pytest.raises(sizing.SizingError, match="unparsed size"):
        sizing.bias_params(CASES / "bias_circuit_garbled.sp")


# checks just past what the sizes give

def test_phase_margin_request_just_past_the_sizes_fails(sized):
    least = min(sized.margin(p)["pm"] for p in sized.points())
    below = [m for m in sized.report(min_pm=least - 0.1)[1] if m.startswith("phase margin")]
    above = [m for m in sized.report(min_pm=least + 0.1)[1] if m.startswith("phase margin")]
    assert below == [] and len(above) >= 1


def test_iq_request_just_past_the_sizes_fails(sized):
    worst_iq = max(sized.iq(c, t, "1.8", v) for c in sizing.CORNERS for t in sizing.TEMPS for v in (2.1, 3.3))
    assert not [m for m in sized.report(max_iq=worst_iq * 1.001)[1] if m.startswith("IQ")]
    assert [m for m in sized.report(max_iq=worst_iq * 0.999)[1] if m.startswith("IQ")]


def test_sizes_file_is_what_the_sizing_writes(sized):
    assert (ROOT / "ldo" / "sizes.toml").read_text() == "\n".join(sized.write())


# second methods: the schematic in ngspice

@pytest.mark.parametrize("corner, temp", [("tt", 27), ("ff", -40)])
def test_iq_and_vout_agree_with_the_operating_point(sized, corner, temp):
    figures = point("op.sp", corner, temp, f"test_op_{corner}_{temp}", vin=3.3, sel=0, load=0)
    assert figures["vout"][0] == pytest.approx(1.8, rel=0.15)
    assert figures["iq"][0] * 1e-6 == pytest.approx(sized.iq(corner, temp, "1.8", 3.3), rel=0.15)


LOOP_POINTS = [
    pytest.param(125, 3.3, 1, id="125C-3.3V-1.2V-noload-100p"),
    pytest.param(125, 3.3, 0, id="125C-3.3V-1.8V-noload-100p"),
]


@pytest.mark.parametrize("temp, vin, sel", LOOP_POINTS)
def test_phase_margin_agrees_with_the_loop_probe(sized, temp, vin, sel):
    figures = point("loop_point.sp", "tt", temp, f"test_loop_{temp}_{sel}", vin=vin, sel=sel, load=0, cload="100p")
    predicted = sized.margin(sizing.Point("tt", temp, vin, "1.2" if sel else "1.8", 0.0, 100e-12))["pm"]
    assert abs(figures["pm_deg"][0] - predicted) <= 8.0


def test_undershoot_agrees_with_the_transient(sized):
    # the step bench's first case is the 1.8 V setting at VIN 2.1 V
    figures = point("step.sp", "tt", 27, "test_step", cload=0)
    predicted = sized.undershoot(sizing.Point("tt", 27, 2.1, "1.8", 0.0, 0.0))
    assert figures["undershoot_mv"][0] * 1e-3 == pytest.approx(predicted, rel=0.30)
