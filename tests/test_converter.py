# ============================================================================
# test_converter.py  transfer function and ramp capacitance
# ============================================================================

import pytest

from cdc import converter

CU = 0.235e-12
CH = 0.1175e-12


# ----------------------------------------------------------------------------
# Transfer function
# ----------------------------------------------------------------------------

def test_trim_and_feedback_in_units():
    assert converter.trim_capacitance(0, CU, CH) == pytest.approx(10 * CU)
    assert converter.trim_capacitance(31, CU, CH) == pytest.approx(41 * CU)
    assert converter.feedback_capacitance(CU, CH) == pytest.approx(8.5 * CU)


def test_ideal_mean_is_half_at_the_trim_point():
    ct = converter.trim_capacitance(12, CU, CH)
    assert converter.ideal_mean(ct, 12, CU, CH) == pytest.approx(0.5)


def test_ideal_mean_moves_a_quarter_for_one_feedback_capacitor():
    ct = converter.trim_capacitance(12, CU, CH)
    cfb = converter.feedback_capacitance(CU, CH)
    assert converter.ideal_mean(ct + cfb / 2, 12, CU, CH) == pytest.approx(0.75)
    assert converter.ideal_mean(ct - cfb / 2, 12, CU, CH) == pytest.approx(0.25)


def test_input_capacitance_adds_half_of_one_pad():
    assert converter.input_capacitance(16e-12, 16e-12, 1e-12) == pytest.approx(8.5e-12)
    assert converter.input_capacitance(4e-12, 12e-12, 0.0) == pytest.approx(3e-12)


def test_nearest_code_and_its_clipping():
    ct = converter.trim_capacitance(20, CU, CH)
    assert converter.nearest_code(ct + 0.4 * CU, 0.0, CU, CH) == 20
    assert converter.nearest_code(ct + 0.6 * CU, 0.0, CU, CH) == 21
    assert converter.nearest_code(ct, 0.9e-12, CU, CH) == 16
    assert converter.nearest_code(1e-12, 0.0, CU, CH) == 0
    assert converter.nearest_code(20e-12, 0.0, CU, CH) == 31


def test_dac_from_units_matches_the_unit_counts():
    dac = converter.Dac.from_units(CU, CH)
    for code in (0, 1, 12, 31):
        assert dac.trim(code) == pytest.approx(converter.trim_capacitance(code, CU, CH))
    assert dac.cfb == pytest.approx(converter.feedback_capacitance(CU, CH))
    assert dac.trim(12, th=False) == pytest.approx(dac.trim(12) - CH)
    assert dac.unit() == pytest.approx(CU)
    assert dac.top_plates() == pytest.approx(48 * CU + 3 * CH)


def test_dac_with_a_miswired_bit():
    # the search cell on bit 0 instead of th
    dac = converter.Dac(CU, CU, 8 * CU + CH, (CU + CH, 2 * CU, 4 * CU, 8 * CU, 16 * CU))
    assert dac.trim(1) - dac.trim(0) == pytest.approx(1.5 * CU)
    assert dac.trim(2) - dac.trim(1) == pytest.approx(0.5 * CU)
    assert dac.trim(5, th=False) == dac.trim(5)
    assert dac.nearest_code(dac.trim(6) + 0.4 * CU, 0.0) == 6
    assert dac.nearest_code(dac.trim(6) + 1.0 * CU, 0.0) == 7
    assert dac.ideal_mean(dac.trim(9) + dac.cfb / 2, 9) == pytest.approx(0.75)


@pytest.mark.parametrize("code", [-1, 32, 2.5])
def test_trim_refuses_a_code_off_the_dac(code):
    with pytest.raises(converter.ConverterError):
        converter.trim_capacitance(code, CU, CH)


def test_series_and_input_refuse_bad_values():
    with pytest.raises(converter.ConverterError):
        converter.series(0.0, 1e-12)
    with pytest.raises(converter.ConverterError):
        converter.input_capacitance(1e-12, 1e-12, -1e-15)


# ----------------------------------------------------------------------------
# Ramp capacitance
# ----------------------------------------------------------------------------

def test_ramp_capacitance_of_a_known_capacitor():
    # 1.1 pF ramped by 1.8 V in 1 us draws 1.98 uA into the capacitor
    assert converter.ramp_capacitance(-1.98e-6, 1e-6, 1.8) == pytest.approx(1.1e-12)
    assert converter.ramp_capacitance(-0.99e-6, 1e-6, 0.9) == pytest.approx(1.1e-12)


@pytest.mark.parametrize("current, duration, swing", [
    (1.98e-6, 1e-6, 1.8),            # sign swapped
    (-1.98e-6, 0.0, 1.8),            # no duration
    (-1.98e-6, 1e-6, 0.0),           # no swing
    (float("nan"), 1e-6, 1.8),       # garbled
])
def test_ramp_capacitance_refuses_bad_input(current, duration, swing):
    with pytest.raises(converter.ConverterError):
        converter.ramp_capacitance(current, duration, swing)
