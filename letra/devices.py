"""Device parameters of the regulator's process, read from the probe results in letra/data/devices.toml."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PATH = Path(__file__).resolve().parent / "data" / "devices.toml"
PREFIX = "sky130_fd_pr__"
QUANTITIES = ("vgs", "gm_id", "gds_id", "cgg_area", "cgd_w", "cgs_w", "vth")


class DeviceDataError(ValueError):
    pass


@dataclass(frozen=True)
class Operating:
    """One bias point of a W 10 um device; vgs and vth are VSG and |VT| for p-type."""
    density: float
    vgs: float
    gm_id: float
    gds_id: float
    cgg_area: float
    cgd_w: float
    cgs_w: float
    vth: float


@dataclass(frozen=True)
class MismatchPoint:
    w: float
    l: float
    current: float
    sigma_vgs: float
    avt: float
    avt_low: float
    avt_high: float


@dataclass(frozen=True)
class Mismatch:
    """avt (mV um) and abeta (% um) are the largest of the measured points."""
    avt: float
    abeta: float
    points: tuple
    samples: int
    seed: int


@dataclass(frozen=True)
class Resistor:
    """sheet in ohm per square of drawn width, head in ohm for both ends together."""
    sheet: float
    head: float


@dataclass(frozen=True)
class Mim:
    """area in F/um2 and perimeter in F/um."""
    area: float
    perimeter: float


def mismatch_scale(device, w, l):
    """Factor on the threshold mismatch of one finger of w by l um.

    The kit scales the nfet_01v8 threshold shift, its mismatch included, by the finger size
    (delvto of the nfet_01v8 model in models_fet.spice); the other devices take none.
    """
    if device.removeprefix("sky130_fd_pr__") != "nfet_01v8":
        return 1.0
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def short(device):
    return device[len(PREFIX):] if device.startswith(PREFIX) else device


class Reader:
    """Checked access to one file's entries, every error naming the file and the entry."""

    def __init__(self, path, data):
        self.path = path
        self.data = data

    def fail(self, text):
        raise DeviceDataError(f"{self.path}: {text}")

    def section(self, table, key, where):
        if not isinstance(table, dict) or key not in table:
            self.fail(f"no {key} in {where}")
        return table[key]

    def entries(self, table, key, where):
        value = self.section(table, key, where)
        if not isinstance(value, list) or not value or not all(isinstance(item, dict) for item in value):
            self.fail(f"{where} {key} is not a list of tables")
        return value

    def number(self, table, key, where):
        value = self.section(table, key, where)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(f"{key} of {where} is not a finite number: {value!r}")
        return float(value)

    def text(self, table, key, where):
        value = self.section(table, key, where)
        if not isinstance(value, str):
            self.fail(f"{key} of {where} is not a string: {value!r}")
        return value

    def numbers(self, table, key, where, count=None):
        value = self.section(table, key, where)
        if (not isinstance(value, list) or not value
                or not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value)):
            self.fail(f"{key} of {where} is not a list of numbers")
        result = np.array(value, dtype=float)
        if not np.all(np.isfinite(result)):
            self.fail(f"{key} of {where} holds a non-finite number")
        if count is not None and len(result) != count:
            self.fail(f"{key} of {where} has {len(result)} values, not {count}")
        return result


def load(path=None):
    """The probe results at path (letra/data/devices.toml by default)."""
    path = Path(path) if path else PATH
    try:
        text = path.read_text()
    except OSError as error:
        raise DeviceDataError(f"{path}: cannot read the device data: {error.strerror}") from None
    if not text.strip():
        raise DeviceDataError(f"{path}: the device data file is empty")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DeviceDataError(f"{path}: garbled device data: {error}") from None
    return Devices(Reader(path, data))


class Devices:
    def __init__(self, reader):
        self.path = reader.path
        self._mos = {}
        self._resistors = {}
        self._mims = {}

        mos = reader.section(reader.data, "mos", "the file")
        self.mos_width = reader.number(mos, "w", "mos")
        for index, entry in enumerate(reader.entries(mos, "table", "mos"), 1):
            where = f"mos table {index}"
            key = (reader.text(entry, "device", where), reader.text(entry, "corner", where),
                   int(reader.number(entry, "temp", where)), reader.number(entry, "l", where),
                   reader.number(entry, "vds", where))
            where = f"mos table {index} ({key[0]} {key[1]} {key[2]} C L {key[3]:g} VDS {key[4]:g})"
            density = reader.numbers(entry, "density", where)
            if len(density) < 2 or np.any(density <= 0) or np.any(np.diff(density) <= 0):
                reader.fail(f"density of {where} must rise from a positive start")
            table = {quantity: reader.numbers(entry, quantity, where, len(density)) for quantity in QUANTITIES}
            if np.any(np.diff(table["vgs"]) <= 0):
                reader.fail(f"vgs of {where} does not rise with density")
            if key in self._mos:
                reader.fail(f"{where} appears twice")
            self._mos[key] = (np.log(density), table)

        mismatch = reader.section(reader.data, "mismatch", "the file")
        self._mismatch_samples = int(reader.number(mismatch, "samples", "mismatch"))
        self._mismatch_seed = int(reader.number(mismatch, "seed", "mismatch"))
        self._avt = {}
        for index, entry in enumerate(reader.entries(mismatch, "avt", "mismatch"), 1):
            where = f"mismatch avt {index}"
            device = reader.text(entry, "device", where)
            point = MismatchPoint(*(reader.number(entry, key, where) for key in
                                    ("w", "l", "current", "sigma_vgs", "avt", "avt_low", "avt_high")))
            self._avt.setdefault(device, []).append(point)
        self._abeta = {}
        for index, entry in enumerate(reader.entries(mismatch, "beta", "mismatch"), 1):
            where = f"mismatch beta {index}"
            device = reader.text(entry, "device", where)
            self._abeta.setdefault(device, []).append(reader.number(entry, "abeta", where))

        resistor = reader.section(reader.data, "resistor", "the file")
        lengths = reader.numbers(resistor, "lengths", "resistor")
        if len(lengths) < 2 or len(set(lengths)) != len(lengths):
            reader.fail("resistor lengths must hold two or more different values")
        for index, entry in enumerate(reader.entries(resistor, "table", "resistor"), 1):
            where = f"resistor table {index}"
            key = (reader.text(entry, "corner", where), int(reader.number(entry, "temp", where)),
                   reader.number(entry, "width", where))
            self._resistors[key] = (lengths, reader.numbers(entry, "resistance", where, len(lengths)))

        mim = reader.section(reader.data, "mim", "the file")
        sides = reader.numbers(mim, "sides", "mim")
        if len(sides) < 2 or len(set(sides)) != len(sides):
            reader.fail("mim sides must hold two or more different values")
        for index, entry in enumerate(reader.entries(mim, "table", "mim"), 1):
            where = f"mim table {index}"
            key = (reader.text(entry, "corner", where), int(reader.number(entry, "temp", where)))
            self._mims[key] = (sides, reader.numbers(entry, "capacitance", where, len(sides)))

    # MOS

    def lengths(self, device):
        """The probed L of a device, in um."""
        device = short(device)
        found = sorted({key[3] for key in self._mos if key[0] == device})
        if not found:
            raise DeviceDataError(f"{self.path}: no MOS table of {device}")
        return tuple(found)

    def mos(self, device, l, corner, temp, density=None, vgs=None, vds=1.0):
        """The bias point at a drain current per square (A) or at a VGS (V, VSG for p-type).

        Values are interpolated linearly in log(density) between the probed densities.
        """
        device = short(device)
        if (density is None) == (vgs is None):
            raise DeviceDataError("give exactly one of density and vgs")
        key = (device, corner, temp, float(l), float(vds))
        if key not in self._mos:
            self._missing(key)
        log_density, table = self._mos[key]
        if density is not None:
            if not density > 0:
                raise DeviceDataError(f"density {density!r} A per square is not positive")
            position = math.log(density)
            self._inside(position, log_density, f"density {density:g} A per square",
                         f"{math.exp(log_density[0]):g} to {math.exp(log_density[-1]):g}", key)
        else:
            self._inside(vgs, table["vgs"], f"vgs {vgs:g} V",
                         f"{table['vgs'][0]:g} to {table['vgs'][-1]:g} V", key)
            position = float(np.interp(vgs, table["vgs"], log_density))
        values = {quantity: float(np.interp(position, log_density, table[quantity])) for quantity in QUANTITIES}
        return Operating(density=math.exp(position), **values)

    def _inside(self, value, axis, what, span, key):
        margin = 1e-9 * max(1.0, abs(axis[0]), abs(axis[-1]))
        if not axis[0] - margin <= value <= axis[-1] + margin:
            raise DeviceDataError(f"{what} is outside the table of {self._name(key)} ({span})")

    @staticmethod
    def _name(key):
        device, corner, temp, l, vds = key
        return f"{device} at {corner} {temp} C, L {l:g} um, VDS {vds:g} V"

    def _missing(self, key):
        device, corner, temp, l, vds = key
        tables = [other for other in self._mos if other[0] == device]
        if not tables:
            raise DeviceDataError(f"{self.path}: no MOS table of {device}")
        for index, (label, values) in enumerate((("corner", {other[1] for other in tables}),
                                                 ("temperature", {other[2] for other in tables}),
                                                 ("L", {other[3] for other in tables}),
                                                 ("VDS", {other[4] for other in tables})), 1):
            if key[index] not in values:
                known = ", ".join(f"{value:g}" if not isinstance(value, str) else value for value in sorted(values))
                raise DeviceDataError(f"{self.path}: {device} has no {label} {key[index]!r} (tables: {known})")
        raise DeviceDataError(f"{self.path}: no table of {self._name(key)}")

    # mismatch

    def mismatch(self, device):
        """A_VT and the current-factor mismatch at tt, 27 C, the largest of the probed geometries."""
        device = short(device)
        if device not in self._avt or device not in self._abeta:
            raise DeviceDataError(f"{self.path}: no mismatch data of {device}")
        points = tuple(self._avt[device])
        return Mismatch(avt=max(point.avt for point in points), abeta=max(self._abeta[device]),
                        points=points, samples=self._mismatch_samples, seed=self._mismatch_seed)

    # passives

    def resistor(self, width, corner, temp):
        """Sheet and head resistance of res_high_po at a probed width, from a straight line in l."""
        key = (corner, temp, float(width))
        if key not in self._resistors:
            self._missing_passive("res_high_po", key, self._resistors, ("corner", "temperature", "width"))
        lengths, resistance = self._resistors[key]
        slope, head = np.polyfit(lengths, resistance, 1)
        return Resistor(sheet=float(slope * width), head=float(head))

    def mim(self, corner, temp):
        """Area and perimeter capacitance of cap_mim_m3_1 from a least-squares fit over the probed squares."""
        key = (corner, temp)
        if key not in self._mims:
            self._missing_passive("cap_mim_m3_1", key, self._mims, ("corner", "temperature"))
        sides, capacitance = self._mims[key]
        matrix = np.column_stack([sides ** 2, 4 * sides])
        (area, perimeter), *_ = np.linalg.lstsq(matrix, capacitance, rcond=None)
        return Mim(area=float(area), perimeter=float(perimeter))

    def _missing_passive(self, device, key, tables, labels):
        for index, label in enumerate(labels):
            values = {other[index] for other in tables}
            if key[index] not in values:
                known = ", ".join(str(value) for value in sorted(values))
                raise DeviceDataError(f"{self.path}: {device} has no {label} {key[index]!r} (tables: {known})")
        raise DeviceDataError(f"{self.path}: no {device} table at {key}")
