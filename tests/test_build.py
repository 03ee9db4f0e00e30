from pathlib import Path

import pytest

from letra import build

CASES = Path(__file__).parent / "cases" / "library"


def test_library_lists_cells():
    cells = build.read_library()
    assert cells
    assert all("name" in cell and "generator" in cell for cell in cells)


def test_garbled_list_names_the_file():
    with pytest.raises(build.LibraryError, match="garbled/cells.toml"):
        build.read_library(CASES / "garbled")


def test_cell_without_generator():
    with pytest.raises(build.LibraryError, match="no generator"):
        build.read_library(CASES / "no_generator")


def test_cell_listed_twice():
    with pytest.raises(build.LibraryError, match="letra_same"):
        build.read_library(CASES / "twice")


def test_folder_without_lists():
    with pytest.raises(build.LibraryError, match="no cell list"):
        build.read_library(CASES / "empty")


def test_missing_folder():
    with pytest.raises(build.LibraryError, match="no cell list"):
        build.read_library(CASES / "nowhere")


def test_unknown_cell_on_command_line(capsys, tmp_path):
    assert build.main(["letra_no_such_cell", "--out", str(tmp_path)]) == 1
    assert "letra_no_such_cell" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("library", ["garbled", "nowhere", "empty"])
def test_bad_size_list_builds_nothing_and_keeps_what_was_built(capsys, tmp_path, library):
    assert build.main(["letra_mos_nfet_01v8_min", "--out", str(tmp_path)]) == 0
    gds = tmp_path / "gds" / "letra_mos_nfet_01v8_min.gds"
    before = gds.read_bytes()
    capsys.readouterr()

    assert build.main(["--library", str(CASES / library), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and library in error
    assert gds.read_bytes() == before
    assert sorted(path.name for path in (tmp_path / "gds").iterdir()) == ["letra_mos_nfet_01v8_min.gds"]


@pytest.mark.parametrize("library, message", [("misspelt", "unexpected keyword argument 'finger'"),
                                              ("no_such_generator", "no generator 'no_such_generator'")])
def test_bad_cell_entry_names_its_list_and_cell(capsys, tmp_path, library, message):
    assert build.main(["--library", str(CASES / library), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and library in error and message in error
    assert not (tmp_path / "gds").exists()
