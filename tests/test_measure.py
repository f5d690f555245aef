# ============================================================================
# test_measure.py  measurement code on records with known answers
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from cdc import bitstream, gain, power, records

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


# ----------------------------------------------------------------------------
# Integrator gain from hold-phase reads
# ----------------------------------------------------------------------------

def loop_reads(low_gain, high_gain, offset=2e-4):
    """Outputs that a loop visits, with a gain that steps at zero output."""
    output = np.array([0.31, -0.12, 0.05, -0.27, 0.22, -0.04, 0.14, -0.19, 0.27, -0.33])
    error = np.where(output < 0, -output / low_gain, -output / high_gain) + offset
    return output, error


@pytest.mark.parametrize("low, high", [(300.0, 3000.0), (3000.0, 300.0)])
def test_chord_gains_find_the_weak_half(low, high):
    output, error = loop_reads(low, high)
    lower, upper = gain.chord_gains(output, error)
    weaker = min(lower, upper)
    # the middle third straddles zero, so a chord mixes both gains a little
    assert min(low, high) * 0.9 < weaker < min(low, high) * 1.6
    assert max(lower, upper) > 3 * weaker


def test_chord_gains_ignore_offset_and_order():
    output, error = loop_reads(2000.0, 2000.0)
    reference = gain.chord_gains(output, error)
    order = np.random.default_rng(3).permutation(len(output))
    moved = gain.chord_gains(output[order], error[order] + 5e-3)
    assert moved == pytest.approx(reference, rel=1e-9)
    assert reference == pytest.approx((2000.0, 2000.0), rel=1e-9)


@pytest.mark.parametrize("change", [
    lambda output, error: (output[:5], error[:5]),
    lambda output, error: (output, error[:-1]),
    lambda output, error: (np.full_like(output, 0.1), error),
    lambda output, error: (output, np.full_like(error, 1e-4)),
    lambda output, error: (output, np.where(output > 0.3, np.nan, error)),
])
def test_chord_gains_reject_bad_reads(change):
    output, error = loop_reads(2000.0, 2000.0)
    with pytest.raises(gain.GainError):
        gain.chord_gains(*change(output, error))


def hold_record(samples=12, kick=5e-3):
    """ph1 high from tick 0.5 to tick 2 of each sample, an output that steps
    by sample in phase 2, and a kick on the output in the 10 ns after each
    phase 1 ends, as the switches that ph1d drives give it."""
    step = 1e-9
    start = 2e-6
    time = np.arange(0, start + samples * 1e-6 + 0.2e-6, step)
    position = (time - start) % 1e-6
    index = np.floor((time - start) / 1e-6)
    ph1 = np.where((position >= 125e-9) & (position < 500e-9), VDD, 0.0)
    output = np.where(index >= 0, 0.01 * index + np.where(position >= 625e-9, 0.005, 0.0), 0.0)
    output = output + np.where((position >= 500e-9) & (position < 510e-9), kick, 0.0)
    return time, ph1, output, -output / 1000


def test_reads_before_falls_take_the_last_edges_and_miss_the_kick():
    time, ph1, output, error = hold_record()
    read_output, read_error = gain.reads_before_falls(time, ph1, [output, error], VDD, 10, 20e-9)
    assert read_output == pytest.approx(0.01 * np.arange(2, 12), abs=1e-9)
    assert read_error == pytest.approx(-read_output / 1000)


def test_reads_on_the_edge_would_see_the_kick():
    time, ph1, output, error = hold_record()
    read_output, = gain.reads_before_falls(time, ph1, [output], VDD, 10, -2e-9)
    assert read_output - 0.01 * np.arange(2, 12) == pytest.approx(5e-3, abs=1e-9)


def test_reads_before_falls_fail_on_short_records():
    time, ph1, output, error = hold_record()
    with pytest.raises(gain.GainError):
        gain.reads_before_falls(time, ph1, [output], VDD, 30, 20e-9)
    with pytest.raises(gain.GainError):
        gain.reads_before_falls(time, np.zeros_like(ph1), [output], VDD, 1, 20e-9)


