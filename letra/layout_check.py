"""Closed tap rings, their joins to the taps they hold, and end dummies, checked on the shapes of a GDS."""

import argparse
import sys

import klayout.db as kdb

from letra import rules
from letra.layout import read_gds

USAGE = """\
Every MOS gate (poly over diff) must sit inside a closed tap ring, and the ring
must be closed on li and met1 as well, with a licon and an mcon on each side. In every
row of gates the outermost gate at each end must be a dummy, which means its
poly and the diffusion on both sides of it are joined through licon, li, mcon
and metal to a tap of its body type (a ptap, under psdm, for a gate under
nsdm, and an ntap, under nsdm, for a gate under psdm). A cell with no gate is
taken as a ring cell, and its tap must be one closed ring. A closed tap ring
that holds no gate, such as the outer ring of a double ring, must be closed on
li and met1 too.

Every tap inside a closed ring that has the ring's type (a ptap in a ptap ring,
an ntap in an ntap ring) must be on the ring's net through licon, li, mcon and
metal. Wells and substrate don't count here, because LVS joins a ring to its
inner taps through them and so never sees a missing bridge. A tap is judged
against the innermost ring that holds it, and a closed ring inside another one
is a ring of its own, so it need not join the outer ring. A ring or an inner
tap covered by neither nsdm nor psdm fails, because its type can't be told.
One line is printed for every ring checked, with the count of inner taps
joined.

Fingers must run vertically (poly crossing the diffusion from bottom to top),
so a row is a set of gates whose extents in y overlap, ordered by x. A gate
that runs the other way fails, because its row can't be read. Cells are read
from the GDS layers alone.

The gates held by one ring (or, with --no-ring, all gates of a cell) form one
structure. Its real fingers are sorted into devices by their gate net and the
nets of the diffusion on either side, and the structure is named from them: an
array is one device, a mirror has two or more devices on one gate net, and a
pair is two devices on their own gate nets that share one diffusion net. One
line is printed for every structure with its verdict. With --expect pair, every
pair must have equal devices on one centroid, and with --expect mirror, the
devices of a mirror on one gate net in one row band must share their x centroid.

Arrays placed side by side form one row with several runs of diffusion, split
where the islands lie more than 1 um apart, and every run needs a dummy at both
of its ends. --expect pair (or mirror,
or array) fails a cell that holds no structure of that kind.

Cells of capacitors, resistors and bipolars are checked with --passive: they
must hold no MOS gate, and every tap in them must be a closed ring, contacted
and closed on li and met1, with the inner taps of its type joined to it.

Run it on the ringed arrays, the pairs, the mirrors and the ring cells. Bare
MOS arrays carry no ring by design, so pass --no-ring for them, which keeps the
dummy rule and drops the ring rules (a cell with no gate then fails, because
nothing is left to check). Exit status is 0 only when every file passes."""

CONDUCTORS = ("sd", "tap", "poly", "li", "met1", "met2", "met3")
CUTS = (("licon", ("sd", "tap", "poly"), "li"), ("mcon", ("li",), "met1"),
        ("via", ("met1",), "met2"), ("via2", ("met2",), "met3"))
READ = ("diff", "tap", "nsdm", "psdm", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")


# Diffusion islands in one row further apart than this (um) are separate runs, and each run needs
# a dummy at both ends. Inside an array the islands sit one diffusion spacing apart (0.27 to 0.3 um),
# and arrays placed side by side have their spines between them (over 2 um).
RUN_GAP = 1.0

# Devices whose gate centroids lie closer than this (um) share a centroid.
CENTROID = 0.01


class LayoutError(ValueError):
    pass


def read_layout(path):
    return read_gds(path, LayoutError)


def layer_region(layout, cell, name):
    number, datatype = rules.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def hull(polygon):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))


def holes(polygon):
    return kdb.Region([kdb.Polygon(list(polygon.each_point_hole(number))) for number in range(polygon.holes())])


def interior_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return kdb.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


class CellShapes:
    """Merged layers of one cell, flattened, and the nets that join them."""

    def __init__(self, layout, cell):
        self.name = cell.name
        self.dbu = layout.dbu
        self.layers = {name: layer_region(layout, cell, name) for name in READ}
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.poly_outside = self.layers["poly"] - self.layers["diff"]
        self.gates = [kdb.Region(polygon) for polygon in
                      (self.layers["poly"] & self.layers["diff"]).merged().each()]
        self._connect()

    def _connect(self):
        # the nets are traced on a flat copy, so every probe lands in one circuit
        self.flat = kdb.Layout()
        self.flat.dbu = self.dbu
        top = self.flat.create_cell(self.name)
        indices = {}
        for number, name in enumerate(CONDUCTORS + tuple(cut for cut, _, _ in CUTS)):
            indices[name] = self.flat.layer(1000 + number, 0)
            top.shapes(indices[name]).insert(self.layers[name])
        self.netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.flat, top, []))
        self.net_layers = {name: self.netlist.make_layer(index, name) for name, index in indices.items()}
        for name in CONDUCTORS:
            self.netlist.connect(self.net_layers[name])
        for cut, below, above in CUTS:
            self.netlist.connect(self.net_layers[cut])
            for name in below + (above,):
                self.netlist.connect(self.net_layers[cut], self.net_layers[name])
        self.netlist.extract_netlist()
        self.tap_nets = {"ptap": set(), "ntap": set()}
        for polygon in self.layers["tap"].each():
            kind = self.implant(kdb.Region(polygon))
            net = self.net_at("tap", interior_point(polygon))
            if kind is not None and net is not None:
                self.tap_nets[kind + "tap"].add(net)

    def implant(self, region):
        """p or n when one select implant covers the whole region, else None."""
        for kind, layer in (("p", "psdm"), ("n", "nsdm")):
            if (region - self.layers[layer]).is_empty():
                return kind
        return None

    def net_at(self, layer, point):
        net = self.netlist.probe_net(self.net_layers[layer], point)
        return None if net is None else net.cluster_id

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def where(self, region):
        center = region.bbox().center()
        return f"({self.um(center.x)}, {self.um(center.y)}) um"

    def span(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}) to ({self.um(box.right)}, {self.um(box.top)}) um"


def closed_around(shapes, layer, contact, content):
    """Polygons of a layer that touch the contact region and close a loop around the content."""
    found = []
    for polygon in shapes.layers[layer].interacting(contact).each():
        if polygon.holes() == 0:
            continue
        if (content - hull(polygon)).is_empty():
            found.append(polygon)
    return found


def check_ring(shapes, tap, content, what):
    """Contacts and li and met1 loops of one tap ring around the content."""
    where = shapes.span(tap.bbox())
    licons = shapes.layers["licon"] & kdb.Region(tap)
    if licons.is_empty():
        return [f"the tap ring at {where} has no licon"]

    li = kdb.Region(closed_around(shapes, "li", licons, content))
    if li.is_empty():
        return [f"open li ring on the tap ring at {where} around {what}"]
    mcons = shapes.layers["mcon"] & li
    if mcons.is_empty():
        return [f"the li ring at {where} has no mcon to met1"]

    if not closed_around(shapes, "met1", mcons, content):
        return [f"open met1 ring on the tap ring at {where} around {what}"]
    return bare_sides(shapes, tap, licons, mcons, where)


def bare_sides(shapes, tap, licons, mcons, where):
    """Sides of a ring, each taken over its full length with the corners, that hold no licon or no mcon."""
    if tap.holes() != 1:
        return []
    outer, inner = tap.bbox(), holes(tap).bbox()
    sides = {
        "left": kdb.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": kdb.Box(inner.right, outer.bottom, outer.right, outer.top),
        "bottom": kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": kdb.Box(outer.left, inner.top, outer.right, outer.top),
    }
    found = []
    for side, box in sides.items():
        band = kdb.Region(box)
        missing = [name for name, cuts in (("licon", licons), ("mcon", mcons)) if (cuts & band).is_empty()]
        if missing:
            found.append(f"the {side} side of the tap ring at {where} has no {' and no '.join(missing)}")
    return found


def ring_cell(shapes):
    taps = list(shapes.layers["tap"].each())
    if not taps:
        return ["holds neither a MOS gate nor a tap ring"]
    if len(taps) != 1 or taps[0].holes() != 1:
        counts = ", ".join(str(polygon.holes()) for polygon in taps)
        return [f"open tap ring: the tap is {len(taps)} polygon(s) with {counts} hole(s), not one closed ring"]
    return check_ring(shapes, taps[0], holes(taps[0]), "its opening")


def enclosing_ring(taps, region):
    """Index of the closed tap polygon with the smallest outline that holds the region, or None."""
    best, least = None, None
    for number, polygon in enumerate(taps):
        outline = hull(polygon)
        if polygon.holes() == 0 or not (region - outline).is_empty():
            continue
        if least is None or outline.area() < least:
            best, least = number, outline.area()
    return best


def group_by_ring(shapes):
    """Gates by the closed ring that holds them; the rest by the open tap shape around them, if any."""
    taps = list(shapes.layers["tap"].each())
    groups, opened, loose = {}, {}, []
    for gate in shapes.gates:
        number = enclosing_ring(taps, gate)
        if number is not None:
            groups.setdefault(number, []).append(gate)
            continue
        around = [index for index, polygon in enumerate(taps) if (gate - kdb.Region(polygon.bbox())).is_empty()]
        if around:
            opened.setdefault(around[0], []).append(gate)
        else:
            loose.append(gate)

    problems = [f"open tap ring at {shapes.span(taps[number].bbox())} around {len(gates)} gate(s)"
                for number, gates in sorted(opened.items())]
    if loose:
        first = min(loose, key=lambda gate: (gate.bbox().left, gate.bbox().bottom))
        problems.append(f"{len(loose)} gate(s) outside every tap ring, the first at {shapes.where(first)}")
    outside = [gate for gates in opened.values() for gate in gates] + loose
    return taps, groups, outside, problems


def vertical(shapes, gate):
    """Poly leaves the gate through its top and its bottom edge."""
    box = gate.bbox()
    above = kdb.Region(kdb.Box(box.left, box.top, box.right, box.top + 1))
    below = kdb.Region(kdb.Box(box.left, box.bottom - 1, box.right, box.bottom))
    return not (shapes.poly_outside & above).is_empty() and not (shapes.poly_outside & below).is_empty()


def check_fingers(shapes, gates):
    return [f"the gate at {shapes.where(gate)} is not a vertical finger (its poly does not cross the "
            f"diffusion from bottom to top), so its row can't be read" for gate in gates if not vertical(shapes, gate)]


def loose_terminals(shapes, gate, body):
    """Where a dummy's poly or its diffusion on either side fails to reach a body tap net."""
    nets = shapes.tap_nets[body]
    loose = []
    if shapes.net_at("poly", gate.bbox().center()) not in nets:
        loose.append("its poly")
    for piece in shapes.layers["sd"].interacting(gate).each():
        if shapes.net_at("sd", interior_point(piece)) not in nets:
            loose.append(f"its diffusion at {shapes.where(kdb.Region(piece))}")
    return loose


def rows_of(gates):
    rows = []
    for gate in sorted(gates, key=lambda g: (g.bbox().bottom, g.bbox().left)):
        box = gate.bbox()
        if rows and box.bottom < rows[-1]["top"]:
            rows[-1]["gates"].append(gate)
            rows[-1]["top"] = max(rows[-1]["top"], box.top)
        else:
            rows.append({"bottom": box.bottom, "top": box.top, "gates": [gate]})
    return rows


def runs_of(shapes, gates):
    """The gates of one row split where their diffusion islands lie more than RUN_GAP apart."""
    line = sorted(gates, key=lambda g: g.bbox().center().x)
    gap = round(RUN_GAP / shapes.dbu)
    runs, reach = [], None
    for gate in line:
        island = shapes.layers["diff"].interacting(gate).bbox()
        if reach is None or island.left - reach > gap:
            runs.append([])
            reach = island.right
        runs[-1].append(gate)
        reach = max(reach, island.right)
    return runs


def check_dummies(shapes, gates):
    problems = []
    for row in rows_of(gates):
        runs = runs_of(shapes, row["gates"])
        for line in runs:
            name = f"row at y {shapes.um(row['bottom'])} to {shapes.um(row['top'])} um"
            if len(runs) > 1:
                name += (f", run at x {shapes.um(line[0].bbox().left)} to {shapes.um(line[-1].bbox().right)} um")
            if len(line) < 3:
                problems.append(f"{name} has {len(line)} gate(s), too few for a finger between two dummies")
                continue
            for side, gate in (("left", line[0]), ("right", line[-1])):
                kind = shapes.implant(gate)
                if kind is None:
                    problems.append(f"{name}: the gate at {shapes.where(gate)} at its {side} end is covered by "
                                    f"neither nsdm nor psdm, so its body tap can't be told")
                    continue
                body = "ptap" if kind == "n" else "ntap"
                loose = loose_terminals(shapes, gate, body)
                if loose:
                    problems.append(f"{name} has no dummy at its {side} end: the gate at {shapes.where(gate)} "
                                    f"has {' and '.join(loose)} loose from every {body}")
    return problems


def check_bridges(shapes, notes):
    """Every inner tap of a closed ring's own type must be on the ring's net without wells or substrate."""
    taps = list(shapes.layers["tap"].each())
    inside = {}
    for polygon in taps:
        # a closed ring inside another one is a ring of its own, judged by itself
        if polygon.holes():
            continue
        number = enclosing_ring(taps, kdb.Region(polygon))
        if number is not None:
            inside.setdefault(number, []).append(polygon)

    problems = []
    for number, ring in enumerate(taps):
        if not ring.holes():
            continue
        where = shapes.span(ring.bbox())
        kind = shapes.implant(kdb.Region(ring))
        if kind is None:
            problems.append(f"the tap ring at {where} is covered by neither nsdm nor psdm, "
                            f"so its inner taps can't be judged")
            notes.append(f"tap ring at {where} has no select implant: FAIL")
            continue
        tap = kind + "tap"
        ring_net = shapes.net_at("tap", interior_point(ring))
        if ring_net is None:
            problems.append(f"the net of the {tap} ring at {where} can't be traced")
            notes.append(f"{tap} ring at {where} has no net: FAIL")
            continue
        held = sorted(inside.get(number, []), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        own, loose, found = [], [], []
        for polygon in held:
            inner = shapes.implant(kdb.Region(polygon))
            if inner is None:
                found.append(f"the tap at {shapes.span(polygon.bbox())} inside the {tap} ring at {where} is "
                             f"covered by neither nsdm nor psdm, so it can't be told whether it must join the ring")
                continue
            if inner != kind:
                continue
            own.append(polygon)
            if shapes.net_at("tap", interior_point(polygon)) != ring_net:
                loose.append(polygon)
                found.append(f"the {tap} at {shapes.span(polygon.bbox())} inside the {tap} ring at {where} "
                             f"is not joined to the ring through licon, li, mcon and metal")
        problems += found
        verdict = "FAIL" if found else "pass"
        if own:
            joined = len(own) - len(loose)
            notes.append(f"{tap} ring at {where} joins {joined} of {len(own)} inner {tap}(s): {verdict}")
        else:
            notes.append(f"{tap} ring at {where} holds no inner {tap}: {verdict}")
    return problems


def is_dummy(shapes, gate):
    kind = shapes.implant(gate)
    return kind is not None and not loose_terminals(shapes, gate, "ptap" if kind == "n" else "ntap")


class Structure:
    """The real fingers of one group of gates, sorted into devices by their nets."""

    KINDS = ("array", "pair", "mirror")

    def __init__(self, shapes, gates):
        rows = rows_of(gates)
        self.rows = len(rows)
        self.dbu = shapes.dbu
        # the end of a run is a dummy's place, which check_dummies judges, so a loose one there
        # is left out rather than taken for a device of its own
        ends = set()
        for row in rows:
            for line in runs_of(shapes, row["gates"]):
                ends.update(id(gate) for gate in (line[0], line[-1]))
        self.dummies = 0
        devices, sums = {}, {}
        for gate in gates:
            if is_dummy(shapes, gate):
                self.dummies += 1
                continue
            if id(gate) in ends:
                continue
            sides = frozenset(shapes.net_at("sd", interior_point(piece))
                              for piece in shapes.layers["sd"].interacting(gate).each())
            key = (shapes.net_at("poly", gate.bbox().center()), sides)
            devices[key] = devices.get(key, 0) + 1
            center = gate.bbox().center()
            x, y = sums.get(key, (0, 0))
            sums[key] = (x + center.x, y + center.y)
        self.devices = devices
        self.centroids = {key: (sums[key][0] / count * self.dbu, sums[key][1] / count * self.dbu)
                          for key, count in devices.items()}
        self.kind = self._kind()

    def matching(self):
        """Where the devices of a pair or a mirror fail to share a centroid or a finger count.

        A pair's two devices must have equal fingers and one centroid. The devices of a mirror on
        one gate net that lie in one row band (equal y centroids) must share their x centroid, so a
        reference stacked under its cascode is allowed.
        """
        found = []
        if self.kind == "pair":
            (first, second) = self.devices
            if self.devices[first] != self.devices[second]:
                found.append(f"pair of unequal devices ({self.devices[first]} and {self.devices[second]} fingers)")
            (x1, y1), (x2, y2) = self.centroids[first], self.centroids[second]
            if max(abs(x1 - x2), abs(y1 - y2)) > CENTROID:
                found.append(f"pair without a common centroid: its devices centre at ({x1:.3f}, {y1:.3f}) and "
                             f"({x2:.3f}, {y2:.3f}) um")
        elif self.kind == "mirror":
            bands = {}
            for key, (x, y) in self.centroids.items():
                bands.setdefault((key[0], round(y / CENTROID)), []).append(x)
            for (_, band), xs in sorted(bands.items()):
                if max(xs) - min(xs) > CENTROID:
                    found.append(f"mirror devices on one gate net at y {band * CENTROID:.3f} um centre at x "
                                 f"{', '.join(f'{x:.3f}' for x in sorted(xs))} um, not on one centroid")
        return found

    def _kind(self):
        keys = list(self.devices)
        gates = [gate for gate, _ in keys]
        if len(keys) == 1:
            return "array"
        if len(set(gates)) < len(gates):
            return "mirror"
        if len(keys) == 2 and len(keys[0][1] & keys[1][1]) == 1:
            return "pair"
        return None

    def describe(self):
        fingers = " + ".join(str(count) for count in sorted(self.devices.values(), reverse=True))
        what = self.kind or f"group of {len(self.devices)} unrelated device(s)"
        if not self.devices:
            what = "group of dummies only"
        return (f"{what}: {len(self.devices)} device(s) of {fingers or 0} finger(s) and {self.dummies} "
                f"dummy finger(s) in {self.rows} row(s)")


def passive_cell(shapes, notes):
    """A cell of capacitors, resistors or bipolars: no MOS gate, and every tap a closed, contacted ring."""
    if shapes.gates:
        first = min(shapes.gates, key=lambda gate: (gate.bbox().left, gate.bbox().bottom))
        return [f"holds {len(shapes.gates)} MOS gate(s) (poly over diff), the first at {shapes.where(first)}, "
                f"which --passive refuses"]
    problems = []
    for tap in shapes.layers["tap"].each():
        if tap.holes():
            problems += check_ring(shapes, tap, holes(tap), "its opening")
        else:
            problems.append(f"open tap ring: the tap at {shapes.span(tap.bbox())} closes no ring")
    return problems + check_bridges(shapes, notes)


def check_cell(layout, cell, ring=True, notes=None, structures=None, expect=None):
    """Problems of one cell; with the ring rule on, one line for every closed ring goes to notes, and one
    line for every structure of gates, with its verdict, goes to structures as (kind, line)."""
    if notes is None:
        notes = []
    if structures is None:
        structures = []
    shapes = CellShapes(layout, cell)
    if not shapes.gates:
        if not ring:
            return ["holds no MOS gate (poly over diff), and --no-ring leaves nothing to check"]
        problems = ring_cell(shapes)
        return problems or check_bridges(shapes, notes)
    problems = check_fingers(shapes, shapes.gates)
    if problems:
        return problems

    def judge(gates, found, where, failed=False):
        structure = Structure(shapes, gates)
        if structure.kind == expect:
            found = found + structure.matching()
        verdict = "FAIL" if found or failed else "pass"
        structures.append((structure.kind, f"{structure.describe()} {where}: {verdict}"))
        return found

    if not ring:
        return judge(shapes.gates, check_dummies(shapes, shapes.gates), "with no ring checked")

    taps, groups, outside, problems = group_by_ring(shapes)
    for number, tap in enumerate(taps):
        if number in groups:
            content = kdb.Region()
            for gate in groups[number]:
                content += gate
            found = check_ring(shapes, tap, content, f"{len(groups[number])} gate(s)")
            found += check_dummies(shapes, groups[number])
            problems += judge(groups[number], found, f"inside the tap ring at {shapes.span(tap.bbox())}")
        elif tap.holes():
            problems += check_ring(shapes, tap, holes(tap), "its opening")
    if outside:
        # group_by_ring has already reported the open ring or the loose gates
        problems += judge(outside, check_dummies(shapes, outside), "outside every closed tap ring", failed=True)
    return problems + check_bridges(shapes, notes)


def check_file(path, ring=True, notes=None, expect=None, structures=None, passive=False):
    """Problems found in every top cell of one GDS, each naming the file and the cell; ring lines go to
    notes and structure lines to structures. With expect, a cell that holds no structure of that kind fails.
    With passive, a cell must hold no MOS gate, and its taps are judged as rings only."""
    if passive and (expect is not None or not ring):
        raise ValueError("passive cells are checked with neither an expected structure nor --no-ring")
    if notes is None:
        notes = []
    if structures is None:
        structures = []
    if expect is not None and expect not in Structure.KINDS:
        raise ValueError(f"unknown structure {expect!r}, expected one of {', '.join(Structure.KINDS)}")
    try:
        layout = read_layout(path)
    except LayoutError as error:
        return [str(error)]
    problems = []
    for cell in layout.each_top_cell():
        top = layout.cell(cell)
        if top.bbox().empty():
            problems.append(f"{path}: {top.name}: the cell is empty")
            continue
        lines, found = [], []
        if passive:
            cell_problems = passive_cell(CellShapes(layout, top), lines)
        else:
            cell_problems = check_cell(layout, top, ring, lines, found, expect)
        problems += [f"{path}: {top.name}: {problem}" for problem in cell_problems]
        notes += [f"{path}: {top.name}: {line}" for line in lines]
        structures += [f"{path}: {top.name}: {line}" for _, line in found]
        if expect is not None and expect not in [kind for kind, _ in found]:
            problems.append(f"{path}: {top.name}: holds no {expect} (found {len(found)} structure(s) of gates, "
                            f"none of them a {expect})")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m letra.layout_check", description=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    parser.add_argument("--no-ring", action="store_true", help="check the end dummies only")
    parser.add_argument("--expect", choices=Structure.KINDS, help="fail a cell that holds no structure of this kind")
    parser.add_argument("--passive", action="store_true",
                        help="cells of capacitors, resistors or bipolars: no MOS gate, every tap a closed ring")
    args = parser.parse_args(argv)
    if args.passive and (args.expect or args.no_ring):
        parser.error("--passive takes neither --expect nor --no-ring")

    failed = 0
    for path in args.gds:
        notes, structures = [], []
        problems = check_file(path, ring=not args.no_ring, notes=notes, expect=args.expect, structures=structures,
                              passive=args.passive)
        for line in structures:
            print(f"structure {line}")
        for note in notes:
            print(f"ring {note}")
        if problems:
            failed += 1
            for problem in problems:
                print(f"FAIL {problem}")
        else:
            print(f"pass {path}")
    print(f"layout_check: {failed} of {len(args.gds)} file(s) failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
