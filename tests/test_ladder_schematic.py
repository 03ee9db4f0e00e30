import os
import re
import subprocess
from pathlib import Path

import pytest

from letra import netlist, sizes
import scripts

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
write_ladder = scripts.load("ldo/write_ladder.py")
SIZES = sizes.load()
VSENSE = 1.8
VIN = 3.3
# FB draws no current, but about 50 pA of junction leakage lowers the ladder by some 60 uV. An eighth
# of a unit still tells a wrong tap, or two taps at once, from the right one.
TOLERANCE = VSENSE / SIZES.units / 8

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def top_ports():
    (line,) = re.findall(r"^LDO_PORTS := (.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    return line.split()


def settings():
    return [(setting, code) for setting in ("18", "12") for code in range(16)]


def bits(setting, code):
    values = {f"TRIM{bit}": (code >> bit) & 1 for bit in range(4)}
    values["SEL"] = int(setting == "12")
    return values


@pytest.fixture(scope="module")
def text():
    return netlist.netlist(ROOT / "ldo" / "letra_ldo.sch", top_ports())


@pytest.fixture(scope="module")
def cells(text):
    return netlist.parse(text)


# Switch-level view
#
# Every closed switch joins its drain and source, and the inverters are solved the same way:
# a net joined to VIN is high and one joined to GND is low.

def components(cell, levels):
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    for instance in cell.instances:
        drain, gate, source, _ = instance.nodes
        kind = instance.model.removeprefix("sky130_fd_pr__")[0]
        if levels.get(gate) == {"n": 1, "p": 0}[kind]:
            parent[find(drain)] = find(source)
    groups = {}
    for net in {node for instance in cell.instances for node in instance.nodes}:
        groups.setdefault(find(net), set()).add(net)
    return list(groups.values())


def solve(cell, inputs):
    levels = dict(inputs, VIN=1, GND=0)
    for _ in range(len(cell.instances)):
        known = dict(levels)
        for group in components(cell, levels):
            driven = {levels[net] for net in group if net in ("VIN", "GND")}
            assert len(driven) < 2, f"VIN and GND meet in {sorted(group)}"
            for level in driven:
                for net in group:
                    levels.setdefault(net, level)
        if levels == known:
            return components(cell, levels)
    raise AssertionError("the inverters do not settle")


def ladder_nodes(cell):
    """Height of every net of the ladder in units above GND, walked along the chain."""
    chain = [instance for instance in cell.instances if instance.nodes[0] != instance.nodes[1]]
    touching = {}
    for instance in chain:
        for net in instance.nodes[:2]:
            touching.setdefault(net, []).append(instance)
    heights = {"GND": 0}
    net, used = "GND", set()
    while True:
        step = [instance for instance in touching[net] if instance.name not in used]
        if not step:
            break
        assert len(step) == 1, f"the ladder branches at {net}"
        used.add(step[0].name)
        (net,) = [node for node in step[0].nodes[:2] if node != net]
        assert net not in heights, f"{step[0].name} closes a loop"
        heights[net] = len(used)
    assert len(used) == len(chain), "part of the ladder is not on the chain from GND"
    return heights, chain


def test_schematics_match_the_sizes():
    assert write_ladder.main(["--check"]) == 0


def test_ladder_is_one_chain_with_its_taps(cells):
    ladder = cells[write_ladder.LADDER]
    heights, chain = ladder_nodes(ladder)
    assert len(chain) == SIZES.units
    assert heights["VSENSE"] == SIZES.units
    for setting, code in settings():
        assert heights[f"T{setting}_{code}"] == SIZES.taps(setting)[code]
    dummies = [instance for instance in ladder.instances if instance not in chain]
    assert len(dummies) == 2 * SIZES.dummies
    assert all(instance.nodes == ["GND", "GND", "GND"] for instance in dummies)
    for instance in ladder.instances:
        assert instance.model == "sky130_fd_pr__res_high_po" and instance.nodes[2] == "GND"
        assert {"W={ladder_w}", "L={ladder_l}"} <= set(instance.params)


def test_every_code_joins_fb_to_exactly_its_tap(cells):
    mux = cells[write_ladder.MUX]
    taps = set(write_ladder.tap_ports())
    for setting, code in settings():
        groups = solve(mux, bits(setting, code))
        (fb,) = [group for group in groups if "FB" in group]
        assert fb & (taps | {"VIN", "GND"}) == {f"T{setting}_{code}"}, (setting, code, sorted(fb))
        assert all(len(group & taps) < 2 for group in groups), (setting, code)


def test_mux_devices(cells):
    mux = cells[write_ladder.MUX]
    switches = [instance for instance in mux.instances if re.fullmatch(r"XM\d_\d+", instance.name)]
    inverters = [instance for instance in mux.instances if instance not in switches]
    assert len(switches) == 62 and len(inverters) == 10
    for instance in switches:
        assert instance.model == "sky130_fd_pr__nfet_g5v0d10v5" and instance.nodes[3] == "GND"
        assert {"W={mux_w}", "L={mux_l}"} <= set(instance.params)
    for instance in inverters:
        width = "W={inv_wp}" if instance.model.endswith("pfet_g5v0d10v5") else "W={inv_wn}"
        assert {width, "L={inv_l}"} <= set(instance.params)


def test_top_joins_ladder_and_mux(cells):
    top = cells["letra_ldo"]
    ladder = cells[write_ladder.LADDER]
    mux = cells[write_ladder.MUX]
    (ladder_instance,) = [instance for instance in top.instances if instance.model == ladder.name]
    (mux_instance,) = [instance for instance in top.instances if instance.model == mux.name]
    at_ladder = dict(zip(ladder.ports, ladder_instance.nodes))
    at_mux = dict(zip(mux.ports, mux_instance.nodes))
    assert all(at_ladder[tap] == at_mux[tap] for tap in write_ladder.tap_ports())
    assert at_ladder["VSENSE"] == "VSENSE" and at_ladder["GND"] == at_mux["GND"] == "GND"
    assert all(at_mux[port] == port for port in ("VIN", "SEL", "TRIM0", "TRIM1", "TRIM2", "TRIM3"))


# Operating points
#
# One ngspice run steps through all 32 codes by altering the logic sources, and also compares
# the pass-array probe (m = pass_m) with a single kit device of the same size.

def single_device(probe):
    """The probe's device alone, with m and mult set to 1."""
    (device,) = netlist.parse(probe)["mult_probe"].instances
    params = [param for param in device.params if not param.lower().startswith(("m=", "mult="))]
    return " ".join(["xsingle sd pg VIN VIN", device.model, *params, "mult=1 m=1"])


def deck(folder, text, probe):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert kit.is_file(), f"{kit} is missing"
    (folder / "sizes.spice").write_text(sizes.spice_params(SIZES))
    (folder / "letra_ldo.spice").write_text(text)
    (folder / "mult_probe.spice").write_text(probe)
    taps = " ".join(write_ladder.tap_ports())
    lines = [
        "* letra_ldo ladder and tap multiplexer at every code",
        f".lib {kit} tt",
        ".include sizes.spice",
        ".include letra_ldo.spice",
        ".include mult_probe.spice",
        f"xladder VSENSE 0 {taps} {write_ladder.LADDER}",
        f"xmux VIN 0 FB SEL TRIM0 TRIM1 TRIM2 TRIM3 {taps} {write_ladder.MUX}",
        f"vsense VSENSE 0 {VSENSE}",
        f"vin VIN 0 {VIN}",
        *[f"v{bit} {bit} 0 0" for bit in ("SEL", "TRIM0", "TRIM1", "TRIM2", "TRIM3")],
        "xprobe pd pg VIN mult_probe",
        single_device(probe),
        "vpg pg 0 2.3",
        "vpd pd 0 0",
        "vsd sd 0 0",
        ".control",
        "op",
        "print i(vpd) i(vsd)",
    ]
    for setting, code in settings():
        lines += [f"alter v{bit} dc={VIN * level}" for bit, level in bits(setting, code).items()]
        lines += ["op", f"echo setting {setting} code {code}", "print v(FB)"]
    lines += [".endc", ".end"]
    (folder / "ladder.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)


@pytest.fixture(scope="module")
def probe():
    return netlist.netlist(CASES / "netlist" / "mult_probe.sch", ["D", "G", "S"])


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, text, probe):
    folder = tmp_path_factory.mktemp("ladder")
    deck(folder, text, probe)
    try:
        result = subprocess.run(["ngspice", "-b", "ladder.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    output = result.stdout + result.stderr
    (folder / "ladder.log").write_text(output)
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    return output


def test_fb_sits_on_the_selected_tap(simulated):
    found = re.findall(r"^setting (\d+) code (\d+)\s*\n\s*v\(fb\) = (\S+)", simulated, re.MULTILINE | re.IGNORECASE)
    assert [(setting, int(code)) for setting, code, _ in found] == settings(), simulated
    for setting, code, value in found:
        expected = VSENSE * SIZES.taps(setting)[int(code)] / SIZES.units
        assert abs(float(value) - expected) < TOLERANCE, (setting, code, value, expected)


def test_kit_device_count_comes_from_pass_m(simulated, probe):
    ((many, single),) = re.findall(r"^i\(vpd\) = (\S+)\s*\n\s*i\(vsd\) = (\S+)", simulated, re.MULTILINE)
    assert "m={pass_m}" in netlist.parse(probe)["mult_probe"].instances[0].params
    assert float(many) / float(single) == pytest.approx(SIZES.params["pass_m"], rel=1e-6)


def test_garbled_sizes_stop_the_script(tmp_path, capsys):
    case = CASES / "sizes" / "garbled.toml"
    assert write_ladder.main(["--sizes", str(case), "--out", str(tmp_path)]) == 1
    assert "tests/cases/sizes/garbled.toml" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_shared_tap_stops_the_script(tmp_path, capsys):
    case = CASES / "sizes" / "shared_tap.toml"
    assert write_ladder.main(["--sizes", str(case), "--out", str(tmp_path)]) == 1
    assert "ladder.taps18 and ladder.taps12 share node 16" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_check_names_a_stale_schematic(tmp_path, capsys):
    case = CASES / "sizes" / "good.toml"
    assert write_ladder.main(["--sizes", str(case), "--out", str(tmp_path)]) == 0
    assert write_ladder.main(["--sizes", str(case), "--out", str(tmp_path), "--check"]) == 0
    stale = tmp_path / f"{write_ladder.LADDER}.sch"
    stale.write_text(stale.read_text().replace("T18_3", "T18_4", 1))
    assert write_ladder.main(["--sizes", str(case), "--out", str(tmp_path), "--check"]) == 1
    assert f"{write_ladder.LADDER}.sch do not match" in capsys.readouterr().err
