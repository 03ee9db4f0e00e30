"""Hand sizing of letra_ldo: device sizes from the probe tables, budgets, and a small-signal loop model.

The operating point is counted by hand from the branch currents, every small-signal value is read
off letra/data/devices.toml at that point, and the loop is the network of letra.loop. Run
`python -m letra.sizing` for the report, `--write` to rewrite ldo/sizes.toml from it.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from letra import devices as device_data
from letra import loop
from letra.files import replace_text

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "ldo" / "sizes.toml"
BIAS = ROOT / "ldo" / "probes" / "bias_results.txt"
BIAS_CANDIDATE = "mixed"
BIAS_CIRCUIT = ROOT / "ldo" / "probes" / "bias_recommended.sp"

PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)

# specification and review budgets
VREF = 0.6
SETTINGS = {"1.8": 1.8, "1.2": 1.2}
LOAD_MAX = 10e-3
DROPOUT = 0.3
GATE_LOW = 0.1
VIN_LOW, VIN_HIGH = 2.1, 3.3
IQ_BUDGET = 85e-6
PM_REQUIRED = 50.0
OFFSET_SIGMA = 10e-3
WINDOW_SIGMAS = 4.5
UNDERSHOOT_LIMIT = 0.2
# The head resistance of a res_high_po unit is 960 ohm at w 0.35, so a unit of the planned
# 1.4 kohm would be mostly contact. Units keep at least 1 um of body, and the ladder draws less.
LADDER_L_MIN = 1.0


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    """The choices of the hand sizing. Currents are in units of the bias unit (2 uA at tt, 27 C)."""
    unit: float = 2e-6
    unit_w: float = 8.0
    unit_l: float = 4.0
    tail_units: int = 1
    in_w: float = 40.0
    in_l: float = 2.0
    load_w: float = 3.0
    load_l: float = 8.0
    ca_gain: int = 20
    # a unit-wide device four units long feeds the current amplifier a quarter of the unit current
    ca_bias_stretch: int = 4
    ca_in_w: float = 1.0
    ca_in_l: float = 4.0
    ca_mirror_w: float = 12.0
    ca_mirror_l: float = 2.0
    bleed_units: float = 0.9375
    bleed_w: float = 1.0
    bleed_l: float = 4.0
    bleed_m: int = 14
    pass_finger: float = 5.0
    pass_l: float = 0.5
    cc: float = 2.8e-12
    cm: float = 1.8e-12
    zero: float = 0.91e6
    cf: float = 1.4e-12
    cd: float = 1.4e-12
    # Rd puts the corner of Cd near 5 MHz, so Cd stops loading the pass gate before the light-load
    # crossing (2.7 to 7.8 MHz at ff, 50 to 200 uA, 100 pF) and the phase there recovers.
    rd: float = 21.4e3
    # push branch: Cc2 into a PMOS diode, so a falling VSENSE raises a sink on the pass gate
    cc2: float = 12e-12
    push_gain: int = 6
    push_p_w: float = 2.0
    push_p_l: float = 2.0
    push_n_w: float = 1.0
    push_n_l: float = 2.0
    push_stretch: int = 4
    ladder_units: int = 750
    ladder_current: float = 1.7e-6
    ladder_w: float = 0.35
    mux_w: float = 2.0
    mux_l: float = 0.5
    mux_levels: int = 5
    resistor_w: float = 0.35
    off_w: float = 0.42
    off_l: float = 1.0
    inv_wn: float = 1.0
    inv_wp: float = 2.0
    inv_l: float = 0.5
    en_inv_wn: float = 1.0
    en_inv_wp: float = 2.0
    en_inv_l: float = 0.5
    en_pull_w: float = 2.0
    en_pull_l: float = 0.5


@dataclass
class Point:
    corner: str
    temp: int
    vin: float
    setting: str
    load: float
    cl: float


# probe data

def unit_currents(path=BIAS, candidate=BIAS_CANDIDATE):
    """Unit current and the bias block's own current of the chosen bias, by corner, temperature and VIN."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read the bias probe results: {error.strerror}") from None
    lines = text.splitlines()
    heading = f"Candidate {candidate} "
    starts = [index for index, line in enumerate(lines) if line.startswith(heading)]
    if len(starts) != 1:
        raise SizingError(f"{path}: no single section for the bias candidate {candidate!r}")
    units, own = {}, {}
    for line in lines[starts[0] + 1:]:
        if line.startswith("Candidate ") or line.startswith("Summary"):
            break
        fields = line.split()
        if not fields or fields[0] not in CORNERS or len(fields) != 8:
            continue
        try:
            temp, vin = int(fields[1]), float(fields[2])
            unit, block = float(fields[3]) * 1e-6, float(fields[5]) * 1e-6
        except ValueError:
            raise SizingError(f"{path}: unparsed bias result line {line!r}") from None
        if not (unit > 0 and block > 0):
            raise SizingError(f"{path}: bias result line {line!r} is not positive")
        units[fields[0], temp, vin] = unit
        own[fields[0], temp, vin] = block
    for corner in CORNERS:
        for temp in TEMPS:
            for vin in (VIN_LOW, VIN_HIGH):
                if (corner, temp, vin) not in units:
                    raise SizingError(f"{path}: no unit current of candidate {candidate} at {corner} {temp} C, VIN {vin} V")
    return units, own


def bias_params(path=BIAS_CIRCUIT):
    """Device sizes of the chosen bias circuit, named bias_<device>_w and _l as in its schematic."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read the bias circuit: {error.strerror}") from None
    params = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        if set(sizes) != {"w", "l"}:
            raise SizingError(f"{path}: device line {line!r} does not give exactly w and l")
        name = fields[0][1:]
        try:
            params[f"bias_{name}_w"], params[f"bias_{name}_l"] = float(sizes["w"]), float(sizes["l"])
        except ValueError:
            raise SizingError(f"{path}: unparsed size in {line!r}") from None
    if not params:
        raise SizingError(f"{path}: no devices in the bias circuit")
    return params


def worst(values, larger=True):
    """The key of the largest (or least) value of a dict, with its value."""
    if not values:
        raise SizingError("nothing to pick a worst case from")
    key = (max if larger else min)(values, key=values.get)
    return key, values[key]


class Sizing:
    def __init__(self, design=Design(), data=None, bias=None):
        self.design = design
        self.data = data or device_data.load()
        self.units, self.bias_own = bias or unit_currents()
        self.ladder = self.size_ladder()
        self.pass_m = self.size_pass()
        self.windows = {name: self.window(name) for name in SETTINGS}

    # currents

    def unit(self, corner, temp, vin=VIN_HIGH):
        return self.units[corner, temp, vin]

    def branches(self, corner, temp, setting="1.8", vin=VIN_HIGH):
        d = self.design
        unit = self.unit(corner, temp, vin)
        tail = d.tail_units * unit
        cs = d.ca_gain * unit / d.ca_bias_stretch
        push = unit / d.push_stretch
        ladder = SETTINGS[setting] / self.ladder_resistance(corner, temp)
        return {
            "bias": self.bias_own[corner, temp, vin],
            "error amplifier, first stage": tail,
            "current amplifier input": cs / d.ca_gain,
            "current amplifier, PMOS mirror diode": cs,
            "current amplifier output (second stage and push sink)": cs,
            "push branch bias": push,
            "push branch input": push,
            "push branch mirror": d.push_gain * push,
            "bleeder source": d.bleed_units * unit,
            "bleeder": d.bleed_units * unit * d.bleed_m,
            "ladder": ladder,
        }

    def iq(self, corner, temp, setting="1.8", vin=VIN_HIGH):
        return sum(self.branches(corner, temp, setting, vin).values())

    # pass array

    def pass_current(self, density, corner, temp, vsd):
        return density * self.design.pass_finger / self.design.pass_l

    def size_pass(self):
        """Fingers for the full load at DROPOUT across the array, VOUT 1 % low and the gate at GATE_LOW, worst corner."""
        d = self.design
        vsg = 0.99 * SETTINGS["1.8"] + DROPOUT - GATE_LOW
        need = {}
        for corner in CORNERS:
            for temp in TEMPS:
                # above the table's top density this corner cannot be the worst, so its top stands in
                point = self.data.mos(PFET, d.pass_l, corner, temp, vgs=min(vsg, self.vgs_top(corner, temp)), vds=DROPOUT)
                per_finger = point.density * d.pass_finger / d.pass_l
                need[corner, temp] = self.full_current(corner, temp) / per_finger
        self.pass_worst, fingers = worst(need)
        return int(math.ceil(fingers))

    def full_current(self, corner, temp):
        """Pass current at the full load: the load, the bleeder and the ladder at VIN 2.1 V."""
        branches = self.branches(corner, temp, "1.8", VIN_LOW)
        return LOAD_MAX + branches["bleeder"] + branches["ladder"]

    def dropout(self, corner, temp):
        """VIN - VOUT at the full load with the gate at GATE_LOW and VOUT 1 % low, from a triode fit."""
        d = self.design
        vout = 0.99 * SETTINGS["1.8"]
        width = self.pass_m * d.pass_finger

        def current(vsd):
            vsg = vout + vsd - GATE_LOW
            point = self.data.mos(PFET, d.pass_l, corner, temp, vgs=min(vsg, self.vgs_top(corner, temp)), vds=DROPOUT)
            overdrive = max(vsg - point.vth, 1e-3)
            shape = lambda v: (overdrive * min(v, overdrive) - min(v, overdrive) ** 2 / 2)
            return point.density * width / d.pass_l * shape(vsd) / shape(DROPOUT)

        target = self.full_current(corner, temp)
        low, high = 0.01, 0.6
        if current(high) < target:
            return high
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if current(middle) < target else (low, middle)
        return (low + high) / 2

    def vgs_top(self, corner, temp):
        d = self.design
        return self.data.mos(PFET, d.pass_l, corner, temp, density=1e-5, vds=DROPOUT).vgs

    # ladder and trim

    def ladder_resistance(self, corner, temp):
        resistor = self.data.resistor(self.design.ladder_w, corner, temp)
        return self.design.ladder_units * (resistor.sheet * self.ladder / self.design.ladder_w + resistor.head)

    def size_ladder(self):
        """Unit length for the planned ladder current, but never under LADDER_L_MIN."""
        d = self.design
        resistor = self.data.resistor(d.ladder_w, "tt", 27)
        unit = SETTINGS["1.8"] / d.ladder_current / d.ladder_units
        length = (unit - resistor.head) * d.ladder_w / resistor.sheet
        return round(max(length, LADDER_L_MIN), 2)

    def window(self, setting):
        """Sixteen taps around the nominal point, placed so that the shorter side is largest."""
        d = self.design
        target = SETTINGS[setting]
        spacing = 1 if setting == "1.8" else 2
        nominal = d.ladder_units * VREF / target
        best = None
        for start in range(int(nominal) - 16 * spacing, int(nominal) + 16 * spacing):
            taps = [start - spacing * code for code in range(16)]
            low = VREF * d.ladder_units / taps[0] - target
            high = VREF * d.ladder_units / taps[-1] - target
            short = min(-low, high)
            if best is None or short > best[0]:
                best = (short, taps, low, high)
        return {"taps": best[1], "low": best[2], "high": best[3], "short": best[0]}

    def offset(self, setting):
        """Sigma of VOUT before trim from the input pair and its mirror load, at tt and 27 C."""
        d = self.design
        unit = self.unit("tt", 27)
        side = d.tail_units * unit / 2
        pair = self.data.mos(PFET, d.in_l, "tt", 27, density=side / (d.in_w / d.in_l))
        load = self.data.mos(NFET, d.load_l, "tt", 27, density=side / (d.load_w / d.load_l))
        avt_p = self.data.mismatch(PFET).avt * 1e-3
        avt_n = self.data.mismatch(NFET).avt * 1e-3
        sigma_pair = math.sqrt(2) * avt_p / math.sqrt(d.in_w * d.in_l)
        sigma_load = math.sqrt(2) * avt_n / math.sqrt(d.load_w * d.load_l) * load.gm_id / pair.gm_id
        sigma_in = math.hypot(sigma_pair, sigma_load)
        return sigma_in * SETTINGS[setting] / VREF, sigma_pair, sigma_load

    # small-signal network

    def resistor_length(self, value, corner="tt", temp=27):
        resistor = self.data.resistor(self.design.resistor_w, corner, temp)
        return (value - resistor.head) * self.design.resistor_w / resistor.sheet

    def resistor_value(self, length, corner, temp):
        resistor = self.data.resistor(self.design.resistor_w, corner, temp)
        return resistor.sheet * length / self.design.resistor_w + resistor.head

    def mim_side(self, value):
        mim = self.data.mim("tt", 27)
        # side of a square plate: area*s^2 + perimeter*4*s = value
        a, b = mim.area, 4 * mim.perimeter
        return (-b + math.sqrt(b * b + 4 * a * value)) / (2 * a)

    def mim_value(self, side, corner, temp):
        mim = self.data.mim(corner, temp)
        return mim.area * side * side + mim.perimeter * 4 * side

    def rc(self):
        """Nulling resistor: 1/gm2 plus the resistance that puts the Miller zero at design.zero."""
        d = self.design
        unit = self.unit("tt", 27)
        current = d.ca_gain * unit / d.ca_bias_stretch - d.push_gain * unit / d.push_stretch
        cs = self.data.mos(NFET, d.load_l, "tt", 27, density=current / (self.cs_copies() * d.load_w / d.load_l))
        return 1 / (cs.gm_id * current) + 1 / (2 * math.pi * d.zero * d.cm)

    def operating(self, p):
        """Small-signal values of every device at one point, counted by hand."""
        d = self.design
        unit = self.unit(p.corner, p.temp, p.vin)
        side = d.tail_units * unit / 2
        ca_in = unit / d.ca_bias_stretch
        push = unit / d.push_stretch
        cs = d.ca_gain * ca_in - d.push_gain * push
        bleed = d.bleed_units * unit * d.bleed_m
        vout = SETTINGS[p.setting]
        ladder = vout / self.ladder_resistance(p.corner, p.temp)
        pass_current = p.load + bleed + ladder
        width = self.pass_m * d.pass_finger
        pass_vds = DROPOUT if p.vin - vout < 0.65 else 1.0

        def mos(device, l, current, w, vds=1.0):
            point = self.data.mos(device, l, p.corner, p.temp, density=current / (w / l), vds=vds)
            # the gate's charge to source and body together, since both sit on the same AC node here
            cgg = point.cgg_area * w * l
            return {"gm": point.gm_id * current, "gds": point.gds_id * current,
                    "cgs": max(cgg - point.cgd_w * w, point.cgs_w * w), "cgd": point.cgd_w * w, "cgg": cgg,
                    "vgs": point.vgs}

        return {
            "tail": mos(PFET, d.unit_l, 2 * side, d.unit_w * d.tail_units),
            "in": mos(PFET, d.in_l, side, d.in_w),
            "load": mos(NFET, d.load_l, side, d.load_w),
            "cs": mos(NFET, d.load_l, cs, self.cs_copies() * d.load_w),
            "ca_bias": mos(PFET, max(self.data.lengths(PFET)), ca_in, d.unit_w * max(self.data.lengths(PFET)) / (d.unit_l * d.ca_bias_stretch)),
            "ca_in": mos(NFET, d.ca_in_l, ca_in, d.ca_in_w),
            "ca_mirror": mos(PFET, d.ca_mirror_l, d.ca_gain * ca_in, d.ca_mirror_w),
            "push_in": mos(PFET, d.push_p_l, push, d.push_p_w),
            "push_sink": mos(NFET, d.push_n_l, d.push_gain * push, d.push_n_w),
            "pass": mos(PFET, d.pass_l, pass_current, width, pass_vds),
            "bleed": mos(NFET, d.bleed_l, bleed, d.bleed_w * d.bleed_m),
            "ladder": ladder,
            "pass_current": pass_current,
        }

    def cs_copies(self):
        """Copies of the load device in the second stage, whose current is what the push sink leaves."""
        d = self.design
        share = d.ca_gain / d.ca_bias_stretch - d.push_gain / d.push_stretch
        copies = share / (d.tail_units / 2)
        if copies < 1 or abs(copies - round(copies)) > 1e-9:
            raise SizingError(f"the second stage takes {copies:g} copies of the load device, not a whole number")
        return int(round(copies))

    def network(self, p):
        d = self.design
        op = self.operating(p)
        n = loop.Network()
        beta = VREF / SETTINGS[p.setting]
        total = self.ladder_resistance(p.corner, p.temp)
        mux = self.mux_resistance(p)

        # ladder and multiplexer
        n.r("VSENSE", "TAP", total * (1 - beta))
        n.r("TAP", "0", total * beta)
        n.r("TAP", "FB", mux)

        # first stage
        tail, pair, load = op["tail"], op["in"], op["load"]
        n.g("TAIL", "0", tail["gds"])
        for drain, gate in (("D1", "0"), ("V1", "FB")):
            n.gm(drain, "TAIL", pair["gm"], gate)
            n.g(drain, "TAIL", pair["gds"])
            n.c(gate, "TAIL", pair["cgs"])
            n.c(gate, drain, pair["cgd"])
        n.gm("D1", "D1", -load["gm"])
        n.g("D1", "0", load["gds"])
        n.gm("V1", "D1", -load["gm"])
        n.g("V1", "0", load["gds"])
        n.c("D1", "0", 2 * load["cgs"])
        n.c("D1", "V1", load["cgd"])

        # second stage with Miller capacitor and nulling resistor
        cs = op["cs"]
        n.gm("PG", "V1", -cs["gm"])
        n.g("PG", "0", cs["gds"])
        n.c("V1", "0", cs["cgs"])
        n.c("V1", "PG", cs["cgd"])
        n.c("V1", "CMR", self.mim_value(self.mim_side(d.cm), p.corner, p.temp))
        n.r("CMR", "PG", self.resistor_value(self.resistor_length(self.rc()), p.corner, p.temp))

        # current amplifier
        bias, ca_in, mirror = op["ca_bias"], op["ca_in"], op["ca_mirror"]
        n.c("VSENSE", "CAIN", self.mim_value(self.mim_side(d.cc), p.corner, p.temp))
        n.gm("CAIN", "CAIN", -ca_in["gm"])
        n.g("CAIN", "0", ca_in["gds"] + bias["gds"])
        n.c("CAIN", "0", (1 + d.ca_gain) * ca_in["cgs"] + bias["cgd"])
        n.gm("PD", "CAIN", -d.ca_gain * ca_in["gm"])
        n.g("PD", "0", d.ca_gain * ca_in["gds"] + mirror["gm"] + mirror["gds"])
        n.c("PD", "0", 2 * mirror["cgs"] + d.ca_gain * ca_in["cgd"])
        n.gm("PG", "PD", -mirror["gm"])
        n.g("PG", "0", mirror["gds"])
        n.c("PD", "PG", mirror["cgd"])

        # push branch
        push_in, push_sink = op["push_in"], op["push_sink"]
        n.c("VSENSE", "CAIN2", self.mim_value(self.mim_side(d.cc2), p.corner, p.temp))
        n.gm("CAIN2", "CAIN2", -push_in["gm"])
        n.g("CAIN2", "0", push_in["gds"])
        n.c("CAIN2", "0", (1 + d.push_gain) * push_in["cgs"])
        n.gm("ND2", "CAIN2", -d.push_gain * push_in["gm"])
        n.g("ND2", "0", push_sink["gm"] + push_sink["gds"] + d.push_gain * push_in["gds"])
        n.c("ND2", "0", 2 * push_sink["cgs"])
        n.gm("PG", "ND2", -push_sink["gm"])
        n.g("PG", "0", push_sink["gds"])

        # direct coupling of VSENSE into the pass gate, and the gate damping
        n.c("VSENSE", "PG", self.mim_value(self.mim_side(d.cf), p.corner, p.temp))
        n.r("PG", "PGD", self.resistor_value(self.resistor_length(d.rd), p.corner, p.temp))
        n.c("PGD", "0", self.mim_value(self.mim_side(d.cd), p.corner, p.temp))

        # pass array and output
        passing = op["pass"]
        n.gm("VOUT", "PG", -passing["gm"])
        n.g("VOUT", "0", passing["gds"] + op["bleed"]["gds"])
        n.c("PG", "0", passing["cgs"])
        n.c("PG", "VOUT", passing["cgd"])
        n.c("VOUT", "0", passing["cgd"] + op["bleed"]["cgd"] + p.cl)
        return n, op

    def mux_resistance(self, p):
        """On-resistance of the switches from FB to the tap, square law fitted at the table's top."""
        d = self.design
        top = self.data.mos(NFET, d.mux_l, p.corner, p.temp, density=3e-5)
        factor = 2 * top.density / (top.vgs - top.vth) ** 2
        overdrive = p.vin - VREF - top.vth
        if overdrive <= 0.05:
            raise SizingError(f"multiplexer switch has {overdrive:.2f} V of overdrive at {p}")
        return d.mux_levels * d.mux_l / (d.mux_w * factor * overdrive)

    def margin(self, p):
        n, op = self.network(p)
        grid = loop.frequencies(1e-3, 1e11, 40)
        unity, phase, gain = loop.margins(grid, loop.loop_gain(n, "VOUT", "VSENSE", grid))
        return {"ugf": unity, "pm": phase, "gain_db": gain, "op": op}

    # thesis poles and zero

    def thesis(self, p):
        """Dominant pole, non-dominant pole and zero of the thesis (equations 2.26 to 2.28), in Hz."""
        d = self.design
        op = self.operating(p)
        ro_ea = 1 / (op["cs"]["gds"] + op["ca_mirror"]["gds"])
        c_ea = op["pass"]["cgs"] + op["pass"]["cgd"] + op["cs"]["cgd"] + op["ca_mirror"]["cgd"]
        req = 1 / (op["pass"]["gds"] + op["bleed"]["gds"] + 1 / self.ladder_resistance(p.corner, p.temp))
        gm_pt = op["pass"]["gm"]
        cceff = d.ca_gain * d.cc
        r_a = 1 / op["ca_in"]["gm"]
        pd = 1 / (ro_ea * c_ea + (cceff + p.cl) * req + gm_pt * ro_ea * req * cceff)
        pnd = gm_pt * cceff / ((p.cl + cceff) * c_ea)
        zero = 1 / (r_a * cceff)
        return {name: value / (2 * math.pi) for name, value in (("pd", pd), ("pnd", pnd), ("z", zero))}

    def cc_equation(self):
        """Cc by the thesis's equation 3.27 for the full step and the undershoot limit, at tt and 27 C."""
        p = Point("tt", 27, VIN_LOW, "1.8", LOAD_MAX, 100e-12)
        op = self.operating(p)
        cg = op["pass"]["cgg"]
        return LOAD_MAX * cg / (UNDERSHOOT_LIMIT * op["pass"]["gm"])

    def input_pole(self, p):
        """Pole at the error amplifier input from the ladder, the multiplexer and the pair's gate."""
        op = self.operating(p)
        beta = VREF / SETTINGS[p.setting]
        thevenin = self.ladder_resistance(p.corner, p.temp) * beta * (1 - beta) + self.mux_resistance(p)
        return 1 / (2 * math.pi * thevenin * (op["in"]["cgs"] + op["in"]["cgd"]))

    # load step

    def undershoot(self, p, start=0.1e-3, stop=LOAD_MAX, edge=1e-6, span=4e-6, steps=2000):
        """Drop of VOUT in the load step, from the network with two devices taken off their tables.

        The pass array's current follows its VSG, so the low gm at the start of the ramp slows the
        response as it does in the circuit. The push branch's PMOS diode and its mirror, and the
        second stage, follow theirs, so the sinks on the pass gate grow faster than linearly, and the
        current amplifier's diode and gain mirror follow theirs, so its push into the gate can fall by
        no more than its bias. The rest of the network stays linear about the step's start.
        """
        d = self.design
        n, op = self.network(replace(p, load=start))
        # the loop is closed here, with VSENSE tied to VOUT as the user ties it at the load
        n.r("VOUT", "VSENSE", 1e-3)
        out, gate, push = n.node("VOUT"), n.node("PG"), n.node("CAIN2")
        conductance, capacitance = n.matrices()
        sink = n.node("ND2")
        # linear parts that the table currents below replace
        conductance[out, gate] -= op["pass"]["gm"]
        conductance[push, push] -= op["push_in"]["gm"]
        conductance[sink, push] -= d.push_gain * op["push_in"]["gm"]
        first = n.node("V1")
        conductance[gate, first] -= op["cs"]["gm"]
        amplifier, drain = n.node("CAIN"), n.node("PD")
        conductance[amplifier, amplifier] -= op["ca_in"]["gm"]
        conductance[drain, amplifier] -= d.ca_gain * op["ca_in"]["gm"]

        vds = DROPOUT if p.vin - SETTINGS[p.setting] < 0.65 else 1.0
        passing = self._table_current(PFET, d.pass_l, p, self.pass_m * d.pass_finger, op["pass_current"], vds)
        unit = self.unit(p.corner, p.temp, p.vin)
        pushing = self._table_current(PFET, d.push_p_l, p, d.push_p_w, unit / d.push_stretch, 1.0)
        second = d.ca_gain * unit / d.ca_bias_stretch - d.push_gain * unit / d.push_stretch
        sinking = self._table_current(NFET, d.load_l, p, self.cs_copies() * d.load_w, second, 1.0)
        amplifying = self._table_current(NFET, d.ca_in_l, p, d.ca_in_w, unit / d.ca_bias_stretch, 1.0)

        h = span / steps
        system = conductance + capacitance / h
        state = np.zeros(len(n.nodes))
        lowest = 0.0
        for k in range(1, steps + 1):
            load = (stop - start) * min(k * h / edge, 1.0)
            history = capacitance @ state / h
            guess = state.copy()
            for _ in range(40):
                extra, slope = passing(-guess[gate])
                diode, diode_slope = pushing(-guess[push])
                stage, stage_slope = sinking(guess[first])
                input_change, input_slope = amplifying(guess[amplifier])
                rhs = history.copy()
                rhs[out] += extra - load
                rhs[gate] -= stage
                rhs[amplifier] -= input_change
                rhs[drain] -= d.ca_gain * input_change
                rhs[push] += diode
                rhs[sink] += d.push_gain * diode
                residual = system @ guess - rhs
                jacobian = system.copy()
                jacobian[out, gate] += slope
                jacobian[gate, first] += stage_slope
                jacobian[amplifier, amplifier] += input_slope
                jacobian[drain, amplifier] += d.ca_gain * input_slope
                jacobian[push, push] += diode_slope
                jacobian[sink, push] += d.push_gain * diode_slope
                change = np.linalg.solve(jacobian, -residual)
                guess = guess + change
                if np.max(np.abs(change)) < 1e-7:
                    break
            else:
                raise SizingError(f"the load step of the network does not converge at {p}")
            state = guess
            lowest = min(lowest, state[out])
        return -lowest

    def _table_current(self, device, l, p, width, current, vds):
        """Current change and its slope of a device against the rise of its |VGS|, from its table."""
        top = 9.9e-6 if vds == DROPOUT else 2.9e-5
        densities = np.logspace(-9, math.log10(top), 80)
        vgs_axis = np.array([self.data.mos(device, l, p.corner, p.temp, density=x, vds=vds).vgs for x in densities])
        log_current = np.log(densities * width / l)
        slope_axis = np.gradient(log_current, vgs_axis)
        vsg0 = float(np.interp(math.log(current), log_current, vgs_axis))

        def change(rise):
            vsg = vsg0 + rise
            if vsg > vgs_axis[-1]:
                raise SizingError(f"the load step drives {device} past its table at {p}")
            value = math.exp(float(np.interp(vsg, vgs_axis, log_current)))
            return value - current, float(np.interp(vsg, vgs_axis, slope_axis)) * value
        return change

    # report

    def points(self, corner="tt"):
        for temp in (27, 125):
            for vin in (VIN_LOW, VIN_HIGH):
                for setting in SETTINGS:
                    for load in (0.0, 1e-3, 10e-3):
                        for cl in (0.0, 100e-12):
                            yield Point(corner, temp, vin, setting, load, cl)

    def params(self):
        d = self.design
        return {
            "ea_tail_w": d.unit_w, "ea_tail_l": d.unit_l, "ea_tail_m": d.tail_units,
            "ea_in_w": d.in_w, "ea_in_l": d.in_l,
            "ea_load_w": d.load_w, "ea_load_l": d.load_l, "ea_cs_m": self.cs_copies(),
            "ea_cm_w": round(self.mim_side(d.cm), 2), "ea_cm_l": round(self.mim_side(d.cm), 2),
            "ea_rc_w": d.resistor_w, "ea_rc_l": round(self.resistor_length(self.rc()), 2),
            "ca_bias_w": d.unit_w, "ca_bias_l": d.unit_l * d.ca_bias_stretch,
            "ca_cc_w": round(self.mim_side(d.cc), 2), "ca_cc_l": round(self.mim_side(d.cc), 2),
            "ca_in_w": d.ca_in_w, "ca_in_l": d.ca_in_l, "ca_gain": d.ca_gain,
            "ca_mirror_w": d.ca_mirror_w, "ca_mirror_l": d.ca_mirror_l,
            "ca_cf_w": round(self.mim_side(d.cf), 2), "ca_cf_l": round(self.mim_side(d.cf), 2),
            "ca_cc2_w": round(self.mim_side(d.cc2), 2), "ca_cc2_l": round(self.mim_side(d.cc2), 2),
            "ca_push_bias_w": d.unit_w, "ca_push_bias_l": d.unit_l * d.push_stretch,
            "ca_push_p_w": d.push_p_w, "ca_push_p_l": d.push_p_l, "ca_push_gain": d.push_gain,
            "ca_push_n_w": d.push_n_w, "ca_push_n_l": d.push_n_l,
            "ca_cd_w": round(self.mim_side(d.cd), 2), "ca_cd_l": round(self.mim_side(d.cd), 2),
            "ca_rd_w": d.resistor_w, "ca_rd_l": round(self.resistor_length(d.rd), 2),
            "off_w": d.off_w, "off_l": d.off_l,
            "pass_w": d.pass_finger, "pass_l": d.pass_l, "pass_m": self.pass_m,
            "bl_src_w": round(d.unit_w * d.bleed_units, 3), "bl_src_l": d.unit_l,
            "bl_w": d.bleed_w, "bl_l": d.bleed_l, "bl_m": d.bleed_m,
            "ladder_w": d.ladder_w, "ladder_l": self.ladder,
            "mux_w": d.mux_w, "mux_l": d.mux_l,
            "inv_wn": d.inv_wn, "inv_wp": d.inv_wp, "inv_l": d.inv_l,
            "en_inv_wn": d.en_inv_wn, "en_inv_wp": d.en_inv_wp, "en_inv_l": d.en_inv_l,
            "en_pull_w": d.en_pull_w, "en_pull_l": d.en_pull_l,
            **bias_params(),
        }

    # report

    def report(self, min_pm=PM_REQUIRED, max_iq=IQ_BUDGET, corner="tt"):
        """The sizing note's figures as text lines, and the list of requirements not met."""
        d = self.design
        lines, misses = [], []
        say = lines.append

        say("Pass array")
        say(f"  {self.pass_m} fingers of W {d.pass_finger} um, L {d.pass_l} um ({self.pass_m * d.pass_finger:.0f} um), "
            f"for {LOAD_MAX * 1e3:.0f} mA at VSD {DROPOUT} V with the gate at {GATE_LOW} V and VIN {VIN_LOW} V; "
            f"worst corner {self.pass_worst[0]} {self.pass_worst[1]} C")
        dropouts = {(c, t): self.dropout(c, t) for c in CORNERS for t in TEMPS}
        for c in CORNERS:
            say(f"  dropout at {c}: " + ", ".join(f"{dropouts[c, t] * 1e3:.0f} mV at {t} C" for t in TEMPS))
        key, value = worst(dropouts)
        say(f"  worst dropout {value * 1e3:.1f} mV at {key[0]} {key[1]} C (limit {DROPOUT * 1e3:.0f} mV)")
        if value > DROPOUT:
            misses.append(f"dropout {value * 1e3:.0f} mV at {key[0]} {key[1]} C")

        say("Ladder and trim windows")
        r = self.ladder_resistance("tt", 27)
        say(f"  {d.ladder_units} units of res_high_po W {d.ladder_w} um, L {self.ladder} um, {r / d.ladder_units:.0f} ohm each, "
            f"{r / 1e6:.3f} Mohm in all, {SETTINGS['1.8'] / r * 1e6:.2f} uA at 1.8 V (tt, 27 C)")
        for name, window in self.windows.items():
            sigma = self.offset(name)[0]
            taps = window["taps"]
            say(f"  {name} V: taps {taps[0]} (code 0) to {taps[-1]} (code 15), VOUT {window['low'] * 1e3:+.1f} mV to "
                f"{window['high'] * 1e3:+.1f} mV, shorter side {window['short'] * 1e3:.1f} mV = {window['short'] / sigma:.1f} sigma")
            if window["short"] < WINDOW_SIGMAS * sigma:
                misses.append(f"{name} V window shorter side {window['short'] / sigma:.1f} sigma")

        say("Offset before trim (tt, 27 C)")
        for name in SETTINGS:
            sigma, pair, load = self.offset(name)
            say(f"  {name} V: sigma {sigma * 1e3:.2f} mV at VOUT (input pair {pair * 1e3:.2f} mV, mirror load "
                f"{load * 1e3:.2f} mV at the input; A_VT {self.data.mismatch(PFET).avt:.2f} and "
                f"{self.data.mismatch(NFET).avt:.2f} mV um)")
            if sigma > OFFSET_SIGMA:
                misses.append(f"offset sigma {sigma * 1e3:.1f} mV at {name} V")

        say("Quiescent current at no load, 1.8 V setting")
        totals = {(c, t, v): self.iq(c, t, "1.8", v) for c in CORNERS for t in TEMPS for v in (VIN_LOW, VIN_HIGH)}
        key, value = worst(totals)
        for name, current in self.branches(key[0], key[1], "1.8", key[2]).items():
            typical = self.branches("tt", 27, "1.8", VIN_HIGH)[name]
            say(f"  {name:42s} {typical * 1e6:6.2f} uA at tt 27 C, {current * 1e6:6.2f} uA at the worst point")
        unit_key, unit_value = worst({k: self.units[k] / self.units["tt", 27, k[2]] for k in self.units})
        say(f"  bias growth (probe of the chosen reference) {unit_value:.3f} at {unit_key[0]} {unit_key[1]} C, VIN {unit_key[2]} V")
        say(f"  total {self.iq('tt', 27) * 1e6:.1f} uA at tt 27 C, {value * 1e6:.1f} uA at worst "
            f"({key[0]} {key[1]} C, VIN {key[2]} V), budget {max_iq * 1e6:.1f} uA")
        for c in CORNERS:
            say(f"  {c}: " + ", ".join(f"{totals[c, t, VIN_HIGH] * 1e6:.1f} uA at {t} C" for t in TEMPS) + " (VIN 3.3 V)")
        names = list(self.branches("tt", 27))
        say("  every branch in uA at VIN 3.3 V, in the order above:")
        for c in CORNERS:
            for t in TEMPS:
                values = self.branches(c, t, "1.8", VIN_HIGH)
                say(f"    {c} {t:4d} C: " + " ".join(f"{values[name] * 1e6:.2f}" for name in names))
        if value > max_iq:
            misses.append(f"IQ {value * 1e6:.1f} uA at {key[0]} {key[1]} C")

        say("Compensation")
        say(f"  Cc {d.cc * 1e12:.2f} pF into a current amplifier of gain {d.ca_gain} (Cceff {d.cc * d.ca_gain * 1e12:.1f} pF); "
            f"equation 3.27 gives {self.cc_equation() * 1e12:.2f} pF for the full step and a {UNDERSHOOT_LIMIT * 1e3:.0f} mV spike at tt 27 C")
        say(f"  Miller capacitor {d.cm * 1e12:.1f} pF, nulling resistor Rc {self.rc() / 1e3:.1f} kohm (zero at {d.zero / 1e3:.0f} kHz); "
            f"Cf {d.cf * 1e12:.2f} pF from VSENSE to the pass gate; gate damping Rd {d.rd / 1e3:.2f} kohm with Cd {d.cd * 1e12:.2f} pF")

        say(f"Loop at {corner} (A0 dB, UGF, PM deg; thesis pd, pnd, z in Hz; input pole)")
        lowest = None
        for p in self.points(corner):
            m = self.margin(p)
            t = self.thesis(p)
            pole = self.input_pole(p)
            say(f"  {p.temp:4d} C VIN {p.vin} {p.setting} V {p.load * 1e3:4.0f} mA CL {p.cl * 1e12:3.0f} pF: "
                f"A0 {m['gain_db']:5.1f} UGF {m['ugf'] / 1e6:8.3f} MHz PM {m['pm']:5.1f}  "
                f"pd {t['pd']:.3g} pnd {t['pnd']:.3g} z {t['z']:.3g}  input pole {pole / 1e6:.2f} MHz")
            if lowest is None or m["pm"] < lowest[1]:
                lowest = (p, m["pm"])
            if m["pm"] < min_pm:
                misses.append(f"phase margin {m['pm']:.1f} deg at {p.temp} C VIN {p.vin} {p.setting} V "
                              f"{p.load * 1e3:.0f} mA CL {p.cl * 1e12:.0f} pF")
        say(f"  least phase margin {lowest[1]:.1f} deg, required {min_pm:.1f} deg")

        say("Load step 0.1 to 10 mA, 1 us edge, 1.8 V, tt 27 C")
        for cl in (0.0, 100e-12):
            for vin in (VIN_LOW, VIN_HIGH):
                value = self.undershoot(Point(corner, 27, vin, "1.8", 0.0, cl))
                say(f"  CL {cl * 1e12:3.0f} pF VIN {vin}: undershoot {value * 1e3:.0f} mV (limit {UNDERSHOOT_LIMIT * 1e3:.0f} mV)")
                if value > UNDERSHOOT_LIMIT:
                    misses.append(f"undershoot {value * 1e3:.0f} mV at CL {cl * 1e12:.0f} pF VIN {vin}")
        return lines, misses

    def write(self, path=SIZES):
        """ldo/sizes.toml from the sizing, keeping its ladder table's form."""
        params = self.params()
        lines = ["# Generated by letra/sizing.py (python -m letra.sizing --write); do not edit, change the design and run it again.",
                 "[params]"]
        for name, value in params.items():
            lines.append(f"{name} = {value!r}" if isinstance(value, int) else f"{name} = {float(value)!r}")
        taps18, taps12 = self.windows["1.8"]["taps"], self.windows["1.2"]["taps"]
        lines += ["", "[ladder]", f"units = {self.design.ladder_units}", "dummies = 2",
                  f"taps18 = {taps18}", f"taps12 = {taps12}", ""]
        return lines


def commit():
    """Short hash of HEAD, marked when the tree has changes that are not committed."""
    import subprocess
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "letra", "ldo"], cwd=ROOT).returncode != 0
    except (OSError, subprocess.CalledProcessError):
        raise SizingError("cannot read the commit of the checkout") from None
    return head + (" with changes not committed" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand sizing of letra_ldo")
    parser.add_argument("--write", action="store_true", help="rewrite ldo/sizes.toml")
    parser.add_argument("--min-pm", type=float, default=PM_REQUIRED, help="phase margin to require, deg")
    parser.add_argument("--max-iq", type=float, default=IQ_BUDGET * 1e6, help="quiescent current to allow, uA")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--out", type=Path, help="also write the report to this file, with the commit it was run at")
    args = parser.parse_args(argv)
    try:
        sizing = Sizing()
        lines, misses = sizing.report(args.min_pm, args.max_iq * 1e-6, args.corner)
    except (SizingError, device_data.DeviceDataError, loop.LoopError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if args.out:
        head = [f"Generated by python -m letra.sizing --out {args.out} at commit {commit()}; do not edit, run it again.",
                f"Loop table at corner {args.corner}. Requirements not met are listed at the end.", ""]
        replace_text(args.out, "\n".join(head + lines + [f"not met: {miss}" for miss in misses]) + "\n")
    if args.write:
        replace_text(SIZES, "\n".join(sizing.write()))
        print(f"wrote {SIZES.relative_to(ROOT)}")
    for miss in misses:
        print(f"not met: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
