# ============================================================================
# converter.py  transfer function and measured capacitances
# ============================================================================

import math


class ConverterError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Capacitor network in units
# ----------------------------------------------------------------------------

# Per side, in unit (Cu) and half-unit (Ch) cells: C0 + Cfb holds 9 Cu and
# 2 Ch, and Cfb is half of the 2 Cfb feedback plate of 16 Cu and 2 Ch.
OFFSET_UNITS = 9
OFFSET_HALVES = 2
FEEDBACK_UNITS = 8
FEEDBACK_HALVES = 1
CODES = 32


def trim_capacitance(code, cu, ch):
    """Ct = C0 + Cfb + n Cu."""
    if not 0 <= code < CODES or int(code) != code:
        raise ConverterError(f"trim code {code} is not 0 to {CODES - 1}")
    return (OFFSET_UNITS + code) * cu + OFFSET_HALVES * ch


def feedback_capacitance(cu, ch):
    return FEEDBACK_UNITS * cu + FEEDBACK_HALVES * ch


def series(cs1, cs2):
    """Series capacitance of the two electrodes through the floating target."""
    if cs1 <= 0 or cs2 <= 0:
        raise ConverterError("an electrode capacitance is not positive")
    return cs1 * cs2 / (cs1 + cs2)


def input_capacitance(cs1, cs2, cp):
    """Cx' = Cx + Cp/2, where Cp is the grounded capacitance of one electrode node."""
    if cp < 0:
        raise ConverterError("the electrode-node capacitance is negative")
    return series(cs1, cs2) + cp / 2


def ideal_mean(cx_input, code, cu, ch):
    """mean(b) = 1/2 + (Cx' - Ct) / (2 Cfb)."""
    return 0.5 + (cx_input - trim_capacitance(code, cu, ch)) / (2 * feedback_capacitance(cu, ch))


def nearest_code(cx_input, residual, cu, ch):
    """The code whose Ct lies nearest to Cx' - residual, clipped to the DAC."""
    exact = (cx_input - residual - OFFSET_UNITS * cu - OFFSET_HALVES * ch) / cu
    return min(CODES - 1, max(0, round(exact)))


# ----------------------------------------------------------------------------
# Capacitance from a linear ramp
# ----------------------------------------------------------------------------

def ramp_capacitance(mean_current, duration, swing):
    """Capacitance charged by a source that ramps by swing in duration.

    ngspice gives a source's current flowing into its positive node, so a
    source that charges a capacitor shows a negative mean current.
    """
    if duration <= 0 or swing == 0:
        raise ConverterError("the ramp has no duration or no swing")
    if not math.isfinite(mean_current):
        raise ConverterError("the mean current is not a finite number")
    capacitance = -mean_current * duration / swing
    if capacitance <= 0:
        raise ConverterError(f"the ramp gives a capacitance of {capacitance:g} F")
    return capacitance
