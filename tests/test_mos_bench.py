import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from letra import build as letra_build

ROOT = Path(__file__).resolve().parent.parent
WIRING = Path(__file__).parent / "cases" / "wiring"
STANDIN_LIST = WIRING / "standin.toml"
LIBRARY_LIST = ROOT / "letra" / "library" / "mos_array.toml"
BENCH = ROOT / "benches" / "mos.sp"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"


def load_generator(path, name="mos_deck"):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mos_deck = load_generator(ROOT / "benches" / "mos_deck.py")

VDD = 1.8
VDS = mos_deck.VDS
FINGERS = 8
LIMIT = 5.0

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def kit_library():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    assert path.is_file(), f"{path} is missing"
    return path


def run_ngspice(folder, deck):
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    return output


def patched_generator(folder, patch):
    """A copy of the deck generator with a planted bug applied."""
    (folder / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "mos_deck.py", folder / "benches")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return load_generator(folder / "benches" / "mos_deck.py", f"mos_deck_{patch.stem}")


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


def run_deck(folder, cells, listing=STANDIN_LIST, generator=mos_deck):
    """Run the generated deck as signoff would, with models, stand-in cells and vdd prepended."""
    deck = folder / "mos.sp"
    assert generator.main(["--cells", str(listing), "--out", str(deck)]) == 0
    lines = deck.read_text().splitlines()
    netlists = [WIRING / f"{cell['name']}.spice" for cell in cells]
    head = [lines[0], f".lib {kit_library()} tt"]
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
    return run_ngspice(folder, run)


def bench_figures(output):
    """Figure and reference current of each cell, in the order the deck prints them."""
    pattern = r"^(\w+): iref (\S+) A, iarray \S+ A\s*^wiring_loss_pct = (\S+)$"
    found = re.findall(pattern, output, re.MULTILINE)
    assert len(found) == len(re.findall(r"^wiring_loss_pct = ", output, re.MULTILINE)), output
    return {name: dict(figure=float(figure), iref=float(iref)) for name, iref, figure in found}


def read_run(output, cells):
    figures = bench_figures(output)
    assert list(figures) == [cell["name"] for cell in cells], output

    results = {}
    for index, cell in enumerate(cells, 1):
        reference = {}
        for name in ("id", "gds", "gm", "gmbs"):
            pattern = rf"^@m\.xref{index}\.\S+\[{name}\] = (\S+)$"
            match = re.search(pattern, output, re.MULTILINE)
            assert match, f"no {name} for xref{index}"
            reference[name] = abs(float(match.group(1)))
        results[cell["name"]] = dict(figure=figures[cell["name"]]["figure"], reference=reference)
    return results


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    cells = mos_deck.read_cells([STANDIN_LIST])
    return read_run(run_deck(tmp_path_factory.mktemp("mos"), cells), cells)


# Figure against the hand calculation

def check_hand_calculation(cell, result):
    ladder = read_ladder(cell)
    figure = result["figure"]
    reference = result["reference"]
    assert figure == pytest.approx(triode_loss(ladder, reference), rel=0.005)
    assert figure == pytest.approx(plain_loss(ladder, reference["id"]), rel=0.10)


@pytest.mark.parametrize("cell", ["letra_mos_standin", "letra_mos_standin_under",
                                  "letra_mos_standin_over", "letra_mos_standin_p"])
def test_figure_matches_hand_calculation(standin, cell):
    check_hand_calculation(cell, standin[cell])


def test_planted_pmos_sense_bug_misses_the_hand_calculation(tmp_path):
    generator = patched_generator(tmp_path / "copy", WIRING / "pmos_sense.patch")
    cells = generator.read_cells([STANDIN_LIST])
    results = read_run(run_deck(tmp_path, cells, generator=generator), cells)
    check_hand_calculation("letra_mos_standin", results["letra_mos_standin"])
    with pytest.raises(AssertionError):
        check_hand_calculation("letra_mos_standin_p", results["letra_mos_standin_p"])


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
    ("unknown_key", r"unknown_key\.toml: letra_mos_misspelt has unknown keys finger"),
    ("other_generator", r"other_generator\.toml: letra_ring_ptap_small is drawn by 'guard_ring'"),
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
    """Ports, resistors and kit MOS devices of one subcircuit of a flat netlist."""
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
        elif keyword[0] in "xm" and len(words) >= 6 and words[5].startswith(mos_deck.PREFIX):
            values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{where}: {words[0]} has no w or l")
            device = dict(zip(("d", "g", "s", "b"), words[1:5]), model=words[5],
                          w=spice_number(values["w"], where), l=spice_number(values["l"], where),
                          m=int(spice_number(values.get("m", "1"), where)))
            devices.append(device)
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
    """Series resistance on D and S, with the drains and the sources of the active fingers each shorted.

    Magic names either diffusion of a finger first, so each finger's ends are sorted by net here.
    Shorting the finger ends gives a lower bound of the strap, as every finger then sees the same bias.
    """
    drain, gate, source = ports[:3]
    active = [device for device in devices if net_of(device["g"]) == gate]
    if not active:
        raise NetlistError(f"no device has its gate on {gate}")
    drains, sources = set(), set()
    for device in active:
        ends = {net_of(device["d"]): device["d"], net_of(device["s"]): device["s"]}
        if set(ends) != {drain, source}:
            raise NetlistError(f"device {device} is not between {drain} and {source}")
        drains.add(ends[drain])
        sources.add(ends[source])
    return resistance_to(resistors, drain, drains), resistance_to(resistors, source, sources), active


def test_strap_resistance_of_the_standin():
    # Shorting the drains shorts R2 and shorting the sources shorts R4, which leaves R1 and R3.
    ports, resistors, devices = read_netlist(WIRING / "letra_mos_standin.spice", "letra_mos_standin")
    assert ports == ["D", "G", "S", "B"]
    drain, source, active = strap_resistance(ports, resistors, devices)
    assert (drain, source) == (pytest.approx(2.0), pytest.approx(1.0))
    assert [(device["w"], device["l"], device["m"]) for device in active] == [(2.0, 0.15, 4)] * 2


def test_strap_resistance_with_a_finger_listed_source_first():
    resistors = [("D", "D__1", 3.0), ("D", "D__2", 3.0), ("S", "S__1", 5.0), ("S__1", "S__2", 7.0)]
    devices = [dict(d="D__1", g="G__1", s="S__1", b="B"), dict(d="S__2", g="G", s="D__2", b="B")]
    drain, source, active = strap_resistance(["D", "G", "S", "B"], resistors, devices)
    assert (drain, source, len(active)) == (pytest.approx(1.5), pytest.approx(5.0), 2)

    devices.append(dict(d="D__1", g="G", s="B__1", b="B"))
    with pytest.raises(NetlistError, match="is not between D and S"):
        strap_resistance(["D", "G", "S", "B"], resistors, devices)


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


# Second method on freshly drawn and extracted cells
#
# The library's mos_array cells are drawn into a scratch root, extracted by signoff with
# resistance, and run through the mos bench at tt by signoff sim. The estimate takes the
# strap resistance from the extracted netlist and R_on from the kit device alone:
#
#   loss = 100 * (R_D + R_S) / (R_D + R_S + R_on)
#
# It ignores how the triode curve bends and how current spreads along the straps, so it is
# held to a factor of 1.5 either way. A factor-2 error or a swapped VDS falls outside.

LIBRARY_CELLS = [cell["name"] for cell in mos_deck.read_cells([LIBRARY_LIST])]
SECOND_METHOD_TOLERANCE = 1.5


def run_tool(command, folder, codes=(0,)):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail(f"{command[0]} is not on PATH")
    output = result.stdout + result.stderr
    assert result.returncode in codes, f"{' '.join(command)} exited {result.returncode}:\n{output}"
    return output


def write_config(root, cells, deck):
    lines = [
        f'include = "{LIMITS}"',
        'name = "mos-second-method"',
        "",
        "[library]",
        'layout = "build/gds/{cell}.gds"',
        'schematic = "build/spice/{cell}.spice"',
        'parasitics = "rc"',
        "",
    ]
    for cell in cells:
        lines += ["[[cell]]", f'name = "{cell}"', ""]
    lines += ["[[bench]]", 'name = "mos"', f'deck = "{deck.name}"', ""]
    config = root / "config.toml"
    config.write_text("\n".join(lines))
    return config


def signoff_bench(root, cells, generator=mos_deck):
    """Bench figures of the cells already drawn under root, from signoff sim at tt."""
    listing = root / "cells.toml"
    entries = [cell for cell in mos_deck.read_cells([LIBRARY_LIST]) if cell["name"] in cells]
    listing.write_text("".join("[[cell]]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"')
                                                       for key, value in entry.items()) + "\n"
                               for entry in entries))
    deck = root / "mos.sp"
    assert generator.main(["--cells", str(listing), "--out", str(deck)]) == 0
    config = write_config(root, cells, deck)

    # signoff sim exits 1 when a figure misses its row, which is no fault of the run itself
    output = run_tool(["signoff", "sim", config.name, "mos", "--corner", "tt"], root, codes=(0, 1))
    assert re.search(r"^mos tt: wiring_loss_pct=", output, re.MULTILINE), output
    match = re.search(r"runs in (\S+)$", output, re.MULTILINE)
    assert match, f"signoff sim names no run folder:\n{output}"
    log = root / match.group(1) / "mos" / "tt" / "run.log"
    assert log.is_file(), f"{log} is missing after signoff sim:\n{output}"
    text = log.read_text()
    assert not re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE), log
    figures = bench_figures(text)
    assert list(figures) == cells, log
    return figures


def kit_on_resistance(folder, devices):
    """R_on of each kit device alone, gate at VDD and VDS 0.1 V, tt at 27 C, from one ngspice run."""
    lines = ["kit devices alone at full gate drive and VDS 0.1 V", f".lib {kit_library()} tt", ".temp 27",
             f"vhigh high 0 {VDD}"]
    for index, device in enumerate(devices, 1):
        size = f"w={device['w']:g} l={device['l']:g} m={device['m']}"
        if "pfet" in device["model"]:
            lines += [f"vd{index} d{index} 0 {VDD - VDS:g}", f"x{index} d{index} 0 high high {device['model']} {size}"]
        else:
            lines += [f"vd{index} d{index} 0 {VDS:g}", f"x{index} d{index} high 0 0 {device['model']} {size}"]
    lines += [".control", "op"]
    lines += [f'echo "current{index} = $&i(vd{index})"' for index in range(1, len(devices) + 1)]
    lines += [".endc", ".end", ""]
    deck = folder / "kit.sp"
    deck.write_text("\n".join(lines))
    output = run_ngspice(folder, deck)

    resistances = []
    for index, device in enumerate(devices, 1):
        match = re.search(rf"^current{index} = (\S+)$", output, re.MULTILINE)
        assert match, f"no current for {device['model']} in {deck}"
        current = float(match.group(1))
        # Drain current flows into an NMOS out of vd, and out of a PMOS into vd
        assert (current > 0) == ("pfet" in device["model"]), (device, current)
        resistances.append(VDS / abs(current))
    return resistances


def strap_estimate(netlist, cell):
    drain, source, active = strap_resistance(*read_netlist(netlist, cell))
    sizes = {(device["model"], device["w"], device["l"]) for device in active}
    assert len(sizes) == 1, f"{cell} has fingers of several sizes: {sizes}"
    (model, w, l), = sizes
    return dict(drain=drain, source=source, model=model, w=w, l=l, m=sum(device["m"] for device in active))


def agrees(figure, estimate):
    return 1 / SECOND_METHOD_TOLERANCE < figure / estimate < SECOND_METHOD_TOLERANCE


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("extracted")
    entries = [entry for entry in letra_build.read_library() if entry["name"] in LIBRARY_CELLS]
    assert [entry["name"] for entry in entries] == LIBRARY_CELLS
    letra_build.build(entries, root / "build")

    figures = signoff_bench(root, LIBRARY_CELLS)
    write_config(root, LIBRARY_CELLS, root / "mos.sp")
    run_tool(["signoff", "extract", "config.toml", *LIBRARY_CELLS], root)
    straps = {}
    for cell in LIBRARY_CELLS:
        netlist = root / "build" / "extracted" / f"{cell}.spice"
        assert netlist.is_file(), f"signoff extract wrote no {netlist}"
        straps[cell] = strap_estimate(netlist, cell)
    on = kit_on_resistance(root, list(straps.values()))
    for cell, resistance in zip(LIBRARY_CELLS, on):
        straps[cell]["on"] = resistance
    return dict(root=root, figures=figures, straps=straps)


@pytest.mark.parametrize("cell", LIBRARY_CELLS)
def test_extracted_cell_against_strap_estimate(extracted, cell):
    (entry,) = [entry for entry in mos_deck.read_cells([LIBRARY_LIST]) if entry["name"] == cell]
    strap = extracted["straps"][cell]
    bench = extracted["figures"][cell]
    assert strap["m"] == entry["fingers"] * entry["rows"]
    assert (strap["w"], strap["l"]) == (pytest.approx(entry["w"]), pytest.approx(entry["l"]))

    wire = strap["drain"] + strap["source"]
    estimate = 100 * wire / (wire + strap["on"])
    print(f"{cell}: R_D {strap['drain']:.4g} ohm, R_S {strap['source']:.4g} ohm, R_on {strap['on']:.4g} ohm, "
          f"estimate {estimate:.4g} %, bench {bench['figure']:.4g} % (tt)")

    # The bench's reference is the same kit device, though signoff takes the models from another file of the kit.
    assert VDS / abs(bench["iref"]) == pytest.approx(strap["on"], rel=0.02)
    assert agrees(bench["figure"], estimate), (bench["figure"], estimate)


@pytest.mark.parametrize("patch", ["pmos_sense", "double_reference"])
def test_planted_bug_misses_the_strap_estimate(extracted, tmp_path, patch):
    cell = "letra_mos_pfet_01v8_multi"
    generator = patched_generator(tmp_path / "copy", WIRING / f"{patch}.patch")
    root = tmp_path / "root"
    shutil.copytree(extracted["root"] / "build" / "gds", root / "build" / "gds")
    shutil.copytree(extracted["root"] / "build" / "spice", root / "build" / "spice")
    figure = signoff_bench(root, [cell], generator)[cell]["figure"]

    strap = extracted["straps"][cell]
    wire = strap["drain"] + strap["source"]
    estimate = 100 * wire / (wire + strap["on"])
    assert agrees(extracted["figures"][cell]["figure"], estimate)
    assert not agrees(figure, estimate), (figure, estimate)


# Committed deck

def test_committed_deck_is_current():
    cells = mos_deck.read_cells([LIBRARY_LIST])
    assert BENCH.read_text() == mos_deck.deck(cells, ["letra/library/mos_array.toml"])
