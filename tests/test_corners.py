import os
from pathlib import Path

import pytest

from letra import corners

COMBINED = Path(os.environ.get("PDK_ROOT", "/nowhere")) / "sky130A" / "libs.tech" / "combined"


def test_ss_header_matches_the_signoff_composition():
    lines = corners.header("ss", 125).splitlines()
    assert lines[:5] == [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                         ".param process_mc_factor=1", ".param mismatch_factor=1"]
    included = [line.split(" ", 1)[1] for line in lines[5:-1]]
    assert included == [str(COMBINED / name) for name in (
        "continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
        "continuous/parameters_cap_high.spice", "continuous/models_global.spice",
        "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
        "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/ss.spice",
        "corners/ss/specialized_cells.spice", "rescap/res_high__cap_high.spice",
        "rescap/res_high__cap_high__lin.spice")]
    assert lines[-1] == ".temp 125"


def test_nominal_levels_use_the_typical_rescap_files():
    text = corners.header("sf", -40)
    assert "parameters_res_nom.spice" in text and "parameters_cap_nom.spice" in text
    assert "rescap/res_typical__cap_typical__lin.spice" in text
    assert text.endswith(".temp -40\n")


def test_explicit_tuple_and_mismatch():
    text = corners.header(("ff", "low", "low"), 125, mismatch=True)
    assert text.startswith(".param MC_MM_SWITCH=1\n")
    assert "parameters_fet_ff.spice" in text and "rescap/res_low__cap_low.spice" in text


def test_every_named_corner_and_temperature():
    assert set(corners.CORNERS) == {"tt", "ss", "ff", "sf", "fs"}
    assert corners.TEMPS == (-40, 27, 125)
    for name in corners.CORNERS:
        for temp in corners.TEMPS:
            assert corners.header(name, temp).count(".include") == 13


@pytest.mark.parametrize("corner, message", [
    ("nokit", "unknown corner 'nokit'"),
    (("tt", "mid", "nom"), "unknown res level 'mid'"),
    (("xx", "nom", "nom"), "unknown process 'xx'"),
    ("tt ss", "unknown corner 'tt ss'"),
    (5, "neither a name nor a"),
])
def test_unknown_corners_are_named(corner, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.header(corner, 27)


def test_missing_rescap_combination_is_named():
    with pytest.raises(corners.CornerError, match="res_typical__cap_high.spice: no such model file"):
        corners.header(("tt", "nom", "high"), 27)


def test_missing_pdk_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(corners.CornerError, match="PDK_ROOT is not set"):
        corners.header("tt", 27)


def test_missing_model_file_is_named(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(corners.CornerError, match="parameters_fet_tt.spice: no such model file"):
        corners.header("tt", 27)


def test_bad_temperature_is_named():
    with pytest.raises(corners.CornerError, match="temperature 'hot' is not a number"):
        corners.header("tt", "hot")

