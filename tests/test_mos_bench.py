import json
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from letra import build as letra_build
from letra.layout import Drawing
import scripts

ROOT = Path(__file__).resolve().parent.parent
WIRING = Path(__file__).parent / "cases" / "wiring"
STANDIN_LIST = WIRING / "standin.toml"
LIBRARY_LIST = ROOT / "letra" / "library" / "mos_array.toml"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"


def load_generator(path, name="mos_deck"):
    return scripts.load(path, name)


mos_deck = load_generator(ROOT / "benches" / "mos_deck.py")


def read_limits():
    """Limit of the wiring loss and the typical corner, as signoff reads them."""
    data = tomllib.loads(LIMITS.read_text())
    (row,) = [row for row in data["spec"] if row["figure"] == f"mos.{mos_deck.FIGURE}"]
    (typical,) = [corner for corner in data["corner"] if corner["name"] == "tt"]
    return row["max"], typical["vdd"], typical["temp"]


LIMIT, VDD, TEMP = read_limits()
VDS = mos_deck.VDS
FINGERS = 8

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def kit_library(folder):
    """sky130.lib.spice of libs.tech/combined (the continuous models, which signoff loads) or of libs.tech/ngspice."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / folder / "sky130.lib.spice"
    assert path.is_file(), f"{path} is missing"
    return path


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


def patched_generator(folder, patch):
    """A copy of the deck generator with a planted bug applied."""
    (folder / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "mos_deck.py", folder / "benches")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return load_generator(folder / "benches" / "mos_deck.py", f"mos_deck_{patch.stem}")


# Stand-in ladder
#
#   D --R1-- D__1 --R2-- D__2
#             |           |
#            XM1         XM2      four fingers each
#             |           |
#            S__1 --R4-- S__2 --R3-- S

LADDER = {
    "R1": ("D", "D__1"),
    "R2": ("D__1", "D__2"),
    "R3": ("S", "S__2"),
    "R4": ("S__2", "S__1"),
}
GROUPS = {"XM1": ("D__1", "S__1"), "XM2": ("D__2", "S__2")}


def read_ladder(cell):
    values = {}
    groups = {}
    for line in (WIRING / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in LADDER:
            assert tuple(words[1:3]) == LADDER[words[0]], line
            values[words[0]] = float(words[3])
        elif words[0] in GROUPS:
            assert (words[1], words[3]) == GROUPS[words[0]], line
            assert "m=4" in words, line
            groups[words[0]] = line
    assert set(values) == set(LADDER) and set(groups) == set(GROUPS), cell
    return values


def plain_loss(ladder, current):
    # Each group is a fixed resistor of twice the whole array's on-resistance.
    group = 2 * VDS / current
    inner = (group + ladder["R4"]) * (ladder["R2"] + group) / (2 * group + ladder["R4"] + ladder["R2"])
    total = ladder["R1"] + inner + ladder["R3"]
    return 100 * (1 - (group / 2) / total)


def triode_loss(ladder, reference):
    # Each finger follows i = beta * ((vov - k * vs) * vds - vds**2 / 2), fitted to the reference's
    # id, gds and gm + gmbs at VDS. A fixed on-resistance reads about 6 % (relative) high on the
    # stand-in, because the triode curve bends at 0.1 V.
    current = reference["id"] / FINGERS
    slope = reference["gds"] / FINGERS
    gate = (reference["gm"] + reference["gmbs"]) / FINGERS
    beta = 2 * (current - slope * VDS) / VDS**2 * (FINGERS // 2)
    overdrive = slope * (FINGERS // 2) / beta + VDS
    body = gate * (FINGERS // 2) / (beta * VDS)

    def group(drain, source):
        vds = drain - source
        return beta * ((overdrive - body * source) * vds - vds**2 / 2)

    r1, r2, r3, r4 = (ladder[name] for name in ("R1", "R2", "R3", "R4"))

    def residual(nodes):
        d1, d2, s1, s2 = nodes
        return np.array([
            (VDS - d1) / r1 - (d1 - d2) / r2 - group(d1, s1),
            (d1 - d2) / r2 - group(d2, s2),
            group(d1, s1) - (s1 - s2) / r4,
            group(d2, s2) + (s1 - s2) / r4 - s2 / r3,
        ])

    # Newton on the four inner nodes, with a numerical Jacobian
    nodes = np.array([VDS, VDS, 0.0, 0.0])
    step = 1e-7
    for _ in range(40):
        jacobian = np.empty((4, 4))
        for column in range(4):
            delta = np.zeros(4)
            delta[column] = step
            jacobian[:, column] = (residual(nodes + delta) - residual(nodes - delta)) / (2 * step)
        nodes = nodes - np.linalg.solve(jacobian, residual(nodes))
    assert np.max(np.abs(residual(nodes))) < 1e-12
    return 100 * (1 - (nodes[3] / r3) / reference["id"])


def run_deck(folder, cells, listing=STANDIN_LIST, generator=mos_deck):
    """Run the generated deck with models, stand-in cells and vdd prepended, as signoff would.

    The stand-ins take the kit's micro-binned models from libs.tech/ngspice, not the continuous
    ones that signoff loads. Under the continuous models nfet_01v8 at 0.1 V has gds above id / VDS
    (20.8 against 19.0 mS for the stand-in's reference), which the triode fit above can't follow.
    """
    deck = folder / "mos.sp"
    assert generator.main(["--cells", str(listing), "--out", str(deck)]) == 0
    lines = deck.read_text().splitlines()
    netlists = [WIRING / f"{cell['name']}.spice" for cell in cells]
    head = [lines[0], f".lib {kit_library('ngspice')} tt", f".temp {TEMP}"]
    head += [f".include {netlist}" for netlist in netlists]
    head.append(f".param vdd={VDD}")

    # Operating point of every reference device, for the hand calculation
    probes = []
    for index, cell in enumerate(cells, 1):
        device = f"@m.xref{index}.m{mos_deck.PREFIX}{cell['device']}"
        probes.append("print " + " ".join(f"{device}[{name}]" for name in ("id", "gds", "gm", "gmbs")))
    end = lines.index(".endc")
    body = lines[1:end] + probes + lines[end:]

    run = folder / "run.sp"
    run.write_text("\n".join(head + body) + "\n")
    return run_ngspice(folder, run)


def bench_figures(output):
    """Figure and reference current of each cell, in the order the deck prints them."""
    pattern = r"^(\w+): iref (\S+) A, iarray \S+ A\s*^wiring_loss_pct = (\S+)$"
    found = re.findall(pattern, output, re.MULTILINE)
    assert len(found) == len(re.findall(r"^wiring_loss_pct = ", output, re.MULTILINE)), output
    return {name: dict(figure=float(figure), iref=float(iref)) for name, iref, figure in found}


def read_run(output, cells):
    figures = bench_figures(output)
    assert list(figures) == [cell["name"] for cell in cells], output

    results = {}
    for index, cell in enumerate(cells, 1):
        reference = {}
        for name in ("id", "gds", "gm", "gmbs"):
            pattern = rf"^@m\.xref{index}\.\S+\[{name}\] = (\S+)$"
            match = re.search(pattern, output, re.MULTILINE)
            assert match, f"no {name} for xref{index}"
            reference[name] = abs(float(match.group(1)))
        results[cell["name"]] = dict(figure=figures[cell["name"]]["figure"], reference=reference)
    return results


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    cells = mos_deck.read_cells([STANDIN_LIST])
    return read_run(run_deck(tmp_path_factory.mktemp("mos"), cells), cells)


# Figure against the hand calculation

def check_hand_calculation(cell, result):
    ladder = read_ladder(cell)
    figure = result["figure"]
    reference = result["reference"]
    assert figure == pytest.approx(triode_loss(ladder, reference), rel=0.005)
    assert figure == pytest.approx(plain_loss(ladder, reference["id"]), rel=0.10)


@pytest.mark.parametrize("cell", ["letra_mos_standin", "letra_mos_standin_under",
                                  "letra_mos_standin_over", "letra_mos_standin_p"])
def test_figure_matches_hand_calculation(standin, cell):
    check_hand_calculation(cell, standin[cell])


def test_planted_pmos_sense_bug_misses_the_hand_calculation(tmp_path):
    generator = patched_generator(tmp_path / "copy", WIRING / "pmos_sense.patch")
    cells = generator.read_cells([STANDIN_LIST])
    results = read_run(run_deck(tmp_path, cells, generator=generator), cells)
    check_hand_calculation("letra_mos_standin", results["letra_mos_standin"])
    with pytest.raises(AssertionError):
        check_hand_calculation("letra_mos_standin_p", results["letra_mos_standin_p"])


@pytest.mark.parametrize("listing", ["limit_pair.toml", "limit_pair_reversed.toml"])
def test_cells_either_side_of_the_limit_in_either_order(tmp_path, listing):
    cells = mos_deck.read_cells([WIRING / listing])
    assert sorted(cell["name"] for cell in cells) == ["letra_mos_standin_over", "letra_mos_standin_under"]
    results = read_run(run_deck(tmp_path, cells, listing=WIRING / listing), cells)
    for cell, over in (("letra_mos_standin_under", False), ("letra_mos_standin_over", True)):
        expected = triode_loss(read_ladder(cell), results[cell]["reference"])
        assert (expected > LIMIT) == over, (cell, expected)
        assert results[cell]["figure"] == pytest.approx(expected, rel=0.005), cell
        assert (results[cell]["figure"] > LIMIT) == over, (cell, results[cell]["figure"])


def test_reference_current_is_a_plausible_on_current(standin):
    # 8 fingers of 2 um at full gate drive and 0.1 V, so tens of ohms for NMOS and about 4x for PMOS
    nmos = standin["letra_mos_standin"]["reference"]["id"]
    pmos = standin["letra_mos_standin_p"]["reference"]["id"]
    assert 1e-3 < nmos < 5e-3
    assert 2 < nmos / pmos < 8


# Deck structure

def test_deck_wiring_of_both_polarities():
    cells = mos_deck.read_cells([STANDIN_LIST])
    text = mos_deck.deck(cells, ["tests/cases/wiring/standin.toml"])
    lines = text.splitlines()
    assert not lines[0].startswith("*") and "mos" in lines[0]
    assert lines[1].startswith("* Generated by benches/mos_deck.py")
    assert "xarray1 da1 top 0 0 letra_mos_standin" in lines
    assert "xref1 dr1 top 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8" in lines
    assert "xarray4 da4 0 top top letra_mos_standin_p" in lines
    assert "xref4 dr4 0 top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=8" in lines
    assert "varray4 da4 0 {vdd-vds}" in lines
    assert not any(line.startswith("xarray") and "m=" in line for line in lines)
    assert text.count('echo "wiring_loss_pct = $&loss"') == len(cells)
    assert "let iref = -i(vref1)" in lines and "let iref = i(vref4)" in lines


def test_kit_prefix_and_defaults(tmp_path):
    listing = tmp_path / "cells.toml"
    listing.write_text('[[cell]]\nname = "letra_mos_x"\ndevice = "sky130_fd_pr__pfet_g5v0d10v5"\n'
                       "w = 0.42\nl = 0.5\n")
    (cell,) = mos_deck.read_cells([listing])
    assert cell == dict(name="letra_mos_x", device="pfet_g5v0d10v5", w=0.42, l=0.5, fingers=1, rows=1)


# Bad cell lists

@pytest.mark.parametrize("case, message", [
    ("garbled", r"garbled\.toml"),
    ("empty", r"no cell in .*empty\.toml"),
    ("not_tables", r"not_tables\.toml: 'cell' must be a list"),
    ("unknown_device", r"unknown_device\.toml: letra_mos_unknown has an unknown device nfet_99v9"),
    ("zero_width", r"zero_width\.toml: letra_mos_narrow needs a positive w"),
    ("zero_fingers", r"zero_fingers\.toml: letra_mos_empty_row needs fingers to be a whole number"),
    ("twice", r"twice\.toml: letra_mos_same is listed twice"),
    ("unknown_key", r"unknown_key\.toml: letra_mos_misspelt has unknown keys finger"),
    ("other_generator", r"other_generator\.toml: letra_ring_ptap_small is drawn by 'guard_ring'"),
    ("missing", r"missing\.toml"),
])
def test_bad_list_fails_and_keeps_the_old_deck(tmp_path, capsys, case, message):
    listing = WIRING / "bad" / f"{case}.toml"
    assert listing.exists() != (case == "missing")
    with pytest.raises(mos_deck.DeckError, match=message):
        mos_deck.read_cells([listing])

    deck = tmp_path / "mos.sp"
    deck.write_text("old deck\n")
    assert mos_deck.main(["--cells", str(listing), "--out", str(deck)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert deck.read_text() == "old deck\n"
    assert [path.name for path in tmp_path.iterdir()] == ["mos.sp"]


def test_name_listed_in_two_files(tmp_path):
    copy = tmp_path / "again.toml"
    copy.write_text(STANDIN_LIST.read_text())
    with pytest.raises(mos_deck.DeckError, match="letra_mos_standin is listed twice"):
        mos_deck.read_cells([STANDIN_LIST, copy])


# Strap resistance by hand
#
# Sheet resistance in ohm per square and contact resistance in ohm per cut, at the typical corner:
# the extract section of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, style ngspice, variants
# (),(orig),(si). Thick-oxide diffusion is Magic's mvndiff and mvpdiff, and a licon on it is mvndc or mvpdc.

SHEET = {"ndiff": 120.0, "pdiff": 197.0, "mvndiff": 114.0, "mvpdiff": 191.0,
         "li": 12.8, "met1": 0.125, "met2": 0.125}
CUT = {"ndiff": 185.0, "pdiff": 585.0, "mvndiff": 185.0, "mvpdiff": 585.0, "mcon": 9.3, "via": 4.5}
LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20),
          "hvi": (75, 20)}
LABELS = (68, 5)
NEEDED = ("diff", "poly", "licon", "li", "mcon", "met1", "via", "met2")


class StrapError(ValueError):
    pass


class Drawn:
    """Flat shapes and met1 port labels of the top cell of a GDS file."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise StrapError(f"{self.path}: no such layout")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise StrapError(f"{self.path}: cannot read it as a layout ({error})") from None
        tops = list(self.layout.each_top_cell())
        if len(tops) != 1:
            raise StrapError(f"{self.path}: {len(tops)} top cells, not one")
        top = self.layout.cell(tops[0])
        self.dbu = self.layout.dbu

        self.layers = {}
        for name, (number, datatype) in LAYERS.items():
            index = self.layout.find_layer(number, datatype)
            self.layers[name] = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        empty = [name for name in NEEDED if self.layers[name].is_empty()]
        if empty:
            raise StrapError(f"{self.path}: nothing drawn on {', '.join(empty)}")

        self.labels = {}
        index = self.layout.find_layer(*LABELS)
        if index is not None:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)

    def um(self, value):
        return value * self.dbu


def centres(region):
    return [(polygon.bbox().center().x, polygon.bbox().center().y) for polygon in region.each()]


def contact_ladder(edges, columns, diffusion):
    """Currents in one piece of source or drain diffusion, solved as a ladder across its gate edges.

    edges holds the (position, share) of each gate edge, and columns the (low, high, ohms) of each
    licon column with its cuts in parallel. diffusion(a, b) is the resistance of the diffusion
    between two positions. Returns the power-equivalent resistance of the diffusion and of the
    contacts, and the current of each column in the order given.
    """
    nodes = sorted([(position, position, share, None) for position, share in edges]
                   + [(low, high, 0.0, index) for index, (low, high, _) in enumerate(columns)],
                   key=lambda node: node[:2])
    conductance = np.zeros((len(nodes), len(nodes)))
    for index, (left, right) in enumerate(zip(nodes, nodes[1:])):
        if right[0] <= left[1]:
            raise StrapError(f"a licon column meets a gate edge or another column at {right[0]}")
        value = 1 / diffusion(left[1], right[0])
        conductance[index:index + 2, index:index + 2] += [[value, -value], [-value, value]]
    for index, node in enumerate(nodes):
        if node[3] is not None:
            conductance[index, index] += 1 / columns[node[3]][2]
    injected = np.array([node[2] for node in nodes])
    voltages = np.linalg.solve(conductance, injected)

    currents = [0.0] * len(columns)
    for voltage, node in zip(voltages, nodes):
        if node[3] is not None:
            currents[node[3]] = voltage / columns[node[3]][2]
    contact = sum(current**2 * ohms for current, (_, _, ohms) in zip(currents, columns))
    return float(injected @ voltages) - contact, contact, currents


def diffusion_path(polygon, across_x, sheet):
    """Resistance of a piece of diffusion between two positions, for current flowing along x or y."""
    piece = kdb.Region(polygon)
    box = polygon.bbox()
    corners = {point.x if across_x else point.y for point in polygon.each_point_hull()}

    def resistance(start, stop):
        points = [start] + sorted(corner for corner in corners if start < corner < stop) + [stop]
        total = 0.0
        for low, high in zip(points, points[1:]):
            middle = (low + high) // 2
            probe = kdb.Box(middle, box.bottom, middle + 1, box.top) if across_x else \
                kdb.Box(box.left, middle, box.right, middle + 1)
            height = (piece & kdb.Region(probe)).area()
            if not height:
                raise StrapError(f"the diffusion breaks at {middle} between {start} and {stop}")
            total += sheet * (high - low) / height
        return total

    return resistance


def line_resistance(injections, outlet, ohms_per_um):
    """A strip fed at (position, share) points along its axis and drained at outlet.

    Each length of strip counts with the square of the share it carries, so the result
    dissipates the same power as the strip when the whole net carries unit current.
    """
    total = 0.0
    for side in (1, -1):
        reach = sorted(((side * (position - outlet), share) for position, share in injections
                        if side * (position - outlet) > 0), reverse=True)
        carried = 0.0
        for (far, share), (near, _) in zip(reach, reach[1:] + [(0.0, 0.0)]):
            carried += share
            total += carried**2 * ohms_per_um * (far - near)
    return total


def axis(box):
    """Position along the long side of a box, and its short side."""
    if box.height() >= box.width():
        return (lambda point: point[1]), box.width()
    return (lambda point: point[0]), box.height()


def strap_stages(drawn, port):
    """Resistance from the port label down to the gate edges of one net, stage by stage, in ohm.

    Every finger is taken to carry the same current. A piece of diffusion carries the share of
    its gate edges, which a ladder splits over its licon columns, and the cuts of a column split
    their part equally. The li above them hands it to its mcons, a met1 stripe to its vias, and a
    met2 bus to the labelled spine. A stage adds share**2 * R over its pieces. Current that crowds
    within a column or along the straps is not modelled, so the estimate reads low.
    """
    spots = drawn.labels.get(port, [])
    if len(spots) != 1:
        raise StrapError(f"{drawn.path}: port {port} is labelled {len(spots)} times on met1, not once")
    (spot,) = spots
    layers = drawn.layers
    um = drawn.um
    sd = (layers["diff"] - layers["poly"]).merged()
    gates = layers["diff"] & layers["poly"]
    li, met1, met2 = (layers[name].merged() for name in ("li", "met1", "met2"))

    # net of the port on met1 and met2
    probe = kdb.Region(kdb.Box(spot, spot).enlarged(1, 1))
    port_met1 = met1.interacting(probe)
    if port_met1.is_empty():
        raise StrapError(f"{drawn.path}: label {port} lies on no met1")
    net_met1, net_met2 = port_met1, kdb.Region()
    while True:
        grown2 = met2.interacting(layers["via"].interacting(net_met1))
        grown1 = met1.interacting(layers["via"].interacting(grown2) + probe)
        if (grown1.count(), grown2.count()) == (net_met1.count(), net_met2.count()):
            break
        net_met1, net_met2 = grown1, grown2
    mcons = layers["mcon"].interacting(net_met1)
    if not mcons.interacting(port_met1).is_empty():
        raise StrapError(f"{drawn.path}: mcons under the labelled met1 of {port}, which this estimate does not model")
    net_li = li.interacting(mcons)
    licons = (layers["licon"] & sd).interacting(net_li)
    if licons.is_empty():
        raise StrapError(f"{drawn.path}: {port} reaches no licon on diffusion")
    net_sd = sd.interacting(licons)

    implants = [name for name in ("nsdm", "psdm") if not (net_sd & layers[name]).is_empty()]
    if len(implants) != 1:
        found = " and ".join(implants) or "neither nsdm nor psdm"
        raise StrapError(f"{drawn.path}: the diffusion of {port} lies under {found}")
    diffusion = "ndiff" if implants == ["nsdm"] else "pdiff"
    if not (net_sd & layers["hvi"]).is_empty():
        diffusion = "mv" + diffusion

    # each piece of diffusion as a ladder from its gate edges to its licon columns
    pieces = []
    for polygon in net_sd.each():
        piece = kdb.Region(polygon)
        edges = [edge for edge in piece.edges().inside_part(gates.sized(1)).each() if edge.length() > 2]
        pieces.append((polygon, piece, edges))
    width = sum(edge.length() for _, _, edges in pieces for edge in edges)
    if not width:
        raise StrapError(f"{drawn.path}: the diffusion of {port} has no gate edge")
    stages = dict.fromkeys(("diffusion", "licon", "li", "mcon", "stripe", "stripe via", "bus", "spine via", "spine"),
                           0.0)
    licon_share = {}
    for polygon, piece, edges in pieces:
        across_x = all(edge.dx() == 0 for edge in edges)
        if not across_x and not all(edge.dy() == 0 for edge in edges):
            raise StrapError(f"{drawn.path}: the gate edges of a piece of {port} are not parallel")
        columns = {}
        for cut in licons.interacting(piece).each():
            box = cut.bbox()
            span = (box.left, box.right) if across_x else (box.bottom, box.top)
            columns.setdefault(span, []).append((box.center().x, box.center().y))
        spans = sorted(columns)
        currents = [0.0] * len(spans)
        if edges:
            injections = [(edge.x1 if across_x else edge.y1, edge.length() / width) for edge in edges]
            ladder = [(low, high, CUT[diffusion] / len(columns[(low, high)])) for low, high in spans]
            spread, contact, currents = contact_ladder(injections, ladder,
                                                       diffusion_path(polygon, across_x, SHEET[diffusion]))
            stages["diffusion"] += spread
            stages["licon"] += contact
        for span, current in zip(spans, currents):
            for centre in columns[span]:
                licon_share[centre] = current / len(columns[span])

    # li from each licon to its nearest mcon
    mcon_share = {}
    for polygon in net_li.each():
        strip = kdb.Region(polygon)
        ups = centres(mcons.interacting(strip))
        downs = centres(licons.interacting(strip))
        box = polygon.bbox()
        narrow = um(min(box.width(), box.height()))
        for x, y in downs:
            nearest = min(np.hypot(x - up[0], y - up[1]) for up in ups)
            stages["li"] += licon_share[(x, y)]**2 * SHEET["li"] * um(nearest) / narrow
        for up in ups:
            mcon_share[up] = sum(licon_share[down] for down in downs) / len(ups)
    stages["mcon"] = sum(share**2 for share in mcon_share.values()) * CUT["mcon"]

    # met1 stripes from their mcons to their vias
    vias = layers["via"].interacting(net_met1).interacting(net_met2)
    spine_vias = vias.interacting(port_met1)
    stripe_vias = vias.not_interacting(port_met1)
    if spine_vias.is_empty():
        raise StrapError(f"{drawn.path}: no via on the labelled met1 of {port}")
    via_share = {}
    for polygon in (net_met1 - port_met1).each():
        stripe = kdb.Region(polygon)
        along, narrow = axis(polygon.bbox())
        ups = centres(mcons.interacting(stripe))
        outs = centres(stripe_vias.interacting(stripe))
        if ups and not outs:
            raise StrapError(f"{drawn.path}: a met1 stripe of {port} has mcons but no via")
        if not ups:
            continue
        outlet = sum(along(out) for out in outs) / len(outs)
        injections = [(um(along(up)), mcon_share.get(up, 0.0)) for up in ups]
        stages["stripe"] += line_resistance(injections, um(outlet), SHEET["met1"] / um(narrow))
        for out in outs:
            via_share[out] = sum(share for _, share in injections) / len(outs)
    stages["stripe via"] = sum(share**2 for share in via_share.values()) * CUT["via"]

    # met2 buses to the spine, then the spine to the label
    spine = port_met1.bbox()
    rows = []
    for polygon in (net_met2 - kdb.Region(spine)).each():
        bus = kdb.Region(polygon)
        if bus.sized(1).interacting(kdb.Region(spine)).is_empty():
            raise StrapError(f"{drawn.path}: a met2 piece of {port} does not reach the labelled met1")
        box = polygon.bbox()
        along, narrow = axis(box)
        horizontal = box.width() > box.height()
        low, high = (spine.left, spine.right) if horizontal else (spine.bottom, spine.top)
        outlet = high if along((box.center().x, box.center().y)) > high else low
        outs = centres(stripe_vias.interacting(bus))
        injections = [(um(along(out)), via_share.get(out, 0.0)) for out in outs]
        stages["bus"] += line_resistance(injections, um(outlet), SHEET["met2"] / um(narrow))
        rows.append((box.center().x, box.center().y, sum(share for _, share in injections)))
    stages["spine via"] = CUT["via"] / spine_vias.count()

    along, narrow = axis(spine)
    sheet = SHEET["met1"]
    if (kdb.Region(spine) - net_met2).is_empty():
        sheet = 1 / (1 / SHEET["met1"] + 1 / SHEET["met2"])
    injections = [(um(along((x, y))), share) for x, y, share in rows]
    stages["spine"] = line_resistance(injections, um(along((spot.x, spot.y))), sheet / um(narrow))
    return stages


def strap_resistance(drawn, port):
    return sum(strap_stages(drawn, port).values())


def wiring_estimate(drain, source, on):
    """Loss of drain current in percent, with the straps in series with the device's on-resistance."""
    return 100 * (drain + source) / (drain + source + on)


SECOND_METHOD_TOLERANCE = 1.5


def agrees(figure, estimate):
    return 1 / SECOND_METHOD_TOLERANCE <= figure / estimate <= SECOND_METHOD_TOLERANCE


# A small drawn net with round numbers (um): one gate 1 um wide, two licons 0.08 um from it,
# li to one mcon 0.2 um from each licon, a met1 stripe, a via to a met2 bus, and a 1 um met1 and
# met2 spine with two vias and the label 1 um below the bus. The left side of the gate is
# contacted too, but on nothing else, so it must stay out of the net.

SAMPLE_STAGES = {
    "diffusion": 120 * 0.08 / 1.0,
    "licon": 2 * 0.5**2 * 185,
    "li": 2 * 0.5**2 * 12.8 * 0.2 / 0.17,
    "mcon": 9.3,
    "stripe": 0.125 * (1.825 - 0.485) / 0.27,
    "stripe via": 4.5,
    "bus": 0.125 * (3.0 - 0.765) / 0.35,
    "spine via": 4.5 / 2,
    "spine": 0.125 / 2 * 1.0,
}


def draw_sample(path, leave_out=(), label="D", labels=1, implant="nsdm"):
    drawing = Drawing("letra_strap_sample")
    shapes = [
        ("diff", 0, 0, 1.0, 1.0),
        ("poly", 0.4, -0.2, 0.6, 1.2),
        (implant, -0.125, -0.125, 1.125, 1.125),
        ("licon", 0.68, 0.2, 0.85, 0.37),
        ("licon", 0.68, 0.6, 0.85, 0.77),
        ("li", 0.68, 0.12, 0.85, 0.85),
        ("mcon", 0.68, 0.4, 0.85, 0.57),
        ("met1", 0.63, 0.3, 0.9, 2.0),
        ("via", 0.69, 1.75, 0.84, 1.9),
        ("met2", 0.6, 1.65, 3.0, 2.0),
        ("met1", 3.0, 0, 4.0, 3.0),
        ("met2", 3.0, 0, 4.0, 3.0),
        ("spine via", 3.2, 1.75, 3.35, 1.9),
        ("spine via", 3.6, 1.75, 3.75, 1.9),
        ("licon", 0.15, 0.4, 0.32, 0.57),
        ("li", 0.15, 0.3, 0.32, 0.67),
    ]
    for layer, *box in shapes:
        if layer not in leave_out:
            drawing.rect("via" if layer == "spine via" else layer, *box)
    for _ in range(labels):
        drawing.label("met1", label, 3.5, 0.825)
    drawing.write(path)
    return path


def test_strap_stages_of_a_sample_net(tmp_path):
    stages = strap_stages(Drawn(draw_sample(tmp_path / "sample.gds")), "D")
    assert stages == pytest.approx(SAMPLE_STAGES, rel=1e-6)
    assert sum(stages.values()) == pytest.approx(127.1605, abs=1e-3)


def test_strap_of_a_pmos_sample_uses_pdiff(tmp_path):
    stages = strap_stages(Drawn(draw_sample(tmp_path / "sample.gds", implant="psdm")), "D")
    assert stages["licon"] == pytest.approx(2 * 0.5**2 * 585)
    assert stages["diffusion"] == pytest.approx(197 * 0.08 / 1.0)


@pytest.mark.parametrize("options, message", [
    (dict(label="S"), r"port D is labelled 0 times"),
    (dict(labels=2), r"port D is labelled 2 times"),
    (dict(leave_out=("licon",)), r"nothing drawn on licon"),
    (dict(leave_out=("spine via",)), r"D reaches no licon"),
    (dict(leave_out=("nsdm",)), r"lies under neither nsdm nor psdm"),
])
def test_sample_net_that_cannot_be_estimated(tmp_path, options, message):
    path = draw_sample(tmp_path / "sample.gds", **options)
    with pytest.raises(StrapError, match=message):
        strap_stages(Drawn(path), "D")


def test_missing_and_garbled_layouts(tmp_path):
    with pytest.raises(StrapError, match=r"missing\.gds: no such layout"):
        Drawn(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(StrapError, match=r"garbled\.gds: cannot read it as a layout"):
        Drawn(garbled)


def test_contact_ladder_shares_between_columns():
    # Columns of 10 ohm at 1 to 2 and 3 to 4 um from the gate edge, 1 ohm per um of diffusion:
    # the far column sees 11 ohm against 10, so it takes 10/21 of the current.
    def diffusion(start, stop):
        return stop - start

    columns = [(1.0, 2.0, 10.0), (3.0, 4.0, 10.0)]
    spread, contact, currents = contact_ladder([(0.0, 1.0)], columns, diffusion)
    assert currents == pytest.approx([11 / 21, 10 / 21])
    assert contact == pytest.approx(10 * (11**2 + 10**2) / 21**2)
    assert spread == pytest.approx(1 + (10 / 21)**2)

    spread, contact, currents = contact_ladder([(0.0, 1.0)], columns[::-1], diffusion)
    assert currents == pytest.approx([10 / 21, 11 / 21])

    spread, contact, currents = contact_ladder([(0.0, 0.5), (10.0, 0.5)], [(4.0, 6.0, 2.0)], diffusion)
    assert (spread, contact, currents) == (pytest.approx(2.0), pytest.approx(2.0), pytest.approx([1.0]))

    with pytest.raises(StrapError, match="meets a gate edge"):
        contact_ladder([(1.0, 1.0)], columns, diffusion)


def test_diffusion_path_through_a_widened_region():
    # 75 nm of neck 1 um high, then 425 nm 2 um high, as beside a gate in a widened region
    polygon = kdb.Polygon([kdb.Point(0, 0), kdb.Point(75, 0), kdb.Point(75, -500), kdb.Point(500, -500),
                           kdb.Point(500, 1500), kdb.Point(75, 1500), kdb.Point(75, 1000), kdb.Point(0, 1000)])
    resistance = diffusion_path(polygon, True, 100.0)
    assert resistance(0, 500) == pytest.approx(100 * (75 / 1000 + 425 / 2000))
    assert resistance(100, 300) == pytest.approx(100 * 200 / 2000)
    with pytest.raises(StrapError, match="breaks"):
        resistance(0, 700)


def test_line_resistance():
    assert line_resistance([(1.0, 0.5), (2.0, 0.5)], 0.0, 1.0) == pytest.approx(0.25 + 1.0)
    assert line_resistance([(2.0, 0.5), (1.0, 0.5)], 0.0, 1.0) == pytest.approx(1.25)
    assert line_resistance([(-1.0, 0.5), (1.0, 0.5)], 0.0, 2.0) == pytest.approx(1.0)
    assert line_resistance([(3.0, 1.0)], 3.0, 1.0) == 0.0


@pytest.mark.parametrize("ratio, expected", [(1.49, True), (1.51, False)])
def test_agreement_just_inside_and_just_past_the_tolerance(ratio, expected):
    assert agrees(ratio * 4.0, 4.0) == expected
    assert agrees(4.0, ratio * 4.0) == expected


def test_wiring_estimate():
    assert wiring_estimate(1.0, 2.0, 27.0) == pytest.approx(10.0)


# Second method on the library's own arrays
#
# The library's mos_array cells are drawn into a scratch root and run through the mos bench by
# signoff sim at tt, on Magic's extraction. The second method never looks at that extraction:
# the straps come from the drawn GDS and the kit's sheet and contact resistances, and R_on from
# the kit device alone, so
#
#   loss = 100 * (R_D + R_S) / (R_D + R_S + R_on)
#
# A drop across R_S also lowers VGS, which this ignores, so the estimate reads low.

# The second method runs on the least and the multi-finger array of each device type; the range
# corners and the sizes of the random draw are left to the bench alone.
LIBRARY_CELLS = [cell["name"] for cell in mos_deck.read_cells([LIBRARY_LIST])
                 if cell["name"].endswith(("_min", "_multi"))]


def run_tool(command, folder, codes=(0,)):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail(f"{command[0]} is not on PATH")
    output = result.stdout + result.stderr
    assert result.returncode in codes, f"{' '.join(command)} exited {result.returncode}:\n{output}"
    return output


def write_listing(path, cells):
    lines = []
    for cell in cells:
        lines.append("[[cell]]")
        lines += [f"{key} = {json.dumps(value)}" for key, value in cell.items()]
        lines.append("")
    path.write_text("\n".join(lines))
    return path


def write_config(root, cells, deck):
    lines = [
        f'include = "{LIMITS}"',
        'name = "mos-second-method"',
        "",
        "[library]",
        'layout = "build/gds/{cell}.gds"',
        'schematic = "build/spice/{cell}.spice"',
        'parasitics = "rc"',
        "",
    ]
    for cell in cells:
        lines += ["[[cell]]", f'name = "{cell}"', ""]
    lines += ["[[bench]]", 'name = "mos"', f'deck = "{deck.name}"', ""]
    config = root / "config.toml"
    config.write_text("\n".join(lines))
    return config


def signoff_bench(root, names, generator=mos_deck):
    """Bench figures of the cells already drawn under root, from signoff sim at tt."""
    cells = [cell for cell in mos_deck.read_cells([LIBRARY_LIST]) if cell["name"] in names]
    listing = write_listing(root / "cells.toml", cells)
    deck = root / "mos.sp"
    assert generator.main(["--cells", str(listing), "--out", str(deck)]) == 0
    config = write_config(root, names, deck)

    # signoff sim exits 1 when a figure misses its row, which is no fault of the run itself
    output = run_tool(["signoff", "sim", config.name, "mos", "--corner", "tt"], root, codes=(0, 1))
    assert re.search(r"^mos tt: wiring_loss_pct=", output, re.MULTILINE), output
    match = re.search(r"runs in (\S+)$", output, re.MULTILINE)
    assert match, f"signoff sim names no run folder:\n{output}"
    log = root / match.group(1) / "mos" / "tt" / "run.log"
    assert log.is_file(), f"{log} is missing after signoff sim:\n{output}"
    text = log.read_text()
    assert not re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE), log
    figures = bench_figures(text)
    assert list(figures) == names, log
    return figures


def kit_on_resistance(folder, cells):
    """VDS over the drain current of each cell's kit device alone, gate at VDD, at tt."""
    lines = ["kit devices alone at full gate drive and VDS 0.1 V", f".lib {kit_library('combined')} tt",
             f".temp {TEMP}", f"vhigh high 0 {VDD}"]
    for index, cell in enumerate(cells, 1):
        model = mos_deck.PREFIX + cell["device"]
        size = f"w={cell['w']:g} l={cell['l']:g} m={cell['fingers'] * cell['rows']}"
        if mos_deck.POLARITY[cell["device"]] == "p":
            lines += [f"vd{index} d{index} 0 {VDD - VDS:g}", f"x{index} d{index} 0 high high {model} {size}"]
        else:
            lines += [f"vd{index} d{index} 0 {VDS:g}", f"x{index} d{index} high 0 0 {model} {size}"]
    lines += [".control", "op"]
    lines += [f'echo "current{index} = $&i(vd{index})"' for index in range(1, len(cells) + 1)]
    lines += [".endc", ".end", ""]
    deck = folder / "kit.sp"
    deck.write_text("\n".join(lines))
    output = run_ngspice(folder, deck)

    resistances = {}
    for index, cell in enumerate(cells, 1):
        match = re.search(rf"^current{index} = (\S+)$", output, re.MULTILINE)
        assert match, f"no current for {cell['name']} in {deck}"
        current = float(match.group(1))
        # Drain current flows into an NMOS out of vd, and out of a PMOS into vd
        assert (current > 0) == (mos_deck.POLARITY[cell["device"]] == "p"), (cell, current)
        resistances[cell["name"]] = VDS / abs(current)
    return resistances


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    root = tmp_path_factory.mktemp("library")
    entries = [entry for entry in letra_build.read_library() if entry["name"] in LIBRARY_CELLS]
    assert [entry["name"] for entry in entries] == LIBRARY_CELLS
    letra_build.build(entries, root / "build")

    figures = signoff_bench(root, LIBRARY_CELLS)
    on = kit_on_resistance(root, [cell for cell in mos_deck.read_cells([LIBRARY_LIST]) if cell["name"] in LIBRARY_CELLS])
    straps = {}
    for cell in LIBRARY_CELLS:
        drawn = Drawn(root / "build" / "gds" / f"{cell}.gds")
        straps[cell] = {port: strap_resistance(drawn, port) for port in ("D", "S")}
    return dict(root=root, figures=figures, on=on, straps=straps)


@pytest.mark.parametrize("cell", LIBRARY_CELLS)
def test_reference_of_the_bench_is_the_kit_device_alone(library, cell):
    assert VDS / library["figures"][cell]["iref"] == pytest.approx(library["on"][cell], rel=1e-3)


@pytest.mark.parametrize("cell", LIBRARY_CELLS)
def test_bench_figure_against_the_strap_estimate(library, cell):
    strap = library["straps"][cell]
    on = library["on"][cell]
    figure = library["figures"][cell]["figure"]
    estimate = wiring_estimate(strap["D"], strap["S"], on)
    print(f"{cell}: R_D {strap['D']:.4g} ohm, R_S {strap['S']:.4g} ohm, R_on {on:.4g} ohm, "
          f"estimate {estimate:.4g} %, bench {figure:.4g} % (tt)")
    assert agrees(figure, estimate), (figure, estimate)


@pytest.fixture(scope="module", params=["pmos_sense", "double_reference"])
def planted(request, library, tmp_path_factory):
    """Bench figures of every library cell from a deck generator with a planted bug."""
    folder = tmp_path_factory.mktemp(request.param)
    generator = patched_generator(folder / "copy", WIRING / f"{request.param}.patch")
    root = folder / "root"
    shutil.copytree(library["root"] / "build" / "gds", root / "build" / "gds")
    shutil.copytree(library["root"] / "build" / "spice", root / "build" / "spice")
    return request.param, signoff_bench(root, LIBRARY_CELLS, generator)


# With its drain at {vds} a PMOS runs in saturation, where only R_S costs current, and on these cells
# that figure still lies within 1.5 of the triode estimate. The reference check below catches it.
STRAP_ESTIMATE_MISSES = {
    ("pmos_sense", "letra_mos_pfet_01v8_min"): "saturated figure 2.10 % against an estimate of 3.13 % at c82331b",
    ("pmos_sense", "letra_mos_pfet_01v8_multi"): "saturated figure 2.14 % against an estimate of 2.78 % at c82331b",
    ("pmos_sense", "letra_mos_pfet_g5v0d10v5_min"): "saturated figure 1.43 % against an estimate of 1.82 % at c82331b",
}


def is_hit(patch, cell):
    (entry,) = [entry for entry in mos_deck.read_cells([LIBRARY_LIST]) if entry["name"] == cell]
    return patch == "double_reference" or mos_deck.POLARITY[entry["device"]] == "p"


@pytest.mark.parametrize("cell", LIBRARY_CELLS)
def test_planted_bug_against_the_strap_estimate(request, library, planted, cell):
    patch, figures = planted
    if (patch, cell) in STRAP_ESTIMATE_MISSES:
        request.applymarker(pytest.mark.xfail(reason=STRAP_ESTIMATE_MISSES[patch, cell], strict=False))
    strap = library["straps"][cell]
    estimate = wiring_estimate(strap["D"], strap["S"], library["on"][cell])
    print(f"{patch} {cell}: estimate {estimate:.4g} %, bench {figures[cell]['figure']:.4g} % (tt)")
    assert agrees(figures[cell]["figure"], estimate) != is_hit(patch, cell), (figures[cell]["figure"], estimate)


@pytest.mark.parametrize("cell", LIBRARY_CELLS)
def test_planted_bug_moves_the_reference_off_the_kit_device(library, planted, cell):
    patch, figures = planted
    on = VDS / figures[cell]["iref"]
    assert (on != pytest.approx(library["on"][cell], rel=1e-3)) == is_hit(patch, cell), (on, library["on"][cell])
