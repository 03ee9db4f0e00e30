#!/usr/bin/env python3
"""Phase margin and load-step undershoot of the netlisted letra_ldo over every corner, temperature and case."""

import argparse
import concurrent.futures
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from letra import corners, ldo_sim  # noqa: E402
from letra.files import replace_text  # noqa: E402

RUNS = ROOT / "build" / "ldo" / "sweep"
LOADS = {"0": "0", "1m": "1m", "10m": "10m"}
CASES = [(vin, sel, load, cl) for vin in (2.1, 3.3) for sel in (0, 1) for load in LOADS for cl in ("0", "100p")]
TOP = """vin VIN 0 {vin}
vref VREF 0 0.6
ven EN 0 {vin}
vsel SEL 0 {sel*vin}
vtrim3 TRIM3 0 {vin}
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
"""
LOOP = """alterparam vin={vin}
alterparam sel={sel}
alterparam load={load}
alterparam cl={cl}
alterparam vac=1
alterparam iac=0
reset
ac dec 20 1e-3 1e11
set first = $curplot
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e-3 1e11
let vx1 = {{$first}}.v(vout)
let ix1 = {{$first}}.i(vprobe)
let d = 2*(ix1*v(vout) - vx1*i(vprobe)) + vx1 + i(vprobe)
let lg = -1/(1-1/d)
let gain = abs(lg)
let phase = 180/pi*cph(lg)
meas ac ugf when gain=1 fall=1
meas ac at find phase at=ugf
let pm = 180 + at
echo "LOOP {vin} {sel} {load} {cl} $&pm $&ugf"
destroy all
"""


def netlist():
    for path in (ldo_sim.PARAMS, ldo_sim.NETLIST):
        if not path.is_file():
            raise SystemExit(f"error: {path} is missing; run make netlist first")
    return ldo_sim.PARAMS.read_text() + ldo_sim.NETLIST.read_text()


def loop_deck(corner, temp, circuit):
    body = "".join(LOOP.format(vin=v, sel=s, load=LOADS[l], cl=c) for v, s, l, c in CASES)
    return (f"letra_ldo loop sweep at {corner} {temp} C\n{corners.header(corner, temp)}\n{circuit}\n"
            ".param vin=3.3 load=0 cl=100p sel=0 vac=1 iac=0\n" + TOP +
            "iload VOUT 0 {load}\ncload VOUT 0 {cl}\nvprobe VOUT VSENSE dc 0 ac {vac}\niprobe 0 VOUT dc 0 ac {iac}\n"
            "xdut VIN 0 VOUT VSENSE VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3 letra_ldo\n"
            f".control\nset num_threads=1\n{body}.endc\n.end\n")


def step_deck(corner, temp, vin, cl, sel, circuit):
    return (f"letra_ldo load step at {corner} {temp} C\n{corners.header(corner, temp)}\n{circuit}\n"
            f".param vin={vin} sel={sel}\n" + TOP +
            f"iload VOUT 0 pwl(0 0.1m 2u 0.1m 3u 10m 20u 10m 21u 0.1m)\ncload VOUT 0 {cl}\n"
            "xdut VIN 0 VOUT VOUT VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3 letra_ldo\n"
            ".control\nset num_threads=1\noption method=gear\ntran 2n 40u\n"
            "meas tran before find v(vout) at=1.99u\nmeas tran lowest min v(vout) from=2u to=20u\n"
            "meas tran loaded find v(vout) at=19.99u\nmeas tran highest max v(vout) from=20u to=40u\n"
            "meas tran final find v(vout) at=39.9u\n"
            "let rising = abs(v(vout) - loaded) - 0.001 * loaded\n"
            "meas tran rise_end when rising=0 fall=last from=2u to=20u\n"
            "let falling = abs(v(vout) - final) - 0.001 * final\n"
            "meas tran fall_end when falling=0 fall=last from=20u to=40u\n"
            "let undershoot = (before - lowest) * 1e3\nlet overshoot = (highest - final) * 1e3\n"
            "let settle_rise = (rise_end - 2u) * 1e6\nlet settle_fall = (fall_end - 20u) * 1e6\n"
            f"echo \"STEP {vin} {sel} {cl} $&undershoot $&overshoot $&settle_rise $&settle_fall\"\n.endc\n.end\n")


def run(name, text, expected, tag):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    replace_text(folder / "deck.sp", text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    lines = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith(tag + " ")]
    if result.returncode != 0 or len(lines) != expected:
        raise SystemExit(f"error: {name} gave {len(lines)} of {expected} results (status {result.returncode})")
    for fields in lines:
        try:
            values = [float(x) for x in fields[-2 if tag == "LOOP" else -4:]]
        except ValueError:
            values = [math.nan]
        if not all(math.isfinite(x) for x in values):
            raise SystemExit(f"error: {name} printed an unparsed result {fields}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    circuit = netlist()
    jobs = []
    for corner in corners.CORNERS:
        for temp in corners.TEMPS:
            jobs.append((f"loop_{corner}_{temp}", loop_deck(corner, temp, circuit), len(CASES), "LOOP", corner, temp))
            for vin in (2.1, 3.3):
                for cl in ("0", "100p"):
                    for sel in (0, 1):
                        jobs.append((f"step_{corner}_{temp}_{vin}_{cl}_{sel}", step_deck(corner, temp, vin, cl, sel, circuit),
                                     1, "STEP", corner, temp))
    margins, drops = [], []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [(job, pool.submit(run, *job[:4])) for job in jobs]
        for job, future in futures:
            for fields in future.result():
                if job[3] == "LOOP":
                    # the phase is unwrapped from 1 mHz, far below every pole, and read in (-180, 180]
                    margin = (float(fields[4]) + 180) % 360 - 180
                    margins.append((margin, job[4], job[5], *fields[:4], float(fields[5])))
                else:
                    drops.append((float(fields[3]), job[4], job[5], *fields[:3], *map(float, fields[4:7])))
    margins.sort()
    drops.sort(reverse=True)
    print(f"{len(margins)} loop cases, {len(drops)} load steps, netlist {ldo_sim.NETLIST.relative_to(ROOT)}")
    print("least phase margins (deg; corner, temp, VIN, SEL, load, CL, UGF Hz):")
    for row in margins[:5]:
        print("  {:.1f}  {} {} C  VIN {}  SEL {}  {}  CL {}  {:.3g}".format(*row))
    print("largest undershoots (mV; corner, temp, VIN, SEL, CL; overshoot at the release mV; settling after each edge us):")
    for row in drops[:5]:
        print("  {:.1f}  {} {} C  VIN {}  SEL {}  CL {}  {:.1f}  {:.1f} {:.1f}".format(*row))
    for index, label in ((6, "overshoot at the release"), (7, "settling after the rising edge"), (8, "settling after the falling edge")):
        row = max(drops, key=lambda item: item[index])
        print(f"largest {label}: {row[index]:.1f} at {row[1]} {row[2]} C, VIN {row[3]}, SEL {row[4]}, CL {row[5]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
