import math
import subprocess
from pathlib import Path

import pytest

import scripts
from letra import corners, devices

CASES = Path(__file__).resolve().parent / "cases" / "devices"
run = scripts.load("ldo/probes/run.py", "probe_run")


@pytest.fixture(scope="module")
def data():
    return devices.load()


@pytest.fixture(scope="module")
def small():
    return devices.load(CASES / "small.toml")


# loading

def test_missing_file_is_named(tmp_path):
    path = tmp_path / "devices.toml"
    with pytest.raises(devices.DeviceDataError, match=f"{path}: cannot read"):
        devices.load(path)


def test_empty_file_is_named(tmp_path):
    path = tmp_path / "devices.toml"
    path.write_text("\n")
    with pytest.raises(devices.DeviceDataError, match=f"{path}: the device data file is empty"):
        devices.load(path)


def test_garbled_file_is_named():
    with pytest.raises(devices.DeviceDataError, match="garbled.toml: garbled device data"):
        devices.load(CASES / "garbled.toml")


def test_missing_value_is_named(tmp_path):
    path = tmp_path / "devices.toml"
    text = (CASES / "small.toml").read_text()
    path.write_text(text.replace("gm_id = [25.0, 20.0, 10.0]\n", ""))
    with pytest.raises(devices.DeviceDataError, match=r"no gm_id in mos table 1 \(pfet_g5v0d10v5 tt 27 C L 2"):
        devices.load(path)


def test_missing_section_is_named(tmp_path):
    path = tmp_path / "devices.toml"
    text = (CASES / "small.toml").read_text()
    path.write_text(text[:text.index("[mim]")])
    with pytest.raises(devices.DeviceDataError, match="no mim in the file"):
        devices.load(path)


def test_short_array_is_named(tmp_path):
    path = tmp_path / "devices.toml"
    text = (CASES / "small.toml").read_text()
    path.write_text(text.replace("vth = [1.0, 1.0, 1.0]", "vth = [1.0, 1.0]"))
    with pytest.raises(devices.DeviceDataError, match="vth of mos table 1 .* has 2 values, not 3"):
        devices.load(path)


# MOS tables

def test_table_point_and_interpolation(small):
    point = small.mos("pfet_g5v0d10v5", 2, "tt", 27, density=1e-7)
    assert (point.vgs, point.gm_id) == (1.0, 20.0)
    middle = small.mos("sky130_fd_pr__pfet_g5v0d10v5", 2.0, "tt", 27, density=math.sqrt(1e-7 * 1e-6))
    assert middle.vgs == pytest.approx(1.1)
    assert middle.gm_id == pytest.approx(15.0)
    back = small.mos("pfet_g5v0d10v5", 2, "tt", 27, vgs=1.1)
    assert back.density == pytest.approx(math.sqrt(1e-7 * 1e-6))


def test_interpolated_points_lie_between_their_neighbours(data):
    for lower, upper in ((1e-8, 3e-8), (3e-7, 1e-6), (1e-5, 3e-5)):
        points = [data.mos("nfet_g5v0d10v5", 4, "ss", 125, density=density)
                  for density in (lower, math.sqrt(lower * upper), upper)]
        for quantity in devices.QUANTITIES:
            low, middle, high = (getattr(point, quantity) for point in points)
            assert min(low, high) <= middle <= max(low, high), (lower, quantity)
        assert points[0].vgs < points[1].vgs < points[2].vgs


def test_vgs_and_density_agree_both_ways(data):
    point = data.mos("pfet_g5v0d10v5", 0.5, "fs", -40, vgs=1.3, vds=0.3)
    assert data.mos("pfet_g5v0d10v5", 0.5, "fs", -40, density=point.density, vds=0.3).vgs == pytest.approx(1.3)


@pytest.mark.parametrize("arguments, message", [
    (dict(density=1e-10), "density 1e-10 A per square is outside the table of pfet_g5v0d10v5 at tt 27 C, L 2 um"),
    (dict(density=1e-5), "density 1e-05 A per square is outside the table"),
    (dict(vgs=0.8), "vgs 0.8 V is outside the table"),
    (dict(vgs=1.3), "vgs 1.3 V is outside the table"),
])
def test_no_extrapolation(small, arguments, message):
    with pytest.raises(devices.DeviceDataError, match=message):
        small.mos("pfet_g5v0d10v5", 2, "tt", 27, **arguments)


@pytest.mark.parametrize("arguments, message", [
    (("pfet_g5v0d10v5", 3, "tt", 27), "pfet_g5v0d10v5 has no L 3.0"),
    (("pfet_g5v0d10v5", 2, "nokit", 27), "pfet_g5v0d10v5 has no corner 'nokit'"),
    (("pfet_g5v0d10v5", 2, "tt", 30), "pfet_g5v0d10v5 has no temperature 30"),
    (("nfet_01v8", 2, "tt", 27), "no MOS table of nfet_01v8"),
])
def test_absent_tables_are_named(small, arguments, message):
    with pytest.raises(devices.DeviceDataError, match=message):
        small.mos(*arguments, density=1e-7)


def test_dropout_table_stops_at_10_ua_per_square(data):
    data.mos("pfet_g5v0d10v5", 0.5, "ss", 125, density=1e-5, vds=0.3)
    with pytest.raises(devices.DeviceDataError, match="outside the table"):
        data.mos("pfet_g5v0d10v5", 0.5, "ss", 125, density=2e-5, vds=0.3)


def test_table_against_a_direct_operating_point(data, tmp_path):
    """pfet_g5v0d10v5 W 20 L 2 at 2 uA, tt 27 C: the table against an operating point and AC runs."""
    point = data.mos("pfet_g5v0d10v5", 2, "tt", 27, density=2e-6 / (20 / 2))
    (tmp_path / "header.spice").write_text(corners.header("tt", 27))
    device = "@m.xp.msky130_fd_pr__pfet_g5v0d10v5"
    (tmp_path / "check.sp").write_text(f"""direct operating point of pfet_g5v0d10v5 W 20 L 2
.include header.spice
vs s 0 1.0
vg g 0 dc {1.0 - point.vgs:.6f} ac 1
vd d 0 dc 0 ac 0
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2
.control
set num_threads=1
op
let id = -i(vs)
let gm = {device}[gm]
let gds = {device}[gds]
echo "CHECK $&id $&gm $&gds"
ac lin 1 1e3 1e3
let cgg = -imag(i(vg))/(2*pi*1e3)
echo "CGG $&cgg"
alter vg acmag = 0
alter vd acmag = 1
ac lin 1 1e3 1e3
let cgd = imag(i(vg))/(2*pi*1e3)
echo "CGD $&cgd"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = {line.split()[0]: [float(text) for text in line.split()[1:]]
              for line in result.stdout.splitlines() if line.startswith(("CHECK", "CGG", "CGD"))}
    current, gm, gds = values["CHECK"]
    assert current == pytest.approx(2e-6, rel=0.05)
    assert gm == pytest.approx(point.gm_id * 2e-6, rel=0.10)
    assert gds == pytest.approx(point.gds_id * 2e-6, rel=0.10)
    assert values["CGG"][0] == pytest.approx(point.cgg_area * 20 * 2, rel=0.10)
    assert values["CGD"][0] == pytest.approx(point.cgd_w * 20, rel=0.10)


# mismatch

def test_mismatch_takes_the_largest_in_either_order(small):
    nfet = small.mismatch("nfet_g5v0d10v5")
    assert (nfet.avt, nfet.abeta) == (9.0, 0.2)
    pfet = small.mismatch("pfet_g5v0d10v5")
    assert (pfet.avt, pfet.abeta) == (13.0, 0.4)
    assert (pfet.samples, pfet.seed) == (500, 1)


def test_mismatch_of_an_unprobed_device_is_named(small):
    with pytest.raises(devices.DeviceDataError, match="no mismatch data of nfet_05v0_nvt"):
        small.mismatch("nfet_05v0_nvt")


def test_avt_against_the_kit_parameter(data):
    # sw_mm_vth0 of the kit's models_global, in V um, over sqrt(l w) of the instance
    for device, kit in (("nfet_g5v0d10v5", 8.2), ("pfet_g5v0d10v5", 12.0)):
        for point in data.mismatch(device).points:
            assert point.avt == pytest.approx(kit, rel=0.15), (device, point)


# passives

def test_resistor_fit_of_exact_lines(small):
    resistor = small.resistor(0.35, "tt", 27)
    assert resistor.sheet == pytest.approx(350.0)
    assert resistor.head == pytest.approx(500.0)


def test_resistor_against_the_kit_formula(data):
    # body 325 ohm/sq with tc1 0.514e-3 from 30 C, weff w - 0.001 (less 0.0672 (0.69 - w) when narrower),
    # length l + 0.247, and a head of 345.83 ohm/sq over weff + 0.1558
    for width, effective in ((0.69, 0.689), (0.35, 0.349 - 0.0672 * 0.34)):
        body = 325 * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * 9)
        resistor = data.resistor(width, "tt", 27)
        assert resistor.sheet == pytest.approx(body * width / effective, rel=0.005)
        assert resistor.head == pytest.approx(345.8312 / (effective + 0.1558) + body * 0.247 / effective, rel=0.005)


def test_mim_fit(small, data):
    mim = small.mim("tt", 27)
    assert (mim.area, mim.perimeter) == (pytest.approx(2e-15), pytest.approx(1.5e-16))
    # ca (w + dw) (l + dw) with ca 2 fF/um2 and dw 0.15 um at nominal cap
    mim = data.mim("tt", 27)
    assert mim.area == pytest.approx(2e-15, rel=0.01)
    assert mim.perimeter == pytest.approx(2e-15 * 0.15 / 2, rel=0.05)


def test_absent_passives_are_named(small):
    with pytest.raises(devices.DeviceDataError, match="res_high_po has no width 0.5"):
        small.resistor(0.5, "tt", 27)
    with pytest.raises(devices.DeviceDataError, match="cap_mim_m3_1 has no corner 'ss'"):
        small.mim("ss", 27)


# the runner's parser

JOB = run.Job("passives", "tt", 27)


def test_parser_reads_passives():
    resistors, capacitance = run.parse_passives((CASES / "passives_good.out").read_text(), JOB)
    assert resistors[0.35] == [1000.0, 2000.0, 4000.0, 8000.0]
    assert capacitance == [5.3e-14, 2.06e-13, 8.12e-13]


def test_parser_fails_on_an_unparsed_line():
    with pytest.raises(run.ProbeError, match=r"passives at tt 27 C: unparsed value '\$&iw0p69l4' on line 9"):
        run.parse_passives((CASES / "passives_unparsed.out").read_text(), JOB)


def test_parser_fails_on_a_missing_probe_line():
    with pytest.raises(run.ProbeError, match="passives at tt 27 C: no PROBE line for res_high_po w 0.35 l 8"):
        run.parse_passives((CASES / "passives_missing.out").read_text(), JOB)


def test_parser_fails_on_a_non_finite_value():
    text = (CASES / "passives_good.out").read_text().replace("PROBE mim 10 10 2.06E-13", "PROBE mim 10 10 NAN")
    with pytest.raises(run.ProbeError, match="passives at tt 27 C: non-finite value 'NAN' on line 13"):
        run.parse_passives(text, JOB)


def test_missing_ngspice_writes_nothing(tmp_path, monkeypatch, capsys):
    out = tmp_path / "devices.toml"
    out.write_text("kept\n")
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    assert run.main(["--out", str(out), "--build", str(tmp_path / "build")]) == 1
    error = capsys.readouterr().err
    assert "mismatch_nfet at tt 27 C: cannot run ngspice" in error
    assert "left as it was" in error
    assert out.read_text() == "kept\n"

