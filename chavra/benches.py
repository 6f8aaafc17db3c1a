"""Testbenches of the comparator, rendered from templates/bench_*.spice.j2 for signoff."""

from pathlib import Path

import jinja2

from chavra.netlist import TEMPLATES

LIMITS = TEMPLATES.parent / "signoff" / "comparator.limits.toml"

BENCHES = ("dc", "delay", "noise", "powerup", "offset", "trim", "trimmed")

# Search settings shared by the benches, in volts of differential input
SEARCH = {
    "span": 0.1,
    "bisections": 40,
    "coarse": 1e-6,
    "fine": 1e-8,
    "window": 1e-5,
    "widenings": 12,
}


# Trim bench brackets: about the threshold that the last step predicts, then about the last
# threshold, and about the threshold at 27 C for the full-code shifts at other temperatures
TRIM_BRACKET = {"bracket_predicted": 1.5e-4, "bracket_below": 1e-3, "bracket_above": 4e-3, "bracket_drift": 2e-3}

# Trimmed bench: the slow ramp about each threshold, in V and V/s, and the least relative change
# of the supply current that shows a temperature change took
TRIMMED = {"rate": 5e-3, "half_width": 5e-4, "ramp_step": 1e-4, "ramp_max_step": 5e-4, "moved": 1e-3,
           # Searches start from a bracket of this half-width about zero at the code found and about
           # the threshold at 27 C at other temperatures, and from the threshold at the code found
           # to this far beyond it at full code. Away from 27 C the threshold only centres the ramp,
           # so that search stops at the coarser centring width.
           "bracket": 2e-3, "full_bracket": 2e-2, "centring": 2e-5}

# Holds after the ramp, in multiples of the 10 to 90 percent input span about the threshold and in
# the order they run, each of length seconds, reached over edge seconds and integrated in steps of
# at most max_step. A hold fails when OUT swings by more than swing times VDD over its second half,
# or, from railed spans out, ends farther than rail times VDD from the rail that its side calls
# for. The span's ends and its centre are each bisected a fixed number of times.
# The length is chosen long against the slowest pole of the nominal sample, which an AC analysis
# that the repository does not keep put near 22 us, and max_step is meant to resolve oscillations
# of a few microseconds. Neither choice is checked by a bench yet.
HOLD = {"multiples": (0, 2, -0.5, 0.5, -2), "railed": 2, "swing": 0.1, "rail": 0.1,
        "length": 2.5e-4, "edge": 1e-6, "max_step": 1.25e-6, "bisections": 6, "centre_bisections": 4}


# Delay events: the input rests on the far side of the threshold, then steps past it
DELAY = {
    "start": 0.1,
    "small": 0.005,
    "large": 0.5,
    "margin": 0.01,
    "edge": 1e-9,
    "settle": 1e-6,
    "windows": {"5mv": 6e-6, "500mv": 1e-6},
    # The transient runs this far past the last window, so that the measure at its end lies inside
    "tail": 1e-8,
    "step": 1e-9,
    "max_step": 5e-9,
    # The inp and inn drives seek their own threshold this far either side of the symmetric one
    "bracket": 1e-3,
    # Largest error in V of an input against its share of the difference over a transient, which
    # shows that the alter of the drive took
    "share_error": 1e-6,
}

# Delay drives, each the share of the input difference on INP and on INN. The symmetric drive
# comes first because the others search about its threshold, and only it steps by 500 mV.
DRIVES = (
    {"name": "symmetric", "suffix": "", "inp": 0.5, "inn": 0.5},
    {"name": "inp", "suffix": "_inp", "inp": 1.0, "inn": 0.0},
    {"name": "inn", "suffix": "_inn", "inp": 0.0, "inn": 1.0},
)


def delay_events(settings=DELAY):
    """Source corners of the step input and the four events it holds."""
    start, edge, settle = settings["start"], settings["edge"], settings["settle"]
    levels = {"5mv": (str(settings["small"]), f"-{settings['small']}"), "500mv": ("{large}", "{-large}")}
    time = settle
    steps = [(0.0, f"-{start}")]
    events = []
    for size in ("5mv", "500mv"):
        window = settings["windows"][size]
        for edge_name, sign in (("rise", 1), ("fall", -1)):
            target = levels[size][0 if sign > 0 else 1]
            events.append({"name": f"{edge_name}_{size}", "edge": edge_name, "time": time, "end": time + window})
            steps += [(time, steps[-1][1]), (time + edge, target), (time + window, target)]
            stop = time + window
            steps.append((stop + edge, f"{sign * start}"))
            time += window + settle
    return steps[:-1], events, stop


def delay_drives(events, settings=DELAY, drives=DRIVES) -> list:
    """Each drive with its events and the end of its transient: every event for the symmetric drive,
    the 5 mV events for the others."""
    found = []
    for drive in drives:
        kept = events if drive is drives[0] else [event for event in events if event["name"].endswith("_5mv")]
        end = max(event["end"] for event in kept) + settings["tail"]
        labels = [event["name"] + drive["suffix"] for event in kept]
        small = [label for event, label in zip(kept, labels) if event["name"].endswith("_5mv")]
        found.append(dict(drive, stop=f"{end:.9g}", small=small,
                          events=[dict(event, label=label, time=f"{event['time']:.9g}", end=f"{event['end']:.9g}")
                                  for event, label in zip(kept, labels)]))
    return found


def dut_line(chosen) -> str:
    """The comparator with its trim code at zero and CAL low."""
    trim_pins = " ".join("0" for _ in range(chosen.trim.bits + 1))
    return f"XDUT VDD 0 INP INN OUT {trim_pins} 0 comparator"


def trim_pins(chosen) -> list:
    """Trim pins from the sign down to the least magnitude bit."""
    return [f"TRIM{bit}" for bit in range(chosen.trim.bits, -1, -1)]


def trim_codes(chosen) -> list:
    """Every signed code with the level of each trim pin: the sign pin is high for a positive code."""
    bits = chosen.trim.bits
    full = 2 ** bits - 1
    codes = []
    for index, value in enumerate(range(-full, full + 1)):
        levels = [value > 0] + [bool(abs(value) >> bit & 1) for bit in range(bits - 1, -1, -1)]
        codes.append({"index": index, "value": value, "pins": list(zip(trim_pins(chosen), levels))})
    return codes


def supply_limit(limits: Path = LIMITS) -> float:
    """The supply_current limit in A, which the powerup bench holds every settled current to."""
    from chavra import planner

    return planner.spec_bound(planner.read_toml(limits), limits, "supply_current", "max", "uA") * 1e-6


def render(chosen, limits: Path = LIMITS) -> dict:
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    steps, events, _ = delay_events()
    drives = delay_drives(events)
    codes = trim_codes(chosen)
    values = dict(SEARCH, dut=dut_line(chosen), stages=chosen.comparator.stages, supply_limit=f"{supply_limit(limits):.9g}",
                  trim_dut=f"XDUT VDD 0 INP INN OUT {' '.join(trim_pins(chosen))} 0 comparator",
                  pins_dut=f"XDUT VDD 0 INP INN OUT {' '.join(trim_pins(chosen))} CAL comparator",
                  cal_pins=trim_pins(chosen) + ["CAL"], trimmed=TRIMMED, hold=HOLD,
                  trim_pins=trim_pins(chosen), codes=codes, zero=len(codes) // 2, **TRIM_BRACKET,
                  steps=[(f"{time:.9g}", level) for time, level in steps], drives=drives,
                  **{key: DELAY[key] for key in ("start", "large", "margin", "step", "max_step", "bracket", "share_error")})
    return {name: environment.get_template(f"bench_{name}.spice.j2").render(**values) for name in BENCHES}


def write(decks: dict, folder: Path) -> list:
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in decks.items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        written.append(path)
    return written


def standalone(bench: str, netlist: str, process: str = "tt", temp: float = 27, models: bool = True, **params) -> str:
    """A bench made runnable without signoff, for the bench tests: models, parameters and cells ahead of it."""
    from chavra.ngspice import model_library

    title, _, body = bench.partition("\n")
    lines = [title, f".temp {temp}"]
    if models:
        lines.insert(1, f'.lib "{model_library()}" {process}')
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n" + netlist + "\n" + body
