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
