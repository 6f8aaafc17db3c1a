"""Inputs, checks and printed tables of chavra plan."""

import math
from dataclasses import dataclass
from pathlib import Path

from chavra import budget, cascade, design, stages, trim

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "koullias-1990-table-2.3.tsv"
TABLES = ROOT / "data" / "gmid"

# Bias for a table lookup: drain-source voltage of the pairs and the trim units, and the NMOS tail voltage
TABLE_VDS = 0.3
NMOS_TAIL_VSB = 0.1


class PlanError(Exception):
    pass


# Input files

def read_toml(path: Path) -> dict:
    return design.read_toml(path, PlanError)


def number(data: dict, key: str, path: Path, minimum=None, above=None, integer=False, prefix=""):
    table = data
    for part in key.split(".")[:-1]:
        table = table.get(part)
        if not isinstance(table, dict):
            raise PlanError(f"{path}: {prefix}{key}: missing")
    name = key.split(".")[-1]
    key = prefix + key
    if name not in table:
        raise PlanError(f"{path}: {key}: missing")
    value = table[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlanError(f"{path}: {key}: {value!r} is not a number")
    if integer and not isinstance(value, int):
        raise PlanError(f"{path}: {key}: {value!r} is not a whole number")
    if minimum is not None and value < minimum:
        raise PlanError(f"{path}: {key}: {value} is under the least allowed, {minimum}")
    if above is not None and value <= above:
        raise PlanError(f"{path}: {key}: {value} must be above {above}")
    return value


def spec_bound(limits: dict, path: Path, name: str, bound: str, unit: str) -> float:
    rows = limits.get("spec")
    if not isinstance(rows, list):
        raise PlanError(f"{path}: spec: missing")
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
    if len(found) != 1:
        raise PlanError(f"{path}: spec.{name}: {'missing' if not found else 'listed more than once'}")
    row = found[0]
    if row.get("unit") != unit:
        raise PlanError(f"{path}: spec.{name}.unit: {row.get('unit')!r}, expected {unit!r}")
    return float(number(row, bound, path, prefix=f"spec.{name}."))


@dataclass(frozen=True)
class Conditions:
    full_scale: float
    swing: float
    noise_peak: float
    bits: int
    step_aim: float
    range_sigmas: float
    offset_mean: float
    offset_sigma: float


def read_conditions(path: Path) -> Conditions:
    data = read_toml(path)
    return Conditions(
        full_scale=number(data, "budget.full_scale_v", path, above=0),
        swing=number(data, "budget.output_swing_v", path, above=0),
        noise_peak=number(data, "budget.noise_peak", path, minimum=0),
        bits=number(data, "trim.bits", path, minimum=1, integer=True),
        step_aim=number(data, "trim.step_aim_mv", path, above=0) * 1e-3,
        range_sigmas=number(data, "trim.range_sigmas", path, minimum=0),
        offset_mean=number(data, "offset.mean_mv", path) * 1e-3,
        offset_sigma=number(data, "offset.sigma_mv", path, minimum=0) * 1e-3,
    )


@dataclass(frozen=True)
class Limits:
    gain_db: float
    offset_trimmed: float
    noise: float
    step: float
    range: float


def read_limits(path: Path) -> Limits:
    data = read_toml(path)
    low, high = (spec_bound(data, path, "offset_trimmed", bound, "mV") for bound in ("min", "max"))
    return Limits(
        gain_db=spec_bound(data, path, "dc_gain", "min", "dB"),
        offset_trimmed=min(abs(low), abs(high)) * 1e-3,
        noise=spec_bound(data, path, "input_noise", "max", "uVrms") * 1e-6,
        step=spec_bound(data, path, "trim_step", "max", "mV") * 1e-3,
        range=spec_bound(data, path, "trim_range", "min", "mV") * 1e-3,
    )


# First-stage gm

@dataclass(frozen=True)
class PairPoint:
    icm: float
    pair: str
    model: str
    tail: float
    gm_over_id: float

    @property
    def drain(self):
        return self.tail / 2

    @property
    def gm(self):
        return self.gm_over_id * self.drain


def device_ratio(chosen, numerator: str, denominator: str) -> float:
    top, bottom = chosen.device[numerator], chosen.device[denominator]
    return (top.nf * top.w / top.l) / (bottom.nf * bottom.w / bottom.l)


def table_point(device, current: float, vsb: float) -> tuple[float, float]:
    """gm/ID (1/V) at tt and the threshold mismatch (V um) of a device from its gm/ID table."""
    from chavra import tables

    try:
        table = tables.load(device.model, "tt", TABLES)
        row = table.by_current(device.w, device.l, current / (device.w * device.nf), TABLE_VDS, vsb)
    except tables.TableError as error:
        raise PlanError(str(error)) from None
    if "gm_id" not in row:
        raise PlanError(f"{table.path}: gm_id: missing")
    return float(row["gm_id"]), table.mismatch_mv_um * 1e-3


def pair_points(chosen, design_path: Path) -> list[PairPoint]:
    tail = number(chosen._data, "comparator.tail_ua", design_path, above=0) * 1e-6
    mirrored = tail * device_ratio(chosen, "MNT", "MNTD")

    # At 0.3 V only the PMOS pair conducts and at 0.9 V only the NMOS pair, which takes the tail through MNTD and MNT
    ends = [(0.3, "PMOS", "MP1", tail, 0.0), (0.9, "NMOS", "MN1", mirrored, NMOS_TAIL_VSB)]
    points = []
    for icm, pair, name, current, vsb in ends:
        device = chosen.device[name]
        ratio, _ = table_point(device, current / 2, vsb)
        points.append(PairPoint(icm, pair, device.model, current, ratio))
    return points


def unit_sigma(chosen, current: float) -> float:
    unit = chosen.device[chosen.trim.unit]
    ratio, mismatch = table_point(unit, current, 0.0)
    return ratio * mismatch / math.sqrt(unit.w * unit.l)


# Report

@dataclass
class Result:
    text: str
    failures: list[str]


def table_text(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
             for line in [header, *rows]]
    return "\n".join(lines)


def run(specs_path: Path, limits_path: Path, design_path: Path, fixture_path: Path = FIXTURE) -> Result:
    conditions = read_conditions(specs_path)
    limits = read_limits(limits_path)
    try:
        chosen = design.load(design_path)
    except design.DesignError as error:
        raise PlanError(str(error)) from None
    if chosen.trim.bits != conditions.bits:
        raise PlanError(f"{specs_path}: trim.bits: {conditions.bits} differs from trim.bits = {chosen.trim.bits} "
                        f"of {design_path}")
    if conditions.step_aim > limits.step:
        raise PlanError(f"{specs_path}: trim.step_aim_mv: {conditions.step_aim * 1e3:g} mV is looser than the "
                        f"trim_step limit of {limits.step * 1e3:g} mV")
    try:
        fixture = cascade.read_fixture(fixture_path)
    except cascade.CascadeError as error:
        raise PlanError(f"{error}") from None

    sections = []

    # Cascade
    solved = cascade.delay_table()
    failures = cascade.check(solved, fixture)
    rows = []
    for row in solved:
        printed = fixture.get(row.n, (math.nan, math.nan))
        rows.append([row.n, f"{row.delay:.4f}", f"{printed[0]:.3f}", f"{row.per_stage:.4f}", f"{printed[1]:.3f}"])
    sections.append("Half-swing delay of n single-pole stages in units of one stage's tau "
                    "(Koullias, section 2.2.2)\n"
                    + table_text(["n", "solved", "Table 2.3", "solved/n", "Table 2.3 /n"], rows)
                    + f"\nn = 1 against ln 2 = {math.log(2):.4f}, Table 2.3 to within {cascade.TOLERANCE}: "
                    + ("match" if not failures else f"{len(failures)} failures"))

    # Stage count
    gain = stages.decibels_to_gain(limits.gain_db)
    try:
        choice = stages.optimum(gain, solved)
    except stages.StagesError as error:
        raise PlanError(f"{limits_path}: spec.dc_gain.min: {error}") from None
    rows = [[n, f"{delay:.2f}", f"{n * stages.stage_constant(n, gain):.2f}", "least" if n == choice.n else ""]
            for n, delay in choice.delays.items()]
    sections.append(f"Chain delay at fixed total current for the dc_gain limit of {limits.gain_db:g} dB "
                    f"(A = {gain:.0f}), in units of tau_no (Koullias, section 2.2.4)\n"
                    + table_text(["n", "solved", "n tau (2.28.b)", ""], rows)
                    + f"\nleast delay at n = {choice.n}, against ln(A)/2 = {choice.estimate:.2f}; "
                      f"the design has {chosen.comparator.stages} stages")

    # Budget
    errors = {"trimmed offset (offset_trimmed limit)": limits.offset_trimmed,
              f"noise, {conditions.noise_peak:g} x input_noise limit": conditions.noise_peak * limits.noise}
    try:
        window = budget.window(conditions.swing, gain, errors, conditions.full_scale)
    except budget.BudgetError as error:
        raise PlanError(f"{specs_path}: budget.full_scale_v: {error}") from None
    rows = [[f"swing over gain, {conditions.swing:g} V / {gain:.0f}", f"{window.gain_term * 1e6:.1f}"]]
    rows += [[name, f"{value * 1e6:.1f}"] for name, value in window.errors.items()]
    rows += [["root sum of the errors", f"{window.error * 1e6:.1f}"],
             ["half window", f"{window.half_width * 1e6:.1f}"]]
    sections.append("Uncertainty window (Koullias, equations 2.4 and 2.8)\n"
                    + table_text(["term", "uV"], rows)
                    + f"\nbit precision over a full scale of {conditions.full_scale:g} V: "
                      f"{window.bits:.2f} bits (equation 2.11)")

    # Trim
    points = pair_points(chosen, design_path)
    source = f"gm/ID from the tt tables at VDS = {TABLE_VDS:g} V (NMOS VSB = {NMOS_TAIL_VSB:g} V)"
    try:
        planned = trim.plan([point.gm for point in points], conditions.bits, conditions.step_aim, limits.range,
                            conditions.offset_mean, conditions.offset_sigma, conditions.range_sigmas)
    except trim.TrimError as error:
        raise PlanError(f"{specs_path}: trim: {error}") from None
    sigma = unit_sigma(chosen, planned.unit if planned.feasible else planned.unit_high)
    rows = []
    for point in points:
        row = [f"{point.icm:g}", point.pair, f"{point.tail * 1e6:.2f}", f"{point.gm_over_id:.1f}",
               f"{point.gm * 1e6:.2f}"]
        if planned.feasible:
            row += [f"{planned.step(point.gm) * 1e3:.3f}", f"{planned.range(point.gm) * 1e3:.2f}"]
        rows.append(row)
    header = ["icm V", "pair", "tail uA", "gm/ID 1/V", "gm uS"] + (["step mV", "range mV"] if planned.feasible else [])
    lines = [f"Signed binary trim, {conditions.bits} magnitude bits, codes -{planned.units} to +{planned.units} "
             f"(Koullias, section 4.2.4, equation 4.27)",
             f"First-stage gm at tt: {source}.",
             "Only the PMOS pair conducts at 0.3 V and only the NMOS pair at 0.9 V, and the handover between "
             "them is taken to lie between the two.",
             table_text(header, rows),
             f"aims: step at most {planned.step_max * 1e3:.2f} mV, range at least {planned.range_min * 1e3:.2f} mV "
             f"(trim_range limit {limits.range * 1e3:g} mV, |mean| + {conditions.range_sigmas:g} sigma = "
             f"{(abs(conditions.offset_mean) + conditions.range_sigmas * conditions.offset_sigma) * 1e3:.2f} mV)",
             f"the range needs a unit of at least {planned.unit_low * 1e9:.2f} nA and the step allows at most "
             f"{planned.unit_high * 1e9:.2f} nA"]
    carry_from = 2 ** (conditions.bits - 1) - 1
    sigma_text = f"unit current sigma {sigma * 100:.1f} percent for {chosen.trim.unit}"
    if planned.feasible:
        carry = planned.carry_error(sigma)
        room = limits.offset_trimmed - planned.step(planned.gm_low) / 2
        lines += [f"unit current {planned.unit * 1e9:.2f} nA, {planned.units * planned.unit * 1e9:.1f} nA at full code",
                  f"carry error at {carry_from} to {carry_from + 1}: {carry * 1e3:.3f} mV one sigma "
                  f"({sigma_text}), against {room * 1e3:.3f} mV left under the offset_trimmed limit "
                  f"after half a step"]
        if carry > room:
            lines.append(f"note: one sigma of carry error is more than the room left, so {chosen.trim.unit} "
                         f"needs more area for less mismatch")
    else:
        lines += [sigma_text]
    lines.append(("feasible: " if planned.feasible else "NOT FEASIBLE: ") + planned.message)
    sections.append("\n".join(lines))

    return Result("\n\n".join(sections) + "\n", failures)
