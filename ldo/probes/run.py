#!/usr/bin/env python3
"""Run the device probes of the regulator's process and write letra/data/devices.toml."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from letra import corners  # noqa: E402
from letra.files import replace_text  # noqa: E402

DECKS = Path(__file__).resolve().parent
COMMAND = ".venv/bin/python ldo/probes/run.py"

DENSITIES = (1e-9, 3e-9, 1e-8, 3e-8, 1e-7, 3e-7, 1e-6, 3e-6, 1e-5, 3e-5)
MOS_WIDTH = 10.0
MOS_LENGTHS = {
    "pfet_g5v0d10v5": (0.5, 1.0, 2.0, 4.0, 8.0),
    "nfet_g5v0d10v5": (0.5, 1.0, 2.0, 4.0, 8.0),
    "nfet_05v0_nvt": (0.9, 2.0, 4.0),
}
MOS_DECKS = {"mos_pfet": "pfet_g5v0d10v5", "mos_nfet": "nfet_g5v0d10v5", "mos_nvt": "nfet_05v0_nvt"}
DROPOUT = ("pfet_g5v0d10v5", 0.5, 0.3)
# 30 uA per square at VSD 0.3 V needs more than 6 V of gate at 125 C
DROPOUT_DENSITIES = DENSITIES[:-1]
VDS = 1.0
VDS_TOLERANCE = 1e-3
DENSITY_TOLERANCE = 0.01

MISMATCH_DECKS = {"mismatch_pfet": "pfet_g5v0d10v5", "mismatch_nfet": "nfet_g5v0d10v5"}
MISMATCH_CORNER = ("tt", 27)
SEED = 1
SAMPLES = 500
# set letter: (kind, w, l); currents in uA follow the deck's alter of vbias
SETS = {"a": ("diode", 10.0, 2.0), "b": ("diode", 4.0, 8.0), "c": ("fixed", 10.0, 2.0), "d": ("fixed", 4.0, 8.0)}
CURRENTS = (0.1, 1.0)
FIXED_VGS = {"pfet_g5v0d10v5": 1.8, "nfet_g5v0d10v5": 1.25}

RESISTOR_WIDTHS = (0.35, 0.69)
RESISTOR_LENGTHS = (1.0, 2.0, 4.0, 8.0)
RESISTOR_VOLTAGE = 1.0
MIM_SIDES = (5.0, 10.0, 20.0)

FIELDS = {"mos": 17, "mm": 11, "res": 5, "mim": 6}
FAILURE = re.compile(r"^\s*(Error|Fatal)\b|aborted|Timestep too small|singular matrix", re.I)


class ProbeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    deck: str
    corner: str
    temp: int
    mismatch: bool = False

    def __str__(self):
        return f"{self.deck} at {self.corner} {self.temp} C"

    @property
    def folder(self):
        return f"{self.deck}_{self.corner}_{self.temp}"


def jobs():
    """Every run, the long mismatch runs first."""
    corner, temp = MISMATCH_CORNER
    found = [Job(deck, corner, temp, True) for deck in MISMATCH_DECKS]
    for deck in (*MOS_DECKS, "passives"):
        found += [Job(deck, name, temp) for name in corners.CORNERS for temp in corners.TEMPS]
    return found


# ngspice

def run(job, build):
    folder = build / job.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        header = corners.header(job.corner, job.temp, mismatch=job.mismatch)
    except corners.CornerError as error:
        raise ProbeError(f"{job}: {error}") from None
    (folder / "header.spice").write_text(header)
    shutil.copy(DECKS / f"{job.deck}.sp", folder)
    try:
        result = subprocess.run(["ngspice", "-b", f"{job.deck}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ProbeError(f"{job}: cannot run ngspice: {error}") from None
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)
    if result.returncode != 0:
        raise ProbeError(f"{job}: ngspice exited {result.returncode}, see {folder}/ngspice.err")
    for stream in (result.stdout, result.stderr):
        for line in stream.splitlines():
            if FAILURE.search(line):
                raise ProbeError(f"{job}: ngspice reports {line.strip()!r}")
    return result.stdout


# parsing

def probe_lines(text, job):
    """Fields of every PROBE line, grouped by kind; any other mention of PROBE is an error."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if "PROBE" not in line:
            continue
        fields = line.split()
        if fields[0] != "PROBE" or len(fields) < 2 or fields[1] not in FIELDS:
            raise ProbeError(f"{job}: unparsed line {number}: {line!r}")
        if len(fields) != FIELDS[fields[1]]:
            raise ProbeError(f"{job}: line {number} has {len(fields)} fields, not {FIELDS[fields[1]]}: {line!r}")
        found.setdefault(fields[1], []).append((number, fields))
    return found


def number(text, job, line):
    try:
        value = float(text)
    except ValueError:
        raise ProbeError(f"{job}: unparsed value {text!r} on line {line}") from None
    if not math.isfinite(value):
        raise ProbeError(f"{job}: non-finite value {text!r} on line {line}")
    return value


def numbers(fields, job, line):
    return [number(text, job, line) for text in fields]


def only(found, kinds, job):
    extra = set(found) - set(kinds)
    if extra:
        raise ProbeError(f"{job}: unexpected PROBE lines of kind {', '.join(sorted(extra))}")
    for kind in kinds:
        if kind not in found:
            raise ProbeError(f"{job}: no PROBE {kind} line")


def parse_mos(text, job):
    """{(l, vds): [row at each density]} of one MOS deck, with the derived figures of every row."""
    device = MOS_DECKS[job.deck]
    polarity = -1.0 if device.startswith("pfet") else 1.0
    found = probe_lines(text, job)
    only(found, ["mos"], job)
    rows = {}
    for line, fields in found["mos"]:
        if fields[2] != device:
            raise ProbeError(f"{job}: line {line} is of {fields[2]}, not {device}")
        step, w, l, vg, vd, current, gm, gds, cgg, cgd, cgs, cgso, cgdo, vth = numbers(fields[3:], job, line)
        w_um, l_um = w * 1e6, l * 1e6
        vds = polarity * vd
        target = min((VDS, DROPOUT[2]), key=lambda value: abs(value - vds))
        if abs(vds - target) > VDS_TOLERANCE:
            raise ProbeError(f"{job}: line {line}: VDS {vds:.4g} V is not held at {target} V")
        density = abs(current) / (w_um / l_um)
        if abs(density / step - 1) > DENSITY_TOLERANCE:
            raise ProbeError(f"{job}: line {line}: drain current {current:.4g} A is not {step:g} A per square")
        if gm <= 0 or gds <= 0:
            raise ProbeError(f"{job}: line {line}: gm {gm:g} and gds {gds:g} must be positive")
        # op [cgg], [cgd] and [cgs] leave out the overlap, which cgso and cgdo give
        gate = cgg + cgso + cgdo
        if gate <= 0:
            raise ProbeError(f"{job}: line {line}: gate capacitance {gate:g} F is not positive")
        key = (round(l_um, 3), target)
        row = {"density": step, "vgs": polarity * vg, "gm_id": gm / abs(current), "gds_id": gds / abs(current),
               "cgg_area": gate / (w_um * l_um), "cgd_w": (cgdo - cgd) / w_um, "cgs_w": (cgso - cgs) / w_um,
               "vth": vth, "w": round(w_um, 3)}
        if step in {existing["density"] for existing in rows.get(key, [])}:
            raise ProbeError(f"{job}: line {line} repeats L {key[0]} VDS {target} at {step:g} A per square")
        rows.setdefault(key, []).append(row)
    expected = {(l, VDS) for l in MOS_LENGTHS[device]}
    if device == DROPOUT[0]:
        expected.add(DROPOUT[1:])
    for key in expected - set(rows):
        raise ProbeError(f"{job}: no PROBE line for L {key[0]} VDS {key[1]}")
    for key in set(rows) - expected:
        raise ProbeError(f"{job}: PROBE lines for L {key[0]} VDS {key[1]}, which is not probed")
    for key, table in rows.items():
        wanted = DROPOUT_DENSITIES if (device, *key) == DROPOUT else DENSITIES
        missing = set(wanted) - {row["density"] for row in table}
        if missing:
            raise ProbeError(f"{job}: no PROBE line for L {key[0]} VDS {key[1]} at "
                             f"{', '.join(f'{value:g}' for value in sorted(missing))} A per square")
        if len(table) != len(wanted):
            raise ProbeError(f"{job}: PROBE lines for L {key[0]} VDS {key[1]} at densities that are not probed")
        table.sort(key=lambda row: row["density"])
        if any(row["w"] != MOS_WIDTH for row in table):
            raise ProbeError(f"{job}: L {key[0]} is not at W {MOS_WIDTH:g}")
    return rows


def parse_mismatch(text, job):
    """{(current, set): {tag: (vgs, id, gm, vth)}} of one mismatch deck."""
    device = MISMATCH_DECKS[job.deck]
    found = probe_lines(text, job)
    only(found, ["mm"], job)
    samples = {}
    for line, fields in found["mm"]:
        if fields[2] != device:
            raise ProbeError(f"{job}: line {line} is of {fields[2]}, not {device}")
        current = number(fields[3], job, line)
        tag = fields[4]
        if tag[0] not in SETS or current not in CURRENTS:
            raise ProbeError(f"{job}: line {line}: unknown set {tag!r} or current {fields[3]}")
        w, l, vgs, drain, gm, vth = numbers(fields[5:], job, line)
        _, set_w, set_l = SETS[tag[0]]
        if (round(w * 1e6, 3), round(l * 1e6, 3)) != (set_w, set_l):
            raise ProbeError(f"{job}: line {line}: {tag} is not W {set_w:g} L {set_l:g}")
        group = samples.setdefault((current, tag[0]), {})
        if tag in group:
            raise ProbeError(f"{job}: line {line} repeats {tag} at {fields[3]} uA")
        group[tag] = (vgs, drain, gm, vth)
    for current in CURRENTS:
        for letter in SETS:
            count = len(samples.get((current, letter), {}))
            if count != SAMPLES:
                raise ProbeError(f"{job}: set {letter} at {current:g} uA has {count} PROBE lines, not {SAMPLES}")
    for letter, (kind, _, _) in SETS.items():
        if kind != "fixed":
            continue
        first, second = (np.array([samples[(current, letter)][tag] for tag in sorted(samples[(current, letter)])])
                         for current in CURRENTS)
        if not np.allclose(first, second, rtol=1e-4, atol=1e-12):
            raise ProbeError(f"{job}: set {letter} changed between the two operating points, so the draw moved")
    return samples


def parse_passives(text, job):
    """{width: [resistance at each length]} and [capacitance at each side]."""
    found = probe_lines(text, job)
    only(found, ["res", "mim"], job)
    resistance = {}
    for line, fields in found["res"]:
        w, l, current = numbers(fields[2:], job, line)
        if current == 0:
            raise ProbeError(f"{job}: line {line}: no current through res_high_po w {w:g} l {l:g}")
        if (w, l) in resistance:
            raise ProbeError(f"{job}: line {line} repeats res_high_po w {w:g} l {l:g}")
        resistance[(w, l)] = RESISTOR_VOLTAGE / abs(current)
    capacitance = {}
    for line, fields in found["mim"]:
        w, l, farad, conductance = numbers(fields[2:], job, line)
        if w != l or farad <= 0:
            raise ProbeError(f"{job}: line {line}: expected a square MiM with positive capacitance")
        if w in capacitance:
            raise ProbeError(f"{job}: line {line} repeats cap_mim_m3_1 side {w:g}")
        capacitance[w] = farad
    for w in RESISTOR_WIDTHS:
        for l in RESISTOR_LENGTHS:
            if (w, l) not in resistance:
                raise ProbeError(f"{job}: no PROBE line for res_high_po w {w:g} l {l:g}")
    for side in MIM_SIDES:
        if side not in capacitance:
            raise ProbeError(f"{job}: no PROBE line for cap_mim_m3_1 side {side:g}")
    if len(resistance) != len(RESISTOR_WIDTHS) * len(RESISTOR_LENGTHS) or len(capacitance) != len(MIM_SIDES):
        raise ProbeError(f"{job}: PROBE lines for sizes that are not probed")
    resistors = {w: [resistance[(w, l)] for l in RESISTOR_LENGTHS] for w in RESISTOR_WIDTHS}
    return resistors, [capacitance[side] for side in MIM_SIDES]


# statistics

def sigma_interval(sigma, count):
    """95 % confidence interval of a sample sigma, by the Wilson-Hilferty chi-square quantiles."""
    freedom = count - 1

    def quantile(z):
        return freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3

    z = 1.959964
    return sigma * math.sqrt(freedom / quantile(z)), sigma * math.sqrt(freedom / quantile(-z))


def mismatch_figures(device, samples):
    """A_VT from the diode sets, and the current-factor mismatch from the fixed-gate sets."""
    points, betas = [], []
    for letter, (kind, w, l) in SETS.items():
        root = math.sqrt(w * l)
        if kind == "diode":
            for current in CURRENTS:
                values = np.array(list(samples[(current, letter)].values()))
                sigma = float(np.std(values[:, 0], ddof=1))
                low, high = sigma_interval(sigma, len(values))
                points.append({"device": device, "w": w, "l": l, "current": current * 1e-6,
                               "sigma_vgs": sigma, "sigma_vth": float(np.std(values[:, 3], ddof=1)),
                               "gm_id": float(np.mean(values[:, 2] / values[:, 1])),
                               "avt": sigma * root * 1e3, "avt_low": low * root * 1e3, "avt_high": high * root * 1e3})
        else:
            values = np.array(list(samples[(CURRENTS[0], letter)].values()))
            drain, gm, vth = np.abs(values[:, 1]), values[:, 2], values[:, 3]
            relative = drain / drain.mean() - 1
            # a higher threshold lowers the current, so the model's own vth takes the
            # threshold part out of each copy's current and leaves the current factor
            beta = relative + gm / drain * (vth - vth.mean())
            sigma = float(np.std(beta, ddof=1))
            low, high = sigma_interval(sigma, len(beta))
            betas.append({"device": device, "w": w, "l": l, "vgs": FIXED_VGS[device],
                          "current": float(drain.mean()), "sigma_id": float(np.std(relative, ddof=1)),
                          "abeta": sigma * root * 100, "abeta_low": low * root * 100,
                          "abeta_high": high * root * 100})
    return points, betas


# results

def figure(value):
    if not math.isfinite(value):
        raise ProbeError(f"non-finite result {value}")
    text = f"{value:.5g}"
    return text if "." in text or "e" in text else text + ".0"


def array(values):
    return "[" + ", ".join(figure(value) for value in values) + "]"


def record(pairs):
    lines = []
    for key, value in pairs.items():
        if isinstance(value, str):
            lines.append(f'{key} = "{value}"')
        elif isinstance(value, int) and not isinstance(value, bool):
            lines.append(f"{key} = {value}")
        elif isinstance(value, (list, tuple)):
            lines.append(f"{key} = {array(value)}")
        else:
            lines.append(f"{key} = {figure(value)}")
    return lines


QUANTITIES = ("vgs", "gm_id", "gds_id", "cgg_area", "cgd_w", "cgs_w", "vth")


def document(results):
    lines = [f"# Generated by ldo/probes/run.py ({COMMAND}); do not edit, run the command again.",
             "# ngspice probes of single kit devices at the regulator's corners, 5 significant digits.",
             "",
             "[units]",
             'density = "A per square, ID/(W/L)"',
             'vgs = "V, VSG for p-type"',
             'vth = "V, model threshold, positive when it opposes conduction"',
             'gm_id = "1/V"',
             'gds_id = "1/V"',
             'cgg_area = "F/um2, overlap included"',
             'cgd_w = "F/um, overlap included"',
             'cgs_w = "F/um, overlap included"',
             'avt = "mV um"',
             'abeta = "% um"',
             'resistance = "ohm"',
             'capacitance = "F"',
             "",
             "[mos]",
             f"w = {figure(MOS_WIDTH)}",
             ""]
    for (device, corner, temp, l, vds), table in sorted(results["mos"].items()):
        lines.append("[[mos.table]]")
        lines += record({"device": device, "corner": corner, "temp": temp, "l": l, "vds": vds})
        lines += record({quantity: [row[quantity] for row in table] for quantity in ("density", *QUANTITIES)})
        lines.append("")
    corner, temp = MISMATCH_CORNER
    lines += ["[mismatch]"] + record({"corner": corner, "temp": temp, "seed": SEED, "samples": SAMPLES}) + [""]
    for point in results["avt"]:
        lines += ["[[mismatch.avt]]"] + record(point) + [""]
    for point in results["beta"]:
        lines += ["[[mismatch.beta]]"] + record(point) + [""]
    lines += ["[resistor]", f"lengths = {array(RESISTOR_LENGTHS)}", ""]
    for (corner, temp, width), values in sorted(results["resistor"].items()):
        lines += ["[[resistor.table]]"] + record({"corner": corner, "temp": temp, "width": width,
                                                  "resistance": values}) + [""]
    lines += ["[mim]", f"sides = {array(MIM_SIDES)}", ""]
    for (corner, temp), values in sorted(results["mim"].items()):
        lines += ["[[mim.table]]"] + record({"corner": corner, "temp": temp, "capacitance": values}) + [""]
    return "\n".join(lines)


def collect(job, text, results):
    if job.deck in MOS_DECKS:
        device = MOS_DECKS[job.deck]
        for (l, vds), table in parse_mos(text, job).items():
            results["mos"][(device, job.corner, job.temp, l, vds)] = table
    elif job.deck in MISMATCH_DECKS:
        points, betas = mismatch_figures(MISMATCH_DECKS[job.deck], parse_mismatch(text, job))
        results["avt"] += points
        results["beta"] += betas
    else:
        resistors, capacitance = parse_passives(text, job)
        for width, values in resistors.items():
            results["resistor"][(job.corner, job.temp, width)] = values
        results["mim"][(job.corner, job.temp)] = capacitance


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "letra" / "data" / "devices.toml"))
    parser.add_argument("--build", default=str(ROOT / "build" / "probes"))
    parser.add_argument("--parallel", type=int, default=3, choices=(1, 2, 3))
    args = parser.parse_args(argv)

    start = time.monotonic()
    build = Path(args.build)
    results = {"mos": {}, "avt": [], "beta": [], "resistor": {}, "mim": {}}
    failures = []

    def attempt(job):
        try:
            return job, run(job, build), None
        except (ProbeError, OSError) as error:
            return job, None, error

    with ThreadPoolExecutor(max_workers=args.parallel) as pool:
        outcomes = list(pool.map(attempt, jobs()))
    for job, text, error in outcomes:
        try:
            if error:
                raise error
            collect(job, text, results)
        except (ProbeError, OSError) as failure:
            failures.append(str(failure) if isinstance(failure, ProbeError) else f"{job}: {failure}")
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        print(f"error: {len(failures)} probe runs failed, {args.out} is left as it was", file=sys.stderr)
        return 1

    results["avt"].sort(key=lambda point: (point["device"], point["w"], point["current"]))
    results["beta"].sort(key=lambda point: (point["device"], point["w"]))
    try:
        text = document(results)
    except ProbeError as error:
        print(f"error: {error}, {args.out} is left as it was", file=sys.stderr)
        return 1
    replace_text(args.out, text)
    seconds = time.monotonic() - start
    print(f"wrote {args.out} from {len(jobs())} runs in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
