from collections import Counter
from pathlib import Path

import pytest

from letra import ldo_sim, netlist, sizes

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


# Operating point at tt and 27 C, with VIN at 3.3 V, code 8 of the 1.8 V setting and a 1 mA load (ldo/benches/op.sp)

@pytest.fixture(scope="module")
def operating_point(tmp_path_factory, text):
    cells = tmp_path_factory.mktemp("ldo_op") / "letra_ldo.spice"
    cells.write_text(sizes.spice_params(sizes.load()) + text)
    return ldo_sim.bench(ROOT / "ldo" / "benches" / "op.sp", "tt", 27, "test_ldo_schematic_op", cells=cells,
                         params={"vin": 3.3, "sel": 0, "load": "1m"}, expect=("vout",))


def test_output_regulates_at_tt(operating_point):
    assert operating_point["vout"][0] == pytest.approx(1.8, rel=0.05)
