"""Half-swing delay of n identical single-pole stages (Koullias, Analog Comparator Design, section 2.2.2)."""

import math
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq
from scipy.special import gammainc

STAGES = range(1, 11)
TOLERANCE = 0.001
ITERATIONS = 200


class CascadeError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    n: int
    delay: float

    @property
    def per_stage(self):
        return self.delay / self.n


def step_response(n: int, t: float) -> float:
    # Equation 2.21 is the regularised lower incomplete gamma function P(n, t)
    return float(gammainc(n, t))


def half_swing(n: int) -> float:
    """Time, in units of one stage's time constant, at which n stages reach half their final value."""
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise CascadeError(f"stage count {n!r} is not a whole number of at least 1")
    root, result = brentq(lambda t: step_response(n, t) - 0.5, 0.0, 2.0 * n,
                          xtol=1e-12, maxiter=ITERATIONS, full_output=True, disp=False)
    if not result.converged:
        raise CascadeError(f"n={n}: no root of P(n, t) = 0.5 within {ITERATIONS} iterations")
    return root


def delay_table(stages=STAGES) -> list[Row]:
    table = []
    for n in stages:
        delay = half_swing(n)
        table.append(Row(n, delay))
    return table


# Published table

def read_fixture(path: Path) -> dict[int, tuple[float, float]]:
    """Rows of Table 2.3 as printed, keyed by n, from a tab-separated file with '#' comment lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CascadeError(f"{path}: file: {error.strerror}") from None

    rows = {}
    header = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        if header is None:
            header = fields
            if header != ["n", "delay", "delay_per_stage"]:
                raise CascadeError(f"{path}: line {number}: header must be n, delay, delay_per_stage")
            continue
        if len(fields) != 3:
            raise CascadeError(f"{path}: line {number}: expected 3 fields, found {len(fields)}")
        try:
            n = int(fields[0])
            delay, per_stage = float(fields[1]), float(fields[2])
        except ValueError:
            raise CascadeError(f"{path}: line {number}: {line!r} is not a number row") from None
        if n in rows:
            raise CascadeError(f"{path}: line {number}: n={n} is listed twice")
        rows[n] = (delay, per_stage)

    if not rows:
        raise CascadeError(f"{path}: no rows")
    return rows


def check(table: list[Row], fixture: dict[int, tuple[float, float]]) -> list[str]:
    failures = []
    solved = {row.n: row for row in table}

    # One stage against ln 2
    if 1 not in solved:
        failures.append("cascade: n=1: not solved, so it cannot be held to ln 2")
    elif abs(solved[1].delay - math.log(2)) > 1e-9:
        failures.append(f"cascade: n=1: delay {solved[1].delay:.6f} is not ln 2 ({math.log(2):.6f})")

    # Table 2.3
    for n, (printed, printed_per_stage) in sorted(fixture.items()):
        if n not in solved:
            failures.append(f"cascade: n={n}: in Table 2.3 but not solved")
            continue
        row = solved[n]
        if abs(row.delay - printed) > TOLERANCE:
            failures.append(f"cascade: n={n}: delay {row.delay:.4f} against {printed:.3f} in Table 2.3, "
                            f"off by {row.delay - printed:+.4f}")
        if abs(row.per_stage - printed_per_stage) > TOLERANCE:
            failures.append(f"cascade: n={n}: delay per stage {row.per_stage:.4f} against "
                            f"{printed_per_stage:.3f} in Table 2.3, off by {row.per_stage - printed_per_stage:+.4f}")
    for n in sorted(set(solved) - set(fixture)):
        failures.append(f"cascade: n={n}: solved but not in Table 2.3")
    return failures
