import random
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from letra import build, layout_check, rules
from letra.cells import cascode_mirror, mos_array
from letra.layout import DrawError
from letra.rules import GRID

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = [ROOT / "letra" / "library" / name for name in ("cascode_mirror.toml", "cascode_mirror_corners.toml")]
PORTS = ["IN", "OUT", "S", "B"]


def listed():
    return [cell for path in LIBRARY for cell in tomllib.loads(path.read_text())["cell"]]


def port_spots(drawing):
    """{port: [(layer, point)]} of every label, on met1 or met2."""
    spots = {}
    for metal in ("met1", "met2"):
        index = drawing.layout.layer(*rules.layer(metal + "_label"))
        for shape in drawing.top.shapes(index).each():
            if shape.is_text():
                spots.setdefault(shape.text.string, []).append((metal, shape.text.trans.disp))
    return spots


def check_cell(built, name, ratio, fingers):
    assert built.ports == PORTS
    spots = port_spots(built.drawing)
    assert sorted(spots) == sorted(PORTS)
    for port, found in spots.items():
        assert len(found) == 1, port
        metal, point = found[0]
        assert not (built.drawing.region(metal) & kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty(), port

    lines = built.spice.splitlines()
    assert f".subckt {name} IN OUT S B" in lines
    devices = [line for line in lines if line.startswith("X")]
    real = [line for line in devices if not line.split()[1:5] == ["B"] * 4]
    assert len(real) == 2 * (1 + ratio) * fingers
    assert len(devices) - len(real) == 12
    assert not any("m=" in line for line in devices)

    # every gate on IN; M1 and M2 sources on S
    assert all(line.split()[2] == "IN" for line in real)
    bottom = [line for line in real if line.split()[3] == "S"]
    assert len(bottom) == (1 + ratio) * fingers


def write_and_check(built, folder):
    path = folder / f"{built.drawing.name}.gds"
    built.drawing.write(path)
    return layout_check.main([str(path), "--expect", "mirror"])


@pytest.mark.parametrize("entry", listed(), ids=lambda entry: entry["name"])
def test_listed_size(entry, tmp_path):
    assert entry["name"].startswith("letra_mirror_")
    built = build.draw(entry)
    check_cell(built, entry["name"], entry["ratio"], entry.get("fingers", 1))
    assert write_and_check(built, tmp_path) == 0


def test_library_holds_every_device_type():
    devices = {entry["device"] for entry in listed()}
    assert devices == set(cascode_mirror.DEVICES)


def on_grid(low, high, generator):
    return round(generator.randint(round(low / GRID), round(high / GRID)) * GRID, 3)


def random_sizes(count, seed):
    generator = random.Random(seed)
    sizes = []
    while len(sizes) < count:
        device = generator.choice(cascode_mirror.DEVICES)
        facts = mos_array.DEVICES[device]
        ratio = generator.randint(1, cascode_mirror.RANGE["ratio"])
        fingers = generator.randint(1, cascode_mirror.RANGE["fingers"])
        if ratio * fingers % 2:
            continue
        size = (device, on_grid(facts.min_w, 10, generator), on_grid(facts.min_l, 4, generator),
                ratio, fingers, on_grid(facts.min_w, 10, generator), on_grid(facts.min_l, 4, generator))
        if size[5] / size[6] < cascode_mirror.CASCODE_SHARE * size[1] / size[2]:
            continue
        sizes.append(size)
    return sizes


@pytest.mark.parametrize("size", random_sizes(6, seed=7), ids=str)
def test_random_size_draws(size):
    device, w, l, ratio, fingers, cascode_w, cascode_l = size
    built = cascode_mirror.draw("letra_mirror_random", device, w, l, ratio, fingers=fingers,
                                cascode_w=cascode_w, cascode_l=cascode_l)
    check_cell(built, "letra_mirror_random", ratio, fingers)


def corners_of_the_range():
    ratio, fingers = cascode_mirror.RANGE["ratio"], cascode_mirror.RANGE["fingers"]
    sizes = []
    for device in cascode_mirror.DEVICES:
        facts = mos_array.DEVICES[device]
        sizes += [(device, facts.min_w, facts.min_l, 2, 1), (device, 10, 8, ratio, fingers),
                  (device, 10, facts.min_l, ratio, fingers)]
    return sizes


@pytest.mark.parametrize("size", corners_of_the_range(), ids=str)
def test_range_corner_draws(size, tmp_path):
    device, w, l, ratio, fingers = size
    built = cascode_mirror.draw("letra_mirror_corner", device, w, l, ratio, fingers=fingers)
    check_cell(built, "letra_mirror_corner", ratio, fingers)
    if w < 1:
        assert write_and_check(built, tmp_path) == 0


@pytest.mark.parametrize("change", [dict(w=4), dict(l=2), dict(ratio=4), dict(fingers=2), dict(cascode_w=4)],
                         ids=str)
def test_box_grows_with_size(change):
    base = dict(device="nfet_01v8", w=2, l=1, ratio=2, fingers=1)
    small = cascode_mirror.draw("letra_mirror_small", **base).drawing.bbox()
    large = cascode_mirror.draw("letra_mirror_large", **dict(base, **change)).drawing.bbox()
    assert large.width() >= small.width() and large.height() >= small.height()
    assert large.area() > small.area()


@pytest.mark.parametrize("params, message", [
    (dict(device="nfet_01v8", w=0.4, l=1), r"w 0\.4 um of nfet_01v8 is under 0\.42 um \(difftap\.2\)"),
    (dict(device="pfet_01v8", w=2, l=0.14), r"l 0\.14 um of pfet_01v8 is under 0\.15 um \(poly\.1a\)"),
    (dict(device="nfet_g5v0d10v5", w=2, l=0.45), r"l 0\.45 um of nfet_g5v0d10v5 is under 0\.5 um \(poly\.1b\)"),
    (dict(device="pfet_g5v0d10v5", w=2, l=1, cascode_l=0.4), r"cascode device: l 0\.4 um .* \(poly\.1b\)"),
    (dict(device="nfet_01v8", w=10.005, l=1), r"w 10\.005 um .* over 10 um \(the accepted range of mos_array\)"),
    (dict(device="nfet_01v8", w=2, l=8.005), r"l 8\.005 um .* over 8 um"),
    (dict(device="nfet_01v8", w=2, l=1, ratio=5, fingers=2),
     r"ratio 5 is outside 1 to 4 \(the accepted range of cascode_mirror\)"),
    (dict(device="nfet_01v8", w=2, l=1, ratio=0), r"ratio 0 is outside 1 to 4"),
    (dict(device="nfet_01v8", w=2, l=1, fingers=5), r"fingers 5 is outside 1 to 4"),
    (dict(device="nfet_01v8", w=2, l=1, ratio=3, fingers=1), r"ratio 3 times fingers 1 is odd"),
    (dict(device="nfet_05v0_nvt", w=1, l=0.9), r"unknown device type 'nfet_05v0_nvt'"),
    (dict(device="nfet_01v8", w="2", l=1), r"w '2' is not a length in um"),
    (dict(device="nfet_01v8", w=2, l=1, ratio="2"), r"ratio '2' is not a whole number"),
    (dict(device="nfet_01v8", w=2, l=1, ratio=2.0), r"ratio 2\.0 is not a whole number"),
    (dict(device="nfet_01v8", w=2.0001, l=1), r"off the 0\.005 um grid"),
])
def test_bad_size_fails_naming_the_rule(params, message):
    params = dict(dict(ratio=2), **params)
    with pytest.raises(DrawError, match=message):
        cascode_mirror.draw("letra_mirror_bad", **params)


def test_missing_parameter_and_unknown_kit():
    with pytest.raises(TypeError, match="ratio"):
        cascode_mirror.draw("letra_mirror_x", device="nfet_01v8", w=2, l=1)
    with pytest.raises(ValueError, match="kit 'nokit' is not served"):
        cascode_mirror.draw("letra_mirror_x", "nfet_01v8", 2, 1, 2, kit="nokit")
    with pytest.raises(DrawError, match="cell name '' is not a name"):
        cascode_mirror.draw("", "nfet_01v8", 2, 1, 2)


@pytest.mark.parametrize("ratio, fingers", [(4, 2), (1, 2), (3, 2)])
def test_reference_sits_on_the_centroid_of_the_output(ratio, fingers):
    built = cascode_mirror.draw("letra_mirror_centroid", "nfet_01v8", 2, 1, ratio, fingers=fingers, cascode_l=0.5)
    gates = (built.drawing.region("poly") & built.drawing.region("diff")).merged()
    rows = {}
    for polygon in gates.each():
        box = polygon.bbox()
        rows.setdefault(box.bottom, []).append(box.center().x)
    assert len(rows) == 2

    # every row is a dummy, M2a, two dummies, M1, two dummies, M2b and a dummy (M4a M3 M4b above)
    half = ratio * fingers // 2
    for xs in rows.values():
        xs = sorted(xs)
        assert len(xs) == 2 * half + fingers + 6
        output = xs[1:1 + half] + xs[-1 - half:-1]
        reference = xs[half + 3:half + 3 + fingers]
        assert sum(output) / len(output) == pytest.approx(sum(reference) / len(reference), abs=1)


@pytest.mark.parametrize("cascode_w", [None, 1.5], ids=["same", "narrower"])
def test_mid_out_tracks_are_one_strip(cascode_w):
    built = cascode_mirror.draw("letra_mirror_strip", "nfet_01v8", 2, 1, 4, fingers=2, cascode_w=cascode_w)
    height = round((2 * cascode_mirror.TRACK + cascode_mirror.TRACK_SPACE) / rules.DBU)
    width = built.drawing.bbox().width() / rules.DBU
    strips = [polygon.bbox() for polygon in built.drawing.region("met2").merged().each()
              if polygon.bbox().height() == height and polygon.bbox().width() > width / 2]
    assert len(strips) == 1


def test_s_track_is_the_wide_one():
    built = cascode_mirror.draw("letra_mirror_s", "nfet_01v8", 2, 1, 2)
    (metal, point), = port_spots(built.drawing)["S"]
    probe = kdb.Region(kdb.Box(point, point).enlarged(1, 1))
    (track,) = [polygon.bbox() for polygon in built.drawing.region(metal).merged().interacting(probe).each()]
    assert track.height() == round(cascode_mirror.S_TRACK / rules.DBU)


@pytest.mark.parametrize("cascode_l, refused", [(0.3, False), (0.305, True)])
def test_cascode_just_under_half_the_mirror_strength_is_refused(cascode_l, refused):
    # 10/0.15 nfet_01v8 is W/L 66.7, so a 10 um cascode may be 0.3 um long at most
    args = ("letra_mirror_share", "nfet_01v8", 10, 0.15, 2)
    if refused:
        with pytest.raises(DrawError, match=r"cascode W/L 10/0\.305 is under 0\.5 of the mirror device's 10/0\.15"):
            cascode_mirror.draw(*args, cascode_w=10, cascode_l=cascode_l)
    else:
        cascode_mirror.draw(*args, cascode_w=10, cascode_l=cascode_l)


def test_reverse_cascode_is_refused():
    with pytest.raises(DrawError, match="lifts IN out of the supply"):
        cascode_mirror.draw("letra_mirror_reverse", "nfet_01v8", 10, 0.15, 4, fingers=4, cascode_w=0.42, cascode_l=8)
