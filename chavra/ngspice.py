"""Batch ngspice runs, one run folder and one thread each."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Lines that mean the run cannot be trusted, even when ngspice exits with 0
FAILURE = re.compile(
    r"^(error|.*\berror\b.*:|.*measure.*failed|.*no such vector|.*simulation\(s\) aborted|"
    r".*singular matrix|.*timestep too small|.*could not find).*$",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(Exception):
    pass


def model_library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"{library}: no such model library")
    return library


def run(deck: str, folder: Path, outputs=(), name: str = "run") -> str:
    """Run one deck in its own folder and return the log; every output must exist."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.cir").write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder.resolve()))
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.cir"],
        cwd=folder, env=environment, capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    found = FAILURE.search(log)
    if result.returncode != 0:
        reason = f" ({found.group(0).strip()})" if found else ""
        raise SimulationError(f"{folder / name}.cir: ngspice exited with {result.returncode}{reason}")
    if found:
        raise SimulationError(f"{folder / name}.cir: {found.group(0).strip()}")
    for output in outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{folder / name}.cir: wrote no {output}")
    return log


def read_printout(path: Path, pattern: str, label=lambda groups: groups[0]) -> list:
    """The (key groups, value) of every line of a printed file. Each line must match pattern, whose
    last group is a finite number; a blank line is skipped and a key given twice fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    entries = []
    seen = set()
    for line in text.splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(pattern, line)
        if not found:
            raise SimulationError(f"{path}: line not understood: {line.strip()!r}")
        *key, text_value = found.groups()
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"{path}: {label(key)}: {text_value!r} is not a number")
        if tuple(key) in seen:
            raise SimulationError(f"{path}: {label(key)}: given twice")
        seen.add(tuple(key))
        entries.append((tuple(key), value))
    return entries
