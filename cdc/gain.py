# ============================================================================
# gain.py  integrator DC gain from hold-phase samples
# ============================================================================

import numpy as np

from cdc import bitstream


class GainError(ValueError):
    pass


def falling_edges(time, signal, threshold):
    """Times at which signal crosses threshold downwards, linearly interpolated."""
    return bitstream.rising_edges(time, -signal, -threshold)


def reads_before_falls(time, phase, signals, vdd, count, lead):
    """Each signal lead seconds before the last count falling edges of phase.

    A read on the edge itself lands in the kick of the switches that the
    phase drives, so the reads are taken while the integrator still holds.
    """
    ends = falling_edges(time, phase, vdd / 2)
    if len(ends) < count:
        raise GainError(f"{len(ends)} falling edges of the phase, expected {count}")
    instants = ends[-count:] - lead
    if instants[0] < time[0]:
        raise GainError("the first read lies before the record")
    return [np.interp(instants, time, signal) for signal in signals]


def chord_gains(output, error):
    """Gain over the lower and the upper half of the output range.

    The reads are sorted by output and split into thirds. The gain of a chord
    is the change of the mean output over the change of the mean error from
    one third to the next, so offsets cancel and each chord spans about a
    third of the range that the loop visits.
    """
    output = np.asarray(output, dtype=float)
    error = np.asarray(error, dtype=float)
    if output.shape != error.shape or output.ndim != 1:
        raise GainError("output and error reads differ in shape")
    if len(output) < 6:
        raise GainError(f"{len(output)} reads, at least 6 needed")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(error))):
        raise GainError("a read is not a finite number")

    order = np.argsort(output)
    thirds = np.array_split(order, 3)
    mean_output = [output[part].mean() for part in thirds]
    mean_error = [error[part].mean() for part in thirds]

    gains = []
    for low, high in ((0, 1), (1, 2)):
        rise = mean_output[high] - mean_output[low]
        fall = mean_error[high] - mean_error[low]
        if rise <= 0:
            raise GainError("the reads span no output range")
        if fall == 0:
            raise GainError("the error does not move over a chord")
        gains.append(abs(rise / fall))
    return gains[0], gains[1]
