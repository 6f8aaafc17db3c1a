"""Input uncertainty window and bit precision (Koullias, Analog Comparator Design, sections 2.1.2 and 2.1.3)."""

import math
from dataclasses import dataclass


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Window:
    swing: float
    gain: float
    errors: dict[str, float]
    full_scale: float

    @property
    def gain_term(self):
        return self.swing / self.gain

    @property
    def error(self):
        # Equation 2.4 treats the error sources as independent, so their maxima add as a root sum of squares
        return math.sqrt(sum(value ** 2 for value in self.errors.values()))

    @property
    def half_width(self):
        # Equation 2.8, which gives half the window
        return self.gain_term + self.error

    @property
    def bits(self):
        # Equation 2.11 solved for N_c, as in equation 6.2
        return math.log2(self.full_scale / self.half_width) - 1.0


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{name}: {value!r} is not a number")
    if value <= 0:
        raise BudgetError(f"{name}: {value} must be above zero")
    return float(value)


def window(swing: float, gain: float, errors: dict[str, float], full_scale: float) -> Window:
    """Uncertainty window for an output swing (V), a gain (V/V), input errors (V) and a full-scale range (V)."""
    swing = _positive("output swing", swing)
    gain = _positive("gain", gain)
    full_scale = _positive("full-scale range", full_scale)
    if not isinstance(errors, dict):
        raise BudgetError(f"errors: {errors!r} is not a table of named errors")
    checked = {}
    for name, value in errors.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"{name}: {value!r} is not a number")
        if value < 0:
            raise BudgetError(f"{name}: {value} is negative, an error bound is a magnitude")
        checked[name] = float(value)

    result = Window(swing, gain, checked, full_scale)
    if result.half_width > full_scale / 2:
        raise BudgetError(f"window: half width {result.half_width:.4g} V is more than half the "
                          f"full-scale range of {full_scale:.4g} V, so no bit is resolved")
    return result


def gain_needed(swing: float, error: float, bits: float, full_scale: float) -> float:
    """Gain that holds the window to a bit precision, equation 2.12."""
    swing = _positive("output swing", swing)
    full_scale = _positive("full-scale range", full_scale)
    if isinstance(bits, bool) or not isinstance(bits, (int, float)) or not math.isfinite(bits) or bits < 0:
        raise BudgetError(f"bits: {bits!r} is not a number of at least 0")
    if isinstance(error, bool) or not isinstance(error, (int, float)) or not math.isfinite(error) or error < 0:
        raise BudgetError(f"error: {error!r} is not a magnitude")

    half_width = full_scale / 2.0 ** (bits + 1)
    if error >= half_width:
        raise BudgetError(f"error: {error:.4g} V fills the whole window of {half_width:.4g} V, "
                          f"so no gain reaches {bits} bits")
    return swing / (half_width - error)
