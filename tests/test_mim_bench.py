import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from letra import build, corners
import scripts

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "mim"
STANDIN_LIST = CASES / "standin.toml"
LIBRARY_LIST = ROOT / "letra" / "library" / "mim_array.toml"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"

mim_deck = scripts.load("benches/mim_deck.py", "mim_deck")

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def typical():
    data = tomllib.loads(LIMITS.read_text())
    (corner,) = [corner for corner in data["corner"] if corner["name"] == "tt"]
    return corner["vdd"], corner["temp"]


VDD, TEMP = typical()


def kit_parameter(path, name):
    """Nominal value of a .param in a kit model file, before any corner factor."""
    text = path.read_text()
    value = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    match = re.search(rf"^\s*\+?\s*\.?(?:param\s+)?{name}\s*=\s*\{{?\s*({value})", text, re.MULTILINE)
    assert match, f"no {name} in {path}"
    return float(match.group(1))


def area_coefficients():
    """Capacitance per um2 and the growth of each side in um, as the combined models apply them."""
    folder = corners.combined() / "continuous"
    area = kit_parameter(folder / "parameters_cap_nom.spice", "sw_cap_mim_ca") * 1e12
    grow = kit_parameter(folder / "parameters_cap_nom.spice", "sw_cap_mim_dw") * 1e6
    return area, grow


def unit_capacitance(w, l):
    """One cap_mim_m3_1 in F, by hand from the combined models at tt."""
    area, grow = area_coefficients()
    return area * (w + grow) * (l + grow) * 1e-12


def run_ngspice(folder, deck):
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    return output


def run_deck(folder, listing, netlists):
    """Run the generated deck with the models, the stand-ins and vdd put in as signoff would."""
    deck = folder / "mim.sp"
    assert mim_deck.main(["--cells", str(listing), "--out", str(deck)]) == 0
    lines = deck.read_text().splitlines()
    head = [lines[0], corners.header("tt", TEMP).rstrip("\n")]
    head += [f".include {netlist}" for netlist in netlists]
    head.append(f".param vdd={VDD}")
    run = folder / "run.sp"
    run.write_text("\n".join(head + lines[1:]) + "\n")
    return run_ngspice(folder, run)


def bench_figures(output):
    pattern = r"^(\w+): cref (\S+) F, carray (\S+) F\s*^wiring_pct = (\S+)$"
    found = re.findall(pattern, output, re.MULTILINE)
    assert len(found) == len(re.findall(r"^wiring_pct = ", output, re.MULTILINE)), output
    return {name: dict(cref=float(cref), carray=float(carray), figure=float(figure))
            for name, cref, carray, figure in found}


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    cells = mim_deck.read_cells([STANDIN_LIST])
    netlists = [CASES / f"{cell['name']}.spice" for cell in cells]
    figures = bench_figures(run_deck(tmp_path_factory.mktemp("mim"), STANDIN_LIST, netlists))
    assert list(figures) == [cell["name"] for cell in cells]
    return figures


# Figure against the hand calculation: the wiring each stand-in holds over four 5 x 5 um units.
# The bottom plate's capacitance to the substrate is shorted by the bench, so it reads nothing.
HAND_WIRING = {
    "letra_mim_standin_clean": 0.0,
    "letra_mim_standin_plates": 5e-15,
    "letra_mim_standin_top": 3e-15,
    "letra_mim_standin_bottom": 0.0,
}


@pytest.mark.parametrize("cell", HAND_WIRING)
def test_figure_matches_hand_calculation(standin, cell):
    units = 4 * unit_capacitance(5, 5)
    hand = 100 * HAND_WIRING[cell] / units
    figure = standin[cell]["figure"]
    print(f"{cell}: bench {figure:.4g} %, hand {hand:.4g} % (tt, {TEMP} C)")
    assert standin[cell]["cref"] == pytest.approx(units, rel=1e-3)
    if hand:
        assert hand / 2 < figure < hand * 2
        assert figure == pytest.approx(hand, rel=0.01)
    else:
        assert abs(figure) < 1e-6


def test_extra_capacitance_reads_positive(standin):
    # a figure that met the max only by being negative would hide wiring, so the sense is pinned here
    assert standin["letra_mim_standin_plates"]["figure"] > 1
    assert standin["letra_mim_standin_plates"]["carray"] > standin["letra_mim_standin_plates"]["cref"] > 0


# Cell lists that the deck generator must refuse

@pytest.mark.parametrize("listing, message", [
    ("missing.toml", "No such file"),
    ("bad/empty.toml", "no cell"),
    ("bad/garbled.toml", "garbled.toml"),
    ("bad/unknown_key.toml", "unknown keys column"),
])
def test_bad_cell_list_is_refused(tmp_path, capsys, listing, message):
    out = tmp_path / "mim.sp"
    assert mim_deck.main(["--cells", str(CASES / listing), "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_cell_of_another_generator_is_refused(tmp_path):
    listing = tmp_path / "cells.toml"
    listing.write_text('[[cell]]\nname = "letra_x"\ngenerator = "mos_array"\nw = 2\nl = 2\n')
    with pytest.raises(mim_deck.DeckError, match="mos_array"):
        mim_deck.read_cells([listing])


def test_committed_deck_is_current(tmp_path):
    out = tmp_path / "mim.sp"
    assert mim_deck.main(["--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "benches" / "mim.sp").read_text()


# Second method: the schematic of each listed array in an AC run against the kit's coefficients

def schematic_capacitance(folder, name, corner="tt"):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"{name} schematic, TOP driven with BOT grounded",
        corners.header(corner, TEMP).rstrip("\n"),
        f".include {folder / 'spice' / f'{name}.spice'}",
        "vtop top 0 dc 0 ac 1",
        f"xarray top 0 {name}",
        ".control",
        "ac lin 1 1e6 1e6",
        "let c = -imag(i(vtop)) / (2 * pi * 1e6)",
        'echo "capacitance = $&c"',
        ".endc",
        ".end",
        "",
    ]))
    output = run_ngspice(folder, deck)
    return float(re.search(r"^capacitance = (\S+)$", output, re.MULTILINE).group(1))


@pytest.mark.parametrize("entry", tomllib.loads(LIBRARY_LIST.read_text())["cell"], ids=lambda entry: entry["name"])
def test_schematic_capacitance_matches_the_kit_coefficients(tmp_path, entry):
    build.build([entry], tmp_path)
    simulated = schematic_capacitance(tmp_path, entry["name"])
    w, l, count = entry["w"], entry["l"], entry["columns"] * entry["rows"]
    hand = count * unit_capacitance(w, l)

    # the ngspice model set's own coefficients, area and perimeter
    rescap = corners.combined() / "rescap" / "res_typical__cap_typical__lin.spice"
    area = kit_parameter(rescap, "camimc")
    perimeter = kit_parameter(rescap, "cpmimc")
    plain = count * (area * w * l + perimeter * 2 * (w + l))

    print(f"{entry['name']}: schematic {simulated * 1e15:.2f} fF, hand {hand * 1e15:.2f} fF, "
          f"area and perimeter {plain * 1e15:.2f} fF (tt, {TEMP} C)")
    assert simulated == pytest.approx(hand, rel=0.01)
    assert simulated == pytest.approx(plain, rel=0.03)
