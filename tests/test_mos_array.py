import re

import klayout.db as kdb
import pytest

from letra import build, rules, wiring
from letra.cells import mos_array, ringed_array
from letra.layout import DrawError

R = rules.RULES
DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt")
SPINE = 1.0


def built(tmp_path, name, **params):
    """Build one cell through letra.build into tmp_path and read its GDS back."""
    entry = dict(name=name, generator="mos_array", **params)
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


# bounding boxes by hand

def widths(dummy, dummy_space, diff):
    """S spine, G spine, left dummy, array, right dummy, B spine and D spine side by side."""
    rail = R["via.1a"] + 2 * R["via.4a"]
    return 2 * SPINE + 2 * R["m1.3ab"] + 2 * rail + 2 * R["m1.2"] + 2 * dummy + 2 * dummy_space + diff


# Every case here is off the signed-off list, and the numbers were worked out on paper from the rules.
HAND = [
    # nfet_01v8 w 0.42 l 0.15, three fingers, two rows, two contact columns
    dict(
        params=dict(device="nfet_01v8", w=0.42, l=0.15, fingers=3, rows=2, contact_columns=2),
        contact=2 * R["licon.1"] + R["ct.2"],                                          # 0.53
        width=lambda contact: widths(
            dummy=2 * (R["licon.11"] + R["licon.1"] + R["licon.5a"]) + 0.15,          # 0.68
            dummy_space=R["difftap.3"],
            diff=2 * (R["licon.11"] + contact + R["licon.5a"]) + 3 * 0.15
            + 2 * (contact + 2 * R["licon.11"])),                                      # 2.98
        pitch=(R["licon.1"] + 2 * R["licon.5c"])                                      # tap 0.29
        + (R["m1.2"] + (0.92 - 0.42) / 2)                                             # tap gap 0.39
        + 0.42
        + ((0.92 - 0.42) / 2 + R["m1.2"] + R["m1.4"] - R["licon.8a"])                 # gate gap 0.34
        + R["licon.8a"] + R["licon.1"]
        + (R["licon.9"] + R["nsdm.enclosure"]),                                       # P+ tap psdm above
        rows=2,
        grow=R["nsdm.enclosure"],
        expected=(8.24, 4.39),
    ),
    # pfet_01v8 w 1 l 0.15, two fingers, one row, one column
    dict(
        params=dict(device="pfet_01v8", w=1.0, l=0.15, fingers=2, rows=1, contact_columns=1),
        contact=R["licon.1"],
        width=lambda contact: widths(
            dummy=2 * (R["licon.11"] + R["licon.1"] + R["licon.5a"]) + 0.15,
            dummy_space=R["difftap.3"],
            diff=2 * (R["licon.11"] + contact + R["licon.5a"]) + 2 * 0.15 + (contact + 2 * R["licon.11"])),
        pitch=(R["licon.1"] + 2 * R["licon.5c"])
        + R["difftap.3"]
        + 1.0
        + (R["licon.9"] + R["nsdm.enclosure"] - R["licon.8a"])                        # psdm of the array
        + R["licon.8a"] + R["licon.1"]
        + R["licon.14"],
        rows=1,
        grow=R["difftap.8"],
        expected=(6.37, 2.805),
    ),
    # nfet_g5v0d10v5 w 0.42 l 0.5, one finger, two rows, two columns
    dict(
        params=dict(device="nfet_g5v0d10v5", w=0.42, l=0.5, fingers=1, rows=2, contact_columns=2),
        contact=2 * R["licon.1"] + R["ct.2"],
        width=lambda contact: widths(
            dummy=2 * (R["licon.11"] + R["licon.1"] + R["licon.5a"]) + 0.5,
            dummy_space=R["difftap.15a"],
            diff=2 * (R["licon.11"] + contact + R["licon.5a"]) + 0.5),
        pitch=(R["licon.1"] + 2 * R["licon.5c"])
        + (R["m1.2"] + (0.92 - 0.42) / 2)                                             # over difftap.15b
        + 0.42
        + ((0.92 - 0.42) / 2 + R["m1.2"] + R["m1.4"] - R["licon.8a"])
        + R["licon.8a"] + R["licon.1"]
        + (R["licon.9"] + R["nsdm.enclosure"]),
        rows=2,
        grow=R["hvi.enclosure"],
        expected=(7.77, 4.5),
    ),
    # pfet_g5v0d10v5 w 0.6 l 0.5, three fingers, one row, three columns
    dict(
        params=dict(device="pfet_g5v0d10v5", w=0.6, l=0.5, fingers=3, rows=1, contact_columns=3),
        contact=3 * R["licon.1"] + 2 * R["ct.2"],                                     # 0.89
        width=lambda contact: widths(
            dummy=2 * (R["licon.11"] + R["licon.1"] + R["licon.5a"]) + 0.5,
            dummy_space=R["difftap.15a"],
            diff=2 * (R["licon.11"] + contact + R["licon.5a"]) + 3 * 0.5
            + 2 * (contact + 2 * R["licon.11"])),                                      # 5.47
        pitch=(R["licon.1"] + 2 * R["licon.5c"])
        + R["difftap.15b"]
        + 0.6
        + ((0.92 - 0.6) / 2 + R["m1.2"] + R["m1.4"] - R["licon.8a"])                  # 0.25
        + R["licon.8a"] + R["licon.1"]
        + R["licon.14"],
        rows=1,
        grow=R["difftap.17"],
        expected=(11.49, 2.9),
    ),
    # nfet_05v0_nvt w 1 l 0.9, two fingers, two rows, one column
    dict(
        params=dict(device="nfet_05v0_nvt", w=1.0, l=0.9, fingers=2, rows=2, contact_columns=1),
        contact=R["licon.1"],
        width=lambda contact: widths(
            dummy=2 * (R["licon.11"] + R["licon.1"] + R["licon.5a"]) + 0.9,
            dummy_space=R["difftap.15a"],
            diff=2 * (R["licon.11"] + contact + R["licon.5a"]) + 2 * 0.9 + (contact + 2 * R["licon.11"])),
        pitch=(R["licon.1"] + 2 * R["licon.5c"])
        + R["difftap.15b"]
        + 1.0
        + R["poly.8"]
        + R["licon.8a"] + R["licon.1"]
        + (R["licon.9"] + R["nsdm.enclosure"]),
        rows=2,
        grow=R["hvi.enclosure"],
        expected=(9.43, 5.2),
    ),
    # nfet_01v8 w 0.42 l 0.15 with its source and drain widened to 1 um, two fingers, two columns
    dict(
        params=dict(device="nfet_01v8", w=0.42, l=0.15, fingers=2, rows=1, contact_columns=2, sd_height=1.0),
        contact=2 * R["licon.1"] + R["ct.2"],
        width=lambda contact: widths(
            dummy=2 * (R["licon.11"] + R["licon.1"] + R["licon.5a"]) + 0.15,
            dummy_space=R["difftap.3"],
            diff=2 * (R["poly.4"] + R["licon.5a"] + contact + R["licon.5a"]) + 2 * 0.15
            + (contact + 2 * (R["poly.4"] + R["licon.5a"]))),                          # 2.43
        pitch=(R["licon.1"] + 2 * R["licon.5c"])
        + ((1.0 - 0.42) / 2 + R["difftap.3"])                                         # 0.56
        + 0.42
        + ((1.0 - 0.42) / 2 + R["licon.14"] - R["licon.8a"])                          # 0.40
        + R["licon.8a"] + R["licon.1"]
        + (R["licon.9"] + R["nsdm.enclosure"]),
        rows=1,
        grow=R["nsdm.enclosure"],
        expected=(7.69, 2.695),
    ),
]


@pytest.mark.parametrize("case", HAND, ids=lambda case: "_".join(str(v) for v in case["params"].values()))
def test_bounding_box_matches_the_hand_calculation(tmp_path, case):
    width = case["width"](case["contact"])
    height = case["rows"] * case["pitch"] + R["licon.1"] + 2 * R["licon.5c"] + 2 * case["grow"]
    assert (width, height) == pytest.approx(case["expected"], abs=1e-9)

    # the hand calculation has the least straps, so they are given whole
    params = dict(case["params"])
    columns, sd_height = params.pop("contact_columns", 1), params.pop("sd_height", params["w"])
    layout, cell, _ = built(tmp_path, "letra_test_box", straps_given=wiring.Straps(columns, sd_height), **params)
    box = cell.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert (box.width(), box.height()) == (dbu(width), dbu(height))


def test_hand_cases_cover_every_device_type():
    assert {case["params"]["device"] for case in HAND} == set(DEVICES)


# builds at sizes off the signed-off list

SIZES = [
    (device, w, l, fingers, rows, columns)
    for device, w, l in (
        ("nfet_01v8", 0.42, 0.15), ("pfet_01v8", 0.42, 0.15), ("nfet_g5v0d10v5", 0.42, 0.5),
        ("pfet_g5v0d10v5", 0.42, 0.5), ("nfet_05v0_nvt", 0.42, 0.9))
    for fingers, rows, columns in ((1, 1, 2), (2, 2, 1), (3, 1, 3), (3, 2, 2))
]


@pytest.mark.parametrize("device, w, l, fingers, rows, columns", SIZES)
def test_ports_sit_on_met1_and_the_netlist_holds_every_finger(tmp_path, device, w, l, fingers, rows, columns):
    layout, cell, spice = built(tmp_path, "letra_test_ports", device=device, w=w, l=l, fingers=fingers,
                                rows=rows, contact_columns=columns)

    metal = region(layout, cell, "met1")
    found = labels(layout, cell, "met1")
    assert sorted(found) == ["B", "D", "G", "S"]
    nets = []
    for port, spots in found.items():
        assert len(spots) == 1, port
        spot = kdb.Region(kdb.Box(spots[0], spots[0]).enlarged(1, 1))
        piece = metal.interacting(spot)
        assert piece.count() == 1, port
        nets.append(piece)
    for first in range(4):
        for second in range(first + 1, 4):
            assert (nets[first] & nets[second]).is_empty()

    devices = [line.split() for line in spice.splitlines() if line.startswith("X")]
    real = [line for line in devices if line[1:5] == ["D", "G", "S", "B"]]
    dummies = [line for line in devices if line[1:5] == ["B", "B", "B", "B"]]
    assert len(real) == fingers * rows and len(dummies) == 2 * rows
    assert all(line[5] == "sky130_fd_pr__" + device and line[6:] == [f"w={w:g}", f"l={l:g}"] for line in devices)
    assert ".subckt letra_test_ports D G S B" in spice


@pytest.mark.parametrize("device, w, l, fingers, rows, columns", SIZES[::4] + SIZES[3::4])
def test_every_gate_has_the_drawn_size_and_every_contact_its_columns(tmp_path, device, w, l, fingers, rows, columns):
    layout, cell, _ = built(tmp_path, "letra_test_gates", device=device, w=w, l=l, fingers=fingers,
                            rows=rows, contact_columns=columns)
    diff = region(layout, cell, "diff")
    gates = diff & region(layout, cell, "poly")
    assert gates.count() == (fingers + 2) * rows
    for gate in gates.each():
        assert (gate.bbox().width(), gate.bbox().height()) == (dbu(l), dbu(w))

    # The dummies reach the tap strips on li, the array does not. One licon row fits in w 0.42
    # between the licon.5c enclosures, so each source or drain holds one cut a column.
    array = diff.not_interacting(region(layout, cell, "li").interacting(region(layout, cell, "tap")))
    assert array.count() == rows
    cuts = kdb.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("licon")))) & array
    assert cuts.count() == (fingers + 1) * columns * rows


def test_widened_source_and_drain_keep_the_gate_width(tmp_path):
    layout, cell, spice = built(tmp_path, "letra_test_wide", device="pfet_01v8", w=0.42, l=0.15, fingers=2,
                                contact_columns=2, sd_height=1.02)
    gates = region(layout, cell, "diff") & region(layout, cell, "poly")
    for gate in gates.each():
        assert (gate.bbox().width(), gate.bbox().height()) == (dbu(0.15), dbu(0.42))
    widest = max(piece.bbox().height() for piece in region(layout, cell, "diff").each())
    assert widest == dbu(1.02)
    assert "w=0.42 l=0.15" in spice


def test_library_cells_draw():
    cells = [cell for cell in build.read_library() if cell["generator"] == "mos_array"]
    names = {cell["name"] for cell in cells}
    for device in DEVICES:
        for corner in ("least", "largest", "odd", "most"):
            assert f"letra_mos_{device}_{corner}" in names
    for cell in cells:
        assert build.draw(cell).ports == ["D", "G", "S", "B"]


def test_ringed_array_still_places_the_default_array():
    drawing = ringed_array.draw("letra_test_ringed", "nfet_01v8", 0.42, 0.15, fingers=2, rows=2).drawing
    assert not drawing.region("met1").is_empty()


# limits

MINIMA = [
    ("nfet_01v8", "w", 0.42, "difftap.2"),
    ("pfet_01v8", "w", 0.42, "difftap.2"),
    ("nfet_g5v0d10v5", "w", 0.42, "difftap.2"),
    ("pfet_g5v0d10v5", "w", 0.42, "difftap.2"),
    ("nfet_01v8", "l", 0.15, "poly.1a"),
    ("pfet_01v8", "l", 0.15, "poly.1a"),
    ("nfet_g5v0d10v5", "l", 0.5, "poly.1b"),
    ("pfet_g5v0d10v5", "l", 0.5, "poly.1b"),
]


@pytest.mark.parametrize("device, key, least, rule", MINIMA)
def test_size_one_grid_step_under_the_rule_fails_and_the_rule_passes(device, key, least, rule):
    sizes = dict(w=0.42, l=0.5 if "g5v0" in device else 0.15)
    sizes[key] = round(least - rules.GRID, 3)
    with pytest.raises(DrawError, match=rf"{key} .*\({rule.replace('.', '[.]')}\)"):
        mos_array.draw("letra_test", device, **sizes)
    sizes[key] = least
    mos_array.draw("letra_test", device, **sizes)


def test_nvt_only_at_a_modelled_size():
    mos_array.draw("letra_test", "nfet_05v0_nvt", 0.42, 0.9)
    with pytest.raises(DrawError, match="0.9 um"):
        mos_array.draw("letra_test", "nfet_05v0_nvt", 0.42, 0.895)
    with pytest.raises(DrawError, match="no kit model at w 0.5 um"):
        mos_array.draw("letra_test", "nfet_05v0_nvt", 0.5, 0.9)


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="kit 'nokit' is not served"):
        mos_array.draw("letra_test", "nfet_01v8", 0.42, 0.15, kit="nokit")


@pytest.mark.parametrize("device", ["nfet_nodevice", "", None, 7])
def test_unknown_device_fails(device):
    with pytest.raises(DrawError, match="unknown device type"):
        mos_array.draw("letra_test", device, 0.42, 0.15)


def test_kit_prefix_is_accepted():
    built_cell = mos_array.draw("letra_test", "sky130_fd_pr__nfet_01v8", 0.42, 0.15)
    assert "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in built_cell.spice


# contact_columns None asks the chooser, so only fingers and rows refuse it
@pytest.mark.parametrize("key, value", [(key, value) for key in ("fingers", "rows", "contact_columns")
                                        for value in (0, -1, 1.5, 2.0, "2", True, None)
                                        if (key, value) != ("contact_columns", None)])
def test_count_that_is_not_a_whole_number_of_at_least_one_fails(key, value):
    with pytest.raises(DrawError, match=rf"{key} .* is not a whole number of at least 1"):
        mos_array.draw("letra_test", "nfet_01v8", 0.42, 0.15, **{key: value})


@pytest.mark.parametrize("key", ["fingers", "rows", "contact_columns"])
def test_count_of_one_passes(key):
    mos_array.draw("letra_test", "nfet_01v8", 0.42, 0.15, **{key: 1})


@pytest.mark.parametrize("key, value, message", [
    ("w", "0.42", "not a length"),
    ("l", float("nan"), "not a length"),
    ("w", 0.4225, "off the 0.005 um grid"),
    ("sd_height", 0.415, "under w"),
    ("sd_height", 0.425, "multiple of 0.01 um"),
    ("sd_height", "1", "not a length"),
])
def test_garbled_length_fails(key, value, message):
    sizes = dict(w=0.42, l=0.15)
    sizes[key] = value
    with pytest.raises(DrawError, match=message):
        mos_array.draw("letra_test", "nfet_01v8", **sizes)


def test_sd_height_one_even_step_over_w_passes():
    built_cell = mos_array.draw("letra_test", "nfet_01v8", 0.42, 0.15, sd_height=0.43)
    heights = {piece.bbox().height() for piece in built_cell.drawing.region("diff").merged().each()}
    assert dbu(0.43) in heights


def test_sd_height_equal_to_w_is_the_plain_array():
    plain = mos_array.draw("letra_test", "nfet_01v8", 0.42, 0.15, contact_columns=1)
    same = mos_array.draw("letra_test", "nfet_01v8", 0.42, 0.15, sd_height=0.42)
    assert plain.drawing.bbox() == same.drawing.bbox()
    assert (plain.drawing.region("diff") ^ same.drawing.region("diff")).is_empty()


@pytest.mark.parametrize("name", ["", None])
def test_cell_without_a_name_fails(name):
    with pytest.raises(DrawError, match="is not a name"):
        mos_array.draw(name, "nfet_01v8", 0.42, 0.15)


def test_bad_entry_leaves_what_was_built(tmp_path):
    good = dict(name="letra_test_good", generator="mos_array", device="nfet_01v8", w=0.42, l=0.15)
    build.build([good], tmp_path)
    gds = tmp_path / "gds" / "letra_test_good.gds"
    before = gds.read_bytes()

    changed = dict(good, fingers=2)
    bad = dict(good, name="letra_test_bad", w=0.415)
    with pytest.raises(DrawError, match="difftap.2"):
        build.build([changed, bad], tmp_path)
    assert gds.read_bytes() == before
    assert not (tmp_path / "gds" / "letra_test_bad.gds").exists()


# accepted range of each device type

LEAST = {
    "nfet_01v8": (0.42, 0.15),
    "pfet_01v8": (0.42, 0.15),
    "nfet_g5v0d10v5": (0.42, 0.5),
    "pfet_g5v0d10v5": (0.42, 0.5),
    "nfet_05v0_nvt": (0.42, 0.9),
}


def past_limits(device):
    """One size just past each limit of the device's range, with the rule its error must name."""
    w, l = LEAST[device]
    step = rules.GRID
    top = mos_array.RANGE
    name = re.escape(mos_array.RANGE_NAME)
    cases = [
        (dict(w=10, l=l, fingers=top["fingers"] + 1), name),
        (dict(w=w, l=l, rows=top["rows"] + 1), name),
        (dict(w=w, l=l, contact_columns=top["contact_columns"] + 1), name),
        (dict(w=w, l=l, sd_height=round(w + top["widening"] + 2 * step, 3)), name),
        (dict(w=w, l=l, sd_height=round(w - step, 3)), "under w"),
    ]
    if device == "nfet_05v0_nvt":
        cases += [
            (dict(w=w, l=round(l - step, 3)), re.escape(mos_array.NVT_RULE)),
            (dict(w=round(w - step, 3), l=l), "difftap[.]2"),
            (dict(w=round(top["w"] + step, 3), l=4), name),
            (dict(w=1, l=round(25 + step, 3)), "no kit model"),
        ]
    else:
        cases += [
            (dict(w=w, l=round(l - step, 3)), "poly[.]1a" if l < 0.5 else "poly[.]1b"),
            (dict(w=round(w - step, 3), l=l), "difftap[.]2"),
            (dict(w=round(top["w"] + step, 3), l=l), name),
            (dict(w=w, l=round(top["l"] + step, 3)), name),
        ]
    return cases


PAST = [(device, sizes, rule) for device in LEAST for sizes, rule in past_limits(device)]


@pytest.mark.parametrize("device, sizes, rule", PAST,
                         ids=[f"{device}-{'-'.join(f'{k}{v}' for k, v in sizes.items())}" for device, sizes, _ in PAST])
def test_size_just_past_a_limit_of_the_range_is_refused_naming_the_rule(device, sizes, rule):
    with pytest.raises(DrawError, match=rule):
        mos_array.draw("letra_test", device, **sizes)


@pytest.mark.parametrize("device", LEAST)
def test_least_size_builds_and_the_range_ends_are_accepted(device, tmp_path):
    w, l = LEAST[device]
    layout, cell, spice = built(tmp_path, "letra_test_least", device=device, w=w, l=l)
    assert f"w={w:g} l={l:g}" in spice
    top = mos_array.RANGE
    mos_array.check_size(device, w, l, top["fingers"], top["rows"], top["contact_columns"], w + top["widening"])
    if device != "nfet_05v0_nvt":
        mos_array.check_size(device, top["w"], top["l"])
