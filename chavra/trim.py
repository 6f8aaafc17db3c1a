"""Signed offset trim plan, the current-sink form of the resistor trim in Koullias, Analog Comparator Design, section 4.2.4."""

import math
from dataclasses import dataclass


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Plan:
    bits: int
    gm: tuple[float, ...]
    step_max: float
    range_min: float
    unit_low: float
    unit_high: float
    feasible: bool
    message: str

    @property
    def units(self):
        return 2 ** self.bits - 1

    @property
    def unit(self):
        # Geometric middle of the window, so the step and the range keep the same ratio of margin
        return math.sqrt(self.unit_low * self.unit_high) if self.feasible else None

    @property
    def gm_low(self):
        return min(self.gm)

    @property
    def gm_high(self):
        return max(self.gm)

    @property
    def ratio_allowed(self):
        return self.units * self.step_max / self.range_min

    def step(self, gm):
        # Equation 4.27 in CMOS form: the input-referred shift of one unit is its current over the first-stage gm
        if not self.feasible:
            raise TrimError("step: no unit current, the plan is not feasible")
        return self.unit / gm

    def range(self, gm):
        return self.units * self.step(gm)

    def carry_error(self, unit_sigma: float) -> float:
        """One sigma of the step error at the worst binary carry (7 to 8 for 4 bits), at the lowest gm."""
        return carry_error(unit_sigma, self.step(self.gm_low), self.bits)

    def adjacent_error(self, unit_sigma: float) -> float:
        """One sigma of the step error between adjacent thermometer codes, at the lowest gm."""
        return adjacent_error(unit_sigma, self.step(self.gm_low))

    def half_sink_error(self, unit_sigma: float) -> float:
        """One sigma of the half sink's input-referred error, at the lowest gm."""
        return half_sink_error(unit_sigma, self.step(self.gm_low))

    def residual(self, unit_sigma: float, sigmas: float, limit: float, untrimmed_drift: float,
                 trim_drift: float, binary: bool = False) -> "Residual":
        """Residual after the search at the largest step, with the thermometer decoding or, for
        comparison, binary weighting of the same units."""
        step = self.step(self.gm_low)
        adjacent = self.carry_error(unit_sigma) if binary else self.adjacent_error(unit_sigma)
        return residual(step, adjacent, self.half_sink_error(unit_sigma), sigmas, limit, untrimmed_drift,
                        trim_drift)


# Step errors

def adjacent_error(unit_sigma: float, step: float) -> float:
    """One sigma of the error of a thermometer step, where exactly one unit switches."""
    unit_sigma = _number("unit sigma", unit_sigma, strict=False)
    step = _number("step", step)
    return unit_sigma * step


def carry_error(unit_sigma: float, step: float, bits: int) -> float:
    """One sigma of the error of the binary step from 2^(B-1) - 1 to 2^(B-1).

    That step turns 2^(B-1) - 1 units off and 2^(B-1) on, so every unit changes and its error is
    the root sum of all 2^B - 1 unit errors.
    """
    unit_sigma = _number("unit sigma", unit_sigma, strict=False)
    step = _number("step", step)
    bits = _whole("bits", bits)
    return math.sqrt(2 ** bits - 1) * unit_sigma * step


def half_sink_error(unit_sigma: float, step: float) -> float:
    """One sigma of the half sink's shift, input-referred, for a sink that moves the threshold by half a step.

    The half sink is two units in series. In weak inversion the stack carries A1 A2 / (A1 + A2),
    where A1 and A2 are the currents each device would carry alone, so each threshold shift enters
    with weight one half and the relative error is the unit's over sqrt(2).
    """
    unit_sigma = _number("unit sigma", unit_sigma, strict=False)
    step = _number("step", step)
    return unit_sigma / math.sqrt(2) * step / 2


# Residual budget

@dataclass(frozen=True)
class Residual:
    """Terms of the residual after the search (V). The random terms are already at the sigma count."""
    half_step: float
    half_sink: float
    adjacent: float
    limit: float
    untrimmed_drift: float
    trim_drift: float

    @property
    def static(self):
        return self.half_step + self.half_sink + self.adjacent

    @property
    def room(self):
        return self.limit - self.static

    @property
    def closes(self):
        return self.static <= self.limit

    @property
    def drift(self):
        return self.untrimmed_drift + self.trim_drift

    @property
    def total(self):
        return self.static + self.drift

    @property
    def closes_with_drift(self):
        return self.total <= self.limit


def residual(step: float, adjacent_sigma: float, half_sink_sigma: float, sigmas: float, limit: float,
             untrimmed_drift: float, trim_drift: float) -> Residual:
    """Residual budget from the largest step and the one-sigma errors (V): half the step, the half
    sink and the adjacent-code error at the sigma count, and the two drifts added in full."""
    step = _number("step", step)
    adjacent_sigma = _number("adjacent-code error", adjacent_sigma, strict=False)
    half_sink_sigma = _number("half sink error", half_sink_sigma, strict=False)
    sigmas = _number("sigma count", sigmas, strict=False)
    limit = _number("limit", limit)
    untrimmed_drift = _number("untrimmed drift", untrimmed_drift, strict=False)
    trim_drift = _number("trim drift", trim_drift, strict=False)
    return Residual(step / 2, sigmas * half_sink_sigma, sigmas * adjacent_sigma, limit,
                    untrimmed_drift, trim_drift)


def _number(name, value, minimum=0.0, strict=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"{name}: {value!r} is not a number")
    if value < minimum or (strict and value == minimum):
        raise TrimError(f"{name}: {value} must be {'above' if strict else 'at least'} {minimum}")
    return float(value)


def _whole(name, value, minimum=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < minimum:
        raise TrimError(f"{name}: {value!r} is not a whole number of at least {minimum}")
    return value


def plan(gm, bits: int, step_max: float, range_floor: float, offset_mean: float, offset_sigma: float,
         sigmas: float) -> Plan:
    """Trim plan over first-stage gm values (S), with voltages in V.

    The step must stay at or under step_max at the lowest gm, and the range must reach both
    range_floor and |offset_mean| + sigmas * offset_sigma at the highest gm.
    """
    bits = _whole("bits", bits)
    try:
        values = tuple(gm)
    except TypeError:
        raise TrimError(f"gm: {gm!r} is not a list of values") from None
    if not values:
        raise TrimError("gm: no values")
    values = tuple(_number(f"gm[{index}]", value) for index, value in enumerate(values))
    step_max = _number("step", step_max)
    range_floor = _number("range", range_floor)
    offset_mean = _number("offset mean", offset_mean, minimum=-math.inf)
    offset_sigma = _number("offset sigma", offset_sigma, strict=False)
    sigmas = _number("sigma count", sigmas, strict=False)

    units = 2 ** bits - 1
    range_min = max(range_floor, abs(offset_mean) + sigmas * offset_sigma)
    gm_low, gm_high = min(values), max(values)
    unit_high = step_max * gm_low
    unit_low = range_min * gm_high / units
    feasible = unit_low <= unit_high

    ratio = gm_high / gm_low
    allowed = units * step_max / range_min
    if feasible:
        message = (f"gm varies by {ratio:.3f}, within the {allowed:.3f} that a step of {step_max * 1e3:.2f} mV "
                   f"and a range of {range_min * 1e3:.2f} mV allow")
    else:
        message = (f"no unit current meets both aims: gm varies by {ratio:.3f} and the aims allow {allowed:.3f}. "
                   f"A step of {step_max * 1e3:.2f} mV at {gm_low * 1e6:.2f} uS needs a unit of at most "
                   f"{unit_high * 1e9:.2f} nA, a range of {range_min * 1e3:.2f} mV at {gm_high * 1e6:.2f} uS "
                   f"at least {unit_low * 1e9:.2f} nA")
    return Plan(bits, values, step_max, range_min, unit_low, unit_high, feasible, message)
