#!/usr/bin/env python3
"""Corner probe of the bias candidates of letra_ldo: unit current, its growth, and start-up."""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from letra import corners, files  # noqa: E402

COMMAND = ".venv/bin/python ldo/probes/bias.py"
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
RESULTS = HERE / "bias_results.txt"
FOLDER = ROOT / "build" / "bias_probe"
SUBCIRCUIT = "bias_recommended.sp"
CANDIDATES = {
    "ptat": "bias_ptat.sp",
    "vsg": "bias_vsg.sp",
    "mixed": "bias_mixed.sp",
}
CHOSEN = "mixed"
SUPPLIES = ("2.1", "3.3")
WORKERS = 3

# ff at 125 C with res low is a corner of the specification already, so only the sf
# point is new. The kit has no res low with typical cap, so cap low is taken.
EXTRA = [(("ff", "low", "low"), 125), (("sf", "low", "low"), 125)]

STARTUP_POINTS = [("tt", 27), ("ss", 125), ("ss", -40), ("ff", -40), ("ff", 125),
                  (("sf", "low", "low"), 125)]
# deck, supply, time of the event that starts the block
STARTUP_CASES = [("bias_startup_ramp.sp", "2.1", 0.0),
                 ("bias_startup_ramp.sp", "3.3", 0.0),
                 ("bias_startup_enable.sp", "2.1", 1e-6)]
RAMP_TIME = 10e-6

OFF_LIMIT = 10e-9
STARTUP_LIMIT = 1e-6
RIPPLE_LIMIT = 1e-3
RIPPLE_WINDOW = 5e-6
# our crossing against ngspice's meas, and the transient's end against the operating point
REACH_TOLERANCE = 20e-9
FINAL_TOLERANCE = 0.01


class ProbeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    label: str
    corner: tuple
    temp: int

    @property
    def name(self):
        return f"{self.label} {self.temp} C"

    @property
    def slug(self):
        process, res, cap = self.corner
        return f"{process}_{res}_{cap}_{self.temp}".replace("-", "m")


def point_of(corner, temp):
    resolved = corners.resolve(corner)
    if isinstance(corner, str):
        return Point(corner, resolved, temp)
    process, res, cap = resolved
    return Point(f"{process} res {res}", resolved, temp)


# points of the specification

def spec_points(path=LIMITS):
    """The corners of the regulator's specification at the temperatures of its IQ row."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ProbeError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ProbeError(f"{path}: not valid TOML ({error})") from None

    temps = None
    for row in data.get("spec", []):
        if row.get("name") == "quiescent":
            temps = row.get("at", {}).get("temp")
    if not temps or not all(isinstance(temp, int) for temp in temps):
        raise ProbeError(f"{path}: no quiescent row with at.temp as whole degrees")

    points = []
    for entry in data.get("corner", []):
        try:
            label, process = entry["name"], entry["process"]
        except KeyError as error:
            raise ProbeError(f"{path}: a corner has no {error.args[0]}") from None
        corner = (process, entry.get("res", "nom"), entry.get("cap", "nom"))
        try:
            corners.resolve(corner)
        except corners.CornerError as error:
            raise ProbeError(f"{path}: corner {label}: {error}") from None
        points += [Point(label, corner, temp) for temp in temps]
    if not points:
        raise ProbeError(f"{path}: no corners")
    if not any(point.label == "tt" and point.temp == 27 for point in points):
        raise ProbeError(f"{path}: no tt corner at 27 C to refer the ratios to")
    return points


def all_points(path=LIMITS):
    points = spec_points(path)
    for corner, temp in EXTRA:
        extra = point_of(corner, temp)
        if not any(point.corner == extra.corner and point.temp == temp for point in points):
            points.append(extra)
    return points


# runs

def run_deck(folder, deck, point, case=None):
    """Run one deck at one point in a fresh folder and return ngspice's output."""
    run = f"{deck} at {point.name}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in (deck, SUBCIRCUIT):
        source = HERE / name
        if not source.is_file():
            raise ProbeError(f"{run}: {source} is missing")
        shutil.copy(source, folder / name)
    try:
        (folder / "corner.spice").write_text(corners.header(point.corner, point.temp))
    except corners.CornerError as error:
        raise ProbeError(f"{run}: {error}") from None
    if case is not None:
        (folder / "case.spice").write_text(case)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ProbeError(f"{run}: ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise ProbeError(f"{run}: ngspice exited with {result.returncode} (see {folder / 'ngspice.out'})")
    return output


def number(text, what, run):
    try:
        return float(text)
    except ValueError:
        raise ProbeError(f"{run}: {what} is {text!r}, not a number") from None


LINE = re.compile(r"^(on|off) vin=(\S+)(.*)$")
KEYS = {"on": ("unit", "block", "startup"), "off": ("unit", "block")}


def parse_operating_points(text, run):
    """{(state, supply): {key: amperes}} from the echo lines of a DC deck."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        state, supply, rest = match.groups()
        if (state, supply) in values:
            raise ProbeError(f"{run}: two '{state}' lines at VIN {supply}")
        fields = {}
        for item in rest.split():
            key, equals, value = item.partition("=")
            if not equals:
                raise ProbeError(f"{run}: unparsed field {item!r} in {line.strip()!r}")
            fields[key] = value
        row = {}
        for key in KEYS[state]:
            if key not in fields:
                raise ProbeError(f"{run}: no {key} in the '{state}' line at VIN {supply}")
            row[key] = number(fields[key], f"{key} ({state}, VIN {supply})", run)
        values[(state, supply)] = row
    for supply in SUPPLIES:
        for state in KEYS:
            if (state, supply) not in values:
                raise ProbeError(f"{run}: no '{state}' line at VIN {supply}")
    return values


def parse_wave(text, run):
    """Times and values of a one-vector wrdata file."""
    times, values = [], []
    for count, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ProbeError(f"{run}: wave line {count} has {len(fields)} fields, not 2")
        time, value = (number(field, f"wave line {count}", run) for field in fields)
        if times and time < times[-1]:
            raise ProbeError(f"{run}: wave line {count} goes back in time")
        times.append(time)
        values.append(value)
    if len(times) < 10:
        raise ProbeError(f"{run}: the wave has {len(times)} points, too few to judge")
    return times, values


REACH = re.compile(r"^reach t=(.*)$")


def parse_reach(text, run):
    found = [match.group(1).strip() for line in text.splitlines()
             if (match := REACH.match(line.strip()))]
    if len(found) != 1:
        raise ProbeError(f"{run}: expected one 'reach' line from ngspice, found {len(found)}")
    if not found[0]:
        raise ProbeError(f"{run}: ngspice's meas found no 90 % crossing")
    return number(found[0], "ngspice's 90 % crossing", run)


def startup_figures(times, values, start, run):
    """Final current, first 90 % crossing, entry into the 10 % band for good, and end ripple."""
    final = values[-1]
    if final <= 0:
        raise ProbeError(f"{run}: the final unit current is {final:g} A, the block did not start")
    level = 0.9 * final

    reach = None
    for index in range(1, len(times)):
        if times[index] >= start and values[index - 1] < level <= values[index]:
            before, after = values[index - 1], values[index]
            share = (level - before) / (after - before)
            reach = times[index - 1] + share * (times[index] - times[index - 1])
            break
    if reach is None:
        raise ProbeError(f"{run}: the unit current never rises through 90 % of its final value")

    settled = start
    for index in range(len(times)):
        if abs(values[index] - final) > 0.1 * final:
            settled = times[index + 1] if index + 1 < len(times) else times[index]

    window = [value for time, value in zip(times, values) if time >= times[-1] - RIPPLE_WINDOW]
    ripple = (max(window) - min(window)) / final
    return {"final": final, "reach": reach - start, "settled": settled - start,
            "ripple": ripple, "peak": max(values)}


# figures

def growth(rows):
    """Add each row's ratio to tt at 27 C of the same candidate and VIN."""
    reference = {}
    for row in rows:
        if row["point"].label == "tt" and row["point"].temp == 27:
            reference[(row["candidate"], row["supply"])] = row["unit"]
    for row in rows:
        key = (row["candidate"], row["supply"])
        if key not in reference:
            raise ProbeError(f"{row['candidate']}: no tt 27 C point at VIN {row['supply']}")
        if reference[key] <= 0:
            raise ProbeError(f"{row['candidate']}: the unit current at tt 27 C, VIN {row['supply']}"
                             f" is {reference[key]:g} A, not positive")
        row["ratio"] = row["unit"] / reference[key]
    return rows


def greatest(rows, key):
    """The row with the greatest value of key, the first one on a tie."""
    best = rows[0]
    for row in rows[1:]:
        if row[key] > best[key]:
            best = row
    return best


def least(rows, key):
    best = rows[0]
    for row in rows[1:]:
        if row[key] < best[key]:
            best = row
    return best


def where(row):
    return f"{row['point'].name}, VIN {row['supply']} V"


def verdicts(rows, startups):
    """Checks of the chosen circuit, each as (text, passed)."""
    chosen = [row for row in rows if row["candidate"] == CHOSEN]
    checks = []
    off = greatest(chosen, "off_block")
    checks.append((f"EN low, supply current of the block below 10 nA: greatest {off['off_block'] * 1e9:.3f} nA"
                   f" at {where(off)}", off["off_block"] < OFF_LIMIT))
    kick = greatest(chosen, "startup")
    checks.append((f"start-up steady current below 1 uA: greatest {kick['startup'] * 1e6:.3f} uA"
                   f" at {where(kick)}", kick["startup"] < STARTUP_LIMIT))
    for item in startups:
        settled = item["settled"] + item["start"] < item["end"] - RIPPLE_WINDOW
        steady = item["ripple"] < RIPPLE_LIMIT
        checks.append((f"start-up {item['case']} at {item['point'].name}: settles within 10 %"
                       f" and ripples under 0.1 % at the end", settled and steady))
    return checks


# results

def format_results(rows, startups, checks, points):
    lines = [f"# Generated by ldo/probes/bias.py ({COMMAND}); do not edit.",
             "",
             "Unit current of each bias candidate of letra_ldo, read as the drain current of one",
             "unit pfet_g5v0d10v5 (W 8 um, L 4 um, source at VIN, gate at PB) into a 0 V source.",
             "Ratio is against tt at 27 C at the same VIN. Block is the current that the bias block",
             "itself draws from VIN, its start-up included and the unit device left out.",
             "Models are letra.corners headers of the kit under PDK_ROOT, one ngspice run for each",
             "candidate and point, with VIN set to 2.1 and 3.3 V by alter inside the run.",
             "Points are the 15 of signoff/ldo.limits.toml and sf with res low (cap low) at 125 C.",
             ""]
    for candidate, deck in CANDIDATES.items():
        mine = [row for row in rows if row["candidate"] == candidate]
        lines += [f"Candidate {candidate} ({deck})", ""]
        lines.append(f"{'point':<16}{'temp':>5}{'VIN':>5}{'unit uA':>10}{'ratio':>8}"
                     f"{'block uA':>10}{'start-up uA':>13}{'EN low nA':>11}")
        for row in mine:
            lines.append(f"{row['point'].label:<16}{row['point'].temp:>5}{row['supply']:>5}"
                         f"{row['unit'] * 1e6:>10.3f}{row['ratio']:>8.3f}{row['block'] * 1e6:>10.3f}"
                         f"{row['startup'] * 1e6:>13.3f}{row['off_block'] * 1e9:>11.3f}")
        high, low = greatest(mine, "ratio"), least(mine, "ratio")
        hungry = greatest(mine, "block")
        typical = [row for row in mine if row["point"].label == "tt" and row["point"].temp == 27]
        lines += ["",
                  f"worst ratio {high['ratio']:.3f} at {where(high)}",
                  f"least ratio {low['ratio']:.3f} at {where(low)}",
                  "block current at tt 27 C: " + ", ".join(
                      f"{row['block'] * 1e6:.3f} uA at VIN {row['supply']} V" for row in typical),
                  f"greatest block current {hungry['block'] * 1e6:.3f} uA at {where(hungry)}",
                  ""]

    lines += ["Summary", ""]
    lines.append(f"{'candidate':<11}{'worst ratio':>12}  {'where':<34}{'least ratio':>12}"
                 f"{'block tt 27 C':>15}{'block greatest':>16}")
    for candidate in CANDIDATES:
        mine = [row for row in rows if row["candidate"] == candidate]
        high, low, hungry = greatest(mine, "ratio"), least(mine, "ratio"), greatest(mine, "block")
        typical = [row for row in mine if row["point"].label == "tt" and row["point"].temp == 27]
        lines.append(f"{candidate:<11}{high['ratio']:>12.3f}  {where(high):<34}{low['ratio']:>12.3f}"
                     f"{typical[0]['block'] * 1e6:>12.3f} uA{hungry['block'] * 1e6:>13.3f} uA")

    lines += ["",
              f"Start-up of the chosen circuit ({CHOSEN}, {SUBCIRCUIT})",
              "",
              "VIN ramps from 0 in 10 us with EN tied to VIN, or EN rises in 100 ns at 1 us with VIN",
              "steady. Times count from the start of the ramp or from the EN edge. Reach is the first",
              "rise through 90 % of the final current, settled is the entry into the band of 10 %",
              "around it for good, and ripple is the spread over the last 5 us. Every reach agrees",
              "with ngspice's own meas within 20 ns, and every final current with the operating",
              "point of the same corner within 1 %.",
              ""]
    lines.append(f"{'case':<12}{'point':<16}{'temp':>5}{'VIN':>5}{'final uA':>10}{'reach us':>10}"
                 f"{'settled us':>12}{'peak uA':>9}{'ripple %':>10}")
    for item in startups:
        lines.append(f"{item['case']:<12}{item['point'].label:<16}{item['point'].temp:>5}{item['supply']:>5}"
                     f"{item['final'] * 1e6:>10.3f}{item['reach'] * 1e6:>10.2f}{item['settled'] * 1e6:>12.2f}"
                     f"{item['peak'] * 1e6:>9.2f}{item['ripple'] * 100:>10.4f}")

    lines += ["", "Checks of the chosen circuit", ""]
    lines += [f"{'pass' if passed else 'FAIL'}  {text}" for text, passed in checks]
    return "\n".join(lines) + "\n"


# stages

def operating_points(points, folder):
    jobs = [(candidate, deck, point) for candidate, deck in CANDIDATES.items() for point in points]

    def one(job):
        candidate, deck, point = job
        run = f"{deck} at {point.name}"
        output = run_deck(folder / "dc" / f"{candidate}_{point.slug}", deck, point)
        return parse_operating_points(output, run)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, jobs))

    rows = []
    for (candidate, deck, point), values in zip(jobs, results):
        for supply in SUPPLIES:
            on, off = values[("on", supply)], values[("off", supply)]
            rows.append({"candidate": candidate, "point": point, "supply": supply,
                         "unit": on["unit"], "block": on["block"], "startup": on["startup"],
                         "off_unit": off["unit"], "off_block": off["block"]})
    return growth(rows)


def startup(rows, folder):
    jobs = [(point_of(corner, temp), case) for corner, temp in STARTUP_POINTS for case in STARTUP_CASES]
    steady = {(row["point"].corner, row["point"].temp, row["supply"]): row["unit"]
              for row in rows if row["candidate"] == CHOSEN}

    def one(job):
        point, (deck, supply, start) = job
        name = "ramp" if "ramp" in deck else "enable"
        run = f"{deck} at {point.name}, VIN {supply} V"
        run_folder = folder / "startup" / f"{name}_{supply}_{point.slug}"
        output = run_deck(run_folder, deck, point, case=f".param supply={supply}\n")
        wave = run_folder / "wave.txt"
        if not wave.is_file():
            raise ProbeError(f"{run}: ngspice wrote no wave.txt")
        times, values = parse_wave(wave.read_text(), run)
        figures = startup_figures(times, values, start, run)

        meas = parse_reach(output, run)
        if abs(meas - start - figures["reach"]) > REACH_TOLERANCE:
            raise ProbeError(f"{run}: 90 % crossing at {figures['reach'] * 1e6:.3f} us by us and"
                             f" {(meas - start) * 1e6:.3f} us by ngspice")
        key = (point.corner, point.temp, supply)
        if key not in steady:
            raise ProbeError(f"{run}: no operating point of {CHOSEN} at this corner to compare with")
        if abs(figures["final"] / steady[key] - 1) > FINAL_TOLERANCE:
            raise ProbeError(f"{run}: final current {figures['final'] * 1e6:.4f} uA against"
                             f" {steady[key] * 1e6:.4f} uA at the operating point")
        return {"case": f"{name} {supply}", "point": point, "supply": supply, "start": start,
                "end": times[-1], **figures}

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, jobs))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folders go here")
    parser.add_argument("--out", type=Path, default=RESULTS)
    args = parser.parse_args(argv)

    try:
        points = all_points(args.limits)
        rows = operating_points(points, args.folder)
        startups = startup(rows, args.folder)
    except (ProbeError, corners.CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    checks = verdicts(rows, startups)
    files.replace_text(args.out, format_results(rows, startups, checks, points))
    failed = [text for text, passed in checks if not passed]
    for text in failed:
        print(f"FAIL {text}", file=sys.stderr)
    print(f"wrote {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
