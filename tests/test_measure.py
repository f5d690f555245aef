# ============================================================================
# test_measure.py  measurement code on records with known answers
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from cdc import bitstream, power, records

CASES = Path(__file__).parent / "cases"
VDD = 1.8
TICK = 250e-9


# ----------------------------------------------------------------------------
# Synthetic tester record
# ----------------------------------------------------------------------------

def synthetic_record(bits, lead_samples=2, delay=2e-9, shift=0):
    """CLK, FRAME and BS as the converter drives them: BS and FRAME change a
    little after the CLK edge that starts tick 2, and hold for four ticks.
    shift moves BS by whole samples against FRAME."""
    step = 1e-9
    total = (lead_samples + len(bits) + 2) * 4 * TICK
    time = np.arange(0, total, step)
    clk = np.where((time % TICK) < TICK / 2, VDD, 0.0)
    frame = np.zeros_like(time)
    bs = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = ((lead_samples + index) * 4 + 2) * TICK + delay
        inside = (time >= start) & (time < start + 4 * TICK)
        if index == 0:
            frame[inside] = VDD
        source = index - shift
        if 0 <= source < len(bits):
            bs[inside] = VDD * bits[source]
    return time, clk, frame, bs


def pattern(count, seed=7):
    return np.random.default_rng(seed).integers(0, 2, count)


# ----------------------------------------------------------------------------
# Bits as a tester reads them
# ----------------------------------------------------------------------------

def test_read_bits_recovers_pattern_first_bit_first():
    bits = pattern(40)
    time, clk, frame, bs = synthetic_record(bits)
    read = bitstream.read_bits(time, clk, frame, bs, VDD, len(bits))
    assert list(read) == list(bits)


def test_read_bits_sees_a_one_sample_slip():
    bits = pattern(40)
    time, clk, frame, bs = synthetic_record(bits, shift=1)
    read = bitstream.read_bits(time, clk, frame, bs, VDD, len(bits) - 1)
    assert list(read) != list(bits[:-1])
    assert list(read[1:]) == list(bits[:-2])


def test_read_edges_are_one_sample_apart():
    time, clk, frame, _ = synthetic_record(pattern(10))
    edges = bitstream.sample_edges(time, clk, frame, VDD, 10)
    assert np.allclose(np.diff(edges), 4 * TICK, atol=2e-9)
    # first read is the edge that starts tick 3 of the framed sample
    assert edges[0] == pytest.approx((2 * 4 + 3) * TICK, abs=2e-9)


def test_read_bits_fails_without_frame():
    time, clk, frame, bs = synthetic_record(pattern(10))
    with pytest.raises(bitstream.BitstreamError):
        bitstream.read_bits(time, clk, np.zeros_like(frame), bs, VDD, 10)


def test_read_bits_fails_on_a_second_frame():
    time, clk, frame, bs = synthetic_record(pattern(10))
    again = (time >= time[np.argmax(frame > 0)] + 5 * 4 * TICK) & (time < time[np.argmax(frame > 0)] + 6 * 4 * TICK)
    frame = np.where(again, VDD, frame)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.read_bits(time, clk, frame, bs, VDD, 10)


def test_read_bits_fails_on_a_short_record():
    time, clk, frame, bs = synthetic_record(pattern(10))
    with pytest.raises(bitstream.BitstreamError):
        bitstream.read_bits(time, clk, frame, bs, VDD, 20)


def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert bitstream.rising_edges(time, signal, 0.25) == pytest.approx([1.25])


# ----------------------------------------------------------------------------
# Mean and CoI2
# ----------------------------------------------------------------------------

def test_mean_of_a_quarter():
    assert bitstream.mean([1, 0, 0, 0] * 25) == pytest.approx(0.25)


def test_mean_refuses_bad_bits():
    with pytest.raises(bitstream.BitstreamError):
        bitstream.mean([])
    with pytest.raises(bitstream.BitstreamError):
        bitstream.mean([0, 1, 2])


def test_coi2_weights_the_first_bit_most():
    first = np.zeros(1000, dtype=int)
    first[0] = 1
    last = np.zeros(1000, dtype=int)
    last[-1] = 1
    assert bitstream.coi2(first) == pytest.approx(1000 / 500500)
    assert bitstream.coi2(last) == pytest.approx(1 / 500500)


def test_coi2_of_a_constant_is_that_constant():
    assert bitstream.coi2(np.ones(1000, dtype=int)) == pytest.approx(1.0)
    assert bitstream.coi2([1, 0] * 500) == pytest.approx(250500 / 500500)


# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

def test_power_of_a_constant_current():
    time = np.linspace(0, 10e-6, 101)
    current = np.full_like(time, -1e-3)
    assert power.average_power(time, current, VDD, 2e-6, 8e-6) == pytest.approx(1.8e-3)


@pytest.mark.parametrize("early, late", [(-1e-3, -3e-3), (-3e-3, -1e-3)])
def test_power_takes_only_its_window(early, late):
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 5e-6, early, late)
    assert power.average_power(time, current, VDD, 6e-6, 9e-6) == pytest.approx(-late * VDD)
    assert power.average_power(time, current, VDD, 1e-6, 4e-6) == pytest.approx(-early * VDD)


def test_power_refuses_a_window_outside_the_record():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(power.PowerError):
        power.average_power(time, -np.ones_like(time), VDD, 5e-6, 11e-6)
    with pytest.raises(power.PowerError):
        power.average_power(time, -np.ones_like(time), VDD, 5e-6, 5e-6)


# ----------------------------------------------------------------------------
# Records and logs
# ----------------------------------------------------------------------------

def test_record_columns():
    record = records.read(CASES / "record_two_vectors.txt", ["ramp", "current"])
    assert record["ramp"][3] == pytest.approx(0.3)
    assert record["current"][0] == pytest.approx(-1e-3)
    assert record["time"][5] == pytest.approx(5e-9)


def test_record_refuses_missing_garbled_and_skewed_files():
    with pytest.raises(records.RecordError):
        records.read(CASES / "no_such_record.txt", ["ramp", "current"])
    with pytest.raises(records.RecordError):
        records.read(CASES / "record_garbled.txt", ["ramp", "current"])
    with pytest.raises(records.RecordError):
        records.read(CASES / "record_skewed_time.txt", ["ramp", "current"])
    with pytest.raises(records.RecordError):
        records.read(CASES / "record_two_vectors.txt", ["ramp"])


def test_logged_value():
    assert records.logged_value(CASES / "log_ideal.txt", "ideal_mean") == pytest.approx(0.519975)
    with pytest.raises(records.RecordError):
        records.logged_value(CASES / "log_ideal.txt", "mean_error")
    with pytest.raises(records.RecordError):
        records.logged_value(CASES / "log_garbled.txt", "ideal_mean")
    with pytest.raises(records.RecordError):
        records.logged_value(CASES / "no_such_log.txt", "ideal_mean")
