import pytest

from letra import mismatch


@pytest.mark.parametrize("sampled, hand, ok", [
    (1.49, 1.0, True), (1.51, 1.0, False),
    (1.0, 1.49, True), (1.0, 1.51, False),
    (1.0, 1.0, True), (0.0, 1.0, False), (float("nan"), 1.0, False),
])
def test_judge_either_side_of_the_band(sampled, hand, ok):
    ratio, inside = mismatch.judge(sampled, hand)
    assert inside is ok
    if ok:
        assert ratio == pytest.approx(sampled / hand)


def test_coefficient_of_the_kit_and_a_missing_device(tmp_path):
    assert mismatch.coefficient("nfet_01v8") == pytest.approx(3.356e-3)
    models = tmp_path / "models_global.spice"
    models.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n")
    with pytest.raises(mismatch.MismatchError, match="no sw_mm_vth0 coefficient of pfet_01v8"):
        mismatch.coefficient("pfet_01v8", models)
    with pytest.raises(mismatch.MismatchError, match="cannot read"):
        mismatch.coefficient("pfet_01v8", tmp_path / "nothing.spice")


def test_native_device_takes_the_native_coefficient(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3e-03\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = 5e-03\n")
    assert mismatch.coefficient("nfet_05v0_nvt", models) == pytest.approx(5e-3)
    assert mismatch.coefficient("nfet_01v8", models) == pytest.approx(3e-3)


def test_failed_ngspice_run_is_an_error(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="ngspice failed"):
        mismatch.run_ngspice(tmp_path, "broken", "broken deck\nq1 a b c nosuchmodel\n.end\n")
    assert (tmp_path / "broken.log").is_file()


def test_missing_cell_fails_extraction():
    with pytest.raises(mismatch.MismatchError, match="signoff extract"):
        mismatch.extract("signoff/primitives.toml", ["letra_no_such_cell"])
