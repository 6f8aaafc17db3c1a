"""Checks of the gm/ID tables against runs of their own."""

import bisect
import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from chavra import design, ngspice, tables

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Limits
POINT_TOLERANCE = 0.01
SLOPE_LOW = 1.2
SLOPE_HIGH = 1.7
MISMATCH_TOLERANCE = 0.25

# Point check, near the input pairs' bias in moderate inversion and saturation (magnitudes in V)
TARGET = {"vgs": 0.42, "vds": 0.45, "vsb": 0.1}
POINT_CORNER = "tt"
INPUT_PAIRS = {"nfet_01v8_lvt": "MN1", "pfet_01v8_lvt": "MP1"}

# Other columns, at the grid point nearest TARGET
COLUMN_TOLERANCE = 0.02
COLUMN_FREQUENCY = 1e6
COLUMN_STEP = 0.005
WHITE_TOLERANCE = 0.005
COLUMN_NAMES = ["gm", "vt", "id_up", "id_down", "cgg", "cgs", "cgd", "cdd", "noise_1hz", "noise_10mhz", "noise_100mhz"]

# Weak inversion, at the grid VDS nearest this value; the peak must lie this far below VT
SATURATION_VDS = 0.5
SATURATION_VDS_MIN = 0.2
WEAK_MARGIN = 0.15
PLATEAU = 0.002

# Mismatch run
MISMATCH_CORNER = "tt"
MISMATCH_SAMPLES = 200
MISMATCH_SEED = 4093
MISMATCH_CURRENT = 0.5e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")


class CheckError(Exception):
    pass


@dataclass
class Result:
    name: str
    passed: bool
    summary: str
    figures: dict = field(default_factory=dict)

    def line(self) -> str:
        return f"{self.name}: {'pass' if self.passed else 'FAIL'}, {self.summary}"


def failed(name: str, error: Exception) -> Result:
    return Result(name, False, f"could not run: {error}")


# Comparisons

def relative_error(value: float, reference: float) -> float:
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        raise CheckError(f"cannot compare {value!r} with a reference of {reference!r}")
    return value / reference - 1.0


def judge_points(points: list[dict], tolerance: float = POINT_TOLERANCE) -> Result:
    """Each point holds the table's and the simulated ID and gm; every error must be within the tolerance."""
    if not points:
        raise CheckError("no bias point to compare")
    errors = []
    parts = []
    for point in points:
        id_error = relative_error(point["table_id"], point["simulated_id"])
        gm_error = relative_error(point["table_gm"], point["simulated_gm"])
        errors += [(abs(id_error), f"ID {point['label']}"), (abs(gm_error), f"gm {point['label']}")]
        parts.append(f"{point['label']} ID {100 * id_error:+.3f}% gm {100 * gm_error:+.3f}%")
        point["id_error"] = id_error
        point["gm_error"] = gm_error
    worst, where = max(errors, key=lambda entry: entry[0])
    passed = worst <= tolerance
    summary = f"worst {100 * worst:.3f}% ({where}) against {100 * tolerance:g}%, bias VGS/VDS/VSB; " + ", ".join(parts)
    return Result("point", passed, summary, {"points": points, "worst": worst, "worst_at": where})


def judge_columns(entries: list[dict], tolerance: float = COLUMN_TOLERANCE) -> Result:
    """Each entry holds a column's table value and the value of the separate run; the worst error decides."""
    if not entries:
        raise CheckError("no column to compare")
    errors = []
    parts = []
    for entry in entries:
        error = relative_error(entry["table"], entry["simulated"])
        entry["error"] = error
        where = f"{entry['column']} {entry['label']}"
        errors.append((abs(error), where))
        parts.append(f"{where} {100 * error:+.3f}%")
    worst, where = max(errors, key=lambda entry: entry[0])
    summary = f"worst {100 * worst:.3f}% ({where}) against {100 * tolerance:g}%; " + ", ".join(parts)
    return Result("columns", worst <= tolerance, summary, {"entries": entries, "worst": worst, "worst_at": where})


def column_entries(label: str, looked_up: dict, simulated: dict, w: float) -> list[dict]:
    """Turn one separate run into the table's own columns, per um of width where the table is."""
    white, settled = simulated["noise_100mhz"], simulated["noise_10mhz"]
    if white <= 0 or abs(settled / white - 1.0) > WHITE_TOLERANCE:
        raise CheckError(f"{label}: drain noise is not white between 10 MHz and 100 MHz "
                         f"({settled:.4g} and {white:.4g} A^2/Hz), so its white part cannot be read")
    gds = (simulated["id_up"] - simulated["id_down"]) / (2 * COLUMN_STEP)
    if gds <= 0 or simulated["cgg"] <= 0:
        raise CheckError(f"{label}: gds {gds:g} S and cgg {simulated['cgg']:g} F must both be positive")
    figures = {
        "gm_gds": simulated["gm"] / gds,
        "ft": simulated["gm"] / (2 * math.pi * simulated["cgg"]),
        "cgg_w": simulated["cgg"] / w,
        "cgs_w": simulated["cgs"] / w,
        "cgd_w": simulated["cgd"] / w,
        "cdd_w": simulated["cdd"] / w,
        "vt": simulated["vt"],
        "thermal_w": white / w,
        "flicker_w": (simulated["noise_1hz"] - white) / w,
    }
    return [{"label": label, "column": column, "table": looked_up[column], "simulated": value}
            for column, value in figures.items()]


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def slope_factor(gm_id: float, temp_c: float) -> float:
    if not math.isfinite(gm_id) or gm_id <= 0:
        raise CheckError(f"gm/ID of {gm_id!r} has no slope factor")
    return 1.0 / (gm_id * thermal_voltage(temp_c))


def judge_slopes(factors: dict[str, float], low: float = SLOPE_LOW, high: float = SLOPE_HIGH) -> Result:
    """Factors are n at the gm/ID peak, keyed by table; the lowest and the highest must lie in the band."""
    if not factors:
        raise CheckError("no table to judge")
    for label, factor in factors.items():
        if not math.isfinite(factor):
            raise CheckError(f"{label}: slope factor {factor!r} is not a number")
    lowest = min(factors, key=factors.get)
    highest = max(factors, key=factors.get)
    passed = low <= factors[lowest] and factors[highest] <= high
    summary = (
        f"n from {factors[lowest]:.3f} ({lowest}) to {factors[highest]:.3f} ({highest}) "
        f"against {low:g} to {high:g}, {len(factors)} tables"
    )
    return Result("weak_inversion", passed, summary,
                  {"factors": factors, "lowest": lowest, "highest": highest})


def pair_sigma_mv(coefficient_mv_um: float, w: float, l: float, nf: int) -> float:
    """Sigma of the threshold difference of a pair, each device nf fingers of w by l (um)."""
    return math.sqrt(2.0) * coefficient_mv_um / math.sqrt(w * l * nf)


def sample_sigma(values: list[float]) -> float:
    if len(values) < 2:
        raise CheckError(f"{len(values)} samples give no sigma")
    if not all(math.isfinite(value) for value in values):
        raise CheckError("a sample is not a number")
    return statistics.stdev(values)


def judge_mismatch(pairs: list[dict], tolerance: float = MISMATCH_TOLERANCE) -> Result:
    """Each pair entry holds its measured and predicted sigma in mV; the worst relative error decides."""
    if not pairs:
        raise CheckError("no pair to compare")
    parts = []
    errors = []
    for pair in pairs:
        error = relative_error(pair["measured_mv"], pair["predicted_mv"])
        pair["error"] = error
        errors.append((abs(error), pair["model"]))
        text = (f"{pair['model']} {pair['measured_mv']:.4f} mV against {pair['predicted_mv']:.4f} mV "
                f"({100 * error:+.1f}%)")
        if "threshold_mv" in pair:
            text += f", VT alone {pair['threshold_mv']:.4f} mV"
        parts.append(text)
    worst, where = max(errors, key=lambda entry: entry[0])
    samples = {pair["samples"] for pair in pairs}
    seeds = {pair["seed"] for pair in pairs}
    summary = (f"worst {100 * worst:.1f}% ({where}) against {100 * tolerance:g}%, "
               f"{'/'.join(map(str, sorted(samples)))} pairs, seed {'/'.join(map(str, sorted(seeds)))}; "
               + "; ".join(parts))
    return Result("mismatch", worst <= tolerance, summary, {"pairs": pairs, "worst": worst, "worst_at": where})


# Simulation output

def read_printed(path: Path, names: list[str]) -> dict[str, float]:
    """Read the `name = value` lines that ngspice prints; every line must parse and every name be there once."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise CheckError(f"{path}: not written")
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = PRINTED.match(line)
        if match is None:
            raise CheckError(f"{path}: line {number}: not a printed value: {line.strip()!r}")
        name, value = match.group(1).lower(), float(match.group(2))
        if name in found:
            raise CheckError(f"{path}: line {number}: {name} printed twice")
        if not math.isfinite(value):
            raise CheckError(f"{path}: line {number}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        shown = ", ".join(missing[:3]) + (f" and {len(missing) - 3} more" if len(missing) > 3 else "")
        raise CheckError(f"{path}: {shown} not printed")
    return {name: found[name.lower()] for name in names}


def point_figures(path: Path, count: int) -> list[dict]:
    names = [f"{kind}_{index}" for index in range(count) for kind in ("id", "gm")]
    values = read_printed(path, names)
    figures = []
    for index in range(count):
        current, gm = values[f"id_{index}"], values[f"gm_{index}"]
        if current <= 0 or gm <= 0:
            raise CheckError(f"{path}: point {index}: ID {current:g} A and gm {gm:g} S must both be positive")
        figures.append({"id": current, "gm": gm})
    return figures


def mismatch_figures(folder: Path, model: str, samples: int, sign: int, vdd: float) -> dict:
    """Sigma of the gate-source difference at fixed current, which is judged, and of the model's VT difference."""
    # The gate-source voltage is what a pair turns into offset. For the PMOS the kit's delvto moves it
    # by only about 0.9 of the VT shift, so the VT spread is kept beside it to tell the two apart.
    gates = [f"v({side}{index})" for index in range(samples) for side in "ab"]
    thresholds = [f"@m.x{side}{index}.msky130_fd_pr__{model}[vth]" for index in range(samples) for side in "ab"]
    gate = read_printed(Path(folder) / "gate.txt", gates)
    threshold = read_printed(Path(folder) / "threshold.txt", thresholds)

    differences = []
    threshold_differences = []
    for index in range(samples):
        vgs = {side: gate[f"v({side}{index})"] if sign > 0 else vdd - gate[f"v({side}{index})"] for side in "ab"}
        for side, value in vgs.items():
            if not 0 < value < vdd:
                raise CheckError(f"{folder}: sample {index}{side}: gate-source voltage {value:g} V is off the supply")
        differences.append(1e3 * (vgs["a"] - vgs["b"]))
        threshold_differences.append(1e3 * (
            threshold[f"@m.xa{index}.msky130_fd_pr__{model}[vth]"]
            - threshold[f"@m.xb{index}.msky130_fd_pr__{model}[vth]"]))
    return {"measured_mv": sample_sigma(differences), "threshold_mv": sample_sigma(threshold_differences)}


# Inputs

def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def _corner(limits: Path, name: str) -> dict:
    try:
        found = {corner["name"]: corner for corner in tables.corners(limits)}
    except tables.TableError as error:
        raise CheckError(str(error))
    if name not in found:
        raise CheckError(f"{limits}: no corner {name}")
    return found[name]


def _temperature(table) -> float:
    try:
        return float(table.meta["temp"])
    except (KeyError, ValueError):
        raise CheckError(f"{table.path}: header temp missing or not a number")


def input_pair(design_file: Path, model: str) -> dict:
    try:
        chosen = design.load(Path(design_file))
        device = chosen.device[INPUT_PAIRS[model]]
        if device.model != model:
            raise CheckError(f"{design_file}: {INPUT_PAIRS[model]} is a {device.model}, expected {model}")
        return {"name": INPUT_PAIRS[model], "w": float(device.w), "l": float(device.l), "nf": int(device.nf)}
    except design.DesignError as error:
        raise CheckError(str(error))


def _on_grid(table, axis: str, value: float) -> bool:
    return any(math.isclose(value, grid, abs_tol=1e-9) for grid in table.axes[axis])


def grid_point(table, target: dict) -> dict:
    return {axis: float(min(table.axes[axis], key=lambda grid: abs(grid - value))) for axis, value in target.items()}


def between_point(table, target: dict) -> dict:
    """The middle of the grid cell that holds the target, on every axis swept at more than one value."""
    point = {}
    for axis, value in target.items():
        grid = [float(entry) for entry in table.axes[axis]]
        if len(grid) == 1:
            point[axis] = grid[0]
            continue
        upper = min(max(bisect.bisect_right(grid, value), 1), len(grid) - 1)
        point[axis] = (grid[upper - 1] + grid[upper]) / 2
    return point


# Check 1: a point of the table against a run of its own

def check_points(folder: Path, design_file: Path, limits: Path, runs: Path) -> Result:
    try:
        corner = _corner(limits, POINT_CORNER)
        points = []
        for model in tables.MODELS:
            table = tables.load(model, POINT_CORNER, Path(folder))
            pair = input_pair(design_file, model)
            if not _on_grid(table, "l", pair["l"]):
                raise CheckError(f"{table.path}: L = {pair['l']:g} um of {pair['name']} is not a length of the table")

            biases = []
            for label, bias in (("off", between_point(table, TARGET)), ("on", grid_point(table, TARGET))):
                looked_up = table.at(pair["w"], pair["l"], bias["vgs"], bias["vds"], bias["vsb"])
                biases.append({
                    "label": f"{model} {label} grid {bias['vgs']:g}/{bias['vds']:g}/{bias['vsb']:g} V", **bias,
                    "table_id": looked_up["id_w"] * pair["w"],
                    "table_gm": looked_up["gm_id"] * looked_up["id_w"] * pair["w"],
                })

            deck = _environment().get_template("gmid_point.spice.j2").render(
                model=model, w=pair["w"], l=pair["l"], corner=corner["process"], temp=_temperature(table),
                library=ngspice.model_library(), sign=tables.POLARITY[model], points=biases,
            )
            run_folder = Path(runs) / f"point_{model}"
            ngspice.run(deck, run_folder, outputs=["point.txt"], name="point")
            for bias, simulated in zip(biases, point_figures(run_folder / "point.txt", len(biases))):
                bias["simulated_id"] = simulated["id"]
                bias["simulated_gm"] = simulated["gm"]
                points.append(bias)

        return judge_points(points)
    except (CheckError, tables.TableError, ngspice.SimulationError) as error:
        return failed("point", error)


# Check 2: the other columns at a grid point against a run of its own

def check_columns(folder: Path, design_file: Path, limits: Path, runs: Path) -> Result:
    try:
        corner = _corner(limits, POINT_CORNER)
        entries = []
        for model in tables.MODELS:
            table = tables.load(model, POINT_CORNER, Path(folder))
            pair = input_pair(design_file, model)
            bias = grid_point(table, TARGET)
            looked_up = table.at(pair["w"], pair["l"], bias["vgs"], bias["vds"], bias["vsb"])

            deck = _environment().get_template("gmid_columns.spice.j2").render(
                model=model, w=pair["w"], l=pair["l"], corner=corner["process"], temp=_temperature(table),
                library=ngspice.model_library(), sign=tables.POLARITY[model], step=COLUMN_STEP,
                frequency=f"{COLUMN_FREQUENCY:g}", **bias,
            )
            run_folder = Path(runs) / f"columns_{model}"
            ngspice.run(deck, run_folder, outputs=["columns.txt"], name="columns")
            simulated = read_printed(run_folder / "columns.txt", COLUMN_NAMES)
            label = f"{model} {bias['vgs']:g}/{bias['vds']:g}/{bias['vsb']:g} V"
            entries += column_entries(label, looked_up, simulated, pair["w"])
        return judge_columns(entries)
    except (CheckError, tables.TableError, ngspice.SimulationError) as error:
        return failed("columns", error)


# Check 3: peak gm/ID in weak inversion

def saturation_vds(table) -> float:
    vds = float(min(table.axes["vds"], key=lambda grid: abs(grid - SATURATION_VDS)))
    if vds < SATURATION_VDS_MIN:
        raise CheckError(f"{table.path}: no VDS of at least {SATURATION_VDS_MIN:g} V on the grid")
    if not _on_grid(table, "vsb", 0.0):
        raise CheckError(f"{table.path}: VSB = 0 is not on the grid")
    return vds


class EdgePeak(CheckError):
    pass


def peak_factor(table, w: float, l: float) -> tuple[float, float, float]:
    """Slope factor n at the gm/ID peak along the VGS grid, with the VGS and VT of the peak."""
    vds = saturation_vds(table)
    points = [table.at(w, l, float(vgs), vds, 0.0) for vgs in table.axes["vgs"]]
    index = max(range(len(points)), key=lambda position: points[position]["gm_id"])
    peak = points[index]
    where = f"{table.path}: the gm/ID peak of W {w:g} L {l:g} lies at the grid end, VGS {peak['vgs']:g} V"

    # In deep weak inversion gm/ID levels off towards 1/(n kT/q) and need not turn down, so the
    # lowest VGS can hold the peak, but only once the curve is flat there
    if index == len(points) - 1:
        raise EdgePeak(where)
    if index == 0:
        rise = peak["gm_id"] / points[1]["gm_id"] - 1
        if rise > PLATEAU:
            raise EdgePeak(f"{where}, still rising by {rise * 100:.2f}% in the last step")
    return slope_factor(peak["gm_id"], _temperature(table)), peak["vgs"], peak["vt"]


def weak_inversion(loaded: list, sizes: dict) -> Result:
    """Judge n at the input-pair size of every table; the other sizes are printed beside it, not judged."""
    judged = {}
    every = {}
    shallow = []
    edge = []
    peaks = set()
    for table in loaded:
        size = sizes[table.model]
        label = f"{table.corner} {table.model}"
        judged[label], vgs, vt = peak_factor(table, size["w"], size["l"])
        if vt - vgs < WEAK_MARGIN:
            raise CheckError(f"{table.path}: the gm/ID peak of W {size['w']:g} L {size['l']:g} at VGS {vgs:g} V "
                             f"lies less than {WEAK_MARGIN:g} V below VT ({vt:.3f} V)")
        peaks.add(vgs)

        # Short devices whose VT falls near zero under DIBL never reach weak inversion on the grid
        for w in table.axes["w"]:
            for l in table.axes["l"]:
                curve = f"{label} W {w:g} L {l:g}"
                try:
                    factor, vgs, vt = peak_factor(table, float(w), float(l))
                except EdgePeak:
                    edge.append(curve)
                    continue
                if vt - vgs < WEAK_MARGIN:
                    shallow.append(curve)
                else:
                    every[curve] = factor

    result = judge_slopes(judged)
    result.summary += (f" at the input-pair sizes, peak at VGS {'/'.join(f'{vgs:g}' for vgs in sorted(peaks))} V, "
                       f"VDS {saturation_vds(loaded[0]):g} V")
    if every:
        lowest = min(every, key=every.get)
        highest = max(every, key=every.get)
        result.summary += (f"; every size {every[lowest]:.3f} ({lowest}) to {every[highest]:.3f} ({highest}) "
                           f"and {len(shallow)} sizes not in weak inversion and {len(edge)} with the peak at a grid "
                           f"end, not judged")
    result.figures["every"] = every
    result.figures["shallow"] = shallow
    result.figures["edge"] = edge
    return result


def check_weak_inversion(folder: Path, design_file: Path, limits: Path) -> Result:
    try:
        sizes = {model: input_pair(design_file, model) for model in tables.MODELS}
        loaded = [
            tables.load(model, corner["name"], Path(folder))
            for corner in tables.corners(limits) for model in tables.MODELS
        ]
        return weak_inversion(loaded, sizes)
    except (CheckError, tables.TableError) as error:
        return failed("weak_inversion", error)


# Check 4: a fixed-seed mismatch run of the input pairs

def check_mismatch(folder: Path, design_file: Path, limits: Path, runs: Path,
                   samples: int = MISMATCH_SAMPLES, seed: int = MISMATCH_SEED) -> Result:
    try:
        corner = _corner(limits, MISMATCH_CORNER)
        pairs = []
        for model in tables.MODELS:
            table = tables.load(model, MISMATCH_CORNER, Path(folder))
            pair = input_pair(design_file, model)
            sign = tables.POLARITY[model]
            deck = _environment().get_template("gmid_mismatch.spice.j2").render(
                model=model, w=pair["w"], l=pair["l"], nf=pair["nf"], corner=corner["process"],
                temp=_temperature(table), vdd=corner["vdd"], library=ngspice.model_library(),
                sign=sign, samples=samples, seed=seed, current=f"{MISMATCH_CURRENT:g}",
            )
            run_folder = Path(runs) / f"mismatch_{model}"
            ngspice.run(deck, run_folder, outputs=["gate.txt", "threshold.txt"], name="mismatch")
            measured = mismatch_figures(run_folder, model, samples, sign, corner["vdd"])
            pairs.append({
                "model": model, "device": pair["name"], "samples": samples, "seed": seed,
                "predicted_mv": pair_sigma_mv(table.mismatch_mv_um, pair["w"], pair["l"], pair["nf"]),
                **measured,
            })
        return judge_mismatch(pairs)
    except (CheckError, tables.TableError, ngspice.SimulationError) as error:
        return failed("mismatch", error)


def check_all(folder: Path, design_file: Path, limits: Path, runs: Path) -> list[Result]:
    return [
        check_points(folder, design_file, limits, runs),
        check_columns(folder, design_file, limits, runs),
        check_weak_inversion(folder, design_file, limits),
        check_mismatch(folder, design_file, limits, runs),
    ]
