"""Operating-point check of the first stage: chavra check-front.

The netlist is solved by ngspice at tt, at every common mode of the check and at trim codes zero,
+full and -full, each with the differential input at which the first stage's outputs balance, as
the comparator runs about its threshold once trimmed. The check holds the first stage to the aims of the
sizing in specs/comparator.toml: the two pairs' gm at the ends of the common-mode range agree,
the current into each load node is the same at every common mode, and every diode load keeps
its share of the code-zero current at full code of either sign."""

from dataclasses import dataclass
from pathlib import Path

import jinja2

from chavra import design, netlist, ngspice, planner, size

COMMON_MODES = (0.3, 0.45, 0.5, 0.55, 0.6, 0.75, 0.9)
PINS = ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")
PARAMETERS = ("id", "gm")
# Each load node and the two devices that feed it: a PMOS input device and a crosswise mirror
NODES = {"OUTN": ("MP1", "MPM1"), "OUTP": ("MP2", "MPM2")}
DIODES = ("MND1", "MND2", "MPD1", "MPD2")
PROBED = ("MP1", "MP2", "MN1", "MN2", "MPM1", "MPM2") + DIODES
# Balance search in volts of differential input: the full-code trim moves it by about 10 mV
SPAN = 0.05
BISECTIONS = 18
RESOLUTION = 1e-6


class FrontError(Exception):
    pass


@dataclass(frozen=True)
class Code:
    value: int
    levels: tuple


def codes(bits: int, vdd: float) -> list:
    """Code zero, then full code with the sign pin high and with it low."""
    full = 2 ** bits - 1
    zero = tuple((pin, 0) for pin in PINS)
    high = tuple([(PINS[0], vdd)] + [(pin, vdd) for pin in PINS[1:]])
    low = tuple([(PINS[0], 0)] + [(pin, vdd) for pin in PINS[1:]])
    return [Code(0, zero), Code(full, high), Code(-full, low)]


def deck(chosen, corner: dict) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(netlist.TEMPLATES),
                                     undefined=jinja2.StrictUndefined)
    probes = [{"device": name, "model": chosen.device[name].model, "parameter": parameter}
              for name in PROBED for parameter in PARAMETERS]
    return environment.get_template("front_op.spice.j2").render(
        library=ngspice.model_library(), temp=corner["temp"], vdd=corner["vdd"], netlist=netlist.render(chosen),
        common_modes=COMMON_MODES, pins=PINS, codes=codes(chosen.trim.bits, corner["vdd"]), probes=probes,
        span=SPAN, bisections=BISECTIONS, resolution=RESOLUTION)


def read_point(path: Path) -> dict:
    """Current (A, magnitude) and gm (S) of every probed device from one printed operating point."""
    try:
        entries = ngspice.read_printout(path, r"\s*@m\.xdut\.xfront\.x(\w+)\.msky130_fd_pr__\w+\[(\w+)\]\s*=\s*(\S+)\s*",
                                        label=lambda key: f"{key[0]} {key[1]}")
    except ngspice.SimulationError as error:
        raise FrontError(str(error)) from None
    values = {(name.upper(), parameter): abs(value) for (name, parameter), value in entries}
    missing = [f"{name} {parameter}" for name in PROBED for parameter in PARAMETERS if (name, parameter) not in values]
    if missing:
        raise FrontError(f"{path}: no {', '.join(missing)}")
    return values


@dataclass
class Result:
    lines: list
    failures: list


def check(points: dict, aims, full: int) -> Result:
    """points maps (code, icm) to the readings of one operating point. Returns the printed table and
    every failure."""
    common = sorted({icm for _, icm in points})
    if not common or any((code, icm) not in points for code in (0, full, -full) for icm in common):
        raise FrontError(f"operating points missing: expected codes 0 and +-{full} at every common mode")
    lines = ["icm V  PMOS gm uS  NMOS gm uS  OUTN load nA  OUTP load nA  "
             + "  ".join(f"{name} keep" for name in DIODES)]
    failures = []
    loads = []
    keeps = {}
    for icm in common:
        zero = points[(0, icm)]
        node = [zero[(first, "id")] + zero[(second, "id")] for first, second in NODES.values()]
        loads += node
        row = [f"{icm:<5g}", f"{zero[('MP1', 'gm')] * 1e6:10.2f}", f"{zero[('MN1', 'gm')] * 1e6:10.2f}",
               f"{node[0] * 1e9:12.0f}", f"{node[1] * 1e9:12.0f}"]
        for name in DIODES:
            base = zero[(name, "id")]
            if base <= 0:
                raise FrontError(f"{name} carries no current at code zero and {icm:g} V")
            keep = min(points[(code, icm)][(name, "id")] for code in (full, -full)) / base
            keeps[(name, icm)] = keep
            row.append(f"{keep * 100:8.0f}%")
        lines.append("  ".join(row))

    # The PMOS pair alone conducts at the lowest common mode and the NMOS pair alone at the highest
    pmos, nmos = points[(0, common[0])][("MP1", "gm")], points[(0, common[-1])][("MN1", "gm")]
    gap = max(pmos, nmos) / min(pmos, nmos) - 1
    lines.append(f"pair gm: PMOS {pmos * 1e6:.2f} uS at {common[0]:g} V, NMOS {nmos * 1e6:.2f} uS at "
                 f"{common[-1]:g} V, {gap * 100:.1f} percent apart (aim {aims.gm_match * 100:g})")
    if gap > aims.gm_match:
        failures.append(f"pair gm {gap * 100:.1f} percent apart, more than {aims.gm_match * 100:g}")
    spread = max(loads) / min(loads) - 1
    lines.append(f"load current {min(loads) * 1e9:.0f} to {max(loads) * 1e9:.0f} nA over the common modes, "
                 f"{spread * 100:.1f} percent apart (aim {aims.load_match * 100:g})")
    if spread > aims.load_match:
        failures.append(f"load current {spread * 100:.1f} percent apart over the common modes, more than "
                        f"{aims.load_match * 100:g}")
    (name, icm), least = min(keeps.items(), key=lambda item: item[1])
    lines.append(f"least share kept at full code: {least * 100:.0f} percent, {name} at {icm:g} V "
                 f"(aim {aims.trim_keep * 100:g})")
    if least < aims.trim_keep:
        failures.append(f"{name} keeps {least * 100:.0f} percent of its current at full code and {icm:g} V, "
                        f"under {aims.trim_keep * 100:g}")
    return Result(lines, failures)


def run(specs: Path, limits: Path, design_path: Path, runs: Path) -> Result:
    try:
        aims = size.read_aims(specs, limits)
        chosen = design.load(design_path)
    except (size.SizeError, design.DesignError) as error:
        raise FrontError(str(error)) from None
    try:
        corner = planner.nominal_corner(limits)
    except planner.PlanError as error:
        raise FrontError(str(error)) from None
    full = 2 ** chosen.trim.bits - 1
    found = codes(chosen.trim.bits, corner["vdd"])
    outputs = [f"point_{index}.txt" for index in range(len(found) * len(COMMON_MODES))]
    try:
        ngspice.run(deck(chosen, corner), runs, outputs)
    except ngspice.SimulationError as error:
        raise FrontError(str(error)) from None
    points = {}
    for code_index, code in enumerate(found):
        for index, icm in enumerate(COMMON_MODES):
            points[(code.value, icm)] = read_point(runs / outputs[code_index * len(COMMON_MODES) + index])
    result = check(points, aims, full)
    result.lines.insert(0, f"First stage at {corner['name']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
                           f"first-stage outputs balanced, from ngspice operating points of {design_path}")
    return result
