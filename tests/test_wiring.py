import math
from pathlib import Path

import pytest

from letra import rules, wiring
from letra.cells import mos_array, ringed_array
from letra.layout import DrawError

CASES = Path(__file__).parent / "cases" / "wiring_model"
RUN = CASES / "run"


def extracted(cell):
    """Worst loss of a cell over the corners of the committed primitives run."""
    worst = 0.0
    for corner in wiring.CORNERS:
        lines = (RUN / "spec" / "mos" / corner / "run.log").read_text().splitlines()
        index = next(i for i, line in enumerate(lines) if line.startswith(f"{cell}: "))
        name, value = lines[index + 1].split(" = ")
        assert name == "wiring_loss_pct"
        worst = max(worst, float(value))
    return worst


# model against extraction

def test_prediction_is_within_a_factor_of_one_and_a_half_of_the_extracted_loss():
    # letra_mos_nfet_01v8_w2745_l2370_5x3 as the chooser drew it in that run
    straps = wiring.Straps(4, 2.745)
    predicted, corner = wiring.worst(wiring.predict("nfet_01v8", 2.745, 2.37, 5, 3, straps))
    measured = extracted("letra_mos_nfet_01v8_w2745_l2370_5x3")
    assert corner == "ff"
    assert measured / 1.5 <= predicted <= measured * 1.5


def test_stripe_resistance_is_sheet_times_squares():
    # 0.125 ohm/sq met1, 0.5 um wide and 10 um long: 20 squares
    assert wiring._line(wiring.SHEET["met1"], 0.5, 10) == pytest.approx(2.5)


def test_strap_collecting_two_currents_matches_the_hand_sum():
    # 1 A at 2 um and 1 A at 4 um from the sink on a 1 um wide met2 strap: the outer 2 um carry 1 A
    # and the inner 2 um carry 2 A, so the power is 0.25 * 1 + 0.25 * 4 = 1.25 W for 2 A, 0.3125 ohm
    assert wiring._collect([2, 4], [1, 1], 0, 0.125, 1.0) == pytest.approx(1.25 / 4)


def test_currents_on_either_side_of_the_sink_share_no_segment():
    # 1 um from the sink on each side: two 0.125 ohm segments at 1 A each, 0.25 W for 2 A
    assert wiring._collect([-1, 1], [1, 1], 0, 0.125, 1.0) == pytest.approx(0.25 / 4)


def test_channel_resistance_takes_a_probed_point_as_it_is():
    table = {("tt", "nfet_01v8"): {(1.0, 0.15): 800.0, (1.0, 0.3): 1600.0, (2.0, 0.15): 400.0, (2.0, 0.3): 800.0}}
    assert wiring.channel_resistance("nfet_01v8", 1.0, 0.15, "tt", table) == pytest.approx(800)
    between = wiring.channel_resistance("nfet_01v8", 1.0, 0.2, "tt", table)
    assert 800 < between < 1600
    # past the longest probed l it grows as l
    assert wiring.channel_resistance("nfet_01v8", 1.0, 0.6, "tt", table) == pytest.approx(3200)


# worst corner and chooser

def test_worst_takes_the_greatest_loss_in_either_order():
    assert wiring.worst({"tt": 1.0, "ff": 2.0}) == (2.0, "ff")
    assert wiring.worst({"tt": 2.0, "ff": 1.0}) == (2.0, "tt")
    with pytest.raises(wiring.WiringError):
        wiring.worst({})


def test_chooser_keeps_one_column_where_one_is_enough():
    # long thick pfet: high channel resistance, so the least straps meet the target
    choice, met = wiring.choose("pfet_g5v0d10v5", 1.0, 4.0)
    assert met and choice.straps.contact_columns == 1 and not choice.straps.met3
    assert choice.loss <= wiring.TARGET


def test_chooser_adds_columns_where_one_is_not_enough():
    least = wiring.predict("nfet_01v8", 2.0, 1.3, 4, 2, wiring.Straps(1, 2.0))
    assert wiring.worst(least)[0] > wiring.TARGET
    choice, met = wiring.choose("nfet_01v8", 2.0, 1.3, 4, 2)
    assert met and choice.straps.contact_columns > 1
    assert choice.loss < wiring.worst(least)[0]


def test_prediction_just_over_the_limit_is_doubtful_not_unreachable():
    chosen, note = mos_array.straps("nfet_01v8", 0.42, 0.15)
    assert note.startswith("doubtful: chosen ")
    assert "over 5 % but within the model's error" in note


def test_out_of_reach_takes_the_least_area_near_the_best_loss(monkeypatch):
    size = ("nfet_01v8", 2.0, 0.3, 4, 2)
    taken, met = wiring.choose(*size, met3=False)
    assert not met
    monkeypatch.setattr(wiring, "SPARE", 0.0)
    monkeypatch.setattr(wiring, "SPARE_SHARE", 0.0)
    lowest, _ = wiring.choose(*size, met3=False)
    # 9.83 % in 225 um2 against the lowest 9.52 % in 345 um2
    assert lowest.loss < taken.loss <= lowest.loss + max(0.25, 0.05 * lowest.loss)
    assert taken.area < lowest.area


def test_size_that_no_choice_brings_under_the_limit_is_reported_unreachable():
    built = mos_array.draw("letra_test", "nfet_01v8", 4.0, 0.15, fingers=6, rows=2)
    note = built.notes[0]
    assert note.startswith("unreachable: no choice meets 5 %")
    # drawn with the best choice, never the default of one column
    assert "8 column(s)" in note
    assert "* 8 licon column(s)" in built.spice
    assert "unreachable" in built.spice


def test_hand_contacts_over_the_limit_are_built_with_a_warning():
    built = mos_array.draw("letra_test", "nfet_01v8", 1.0, 0.15, fingers=4, contact_columns=1, sd_height=1.0)
    assert built.notes[0].startswith("warning: contacts given by hand over 5 % with the least straps, straps "
                                     "chosen (1 column(s), sd_height 1 um")
    assert built.notes[0].endswith("is over 5 %")
    assert built.drawing.bbox().width() > 0


def test_hand_contacts_under_the_limit_keep_the_least_straps():
    chosen, note = mos_array.straps("nfet_01v8", 2.0, 1.3, 4, 2, contact_columns=5)
    assert chosen == wiring.Straps(5, 2.0)
    assert note.startswith("marginal: contacts given by hand (5 column(s), sd_height 2 um, bus least, spine 1 um)")


def test_contact_setting_left_out_keeps_its_default_and_the_straps_are_chosen():
    # one column on 2/1.3 nfet_01v8 is over the limit, so only the straps are chosen for it
    chosen, note = mos_array.straps("nfet_01v8", 2.0, 1.3, 4, 2, sd_height=3.0)
    assert (chosen.sd_height, chosen.contact_columns) == (3.0, 1)
    assert "straps chosen" in note


def test_hand_contacts_stay_and_only_the_straps_are_chosen():
    choice, _ = wiring.choose("nfet_g5v0d10v5", 1.0, 0.5, 8, 4, contact_columns=2, sd_height=1.72)
    assert (choice.straps.contact_columns, choice.straps.sd_height) == (2, 1.72)
    least = wiring.worst(wiring.predict("nfet_g5v0d10v5", 1.0, 0.5, 8, 4, wiring.Straps(2, 1.72)))[0]
    assert choice.loss < least


def test_prediction_between_target_and_limit_is_marginal():
    # one 0.42/0.15 pfet_01v8 finger with the contacts of letra_mos_pfet_01v8_min
    chosen, note = mos_array.straps("pfet_01v8", 0.42, 0.15, contact_columns=2, sd_height=1.02)
    loss = wiring.worst(wiring.predict("pfet_01v8", 0.42, 0.15, 1, 1, chosen))[0]
    assert wiring.TARGET < loss <= wiring.LIMIT
    assert note.startswith("marginal: contacts given by hand (2 column(s), sd_height 1.02 um")
    assert "under 5 % by less than the model's error" in note


@pytest.mark.parametrize("loss, verdict", [(3.25, "met"), (3.26, "marginal"), (5.0, "marginal"), (5.01, "doubtful"),
                                           (7.8, "doubtful"), (7.81, "unreachable")])
def test_verdict_at_each_edge(loss, verdict):
    assert wiring.verdict(loss) == verdict


def test_met3_false_keeps_met3_out_of_a_size_that_takes_it():
    size = ("nfet_05v0_nvt", 1.0, 0.9, 32, 8)
    chosen, _ = mos_array.straps(*size)
    assert chosen.met3
    kept, note = mos_array.straps(*size, met3=False)
    assert not kept.met3 and "met3" not in note
    with pytest.raises(DrawError, match="met3 'no' is not true or false"):
        mos_array.straps(*size, met3="no")


def test_ringed_array_reports_its_choice():
    built = ringed_array.draw("letra_test", "pfet_g5v0d10v5", 1.0, 4.0)
    assert built.notes[0].startswith("chosen 1 column(s)")


# inputs

def test_garbled_channel_table_fails(tmp_path):
    path = tmp_path / "channel.toml"
    path.write_text("[tt]\npoints = [[\"nfet_01v8\", 1, 0.15]]\n[ss]\npoints = []\n[ff]\npoints = []\n")
    with pytest.raises(wiring.WiringError, match="is not \\[device, w, l, ohm\\]"):
        wiring.channel_table(path)
    path.write_text("[tt\n")
    with pytest.raises(wiring.WiringError, match="channel.toml"):
        wiring.channel_table(path)


def test_missing_channel_table_or_corner_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="nothing.toml"):
        wiring.channel_table(tmp_path / "nothing.toml")
    path = tmp_path / "channel.toml"
    path.write_text("[tt]\npoints = [[\"nfet_01v8\", 1, 0.15, 800]]\n")
    with pytest.raises(wiring.WiringError, match="no points for corner ss"):
        wiring.channel_table(path)


def test_channel_resistance_that_is_not_positive_fails(tmp_path):
    path = tmp_path / "channel.toml"
    body = "points = [[\"nfet_01v8\", 1, 0.15, {}]]\n"
    path.write_text("[tt]\n" + body.format(0) + "[ss]\n" + body.format(1) + "[ff]\n" + body.format(1))
    with pytest.raises(wiring.WiringError, match="no positive resistance"):
        wiring.channel_table(path)


@pytest.mark.parametrize("options, message", [
    (dict(bus=4.005), "bus 4.005 um is outside 0.32 to 4 um"),
    (dict(bus=0.315), "bus 0.315 um is outside 0.32 to 4 um"),
    (dict(bus=0.365, met3=True), "bus 0.365 um is outside 0.37 to 4 um"),
    (dict(bus=-1.0), "bus -1.0 um is outside"),
    (dict(spine=0.995), "spine 0.995 um is outside 1 to 4 um"),
    (dict(spine=4.005), "spine 4.005 um is outside 1 to 4 um"),
    (dict(met3="yes"), "met3 'yes' is not true or false"),
    (dict(bus=1.001), "off the 0.005 um grid"),
])
def test_straps_outside_their_range_are_refused(options, message):
    with pytest.raises(DrawError, match=message):
        mos_array.check_straps(**options)


def test_straps_at_their_range_ends_are_taken():
    assert mos_array.check_straps(bus=4.0, spine=4.0, met3=True) == (4.0, 4.0, True)
    assert mos_array.check_straps(bus=0.37, met3=True) == (0.37, 1.0, True)
    assert mos_array.check_straps(bus=0.32) == (0.32, 1.0, False)
    assert mos_array.check_straps(bus=None, spine=1.0) == (None, 1.0, False)


def test_straps_given_whole_exclude_contacts_given_apart():
    with pytest.raises(DrawError, match="given whole"):
        mos_array.draw("letra_test", "nfet_01v8", 1.0, 0.15, contact_columns=2, straps_given=wiring.Straps(2, 1.0))
    with pytest.raises(DrawError, match="not a letra.wiring.Straps"):
        mos_array.draw("letra_test", "nfet_01v8", 1.0, 0.15, straps_given=dict(contact_columns=2))


# met3 over buses and spines

def test_met3_follows_every_bus_and_spine_with_via2_clear_of_the_spines():
    straps = wiring.Straps(2, 1.0, None, 2.0, True)
    built = mos_array.draw("letra_test", "nfet_01v8", 1.0, 0.15, fingers=4, rows=2, straps_given=straps)
    met2, met3, via2 = (built.drawing.region(name) for name in ("met2", "met3", "via2"))
    assert (met3 ^ met2).is_empty()
    assert (via2 - met2).is_empty()
    # via2 keeps 0.085 um inside both metals, and its squares keep via2.2 apart
    grown = met3.sized(-int(round(mos_array.VIA2_ENCLOSURE / rules.DBU)))
    assert (via2 - grown).is_empty()
    merged = via2.merged()
    assert merged.count() == via2.count()
    assert merged.space_check(int(round(rules.rule("via2.2") / rules.DBU))).count() == 0
    for polygon in merged.each():
        box = polygon.bbox()
        assert math.isclose(box.width() * rules.DBU, 0.2) and math.isclose(box.height() * rules.DBU, 0.2)


def test_channel_table_agrees_with_the_reference_device_of_the_mos_bench():
    # The bench's reference is the kit device repeated fingers x rows times at the same VDS, so its
    # current is VDS over the table's resistance of one finger, times 15.
    for corner in wiring.CORNERS:
        lines = (RUN / "spec" / "mos" / corner / "run.log").read_text().splitlines()
        line = next(line for line in lines if line.startswith("letra_mos_nfet_01v8_w2745_l2370_5x3: "))
        reference = float(line.split("iref ")[1].split(" A")[0])
        table = wiring.channel_resistance("nfet_01v8", 2.745, 2.37, corner)
        assert wiring.VDS * 15 / table == pytest.approx(reference, rel=0.1)


@pytest.mark.xfail(reason="listed miss letra:test:wiring_model_order_least: the model puts 8 columns and "
                          "sd_height 2.22 ahead of 4 columns and 1.74 on one 0.42/0.15 nfet_01v8 finger, "
                          "where extraction gives 5.26 % against 4.47 %", strict=True)
def test_model_orders_two_contact_choices_of_one_finger_as_extraction_does():
    size = ("nfet_01v8", 0.42, 0.15, 1, 1)
    hand = wiring.worst(wiring.predict(*size, wiring.Straps(4, 1.74)))[0]
    chosen = wiring.worst(wiring.predict(*size, wiring.Straps(8, 2.22)))[0]
    # extraction in signoff run signoff/primitives.toml: letra_mos_nfet_01v8_min 4.47 %, _least 5.26 %
    assert hand < chosen


def test_chooser_looks_past_a_first_step_that_costs_loss():
    # a first widening step of 0.36 um moves the columns away from the gate before it holds a
    # further row of cuts, so a search that stopped there called this size unreachable at 5.02 %
    choice, met = wiring.choose("pfet_01v8", 5.0, 0.3, 8, 2)
    assert met and choice.straps.sd_height > 5.36
