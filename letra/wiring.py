"""Wiring loss of a MOS finger array, predicted from the kit's sheet and contact resistances."""

import bisect
import math
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from letra.layout import cut_count
from letra.rules import rule

CHANNEL = Path(__file__).resolve().parent / "data" / "channel.toml"
CORNERS = ("tt", "ss", "ff")
LIMIT = 5.0

# Magic's extraction values for sky130A (ohm per square, ohm per cut)
SHEET = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "ndiff": 120.0, "pdiff": 197.0, "mvndiff": 114.0,
         "mvpdiff": 191.0}
CUT = {"ndiff": 185.0, "pdiff": 585.0, "mcon": 9.3, "via": 4.5, "via2": 3.41}

VDS = 0.1
# Source resistance also lowers the gate drive; at full drive in the linear region each volt on
# the source costs about 1 / (VGS - VT) of the current on top of its share of VDS.
DRIVE = 1.8 - 0.5

# Magic's resistance extraction joins each device to its source and drain at one point of the
# terminal edge, so the current spreads from that point into the diffusion. The squares of that
# spread, per terminal, were fitted on the _largest arrays of the primitives sign-off, where the
# other parts are small.
TERMINAL = 0.045


class WiringError(ValueError):
    pass


@cache
def channel_table(path=CHANNEL):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WiringError(f"{path}: {error}") from None
    table = {}
    for corner in CORNERS:
        if corner not in data or "points" not in data[corner]:
            raise WiringError(f"{path}: no points for corner {corner}")
        for point in data[corner]["points"]:
            try:
                device, w, l, resistance = point
                resistance = float(resistance)
            except (TypeError, ValueError):
                raise WiringError(f"{path}: point {point!r} of corner {corner} is not [device, w, l, ohm]") from None
            if not resistance > 0:
                raise WiringError(f"{path}: point {point!r} of corner {corner} has no positive resistance")
            table.setdefault((corner, device), {})[(float(w), float(l))] = resistance
    return table


def _bracket(values, x):
    """Neighbours of x in a sorted list, clamped to its ends."""
    index = bisect.bisect_left(values, x)
    if index <= 0:
        return values[0], values[min(1, len(values) - 1)]
    if index >= len(values):
        return values[max(0, len(values) - 2)], values[-1]
    return values[index - 1], values[index]


def _log_interpolate(x, x0, x1, y0, y1):
    if x0 == x1:
        return y0
    t = (math.log(x) - math.log(x0)) / (math.log(x1) - math.log(x0))
    return math.exp(math.log(y0) + t * (math.log(y1) - math.log(y0)))


def channel_resistance(device, w, l, corner, table=None):
    """On-resistance of one finger in ohm, from the probe table, log-interpolated in w and l.

    Outside the probed lengths it scales with l, which holds for long channels.
    """
    points = (table or channel_table()).get((corner, device))
    if not points:
        raise WiringError(f"no channel resistance of {device} at {corner}")
    widths = sorted({key[0] for key in points})
    pieces = []
    for width in _bracket(widths, w):
        lengths = sorted(key[1] for key in points if key[0] == width)
        if l > lengths[-1]:
            value = points[(width, lengths[-1])] * l / lengths[-1]
        else:
            low, high = _bracket(lengths, l)
            value = _log_interpolate(l, low, high, points[(width, low)], points[(width, high)])
        pieces.append((width, value * width))
    (w0, r0), (w1, r1) = pieces
    return _log_interpolate(w, w0, w1, r0, r1) / w


@dataclass(frozen=True)
class Straps:
    """What the chooser sets beyond the size: contacts, met2 bus width, spine width and met3 over both."""

    contact_columns: int
    sd_height: float
    bus: float | None = None
    spine: float = 1.0
    met3: bool = False


def _line(sheet, width, length):
    return sheet * length / width


def _parallel(*sheets):
    return 1 / sum(1 / sheet for sheet in sheets)


def _collect(positions, currents, sink, sheet, width):
    """Effective resistance of a strap that collects currents at positions and delivers them at sink.

    It is the resistance that dissipates the same power with the whole current, so that it adds
    to the other series parts of the net. Currents on either side of the sink share no segment.
    """
    total = sum(currents)
    if total <= 0:
        return 0.0
    power = 0.0
    for side in (lambda position: position < sink, lambda position: position >= sink):
        order = sorted(((position, current) for position, current in zip(positions, currents) if side(position)),
                       key=lambda item: abs(item[0] - sink), reverse=True)
        carried = 0.0
        for (position, current), following in zip(order, order[1:] + [(sink, 0.0)]):
            carried += current
            power += _line(sheet, width, abs(position - following[0])) * carried ** 2
    return power / total ** 2


def carrying_height(plan, diffusion, contact_cut):
    """Height of a widened region that carries the current, in um.

    The part above and below the gate is reached through diffusion along the licon column, which
    acts as a line with the diffusion in series and the licons as shunts, so only about a decay
    length of it is of use.
    """
    if not plan.widened:
        return plan.sd_height
    pitch = rule("licon.1") + max(rule("licon.2"), rule("ct.2"))
    decay = math.sqrt((contact_cut + CUT["mcon"]) * pitch * pitch / SHEET[diffusion])
    tail = (plan.sd_height - plan.w) / 2
    return min(plan.sd_height, plan.w + 2 * decay * math.tanh(tail / decay))


def region_resistance(plan, diffusion, contact_cut, end):
    """One contacted source or drain region, whose columns lie further from the gate one by one.

    A column j steps from the nearest one through diffusion as wide as the region, so far columns
    carry less. An inner region is fed from both its gates, an end region from one.
    """
    height = carrying_height(plan, diffusion, contact_cut)
    licon_rows = cut_count(plan.sd_height, rule("licon.1"), max(rule("licon.2"), rule("ct.2")), rule("licon.5c"))
    licon_rows *= height / plan.sd_height
    column = (contact_cut + CUT["mcon"]) / licon_rows
    step = SHEET[diffusion] * (rule("licon.1") + max(rule("licon.2"), rule("ct.2"))) / height
    count = plan.contact_columns
    distances = [j if end else min(j, count - 1 - j) for j in range(count)]
    return 1 / sum(1 / (column + distance * step) for distance in distances)


def net_parts(plan):
    """Series resistance of the S and D nets of a placed plan by part, in ohm, per unit of array current.

    The parts are contacts, spread (diffusion from the gate edge to the contacts), stripes, vias,
    buses and trunk (the spine), each already divided among the fingers and rows that share it.
    """
    device = plan.facts
    diffusion = ("mv" if device.thick else "") + ("ndiff" if device.polarity == "n" else "pdiff")
    contact_cut = CUT["ndiff" if device.polarity == "n" else "pdiff"]
    fingers, rows = plan.fingers, plan.rows
    result = {}
    spine = {"S": plan.spine_s, "D": plan.spine_d}
    for net in ("S", "D"):
        # contacts: region k carries one finger's current at an end of the row and two inside it
        regions = [k for k in range(fingers + 1) if (k % 2 == 0) == (net == "S")]
        shares = [1 if k in (0, fingers) else 2 for k in regions]
        contacts = sum(region_resistance(plan, diffusion, contact_cut, k in (0, fingers)) * share ** 2
                       for k, share in zip(regions, shares)) / fingers ** 2

        # diffusion from the gate edge to the middle of the nearest contact column, which past
        # poly.4 is as tall as the widened region
        beyond = plan.gap - rule("poly.4") + rule("licon.1") / 2
        if plan.widened:
            height = carrying_height(plan, diffusion, contact_cut)
            spread = SHEET[diffusion] * (rule("poly.4") / plan.w + beyond / height) / fingers
        else:
            spread = SHEET[diffusion] * (plan.gap + rule("licon.1") / 2) / plan.w / fingers
        spread += SHEET[diffusion] * TERMINAL / fingers

        # stripes down to the bus, vias into it, and the bus out to the spine
        stripe_part = via_part = bus_part = 0.0
        for row in range(rows):
            stripes = [(box, low, high) for index, name, box, low, high in plan.stripes if index == row and name == net]
            bus = next(box for index, name, box in plan.buses if index == row and name == net)
            vias = (cut_count(stripes[0][0].width(), rule("via.1a"), rule("via.2"), rule("via.4a"))
                    * cut_count(bus.height(), rule("via.1a"), rule("via.2"), rule("via.5a")))
            currents = [share / fingers for share in shares]
            stripe_part += sum(_line(SHEET["met1"], box.width(), abs(bus.center().y - (low + high) / 2)) * current ** 2
                               for (box, low, high), current in zip(stripes, currents))
            via_part += sum(CUT["via"] / vias * current ** 2 for current in currents)
            sink = spine[net].center().x
            bus_sheet = _parallel(SHEET["met2"], SHEET["met3"]) if plan.met3 else SHEET["met2"]
            bus_part += _collect([box.center().x for box, _, _ in stripes], currents, sink, bus_sheet, bus.height())

        # rows join on the spine (met1, met2 and any met3 together) and leave at its middle
        heights = [next(box for index, name, box in plan.buses if index == row and name == net).center().y
                   for row in range(rows)]
        spine_sheet = _parallel(SHEET["met1"], SHEET["met2"], *([SHEET["met3"]] if plan.met3 else []))
        trunk = _collect(heights, [1.0] * rows, spine[net].center().y, spine_sheet, spine[net].width())

        result[net] = {"contacts": contacts / rows, "spread": spread / rows, "stripes": stripe_part / rows ** 2,
                       "vias": via_part / rows ** 2, "buses": bus_part / rows ** 2, "trunk": trunk}
    return result


def net_resistances(plan):
    """Series resistance of the S and D nets of a placed plan, in ohm, per unit of array current."""
    return {net: sum(parts.values()) for net, parts in net_parts(plan).items()}


def plan_losses(plan, table=None):
    """Predicted wiring loss in % at each corner of a placed plan."""
    nets = net_resistances(plan)
    wiring = nets["S"] * (1 + VDS / DRIVE) + nets["D"]
    losses = {}
    for corner in CORNERS:
        channel = channel_resistance(plan.device, plan.w, plan.l, corner, table) / (plan.fingers * plan.rows)
        losses[corner] = 100 * wiring / (wiring + channel)
    return losses


def predict(device, w, l, fingers=1, rows=1, straps=None, table=None):
    """Predicted wiring loss in % at each corner."""
    from letra.cells import mos_array

    return plan_losses(mos_array.plan(device, w, l, fingers, rows, straps or Straps(1, w)), table)


def worst(losses):
    """Greatest loss and its corner."""
    if not losses:
        raise WiringError("no loss to compare")
    corner = max(losses, key=lambda name: losses[name])
    return losses[corner], corner


# The model read as low as 0.65 of the extracted figure on the listed arrays while the chooser was
# set up, so the chooser aims at TARGET, LIMIT times that ratio.
TARGET = 3.25
COLUMNS = range(1, 9)
# widening of the source and drain regions, in steps up to the most that the range accepts
WIDENINGS = (0.0, 0.36, 0.72, 1.08, 1.44, 1.8, 2.0)
BUSES = (None, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0)
SPINES = (1.0, 2.0, 3.0, 4.0)
# A step is taken only for at least this much less loss, in percentage points, so that no area
# or metal is spent on a gain that the model cannot tell.
GAIN = 0.1
# met3 closes the cell to the user's met3 routing, so it is taken only for this much less loss,
# or for less area at no more loss.
METAL_GAIN = 0.25
# For a size past the model's error, a choice within SPARE points or SPARE_SHARE of the best loss
# is as good, since the model can't tell them apart.
SPARE = 0.25
SPARE_SHARE = 0.05
# The model read from 0.68 to 1.56 of the extracted figure on the listed arrays, so a prediction
# over LIMIT is called unreachable only above LIMIT times the highest ratio.
HIGHEST_RATIO = 1.56


@dataclass
class Choice:
    straps: Straps
    losses: dict
    area: float

    @property
    def loss(self):
        return worst(self.losses)[0]


def _options(w, contact_columns=None, sd_height=None):
    """Values that each knob may take: columns, source and drain height, bus and spine."""
    from letra.cells import mos_array

    if max(WIDENINGS) > mos_array.RANGE["widening"] + 1e-9:
        raise WiringError(f"widening {max(WIDENINGS)} um is over the accepted range of mos_array")
    columns = list(COLUMNS) if contact_columns is None else [contact_columns]
    heights = [round(w + widening, 3) for widening in WIDENINGS] if sd_height is None else [sd_height]
    return columns, heights, list(BUSES), list(SPINES)


def _figures(size, straps, table=None):
    """Predicted losses and area of one choice, from a single plan."""
    from letra.cells import mos_array

    plan = mos_array.plan(*size, straps)
    return plan_losses(plan, table), plan.width * plan.height


# the chooser visits the same choices again from step to step
_cached_figures = cache(_figures)


def _evaluate(size, options, state, met3, table):
    straps = Straps(*(values[index] for values, index in zip(options, state)), met3)
    losses, area = _cached_figures(size, straps) if table is None else _figures(size, straps, table)
    return Choice(straps, dict(losses), area)


def _climb(size, options, met3, table, target):
    """Greedy steps from the least straps to the least area under target, or to the best it finds.

    Every later value of each knob is tried, because a first step can cost loss where a second
    one gains (a slightly wider region moves its columns away from the gate before it holds
    another row of cuts).
    """
    state = (0, 0, 0, 0)
    current = _evaluate(size, options, state, met3, table)
    visited = [current]
    while current.loss > target:
        steps = []
        for knob, values in enumerate(options):
            for index in range(state[knob] + 1, len(values)):
                trial = tuple(index if position == knob else value for position, value in enumerate(state))
                choice = _evaluate(size, options, trial, met3, table)
                gain = current.loss - choice.loss
                if gain >= GAIN:
                    steps.append((gain / max(choice.area - current.area, 1e-3), trial, choice))
        if not steps:
            break
        _, state, current = max(steps, key=lambda step: step[0])
        visited.append(current)
    if current.loss <= target:
        return current

    # Near the limit every tenth of a point counts, so the lowest loss is kept. Past the model's
    # error the size fails anyway, and the least area that is as good as the best is taken.
    least = min(choice.loss for choice in visited)
    cap = least
    if least > LIMIT * HIGHEST_RATIO:
        cap += max(SPARE, SPARE_SHARE * least)
    return min((choice for choice in visited if choice.loss <= cap), key=lambda choice: choice.area)


def choose(device, w, l, fingers=1, rows=1, table=None, target=TARGET, contact_columns=None, sd_height=None,
           met3=True):
    """Contacts and straps for a size, the least area that the model puts under target.

    It starts from one column and the least straps and takes, step by step, the change that buys
    the most loss for its area. contact_columns or sd_height, where given, stay fixed. met3 over
    the buses and spines is taken only where met1 and met2 alone stay over target and met3 is
    allowed, since it closes met3 over the cell to the user's routing. It returns the choice and
    whether it meets LIMIT by the model.
    """
    size = (device, w, l, fingers, rows)
    options = _options(w, contact_columns, sd_height)
    best = _climb(size, options, False, table, target)
    if met3 and best.loss > target:
        over = _climb(size, options, True, table, target)
        if over.loss <= best.loss - METAL_GAIN or (over.loss <= best.loss and over.area < best.area):
            best = over
    return best, best.loss <= LIMIT


def verdict(loss):
    """met, marginal, doubtful or unreachable, for a predicted worst loss in %."""
    if loss <= TARGET:
        return "met"
    if loss <= LIMIT:
        return "marginal"
    if loss <= LIMIT * HIGHEST_RATIO:
        return "doubtful"
    return "unreachable"
