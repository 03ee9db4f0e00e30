import importlib.util
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
WIRING = Path(__file__).parent / "cases" / "wiring"
STANDIN_LIST = WIRING / "standin.toml"
LIBRARY_LIST = ROOT / "letra" / "library" / "mos_array.toml"
BENCH = ROOT / "benches" / "mos.sp"
EXTRACTED_CELL = "letra_mos_nfet_01v8_multi"
EXTRACTED = ROOT / "build" / "extracted" / f"{EXTRACTED_CELL}.spice"

spec = importlib.util.spec_from_file_location("mos_deck", ROOT / "benches" / "mos_deck.py")
mos_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mos_deck)

VDD = 1.8
VDS = mos_deck.VDS
FINGERS = 8
LIMIT = 5.0

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


# Stand-in ladder
#
#   D --R1-- D__1 --R2-- D__2
#             |           |
#            XM1         XM2      four fingers each
#             |           |
#            S__1 --R4-- S__2 --R3-- S

LADDER = {
    "R1": ("D", "D__1"),
    "R2": ("D__1", "D__2"),
    "R3": ("S", "S__2"),
    "R4": ("S__2", "S__1"),
}
GROUPS = {"XM1": ("D__1", "S__1"), "XM2": ("D__2", "S__2")}


def read_ladder(cell):
    values = {}
    groups = {}
    for line in (WIRING / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in LADDER:
            assert tuple(words[1:3]) == LADDER[words[0]], line
            values[words[0]] = float(words[3])
        elif words[0] in GROUPS:
            assert (words[1], words[3]) == GROUPS[words[0]], line
            assert "m=4" in words, line
            groups[words[0]] = line
    assert set(values) == set(LADDER) and set(groups) == set(GROUPS), cell
    return values


def plain_loss(ladder, current):
    # Each group is a fixed resistor of twice the whole array's on-resistance.
    group = 2 * VDS / current
    inner = (group + ladder["R4"]) * (ladder["R2"] + group) / (2 * group + ladder["R4"] + ladder["R2"])
    total = ladder["R1"] + inner + ladder["R3"]
    return 100 * (1 - (group / 2) / total)


def triode_loss(ladder, reference):
    # Each finger follows i = beta * ((vov - k * vs) * vds - vds**2 / 2), fitted to the reference's
    # id, gds and gm + gmbs at VDS. A fixed on-resistance reads about 6 % (relative) high on the
    # stand-in, because the triode curve bends at 0.1 V.
    current = reference["id"] / FINGERS
    slope = reference["gds"] / FINGERS
    gate = (reference["gm"] + reference["gmbs"]) / FINGERS
    beta = 2 * (current - slope * VDS) / VDS**2 * (FINGERS // 2)
    overdrive = slope * (FINGERS // 2) / beta + VDS
    body = gate * (FINGERS // 2) / (beta * VDS)

    def group(drain, source):
        vds = drain - source
        return beta * ((overdrive - body * source) * vds - vds**2 / 2)

    r1, r2, r3, r4 = (ladder[name] for name in ("R1", "R2", "R3", "R4"))

    def residual(nodes):
        d1, d2, s1, s2 = nodes
        return np.array([
            (VDS - d1) / r1 - (d1 - d2) / r2 - group(d1, s1),
            (d1 - d2) / r2 - group(d2, s2),
            group(d1, s1) - (s1 - s2) / r4,
            group(d2, s2) + (s1 - s2) / r4 - s2 / r3,
        ])

    # Newton on the four inner nodes, with a numerical Jacobian
    nodes = np.array([VDS, VDS, 0.0, 0.0])
    step = 1e-7
    for _ in range(40):
        jacobian = np.empty((4, 4))
        for column in range(4):
            delta = np.zeros(4)
            delta[column] = step
            jacobian[:, column] = (residual(nodes + delta) - residual(nodes - delta)) / (2 * step)
        nodes = nodes - np.linalg.solve(jacobian, residual(nodes))
    assert np.max(np.abs(residual(nodes))) < 1e-12
    return 100 * (1 - (nodes[3] / r3) / reference["id"])


def run_deck(folder, cells, listing=STANDIN_LIST, netlists=None):
    """Run the generated deck as signoff would, with models, cells and vdd prepended."""
    deck = folder / "mos.sp"
    assert mos_deck.main(["--cells", str(listing), "--out", str(deck)]) == 0
    lines = deck.read_text().splitlines()
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    assert kit.is_file(), kit
    netlists = netlists or [WIRING / f"{cell['name']}.spice" for cell in cells]
    head = [lines[0], f".lib {kit} tt"]
    head += [f".include {netlist}" for netlist in netlists]
    head.append(f".param vdd={VDD}")

    # Operating point of every reference device, for the hand calculation
    probes = []
    for index, cell in enumerate(cells, 1):
        device = f"@m.xref{index}.m{mos_deck.PREFIX}{cell['device']}"
        probes.append("print " + " ".join(f"{device}[{name}]" for name in ("id", "gds", "gm", "gmbs")))
    end = lines.index(".endc")
    body = lines[1:end] + probes + lines[end:]

    run = folder / "run.sp"
    run.write_text("\n".join(head + body) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    return output


def read_run(output, cells):
    figures = [float(value) for value in re.findall(r"^wiring_loss_pct = (\S+)$", output, re.MULTILINE)]
    names = re.findall(r"^(\w+): iref \S+ A, iarray \S+ A$", output, re.MULTILINE)
    assert names == [cell["name"] for cell in cells], output
    assert len(figures) == len(cells), output

    results = {}
    for index, (cell, figure) in enumerate(zip(cells, figures), 1):
        reference = {}
        for name in ("id", "gds", "gm", "gmbs"):
            pattern = rf"^@m\.xref{index}\.\S+\[{name}\] = (\S+)$"
            match = re.search(pattern, output, re.MULTILINE)
            assert match, f"no {name} for xref{index}"
            reference[name] = abs(float(match.group(1)))
        results[cell["name"]] = dict(figure=figure, reference=reference)
    return results


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    cells = mos_deck.read_cells([STANDIN_LIST])
    return read_run(run_deck(tmp_path_factory.mktemp("mos"), cells), cells)


# Figure against the hand calculation

@pytest.mark.parametrize("cell", ["letra_mos_standin", "letra_mos_standin_under",
                                  "letra_mos_standin_over", "letra_mos_standin_p"])
def test_figure_matches_hand_calculation(standin, cell):
    ladder = read_ladder(cell)
    figure = standin[cell]["figure"]
    reference = standin[cell]["reference"]
    assert figure == pytest.approx(triode_loss(ladder, reference), rel=0.005)
    assert figure == pytest.approx(plain_loss(ladder, reference["id"]), rel=0.10)


def test_figures_fall_on_the_side_of_the_limit_that_the_hand_calculation_gives(standin):
    for cell, side in (("letra_mos_standin_under", False), ("letra_mos_standin_over", True)):
        expected = triode_loss(read_ladder(cell), standin[cell]["reference"])
        assert (expected > LIMIT) == side, (cell, expected)
        assert (standin[cell]["figure"] > LIMIT) == side, (cell, standin[cell]["figure"])


def test_reference_current_is_a_plausible_on_current(standin):
    # 8 fingers of 2 um at full gate drive and 0.1 V, so tens of ohms for NMOS and about 4x for PMOS
    nmos = standin["letra_mos_standin"]["reference"]["id"]
    pmos = standin["letra_mos_standin_p"]["reference"]["id"]
    assert 1e-3 < nmos < 5e-3
    assert 2 < nmos / pmos < 8


# Deck structure

def test_deck_wiring_of_both_polarities():
    cells = mos_deck.read_cells([STANDIN_LIST])
    text = mos_deck.deck(cells, ["tests/cases/wiring/standin.toml"])
    lines = text.splitlines()
    assert not lines[0].startswith("*") and "mos" in lines[0]
    assert lines[1].startswith("* Generated by benches/mos_deck.py")
    assert "xarray1 da1 top 0 0 letra_mos_standin" in lines
    assert "xref1 dr1 top 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8" in lines
    assert "xarray4 da4 0 top top letra_mos_standin_p" in lines
    assert "xref4 dr4 0 top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=8" in lines
    assert "varray4 da4 0 {vdd-vds}" in lines
    assert not any(line.startswith("xarray") and "m=" in line for line in lines)
    assert text.count('echo "wiring_loss_pct = $&loss"') == len(cells)
    assert "let iref = -i(vref1)" in lines and "let iref = i(vref4)" in lines


def test_kit_prefix_and_defaults(tmp_path):
    listing = tmp_path / "cells.toml"
    listing.write_text('[[cell]]\nname = "letra_mos_x"\ndevice = "sky130_fd_pr__pfet_g5v0d10v5"\n'
                       "w = 0.42\nl = 0.5\n")
    (cell,) = mos_deck.read_cells([listing])
    assert cell == dict(name="letra_mos_x", device="pfet_g5v0d10v5", w=0.42, l=0.5, fingers=1, rows=1)


# Bad cell lists

@pytest.mark.parametrize("case, message", [
    ("garbled", r"garbled\.toml"),
    ("empty", r"no cell in .*empty\.toml"),
    ("not_tables", r"not_tables\.toml: 'cell' must be a list"),
    ("unknown_device", r"unknown_device\.toml: letra_mos_unknown has an unknown device nfet_99v9"),
    ("zero_width", r"zero_width\.toml: letra_mos_narrow needs a positive w"),
    ("zero_fingers", r"zero_fingers\.toml: letra_mos_empty_row needs a whole number of fingers"),
    ("twice", r"twice\.toml: letra_mos_same is listed twice"),
    ("missing", r"missing\.toml"),
])
def test_bad_list_fails_and_keeps_the_old_deck(tmp_path, capsys, case, message):
    listing = WIRING / "bad" / f"{case}.toml"
    assert listing.exists() != (case == "missing")
    with pytest.raises(mos_deck.DeckError, match=message):
        mos_deck.read_cells([listing])

    deck = tmp_path / "mos.sp"
    deck.write_text("old deck\n")
    assert mos_deck.main(["--cells", str(listing), "--out", str(deck)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert deck.read_text() == "old deck\n"
    assert [path.name for path in tmp_path.iterdir()] == ["mos.sp"]


def test_name_listed_in_two_files(tmp_path):
    copy = tmp_path / "again.toml"
    copy.write_text(STANDIN_LIST.read_text())
    with pytest.raises(mos_deck.DeckError, match="letra_mos_standin is listed twice"):
        mos_deck.read_cells([STANDIN_LIST, copy])


# Strap resistance of an extracted netlist

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read {text!r} as a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_netlist(path, cell):
    """Ports, resistors and MOS devices of one subcircuit of a flat netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, resistors, devices = None, [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path}: line {number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
        elif ports is None or keyword in (".ends", ".end"):
            if ports is not None:
                break
        elif keyword[0] == "r" and len(words) >= 4:
            resistors.append((words[1], words[2], spice_number(words[3], where)))
        elif keyword[0] in "xm" and len(words) >= 6 and words[5].startswith("sky130_fd_pr__"):
            devices.append(dict(zip(("d", "g", "s", "b"), words[1:5])))
        elif keyword[0] == "c" or keyword.startswith("."):
            continue
        else:
            raise NetlistError(f"{where}: unexpected line {line.strip()!r}")
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise NetlistError(f"{path}: {cell} holds no MOS device")
    return ports, resistors, devices


def net_of(node):
    return node.split("__")[0]


def resistance_to(resistors, port, targets):
    """Resistance from a port to a set of nodes shorted together, through the extracted resistors."""
    nodes = {port} | set(targets)
    for a, b, _ in resistors:
        nodes |= {a, b}
    merged = {node: ("targets" if node in targets else node) for node in nodes}
    names = sorted(set(merged.values()) - {"targets"})
    index = {name: position for position, name in enumerate(names)}
    if merged[port] == "targets":
        return 0.0

    conductance = np.zeros((len(names), len(names)))
    for a, b, ohms in resistors:
        if ohms <= 0:
            raise NetlistError(f"resistor {a} {b} of {ohms} ohm")
        ends = [merged[a], merged[b]]
        if ends[0] == ends[1]:
            continue
        for this, other in (ends, ends[::-1]):
            if this != "targets":
                conductance[index[this], index[this]] += 1 / ohms
                if other != "targets":
                    conductance[index[this], index[other]] -= 1 / ohms

    # Keep only the nodes that reach the targets, so a floating piece can't make the system singular
    reached, frontier = {"targets"}, ["targets"]
    while frontier:
        node = frontier.pop()
        for a, b, _ in resistors:
            for this, other in ((merged[a], merged[b]), (merged[b], merged[a])):
                if this == node and other not in reached:
                    reached.add(other)
                    frontier.append(other)
    if merged[port] not in reached:
        raise NetlistError(f"port {port} reaches none of {', '.join(sorted(targets))}")
    keep = [index[name] for name in names if name in reached]
    injection = np.zeros(len(keep))
    injection[keep.index(index[port])] = 1.0
    voltages = np.linalg.solve(conductance[np.ix_(keep, keep)], injection)
    return float(voltages[keep.index(index[port])])


def strap_resistance(ports, resistors, devices):
    """Series resistance on D and S, with the drains and the sources of the active fingers each shorted."""
    drain, gate, source = ports[:3]
    active = [device for device in devices if net_of(device["g"]) == gate]
    if not active:
        raise NetlistError(f"no device has its gate on {gate}")
    for device in active:
        if net_of(device["d"]) != drain or net_of(device["s"]) != source:
            raise NetlistError(f"device {device} is not between {drain} and {source}")
    drains = {device["d"] for device in active}
    sources = {device["s"] for device in active}
    return resistance_to(resistors, drain, drains), resistance_to(resistors, source, sources), len(active)


def test_strap_resistance_of_the_standin():
    # Shorting the drains shorts R2 and shorting the sources shorts R4, which leaves R1 and R3.
    ports, resistors, devices = read_netlist(WIRING / "letra_mos_standin.spice", "letra_mos_standin")
    assert ports == ["D", "G", "S", "B"]
    assert strap_resistance(ports, resistors, devices) == (pytest.approx(2.0), pytest.approx(1.0), 2)


def test_strap_resistance_of_a_mesh():
    # Two 2 ohm branches from D in parallel, then 3 ohm to the shorted drains: 1 + 3 = 4
    resistors = [("D", "D__1", 2.0), ("D", "D__1", 2.0), ("D__1", "D__2", 3.0), ("D__3", "D__4", 5.0)]
    assert resistance_to(resistors, "D", {"D__2"}) == pytest.approx(4.0)
    assert resistance_to(resistors, "D", {"D"}) == 0.0
    with pytest.raises(NetlistError, match="reaches none"):
        resistance_to(resistors, "D", {"D__4"})


@pytest.mark.parametrize("case, message", [
    ("missing", r"missing\.spice"),
    ("no_subcircuit", r"no subcircuit letra_mos_standin"),
    ("bad_value", r"line 3: cannot read '2x0hm!'"),
    ("unknown_line", r"line 4: unexpected line 'Q1 D G S qnpn'"),
])
def test_bad_netlist(case, message):
    with pytest.raises(NetlistError, match=message):
        read_netlist(WIRING / "bad" / f"{case}.spice", "letra_mos_standin")


@pytest.mark.skipif(not EXTRACTED.exists(),
                    reason=f"{EXTRACTED.relative_to(ROOT)} is absent; signoff extract writes it")
def test_extracted_cell_against_strap_estimate(tmp_path):
    (cell,) = [cell for cell in mos_deck.read_cells([LIBRARY_LIST]) if cell["name"] == EXTRACTED_CELL]
    listing = tmp_path / "cell.toml"
    listing.write_text("[[cell]]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"')
                                              for key, value in cell.items()))
    (result,) = read_run(run_deck(tmp_path, [cell], listing, [EXTRACTED]), [cell]).values()

    drain, source, fingers = strap_resistance(*read_netlist(EXTRACTED, EXTRACTED_CELL))
    assert fingers == cell["fingers"] * cell["rows"]
    on = VDS / result["reference"]["id"]
    estimate = 100 * (drain + source) / (drain + source + on)
    print(f"{EXTRACTED_CELL}: R_D {drain:.4g} ohm, R_S {source:.4g} ohm, R_on {on:.4g} ohm, "
          f"estimate {estimate:.4g} %, bench {result['figure']:.4g} % (tt)")
    assert 1 / 1.5 < result["figure"] / estimate < 1.5


# Committed deck

@pytest.mark.xfail(not LIBRARY_LIST.exists(), strict=False,
                   reason="letra/library/mos_array.toml is not written yet")
def test_committed_deck_is_current():
    cells = mos_deck.read_cells([LIBRARY_LIST])
    assert BENCH.read_text() == mos_deck.deck(cells, ["letra/library/mos_array.toml"])
