# ============================================================================
# power.py  supply power from a current record
# ============================================================================

import numpy as np


class PowerError(ValueError):
    pass


def average_power(time, current, vdd, start, stop):
    """Mean power delivered by a supply from start to stop.

    ngspice gives a source's current flowing into its positive node, so a
    supply that delivers power shows a negative current.
    """
    if not start < stop:
        raise PowerError("the window is empty")
    if start < time[0] or stop > time[-1]:
        raise PowerError("the window lies outside the record")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.interp(window_time, time, current)
    charge = np.trapezoid(window_current, window_time)
    return -vdd * charge / (stop - start)
