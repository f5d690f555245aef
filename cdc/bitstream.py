# ============================================================================
# bitstream.py  reading BS and FRAME, mean and CoI2 decimation
# ============================================================================

import numpy as np


class BitstreamError(ValueError):
    pass


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, linearly interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_at(time, signal, instants, threshold):
    """Logic levels of signal at the given instants."""
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise BitstreamError("an instant lies outside the record")
    return (np.interp(instants, time, signal) > threshold).astype(int)


def sample_edges(time, clk, frame, vdd, count, ticks=4, conversion=1000):
    """The rising CLK edges at which a tester reads BS: the first edge where
    FRAME is high, then every fourth edge, count edges in all."""
    threshold = vdd / 2
    edges = rising_edges(time, clk, threshold)
    if len(edges) == 0:
        raise BitstreamError("the clock never rises")
    framed = np.nonzero(level_at(time, frame, edges, threshold))[0]
    if len(framed) == 0:
        raise BitstreamError("FRAME is never high at a rising clock edge")
    picks = framed[0] + ticks * np.arange(count)
    if picks[-1] >= len(edges):
        raise BitstreamError(f"the record holds fewer than {count} samples after FRAME")

    # FRAME again inside a conversion means that the sequencer restarted
    framed_picks = np.nonzero(level_at(time, frame, edges[picks], threshold))[0]
    stray = framed_picks[framed_picks % conversion != 0]
    if len(stray):
        raise BitstreamError(f"FRAME is high again at sample {stray[0]}")
    return edges[picks]


def read_bits(time, clk, frame, bs, vdd, count, ticks=4):
    """The bits that a tester reads at those edges, b[0] first."""
    return level_at(time, bs, sample_edges(time, clk, frame, vdd, count, ticks), vdd / 2)


def mean(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise BitstreamError("no bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise BitstreamError("a bit is neither 0 nor 1")
    return float(bits.mean())


def coi2(bits):
    """Second-order cascade-of-integrators result of one conversion, as a
    mean: bit k of N carries weight N - k, so the first bit weighs most."""
    bits = np.asarray(bits)
    mean(bits)
    count = bits.size
    weights = count - np.arange(count)
    return float(np.dot(weights, bits) / weights.sum())
