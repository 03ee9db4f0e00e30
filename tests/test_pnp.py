import math
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from letra import build, corners, rules
from letra.cells import guard_ring, pnp
from letra.layout import DrawError
from letra.rules import rule

CASES = Path(__file__).resolve().parent / "cases" / "pnp"

SIZES = [(0.68, "W0p68L0p68"), (3.4, "W3p40L3p40")]


def region(box):
    return kdb.Region(box.to_itype(rules.DBU))


def margin():
    """Emitter edge to the cell's edge: base ring, its nwell, the collector ring and its implant."""
    return (rule("difftap.3") + guard_ring.default_width() + rule("difftap.10") + rule("difftap.11")
            + guard_ring.default_width() + rule("nsdm.enclosure"))


def label_spots(drawing, name, layer="met1"):
    labels = drawing.layout.layer(*rules.layer(layer + "_label"))
    return [kdb.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
            for shape in drawing.top.shapes(labels).each() if shape.is_text() and shape.text.string == name]


def kit_bjt_models():
    return corners.combined() / "continuous" / "models_bjt.spice"


# drawing

@pytest.mark.parametrize("emitter, variant", SIZES)
def test_draws_each_modelled_size(emitter, variant):
    built = pnp.draw("letra_pnp_test", emitter)
    drawing = built.drawing
    half = emitter / 2 + margin()
    assert drawing.bbox() == kdb.DBox(-half, -half, half, half)

    diff = drawing.region("diff").merged()
    assert diff.count() == 1
    assert diff.area() * rules.DBU ** 2 == pytest.approx(emitter ** 2)

    # emitter in the base, base inside the collector ring's opening, marker over the base
    well = drawing.region("nwell").merged()
    assert well.count() == 1
    assert (diff - well).is_empty()
    collector = drawing.region("tap").merged().interacting(region(kdb.DBox(-half, -half, -half + 0.5, half)))
    assert collector.count() == 1
    assert (well & collector.sized(round(rule("difftap.11") / rules.DBU) - 1)).is_empty()
    assert (well - drawing.region("pnp")).is_empty()
    assert not (diff & drawing.region("licon")).is_empty()

    assert built.ports == ["C", "B", "E"]
    metal = drawing.region("met1").merged()
    nets = []
    for port in built.ports:
        spots = label_spots(drawing, port)
        assert len(spots) == 1, port
        net = metal.interacting(kdb.Region(spots[0]))
        assert net.count() == 1, port
        nets.append(net)
    for first, second in ((0, 1), (1, 2), (0, 2)):
        assert (nets[first] & nets[second]).is_empty()

    device = f"sky130_fd_pr__pnp_05v5_{variant}"
    assert ".subckt letra_pnp_test C B E\n" in built.spice
    assert [line for line in built.spice.splitlines() if line.startswith("X")] == [f"XQ1 C B E {device}"]
    assert "m=" not in built.spice


def group_pitch(emitter):
    """Emitter to emitter in a group: one device's nwell and the nwell spacing."""
    well = emitter + 2 * (rule("difftap.3") + guard_ring.default_width() + rule("difftap.10"))
    return well + rule("nwell.2a")


def port_net(drawing, name, layer):
    spots = label_spots(drawing, name, layer)
    assert len(spots) == 1, name
    net = drawing.region(layer).merged().interacting(kdb.Region(spots[0]))
    assert net.count() == 1, name
    return net


@pytest.mark.parametrize("emitter, variant", SIZES)
def test_draws_group(emitter, variant):
    built = pnp.draw("letra_pnp_test", emitter, group="3x3")
    drawing = built.drawing
    pitch = group_pitch(emitter)
    half = pitch + emitter / 2 + margin()
    assert drawing.bbox() == kdb.DBox(-half, -half, half, half)

    # nine emitters, each in its own nwell, the wells one nwell spacing apart and all under the marker
    diffs = list(drawing.region("diff").merged().each())
    wells = drawing.region("nwell").merged()
    assert len(diffs) == 9 and wells.count() == 9
    for diff in diffs:
        assert diff.area() * rules.DBU ** 2 == pytest.approx(emitter ** 2)
        assert wells.interacting(kdb.Region(diff)).count() == 1
    assert wells.space_check(round(rule("nwell.2a") / rules.DBU) - 1).is_empty()
    assert (wells - drawing.region("pnp")).is_empty()
    assert drawing.region("tap").merged().count() == 10

    assert built.ports == ["C", "B", "E1", "E8"]
    nets = {port: port_net(drawing, port, layer) for port, layer in
            (("C", "met1"), ("B", "met1"), ("E1", "met2"), ("E8", "met2"))}
    assert (nets["C"] & nets["B"]).is_empty() and (nets["E1"] & nets["E8"]).is_empty()
    # the bases form one met1 net, and each emitter keeps its own met1 under the vias
    assert drawing.region("met1").merged().count() == 2 + 9
    middle = kdb.Region(kdb.DBox(-0.01, -0.01, 0.01, 0.01).to_itype(rules.DBU))
    for diff in diffs:
        unit = not (kdb.Region(diff) & middle).is_empty()
        assert (nets["E1"] & kdb.Region(diff)).is_empty() != unit
        assert (nets["E8"] & kdb.Region(diff)).is_empty() == unit
        assert not (drawing.region("via") & kdb.Region(diff)).is_empty()

    device = f"sky130_fd_pr__pnp_05v5_{variant}"
    assert ".subckt letra_pnp_test C B E1 E8\n" in built.spice
    devices = [line for line in built.spice.splitlines() if line.startswith("X")]
    assert len(devices) == 9
    assert sorted(line.split()[1:] for line in devices) == sorted(
        [["C", "B", "E1", device]] + 8 * [["C", "B", "E8", device]])
    assert "m=" not in built.spice


def test_sizes_are_those_the_kit_models():
    text = kit_bjt_models().read_text()
    found = set(re.findall(r"^\.subckt\s+sky130_fd_pr__pnp_05v5_(\S+)", text, re.MULTILINE))
    assert found == set(pnp.EMITTERS.values())


# bad input

@pytest.mark.parametrize("emitter", [0.675, 0.685, 3.395, 3.405, 1.0, 0])
def test_unmodelled_size(emitter):
    with pytest.raises(DrawError, match=re.escape("modelled sides: 0.68, 3.4 um")):
        pnp.draw("letra_pnp_test", emitter)


@pytest.mark.parametrize("emitter, message", [
    (None, "emitter is missing"),
    ("wide", "emitter 'wide' is not a length"),
    (True, "emitter True is not a length"),
    (math.nan, "emitter nan is not a length"),
    (-0.68, "emitter -0.68 um is not a size that the kit models"),
])
def test_missing_or_garbled_emitter(emitter, message):
    with pytest.raises(DrawError, match=re.escape(message)):
        pnp.draw("letra_pnp_test", emitter)


@pytest.mark.parametrize("group", ["2x2", "3X3", 3, True, ""])
def test_undrawn_group(group):
    with pytest.raises(DrawError, match=re.escape(f"group {group!r} is not drawn")):
        pnp.draw("letra_pnp_test", 0.68, group=group)


def test_unknown_kit():
    with pytest.raises(ValueError, match="nokit"):
        pnp.draw("letra_pnp_test", 0.68, kit="nokit")


@pytest.mark.parametrize("name", ["", None, 3])
def test_garbled_name(name):
    with pytest.raises(DrawError, match="cell name"):
        pnp.draw(name, 0.68)


@pytest.mark.parametrize("case, message", [
    ("unmodelled", "emitter 1 um is not a size that the kit models"),
    ("garbled", "emitter 'wide' is not a length"),
    ("missing", "emitter is missing"),
    ("group", "group '2x2' is not drawn"),
])
def test_bad_cell_list(case, message, tmp_path, capsys):
    entries = build.read_library(CASES / case)
    with pytest.raises(DrawError, match=re.escape(message)):
        build.draw(entries[0])
    assert build.main(["--library", str(CASES / case), "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


# Second method: the collector current of each size at one VEB, from an ngspice operating point of
# the cell's schematic, against IS exp(VEB / (NF VT)) / q1 with the kit's model card at tt. The
# card's TREF is 30 C, so IS is moved to 27 C as SPICE does; q1 = 1 / (1 - VEB / VAR) is the
# Gummel-Poon base charge, which the card's VAR of 4.3 V makes 1.18 at 0.65 V. The high-injection
# term (IKF) and the drop on RE and RB stay under 0.2 % here and are left out.

VEB = 0.65
TEMP = 27.0
BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_C = 273.15

# Read from each subcircuit of the kit's combined BJT models: IS with its tt multiplier, NF, XTI,
# EG, TREF and VAR. The text beside each is what the card holds, checked below.
CARDS = {
    0.68: dict(saturation=1.5075e-18 * 0.92840, emission=1.028, xti=1.1, gap=1.2, tref=30.0, var=4.3, bf=19.35 * 0.95154,
               text=["is = '1.5075e-018*dkispp / sw_func_rdp*(1+mm_is)'", "dkispp = 9.2840e-01", "nf = '1.028'",
                     "xti = {1.1*(1+mm_is)}", "eg = 1.2", "tref = 30", "var = 4.3", "dkbfpp = 9.5154e-01",
                     "bf = '19.35*dkbfpp*sw_nw_rs_mult**0.75*(1+mm_bf)'"]),
    3.4: dict(saturation=7.1190e-18 * 1.0046, emission=1.0009, xti=5.0, gap=1.125, tref=30.0, var=4.3, bf=16.603 * 1.1288,
              text=["is = '7.1190e-018*dkispp5x / sw_func_rdp*(1+mm_is)'", "dkispp5x = 1.0046e+00",
                    "nf = '1.000*dknfpp5x'", "dknfpp5x = 1.0009e+00", "xti = '5.0*( 1+mm_is)'", "eg = 1.125",
                    "tref = 30", "var = 4.3", "dkbfpp5x = 1.1288e+00",
                    "bf = '16.603*dkbfpp5x*sw_nw_rs_mult**0.95*(1+mm_bf)'"]),
}


def hand_collector_current(card, veb, temp):
    kelvin, reference = temp + ZERO_C, card["tref"] + ZERO_C
    thermal = BOLTZMANN_OVER_Q * kelvin
    saturation = card["saturation"] * math.exp((kelvin / reference - 1) * card["gap"] / thermal
                                               + card["xti"] * math.log(kelvin / reference))
    charge = 1 / (1 - veb / card["var"])
    return saturation * math.exp(veb / (card["emission"] * thermal)) / charge


@pytest.mark.parametrize("emitter", list(CARDS))
def test_card_holds_the_figures_used(emitter):
    text = kit_bjt_models().read_text()
    device = pnp.device_name(emitter)
    found = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends {device}", text, re.MULTILINE | re.DOTALL)
    assert found, device
    for snippet in CARDS[emitter]["text"]:
        assert snippet in found.group(0), (device, snippet)


def test_collector_current_against_hand(tmp_path):
    lines = ["pnp collector current at one VEB", corners.header("tt", TEMP, False)]
    for index, emitter in enumerate(CARDS):
        built = pnp.draw(f"letra_pnp_{index}", emitter)
        (tmp_path / f"letra_pnp_{index}.spice").write_text(built.spice)
        lines += [f".include letra_pnp_{index}.spice",
                  f"x{index} c{index} b{index} e{index} letra_pnp_{index}",
                  f"ve{index} e{index} 0 {VEB}", f"vb{index} b{index} 0 0", f"vc{index} c{index} 0 0"]
    lines += [".control", "op"]
    lines += [f"print i(vc{index}) i(vb{index})" for index in range(len(CARDS))]
    lines += [".endc", ".end"]
    (tmp_path / "pnp.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    try:
        result = subprocess.run(["ngspice", "-b", "pnp.sp"], cwd=tmp_path, capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output

    for index, (emitter, card) in enumerate(CARDS.items()):
        collector = float(re.search(rf"^i\(vc{index}\) = (\S+)", output, re.MULTILINE).group(1))
        base = float(re.search(rf"^i\(vb{index}\) = (\S+)", output, re.MULTILINE).group(1))
        hand = hand_collector_current(card, VEB, TEMP)
        beta = collector / base
        print(f"emitter {emitter:g} um, VEB {VEB} V, tt {TEMP:g} C: IC {collector:.4e} A against {hand:.4e} A "
              f"by hand ({100 * (collector / hand - 1):+.2f} %), beta {beta:.2f}")
        # currents flow out of the collector and base into their sources
        assert collector == pytest.approx(hand, rel=0.03)
        assert 1 < beta < card["bf"]


# Second method for the group: E1 and E8 each take 1 uA, base and collector at 0 V, and the VEB
# difference from an ngspice operating point of the group's schematic is held against
# NF VT (ln 8 + ln(q1(VEB1) / q1(VEB8))), with NF and VAR from the cards above. Each of the eight
# carries an eighth of the current, where its beta is a little lower, which the 3 % allows.

GROUP_CURRENT = 1e-6


def test_group_veb_difference_against_hand(tmp_path):
    lines = ["pnp group VEB difference at equal emitter currents", corners.header("tt", TEMP, False)]
    for index, emitter in enumerate(CARDS):
        built = pnp.draw(f"letra_pnp_group_{index}", emitter, group="3x3")
        (tmp_path / f"letra_pnp_group_{index}.spice").write_text(built.spice)
        lines += [f".include letra_pnp_group_{index}.spice",
                  f"x{index} 0 0 unit{index} group{index} letra_pnp_group_{index}",
                  f"iu{index} 0 unit{index} {GROUP_CURRENT}", f"ig{index} 0 group{index} {GROUP_CURRENT}"]
    lines += [".control", "op"]
    lines += [f"print v(unit{index}) v(group{index})" for index in range(len(CARDS))]
    lines += [".endc", ".end"]
    (tmp_path / "group.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    try:
        result = subprocess.run(["ngspice", "-b", "group.sp"], cwd=tmp_path, capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output

    thermal = BOLTZMANN_OVER_Q * (TEMP + ZERO_C)
    for index, (emitter, card) in enumerate(CARDS.items()):
        unit = float(re.search(rf"^v\(unit{index}\) = (\S+)", output, re.MULTILINE).group(1))
        group = float(re.search(rf"^v\(group{index}\) = (\S+)", output, re.MULTILINE).group(1))
        charge = math.log((1 - unit / card["var"]) / (1 - group / card["var"]))
        hand = card["emission"] * thermal * (math.log(8) - charge)
        print(f"emitter {emitter:g} um group, {GROUP_CURRENT * 1e6:g} uA each, tt {TEMP:g} C: "
              f"VEB1 {unit:.4f} V, VEB8 {group:.4f} V, difference {1e3 * (unit - group):.2f} mV against "
              f"{1e3 * hand:.2f} mV by hand ({100 * ((unit - group) / hand - 1):+.2f} %), "
              f"VT ln 8 {1e3 * thermal * math.log(8):.2f} mV")
        assert unit - group == pytest.approx(hand, rel=0.03)
