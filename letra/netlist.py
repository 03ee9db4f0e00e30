"""Netlist an xschem schematic in batch mode and check what xschem wrote."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from letra.files import replace_text

ROOT = Path(__file__).resolve().parent.parent
RCFILE = ROOT / "ldo" / "xschemrc"
KIT_PREFIX = "sky130_fd_pr__"

# xschem prints these on every clean run, and any other line fails the netlist
ROUTINE_OUTPUT = re.compile(
    r"Created .+ dir with template xschemrc"
    r"|Using run time directory XSCHEM_SHAREDIR = .+"
    r"|Sourcing .+ init file"
    r"|open_pdks installation: using .+"
    r"|SKYWATER_(MODELS|STDCELLS): .+"
)


class NetlistError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    unconnected: set = field(default_factory=set)


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: list


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def check_output(text):
    """Lines of xschem's output that are not routine, which covers its errors, warnings and missing symbols."""
    return [line for line in text.splitlines() if line.strip() and not ROUTINE_OUTPUT.fullmatch(line.strip())]


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse_instance(number, line):
    tokens = re.sub(r"\s*=\s*", "=", line.strip()).split()
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if first < 2:
        raise NetlistError(f"line {number}: cannot read the instance {line.strip()!r}")
    return Instance(tokens[0], tokens[1 : first - 1], tokens[first - 1], tokens[first:])


def parse(text):
    cells = {}
    cell = None
    for number, line in logical_lines(text):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            words = stripped.split()
            if cell and words[:2] == ["*", "noconn"] and len(words) == 3:
                cell.unconnected.add(words[2])
            continue
        words = stripped.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell:
                raise NetlistError(f"line {number}: .subckt inside {cell.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            if words[1] in cells:
                raise NetlistError(f"line {number}: {words[1]} is defined twice")
            cell = Cell(words[1], [word for word in words[2:] if "=" not in word])
        elif keyword == ".ends":
            if not cell:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            cells[cell.name] = cell
            cell = None
        elif cell and keyword[0] == "x":
            cell.instances.append(parse_instance(number, stripped))
        elif cell:
            raise NetlistError(
                f"line {number}: {words[0]} in {cell.name} is neither a kit device nor an own subcircuit"
            )
        else:
            raise NetlistError(f"line {number}: unexpected outside a subcircuit: {stripped!r}")
    if cell:
        raise NetlistError(f"{cell.name} has no .ends")
    if not cells:
        raise NetlistError("no subcircuit in the netlist")
    return cells


def check_netlist(text, top, ports):
    """Problems of a netlist written by xschem, as a list of messages (empty when it is sound)."""
    problems = [f"xschem left out a symbol: {line.strip()}" for line in text.splitlines() if "IS MISSING" in line]
    cells = parse(text)

    if top not in cells:
        problems.append(f"no subcircuit {top}")
    elif cells[top].ports != list(ports):
        problems.append(f"{top} has the ports {' '.join(cells[top].ports)}, not {' '.join(ports)}")

    for cell in cells.values():
        uses = Counter()
        for instance in cell.instances:
            uses.update(instance.nodes)
            if instance.model.startswith(KIT_PREFIX):
                continue
            if instance.model not in cells:
                problems.append(f"{instance.name} in {cell.name} uses {instance.model}, which is not defined")
                continue
            expected = len(cells[instance.model].ports)
            if len(instance.nodes) != expected:
                problems.append(
                    f"{instance.name} in {cell.name} has {len(instance.nodes)} nodes, and {instance.model} {expected} ports"
                )
            if any(param.lower().startswith("m=") for param in instance.params):
                problems.append(f"{instance.name} in {cell.name} puts m= on the own subcircuit {instance.model}")
        for port in cell.ports:
            if uses[port] == 0 and port not in cell.unconnected:
                problems.append(f"port {port} of {cell.name} connects to nothing inside")
        for net, count in sorted(uses.items()):
            if count == 1 and net not in cell.ports and net not in cell.unconnected:
                (owner,) = [instance.name for instance in cell.instances if net in instance.nodes]
                problems.append(f"net {net} of {cell.name} reaches only {owner}")
    return problems


def run_xschem(schematic, folder, rcfile=RCFILE):
    home = os.environ.get("HOME", "")
    if not home or not Path(home).is_dir():
        raise NetlistError(f"HOME ({home or 'not set'}) is not a folder, and xschem keeps its settings in ~/.xschem")
    if not os.environ.get("PDK_ROOT"):
        raise NetlistError("PDK_ROOT is not set, and the kit's xschemrc needs it")
    for path in (schematic, rcfile):
        if not Path(path).is_file():
            raise NetlistError(f"{shown(path)} is missing")
    name = f"{Path(schematic).stem}.spice"
    command = [
        "xschem", "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(Path(rcfile).resolve()),
        "-o", str(Path(folder).resolve()), "-N", name,
        str(Path(schematic).resolve()),
    ]
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise NetlistError("xschem is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem did not finish netlisting {shown(schematic)} within 600 s") from None
    return result, Path(folder) / name


def netlist(schematic, ports, rcfile=RCFILE):
    """The checked netlist of schematic, with a first line that says where it came from."""
    with tempfile.TemporaryDirectory(prefix="letra_netlist_") as folder:
        result, path = run_xschem(schematic, folder, rcfile)
        output = result.stdout + result.stderr
        problems = [f"xschem: {line}" for line in check_output(output)]
        if result.returncode != 0:
            problems.insert(0, f"xschem ended with status {result.returncode}")
        if not path.is_file() or not path.read_text().strip():
            problems.append("xschem wrote no netlist")
        else:
            text = path.read_text()
            try:
                problems += check_netlist(text, Path(schematic).stem, ports)
            except NetlistError as error:
                problems.append(f"netlist {error}")
    if problems:
        raise NetlistError(f"{shown(schematic)}:\n  " + "\n  ".join(problems))
    body = text.replace(f"{ROOT}/", "")
    return f"* generated by xschem (batch netlist by letra.netlist) from {shown(schematic)}\n" + body.rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic")
    parser.add_argument("out", help="netlist to write")
    parser.add_argument("--ports", required=True, help="ports of the top subcircuit in order, separated by spaces")
    parser.add_argument("--rcfile", default=str(RCFILE), help="xschemrc (default ldo/xschemrc)")
    args = parser.parse_args(argv)
    try:
        text = netlist(args.schematic, args.ports.split(), args.rcfile)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    replace_text(args.out, text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
