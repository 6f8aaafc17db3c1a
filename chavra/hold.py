"""Holds of the offset and trimmed runs of a signoff run against the row chavra:bench:hold of signoff/pending."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from chavra import benches, design, planner, stretch

KEY = "chavra:bench:hold"
RUN = re.compile(r"^(?P<group>\w+?_icm_(?P<icm>[0-9.]+))_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

# Bench, the limits row whose samples it runs, and the figure of that row
ROWS = {"offset": ("offset_untrimmed", "offset.vos_mv"), "trimmed": ("offset_trimmed", "trimmed.residual_mv")}

# Trimmed figures of the full codes, such as hold_failed_plus15
FULL_CODE = re.compile(r"^hold_failed_(plus|minus)(\d+)$")

# Failing runs as the pending reason names them: the bench, the corner and common mode, the
# samples as a list of numbers and ranges or a star for all, and for the trimmed bench the code,
# such as "trimmed tt_icm_0.6_sample_4,9-12 code +15"
NAMED = re.compile(r"\b(offset|trimmed) (\w+?_icm_[0-9.]+)_sample_(\*|\d+(?:-\d+)?(?:,\d+(?:-\d+)?)*)"
                   r"(?: code ([+-]?\d+))?(?!\d)")


class HoldError(Exception):
    pass


def hold_name(index: int) -> str:
    """Words for hold 1 to 5 in the order the benches run them."""
    multiple = benches.HOLD["multiples"][index - 1]
    if multiple == 0:
        return f"hold {index}, at the threshold"
    side = "above" if multiple > 0 else "below"
    return f"hold {index}, {abs(multiple):g} spans {side}"


def code_text(code) -> str:
    if code is None:
        return ""
    return f" code {code:+d}" if code else " code 0"


def ranges(numbers: list) -> str:
    """Sample numbers as the reason lists them, such as 1-3,7."""
    parts, numbers = [], sorted(numbers)
    start = previous = numbers[0]
    for number in numbers[1:] + [None]:
        if number is not None and number == previous + 1:
            previous = number
            continue
        parts.append(str(start) if start == previous else f"{start}-{previous}")
        if number is not None:
            start = previous = number
    return ",".join(parts)


# Limits

def expected_runs(limits: Path) -> dict:
    """The common modes and sample count that each bench runs in signoff."""
    data = design.read_toml(limits, HoldError)
    found = {}
    for bench, (name, figure) in ROWS.items():
        row = planner.spec_row(data, limits, name, error=HoldError)
        if row.get("figure") != figure:
            raise HoldError(f"{limits}: spec.{name}.figure: {row.get('figure')!r}, expected {figure!r}")
        samples = row.get("samples")
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
            raise HoldError(f"{limits}: spec.{name}.samples: {samples!r} is not a sample count")
        icm = row["at"].get("icm") if isinstance(row.get("at"), dict) else None
        if not isinstance(icm, list) or not icm or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) for value in icm):
            raise HoldError(f"{limits}: spec.{name}.at.icm: {icm!r} is not a list of common modes")
        found[bench] = ([float(value) for value in icm], samples)
    return found


# Report and runs

def read_report(path: Path) -> None:
    """The report must exist and hold the spec check, or the run folders beside it are not a signoff run's."""
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise HoldError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise HoldError(f"{path}: file not readable ({error})") from None
    except json.JSONDecodeError as error:
        raise HoldError(f"{path}: not JSON ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        raise HoldError(f"{path}: no spec check, so the run did not simulate the benches")


def whole(log: Path, name: str, value: float, top: int) -> int:
    if not value.is_integer() or not 0 <= value <= top:
        raise HoldError(f"{log}: {name} = {value:g} is not a whole number from 0 to {top}")
    return int(value)


def read_log(bench: str, log: Path) -> dict:
    """The first failed hold of each code that the run held (None for the offset bench), 0 where all passed."""
    figures = {}
    for name, value in FIGURE.findall(log.read_text()):
        if name not in ("held_still", "code") and not name.startswith("hold_failed"):
            continue
        if name in figures:
            raise HoldError(f"{log}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise HoldError(f"{log}: {name} = {value!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise HoldError(f"{log}: {name} = {value} is not finite")

    holds = len(benches.HOLD["multiples"])
    needed = ["held_still", "hold_failed"] + (["code"] if bench == "trimmed" else [])
    missing = [name for name in needed if name not in figures]
    if missing:
        raise HoldError(f"{log}: printed no {', '.join(missing)}")
    held = whole(log, "held_still", figures.pop("held_still"), 1)

    if bench == "offset":
        failed = {None: whole(log, "hold_failed", figures.pop("hold_failed"), holds)}
    else:
        code = figures.pop("code")
        if not code.is_integer():
            raise HoldError(f"{log}: code = {code:g} is not a whole code")
        failed = {int(code): whole(log, "hold_failed", figures.pop("hold_failed"), holds)}
        full = {}
        for name in list(figures):
            match = FULL_CODE.match(name)
            if match:
                full[match[1]] = (int(match[2]), whole(log, name, figures.pop(name), holds))
        if set(full) != {"plus", "minus"} or full["plus"][0] != full["minus"][0]:
            raise HoldError(f"{log}: printed no hold_failed_plus and hold_failed_minus of one full code")
        for side, (magnitude, index) in full.items():
            # A sample trimmed to a full code holds at it twice, and the first failure is named
            code = magnitude if side == "plus" else -magnitude
            failed[code] = failed.get(code) or index
    if figures:
        raise HoldError(f"{log}: unknown hold figure {', '.join(sorted(figures))}")
    if held != (not any(failed.values())):
        raise HoldError(f"{log}: held_still = {held} disagrees with the failed holds it printed")
    return failed


def read_runs(folder: Path, bench: str, icm: list, samples: int) -> tuple:
    """The failed hold of every (bench, group, sample, code) that the folder's runs held, and the
    problems of the runs that cannot be read."""
    if not folder.is_dir():
        raise HoldError(f"{folder}: no such folder of runs")
    held, problems, seen = {}, [], set()
    for entry in sorted(folder.iterdir()):
        match = RUN.match(entry.name)
        if not entry.is_dir() or not match:
            continue
        seen.add((float(match["icm"]), int(match["sample"])))
        log = entry / "run.log"
        if not log.is_file():
            problems.append(f"{bench} {entry.name}: no run.log")
            continue
        try:
            failed = read_log(bench, log)
        except (HoldError, OSError, UnicodeDecodeError) as error:
            problems.append(f"{bench} {entry.name}: {error}")
            continue
        for code, index in failed.items():
            held[(bench, match["group"], int(match["sample"]), code)] = index

    for level in icm:
        lacking = [number for number in range(1, samples + 1) if (level, number) not in seen]
        if lacking:
            problems.append(f"{bench}: no run of sample {ranges(lacking)} at {level:g} V in {folder}")
    return held, problems


# Reason

def named(reason: str, held: dict) -> tuple:
    """The runs and codes that the reason names, and the names that match no run."""
    found, unmatched = set(), []
    for match in NAMED.finditer(reason):
        bench, group, listed, code = match[1], match[2], match[3], match[4]
        code = None if code is None else int(code)
        if listed == "*":
            keys = {key for key in held if key[:2] == (bench, group) and key[3] == code}
        else:
            keys = set()
            for part in listed.split(","):
                first, _, last = part.partition("-")
                keys |= {(bench, group, number, code) for number in range(int(first), int(last or first) + 1)}
        if not keys:
            unmatched.append(match[0])
        found |= keys
    return found, unmatched


def key_text(key: tuple) -> str:
    bench, group, sample, code = key
    return f"{bench} {group}_sample_{sample}{code_text(code)}"


def order(key: tuple) -> tuple:
    """Bench, group, sample and code, the offset bench's code of None taken as zero."""
    return key[:-1] + (key[-1] or 0,)


def names(keys) -> list:
    """The shortest names of the reason for these runs and codes, one a group and code."""
    groups = {}
    for bench, group, sample, code in keys:
        groups.setdefault((bench, group, code), []).append(sample)
    return [f"{bench} {group}_sample_{ranges(samples)}{code_text(code)}"
            for (bench, group, code), samples in sorted(groups.items(), key=lambda item: order(item[0]))]


# Check

def check(report: Path, limits: Path, pending: Path) -> tuple[list, list]:
    """The line of each bench and failing run, and the line of each mismatch with the pending file."""
    expected = expected_runs(limits)
    read_report(report)
    try:
        listed = stretch.read_pending(pending)
    except stretch.StretchError as error:
        raise HoldError(str(error)) from None

    lines, mismatches, held = [], [], {}
    for bench, (icm, samples) in expected.items():
        found, problems = read_runs(report.parent / "spec" / bench, bench, icm, samples)
        runs = {key[:3] for key in found}
        still = runs - {key[:3] for key, index in found.items() if index}
        lines.append(f"{bench}: {len(runs)} runs read, {len(still)} hold still")
        held.update(found)
        mismatches += problems
    failing = {key: index for key, index in held.items() if index}
    lines += [f"{key_text(key)}: {hold_name(failing[key])}, fails" for key in sorted(failing, key=order)]
    if failing:
        lines.append(f"names for the reason of {KEY}: " + ", ".join(names(failing)))

    reason = listed.get(KEY)
    if reason is None:
        if failing:
            mismatches.append(f"{len(failing)} runs and codes do not hold still, so {pending} must list {KEY} naming them")
    elif not failing:
        mismatches.append(f"every run holds still, so {pending} must not list {KEY}")
    else:
        keys, unmatched = named(reason, held)
        mismatches += [f"{KEY} in {pending} does not name {key_text(key)}, which does not hold still"
                       for key in sorted(set(failing) - keys, key=order)]
        mismatches += [f"{KEY} in {pending} names {key_text(key)}, which holds still or was not run"
                       for key in sorted(keys - set(failing), key=order)]
        mismatches += [f"{KEY} in {pending} names {text}, which matches no run" for text in unmatched]
    return lines, mismatches


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="chavra check-hold",
                                     description="hold the row chavra:bench:hold of the pending file to a signoff run")
    parser.add_argument("--report", default="build/signoff/comparator/report.json")
    parser.add_argument("--limits", default="signoff/comparator.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    try:
        lines, mismatches = check(Path(args.report), Path(args.limits), Path(args.pending))
    except HoldError as error:
        print(f"check-hold: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    for mismatch in mismatches:
        print(f"fail: {mismatch}")
    if mismatches:
        count = f"{len(mismatches)} disagreement" + ("s" if len(mismatches) > 1 else "")
        print(f"check-hold: FAIL, {count} between {args.pending} and the runs beside {args.report}")
        return 1
    print(f"check-hold: pass, {args.pending} names exactly the runs that do not hold still")
    return 0


if __name__ == "__main__":
    sys.exit(main())
