# ============================================================================
# test_model.py  real-number model against known answers
# ============================================================================

import math
import subprocess

import numpy as np
import pytest

from cdc import converter
from cdc import model as cdc_model

CASES = cdc_model.ROOT / "tests" / "cases"
TYPICAL = CASES / "model_typical.txt"
CODE = 12


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return cdc_model.compile_model(tmp_path_factory.mktemp("model"))


@pytest.fixture
def typical(binary, tmp_path):
    return cdc_model.Model(binary, tmp_path, cdc_model.read_parameters(TYPICAL))


def dc_run(model, residual, states=True):
    cx_input = cdc_model.centre_input(model.values, residual, CODE)
    stimulus = cdc_model.pair(cdc_model.electrode_for(cx_input, model.values["cp"]))
    return cx_input, model.run(stimulus, cdc_model.CONVERSION, trim=CODE, states=states)


def expected_noise_af(values, charge_rms):
    """CoI2 of white input charge: sqrt(sum w^2) / sum w of the per-sample rms.

    int1's settling and gain scale the noise and the feedback alike, so they
    do not appear.
    """
    weights = np.arange(1, cdc_model.CONVERSION + 1)
    return charge_rms / values["vdd"] * math.sqrt(np.sum(weights ** 2)) / np.sum(weights) * 1e18


# ----------------------------------------------------------------------------
# DC inputs, noise off
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("residual", [-0.7e-12, 0.0, 0.45e-12])
def test_dc_mean_matches_the_transfer_function(typical, residual):
    cx_input, record = dc_run(typical, residual, states=False)
    ideal = cdc_model.dac(typical.values).ideal_mean(cx_input, CODE)
    assert record.bits.mean() == pytest.approx(ideal, abs=1.5e-3)
    assert cdc_model.results(typical.values, record.bits)[0] == pytest.approx(residual, abs=30e-18)


@pytest.mark.parametrize("residual", [-0.7e-12, 0.45e-12])
def test_residue_takes_out_the_quantization_error(typical, residual):
    cx_input, record = dc_run(typical, residual)
    corrected = cdc_model.corrected_results(typical.values, record, cx_input, CODE)[0]
    assert corrected == pytest.approx(residual, abs=0.5e-18)


def test_result_sign_follows_the_input(typical):
    below = cdc_model.results(typical.values, dc_run(typical, -0.3e-12, states=False)[1].bits)[0]
    above = cdc_model.results(typical.values, dc_run(typical, 0.3e-12, states=False)[1].bits)[0]
    assert below < -0.25e-12 and above > 0.25e-12


def test_first_bit_is_the_fixed_decision(typical):
    record = dc_run(typical, 0.9e-12, states=False)[1]
    assert record.bits[0] == 0 and record.frames[0] == 1


def test_integrators_stay_in_the_window_at_mid_scale(typical):
    record = dc_run(typical, 0.0)[1]
    peaks = np.max(np.abs(record.states), axis=0)
    assert np.all(peaks < cdc_model.WINDOW)
    # the first feedback step alone is Cfb VDD / Cint per side
    step = cdc_model.feedback(typical.values) * typical.values["vdd"] / typical.values["cint"]
    assert peaks[0] > 0.9 * step


# ----------------------------------------------------------------------------
# Injected noise
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("source", ["noise_q", "ktc_q"])
def test_injected_noise_gives_the_coi2_rms(binary, tmp_path, source):
    charge_rms = 1e-15
    values = {**cdc_model.read_parameters(TYPICAL), "noise_q": 0.0, "ktc_q": 0.0, source: charge_rms}
    model = cdc_model.Model(binary, tmp_path, values)
    cx_input = cdc_model.centre_input(values, 0.1e-12, CODE)
    stimulus = cdc_model.pair(cdc_model.electrode_for(cx_input, values["cp"]), noise=True, seed=5)
    record = model.run(stimulus, 24 * cdc_model.CONVERSION, trim=CODE)
    measured = np.std(cdc_model.results(values, record.bits), ddof=1) * 1e18
    expected = expected_noise_af(values, charge_rms)
    assert expected == pytest.approx(20.3, rel=0.02)
    assert measured == pytest.approx(expected, rel=0.35)


def test_noise_off_repeats_exactly(typical):
    first = dc_run(typical, 0.2e-12, states=False)[1].bits
    second = dc_run(typical, 0.2e-12, states=False)[1].bits
    assert np.array_equal(first, second)


# ----------------------------------------------------------------------------
# Chopper
# ----------------------------------------------------------------------------

def test_ota_offset_is_chopped_out(typical):
    shifted = typical.variant("offset", ota_offset=3e-3)
    moved = []
    for model in (typical, shifted):
        cx_input, record = dc_run(model, 0.2e-12)
        moved.append(cdc_model.corrected_results(model.values, record, cx_input, CODE)[0])
    assert abs(moved[1] - moved[0]) < 1e-18


def test_offset_charge_as_input_would_show(typical):
    # the charge that 3 mV draws each sample, given as input capacitance
    # instead, must move the result in full
    cx_input = cdc_model.centre_input(typical.values, 0.2e-12, CODE)
    error = 1.5e-3 * (2 * (cx_input - typical.values["cp"] / 2) + typical.values["cp"]) / typical.values["vdd"]
    first = dc_run(typical, 0.2e-12)
    second = dc_run(typical, 0.2e-12 + error)
    values = [cdc_model.corrected_results(typical.values, record, cx, CODE)[0] for cx, record in (first, second)]
    assert values[1] - values[0] == pytest.approx(error, rel=0.01)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def vvp(binary, tmp_path, parameter_file, extra=()):
    stimulus = cdc_model.pair(8e-12).plusargs()
    return subprocess.run(["vvp", "-n", str(binary), f"+params={parameter_file}", f"+out={tmp_path / 'r.txt'}",
                           "+samples=10", "+trim=3", *stimulus, *extra], capture_output=True, text=True)


@pytest.mark.parametrize("name", ["model_missing.txt", "model_garbled.txt", "no_such_file.txt"])
def test_model_stops_on_a_bad_parameter_file(binary, tmp_path, name):
    result = vvp(binary, tmp_path, CASES / name)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_model_stops_on_an_unknown_or_repeated_parameter(binary, tmp_path):
    text = TYPICAL.read_text()
    for extra in ("kt 1.0\n", "cu 2.35e-13\n", "cbit3 1.88e-12\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text + extra)
        result = vvp(binary, tmp_path, bad)
        assert result.returncode != 0 and "FATAL" in result.stdout + result.stderr


def test_model_stops_without_its_stimulus(binary, tmp_path):
    stimulus = [word for word in cdc_model.pair(8e-12).plusargs() if not word.startswith("+cs2=")]
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={TYPICAL}", f"+out={tmp_path / 'r.txt'}",
                             "+samples=10", "+trim=3", *stimulus], capture_output=True, text=True)
    assert result.returncode != 0 and "cs2" in result.stdout + result.stderr


@pytest.mark.parametrize("name", ["model_missing.txt", "model_garbled.txt"])
def test_python_refuses_a_bad_parameter_file(name):
    with pytest.raises(cdc_model.ModelError):
        cdc_model.read_parameters(CASES / name)


def test_record_reader():
    record = cdc_model.read_record(CASES / "model_record_good.txt", 3, False)
    assert list(record.bits) == [0, 1, 1]
    for name in ("model_record_no_end.txt", "model_record_garbled.txt", "model_record_stray_frame.txt"):
        with pytest.raises(cdc_model.ModelError):
            cdc_model.read_record(CASES / name, 3, False)
    with pytest.raises(cdc_model.ModelError):
        cdc_model.read_record(CASES / "model_record_good.txt", 4, False)


def test_decibels_take_the_worst_phase():
    for errors in ([1e-18, 3e-18], [3e-18, 1e-18]):
        assert cdc_model.decibels(1.0, max(abs(error) for error in errors)) == pytest.approx(20 * math.log10(1 / 3e-18))


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fraction, step", [(0.3, 0), (0.7, 1)])
def test_search_ends_on_the_nearest_code(typical, fraction, step):
    dac = cdc_model.dac(typical.values)
    found = cdc_model.search(typical, dac.trim(15) + fraction * dac.unit())
    assert found == 15 + step


def test_search_runs_on_c0_low(typical):
    # with a search cell that th does not switch, the search truncates
    values = typical.values
    stuck = typical.variant("stuck", c0_low=values["c0_high"])
    dac = cdc_model.dac(values)
    assert cdc_model.search(stuck, dac.trim(15) + 0.7 * dac.unit()) == 15


# ----------------------------------------------------------------------------
# Measured DAC
# ----------------------------------------------------------------------------

def test_a_heavier_trim_bit_moves_only_the_codes_that_use_it(typical):
    heavy = typical.variant("heavy", cbit0=typical.values["cbit0"] + 0.2e-12)
    cfb = typical.values["cfb"]
    for code, moved in ((13, True), (12, False)):
        cx_input = cdc_model.centre_input(typical.values, 0.0, code)
        stimulus = cdc_model.pair(cdc_model.electrode_for(cx_input, typical.values["cp"]))
        means = [model.run(stimulus, cdc_model.CONVERSION, trim=code).bits.mean() for model in (typical, heavy)]
        assert means[1] - means[0] == pytest.approx(-0.2e-12 / (2 * cfb) if moved else 0.0, abs=3e-3)


def test_feedback_sets_the_full_scale(typical):
    wide = typical.variant("wide", cfb=2 * typical.values["cfb"])
    cx_input = cdc_model.centre_input(typical.values, 0.5e-12, CODE)
    stimulus = cdc_model.pair(cdc_model.electrode_for(cx_input, typical.values["cp"]))
    means = [model.run(stimulus, cdc_model.CONVERSION, trim=CODE).bits.mean() for model in (typical, wide)]
    # doubling Cfb adds Cfb to Ct as well, so the residual falls by Cfb
    expected = [0.5 + 0.5e-12 / (2 * typical.values["cfb"]),
                0.5 + (0.5e-12 - typical.values["cfb"]) / (4 * typical.values["cfb"])]
    assert means == pytest.approx(expected, abs=3e-3)


# ----------------------------------------------------------------------------
# Modulator bench inputs
# ----------------------------------------------------------------------------

def test_bench_inputs_give_their_ideal_means(typical):
    targets = [("4p", 4e-12, -0.9e-12), ("8p", 8e-12, 0.0), ("16p", 16e-12, 0.9e-12)]
    values = typical.values
    dac = cdc_model.dac(values)
    runs = [(name, cs, dac.nearest_code(converter.input_capacitance(cs, cdc_model.MISMATCH * cs, values["cp"]), target))
            for name, cs, target in targets]
    assert [code for _name, _cs, code in runs] == [5, 9, 23]
    means = cdc_model.dc_means(typical, runs, values["cp"])
    for code, measured, ideal in means.values():
        assert measured == pytest.approx(ideal, abs=0.01)
    assert means["4p"][1] < means["8p"][1] < means["16p"][1]
