import random
import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from letra import layout_check, rules
from letra.cells import diff_pair, mos_array
from letra.layout import DrawError

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = [ROOT / "letra" / "library" / name for name in ("diff_pair.toml", "diff_pair_corners.toml")]

METALS = ("met1", "via", "met2", "via2", "met3")
LABELS = {"met1": (68, 5), "met3": (70, 5)}


def library():
    return [{key: value for key, value in entry.items() if key != "generator"}
            for path in LIBRARY for entry in tomllib.loads(path.read_text())["cell"]]


def labels(drawing):
    """Port name to (layer, point in dbu) of every label."""
    found = {}
    for layer, (number, datatype) in LABELS.items():
        index = drawing.layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in drawing.top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((layer, shape.text.trans.disp))
    return found


class Metal:
    """Nets of a drawing on met1 to met3 and their vias, each probed at its port label."""

    def __init__(self, drawing):
        self.netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(drawing.layout, drawing.top, []))
        self.layers = {name: self.netlist.make_layer(drawing.layer_index(name), name) for name in METALS}
        for name in METALS:
            self.netlist.connect(self.layers[name])
        for cut, below, above in (("via", "met1", "met2"), ("via2", "met2", "met3")):
            self.netlist.connect(self.layers[cut], self.layers[below])
            self.netlist.connect(self.layers[cut], self.layers[above])
        self.netlist.extract_netlist()
        self.ports = {name: spots[0] for name, spots in labels(drawing).items()}

    def net(self, port):
        layer, point = self.ports[port]
        net = self.netlist.probe_net(self.layers[layer], kdb.DPoint(point.x * rules.DBU, point.y * rules.DBU))
        assert net is not None, port
        return net

    def shapes(self, port, layer):
        return self.netlist.shapes_of_net(self.net(port), self.layers[layer], True)


def check_built(built, device, w, l, fingers, rows):
    assert built.ports == list(diff_pair.PORTS)
    spots = labels(built.drawing)
    for port in diff_pair.PORTS:
        assert len(spots.get(port, [])) == 1, port
        layer, point = spots[port][0]
        metal = built.drawing.region(layer) & kdb.Region(kdb.Box(point, point).enlarged(1, 1))
        assert not metal.is_empty(), port

    model = mos_array.PREFIX + device
    size = f"{model} w={w:g} l={l:g}"
    lines = built.spice.splitlines()
    assert f".subckt {built.drawing.name} DA DB GA GB S B" in lines
    devices = [line for line in lines if line.startswith("X")]
    assert not any("m=" in line for line in devices)
    for kind in "AB":
        real = [line for line in devices if line.split()[1:5] == [f"D{kind}", f"G{kind}", "S", "B"]]
        assert len(real) == fingers and all(line.endswith(size) for line in real), kind
    dummies = [line for line in devices if line.split()[1:5] == ["B"] * 4]
    assert len(dummies) == 4 * 2 * rows
    assert len(devices) == 2 * fingers + len(dummies)


# sizes of the cell list, random sizes and the corners of the range

@pytest.mark.parametrize("entry", library(), ids=lambda entry: entry["name"])
def test_listed_sizes(entry):
    built = diff_pair.draw(**entry)
    check_built(built, entry["device"], entry["w"], entry["l"], entry["fingers"], entry.get("rows", 1))


def random_sizes(count, seed=5):
    chosen = random.Random(seed)
    sizes = []
    for _ in range(count):
        device = chosen.choice(sorted(mos_array.DEVICES))
        facts = mos_array.DEVICES[device]
        rows = chosen.randint(1, diff_pair.RANGE["rows"])
        fingers = 2 * rows * chosen.randint(1, diff_pair.RANGE["fingers"] // (2 * rows))
        if facts.native:
            w, l = chosen.choice(sorted(mos_array.NVT_SIZES))
        else:
            w = round(chosen.uniform(facts.min_w, diff_pair.RANGE["w"]) / rules.GRID) * rules.GRID
            l = round(chosen.uniform(facts.min_l, diff_pair.RANGE["l"]) / rules.GRID) * rules.GRID
        sizes.append((device, rules.snap(w), rules.snap(l), fingers, rows))
    return sizes


@pytest.mark.parametrize("device, w, l, fingers, rows", random_sizes(6))
def test_random_sizes_inside_the_range(device, w, l, fingers, rows):
    built = diff_pair.draw("letra_pair_test", device, w, l, fingers, rows)
    check_built(built, device, w, l, fingers, rows)


def corners():
    sizes = []
    for device, facts in mos_array.DEVICES.items():
        if facts.native:
            sizes += [(device, 0.42, 0.9, 2, 1), (device, 10.0, 4.0, 32, 4), (device, 1.0, 25.0, 2, 1)]
        else:
            sizes += [(device, facts.min_w, facts.min_l, 2, 1), (device, 10.0, 8.0, 32, 4)]
    return sizes


@pytest.mark.parametrize("device, w, l, fingers, rows", corners())
def test_corners_of_the_range(device, w, l, fingers, rows):
    check_built(diff_pair.draw("letra_pair_test", device, w, l, fingers, rows), device, w, l, fingers, rows)


@pytest.mark.parametrize("device, w, l, fingers, rows", [
    ("nfet_01v8", 0.42, 0.15, 2, 1),
    ("pfet_g5v0d10v5", 0.42, 0.5, 2, 1),
    ("nfet_05v0_nvt", 1.0, 0.9, 8, 4),
])
def test_corners_pass_the_layout_check(tmp_path, device, w, l, fingers, rows):
    path = tmp_path / "letra_pair_test.gds"
    diff_pair.draw("letra_pair_test", device, w, l, fingers, rows).drawing.write(path)
    assert layout_check.check_file(path) == []


@pytest.mark.parametrize("change, grows", [
    (dict(w=4.0), "height"),
    (dict(l=1.0), "width"),
    (dict(fingers=8), "width"),
    (dict(fingers=8, rows=2), "height"),
])
def test_box_grows_with_size(change, grows):
    base = dict(device="nfet_01v8", w=2.0, l=0.5, fingers=4, rows=1)
    small = diff_pair.draw("letra_pair_test", **base).drawing.bbox()
    large = diff_pair.draw("letra_pair_test", **dict(base, **change)).drawing.bbox()
    assert getattr(large, grows)() > getattr(small, grows)()
    assert large.width() >= small.width() and large.height() >= small.height()


# symmetry of the wiring

@pytest.mark.parametrize("entry", library(), ids=lambda entry: entry["name"])
def test_halves_are_wired_alike(entry):
    drawing = diff_pair.draw(**entry).drawing
    metal = Metal(drawing)

    # The source net is its own mirror image about both centre lines, so every finger sees the same path.
    for layer in ("met1", "via", "met2"):
        source = metal.shapes("S", layer).merged()
        for mirror in (kdb.Trans.M90, kdb.Trans.M0):
            assert (source ^ source.transformed(kdb.Trans(mirror))).is_empty(), (layer, mirror)

    # Drains and gates cross over, so A and B differ in place but not in length, width or cuts.
    for first, second in (("DA", "DB"), ("GA", "GB")):
        for layer in METALS:
            one, other = metal.shapes(first, layer), metal.shapes(second, layer)
            assert one.area() == other.area(), (first, layer)
            assert one.count() == other.count(), (first, layer)
        assert (metal.shapes(first, "met1") & metal.shapes(second, "met1")).is_empty()

    # the devices themselves are mirror images
    for layer in ("diff", "poly"):
        shapes = drawing.region(layer).merged()
        for mirror in (kdb.Trans.M90, kdb.Trans.M0):
            assert (shapes ^ shapes.transformed(kdb.Trans(mirror))).is_empty(), (layer, mirror)


# sizes outside the rules or the range, and garbled parameters

@pytest.mark.parametrize("device, w, l, fingers, rows, message", [
    ("nfet_01v8", 0.415, 0.5, 2, 1, r"w 0.415 um of nfet_01v8 is under 0.42 um \(difftap.2\)"),
    ("nfet_01v8", 1.0, 0.145, 2, 1, r"l 0.145 um of nfet_01v8 is under 0.15 um \(poly.1a\)"),
    ("pfet_g5v0d10v5", 1.0, 0.495, 2, 1, r"l 0.495 um of pfet_g5v0d10v5 is under 0.5 um \(poly.1b\)"),
    ("nfet_05v0_nvt", 0.5, 0.9, 2, 1, r"nfet_05v0_nvt has no kit model at w 0.5 um"),
    ("nfet_01v8", 10.005, 0.5, 2, 1, r"w 10.005 um of nfet_01v8 is over 10 um \(the accepted range of diff_pair\)"),
    ("pfet_01v8", 1.0, 8.005, 2, 1, r"l 8.005 um of pfet_01v8 is over 8 um \(the accepted range of diff_pair\)"),
    ("nfet_01v8", 1.0, 0.5, 34, 1, r"fingers 34 is over 32 \(the accepted range of diff_pair\)"),
    ("nfet_01v8", 1.0, 0.5, 10, 5, r"rows 5 is over 4 \(the accepted range of diff_pair\)"),
    ("nfet_01v8", 1.0, 0.5, 3, 1, r"fingers 3 does not split into two arrays"),
    ("nfet_01v8", 1.0, 0.5, 6, 2, r"fingers must be a multiple of 2 x rows"),
    ("nfet_01v8", 1.0, 0.5, 0, 1, r"fingers 0 is under 2"),
    ("nfet_01v8", 1.0, 0.5, 2, 0, r"rows 0 is under 1"),
])
def test_sizes_outside_fail_naming_the_rule(device, w, l, fingers, rows, message):
    with pytest.raises(DrawError, match=message):
        diff_pair.draw("letra_pair_test", device, w, l, fingers, rows)


@pytest.mark.parametrize("change, message", [
    (dict(w="2"), r"w '2' is not a length"),
    (dict(l=None), r"l None is not a length"),
    (dict(fingers=4.0), r"fingers 4.0 is not a whole number"),
    (dict(rows=True), r"rows True is not a whole number"),
    (dict(device="nfet_99v9"), r"unknown device type 'nfet_99v9'"),
    (dict(name=""), r"cell name '' is not a name"),
    (dict(kit="nokit"), r"kit 'nokit' is not served"),
])
def test_garbled_parameters(change, message):
    parameters = dict(name="letra_pair_test", device="nfet_01v8", w=2.0, l=0.5, fingers=4, rows=1)
    with pytest.raises(ValueError, match=message):
        diff_pair.draw(**dict(parameters, **change))


def test_missing_parameter():
    with pytest.raises(TypeError, match=re.escape("missing 1 required positional argument: 'l'")):
        diff_pair.draw("letra_pair_test", "nfet_01v8", 2.0)
