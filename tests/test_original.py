import os
from pathlib import Path

import klayout.db as kdb
import pytest

from letra import original, rules
from letra.cells import guard_ring

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref"
INVERTER = ("sky130_fd_sc_hd", "sky130_fd_sc_hd__inv_1")
RF_NFET = ("sky130_fd_pr", "sky130_fd_pr__rf_nfet_01v8_aM02W1p65L0p15")
COPIED = ("diff", "tap", "poly", "met1")


def kit_shapes(library, cell_name):
    layout = kdb.Layout()
    layout.read(str(KIT / library / "gds" / f"{library}.gds"))
    cell = layout.cell(cell_name)
    shapes = {}
    for name in COPIED:
        index = layout.find_layer(*rules.layer(name))
        # copy the polygons out, because a region read from a layout is dropped with the layout
        shapes[name] = kdb.Region() if index is None else kdb.Region(list(kdb.Region(cell.begin_shapes_rec(index)).each()))
    return shapes


def write_copy(path, shapes, trans=kdb.Trans(), layers=COPIED, name="letra_copy"):
    """Write the kit shapes, moved or turned, into a cell of our own (at test time, never committed)."""
    layout = kdb.Layout()
    layout.dbu = rules.DBU
    cell = layout.create_cell(name)
    for layer in layers:
        cell.shapes(layout.layer(*rules.layer(layer))).insert(shapes[layer].transformed(trans))
    layout.write(str(path))
    return path


def run(capsys, *arguments):
    code = original.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().out


# copies of kit cells

@pytest.mark.parametrize("library, cell", [INVERTER, RF_NFET])
def test_copy_of_a_kit_cell_fails(tmp_path, capsys, library, cell):
    path = write_copy(tmp_path / "copy.gds", kit_shapes(library, cell))
    code, out = run(capsys, path)
    assert code == 1
    assert f"FAIL {path}: letra_copy equals the kit cell {cell} of {library}" in out


@pytest.mark.parametrize("trans, undone_by", [
    (kdb.Trans(kdb.Trans.R90, 5000, -3000), "turned 270 degrees"),
    (kdb.Trans(kdb.Trans.M0, 700, 0), "mirrored in x"),
    (kdb.Trans(kdb.Trans.M45, -2000, 11000), "mirrored in x and turned 90 degrees"),
    (kdb.Trans(kdb.Trans.M90, 0, 0), "mirrored in x and turned 180 degrees"),
])
def test_moved_and_turned_copy_fails(tmp_path, capsys, trans, undone_by):
    path = write_copy(tmp_path / "turned.gds", kit_shapes(*INVERTER), trans)
    code, out = run(capsys, path)
    assert code == 1
    assert f"equals the kit cell sky130_fd_sc_hd__inv_1 of sky130_fd_sc_hd on diff and tap, poly and met1 ({undone_by})" in out


def test_copy_with_diff_drawn_as_tap_still_fails(tmp_path, capsys):
    shapes = kit_shapes(*INVERTER)
    shapes["tap"] = shapes["tap"] + shapes["diff"]
    path = write_copy(tmp_path / "as_tap.gds", shapes, layers=("tap", "poly", "met1"))
    code, _ = run(capsys, path)
    assert code == 1


# cells that differ

def test_copy_with_one_more_met1_shape_passes(tmp_path, capsys):
    shapes = kit_shapes(*INVERTER)
    shapes["met1"] = shapes["met1"] + kdb.Region(kdb.Box(200, 1000, 340, 1140))
    path = write_copy(tmp_path / "more.gds", shapes)
    code, out = run(capsys, path)
    assert code == 0 and f"pass {path}" in out


def test_copy_with_one_poly_shape_left_out_passes(tmp_path, capsys):
    shapes = kit_shapes(*RF_NFET)
    polygons = list(shapes["poly"].each())
    shapes["poly"] = kdb.Region(polygons[1:])
    path = write_copy(tmp_path / "less.gds", shapes)
    code, _ = run(capsys, path)
    assert code == 0


def test_copy_with_one_poly_shape_moved_by_one_grid_step_passes(tmp_path, capsys):
    shapes = kit_shapes(*INVERTER)
    polygons = list(shapes["poly"].each())
    shapes["poly"] = kdb.Region(polygons[1:]) + kdb.Region(polygons[0]).moved(5, 0)
    path = write_copy(tmp_path / "moved.gds", shapes)
    code, out = run(capsys, path)
    assert code == 0 and f"pass {path}" in out


def test_copy_placed_as_a_child_cell_fails(tmp_path, capsys):
    shapes = kit_shapes(*INVERTER)
    layout = kdb.Layout()
    layout.dbu = rules.DBU
    child = layout.create_cell("letra_inner")
    for layer in COPIED:
        child.shapes(layout.layer(*rules.layer(layer))).insert(shapes[layer])
    top = layout.create_cell("letra_outer")
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(kdb.Trans.R180, 9000, 4000)))
    top.shapes(layout.layer(*rules.layer("met1"))).insert(kdb.Box(-3000, -3000, -2000, -2000))
    path = tmp_path / "nested.gds"
    layout.write(str(path))
    code, out = run(capsys, path)
    assert code == 1
    assert f"FAIL {path}: letra_inner equals the kit cell sky130_fd_sc_hd__inv_1" in out
    assert "letra_outer equals" not in out


def test_copy_without_met1_passes(tmp_path, capsys):
    path = write_copy(tmp_path / "no_met1.gds", kit_shapes(*INVERTER), layers=("diff", "tap", "poly"))
    code, _ = run(capsys, path)
    assert code == 0


def test_guard_ring_passes(tmp_path, capsys):
    path = tmp_path / "ring.gds"
    guard_ring.draw("letra_ring", "ptap", 4, 3).drawing.write(path)
    code, out = run(capsys, path)
    assert code == 0 and f"pass {path}" in out


def test_cell_with_none_of_the_three_layers_is_noted(tmp_path, capsys):
    layout = kdb.Layout()
    cell = layout.create_cell("metal2_only")
    cell.shapes(layout.layer(*rules.layer("met2"))).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "met2.gds"
    layout.write(str(path))
    code, out = run(capsys, path)
    assert code == 0 and "nothing to compare" in out


def test_one_copy_among_several_files_fails_the_run(tmp_path, capsys):
    ring = tmp_path / "ring.gds"
    guard_ring.draw("letra_ring", "ptap", 4, 3).drawing.write(ring)
    copy = write_copy(tmp_path / "copy.gds", kit_shapes(*INVERTER))
    for order in ((ring, copy), (copy, ring)):
        code, out = run(capsys, *order)
        assert code == 1
        assert f"pass {ring}" in out and f"FAIL {copy}" in out


# bad input

def test_missing_kit_folder_fails(tmp_path, capsys):
    ring = tmp_path / "ring.gds"
    guard_ring.draw("letra_ring", "ptap", 4, 3).drawing.write(ring)
    code, out = run(capsys, "--kit-root", tmp_path / "nokit", ring)
    assert code == 1
    assert f"no GDS of the kit library sky130_fd_pr in {tmp_path / 'nokit' / 'sky130_fd_pr' / 'gds'}" in out
    assert "pass" not in out


def test_kit_without_its_standard_cells_fails(tmp_path, capsys):
    root = tmp_path / "kit"
    (root / "sky130_fd_pr" / "gds").mkdir(parents=True)
    (root / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds").symlink_to(KIT / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds")
    ring = tmp_path / "ring.gds"
    guard_ring.draw("letra_ring", "ptap", 4, 3).drawing.write(ring)
    code, out = run(capsys, "--kit-root", root, ring)
    assert code == 1 and "sky130_fd_sc_hd" in out


def test_garbled_kit_library_fails(tmp_path, capsys):
    root = tmp_path / "kit"
    for library in original.LIBRARIES:
        (root / library / "gds").mkdir(parents=True)
        (root / library / "gds" / f"{library}.gds").write_bytes(b"garbled" * 10)
    ring = tmp_path / "ring.gds"
    guard_ring.draw("letra_ring", "ptap", 4, 3).drawing.write(ring)
    code, out = run(capsys, "--kit-root", root, ring)
    assert code == 1 and "kit library sky130_fd_pr" in out


def test_unset_pdk_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    ring = tmp_path / "ring.gds"
    guard_ring.draw("letra_ring", "ptap", 4, 3).drawing.write(ring)
    code, out = run(capsys, ring)
    assert code == 1 and "PDK_ROOT is not set" in out


@pytest.mark.parametrize("content, message", [(None, "no such file"), ("folder", "not a file"), (b"", "file is empty"),
                                              (b"\x00\x06\x00\x02\x02\x58garbled", "can't be read as a layout")])
def test_bad_gds_fails(tmp_path, capsys, content, message):
    path = tmp_path / "bad.gds"
    if content == "folder":
        path.mkdir()
    elif content is not None:
        path.write_bytes(content)
    ring = tmp_path / "ring.gds"
    guard_ring.draw("letra_ring", "ptap", 4, 3).drawing.write(ring)
    before = sorted(tmp_path.iterdir())
    code, out = run(capsys, ring, path)
    assert code == 1
    assert f"FAIL {path}: {message}" in out
    assert sorted(tmp_path.iterdir()) == before
