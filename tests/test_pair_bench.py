import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from letra import corners
import scripts

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "pair"
STANDIN_LIST = CASES / "standin.toml"
LIBRARY_LIST = ROOT / "letra" / "library" / "diff_pair.toml"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"

pair_deck = scripts.load("benches/pair_deck.py", "pair_deck")
pair_mc = scripts.load("benches/pair_mc.py", "pair_mc")

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
QUANTITIES = ("id", "gm", "gmbs", "gds")


def read_limits():
    data = tomllib.loads(LIMITS.read_text())
    (row,) = [row for row in data["spec"] if row["figure"] == f"pair.{pair_deck.FIGURE}"]
    (typical,) = [corner for corner in data["corner"] if corner["name"] == "tt"]
    return row["max"], typical["vdd"], typical["temp"]


LIMIT, VDD, TEMP = read_limits()


def run_deck(folder, cells, listing=STANDIN_LIST):
    """The generated deck with models, vdd and the stand-ins prepended, as signoff would, and device A probed."""
    deck = folder / "pair.sp"
    assert pair_deck.main(["--cells", str(listing), "--out", str(deck)]) == 0
    lines = deck.read_text().splitlines()
    head = [lines[0], corners.header("tt", TEMP), f".param vdd={VDD}"]
    head += [f".include {CASES / (cell['name'] + '.spice')}" for cell in cells]

    # operating point of device A at balance, for the hand calculation
    probes = []
    for index, cell in enumerate(cells, 1):
        device = f"@m.xpair{index}.xa.m{pair_deck.PREFIX}{cell['device']}"
        probes.append("print " + " ".join(f"{device}[{name}]" for name in QUANTITIES))
    end = lines.index(".endc")
    run = folder / "run.sp"
    run.write_text("\n".join(head + lines[1:end] + probes + lines[end:]) + "\n")

    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    return read_run(output, cells)


def read_run(output, cells):
    found = re.findall(rf"^(\w+): tail \S+ A, .*\n{pair_deck.FIGURE} = (\S+)$", output, re.MULTILINE)
    assert [name for name, _ in found] == [cell["name"] for cell in cells], output
    results = {}
    for index, (name, figure) in enumerate(found, 1):
        point = {}
        for quantity in QUANTITIES:
            match = re.search(rf"^@m\.xpair{index}\.\S+\[{quantity}\] = (\S+)$", output, re.MULTILINE)
            assert match, f"no {quantity} of xpair{index}"
            point[quantity] = abs(float(match.group(1)))
        results[name] = dict(figure=float(figure), point=point)
    return results


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    cells = pair_deck.read_cells([STANDIN_LIST])
    return run_deck(tmp_path_factory.mktemp("pair"), cells)


def resistor(cell, name):
    for line in (CASES / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            return float(words[3].replace("k", "e3"))
    raise AssertionError(f"no {name} in {cell}")


# Figure against the hand calculation

def test_symmetric_standin_reads_zero(standin):
    assert standin["letra_pair_standin"]["figure"] < 1e-3


@pytest.mark.parametrize("cell, more, less", [
    ("letra_pair_standin_source", "RSA", "RSB"),
    ("letra_pair_standin_p", "RSB", "RSA"),
])
def test_source_resistor_against_hand(standin, cell, more, less):
    # At equal currents the extra drop I R also lifts the threshold through the body, by gmbs / gm.
    point = standin[cell]["point"]
    extra = resistor(cell, more) - resistor(cell, less)
    hand = point["id"] * extra * (1 + point["gmbs"] / point["gm"])
    assert standin[cell]["figure"] * 1e-6 == pytest.approx(hand, rel=0.05)
    assert standin[cell]["figure"] > LIMIT


def test_drain_resistor_against_hand(standin):
    point = standin["letra_pair_standin_drain"]["point"]
    drop = point["id"] * resistor("letra_pair_standin_drain", "RDA")
    hand = drop * point["gds"] / point["gm"]
    assert standin["letra_pair_standin_drain"]["figure"] * 1e-6 == pytest.approx(hand, rel=0.05)


def test_tail_splits_evenly(standin):
    cells = {cell["name"]: cell for cell in pair_deck.read_cells([STANDIN_LIST])}
    for name, result in standin.items():
        assert result["point"]["id"] == pytest.approx(pair_deck.tail(cells[name]) / 2, rel=1e-3), name


# Bias at the sizes whose tail node comes nearest its rail, found by a sweep of one kit device
# over w and l at tt, ss and ff (w, l in um)
NEAREST_RAIL = {
    "nfet_01v8": [(0.42, 0.15), (1.0, 0.25)],
    "pfet_01v8": [(10.0, 4.0), (10.0, 8.0)],
    "nfet_g5v0d10v5": [(1.0, 4.0), (1.0, 8.0)],
    "pfet_g5v0d10v5": [(10.0, 8.0)],
    "nfet_05v0_nvt": [(1.0, 25.0)],
}
TAIL_ROOM = 0.25


def kit_pair(name, device, w, l):
    model = pair_deck.PREFIX + device
    return [f".subckt {name} DA DB GA GB S B",
            f"XA DA GA S B {model} w={w:g} l={l:g}",
            f"XB DB GB S B {model} w={w:g} l={l:g}",
            ".ends"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_tail_node_leaves_room_for_a_tail_device(tmp_path, corner):
    data = tomllib.loads(LIMITS.read_text())
    (spec,) = [entry for entry in data["corner"] if entry["name"] == corner]
    cells, models = [], []
    for device, sizes in NEAREST_RAIL.items():
        for w, l in sizes:
            name = f"kit_{device}_{len(cells)}"
            cells.append(dict(name=name, device=device, w=w, l=l, fingers=1, rows=1))
            models += kit_pair(name, device, w, l)

    lines = pair_deck.deck(cells, ["kit devices"]).splitlines()
    head = [lines[0], corners.header(corner, spec["temp"]), f".param vdd={spec['vdd']}"]
    (tmp_path / "run.sp").write_text("\n".join(head + models + lines[1:]) + "\n")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output

    found = dict(re.findall(r"^(kit_\w+): tail \S+ A, source (\S+) V", output, re.MULTILINE))
    assert sorted(found) == sorted(cell["name"] for cell in cells), output
    for cell in cells:
        source = float(found[cell["name"]])
        room = source if cell["device"].startswith("n") else spec["vdd"] - source
        assert room >= TAIL_ROOM, (cell, corner, source)


# Deck structure

def test_deck_wiring_of_both_polarities():
    cells = pair_deck.read_cells([STANDIN_LIST])
    text = pair_deck.deck(cells, ["tests/cases/pair/standin.toml"])
    lines = text.splitlines()
    assert not lines[0].startswith("*") and "pair" in lines[0]
    assert lines[1].startswith("* Generated by benches/pair_deck.py")
    assert "xpair1 da1 db1 ga1 cm1 s1 0 letra_pair_standin" in lines
    assert "itail1 s1 0 3.52e-05" in lines
    assert "vda1 da1 0 {vdd-0.3}" in lines and "vdb1 db1 0 {vdd-0.3}" in lines
    assert "xpair4 da4 db4 ga4 cm4 s4 s4 letra_pair_standin_p" in lines
    assert "itail4 top s4 4e-06" in lines
    assert "vda4 da4 0 0.3" in lines and "vdb4 db4 0 0.3" in lines
    assert not any(line.startswith("xpair") and "m=" in line for line in lines)
    assert text.count(f'echo "{pair_deck.FIGURE} = $&uv"') == len(cells)


def test_tail_of_the_error_amplifier_pair():
    cells = {cell["name"]: cell for cell in pair_deck.read_cells([LIBRARY_LIST])}
    assert pair_deck.tail(cells["letra_pair_pfet_g5v0d10v5"]) == pytest.approx(4e-6)


def test_committed_deck_is_generated_from_the_library():
    lists = ["letra/library/diff_pair.toml", "letra/library/diff_pair_corners.toml"]
    cells = pair_deck.read_cells([ROOT / path for path in lists])
    assert (ROOT / "benches" / "pair.sp").read_text() == pair_deck.deck(cells, lists)


# Bad cell lists

@pytest.mark.parametrize("case, message", [
    ("garbled", r"garbled\.toml"),
    ("empty", r"no cell in .*empty\.toml"),
    ("not_tables", r"not_tables\.toml: 'cell' must be a list"),
    ("unknown_key", r"unknown_key\.toml: letra_pair_misspelt has unknown keys finger"),
    ("unknown_device", r"unknown_device\.toml: letra_pair_unknown has an unknown device nfet_99v9"),
    ("other_generator", r"other_generator\.toml: letra_mos_nfet_01v8_min is drawn by 'mos_array'"),
    ("zero_width", r"zero_width\.toml: letra_pair_narrow needs a positive w"),
    ("zero_fingers", r"zero_fingers\.toml: letra_pair_none needs fingers to be a whole number"),
    ("twice", r"twice\.toml: letra_pair_same is listed twice"),
    ("missing", r"missing\.toml"),
])
def test_bad_list_fails_and_keeps_the_old_deck(tmp_path, capsys, case, message):
    listing = CASES / "bad" / f"{case}.toml"
    assert listing.exists() != (case == "missing")
    with pytest.raises(pair_deck.DeckError, match=message):
        pair_deck.read_cells([listing])

    deck = tmp_path / "pair.sp"
    deck.write_text("old deck\n")
    assert pair_deck.main(["--cells", str(listing), "--out", str(deck)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert deck.read_text() == "old deck\n"


# Monte Carlo arithmetic and parser

def test_hand_sigma_of_the_error_amplifier_pair():
    # kit A_VT of pfet_g5v0d10v5 is 12 mV um: sqrt(2) * 12 / sqrt(40 * 2) = 1.897 mV
    cell = dict(name="x", device="pfet_g5v0d10v5", w=5.0, l=2.0, fingers=8, rows=1)
    assert pair_mc.hand_sigma(cell) == pytest.approx(1.8974e-3, rel=1e-4)


def test_hand_sigma_takes_the_nfet_01v8_size_factor():
    # 3.356 mV um times the kit's factor at 2 / 0.5: 1.12 * 1.0875 * 1.055
    cell = dict(name="x", device="nfet_01v8", w=2.0, l=0.5, fingers=4, rows=1)
    assert pair_mc.hand_sigma(cell) == pytest.approx(math.sqrt(2) * 3.356e-3 * 1.285 / 2, rel=1e-3)


CELLS = [dict(name="letra_pair_a"), dict(name="letra_pair_b")]


def test_parser_reads_every_sample():
    output = "".join(f"pair_sample letra_pair_a {k}e-4\npair_sample letra_pair_b -{k}e-4\n" for k in range(1, 4))
    offsets = pair_mc.parse(output, CELLS, 3)
    assert offsets == {"letra_pair_a": [1e-4, 2e-4, 3e-4], "letra_pair_b": [-1e-4, -2e-4, -3e-4]}


@pytest.mark.parametrize("output, message", [
    ("pair_sample letra_pair_a 1e-4\npair_sample letra_pair_b 2e-4\npair_sample letra_pair_a 1e-4\n",
     "letra_pair_b has 1 of 2 samples"),
    ("pair_sample letra_pair_a 1e-4\npair_sample letra_pair_b 1,5e-4\n", "garbled offset '1,5e-4' of letra_pair_b"),
    ("pair_sample letra_pair_a nan\npair_sample letra_pair_b 2e-4\n", "offset nan of letra_pair_a is not a number"),
    ("pair_sample letra_pair_c 1e-4\n", "letra_pair_c, which is not in the cell list"),
    ("ngspice stopped\n", "letra_pair_a has 0 of 2 samples"),
])
def test_parser_refuses_a_garbled_run(output, message):
    with pytest.raises(pair_mc.MonteCarloError, match=re.escape(message)):
        pair_mc.parse(output, CELLS, 2)
