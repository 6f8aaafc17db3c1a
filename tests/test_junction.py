import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from chavra import design, layout, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "design" / "comparator.toml"

# Far below a factor of 2 and above the rounding of Magic's printed values
TOLERANCE = 0.01

# Both netlists come from one extraction. The hierarchical one keeps each finger in its own kit
# cell, with the values of that finger alone. The flat one writes the whole diffusion of a net on
# one device, which is where a diffusion shared across cells would show. Magic 8.3.629 also
# writes the first finger of each kit cell with its own values, on top of that total, so a net's
# total is its largest value and not the sum.
EXTRACT = f"""\
load {layout.CELL}
extract all
ext2spice -o flat.spice
ext2spice hierarchy on
ext2spice -o hierarchical.spice
puts "{layout.CELL}: written"
quit -noprompt
"""

RAILS = set(layout.RAILS.values())
KEYS = ("ad", "pd", "as", "ps")


@dataclass(frozen=True)
class Side:
    net: str
    area: float
    perimeter: float


@dataclass(frozen=True)
class Finger:
    device: str
    model: str
    gate: str
    body: str
    sides: tuple


# Reading both sides

def values(instance, where):
    found = {}
    for key in KEYS:
        if key not in instance.parameters:
            raise ValueError(f"{where}: {instance.name} has no {key}")
        try:
            found[key] = float(instance.parameters[key])
        except ValueError:
            raise ValueError(f"{where}: {instance.name}: {key}={instance.parameters[key]} is not a number") from None
    return found


def finger(device, instance, nets, where):
    drain, gate, source, body = nets
    found = values(instance, where)
    return Finger(device, instance.model.removeprefix("sky130_fd_pr__"), gate, body,
                  (Side(drain, found["ad"], found["pd"]), Side(source, found["as"], found["ps"])))


def schematic(text):
    # One finger and its count for every transistor of the front
    counts = {}
    for instance in spice.parse(text)[layout.CELL].instances:
        counts[instance.name[1:]] = (finger(instance.name[1:], instance, instance.nets, "netlist"),
                                     int(instance.parameters["m"]))
    return counts


def extracted(text):
    # Every finger of the hierarchical extraction by the name the layout gives it (X<device>_<n>),
    # dummies left out
    cells = spice.parse(text)
    if layout.CELL not in cells:
        raise ValueError(f"extraction: no .subckt {layout.CELL}")
    result = []
    for instance in cells[layout.CELL].instances:
        if not instance.name.startswith("X"):
            continue
        if instance.model not in cells:
            raise ValueError(f"extraction: {instance.name} is a {instance.model}, not a finger cell")
        cell = cells[instance.model]
        transistors = [item for item in cell.instances if item.model.startswith("sky130_fd_pr__")]
        if len(transistors) != 1 or len(cell.ports) != len(instance.nets):
            raise ValueError(f"extraction: {instance.name}: cell {cell.name} is not one transistor")
        binding = dict(zip(cell.ports, instance.nets))
        device = instance.name.removeprefix("XX").rsplit("_", 1)[0]
        if device != "dummy":
            result.append(finger(device, transistors[0], [binding[net] for net in transistors[0].nets], "extraction"))
    return result


def flat(text):
    # Every device of the flat extraction, its nets as Magic names them
    cell = spice.parse(f".subckt flat\n{text}\n.ends flat\n")["flat"]
    return [finger(None, instance, instance.nets, "flat extraction") for instance in cell.instances
            if instance.name.startswith("X")]


# Nets and comparisons

def net_names(counts, fingers, ports):
    # Extracted net to netlist net. Ports carry their labels; the rest are found through the
    # gates and bodies, then through the diffusion that the other side of a finger leaves.
    names = {port: port for port in ports}
    problems = []

    def join(theirs, ours):
        if names.setdefault(theirs, ours) != ours:
            problems.append(f"extracted net {theirs} is both {names[theirs]} and {ours}")

    pending = []
    for item in fingers:
        if item.device not in counts:
            continue
        own = counts[item.device][0]
        join(item.gate, own.gate)
        join(item.body, own.body)
        pending.append((item, [side.net for side in own.sides], [side.net for side in item.sides]))

    while pending:
        left = []
        for item, ours, theirs in pending:
            known = [names.get(net) for net in theirs]
            if None not in known:
                if sorted(known) != sorted(ours):
                    problems.append(f"{item.device}: diffusions on {known}, the netlist has {ours}")
            elif known.count(None) == 1:
                index = known.index(None)
                rest = list(ours)
                if known[1 - index] not in rest:
                    problems.append(f"{item.device}: diffusion on {known[1 - index]}, the netlist has {ours}")
                    continue
                rest.remove(known[1 - index])
                join(theirs[index], rest[0])
            else:
                left.append((item, ours, theirs))
        if len(left) == len(pending):
            problems += [f"{item.device}: no net of its diffusions {theirs} is known" for item, _, theirs in left]
            break
        pending = left

    ours = {}
    for theirs, own in names.items():
        if ours.setdefault(own, theirs) != theirs:
            problems.append(f"netlist net {own} is split into {ours[own]} and {theirs} in the layout")
    return names, problems


def apart(ours, theirs):
    return abs(theirs - ours) > TOLERANCE * abs(ours) or (ours == 0) != (theirs == 0)


def compare_fingers(counts, fingers, names):
    problems = []
    seen = {}
    for item in fingers:
        if item.device not in counts:
            problems.append(f"{item.device}: in the layout, not in the netlist")
            continue
        seen[item.device] = seen.get(item.device, 0) + 1
        own = counts[item.device][0]
        if item.model != own.model:
            problems.append(f"{item.device}: {item.model} in the layout, {own.model} in the netlist")
        for side in own.sides:
            matches = [other for other in item.sides if names.get(other.net) == side.net]
            if not matches:
                problems.append(f"{item.device}: no diffusion on {side.net}")
                continue
            # With drain and source on one net the sides are paired by size
            other = min(matches, key=lambda candidate: abs(candidate.area - side.area))
            for name, mine, found in (("area", side.area, other.area), ("perimeter", side.perimeter, other.perimeter)):
                if apart(mine, found):
                    problems.append(f"{item.device}: {name} on {side.net} is {mine} in the netlist, {found} in the layout")
    for device, (_, count) in counts.items():
        if seen.get(device, 0) != count:
            problems.append(f"{device}: m={count} in the netlist, {seen.get(device, 0)} fingers in the layout")
    return problems


def compare_nets(counts, devices, names):
    # Totals on every net off the rails. The rails also hold the dummies, and a junction from a
    # rail to its own body is shorted.
    totals = {}
    for item in devices:
        for side in item.sides:
            net = names.get(side.net, side.net)
            if net in RAILS:
                continue
            area, perimeter = totals.get((net, item.model), (0.0, 0.0))
            totals[net, item.model] = (max(area, side.area), max(perimeter, side.perimeter))
    expected = {}
    for own, count in counts.values():
        for side in own.sides:
            if side.net in RAILS:
                continue
            area, perimeter = expected.get((side.net, own.model), (0.0, 0.0))
            expected[side.net, own.model] = (area + count * side.area, perimeter + count * side.perimeter)

    problems = []
    for key in sorted(set(totals) | set(expected)):
        mine, found = expected.get(key, (0.0, 0.0)), totals.get(key, (0.0, 0.0))
        if apart(mine[0], found[0]) or apart(mine[1], found[1]):
            problems.append(f"{key[0]} ({key[1]}): {mine} in the netlist, {found} in the layout")
    return problems


def check(netlist_text, hierarchical_text, flat_text):
    counts = schematic(netlist_text)
    fingers = extracted(hierarchical_text)
    names, problems = net_names(counts, fingers, spice.parse(netlist_text)[layout.CELL].ports)
    return problems + compare_fingers(counts, fingers, names) + compare_nets(counts, flat(flat_text), names)


# The extraction of the default front

@dataclass
class Extraction:
    netlist: str
    hierarchical: str
    flat: str


@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    assert shutil.which("magic"), "magic is not on PATH"
    folder = tmp_path_factory.mktemp("junction")
    text = netlist.render(design.load(DEFAULT))
    netlist.write(text, folder / "comparator.spice")
    layout.build(DEFAULT, folder / "comparator.spice", folder / "layout")
    (folder / "layout" / "extract.tcl").write_text(EXTRACT)
    layout.run_magic(folder / "layout", "extract.tcl")
    return Extraction(text, (folder / "layout" / "hierarchical.spice").read_text(),
                      (folder / "layout" / "flat.spice").read_text())


def test_front_junctions_match_the_extraction(extraction):
    assert check(extraction.netlist, extraction.hierarchical, extraction.flat) == []


def test_every_finger_of_the_front_is_compared(extraction):
    counts = schematic(extraction.netlist)
    fingers = extracted(extraction.hierarchical)
    assert sorted({item.device for item in fingers}) == sorted(counts)
    assert len(fingers) == sum(count for _, count in counts.values())


def scaled(text, keys, factor, device=None):
    # The netlist with some junction values of the front multiplied, on the text in memory
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        inside = (inside or words[:2] == [".subckt", layout.CELL]) and words[:1] != [".ends"]
        if inside and line.startswith("X") and (device is None or words[0] == f"X{device}"):
            for index, word in enumerate(words):
                key, _, value = word.partition("=")
                if key in keys:
                    words[index] = f"{key}={float(value) * factor:g}"
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("keys, device", [(KEYS, None), (KEYS, "MP1"), (("ad",), "MP1"), (("ps",), "MND2")])
def test_halved_values_are_caught(extraction, keys, device):
    halved = scaled(extraction.netlist, keys, 0.5, device)
    assert halved != extraction.netlist
    problems = check(halved, extraction.hierarchical, extraction.flat)
    named = {problem.split(":")[0] for problem in problems}
    assert named >= ({device} if device else set(schematic(extraction.netlist)))


def test_missing_finger_is_caught(extraction):
    text = extraction.netlist.replace(" m=12 mult=12", " m=11 mult=11", 1)
    assert text != extraction.netlist
    assert any("m=11 in the netlist, 12 fingers in the layout" in problem
               for problem in check(text, extraction.hierarchical, extraction.flat))


# The comparison on fingers in memory

FRONT = """\
.subckt comparator_front VDD VSS OUTP TP INP
XMP1 OUTP INP TP VDD sky130_fd_pr__pfet_01v8_lvt W=5.0 L=1.0 ad={ad} as={as_} pd={pd} ps={ps} m=2 mult=2
.ends comparator_front
"""

# Two fingers of MP1 whose drain is half the source, as a drain shared by two fingers would be.
# The second finger's cell lists its ports in another order.
LAYOUT = """\
.subckt finger d g s w VSUBS
X0 d g s w sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=1.45 ps=10.58 w=5 l=1
.ends
.subckt flipped s g d w VSUBS
X0 d g s w sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=1.45 ps=10.58 w=5 l=1
C0 d VSUBS 1.2f
.ends
.subckt comparator_front VDD VSS OUTP TP INP
XXMP1_1 OUTP INP TP VDD VSS finger
XXMP1_2 TP INP OUTP VDD VSS flipped
XXdummy_1 VDD VDD VDD VDD VSS finger
C0 OUTP VSS 2.5f
.ends
"""
LAYOUT_FLAT = """\
X0 OUTP INP TP VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=1.45 ps=10.58 w=5 l=1
X1 OUTP INP TP VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=11.16 as=2.9 ps=21.16 w=5 l=1
C0 OUTP VSS 2.5f
"""


def front(ad=0.725, pd=5.58, as_=1.45, ps=10.58):
    return FRONT.format(ad=ad, pd=pd, as_=as_, ps=ps)


def in_memory(text, hierarchical=LAYOUT, flat_text=None):
    return check(text, hierarchical, LAYOUT_FLAT if flat_text is None else flat_text)


def test_unequal_sides_match_in_their_own_order():
    assert in_memory(front()) == []


def test_swapped_drain_and_source_are_caught():
    # Only with unequal sides can a swap show, which the front never draws
    problems = in_memory(front(ad=1.45, pd=10.58, as_=0.725, ps=5.58))
    assert "MP1: area on OUTP is 1.45 in the netlist, 0.725 in the layout" in problems
    assert "MP1: area on TP is 0.725 in the netlist, 1.45 in the layout" in problems
    assert any(problem.startswith("OUTP (pfet_01v8_lvt): (2.9, 21.16) in the netlist, (1.45, 11.16)")
               for problem in problems)


@pytest.mark.parametrize("factor, caught", [(1.009, False), (0.991, False), (1.011, True), (0.989, True)])
def test_tolerance_at_its_edges(factor, caught):
    problems = in_memory(front(ad=0.725 * factor))
    assert bool(problems) == caught, problems


def test_zero_against_a_value_is_caught():
    assert in_memory(front(ad=0, pd=0)) != []


def test_missing_value_fails():
    text = front().replace(" ps=10.58", "")
    with pytest.raises(ValueError, match="XMP1 has no ps"):
        in_memory(text)


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="pd=5.5x is not a number"):
        in_memory(front(), hierarchical=LAYOUT.replace("pd=5.58", "pd=5.5x"))


def test_finger_outside_the_netlist_is_caught():
    layout_text = LAYOUT.replace("XXMP1_2", "XXMP9_1")
    problems = in_memory(front(), hierarchical=layout_text)
    assert "MP9: in the layout, not in the netlist" in problems
    assert "MP1: m=2 in the netlist, 1 fingers in the layout" in problems


def test_diffusion_on_another_net_is_caught():
    problems = in_memory(front(), hierarchical=LAYOUT.replace("XXMP1_2 TP INP OUTP", "XXMP1_2 TP INP VDD"))
    assert any(problem.startswith("MP1: diffusions on") for problem in problems)


def test_unknown_internal_net_is_found_through_the_gate():
    # Y1 carries no label in the layout, and the gate of a diode names it
    text = front().replace("XMP1 OUTP INP TP", "XMP1 Y1 Y1 TP").replace(" INP\n", " \n")
    layout_text = LAYOUT.replace("OUTP INP TP", "a_1_2# a_1_2# TP").replace("TP INP OUTP", "TP a_1_2# a_1_2#")
    flat_text = LAYOUT_FLAT.replace("OUTP INP TP", "a_1_2# a_1_2# TP")
    assert in_memory(text, layout_text, flat_text) == []


def test_net_split_in_the_layout_is_caught():
    # The two drains on different unlabelled nets, so the netlist net would be two nets in the layout
    text = front().replace("XMP1 OUTP INP TP", "XMP1 Y1 Y1 TP").replace(" INP\n", " \n")
    layout_text = LAYOUT.replace("OUTP INP TP", "a_1_2# a_1_2# TP").replace("TP INP OUTP", "TP a_3_4# a_3_4#")
    problems = in_memory(text, layout_text, LAYOUT_FLAT.replace("OUTP INP TP", "a_1_2# a_1_2# TP"))
    assert any("is split into" in problem for problem in problems)


def test_shared_diffusion_is_caught_on_the_net():
    # The fingers agree, but the flat net holds more diffusion than they do
    flat_text = LAYOUT_FLAT.replace("as=2.9 ps=21.16", "as=3.4 ps=22.16")
    problems = in_memory(front(), flat_text=flat_text)
    assert problems == ["TP (pfet_01v8_lvt): (2.9, 21.16) in the netlist, (3.4, 22.16) in the layout"]


def test_no_front_in_the_extraction_fails():
    with pytest.raises(ValueError, match="no .subckt comparator_front"):
        in_memory(front(), hierarchical=LAYOUT.replace("comparator_front", "other"))

