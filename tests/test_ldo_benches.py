"""The regulator's bench decks run on stand-ins whose figures are known by hand."""

import math
from pathlib import Path

import pytest

from letra import ldo_sim

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "ldo" / "benches"
CASES = ROOT / "tests" / "cases" / "ldo_benches"

# (sel, vin) in the order every bench loops over them
SETTINGS = [(sel, vin) for sel in (0, 1) for vin in (2.1, 3.3)]


def run(bench, cells, cload="100p"):
    return ldo_sim.bench(BENCHES / bench, "tt", 27, f"test_ldo_benches_{Path(cells).stem}", cells=CASES / cells,
                         params={"cload": cload})


def vset(sel):
    return 1.2 if sel else 1.8


# dc bench on regulation.spice

@pytest.fixture(scope="module")
def dc():
    return run("dc.sp", "regulation.spice")


def test_quiescent_current(dc):
    hand = [25 + vin / 100e3 * 1e6 + 10 * sel for sel, vin in SETTINGS]
    assert dc["iq_ua"] == pytest.approx(hand, rel=1e-4)


def test_line_regulation_is_a_positive_magnitude(dc):
    # VOUT falls with VIN in the stand-in
    assert dc["line_mv_per_v"] == pytest.approx([0.5, 0.3], rel=1e-4)


def test_load_regulation(dc):
    hand = [5 - 2 * sel for sel, vin in SETTINGS]
    assert dc["load_mv_per_ma"] == pytest.approx(hand, rel=1e-4)


def test_dropout(dc):
    # 200 mV of headroom plus 10 mA through 5 ohm
    assert dc["dropout_mv"] == pytest.approx([200 + 10 * 5], rel=1e-4)


# loop bench on loop.spice, with a cload large enough to add a third pole

LOOP_CLOAD = 10e-9
POLES = (1 / (2 * math.pi * 1e3 * 10e-6), 1 / (2 * math.pi * 1e3 * 10e-9))
OUTPUT, DIVIDER = 1e3, 3e3


def output_share(frequency, cload):
    """VOUT over the amplifier's output, with 1k out into the divider and cload."""
    parallel = OUTPUT * DIVIDER / (OUTPUT + DIVIDER)
    return DIVIDER / (OUTPUT + DIVIDER) / (1 + 2j * math.pi * frequency * parallel * cload)


def loop_gain(frequency, sel, vin, cload):
    gain = 2000 if vin > 2.7 else 1000
    beta = (1 / 3) * (1.5 if sel else 1)
    value = gain * beta * output_share(frequency, cload)
    for pole in POLES:
        value /= 1 + 1j * frequency / pole
    return value


def phase_margin(sel, vin, cload):
    low, high = 1.0, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle, sel, vin, cload)) > 1 else (low, middle)
    parallel = OUTPUT * DIVIDER / (OUTPUT + DIVIDER)
    lag = sum(math.atan(low / pole) for pole in POLES) + math.atan(2 * math.pi * low * parallel * cload)
    return 180 - math.degrees(lag)


@pytest.fixture(scope="module")
def loop():
    return run("loop.sp", "loop.spice", cload="10n")


def test_phase_margin(loop):
    # seven loads per setting, all alike for this stand-in
    hand = [phase_margin(sel, vin, LOOP_CLOAD) for sel, vin in SETTINGS for _ in range(7)]
    assert max(hand) - min(hand) > 25
    assert loop["pm_deg"] == pytest.approx(hand, abs=2)


def test_supply_rejection(loop):
    hand = []
    for sel, vin in SETTINGS:
        share = (0.005 if vin > 2.7 else 0.01) * abs(output_share(10e3, LOOP_CLOAD))
        hand.append(-20 * math.log10(share / abs(1 + loop_gain(10e3, sel, vin, LOOP_CLOAD))))
    assert loop["psr_db"] == pytest.approx(hand, abs=0.01)


# step bench on step.spice, with no cload

def edge(source, held, target, start, reference):
    """VOUT's offset from the new target, taken back to the start of the 1 us ramp, and the settling time.

    The held capacitor sees tau = 50n*(Rs + Rheld) and reaches VOUT with the weight Rs/(Rs + Rheld).
    The settling time counts from the start of the ramp to the 0.1 % band around VOUT at the reference time.
    """
    ramp = 1e-6
    tau = 50e-9 * (source + held)
    weight = source / (source + held)
    lag = -weight * (target[1] - target[0]) * tau / ramp * (math.exp(ramp / tau) - 1)
    level = target[1] + lag * math.exp(-(reference - start) / tau)
    settled = -tau * math.log(0.001 * level / abs(lag) + math.exp(-(reference - start) / tau))
    return lag, settled


def step_figures(sel, vin):
    source = 5 if vin > 2.7 else 10
    light, heavy = vset(sel) - source * 0.1e-3, vset(sel) - source * 10e-3
    lag, rise = edge(source, 10, (light, heavy), 2e-6, 19.99e-6)
    undershoot = light - (heavy + lag * math.exp(-18e-6 / (50e-9 * (source + 10))))
    _, fall = edge(source, 30, (heavy, light), 20e-6, 37.9e-6)
    return undershoot * 1e3, rise * 1e6, fall * 1e6


@pytest.fixture(scope="module")
def step():
    return run("step.sp", "step.spice", cload="0")


def test_undershoot(step):
    hand = [step_figures(sel, vin)[0] for sel, vin in SETTINGS]
    assert step["undershoot_mv"] == pytest.approx(hand, abs=0.05)


def test_settling_of_both_edges(step):
    hand = [time for sel, vin in SETTINGS for time in step_figures(sel, vin)[1:]]
    assert all(rise < 0.8 * fall for rise, fall in zip(hand[::2], hand[1::2]))
    assert step["settle_us"] == pytest.approx(hand, abs=0.02)


# shutdown bench on shutdown.spice

def test_shutdown_current_and_gate_after_the_falling_edge():
    # S decays from VIN with 100 us from the middle of EN's 10 ns edge at 10 us, averaged over 300 to 309 us
    tau, edge_time = 100e-6, 10.005e-6
    mean = 3.3 * tau / 9e-6 * (math.exp(-(300e-6 - edge_time) / tau) - math.exp(-(309e-6 - edge_time) / tau))
    figures = run("shutdown.sp", "shutdown.spice", cload="100p")
    assert figures["shutdown_ua"] == pytest.approx([mean, 2 * mean], rel=1e-3)
    assert figures["pg_below_vin_mv"] == pytest.approx([10 * mean, 10 * mean], rel=1e-3)


# ladder bench on trim.spice

def test_trim_steps_follow_the_code():
    weights = (1, 2, 4, 8.5)
    hand = []
    for sel in (0, 1):
        levels = [vset(sel) * (1 + 0.004 * (sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) - 8))
                  for code in range(16)]
        hand += [(after - before) * 1e3 for before, after in zip(levels, levels[1:])]
    assert run("ladder.sp", "trim.spice")["step_mv"] == pytest.approx(hand, abs=1e-3)


def test_runs_read_the_kits_spinit_as_the_signoff_does():
    run("ladder.sp", "trim.spice")
    assert "Compatibility modes selected: hs a" in (ldo_sim.RUNS / "test_ldo_benches_trim" / "run.out").read_text()


# failing runs

@pytest.mark.parametrize("cells, message", [
    ("no_dropout.spice", "meas dc vin_at find v(vin)"),
    ("no_ends.spice", "ngspice ended with status 1"),
])
def test_failing_run_names_the_bench(cells, message):
    with pytest.raises(ldo_sim.SimulationError) as error:
        run("dc.sp", cells)
    assert str(error.value).startswith("dc.sp at tt 27 C: ")
    assert message in str(error.value)


def test_figure_that_the_deck_never_prints_fails():
    with pytest.raises(ldo_sim.SimulationError, match="printed no settle_us"):
        ldo_sim.bench(BENCHES / "ladder.sp", "tt", 27, "test_benches_expect", cells=CASES / "trim.spice",
                      expect=("step_mv", "settle_us"))
