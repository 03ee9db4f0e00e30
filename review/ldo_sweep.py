#!/usr/bin/env python3
"""Phase margin, PSR, load step, release, start-up and line steps of the netlisted letra_ldo over every corner.

It runs the loop and step benches of ldo/benches, as the sign-off does, and review/ldo_events.sp, and lists
the worst case of each figure with its label, among them those that no row judges.
"""

import argparse
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from letra import corners, ldo_sim  # noqa: E402

BENCHES = ROOT / "ldo" / "benches"
EVENTS = ROOT / "review" / "ldo_events.sp"
LOADS = ("0", "50u", "100u", "200u", "500u", "1m", "10m")
CLOADS = ("0", "100p")
# the cases in the order that the decks loop over them
SETTINGS = [(sel, vin) for sel in (0, 1) for vin in (2.1, 3.3)]
LOOP_CASES = [(sel, vin, load) for sel, vin in SETTINGS for load in LOADS]


def counted(figures, name, count, where):
    values = figures.get(name, [])
    if len(values) != count:
        raise ldo_sim.SimulationError(f"{where} gave {len(values)} values of {name}, not {count}")
    return values


def loop(cells, corner, temp, cload):
    where = f"loop.sp at {corner} {temp} C, CL {cload}"
    figures = ldo_sim.bench(BENCHES / "loop.sp", corner, temp, f"sweep_loop_{corner}_{temp}_{cload}", cells=cells,
                            params={"cload": cload}, expect=("pm_deg", "psr_db"))
    margins = counted(figures, "pm_deg", len(LOOP_CASES), where)
    rejections = counted(figures, "psr_db", len(SETTINGS), where)
    return ([(value, corner, temp, cload, *case) for value, case in zip(margins, LOOP_CASES)],
            [(value, corner, temp, cload, *case) for value, case in zip(rejections, SETTINGS)])


def step(cells, corner, temp, cload):
    where = f"step.sp at {corner} {temp} C, CL {cload}"
    figures = ldo_sim.bench(BENCHES / "step.sp", corner, temp, f"sweep_step_{corner}_{temp}_{cload}", cells=cells,
                            params={"cload": cload}, expect=("undershoot_mv", "overshoot_mv", "settle_us"))
    undershoots = counted(figures, "undershoot_mv", len(SETTINGS), where)
    overshoots = counted(figures, "overshoot_mv", len(SETTINGS), where)
    settling = counted(figures, "settle_us", 2 * len(SETTINGS), where)
    return [(undershoots[index], overshoots[index], settling[2 * index], settling[2 * index + 1], corner, temp, cload,
             *case) for index, case in enumerate(SETTINGS)]


def events(cells, corner, temp, cload):
    where = f"ldo_events.sp at {corner} {temp} C, CL {cload}"
    figures = ldo_sim.bench(EVENTS, corner, temp, f"sweep_events_{corner}_{temp}_{cload}", cells=cells,
                            params={"cload": cload}, expect=("startup_peak_v", "line_rise_mv", "line_dip_mv"))
    peaks = counted(figures, "startup_peak_v", 2, where)
    rises = counted(figures, "line_rise_mv", 2, where)
    dips = counted(figures, "line_dip_mv", 2, where)
    return [(peaks[sel], rises[sel], dips[sel], corner, temp, cload, sel, "") for sel in (0, 1)]


def worst(rows, index, label, unit, least=False):
    row = (min if least else max)(rows, key=lambda item: item[index])
    first = len(rows[0]) - 5
    corner, temp, cload, sel, vin = row[first:]
    where = f"{corner} {temp} C, CL {cload}, SEL {sel}" + (f", VIN {vin}" if vin else "")
    print(f"{'least' if least else 'largest'} {label}: {row[index]:.4g} {unit} at {where}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--cells", type=Path, default=ldo_sim.SIZED, help="netlist to run (default: the build's)")
    args = parser.parse_args(argv)
    points = [(corner, temp, cload) for corner in corners.CORNERS for temp in corners.TEMPS for cload in CLOADS]
    margins, rejections, steps, starts = [], [], [], []
    try:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            loops = [pool.submit(loop, args.cells, *point) for point in points]
            transients = [pool.submit(step, args.cells, *point) for point in points]
            others = [pool.submit(events, args.cells, *point) for point in points]
            for future in loops:
                found = future.result()
                margins += found[0]
                rejections += found[1]
            for future in transients:
                steps += future.result()
            for future in others:
                starts += future.result()
    except ldo_sim.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{len(margins)} loop cases, {len(steps)} load steps, {len(starts)} event runs, cells {args.cells}")
    print("least phase margins (deg; corner, temp, CL, SEL, VIN, load):")
    for row in sorted(margins)[:5]:
        print("  {:.2f}  {} {} C  CL {}  SEL {}  VIN {}  {}".format(*row))
    worst(rejections, 0, "PSR at 10 kHz, 10 mA", "dB", least=True)
    for index, label, unit in ((0, "undershoot", "mV"), (1, "overshoot at the release", "mV"),
                               (2, "settling after the rising edge", "us"), (3, "settling after the falling edge", "us")):
        worst(steps, index, label, unit)
    for index, label, unit in ((0, "VOUT peak at EN start-up", "V"), (1, "VOUT rise at the VIN step up", "mV"),
                               (2, "VOUT dip at the VIN step down", "mV")):
        worst(starts, index, label, unit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
