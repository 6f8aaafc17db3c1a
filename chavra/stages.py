"""Stage count of least delay at a fixed total current (Koullias, Analog Comparator Design, section 2.2.4)."""

import math
from dataclasses import dataclass

from chavra import cascade


class StagesError(Exception):
    pass


@dataclass(frozen=True)
class Choice:
    gain: float
    n: int
    delays: dict[int, float]
    estimate: float

    @property
    def delay(self):
        return self.delays[self.n]


def stage_constant(n: int, gain: float) -> float:
    """One stage's time constant in units of tau_no (C V_K / I_CC), equation 2.18.b."""
    return n * gain ** (1.0 / n)


def least(delays: dict[int, float]) -> int:
    """Stage count of the least delay. A tie goes to the fewer stages, which cost less area."""
    if not delays:
        raise StagesError("no stage counts to choose from")
    best = None
    for n, delay in delays.items():
        if best is None or delay < delays[best] or (delay == delays[best] and n < best):
            best = n
    return best


def optimum(gain: float, table: list[cascade.Row] | None = None) -> Choice:
    """Stage count of least delay for a total gain at fixed total current.

    Equation 2.28.b takes the chain delay as n times one stage's time constant. We use the
    solved half-swing delay of the cascade in its place, and the time constant of equation
    2.18.b, which grows with n (each stage gets I_CC/n) and with the stage gain gain^(1/n).
    Delays are in units of tau_no.
    """
    if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain):
        raise StagesError(f"gain {gain!r} is not a number")
    if gain <= 1.0:
        raise StagesError(f"gain {gain} must exceed 1")
    if table is None:
        table = cascade.delay_table()

    delays = {row.n: row.delay * stage_constant(row.n, gain) for row in table}
    return Choice(gain, least(delays), delays, math.log(gain) / 2.0)


def decibels_to_gain(decibels: float) -> float:
    return 10.0 ** (decibels / 20.0)
