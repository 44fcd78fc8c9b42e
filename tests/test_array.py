import cmath
import math
from pathlib import Path

import pytest

from rotatingtap import array, ngspice
from rotatingtap.noise import UNIT

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
NOMINAL = [n / 12 for n in (1, 3, 4, 3, 1)]

# |H(fs/20)| of the nominal filter, from (1 + z^-1)^2 (1 + z^-1 + z^-2) / 12 by hand
OMEGA = math.pi / 10
NOMINAL_FS20 = 4 * math.cos(OMEGA / 2) ** 2 * (1 + 2 * math.cos(OMEGA)) / 12


def printed(values):
    return "\n".join(f"{name} = {value:.10e}" for name, value in values.items()) + "\n"


def deck_output(taps=(1, 3, 4, 3, 1), cf=12, cf_n=None, unit=150e-15):
    values = {}
    for side in "pn":
        values.update({f"c_tap{k}_{side}": n * unit for k, n in enumerate(taps)})
    values.update({"c_cf_p": cf * unit, "c_cf_n": (cf_n or cf) * unit, "c_input_p": 18e-15, "c_input_n": 20e-15})
    return values


def parasitic_output(tops=(10, 45, 62, 52, 11), input_ff=45.0, same=0.0, cross=0.14):
    values = {}
    for side in "pn":
        values.update({f"c_top{k}_{side}": value * 1e-15 for k, value in enumerate(tops)})
    values.update({"c_input_p": input_ff * 1e-15, "c_input_n": input_ff * 1e-15,
                   "c_bp_fop": same * 1e-15, "c_bn_fon": same * 1e-15,
                   "c_bp_fon": cross * 1e-15, "c_bn_fop": cross * 1e-15})
    return values


# KNOWN ANSWERS
def test_nominal_passband_is_minus_half_a_decibel():
    assert 20 * math.log10(abs(array.response(NOMINAL, array.PASSBAND))) == pytest.approx(-0.5033, abs=1e-4)
    assert abs(array.response(NOMINAL, array.PASSBAND)) == pytest.approx(NOMINAL_FS20, rel=1e-12)


def test_known_residual_gives_known_attenuation():
    epsilon = 1e-3
    weights = [NOMINAL[0] + epsilon] + NOMINAL[1:]
    passband = abs(NOMINAL_FS20 * cmath.exp(-2j * OMEGA) + epsilon) / (1 + epsilon)
    expected = 20 * math.log10(passband / (epsilon / (1 + epsilon)))
    assert array.atten_db(weights) == pytest.approx(expected, abs=1e-6)
    assert array.atten_db(weights) == pytest.approx(59.50, abs=0.01)


def test_doubled_weight_shows():
    weights = list(NOMINAL)
    weights[2] *= 2
    passband = (NOMINAL_FS20 + 1 / 3) / (4 / 3)
    assert array.atten_db(weights) == pytest.approx(20 * math.log10(passband / 0.25), abs=1e-6)
    assert array.atten_db(weights) == pytest.approx(11.67, abs=0.01)


def test_swapped_taps_show():
    swapped = [NOMINAL[0], NOMINAL[2], NOMINAL[1], NOMINAL[3], NOMINAL[4]]
    assert abs(array.stopband_ratio(swapped)) == pytest.approx(math.sqrt(3) / 12, rel=1e-12)
    assert array.atten_db(swapped) < 20


def test_nominal_weights_stay_finite_at_the_resolution():
    assert array.below_resolution(NOMINAL)
    assert array.atten_db(NOMINAL) == pytest.approx(20 * math.log10(NOMINAL_FS20 / array.RESOLUTION), abs=1e-6)


def test_weights_that_sum_to_zero_fail():
    with pytest.raises(ValueError, match="sum to zero"):
        array.atten_db([1, -1, 0, 0, 0])


def test_wrong_tap_count_fails():
    with pytest.raises(ValueError, match="4 weights"):
        array.atten_db(NOMINAL[:4])


# WEIGHTS FROM THE DECK OUTPUT
def test_weights_average_both_sides_in_either_order():
    one = array.weights(array.read_capacitances(printed(deck_output(cf=12, cf_n=24))))
    other = array.weights(array.read_capacitances(printed(deck_output(cf=24, cf_n=12))))
    assert one == pytest.approx([n / 16 for n in (1, 3, 4, 3, 1)], rel=1e-9)
    assert other == pytest.approx(one, rel=1e-12)


def test_dc_weight_of_nominal_array_is_one():
    caps = array.read_capacitances(printed(deck_output()))
    assert array.dc_weights(caps) == pytest.approx((1.0, 1.0), rel=1e-12)
    assert array.dc_weight(caps) == pytest.approx(1.0, rel=1e-12)


# Cf of each side in units, and the DC weight that must come out, from the side farther from 1.
DC_SIDES = [
    pytest.param(12.012, 11.994, 12 / 12.012, id="p-low"),
    pytest.param(11.994, 12.012, 12 / 12.012, id="n-low"),
    pytest.param(12.006, 11.985, 12 / 11.985, id="n-high"),
    pytest.param(11.985, 12.006, 12 / 11.985, id="p-high"),
]


@pytest.mark.parametrize("cf_p, cf_n, expected", DC_SIDES)
def test_dc_weight_is_the_worse_side(cf_p, cf_n, expected):
    caps = array.read_capacitances(printed(deck_output(cf=cf_p, cf_n=cf_n)))
    assert array.dc_weights(caps) == pytest.approx((12 / cf_p, 12 / cf_n), rel=1e-9)
    assert array.dc_weight(caps) == pytest.approx(expected, rel=1e-9)


def test_dc_weight_sums_taps_before_dividing():
    caps = array.read_capacitances(printed(deck_output(taps=(1, 3, 4, 3, 1.012))))
    assert array.dc_weight(caps) == pytest.approx(12.012 / 12, rel=1e-9)
    assert sum(array.weights(caps)) == pytest.approx(array.dc_weight(caps), rel=1e-12)


def test_deck_output_is_read_by_side():
    caps = array.read_capacitances(printed(deck_output()))
    assert caps.taps[2] == pytest.approx((600e-15, 600e-15))
    assert caps.input == pytest.approx((18e-15, 20e-15))


def test_empty_deck_output_fails():
    with pytest.raises(ValueError, match="empty"):
        array.read_capacitances("")


# MIRROR PAIRS
def test_mirrored_halves_show_no_asymmetry():
    assert array.asymmetry(array.read_parasitics(printed(parasitic_output())))[1] == 0.0


# Each case raises some figures by fF and names the pair that must come out worst, with its difference.
MISMATCHES = [
    pytest.param({"c_top2_p": 0.3, "c_bn_fop": 0.1}, "tap 2 top", 0.3, id="tap-p-larger"),
    pytest.param({"c_top2_n": 0.3, "c_bp_fon": 0.1}, "tap 2 top", 0.3, id="tap-n-larger"),
    pytest.param({"c_bp_fon": 2.0, "c_top4_n": 1.0}, "bp-fon against bn-fop", 2.0, id="cross-p-larger"),
    pytest.param({"c_bn_fop": 2.0, "c_top4_p": 1.0}, "bp-fon against bn-fop", 2.0, id="cross-n-larger"),
    pytest.param({"c_bp_fop": 0.6, "c_input_n": 0.2}, "bp-fop against bn-fon", 0.6, id="same-p-larger"),
    pytest.param({"c_input_p": 0.5}, "Cf top", 0.5, id="cf-p-larger"),
    pytest.param({"c_input_n": 0.5}, "Cf top", 0.5, id="cf-n-larger"),
]


@pytest.mark.parametrize("raised, pair, difference_ff", MISMATCHES)
def test_worst_pair_is_found_with_either_side_larger(raised, pair, difference_ff):
    values = parasitic_output()
    for name, step_ff in raised.items():
        values[name] += step_ff * 1e-15
    name, value = array.asymmetry(array.read_parasitics(printed(values)))
    assert name == pair
    assert value == pytest.approx(difference_ff * 1e-15, rel=1e-6)


def test_rounding_below_zero_reads_as_no_coupling():
    values = parasitic_output(same=0.0)
    values["c_bp_fop"] = -1.5e-32
    values["c_bn_fon"] = 1.5e-32
    assert array.asymmetry(array.read_parasitics(printed(values)))[1] < 1e-30


# SPOILED DECK OUTPUT
# Each reader with its deck output and the figure that the failure tests spoil.
READERS = [
    pytest.param(array.read_capacitances, deck_output, "c_tap1_n", id="capacitances"),
    pytest.param(array.read_parasitics, parasitic_output, "c_bn_fop", id="parasitics"),
]


@pytest.mark.parametrize("reader, output, name", READERS)
def test_missing_figure_fails(reader, output, name):
    values = output()
    del values[name]
    with pytest.raises(ValueError, match=f"no value for {name}"):
        reader(printed(values))


@pytest.mark.parametrize("reader, output, name", READERS)
def test_garbled_figure_fails(reader, output, name):
    text = printed(output()).replace(f"{name} = ", f"{name} = x")
    with pytest.raises(ValueError, match="not a number"):
        reader(text)


@pytest.mark.parametrize("reader, output, name", READERS)
def test_negative_figure_fails(reader, output, name):
    values = output()
    values[name] = -values[name] - 0.2e-15
    with pytest.raises(ValueError, match=name):
        reader(printed(values))


# DECK ON NETLISTS
def test_deck_keeps_its_title_first():
    text = array.standalone_deck("* title\nbody\n.end\n", "h.spice", "n.spice")
    assert text.splitlines() == ["* title", '.include "h.spice"', '.include "n.spice"', "body", ".end"]


def test_deck_on_schematic(tmp_path):
    caps = array.measure(CASES / "mim_plain.spice", ROOT / "cells" / "rt_array.spice", tmp_path)
    for tap, units in zip(caps.taps, (1, 3, 4, 3, 1)):
        assert tap == pytest.approx((units * UNIT, units * UNIT), rel=1e-5)
    assert caps.cf == pytest.approx((12 * UNIT, 12 * UNIT), rel=1e-5)
    assert caps.input == pytest.approx((18e-15, 18e-15), rel=1e-5)


def test_deck_on_extracted_stand_in(tmp_path):
    caps = array.measure(CASES / "mim_plain.spice", CASES / "rt_array_extracted.spice", tmp_path)
    assert caps.taps[0] == pytest.approx((UNIT + 0.3e-15, UNIT), rel=1e-5)
    assert caps.taps[2] == pytest.approx((4 * UNIT, 4 * UNIT), rel=1e-5)
    assert caps.cf == pytest.approx((12 * UNIT + 1.5e-15, 12 * UNIT), rel=1e-5)
    assert array.dc_weights(caps) == pytest.approx(((12 * UNIT + 0.3e-15) / (12 * UNIT + 1.5e-15), 1.0), rel=1e-5)
    dummy = 0.5e-15 * UNIT / (0.5e-15 + UNIT)
    assert caps.input == pytest.approx(((6.2 + 0.8 + 0.4) * 1e-15 + dummy, 6.6e-15), rel=1e-5)


def test_schematic_halves_are_mirrored(tmp_path):
    text = array.standalone_deck(array.DECK.read_text(), CASES / "mim_plain.spice", ROOT / "cells" / "rt_array.spice")
    parasitics = array.read_parasitics(ngspice.run(text, "array", tmp_path))
    assert array.asymmetry(parasitics)[1] == pytest.approx(0.0, abs=1e-21)


def test_stand_in_mismatch_is_read_by_pair(tmp_path):
    text = array.standalone_deck(array.DECK.read_text(), CASES / "mim_plain.spice", CASES / "rt_array_extracted.spice")
    parasitics = array.read_parasitics(ngspice.run(text, "array", tmp_path))
    assert parasitics.tops[2] == pytest.approx((0.4e-15, 0.0), abs=1e-21)
    assert parasitics.tops[1] == pytest.approx((0.0, 0.7e-15), abs=1e-21)
    assert parasitics.tops[0] == pytest.approx((0.0, 0.0), abs=1e-21)
    assert parasitics.cross_side == pytest.approx((0.0, 0.0), abs=1e-21)
    name, value = array.asymmetry(parasitics)
    assert name == "Cf top"
    assert value == pytest.approx(parasitics.input[0] - 6.6e-15, rel=1e-9)


def test_deck_on_netlist_without_array_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt rt_taps a b\nc1 a b 1p\n.ends\n")
    with pytest.raises(ngspice.SimulationError, match="ngspice"):
        array.measure(CASES / "mim_plain.spice", netlist, tmp_path)
