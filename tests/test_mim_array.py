import random
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from letra import build, rules
from letra.cells import mim_array

R = rules.RULES
ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "mim"
LIBRARY_LIST = ROOT / "letra" / "library" / "mim_array.toml"
LISTED = tomllib.loads(LIBRARY_LIST.read_text())["cell"]


def built(tmp_path, name, **params):
    """Build one cell through letra.build into tmp_path and read its GDS back."""
    entry = dict(name=name, generator="mim_array", **params)
    build.build([entry], tmp_path)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / f"{name}.gds"))
    spice = (tmp_path / "spice" / f"{name}.spice").read_text()
    return layout, layout.top_cell(), spice


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*rules.layer(name)))).merged()


def labels(layout, cell, name):
    found = {}
    for shape in cell.shapes(layout.layer(*rules.layer(name + "_label"))).each():
        if shape.is_text():
            found.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    return found


def dbu(value):
    return round(value / rules.DBU)


def hand_box(w, l, columns, rows):
    """Stub, sheet margins, units and gaps side by side, in um."""
    gap = R["capm.2a"]
    margin = 0.5  # capm.5, via3.1 and via3.5 (0.43 um), rounded up
    width = 0.6 + 2 * margin + (columns + 2) * w + (columns + 1) * gap
    height = 2 * margin + (rows + 2) * l + (rows + 1) * gap
    return width, height


def touching(net, point):
    """The merged polygon of a region that holds point, as a region."""
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return net.interacting(probe)


def check_cell(tmp_path, name, w, l, columns, rows):
    layout, cell, spice = built(tmp_path, name, w=w, l=l, columns=columns, rows=rows)

    # bounding box from the origin
    width, height = hand_box(w, l, columns, rows)
    assert cell.bbox() == kdb.Box(0, 0, dbu(width), dbu(height))

    # one label of each port, on its metal
    top = labels(layout, cell, "met4")
    bottom = labels(layout, cell, "met3")
    assert set(top) == {"TOP"} and len(top["TOP"]) == 1
    assert set(bottom) == {"BOT"} and len(bottom["BOT"]) == 1
    met4 = region(layout, cell, "met4")
    met3 = region(layout, cell, "met3")
    top_net = touching(met4, top["TOP"][0])
    assert not top_net.is_empty()
    assert not touching(met3, bottom["BOT"][0]).is_empty()

    # every unit is drawn, and exactly the active ones have via3 under the TOP met4
    capm = region(layout, cell, "capm")
    via3 = region(layout, cell, "via3")
    assert capm.count() == (columns + 2) * (rows + 2)
    for plate in capm.each():
        plate = kdb.Region(plate)
        cuts = via3 & plate
        assert not cuts.is_empty()
        assert (cuts - top_net).is_empty() or (cuts & top_net).is_empty()
    active = [plate for plate in capm.each() if not (via3 & kdb.Region(plate) & top_net).is_empty()]
    assert len(active) == columns * rows
    for plate in active:
        assert plate.bbox().width() == dbu(w) and plate.bbox().height() == dbu(l)

    # no via3 off the capm on the TOP net, which would short the plates
    assert ((via3 - capm) & top_net).is_empty()

    lines = [line.split() for line in spice.splitlines() if line.startswith("X")]
    units = [line for line in lines if line[1:3] == ["TOP", "BOT"]]
    dummies = [line for line in lines if line[1:3] == ["BOT", "BOT"]]
    assert len(units) == columns * rows
    assert len(dummies) == (columns + 2) * (rows + 2) - columns * rows
    assert all(line[3:] == [mim_array.MODEL, f"W={w:g}", f"L={l:g}"] for line in units + dummies)
    assert "m=" not in spice.lower()


@pytest.mark.parametrize("entry", LISTED, ids=lambda entry: entry["name"])
def test_listed_cells_draw(tmp_path, entry):
    check_cell(tmp_path, entry["name"], entry["w"], entry["l"], entry["columns"], entry["rows"])


def test_listed_bounding_boxes_by_hand():
    # 0.6 stub, 0.5 margins, units and 0.84 um gaps
    assert hand_box(10, 10, 4, 4) == pytest.approx((0.6 + 1 + 60 + 5 * 0.84, 1 + 60 + 5 * 0.84))
    assert hand_box(3, 3, 2, 2) == pytest.approx((0.6 + 1 + 12 + 3 * 0.84, 1 + 12 + 3 * 0.84))


def random_sizes(count, seed):
    chooser = random.Random(seed)
    (least, most) = mim_array.RANGE["w"]
    sizes = []
    for _ in range(count):
        w = round(chooser.uniform(least, most) / rules.GRID) * rules.GRID
        l = round(chooser.uniform(least, most) / rules.GRID) * rules.GRID
        sizes.append((round(w, 3), round(l, 3), chooser.randint(*mim_array.RANGE["columns"]),
                      chooser.randint(*mim_array.RANGE["rows"])))
    return sizes


CORNERS = [
    (3, 3, 1, 2),
    (30, 30, 12, 12),
    (3, 30, 12, 2),
    (30, 3, 1, 12),
    (3.005, 7.345, 3, 5),
]


@pytest.mark.parametrize("w, l, columns, rows", CORNERS + random_sizes(6, seed=2024))
def test_sizes_in_the_range_draw(tmp_path, w, l, columns, rows):
    check_cell(tmp_path, "letra_mim_test", w, l, columns, rows)


@pytest.mark.parametrize("params, rule", [
    (dict(w=0.995, l=5, rows=2), "capm.1"),
    (dict(w=5, l=0.995, rows=2), "capm.1"),
    (dict(w=2.995, l=5, rows=2), r"unit w 2\.995 um is under 3 um \(the accepted range"),
    (dict(w=5, l=2.995, rows=2), r"unit l 2\.995 um is under 3 um \(the accepted range"),
    (dict(w=30.005, l=5, rows=2), "accepted range"),
    (dict(w=5, l=30.005, rows=2), "accepted range"),
    (dict(w=5, l=5, columns=0, rows=2), "accepted range"),
    (dict(w=5, l=5, columns=12, rows=1), r"rows 1 is outside 2 to 12 \(the accepted range"),
    (dict(w=5, l=5), r"rows 1 is outside 2 to 12"),
    (dict(w=5, l=5, rows=13), "accepted range"),
    (dict(w=5.001, l=5), "grid"),
    (dict(w="5", l=5), "not a length"),
    (dict(w=5, l=5, columns=2.0), "not a whole number"),
    (dict(w=5, l=5, rows=True), "not a whole number"),
    (dict(l=5), "no unit w"),
    (dict(w=5, l=5, colums=2), "unknown parameters colums"),
    (dict(w=5, l=5, kit="nokit"), "nokit"),
])
def test_size_outside_the_range_is_refused_naming_the_rule(params, rule):
    with pytest.raises(ValueError, match=rule):
        mim_array.draw("letra_mim_test", **params)


def test_range_ends_pass():
    mim_array.check_size(3, 3, 1, 2)
    mim_array.check_size(30, 30, 12, 12)


def test_garbled_parameter_file_fails():
    with pytest.raises(build.LibraryError, match="garbled/mim_array.toml"):
        build.read_library(CASES / "library" / "garbled")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(build.LibraryError, match="no cell list"):
        build.read_library(tmp_path)


def test_misspelt_parameter_fails_through_the_build(tmp_path, capsys):
    code = build.main(["--library", str(CASES / "library" / "misspelt"), "--out", str(tmp_path)])
    assert code == 1
    assert "colums" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()
