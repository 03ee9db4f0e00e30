import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "review"))

import ldo_sweep  # noqa: E402
from letra import ldo_sim  # noqa: E402

HIGH = (2.0, "ss", 125, "0", 0, 2.1)
LOW = (1.0, "ff", -40, "100p", 1, 3.3)


@pytest.mark.parametrize("rows", [[HIGH, LOW], [LOW, HIGH]])
def test_worst_names_the_largest_and_the_least_in_either_order(rows, capsys):
    ldo_sweep.worst(rows, 0, "figure", "mV")
    ldo_sweep.worst(rows, 0, "figure", "mV", least=True)
    largest, least = capsys.readouterr().out.splitlines()
    assert largest == "largest figure: 2 mV at ss 125 C, CL 0, SEL 0, VIN 2.1"
    assert least == "least figure: 1 mV at ff -40 C, CL 100p, SEL 1, VIN 3.3"


def test_a_missing_or_extra_figure_fails():
    with pytest.raises(ldo_sim.SimulationError, match="gave 3 values of pm_deg, not 28"):
        ldo_sweep.counted({"pm_deg": [1.0, 2.0, 3.0]}, "pm_deg", 28, "loop.sp at tt 27 C")
    with pytest.raises(ldo_sim.SimulationError, match="gave 0 values of psr_db"):
        ldo_sweep.counted({}, "psr_db", 4, "loop.sp at tt 27 C")
