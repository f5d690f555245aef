# ============================================================================
# test_model_params.py  model parameter arithmetic on known answers
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_params as mp
from cdc import converter, gain, records

CASES = Path(__file__).parent / "cases"
ISLAND = 30e-12
CINT = 25e-12


# ----------------------------------------------------------------------------
# int1 charge gain
# ----------------------------------------------------------------------------

def int1_steps(plates, ends, cint=CINT):
    plates, ends = np.array(plates, dtype=float), np.array(ends, dtype=float)
    return plates, ends, -ISLAND * (2 * plates - ends) / cint


def test_integrator_capacitance_known_answer():
    plates, ends, outputs = int1_steps([0.0413, 0.1667, -0.1667, 0.1335], [1e-4, 4e-4, -2e-4, 3e-4])
    assert mp.integrator_capacitance(ISLAND, plates, ends, outputs) == pytest.approx(CINT, rel=1e-9)


def test_integrator_capacitance_counts_the_end_error_as_lost_charge():
    plates, ends, outputs = int1_steps([0.1667, -0.1667], [0.03, -0.03])
    with_error = mp.integrator_capacitance(ISLAND, plates, ends, outputs)
    assert with_error == pytest.approx(CINT, rel=1e-9)
    assert mp.integrator_capacitance(ISLAND, plates, np.zeros(2), outputs) > 1.05 * CINT


def test_integrator_capacitance_rejects_a_step_of_the_wrong_sign():
    plates, ends, outputs = int1_steps([0.1, 0.1, -0.1], [0, 0, 0])
    outputs[1] = -outputs[1]
    with pytest.raises(mp.ParameterError):
        mp.integrator_capacitance(ISLAND, plates, ends, outputs)


def test_integrator_capacitance_rejects_a_step_off_the_fit():
    plates, ends, outputs = int1_steps([0.1, 0.1, -0.1], [0, 0, 0])
    outputs[2] *= 1.1
    with pytest.raises(mp.ParameterError):
        mp.integrator_capacitance(ISLAND, plates, ends, outputs)


@pytest.mark.parametrize("change", ["short", "nan", "island"])
def test_integrator_capacitance_rejects_bad_input(change):
    plates, ends, outputs = int1_steps([0.1, -0.1], [0, 0])
    island = ISLAND
    if change == "short":
        outputs = outputs[:1]
    elif change == "nan":
        ends[0] = math.nan
    else:
        island = 0.0
    with pytest.raises(mp.ParameterError):
        mp.integrator_capacitance(island, plates, ends, outputs)


# ----------------------------------------------------------------------------
# int1 settling, gain and offset
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_settling_fraction_takes_the_worse_step(errors):
    plates = np.array([0.1667, -0.1667])
    holds = np.array([2e-5, -1e-5])
    ends = holds + 2 * plates * np.array(errors)
    assert mp.settling_fraction(plates, ends, holds) == pytest.approx(3e-3, rel=1e-9)


def test_settling_fraction_rejects_a_step_of_no_size():
    with pytest.raises(mp.ParameterError):
        mp.settling_fraction([0.0, 0.1], [1e-4, 1e-4], [0, 0])


@pytest.mark.parametrize("gains", [(2e4, 3e4), (3e4, 2e4)])
def test_dc_gain_takes_the_lesser_chord(gains):
    outputs = np.array([-0.42, -0.21, -0.21, 0.0, 0.0, 0.0, 0.21, 0.21, 0.42])
    errors = np.where(outputs < 0, outputs / gains[0], outputs / gains[1])
    assert mp.dc_gain(outputs, errors) == pytest.approx(2e4, rel=1e-6)


def test_dc_gain_rejects_too_few_reads():
    with pytest.raises(gain.GainError):
        mp.dc_gain([0.1, 0.2, 0.3], [1e-5, 2e-5, 3e-5])


@pytest.mark.parametrize("offset", [75e-6, -75e-6])
def test_offset_at_zero_keeps_its_sign(offset):
    outputs = np.array([-0.42, -0.21, 0.0, 0.1, 0.42])
    assert mp.offset_at_zero(outputs, outputs / 3e4 + offset) == pytest.approx(offset, abs=1e-12)


def test_offset_at_zero_rejects_reads_at_one_output():
    with pytest.raises(mp.ParameterError):
        mp.offset_at_zero([0.1, 0.1, 0.1], [1e-5, 2e-5, 3e-5])


# ----------------------------------------------------------------------------
# int2 and the feedforward sum
# ----------------------------------------------------------------------------

def test_int2_gain_known_answer_with_an_offset():
    inputs = np.array([0.1] * 4 + [-0.1] * 4)
    holds = np.concatenate([[0.0], np.cumsum(0.2965 * inputs + 2e-4)])
    assert mp.int2_gain(inputs, holds) == pytest.approx(0.2965, rel=1e-9)


def test_int2_gain_keeps_the_sign():
    inputs = np.array([0.1] * 4 + [-0.1] * 4)
    holds = np.concatenate([[0.0], np.cumsum(-0.3 * inputs)])
    assert mp.int2_gain(inputs, holds) == pytest.approx(-0.3, rel=1e-9)


def test_int2_gain_rejects_reads_that_do_not_pair():
    with pytest.raises(mp.ParameterError):
        mp.int2_gain([0.1, 0.1, -0.1], [0.0, 0.03, 0.06])


def sum_reads(weight1, weight2):
    first = np.array([0.1] * 4 + [-0.1] * 4 + [0.0])
    second = np.concatenate([[0.0], np.cumsum(0.3 * first[:-1])])
    return first, second, weight1 * first + weight2 * second - 1e-4


@pytest.mark.parametrize("weights", [(0.365, 0.61), (0.61, 0.365)])
def test_sum_weights_known_answer_in_both_orders(weights):
    first, second, summed = sum_reads(*weights)
    assert mp.sum_weights(first, second, summed) == pytest.approx(weights, rel=1e-9)


def test_sum_weights_rejects_inputs_that_move_together():
    first = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    with pytest.raises(mp.ParameterError):
        mp.sum_weights(first, 0.3 * first, 0.4 * first)


# ----------------------------------------------------------------------------
# Trip point search
# ----------------------------------------------------------------------------

def test_search_trip_follows_the_decisions():
    assert mp.search_trip([1, 0, 0, 0, 0, 0, 0, 0], 8e-3) == pytest.approx(62.5e-6, abs=1e-12)
    assert mp.search_trip([0, 1, 1, 1, 1, 1, 1, 1], 8e-3) == pytest.approx(-62.5e-6, abs=1e-12)


def test_search_trip_rejects_a_decision_that_is_not_a_bit():
    with pytest.raises(mp.ParameterError):
        mp.search_trip([1, 0, 2], 8e-3)


# ----------------------------------------------------------------------------
# Noise and kT/C
# ----------------------------------------------------------------------------

def lorentzian_rms(low, high, density=20e-9, corner=3e6):
    return density * math.sqrt(corner * (math.atan(high / corner) - math.atan(low / corner)))


def test_integrated_noise_of_a_single_pole():
    spectrum = records.read(CASES / "noise_lorentzian.txt", ["density"])
    rms = mp.integrated_noise(spectrum["time"], spectrum["density"])
    assert rms == pytest.approx(lorentzian_rms(1e3, 1e11), rel=2e-3)


def test_integrated_noise_rejects_a_density_that_has_not_fallen():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(mp.ParameterError):
        mp.integrated_noise(frequency, np.full_like(frequency, 20e-9))


@pytest.mark.parametrize("change", ["negative", "falling", "short"])
def test_integrated_noise_rejects_bad_input(change):
    frequency = np.logspace(3, 11, 161)
    density = 20e-9 / np.sqrt(1 + (frequency / 3e6) ** 2)
    if change == "negative":
        density[5] = -density[5]
    elif change == "falling":
        frequency = frequency[::-1]
    else:
        frequency, density = frequency[:2], density[:2]
    with pytest.raises(mp.ParameterError):
        mp.integrated_noise(frequency, density)


def test_garbled_noise_record_fails():
    with pytest.raises(records.RecordError):
        records.read(CASES / "noise_garbled.txt", ["density"])


def test_ktc_charge_known_answer():
    assert mp.ktc_charge(29e-12, 27.0) == pytest.approx(2.4515e-16, rel=1e-4)
    assert mp.ktc_charge(29e-12, -40.0) < mp.ktc_charge(29e-12, 105.0)


def test_ktc_capacitance_counts_every_top_plate():
    dac = converter.Dac.from_units(0.235e-12, 0.116e-12)
    assert mp.ktc_capacitance(dac, 1.07e-12) == pytest.approx(
        16e-12 + 1.07e-12 + 48 * 0.235e-12 + 3 * 0.116e-12, rel=1e-12)


# ----------------------------------------------------------------------------
# Front-end DACs
# ----------------------------------------------------------------------------

CU = 0.235e-12


def test_dac_log_known_answer():
    sides = mp.dac_from_log(CASES / "dac_ideal.txt", 1.8)
    assert sides["a"]["c0_low"] == pytest.approx(CU, rel=1e-6)
    assert sides["a"]["c0_high"] == pytest.approx(1.5 * CU, rel=1e-6)
    assert sides["a"]["cfb"] == pytest.approx(8.5 * CU, rel=1e-6)
    assert [sides["a"][f"cbit{bit}"] for bit in range(5)] == pytest.approx([CU * 2 ** bit for bit in range(5)], rel=1e-6)
    # side b of the case carries a 7-unit bit 3 and a 16-unit feedback plate
    assert sides["b"]["cbit3"] == pytest.approx(7 * CU, rel=1e-6)
    assert sides["b"]["cfb"] == pytest.approx(8 * CU, rel=1e-6)
    assert mp.differential(sides)["cfb"] == pytest.approx(8.25 * CU, rel=1e-6)


def test_dac_log_missing_a_read_fails():
    with pytest.raises(records.RecordError):
        mp.dac_from_log(CASES / "dac_garbled.txt", 1.8)


def edges(moved, leak=0.0):
    """Rise and fall charges of every setting, in coulombs."""
    charges = []
    for name, _plate, _static in mp.DAC_SETTINGS:
        charges += [moved[name] * 1.8 + leak, -moved[name] * 1.8 + leak]
    return charges


MOVED = {"c0_low": CU, "c0_high": 1.5 * CU, "feedback": 17 * CU,
         **{f"cbit{bit}": 1.5 * CU + CU * 2 ** bit for bit in range(5)}}


def test_dac_capacitances_take_out_leakage_and_halve_the_plate():
    values = mp.dac_capacitances(edges(MOVED, leak=5e-16), 1.8)
    assert values["cfb"] == pytest.approx(8.5 * CU, rel=1e-9)
    assert values["cbit4"] == pytest.approx(16 * CU, rel=1e-9)
    assert values["c0_high"] - values["c0_low"] == pytest.approx(0.5 * CU, rel=1e-9)


def test_dac_capacitances_keep_the_sign_of_a_bit_that_moves_backwards():
    values = mp.dac_capacitances(edges({**MOVED, "cbit2": 1.5 * CU - 4 * CU}), 1.8)
    assert values["cbit2"] == pytest.approx(-4 * CU, rel=1e-9)


def test_dac_capacitances_read_a_dead_search_cell_as_zero():
    values = mp.dac_capacitances(edges({**MOVED, "c0_high": CU, "cbit0": 2.5 * CU}), 1.8)
    assert values["c0_high"] == pytest.approx(values["c0_low"])
    assert values["cbit0"] == pytest.approx(1.5 * CU)


@pytest.mark.parametrize("change", ["short", "return", "feedback", "supply"])
def test_dac_capacitances_reject_bad_input(change):
    charges, vdd = edges(MOVED), 1.8
    if change == "short":
        charges = charges[:-1]
    elif change == "return":
        charges[3] *= 0.9
    elif change == "feedback":
        charges[-2:] = [-value for value in charges[-2:]]
    else:
        vdd = 0.0
    with pytest.raises(mp.ParameterError):
        mp.dac_capacitances(charges, vdd)


def test_edge_charges_reject_an_edge_still_moving():
    reads = {f"qa_0_{kind}": value for kind, value in (("before", 0.0), ("early", 0.40), ("after", 0.42))}
    with pytest.raises(mp.ParameterError):
        mp.edge_charges(reads, "a", 1)
    reads["qa_0_early"] = 0.4199999
    assert mp.edge_charges(reads, "a", 1) == pytest.approx([0.42e-12])


def test_dac_schedule_reads_what_the_log_reader_asks_for():
    sources, reads, end = mp.dac_schedule(1.8)
    names = {line.split()[2] for line in reads.splitlines()}
    count = 2 * len(mp.DAC_SETTINGS)
    assert names == {f"q{side}_{index}_{kind}" for side in mp.DAC_SIDES for index in range(count)
                     for kind in ("before", "early", "after")}
    assert {line.split()[0] for line in sources.splitlines()} == {"Vp", "Vf", "Vth", "Vt0", "Vt1", "Vt2", "Vt3", "Vt4"}
    assert end == pytest.approx((1 + 3 * len(mp.DAC_SETTINGS)) * mp.DAC_STEP)


# ----------------------------------------------------------------------------
# Logs, header and netlist
# ----------------------------------------------------------------------------

def test_without_stops_takes_out_exactly_the_deck_stops():
    text = "run simulation interrupted\ndecision_0 = 1\nsimulation interrupted\ncheck = 0\n"
    assert "interrupted" not in mp.without_stops(text, 2)
    with pytest.raises(mp.ParameterError):
        mp.without_stops(text, 1)
    with pytest.raises(mp.ParameterError):
        mp.without_stops(text, 3)


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp -40\n.param vdd=1.62\n")
    assert mp.header_temperature(header) == -40.0
    header.write_text(".option seed=1\n.param vdd=1.62\n")
    with pytest.raises(mp.ParameterError):
        mp.header_temperature(header)


def test_cmfb_node_in_both_views(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt int1 VDD VSS sa sb\nX2 VDD xota_vcmfb xota_pb VDD pfet\n.ends\n")
    assert mp.cmfb_node(netlist) == "xdut.xota_vcmfb"
    netlist.write_text(".subckt int1 VDD VSS sa sb\nXOTA VDD VSS ga gb y1b y1a ph1 ota1\n.ends int1\n")
    assert mp.cmfb_node(netlist) == "xdut.xota.vcmfb"
    netlist.write_text(".subckt int2 VDD VSS\n.ends\n")
    with pytest.raises(mp.ParameterError):
        mp.cmfb_node(netlist)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    values = mp.read_parameters(CASES / "params_ideal.txt")
    assert values["k2"] == 0.3 and values["cint"] == 24.96e-12
    mp.write_parameters(tmp_path / "params.txt", values)
    assert mp.read_parameters(tmp_path / "params.txt") == values


def test_garbled_parameter_file_fails():
    with pytest.raises(mp.ParameterError):
        mp.read_parameters(CASES / "params_garbled.txt")


def test_parameter_file_with_a_name_missing_fails(tmp_path):
    values = mp.read_parameters(CASES / "params_ideal.txt")
    del values["noise_q"]
    with pytest.raises(mp.ParameterError):
        mp.write_parameters(tmp_path / "params.txt", values)
    text = (CASES / "params_ideal.txt").read_text().replace("noise_q", "noise_v")
    (tmp_path / "renamed.txt").write_text(text)
    with pytest.raises(mp.ParameterError):
        mp.read_parameters(tmp_path / "renamed.txt")
    with pytest.raises(mp.ParameterError):
        mp.read_parameters(tmp_path / "absent.txt")
