# ============================================================================
# converter.py  transfer function and measured capacitances
# ============================================================================

import math
from dataclasses import dataclass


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
TRIM_BITS = 5
CODES = 2 ** TRIM_BITS


def check_code(code):
    if not 0 <= code < CODES or int(code) != code:
        raise ConverterError(f"trim code {code} is not 0 to {CODES - 1}")


def trim_capacitance(code, cu, ch):
    """Ct = C0 + Cfb + n Cu."""
    check_code(code)
    return (OFFSET_UNITS + code) * cu + OFFSET_HALVES * ch


def feedback_capacitance(cu, ch):
    return FEEDBACK_UNITS * cu + FEEDBACK_HALVES * ch


# ----------------------------------------------------------------------------
# Capacitor network as the front end delivers it
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Dac:
    """One side's DAC as charge over VDD: C0 with th high and low, Cfb, and
    the capacitance that each trim bit adds, LSB first."""

    c0_high: float
    c0_low: float
    cfb: float
    bits: tuple

    @classmethod
    def from_values(cls, values):
        return cls(values["c0_high"], values["c0_low"], values["cfb"],
                   tuple(values[f"cbit{bit}"] for bit in range(TRIM_BITS)))

    @classmethod
    def from_units(cls, cu, ch):
        """The DAC that the unit counts give."""
        return cls(cu + ch, cu, feedback_capacitance(cu, ch), tuple(2 ** bit * cu for bit in range(TRIM_BITS)))

    def switched(self, code):
        """Capacitance of the trim bits set in code."""
        check_code(code)
        return sum(capacitance for bit, capacitance in enumerate(self.bits) if code >> bit & 1)

    def trim(self, code, th=True):
        """Ct = C0 + Cfb + the trim bits set in code."""
        return (self.c0_high if th else self.c0_low) + self.cfb + self.switched(code)

    def unit(self):
        """Mean step of the trim DAC over its range."""
        return sum(self.bits) / (CODES - 1)

    def top_plates(self):
        """Every plate on one side's tops with th high: C0, full trim and 2 Cfb."""
        return self.c0_high + sum(self.bits) + 2 * self.cfb

    def ideal_mean(self, cx_input, code):
        """mean(b) = 1/2 + (Cx' - Ct) / (2 Cfb)."""
        return 0.5 + (cx_input - self.trim(code)) / (2 * self.cfb)

    def nearest_code(self, cx_input, residual):
        """The code whose Ct lies nearest to Cx' - residual."""
        target = cx_input - residual
        return min(range(CODES), key=lambda code: abs(self.trim(code) - target))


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
