import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from letra import corners, netlist, sizes

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = Path(__file__).parent / "cases" / "ldo_schematic" / "blocks_ref.sp"
BIAS_STUDY = ROOT / "ldo" / "probes" / "bias_recommended.sp"
BLOCKS = ("letra_ldo_ea", "letra_ldo_ca", "letra_ldo_pass", "letra_ldo_bleeder", "letra_ldo_enable")
TOP_PORTS = ["VIN", "GND", "VOUT", "VSENSE", "VREF", "EN", "SEL", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]
SIZE_KEYS = ("w", "l", "m", "nf")


def device(instance, naming=None):
    """A kit device as (model, sizes, nodes), with both ends of a resistor in sorted order."""
    params = dict(token.lower().partition("=")[::2] for token in instance.params)
    if naming:
        params = {key: naming(key) for key in params if key in SIZE_KEYS}
    nodes = list(instance.nodes)
    if instance.model.endswith("res_high_po"):
        nodes[:2] = sorted(nodes[:2])
    return instance.model, tuple(params.get(key, "1") for key in SIZE_KEYS), tuple(nodes)


def devices(cell, naming=None):
    return Counter(device(instance, naming and naming(instance)) for instance in cell.instances)


def difference(drawn, reference):
    missing = sorted((reference - drawn).elements())
    extra = sorted((drawn - reference).elements())
    return f"missing from the schematic {missing}, not in the reference {extra}"


def study_sizes(instance):
    """The bias study gives numbers, and the schematic names them bias_<device>_<key>."""
    device_name = instance.name.lower().removeprefix("x")
    return lambda key: f"{{bias_{device_name}_{key}}}"


@pytest.fixture(scope="module")
def text():
    return netlist.netlist(ROOT / "ldo" / "letra_ldo.sch", TOP_PORTS)


@pytest.fixture(scope="module")
def cells(text):
    return netlist.parse(text)


@pytest.fixture(scope="module")
def reference():
    return netlist.parse(REFERENCE.read_text())


@pytest.mark.parametrize("block", BLOCKS)
def test_block_is_the_reference_circuit(cells, reference, block):
    assert cells[block].ports == reference[block].ports
    drawn, expected = devices(cells[block]), devices(reference[block])
    assert drawn == expected, difference(drawn, expected)


def test_bias_is_the_study_circuit(cells):
    assert BIAS_STUDY.is_file(), f"{BIAS_STUDY.relative_to(ROOT)} is missing"
    study = netlist.parse(BIAS_STUDY.read_text())["letra_ldo_bias"]
    assert cells["letra_ldo_bias"].ports == study.ports
    drawn, expected = devices(cells["letra_ldo_bias"]), devices(study, study_sizes)
    assert drawn == expected, difference(drawn, expected)


def test_comparison_sees_a_swapped_pin(cells, reference):
    swapped = REFERENCE.read_text().replace("xcs PG V1 GND GND", "xcs V1 PG GND GND")
    assert devices(cells["letra_ldo_ea"]) != devices(netlist.parse(swapped)["letra_ldo_ea"])


def test_top_holds_every_block_once_on_nets_named_as_its_ports(cells):
    top = cells["letra_ldo"]
    expected = Counter(BLOCKS + ("letra_ldo_bias", "letra_ldo_ladder", "letra_ldo_mux"))
    assert Counter(instance.model for instance in top.instances) == expected
    for instance in top.instances:
        assert instance.nodes == cells[instance.model].ports, instance.name


# Operating point at tt and 27 C, with VIN at 3.3 V, code 8 of the 1.8 V setting and a 1 mA load

@pytest.fixture(scope="module")
def operating_point(tmp_path_factory, text):
    folder = tmp_path_factory.mktemp("ldo_op")
    (folder / "sizes.spice").write_text(sizes.spice_params(sizes.load()))
    (folder / "letra_ldo.spice").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = [
        "* letra_ldo operating point at tt, 27 C",
        corners.header("tt", 27),
        ".include sizes.spice",
        ".include letra_ldo.spice",
        "xldo VIN 0 VOUT VOUT VREF VIN 0 0 0 0 VIN letra_ldo",
        "vin VIN 0 3.3",
        "vref VREF 0 0.600",
        "iload VOUT 0 1m",
        ".control",
        "op",
        "print v(VOUT) v(xldo.PG) i(vin)",
        ".endc",
        ".end",
    ]
    (folder / "op.sp").write_text("\n".join(deck) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error|no convergence|singular matrix", output, re.IGNORECASE | re.MULTILINE), output
    values = dict(re.findall(r"^(\S+) = (\S+)$", output, re.MULTILINE))
    assert {"v(vout)", "v(xldo.pg)", "i(vin)"} <= set(values), output
    return {name: float(value) for name, value in values.items()}


def test_output_regulates_at_tt(operating_point):
    assert operating_point["v(vout)"] == pytest.approx(1.8, rel=0.05)
