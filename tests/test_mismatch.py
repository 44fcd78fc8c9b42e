import math

import numpy as np
import pytest

from rotatingtap import array, mismatch

TAPS = (1, 3, 4, 3, 1)

# The two kit lines that the predictor reads, with the kit's values
MODELS_GLOBAL = ".param\n+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor Ca CBCM data\n+ sw_mm_cvpp = 9.000e-03\n"
CAP_NOM = ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)\n"
CAP_HIGH = CAP_NOM.replace("0.0}", "9.5e-08}")


@pytest.fixture
def kit(tmp_path):
    (tmp_path / "models_global.spice").write_text(MODELS_GLOBAL)
    (tmp_path / "parameters_cap_nom.spice").write_text(CAP_NOM)
    (tmp_path / "parameters_cap_high.spice").write_text(CAP_HIGH)
    return tmp_path


# UNIT SIGMA
def test_unit_sigma_worked_by_hand(kit):
    assert mismatch.read_matching(kit) == pytest.approx((4.7e-3, 0.15e-6))
    assert mismatch.unit_sigma(8.5, 8.5, kit) == pytest.approx(4.7e-3 / 8.65, rel=1e-12)
    assert mismatch.unit_sigma(8.5, 8.5, kit, "typ") == pytest.approx(5.4335e-4, rel=1e-4)
    assert mismatch.unit_sigma(8.5, 8.5, kit, "high") == pytest.approx(4.7e-3 / 8.745, rel=1e-12)


def test_unit_sigma_of_the_installed_kit():
    folder = mismatch.kit_folder()
    assert mismatch.read_matching(folder) == pytest.approx((4.7e-3, 0.15e-6))
    assert mismatch.unit_sigma(8.5, 8.5, folder) == pytest.approx(5.4335e-4, rel=1e-4)


def test_missing_matching_parameter_fails(kit):
    (kit / "models_global.spice").write_text(MODELS_GLOBAL.replace("sw_mm_cmim", "sw_mm_cmom"))
    with pytest.raises(ValueError, match="no sw_mm_cmim"):
        mismatch.unit_sigma(8.5, 8.5, kit)


def test_missing_widening_parameter_fails(kit):
    (kit / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n")
    with pytest.raises(ValueError, match="no sw_cap_mim_dw"):
        mismatch.unit_sigma(8.5, 8.5, kit)


def test_missing_kit_file_fails(kit):
    with pytest.raises(ValueError, match="parameters_cap_low.spice"):
        mismatch.unit_sigma(8.5, 8.5, kit, "low")


def test_unknown_capacitor_corner_fails(kit):
    with pytest.raises(ValueError, match="corner 'hot'"):
        mismatch.read_matching(kit, "hot")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT"):
        mismatch.kit_folder()


# PREDICTOR
def test_three_equal_taps_worked_by_hand():
    # Re: (1 + 1/4 + 1/4) / (2 * 9) = 1/12, Im: (0 + 3/4 + 3/4) / 18 = 1/12
    sigma_re, sigma_im = mismatch.residual_sigma((1, 1, 1), 1e-3)
    assert sigma_re == pytest.approx(1e-3 / math.sqrt(12), rel=1e-12)
    assert sigma_im == pytest.approx(1e-3 / math.sqrt(12), rel=1e-12)


def test_filter_taps_give_sigma_over_root_48():
    sigma_re, sigma_im = mismatch.residual_sigma(TAPS, 4.8e-3)
    assert (sigma_re, sigma_im) == pytest.approx((4.8e-3 / math.sqrt(48),) * 2, rel=1e-12)
    assert mismatch.mean_residual(TAPS, 4.8e-3) == pytest.approx(4.8e-3 * math.sqrt(math.pi / 96), rel=1e-12)


def test_factor_of_two_in_unit_sigma_shows():
    one = mismatch.residual_sigma(TAPS, 1e-3)
    two = mismatch.residual_sigma(TAPS, 2e-3)
    assert two == pytest.approx((2 * one[0], 2 * one[1]), rel=1e-12)


def test_factor_of_two_in_unit_count_shows():
    one = mismatch.residual_sigma(TAPS, 1e-3)
    double = mismatch.residual_sigma(tuple(2 * n for n in TAPS), 1e-3)
    single_side = mismatch.residual_sigma(TAPS, 1e-3, sides=1)
    assert double == pytest.approx((one[0] / math.sqrt(2), one[1] / math.sqrt(2)), rel=1e-12)
    assert single_side == pytest.approx((one[0] * math.sqrt(2), one[1] * math.sqrt(2)), rel=1e-12)
    assert mismatch.mean_residual(tuple(2 * n for n in TAPS), 1e-3) == pytest.approx(
        1e-3 * math.sqrt(math.pi / 192), rel=1e-12)


def test_counts_without_a_zero_have_no_mean_residual():
    with pytest.raises(ValueError, match="no zero at fs/3"):
        mismatch.mean_residual((1, 3, 4, 3, 2), 1e-3)


def test_bad_counts_fail():
    with pytest.raises(ValueError, match="positive"):
        mismatch.residual_sigma((1, 0, 4, 3, 1), 1e-3)


def test_predictor_agrees_with_drawn_units():
    """Each unit of each side drawn on its own, through the weights that the array bench computes."""
    generator = np.random.default_rng(7)
    sigma_unit, draws = 5e-3, 20000
    ratios = []
    for _ in range(draws):
        taps = tuple(tuple(float(np.sum(1 + sigma_unit * generator.standard_normal(n))) for _ in "pn") for n in TAPS)
        cf = tuple(float(np.sum(1 + sigma_unit * generator.standard_normal(12))) for _ in "pn")
        ratios.append(array.stopband_ratio(array.weights(array.Capacitances(taps, cf, (0.0, 0.0)))))
    ratios = np.array(ratios)
    predicted = sigma_unit / math.sqrt(48)
    assert np.std(ratios.real) == pytest.approx(predicted, rel=0.03)
    assert np.std(ratios.imag) == pytest.approx(predicted, rel=0.03)
    assert np.mean(np.abs(ratios)) == pytest.approx(mismatch.mean_residual(TAPS, sigma_unit), rel=0.03)
