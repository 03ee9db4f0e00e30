"""Pieces shared by the Monte Carlo runs of the extracted cells: the kit's mismatch coefficient,
ngspice runs, extraction, and the comparison of a sample sigma with its hand figure."""

import math
import re
import subprocess
from pathlib import Path

from letra import corners
from letra.files import replace_text

ROOT = Path(__file__).resolve().parent.parent

# sample sigma over hand figure; with 30 samples the sample sigma alone spreads by about 13 % (1 sigma)
BAND = 1.5

# nfet_05v0_nvt takes the kit's native coefficient
KIT_NAMES = {"nfet_05v0_nvt": "nfet_01v8_nat"}


class MismatchError(ValueError):
    pass


def coefficient(device, path=None):
    """A_VT in V um: the kit's sw_mm_vth0 coefficient of a device, which models_fet divides by sqrt(w l mult).

    The nfet_01v8 model scales it further by the finger size (letra.devices.mismatch_scale).
    """
    path = Path(path) if path else corners.combined() / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise MismatchError(f"{path}: cannot read the kit's mismatch coefficients: {error.strerror}") from None
    kit_name = KIT_NAMES.get(device, device)
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kit_name}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise MismatchError(f"{path}: no sw_mm_vth0 coefficient of {kit_name}")
    return float(match.group(1))


def judge(sampled, hand, band=BAND):
    """The ratio of a sample sigma to its hand figure, and whether it lies within 1/band to band."""
    if not (math.isfinite(sampled) and math.isfinite(hand)) or sampled <= 0 or hand <= 0:
        return math.nan, False
    ratio = sampled / hand
    return ratio, 1 / band <= ratio <= band


def run_ngspice(folder, name, text):
    """Run one deck in its own folder on one thread; its output is kept in NAME.log beside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    replace_text(folder / ".spiceinit", corners.SPICEINIT)
    replace_text(folder / f"{name}.sp", text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise MismatchError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    replace_text(folder / f"{name}.log", output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise MismatchError(f"ngspice failed on {folder / name}.sp, see {folder / name}.log")
    return output


def extract(config, names):
    """Extracted netlists of the named cells, written by signoff extract, each checked to exist."""
    result = subprocess.run(["signoff", "extract", config, *names], cwd=ROOT, capture_output=True, text=True)
    paths = [ROOT / "build" / "extracted" / f"{name}.spice" for name in names]
    if result.returncode != 0 or not all(path.is_file() for path in paths):
        raise MismatchError(f"signoff extract {config} failed:\n{result.stdout}{result.stderr}")
    return paths
