"""Stretch rows of the last signoff run against their rows in signoff/pending."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from chavra import design

PREFIX = "chavra:stretch:"

# Pending key and the stretch rows of the limits file that it stands for
KEYS = {
    "chavra:stretch:delay_spread": ("delay_spread",),
    "chavra:stretch:input_noise": ("input_noise",),
    "chavra:stretch:trim_corners": ("trim_range_corners", "trim_step_corners"),
}


class StretchError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    minimum: float = None
    maximum: float = None
    unit: str = ""

    def limit(self) -> str:
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return ", ".join(parts)

    def margin(self, value: float) -> float:
        """How far the value lies inside its nearer bound, negative outside."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def meets(self, value: float) -> bool:
        # signoff fails a value that meets a lone max only by being negative, so we do too
        if self.minimum is None and value < 0:
            return False
        return self.margin(value) >= 0


@dataclass(frozen=True)
class Result:
    row: Row
    state: str
    figure: str = ""
    value: float = None

    def line(self) -> str:
        unit = f" {self.row.unit}" if self.row.unit else ""
        if self.value is None:
            return f"{self.row.name} {self.state} ({self.row.limit()}{unit})"
        return f"{self.row.name} {self.state} at {self.value:.10g}{unit} ({self.row.limit()}, {self.figure})"


def bound(row: dict, key: str, path: Path, name: str):
    if key not in row:
        return None
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StretchError(f"{path}: spec.{name}.{key}: {value!r} is not a number")
    return float(value)


# Limits

def read_limits(path: Path) -> dict:
    """Every stretch row of the limits file by name."""
    limits = design.read_toml(path, StretchError)
    rows = limits.get("spec")
    if not isinstance(rows, list):
        raise StretchError(f"{path}: spec: missing")

    found = {}
    for number, row in enumerate(rows, 1):
        if not isinstance(row, dict):
            raise StretchError(f"{path}: spec row {number} is not a table")
        stretch = row.get("stretch", False)
        if not isinstance(stretch, bool):
            raise StretchError(f"{path}: spec row {number}: stretch = {stretch!r} is not true or false")
        if not stretch:
            continue
        name = row.get("name")
        if not isinstance(name, str) or not name:
            raise StretchError(f"{path}: stretch row {number} has no name")
        if name in found:
            raise StretchError(f"{path}: spec.{name}: listed more than once")
        unit = row.get("unit", "")
        if not isinstance(unit, str):
            raise StretchError(f"{path}: spec.{name}.unit: {unit!r} is not text")
        minimum, maximum = bound(row, "min", path, name), bound(row, "max", path, name)
        if minimum is None and maximum is None:
            raise StretchError(f"{path}: spec.{name}: a stretch row needs min or max")
        if minimum is not None and maximum is not None and minimum > maximum:
            raise StretchError(f"{path}: spec.{name}: min {minimum:g} is above max {maximum:g}")
        found[name] = Row(name, minimum, maximum, unit)
    return found


def check_keys(rows: dict, path: Path) -> None:
    mapped = [name for names in KEYS.values() for name in names]
    unknown = [name for name in rows if name not in mapped]
    if unknown:
        raise StretchError(f"{path}: stretch row {', '.join(unknown)} has no pending key in chavra/stretch.py")
    lacking = [name for name in mapped if name not in rows]
    if lacking:
        raise StretchError(f"{path}: no stretch row {', '.join(lacking)}, which chavra/stretch.py maps to a pending key")


# Report

def read_report(path: Path, rows: dict) -> dict:
    """The report's figures of each stretch row by figure name, one per netlist item."""
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise StretchError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StretchError(f"{path}: file not readable ({error})") from None
    except json.JSONDecodeError as error:
        raise StretchError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise StretchError(f"{path}: no figures")

    # Without the spec check every stretch row would read as not measured and pass when listed
    checks = report.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        raise StretchError(f"{path}: no spec check, so the run did not judge the stretch rows")

    found = {name: {} for name in rows}
    for figure, value in report["figures"].items():
        parts = figure.split(".")
        if len(parts) < 2 or parts[0] != "spec" or parts[1] not in found:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StretchError(f"{path}: figure {figure}: {value!r} is not a number")
        found[parts[1]][figure] = float(value)
    return found


def judge(row: Row, figures: dict) -> Result:
    if not figures:
        return Result(row, "not measured")

    # The worst item is a missed one first, then the one nearest its bound
    figure = min(sorted(figures), key=lambda name: (row.meets(figures[name]), row.margin(figures[name])))
    value = figures[figure]
    return Result(row, "met" if row.meets(value) else "missed", figure, value)


# Pending

def read_pending(path: Path) -> dict:
    """The reason of every row by key."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise StretchError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StretchError(f"{path}: file not readable ({error})") from None

    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise StretchError(f"{path}: line {number}: a row needs a key and a reason")
        if parts[0] in rows:
            raise StretchError(f"{path}: line {number}: {parts[0]} is listed twice")
        rows[parts[0]] = parts[1].strip()
    return rows


# Check

def check(report: Path, limits: Path, pending: Path) -> tuple[list, list]:
    """The line of each key and the line of each mismatch with the pending file."""
    rows = read_limits(limits)
    check_keys(rows, limits)
    figures = read_report(report, rows)
    listed = read_pending(pending)

    lines, mismatches = [], []
    width = max(len(key) for key in KEYS)
    for key, names in KEYS.items():
        results = [judge(rows[name], figures[name]) for name in names]
        met = all(result.state == "met" for result in results)
        state = "met" if met else "not met"
        shown = "listed" if key in listed else "not listed"
        lines.append(f"{key:{width}}  {state}, {shown}: " + ", ".join(result.line() for result in results))
        if met and key in listed:
            mismatches.append(f"{key} is met, so {pending} must not list it")
        if not met and key not in listed:
            mismatches.append(f"{key} is not met, so {pending} must list it with its worst figure")

    for key in sorted(listed):
        if key.startswith(PREFIX) and key not in KEYS:
            mismatches.append(f"{key} in {pending} stands for no stretch row known to chavra/stretch.py")
    return lines, mismatches


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="chavra check-stretch",
                                     description="hold the stretch rows of the pending file to a signoff run")
    parser.add_argument("--report", default="build/signoff/comparator/report.json")
    parser.add_argument("--limits", default="signoff/comparator.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    try:
        lines, mismatches = check(Path(args.report), Path(args.limits), Path(args.pending))
    except StretchError as error:
        print(f"check-stretch: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    for mismatch in mismatches:
        print(f"fail: {mismatch}")
    if mismatches:
        count = f"{len(mismatches)} key" + ("s" if len(mismatches) > 1 else "")
        print(f"check-stretch: FAIL, {args.pending} disagrees with {args.report} on {count}")
        return 1
    print(f"check-stretch: pass, {args.pending} lists exactly the stretch keys that are not met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
