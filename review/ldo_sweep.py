#!/usr/bin/env python3
"""Phase margin, load-step undershoot, release overshoot and settling of the netlisted letra_ldo over every corner.

It runs the loop and step benches of ldo/benches, as the sign-off does, and lists the worst cases with
their labels, and the release overshoot, which no row judges.
"""

import argparse
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from letra import corners, ldo_sim  # noqa: E402

BENCHES = ROOT / "ldo" / "benches"
LOADS = ("0", "1m", "10m")
CLOADS = ("0", "100p")
# the cases in the order that the benches loop over them
LOOP_CASES = [(sel, vin, load) for sel in (0, 1) for vin in (2.1, 3.3) for load in LOADS]
STEP_CASES = [(sel, vin) for sel in (0, 1) for vin in (2.1, 3.3)]


def loop(corner, temp, cload):
    figures = ldo_sim.bench(BENCHES / "loop.sp", corner, temp, f"sweep_loop_{corner}_{temp}_{cload}",
                            params={"cload": cload}, expect=("pm_deg",))
    if len(figures["pm_deg"]) != len(LOOP_CASES):
        raise SystemExit(f"error: loop.sp at {corner} {temp} C gave {len(figures['pm_deg'])} margins")
    return [(margin, corner, temp, cload, *case) for margin, case in zip(figures["pm_deg"], LOOP_CASES)]


def step(corner, temp, cload):
    figures = ldo_sim.bench(BENCHES / "step.sp", corner, temp, f"sweep_step_{corner}_{temp}_{cload}",
                            params={"cload": cload}, expect=("undershoot_mv", "overshoot_mv", "settle_us"))
    if len(figures["undershoot_mv"]) != len(STEP_CASES) or len(figures["settle_us"]) != 2 * len(STEP_CASES):
        raise SystemExit(f"error: step.sp at {corner} {temp} C gave an unexpected number of figures")
    rows = []
    for index, case in enumerate(STEP_CASES):
        rows.append((figures["undershoot_mv"][index], figures["overshoot_mv"][index],
                     figures["settle_us"][2 * index], figures["settle_us"][2 * index + 1], corner, temp, cload, *case))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    points = [(corner, temp, cload) for corner in corners.CORNERS for temp in corners.TEMPS for cload in CLOADS]
    margins, steps = [], []
    try:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            loops = [pool.submit(loop, *point) for point in points]
            transients = [pool.submit(step, *point) for point in points]
            for future in loops:
                margins += future.result()
            for future in transients:
                steps += future.result()
    except ldo_sim.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{len(margins)} loop cases, {len(steps)} load steps, cells {ldo_sim.SIZED.relative_to(ROOT)}")
    print("least phase margins (deg; corner, temp, CL, SEL, VIN, load):")
    for row in sorted(margins)[:5]:
        print("  {:.1f}  {} {} C  CL {}  SEL {}  VIN {}  {}".format(*row))
    for index, label, unit in ((0, "undershoot", "mV"), (1, "overshoot at the release", "mV"),
                               (2, "settling after the rising edge", "us"), (3, "settling after the falling edge", "us")):
        row = max(steps, key=lambda item: item[index])
        print(f"largest {label}: {row[index]:.1f} {unit} at {row[4]} {row[5]} C, CL {row[6]}, SEL {row[7]}, VIN {row[8]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
