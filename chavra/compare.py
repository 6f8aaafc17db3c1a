"""Predicted gain, delay and offset sigma against the figures of a signoff run."""

import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

LIMIT = 1.5


@dataclass(frozen=True)
class Figure:
    column: str
    row: str
    unit: str
    in_db: bool = False
    bounds: bool = False


# A row with bounds is a Monte Carlo row with statistic 3sigma, which signoff writes as two lines
# per point, the mean less 3 sigma and then the mean plus 3 sigma. Its sigma is their difference over 6.
FIGURES = {
    "gain": Figure("gain_db", "dc_gain", "dB", in_db=True),
    "delay": Figure("tpd_5mv_ns", "delay_5mv", "ns"),
    "offset": Figure("vos_sigma_mv", "offset_untrimmed", "mV", bounds=True),
}
# The trim plan's step, compared where the plan predicts it (the ends of the range at tt)
STEP = Figure("step_mv", "trim_step", "mV")
POINT_COLUMNS = ["corner", "icm"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLES = re.compile(r"(?P<point>[^,]*), 3sigma of (?P<samples>\d+) samples")


class CompareError(Exception):
    pass


@dataclass
class Comparison:
    name: str
    unit: str
    points: int = 0
    worst: tuple = None
    failing: list = field(default_factory=list)
    unpredicted: list = field(default_factory=list)


def point_name(point: tuple) -> str:
    return f"{point[0]} icm={point[1]:g}"


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise CompareError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise CompareError(f"{where}: {text!r} is not finite")
    return value


def point_key(corner: str, icm: str, where: str) -> tuple:
    if not corner:
        raise CompareError(f"{where}: no corner")
    return corner, round(number(icm, where), 9)


def read_text(path: Path) -> str:
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: cannot be read ({error})")


# Predictions

def read_predictions(path: Path, figures=tuple(FIGURES.values())) -> dict:
    """Predicted values by column and point; an empty cell is no prediction."""
    header = None
    found = {figure.column: {} for figure in figures}
    seen = set()
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}: line {line_number}"
        if line.startswith("#") or not line.strip():
            continue
        cells = [cell.strip() for cell in line.split("\t")]
        if header is None:
            header = cells
            missing = [column for column in POINT_COLUMNS + list(found) if column not in header]
            if missing:
                raise CompareError(f"{where}: header has no column {', '.join(missing)}")
            if len(set(header)) != len(header):
                raise CompareError(f"{where}: a column is named twice in the header")
            continue
        if len(cells) != len(header):
            raise CompareError(f"{where}: {len(cells)} fields, the header has {len(header)}")
        row = dict(zip(header, cells))
        point = point_key(row["corner"], row["icm"], where)
        if point in seen:
            raise CompareError(f"{where}: {point_name(point)} is given twice")
        seen.add(point)
        for column, values in found.items():
            if row[column]:
                values[point] = number(row[column], f"{where}: {column}")
    if header is None:
        raise CompareError(f"{path}: no header line")
    if not seen:
        raise CompareError(f"{path}: no prediction")
    return found


# Signoff figures

def read_values(path: Path, netlist: str, figures=tuple(FIGURES.values())) -> dict:
    """Figures by signoff row and point, for the compared rows on the given netlist. A row with bounds
    gives the pair (lower, upper) at each point."""
    wanted = {figure.row: figure for figure in figures}
    found = {row: {} for row in wanted}
    try:
        lines = list(csv.reader(read_text(path).splitlines()))
    except csv.Error as error:
        raise CompareError(f"{path}: not CSV ({error})")
    if not lines or any(column not in lines[0] for column in VALUE_COLUMNS):
        raise CompareError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
    header = lines[0]

    for line_number, cells in enumerate(lines[1:], 2):
        where = f"{path}: line {line_number}"
        if not cells:
            continue
        if len(cells) != len(header):
            raise CompareError(f"{where}: {len(cells)} fields, the header has {len(header)}")
        entry = dict(zip(header, cells))
        if entry["row"] not in wanted or entry["netlist"] != netlist:
            continue
        figure = wanted[entry["row"]]
        if entry["unit"] != figure.unit:
            raise CompareError(f"{where}: {entry['row']} is in {entry['unit']!r}, expected {figure.unit}")

        text = entry["where"]
        if figure.bounds:
            statistic = SAMPLES.fullmatch(text)
            if statistic is None:
                raise CompareError(f"{where}: where {text!r} is not a corner and icm=VALUE with the 3sigma of the samples")
            text = statistic.group("point")

        # The rest of the where field (cload for the delay) is not matched. A second line at the
        # same corner and icm fails, because the prediction could belong to either.
        corner, *others = text.split() or [""]
        settings = dict(other.split("=", 1) for other in others if "=" in other)
        if not corner or len(settings) != len(others) or "icm" not in settings:
            raise CompareError(f"{where}: where {entry['where']!r} is not a corner and icm=VALUE")
        point = point_key(corner, settings["icm"], where)
        value = number(entry["value"], f"{where}: value")
        if figure.bounds:
            found[entry["row"]].setdefault(point, []).append(value)
            continue
        if point in found[entry["row"]]:
            raise CompareError(f"{where}: {entry['row']} at {point_name(point)} is given twice")
        found[entry["row"]][point] = value

    for row, values in found.items():
        if not values:
            raise CompareError(f"{path}: no {row} figure on the {netlist} netlist, so the run did not simulate it")
        if not wanted[row].bounds:
            continue
        for point, pair in values.items():
            if len(pair) != 2 or not pair[0] < pair[1]:
                shown = " then ".join(f"{value:g}" for value in pair)
                raise CompareError(f"{path}: {row} at {point_name(point)} has {shown} {wanted[row].unit}, "
                                   f"which is not a lower and then an upper bound")
            values[point] = tuple(pair)
    return found


def sigma(bounds: dict) -> dict:
    return {point: (upper - lower) / 6 for point, (lower, upper) in bounds.items()}


def read_report(path: Path, netlist: str, compared=tuple(FIGURES.values())) -> dict:
    """The report's spec item and figure of every compared row."""
    try:
        report = json.loads(read_text(path))
        verdict = report["verdict"]
        items = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
        figures = report["figures"]
    except json.JSONDecodeError as error:
        raise CompareError(f"{path}: not JSON ({error})")
    except (KeyError, TypeError) as error:
        raise CompareError(f"{path}: no verdict, figures or spec check items ({error!r} missing)")

    # Rows measured only on the schematic carry a /schematic item and a .schematic figure
    found = {"verdict": verdict}
    for figure in compared:
        row = figure.row
        item = f"{row}/schematic" if netlist == "schematic" else row
        name = f"spec.{row}.schematic" if netlist == "schematic" else f"spec.{row}"
        if item not in items:
            raise CompareError(f"{path}: the spec check has no item {item}")
        if name not in figures:
            raise CompareError(f"{path}: no figure {name}, so the run did not simulate {row}")
        found[row] = (f"{item} {items[item]}", number(str(figures[name]), f"{path}: figure {name}"))
    return found


# Comparison

def magnitude(value: float, in_db: bool, where: str) -> float:
    if in_db:
        try:
            value = 10 ** (value / 20)
        except OverflowError:
            raise CompareError(f"{where}: {value:g} dB is out of range as V/V")
    if not value > 0:
        raise CompareError(f"{where}: {value:g} is not positive")
    return value


def compare(name: str, predicted: dict, measured: dict, sources: tuple, unpredicted=(), partial=False) -> Comparison:
    """With partial, a measured point without a prediction is listed as not compared."""
    figure = STEP if name == "step" else FIGURES[name]
    predicted_there = sorted(point for point in predicted if point[0] in unpredicted)
    if predicted_there:
        raise CompareError(f"{sources[0]}: {name} at {point_name(predicted_there[0])}, a corner named as unpredicted")
    skipped = sorted(point for point in measured
                     if point[0] in unpredicted or (partial and point not in predicted))
    measured = {point: value for point, value in measured.items() if point not in skipped}
    for have, lack, missing in ((sources[0], sources[1], set(predicted) - set(measured)),
                                (sources[1], sources[0], set(measured) - set(predicted))):
        if missing:
            shown = ", ".join(point_name(point) for point in sorted(missing)[:3])
            more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
            raise CompareError(f"{lack}: no {name} at {shown}{more}, which {have} has")

    result = Comparison(name, figure.unit, len(predicted), unpredicted=skipped)
    for point in sorted(predicted):
        where = f"{name} at {point_name(point)}"
        first = magnitude(predicted[point], figure.in_db, f"{sources[0]}: {where}")
        second = magnitude(measured[point], figure.in_db, f"{sources[1]}: {where}")
        ratio = max(first, second) / min(first, second)
        entry = (ratio, point, predicted[point], measured[point])
        if result.worst is None or ratio > result.worst[0]:
            result.worst = entry
        if ratio > LIMIT:
            result.failing.append(entry)
    return result


def describe(entry: tuple, unit: str) -> str:
    ratio, point, predicted, measured = entry
    return f"{ratio:.4f} at {point_name(point)}, predicted {predicted:g} {unit}, measured {measured:g} {unit}"


def run(predictions: Path, report_path: Path, values_path: Path, netlist: str, unpredicted=(),
        steps: Path = None) -> tuple[dict, list]:
    predicted = read_predictions(predictions)
    measured = read_values(values_path, netlist)
    report = read_report(report_path, netlist)
    figures = list(FIGURES.values())
    if steps is not None:
        predicted.update(read_predictions(steps, (STEP,)))
        measured.update(read_values(values_path, netlist, (STEP,)))
        report.update(read_report(report_path, netlist, (STEP,)))
        figures.append(STEP)

    # The report's figure is the worst value of the row, so it must be one of the values of the same run
    for figure in figures:
        value = report[figure.row][1]
        numbers = measured[figure.row].values()
        if figure.bounds:
            numbers = [bound for pair in numbers for bound in pair]
        if not any(math.isclose(value, other, rel_tol=1e-6) for other in numbers):
            raise CompareError(f"{report_path}: figure {value:g} of {figure.row} is none of the values in {values_path}, "
                               f"so the two files are not from the same run")

    results = []
    for name, figure in FIGURES.items():
        values = sigma(measured[figure.row]) if figure.bounds else measured[figure.row]
        results.append(compare(name, predicted[figure.column], values, (predictions, values_path), unpredicted))
    if steps is not None:
        results.append(compare("step", predicted[STEP.column], measured[STEP.row], (steps, values_path),
                               unpredicted, partial=True))
    return report, results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="chavra compare",
                                     description="compare predicted gain, delay and offset sigma with a signoff run")
    parser.add_argument("--predictions", default="build/predict/comparator.tsv")
    parser.add_argument("--report", default="build/signoff/comparator/report.json")
    parser.add_argument("--values", default="build/signoff/comparator/spec/values.csv")
    parser.add_argument("--netlist", default="schematic", help="schematic or layout, as in values.csv")
    parser.add_argument("--unpredicted", action="append", default=[], metavar="CORNER",
                        help="a corner that the predictions cannot reach, listed as not compared")
    parser.add_argument("--steps", help="the trim plan's predicted steps (chavra plan --steps), compared with trim_step")
    args = parser.parse_args(argv)

    try:
        report, results = run(Path(args.predictions), Path(args.report), Path(args.values), args.netlist,
                              tuple(args.unpredicted), Path(args.steps) if args.steps else None)
    except CompareError as error:
        print(f"compare: FAIL, {error}", file=sys.stderr)
        return 1

    rows = [figure.row for figure in FIGURES.values()] + ([STEP.row] if args.steps else [])
    print(f"{args.report}: signoff verdict {report['verdict']}, spec items "
          + ", ".join(report[row][0] for row in rows))
    for result in results:
        print(f"{result.name}: {result.points} points, worst ratio {describe(result.worst, result.unit)}")
        for entry in result.failing:
            print(f"  beyond {LIMIT:g}: {describe(entry, result.unit)}")
        if result.unpredicted:
            corners = sorted({point[0] for point in result.unpredicted})
            print(f"  not compared: {len(result.unpredicted)} points at {', '.join(corners)}, where there is no prediction")
    failing = sum(len(result.failing) for result in results)
    if failing:
        total = sum(result.points for result in results)
        print(f"compare: FAIL, {failing} of {total} points beyond a ratio of {LIMIT:g}")
        return 1
    print(f"compare: pass, every ratio within {LIMIT:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
