"""The figures table of the regulator's sign-off run."""

import pytest

from tests.scripts import load

figures = load("doc/ldo_figures.py", "ldo_figures")
CASES = "tests/cases/ldo_figures"


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_against_a_maximum_is_the_largest(values):
    assert figures.worst(values, None, 3.0) == 2.0


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_against_a_minimum_is_the_least(values):
    assert figures.worst(values, 0.5, None) == 1.0


@pytest.mark.parametrize("values", [[-14.0, 10.0], [10.0, -14.0]])
def test_worst_of_a_window_is_the_larger_excess(values):
    assert figures.worst(values, -15.0, 15.0) == -14.0
    assert figures.worst([v + 8.0 for v in values], -15.0, 15.0) == 18.0


def test_table_holds_the_worst_of_each_corner(tmp_path):
    out = tmp_path / "figures.rst"
    assert figures.main(["--values", f"{CASES}/values.csv", "--out", str(out)]) == 0
    text = out.read_text()
    assert "250.2" in text and "not measured" in text


@pytest.mark.parametrize("name", ["garbled.csv", "missing.csv"])
def test_bad_values_fail_and_write_nothing(tmp_path, name):
    out = tmp_path / "figures.rst"
    assert figures.main(["--values", f"{CASES}/{name}", "--out", str(out)]) == 1
    assert not out.exists()
