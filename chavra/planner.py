"""Inputs, checks and printed tables of chavra plan."""

import hashlib
import math
import os
import re
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from chavra import budget, cascade, design, netlist, ngspice, stages, trim

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "koullias-1990-table-2.3.tsv"
TABLES = ROOT / "data" / "gmid"
RUNS = ROOT / "build" / "plan"
TEMPLATES = ROOT / "templates"

# First-stage operating point of the netlist
NOMINAL = "tt"
COMMON_MODES = (0.3, 0.6, 0.9)
TRIM_PINS = ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")
PROBED = ("MP1", "MN1", "MND1", "MNB1")
# The cross-coupled load device, probed when the design has one
CROSS = "MNX1"
PARAMETERS = ("id", "gm", "vds", "vbs")

# The trim units are looked up at code zero, with no operating point of their own
UNIT_VDS = 0.3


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


def spec_row(limits: dict, path: Path, name: str, error=PlanError, key: str = "") -> dict:
    """The one [[spec]] row of a limits file with this name; key prefixes the key in a message."""
    rows = limits.get("spec")
    if not isinstance(rows, list):
        raise error(f"{path}: {key}spec: missing")
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
    if len(found) != 1:
        raise error(f"{path}: {key}spec.{name}: {'missing' if not found else 'listed more than once'}")
    return found[0]


def spec_bound(limits: dict, path: Path, name: str, bound: str, unit: str) -> float:
    row = spec_row(limits, path, name)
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
    delay_margin: float
    residual_sigmas: float
    untrimmed_drift: float
    trim_drift: float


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
        delay_margin=number(data, "stages.delay_margin", path, minimum=0),
        residual_sigmas=number(data, "trim.residual_sigmas", path, minimum=0),
        untrimmed_drift=number(data, "trim.untrimmed_drift_mv", path, minimum=0) * 1e-3,
        trim_drift=number(data, "trim.trim_drift_mv", path, minimum=0) * 1e-3,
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


# First-stage operating point

@dataclass(frozen=True)
class Probe:
    """One device of the front at one common mode, as ngspice reports it (per instance, all fingers)."""
    id: float
    gm: float
    vds: float
    vsb: float


def nominal_corner(limits_path: Path) -> dict:
    from chavra import tables

    try:
        found = [corner for corner in tables.corners(limits_path) if corner["name"] == NOMINAL]
    except tables.TableError as error:
        raise PlanError(str(error)) from None
    if not found:
        raise PlanError(f"{limits_path}: corner.{NOMINAL}: missing")
    return found[0]


def probed(chosen) -> tuple:
    return PROBED + ((CROSS,) if CROSS in chosen.device else ())


def op_deck(chosen, corner: dict) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined)
    probes = [{"name": f"{device.lower()}_{parameter}", "device": device, "model": chosen.device[device].model,
               "parameter": parameter}
              for device in probed(chosen) for parameter in PARAMETERS]
    return environment.get_template("plan_op.spice.j2").render(
        library=ngspice.model_library(), temp=corner["temp"], vdd=corner["vdd"], netlist=netlist.render(chosen),
        common_modes=COMMON_MODES, trim_pins=TRIM_PINS, probes=probes)


def read_op(path: Path, point: int, devices: tuple = PROBED) -> dict[str, Probe]:
    try:
        entries = ngspice.read_printout(path, r"\s*(\w+)_(\d+)\s*=\s*(\S+)\s*")
    except ngspice.SimulationError as error:
        raise PlanError(str(error)) from None
    values = {}
    for (name, index), value in entries:
        if int(index) != point:
            raise PlanError(f"{path}: line not understood: {name}_{index} in the printout of point {point}")
        values[name] = value
    probes = {}
    for device in devices:
        missing = [parameter for parameter in PARAMETERS if f"{device.lower()}_{parameter}" not in values]
        if missing:
            raise PlanError(f"{path}: {device}: no {', '.join(missing)}")
        reading = {parameter: values[f"{device.lower()}_{parameter}"] for parameter in PARAMETERS}
        # ngspice gives both types with n-type signs: VDS above zero, VBS below it under reverse bias
        probes[device] = Probe(reading["id"], reading["gm"], reading["vds"], -reading["vbs"])
    return probes


def operating_points(chosen, corner: dict, runs: Path) -> dict[float, dict[str, Probe]]:
    """The front at each common mode, inputs tied and the trim at code zero. An earlier run of the
    same deck that ended cleanly is read again rather than repeated."""
    deck = op_deck(chosen, corner)
    folder = runs / f"op-{hashlib.sha256(deck.encode()).hexdigest()[:16]}"
    outputs = [f"op_{point}.txt" for point in range(len(COMMON_MODES))]

    # A run goes to a folder of its own and is renamed into place whole after a clean end, so a
    # failed run is never read back and two plans at once never share a folder
    done = (folder / "passed").is_file() and (folder / "run.cir").read_text() == deck
    if not done:
        runs.mkdir(parents=True, exist_ok=True)
        own = Path(tempfile.mkdtemp(prefix=f"{folder.name}.", dir=runs))
        try:
            ngspice.run(deck, own, outputs)
        except ngspice.SimulationError as error:
            raise PlanError(str(error)) from None
        (own / "passed").write_text("")
        try:
            os.rename(own, folder)
        except OSError:
            # another plan placed the same run first, so this one reads its own and removes it
            points = read_points(own, outputs, chosen)
            shutil.rmtree(own, ignore_errors=True)
            return points
    return read_points(folder, outputs, chosen)


def read_points(folder: Path, outputs: list, chosen) -> dict[float, dict[str, Probe]]:
    return {icm: read_op(folder / output, point, probed(chosen))
            for point, (icm, output) in enumerate(zip(COMMON_MODES, outputs))}


# First-stage gm

@dataclass(frozen=True)
class PairPoint:
    icm: float
    pair: str
    device: str
    model: str
    probe: Probe
    gm_over_id: float

    @property
    def drain(self):
        return self.probe.id

    @property
    def tail(self):
        return 2 * self.probe.id

    @property
    def gm(self):
        return self.gm_over_id * self.drain


def table_point(device, current: float, vds: float, vsb: float) -> tuple[float, float]:
    """gm/ID (1/V) at tt and the threshold mismatch (V um) of a device from its gm/ID table."""
    from chavra import tables

    try:
        table = tables.load(device.model, NOMINAL, TABLES)
        row = table.by_current(device.w, device.l, current / (device.w * device.nf), vds, vsb)
    except tables.TableError as error:
        raise PlanError(str(error)) from None
    if "gm_id" not in row:
        raise PlanError(f"{table.path}: gm_id: missing")
    return float(row["gm_id"]), table.mismatch_mv_um * 1e-3


def probe_gm(chosen, name: str, probe: Probe) -> float:
    """gm of a device from its table at the bias of an operating point."""
    ratio, _ = table_point(chosen.device[name], probe.id, probe.vds, probe.vsb)
    return ratio * probe.id


def pair_points(chosen, points: dict[float, dict[str, Probe]]) -> list[PairPoint]:
    # Only the PMOS pair conducts at 0.3 V and only the NMOS pair at 0.9 V
    ends = [(COMMON_MODES[0], "PMOS", "MP1"), (COMMON_MODES[-1], "NMOS", "MN1")]
    found = []
    for icm, pair, name in ends:
        device = chosen.device[name]
        probe = points[icm][name]
        ratio, _ = table_point(device, probe.id, probe.vds, probe.vsb)
        found.append(PairPoint(icm, pair, name, device.model, probe, ratio))
    return found


def unit_sigma(chosen, current: float) -> float:
    """Current sigma of one trim unit, from the kit's threshold mismatch over the root of its gate area."""
    unit = chosen.device[chosen.trim.unit]
    ratio, mismatch = table_point(unit, current, UNIT_VDS, 0.0)
    return ratio * mismatch / math.sqrt(unit.w * unit.l * unit.nf)


# Report

@dataclass
class Result:
    text: str
    failures: list[str]
    unmet: list[str]
    # Predicted step (V) at each end of the common-mode range, when the trim plan is feasible
    steps: dict = field(default_factory=dict)


def table_text(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
             for line in [header, *rows]]
    return "\n".join(lines)


def stage_verdict(choice: stages.Choice, chosen_n: int, margin: float) -> tuple[bool, str]:
    """The design may keep another stage count while its solved chain delay stays within the margin of the least."""
    if chosen_n not in choice.delays:
        return False, f"the design's {chosen_n} stages are outside the solved cascade (n = 1 to {max(choice.delays)})"
    excess = choice.delays[chosen_n] / choice.delay - 1
    text = (f"{chosen_n} stages take {choice.delays[chosen_n]:.2f} tau_no, {excess * 100:.1f} percent over the least "
            f"({choice.delay:.2f} at n = {choice.n}), against a margin of {margin * 100:g} percent")
    return excess <= margin, text


def run(specs_path: Path, limits_path: Path, design_path: Path, fixture_path: Path = FIXTURE,
        runs: Path = RUNS) -> Result:
    conditions = read_conditions(specs_path)
    limits = read_limits(limits_path)
    corner = nominal_corner(limits_path)
    try:
        chosen = design.load(design_path)
        for name in PROBED:
            chosen.device[name]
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
    unmet = []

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
    stage_ok, stage_text = stage_verdict(choice, chosen.comparator.stages, conditions.delay_margin)
    if not stage_ok:
        unmet.append(f"stages: {stage_text}")
    sections.append(f"Chain delay at fixed total current for the dc_gain limit of {limits.gain_db:g} dB "
                    f"(A = {gain:.0f}), in units of tau_no (Koullias, section 2.2.4)\n"
                    + table_text(["n", "solved", "n tau (2.28.b)", ""], rows)
                    + f"\nleast delay at n = {choice.n}, against ln(A)/2 = {choice.estimate:.2f}\n"
                    + ("feasible: " if stage_ok else "NOT FEASIBLE: ") + stage_text)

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

    # Operating point
    points = operating_points(chosen, corner, runs)
    rows = []
    for icm, probes in points.items():
        pairs_gm = probes["MP1"].gm + probes["MN1"].gm
        load_gm = probes["MND1"].gm - (probes[CROSS].gm if CROSS in probes else 0.0)
        rows.append([f"{icm:g}", f"{2 * probes['MP1'].id * 1e9:.0f}", f"{2 * probes['MN1'].id * 1e9:.0f}",
                     f"{probes['MP1'].vsb:.3f}", f"{probes['MN1'].vsb:.3f}",
                     f"{probes['MND1'].id * 1e9:.0f}", f"{probes['MNB1'].id * 1e9:.0f}",
                     f"{pairs_gm * 1e6:.2f}", f"{probes['MND1'].gm * 1e6:.2f}",
                     f"{load_gm * 1e6:.2f}", f"{pairs_gm / load_gm:.2f}"])
    sections.append(f"First-stage operating point of the netlist, {corner['name']} at {corner['vdd']:g} V and "
                    f"{corner['temp']:g} C, inputs tied, trim code zero. The gain is the gm of both input "
                    f"devices of one side over the differential load gm of that side: its diode's gm less that "
                    f"of the cross-coupled device {CROSS}, where the design has one.\n"
                    + table_text(["icm V", "PMOS tail nA", "NMOS tail nA", "MP1 VSB V", "MN1 VSB V",
                                  "MND1 nA", "MNB1 nA", "MP1+MN1 gm uS", "MND1 gm uS", "load gm uS", "gain"], rows))

    # Trim
    pairs = pair_points(chosen, points)
    try:
        planned = trim.plan([point.gm for point in pairs], conditions.bits, conditions.step_aim, limits.range,
                            conditions.offset_mean, conditions.offset_sigma, conditions.range_sigmas)
    except trim.TrimError as error:
        raise PlanError(f"{specs_path}: trim: {error}") from None
    sigma = unit_sigma(chosen, planned.unit if planned.feasible else planned.unit_high)
    rows = []
    for point in pairs:
        row = [f"{point.icm:g}", point.pair, f"{point.drain * 1e9:.0f}", f"{point.probe.vds:.3f}",
               f"{point.probe.vsb:.3f}", f"{point.gm_over_id:.1f}", f"{point.gm * 1e6:.2f}"]
        if planned.feasible:
            row += [f"{planned.step(point.gm) * 1e3:.3f}", f"{planned.range(point.gm) * 1e3:.2f}"]
        rows.append(row)
    header = ["icm V", "pair", "ID nA", "VDS V", "VSB V", "gm/ID 1/V", "gm uS"]
    header += ["step mV", "range mV"] if planned.feasible else []
    lines = [f"Signed binary trim code, {conditions.bits} magnitude bits decoded into a thermometer of "
             f"{planned.units} unit sinks, codes -{planned.units} to +{planned.units} "
             f"(Koullias, section 4.2.4, equation 4.27)",
             f"First-stage gm: ID, VDS and VSB of one input device from the operating point above, gm/ID from "
             f"the {NOMINAL} table at that bias.",
             f"Only the PMOS pair conducts at {COMMON_MODES[0]:g} V and only the NMOS pair at "
             f"{COMMON_MODES[-1]:g} V, and the handover between them is taken to lie between the two.",
             table_text(header, rows),
             f"aims: step at most {planned.step_max * 1e3:.2f} mV, range at least {planned.range_min * 1e3:.2f} mV "
             f"(trim_range limit {limits.range * 1e3:g} mV, |mean| + {conditions.range_sigmas:g} sigma = "
             f"{(abs(conditions.offset_mean) + conditions.range_sigmas * conditions.offset_sigma) * 1e3:.2f} mV)",
             f"the range needs a unit of at least {planned.unit_low * 1e9:.2f} nA and the step allows at most "
             f"{planned.unit_high * 1e9:.2f} nA"]
    unit = chosen.device[chosen.trim.unit]
    sigma_text = (f"unit current sigma {sigma * 100:.1f} percent for {chosen.trim.unit} "
                  f"({unit.nf} x {unit.w:g}/{unit.l:g} um)")
    if planned.feasible:
        lines += [f"unit current {planned.unit * 1e9:.2f} nA, {planned.units * planned.unit * 1e9:.1f} nA "
                  f"at full code, {sigma_text}"]
    else:
        lines += [sigma_text]
        unmet.append(f"trim: {planned.message}")
    lines.append(("feasible: " if planned.feasible else "NOT FEASIBLE: ") + planned.message)
    if planned.feasible:
        widest = min(pairs, key=lambda point: point.gm)
        lines.append(residual_text(planned, sigma, conditions, limits, limits_path, widest, unmet))
    sections.append("\n".join(lines))

    steps = {point.icm: planned.step(point.gm) for point in pairs} if planned.feasible else {}
    return Result("\n\n".join(sections) + "\n", failures, unmet, steps)


def room_text(room: float) -> str:
    return f"{room * 1e3:.3f}" if room >= 0 else f"over by {-room * 1e3:.3f}"


def residual_text(planned: trim.Plan, sigma: float, conditions: Conditions, limits: Limits, limits_path: Path,
                  widest: PairPoint, unmet: list) -> str:
    """The residual budget of the trim search, thermometer beside binary weighting. A static budget
    that misses the limit goes into unmet."""
    sigmas = conditions.residual_sigmas
    drifts = (conditions.untrimmed_drift, conditions.trim_drift)
    try:
        found = planned.residual(sigma, sigmas, limits.offset_trimmed, *drifts)
        binary = planned.residual(sigma, sigmas, limits.offset_trimmed, *drifts, binary=True)
    except trim.TrimError as error:
        raise PlanError(f"trim: residual: {error}") from None

    step = planned.step(widest.gm)
    carry_from = 2 ** (planned.bits - 1) - 1
    percent = f"{sigma * 100:.2f}%"

    def both(term):
        return [f"{getattr(found, term) * 1e3:.3f}", f"{getattr(binary, term) * 1e3:.3f}"]

    rows = [["half the largest step", f"{step * 1e3:.3f} mV / 2", *both("half_step")],
            ["half sink", f"{sigmas:g} x {percent} / sqrt(2) x {step / 2 * 1e3:.3f} mV", *both("half_sink")],
            ["adjacent codes", f"{sigmas:g} x {percent} x {step * 1e3:.3f} mV, binary x sqrt({planned.units}) "
                               f"at {carry_from} to {carry_from + 1}", *both("adjacent")],
            ["static sum", "", *both("static")],
            ["offset_trimmed limit", str(limits_path), *both("limit")],
            ["room", "", room_text(found.room), room_text(binary.room)],
            ["untrimmed drift", "aim per sample, trim.untrimmed_drift_mv", *both("untrimmed_drift")],
            ["full-code trim drift", "aim, trim.trim_drift_mv", *both("trim_drift")],
            ["sum with drift", "", *both("total")],
            ["room with drift", "", room_text(found.limit - found.total), room_text(binary.limit - binary.total)]]

    static = f"the static residual of {found.static * 1e3:.3f} mV "
    static += (f"leaves {found.room * 1e3:.3f} mV under" if found.closes else
               f"is {-found.room * 1e3:.3f} mV past")
    static += f" the offset_trimmed limit of {found.limit * 1e3:g} mV"
    static += (f", and binary weighting would give {binary.static * 1e3:.3f} mV "
               f"({'within' if binary.closes else 'past'} the limit)")
    if not found.closes:
        unmet.append(f"trim: {static}")
    over = found.total - found.limit
    drift = (f"With the drift aims the residual is {found.total * 1e3:.3f} mV, so the budget "
             + (f"closes with {-over * 1e3:.3f} mV to spare." if found.closes_with_drift else
                f"does not close, by {over * 1e3:.3f} mV.")
             + " The drift terms do not enter --feasible, because the drift is measured by the offset and trim "
               "benches.")

    return "\n".join([f"Residual after the search at the largest step, {widest.pair} pair at {widest.icm:g} V, "
                       f"random errors at {sigmas:g} sigma (thermometer decoding, with binary weighting of the "
                       f"same units for comparison)",
                       table_text(["term", "from", "thermometer mV", "binary mV"], rows),
                       ("feasible: " if found.closes else "NOT FEASIBLE: ") + static,
                       drift])


def steps_text(result: Result) -> str:
    """The predicted steps as a table for chavra compare, at the nominal corner."""
    lines = ["corner\ticm\tstep_mv"]
    lines += [f"{NOMINAL}\t{icm:g}\t{step * 1e3:.6g}" for icm, step in sorted(result.steps.items())]
    return "\n".join(lines) + "\n"
