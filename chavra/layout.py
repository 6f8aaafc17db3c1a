"""Layout of comparator_front: common-centroid placement of the matched groups and a Magic script that draws them."""

import functools
import itertools
import math
import os
import re
import subprocess
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np
from scipy.optimize import Bounds, LinearConstraint, milp
from scipy.sparse import lil_matrix

from chavra import design, spice
from chavra.design import DesignError

CELL = "comparator_front"
MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
RAILS = {"nfet": "VSS", "pfet": "VDD"}


class LayoutError(Exception):
    pass


# Placement

# Search limits, by count
SEARCH_LIMIT = 500
SOLVER_NODES = 20000


@dataclass(frozen=True)
class Slot:
    device: str | None
    site: str | None = None

    @property
    def dummy(self) -> bool:
        return self.device is None


def common_centroid(counts: dict[str, int], rows: int, dummies: int, lengths: dict[str, float] | None = None) -> list[list[Slot]]:
    members = list(counts)
    if not members or rows < 1 or dummies < 0 or min(counts.values()) < 1:
        raise ValueError(f"cannot place {counts} in {rows} rows with {dummies} dummies")
    lengths = lengths or dict.fromkeys(members, 1.0)
    if set(lengths) != set(members):
        raise ValueError(f"lengths {lengths} do not name the members {members}")
    placed = _placed(tuple(counts.items()), rows, dummies, tuple(lengths[member] for member in members))
    return [list(line) for line in placed]


@functools.lru_cache(maxsize=None)
def _placed(items, rows, dummies, ordered_lengths):
    counts = dict(items)
    lengths = dict(zip(counts, ordered_lengths))

    # Interleaved grid, repaired, replaced by the narrowest exact grid, or least offset
    grid = _interleaved(counts, rows)
    kinds = [[lengths[site] for site in line] for line in grid]
    filled = {}
    for member, count in counts.items():
        filled |= dict.fromkeys(_choose_sites(grid, member, count), member)
    if not _centred(kinds, filled, lengths, dummies):
        found = _solve(kinds, counts, lengths, dummies, preferred=filled)
        if found:
            filled = found
        elif found := _search(counts, rows, dummies, lengths):
            grid, filled = found
        else:
            filled = _solve(kinds, counts, lengths, dummies, preferred=filled, exact=False)

    placed = []
    for row, line in enumerate(grid):
        body = []
        for column, site in enumerate(line):
            device = filled.get((row, column))
            body.append(Slot(device, device or site))
        ends = [Slot(None)] * dummies
        placed.append(tuple(ends + body + ends))
    return tuple(placed)


def _interleaved(counts, rows):
    # Sites for the larger member of each pair
    members = list(counts)
    sites = {}
    for first in range(0, len(members), 2):
        pair = members[first:first + 2]
        for member in pair:
            sites[member] = max(counts[other] for other in pair)
    share = {member: math.ceil(sites[member] / rows) for member in members}

    # Half, odd middle block, mirrored half. The member order turns from row to
    # row and the middle block is reversed in the lower rows.
    odd = [member for member in members if share[member] % 2]
    grid = []
    for row in range(rows):
        turn = row % len(members)
        order = members[turn:] + members[:turn]
        items = []
        for rank, member in enumerate(order):
            halves = share[member] // 2
            for index in range(halves):
                items.append((Fraction(2 * index + 1, 2 * halves), rank if index % 2 == 0 else -rank, member))
        half = [member for _, _, member in sorted(items)]
        middle = odd if 2 * row <= rows - 1 else odd[::-1]
        grid.append(half + middle + half[::-1])
    return grid


def _choose_sites(grid, member, count):
    rows, width = len(grid), len(grid[0])
    sites = [(row, column) for row in range(rows) for column in range(width) if grid[row][column] == member]
    if count >= len(sites):
        return set(sites)

    # Pairs through the centre, else across the row
    pairs, singles, seen = [], [], set()
    for site in sites:
        if site in seen:
            continue
        row, column = site
        partner = None
        for candidate in ((rows - 1 - row, width - 1 - column), (row, width - 1 - column)):
            if candidate != site and candidate not in seen and grid[candidate[0]][candidate[1]] == member:
                partner = candidate
                break
        seen.add(site)
        if partner:
            seen.add(partner)
            pairs.append((site, partner))
        else:
            singles.append(site)

    # Pairs from alternate row ends
    by_row = {}
    for pair in pairs:
        by_row.setdefault(pair[0][0], []).append(pair)
    for row, members_pairs in by_row.items():
        members_pairs.sort(key=lambda pair: min(pair[0][1], pair[1][1]), reverse=row % 2 == 1)
    ordered = []
    turns = [row for pair in zip(range(rows), range(rows - 1, -1, -1)) for row in pair][:rows]
    while any(by_row.values()):
        for row in turns:
            if by_row.get(row):
                ordered.append(by_row[row].pop(0))

    chosen = set()
    for pair in ordered[: count // 2]:
        chosen |= set(pair)
    centre = ((rows - 1) / 2, (width - 1) / 2)
    rest = [site for site in sites if site not in chosen]
    rest.sort(key=lambda site: (abs(site[1] - centre[1]) + abs(site[0] - centre[0]), site))
    chosen |= set(rest[: count - len(chosen)])
    return chosen


def _offsets(line, classes, dummies):
    # Doubled offsets from the row axis, in pitches of each length. End dummies
    # take the length of their neighbour.
    full = [line[0]] * dummies + list(line) + [line[-1]] * dummies
    total = [full.count(length) for length in classes]
    before = [0] * len(classes)
    result = []
    for length in full:
        result.append(tuple(2 * done + (length == own) - count for done, own, count in zip(before, classes, total)))
        before[classes.index(length)] += 1
    return result[dummies:len(full) - dummies]


def _moments(kinds, filled, lengths, dummies):
    # Offset sums per member, one per length and one in rows. We keep lengths
    # apart so that a zero sum holds whatever pitch the drawing gives each.
    classes = sorted(set(lengths.values()))
    rows = len(kinds)
    sums = {member: [0] * (len(classes) + 1) for member in lengths}
    for row, line in enumerate(kinds):
        for column, offset in enumerate(_offsets(line, classes, dummies)):
            member = filled.get((row, column))
            if member:
                for index, value in enumerate(offset):
                    sums[member][index] += value
                sums[member][-1] += 2 * row - (rows - 1)
    return sums


def _centred(kinds, filled, lengths, dummies):
    return all(not any(sums) for sums in _moments(kinds, filled, lengths, dummies).values())


def _solve(kinds, counts, lengths, dummies, preferred=None, exact=True):
    # Members take sites of their own length, preferred sites where they can.
    # The inexact solve weighs one row as one slot of the longest member.
    classes = sorted(set(lengths.values()))
    rows = len(kinds)
    members = list(counts)
    offsets = {(row, column): offset for row, line in enumerate(kinds)
               for column, offset in enumerate(_offsets(line, classes, dummies))}
    choices = [(member, site) for member in members for site in offsets
               if kinds[site[0]][site[1]] == lengths[member]]
    errors = 0 if exact else 2 * len(members)
    size = len(choices) + errors

    bounds, lower, upper = [], [], []

    def constraint(terms, low, high):
        bounds.append(terms)
        lower.append(low)
        upper.append(high)

    pitches = [length + 2 * DIFF_EXTENSION + FINGER_GAP for length in classes]
    for number, member in enumerate(members):
        own = [index for index, (owner, _) in enumerate(choices) if owner == member]
        constraint({index: 1 for index in own}, counts[member], counts[member])
        ys = {index: 2 * choices[index][1][0] - (rows - 1) for index in own}
        if exact:
            for axis in range(len(classes)):
                constraint({index: offsets[choices[index][1]][axis] for index in own}, 0, 0)
            constraint(ys, 0, 0)
            continue
        xs = {index: sum(value * pitch for value, pitch in zip(offsets[choices[index][1]], pitches)) for index in own}
        for sign in (1, -1):
            constraint({**{index: sign * value for index, value in xs.items()}, len(choices) + 2 * number: -1}, -np.inf, 0)
            constraint({**{index: sign * value for index, value in ys.items()}, len(choices) + 2 * number + 1: -1}, -np.inf, 0)
    for site in offsets:
        constraint({index: 1 for index, (_, where) in enumerate(choices) if where == site}, 0, 1)

    matrix = lil_matrix((len(bounds), size))
    for row, terms in enumerate(bounds):
        for column, value in terms.items():
            matrix[row, column] = value
    cost = np.zeros(size)
    for index, (member, where) in enumerate(choices):
        if preferred and preferred.get(where) == member:
            cost[index] = -1 if exact else -1e-6
    if not exact:
        for number, member in enumerate(members):
            cost[len(choices) + 2 * number] = 1 / counts[member]
            cost[len(choices) + 2 * number + 1] = max(pitches) / counts[member]
    integral = np.r_[np.ones(len(choices)), np.zeros(errors)]
    limits = Bounds(np.zeros(size), np.r_[np.ones(len(choices)), np.full(errors, np.inf)])
    result = milp(cost, constraints=LinearConstraint(matrix.tocsr(), lower, upper), integrality=integral,
                  bounds=limits, options={"node_limit": SOLVER_NODES})
    if result.x is None:
        if exact:
            return None
        raise LayoutError(f"no placement of {counts} in {rows} rows ({result.message})")

    # The solver works in floating point, so the sums are checked again in whole numbers
    filled = {where: member for (member, where), value in zip(choices, result.x) if value > 0.5}
    if any(list(filled.values()).count(member) != counts[member] for member in members):
        raise LayoutError(f"the solver placed {filled} for {counts}")
    if exact and not _centred(kinds, filled, lengths, dummies):
        return None
    return filled


def _search(counts, rows, dummies, lengths):
    # Odd counts in even rows cannot be centred in y
    if rows % 2 == 0 and any(count % 2 for count in counts.values()):
        return None
    classes = sorted(set(lengths.values()))
    needed = {length: sum(count for member, count in counts.items() if lengths[member] == length) for length in classes}
    for tried, grid in enumerate(_site_grids(needed, rows, dummies)):
        if tried == SEARCH_LIMIT:
            break
        filled = _solve(grid, counts, lengths, dummies)
        if filled:
            owners = {length: next(member for member in counts if lengths[member] == length) for length in classes}
            return [[owners[length] for length in line] for line in grid], filled
    return None


def _site_grids(needed, rows, dummies):
    # Grids of slot lengths, narrowest first. Lower rows repeat the upper ones
    # reversed, and the middle row is a palindrome.
    classes = sorted(needed)
    pitch = {length: length + 2 * DIFF_EXTENSION + FINGER_GAP for length in classes}
    spans = [range(max(0, needed[length] // rows - 1), -(-needed[length] // rows) + 2) for length in classes]
    per_row = [counts for counts in itertools.product(*spans) if sum(counts)]
    free, middle = rows // 2, rows % 2
    layouts = []
    for upper in itertools.product(per_row, repeat=free):
        for centre in (per_row if middle else [()]):
            totals = [2 * sum(row[index] for row in upper) + (centre[index] if centre else 0) for index in range(len(classes))]
            if not all(needed[length] <= total <= needed[length] + rows for length, total in zip(classes, totals)):
                continue
            if centre and sum(count % 2 for count in centre) > 1:
                continue
            width = max(sum(count * pitch[length] for count, length in zip(row, classes)) for row in (*upper, centre) if row)
            layouts.append((width, sum(totals), upper, centre))
    layouts.sort(key=lambda layout: (layout[0], layout[1]))

    for _, _, upper, centre in layouts:
        choices = [list(_arrangements(dict(zip(classes, row)))) for row in upper]
        if centre:
            odd = [length for length, count in zip(classes, centre) if count % 2]
            halves = _arrangements({length: count // 2 for length, count in zip(classes, centre)})
            choices.append([half + tuple(odd) + half[::-1] for half in halves])
        grids = []
        for lines in itertools.islice(itertools.product(*choices), SEARCH_LIMIT):
            tops = list(lines[:free])
            grid = [list(line) for line in tops + list(lines[free:]) + [line[::-1] for line in tops[::-1]]]
            width = max(sum(pitch[length] for length in line) + dummies * (pitch[line[0]] + pitch[line[-1]]) for line in grid)
            grids.append((width, grid))
        grids.sort(key=lambda item: item[0])
        yield from (grid for _, grid in grids)


def _arrangements(counts):
    # Distinct orders of a multiset
    if not any(counts.values()):
        yield ()
        return
    for length in sorted(counts):
        if counts[length]:
            for tail in _arrangements({**counts, length: counts[length] - 1}):
                yield (length, *tail)


# Half sink: two units in series, named after the unit
HALF_SINK = ("HA", "HB")


def trim_devices(unit: str, bits: int) -> list[str]:
    # Units in code order, then the two halves of the half sink
    return [f"{unit}{code}" for code in range(1, 2**bits)] + [unit + part for part in HALF_SINK]


def trim_columns(total: int, rows: int) -> int | None:
    # Columns of a point-symmetric array of total fingers in rows, None if there is none. An odd total
    # needs a centre site, so odd rows and odd columns. Fillers must not reach a whole row.
    if rows < 1 or total < 1:
        return None
    columns = -(-total // rows)
    if total % 2:
        if rows % 2 == 0:
            return None
        columns += 1 - columns % 2
    if rows * columns - total >= columns:
        return None
    return columns


def trim_array(unit: str, bits: int, dummies: int, rows: int = 1, fingers: int = 1) -> list[list[Slot]]:
    names = trim_devices(unit, bits)
    total = len(names) * fingers
    columns = trim_columns(total, rows)
    if columns is None or dummies < 0:
        raise ValueError(f"{len(names)} trim devices of {fingers} fingers do not fill {rows} rows point-symmetric")

    # Site pairs mirrored through the centre, nearest first. The first site of a pair is the upper
    # one, or the left one in the middle row.
    def distance(site):
        return ((2 * site[0] - rows + 1) ** 2 + (2 * site[1] - columns + 1) ** 2, site)

    pairs, centre = [], None
    for site in sorted(((row, column) for row in range(rows) for column in range(columns)), key=distance):
        mirror = (rows - 1 - site[0], columns - 1 - site[1])
        if mirror == site:
            centre = site
        elif site < mirror:
            pairs.append((site, mirror))

    # Fillers take the outermost pairs, and the centre when the fingers are even
    fillers = rows * columns - total
    filled = {}
    if fillers % 2:
        filled[centre] = None
    for pair in pairs[len(pairs) - fillers // 2:]:
        filled |= dict.fromkeys(pair)
    free = pairs[:len(pairs) - fillers // 2]

    # With odd fingers each device has one finger left over. The first unit's goes to the centre and
    # the others go in twos to mirrored sites, the lower code on the left, so that units k and k + 1
    # sit on either side and every pair of them shares the centre.
    if fingers % 2:
        filled[centre] = names[0]
        for first, second in zip(names[1::2], names[2::2]):
            left, right = sorted(free.pop(0), key=lambda site: (site[1], site[0]))
            filled[left], filled[right] = first, second

    # The rest go as mirrored pairs. The upper finger of consecutive devices alternates between the
    # left and the right of the centre, where a pair has sides (not in the middle row or column).
    def side(pair):
        (row, column), (other, _) = pair
        return 0 if row == other else (2 * column > columns - 1) - (2 * column < columns - 1)

    wanted = -1
    for name in names:
        for _ in range(fingers // 2):
            pair = next((pair for pair in free if side(pair) in (0, wanted)), free[0])
            free.remove(pair)
            filled |= dict.fromkeys(pair, name)
        wanted = -wanted

    ends = [Slot(None)] * dummies
    return [ends + [Slot(filled[(row, column)], filled[(row, column)] or unit) for column in range(columns)] + ends
            for row in range(rows)]


def centroid(rows: list[list[Slot]], device: str) -> tuple[float, float]:
    places = [(column, row) for row, slots in enumerate(rows) for column, slot in enumerate(slots) if slot.device == device]
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


# Design and netlist

@dataclass(frozen=True)
class Group:
    name: str
    kind: str
    rows: list[list[Slot]]


def _field(table, key, where, source):
    if key not in table:
        raise DesignError(f"{source}: key {where}.{key}: missing")
    return table[key]


def _whole(table, key, where, source, least):
    value = _field(table, key, where, source)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise DesignError(f"{source}: key {where}.{key}: {value!r} is not a whole number of at least {least}")
    return value


def _transistor(name, devices, where, source):
    if not isinstance(name, str) or name not in devices:
        raise DesignError(f"{source}: key {where}: {name!r} is not a device of the design")
    model = _field(devices[name], "model", f"device.{name}", source)
    if model not in MODELS:
        raise DesignError(f"{source}: key {where}: {name} is a {model}, the layout places only {', '.join(MODELS)}")
    for key in ("w", "l"):
        value = _field(devices[name], key, f"device.{name}", source)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise DesignError(f"{source}: key device.{name}.{key}: {value!r} is not a positive number")
    _whole(devices[name], "nf", f"device.{name}", source, 1)
    return model


def check_design(chosen) -> None:
    source = chosen.get("source", "design")
    devices = _field(chosen, "device", "design", source) if "device" in chosen else None
    if devices is None:
        raise DesignError(f"{source}: key device: missing")

    groups = _field(chosen, "match", "design", source) if "match" in chosen else None
    if not isinstance(groups, list) or not groups:
        raise DesignError(f"{source}: key match: missing or not an array of tables")
    names = set()
    for index, group in enumerate(groups):
        where = f"match[{index}]"
        name = _field(group, "name", where, source)
        if not isinstance(name, str) or not name or name in names or name == "trim":
            raise DesignError(f"{source}: key {where}.name: {name!r} is not a new group name")
        names.add(name)
        members = _field(group, "members", where, source)
        if not isinstance(members, list) or not members or len(set(map(str, members))) != len(members):
            raise DesignError(f"{source}: key {where}.members: must list different devices")
        models = {_transistor(member, devices, f"{where}.members", source) for member in members}
        if len(models) != 1:
            raise DesignError(f"{source}: key {where}.members: members mix {' and '.join(sorted(models))}")
        _whole(group, "rows", where, source, 1)
        _whole(group, "dummies", where, source, 0)

    trim = _field(chosen, "trim", "design", source) if "trim" in chosen else None
    if trim is None:
        raise DesignError(f"{source}: key trim: missing")
    unit = _field(trim, "unit", "trim", source)
    _transistor(unit, devices, "trim.unit", source)
    bits = _whole(trim, "bits", "trim", source, 1)
    _whole(trim, "dummies", "trim", source, 0)
    if "rows" in trim:
        rows = _whole(trim, "rows", "trim", source, 1)
        total = len(trim_devices(unit, bits)) * devices[unit]["nf"]
        if trim_columns(total, rows) is None:
            raise DesignError(f"{source}: key trim.rows: {rows} rows cannot hold the {total} trim fingers "
                              "mirrored through the centre with less than a row of fillers")


def place(chosen: dict, trim_rows: int | None = None) -> list[Group]:
    check_design(chosen)
    devices = chosen["device"]
    groups = []
    for group in chosen["match"]:
        counts = {member: devices[member]["nf"] for member in group["members"]}
        lengths = {member: devices[member]["l"] for member in group["members"]}
        kind = devices[group["members"][0]]["model"][:4]
        groups.append(Group(group["name"], kind, common_centroid(counts, group["rows"], group["dummies"], lengths)))

    trim = chosen["trim"]
    kind = devices[trim["unit"]]["model"][:4]
    rows = trim_rows or trim.get("rows", 1)
    groups.append(Group("trim", kind, trim_array(trim["unit"], trim["bits"], trim["dummies"], rows,
                                                 devices[trim["unit"]]["nf"])))
    return groups


@dataclass(frozen=True)
class Transistor:
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    m: int


def read_subckt(netlist_path: Path, cell: str = CELL) -> tuple[list[str], dict[str, Transistor]]:
    try:
        cells = spice.parse(netlist_path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{netlist_path}: file not found (render it with chavra netlist)")
    except spice.NetlistError as error:
        raise DesignError(f"{netlist_path}: {error}")
    if cell not in cells:
        raise DesignError(f"{netlist_path}: no .subckt {cell}")

    transistors = {}
    for instance in cells[cell].instances:
        if len(instance.nets) != 4 or not instance.model.startswith("sky130_fd_pr__"):
            raise DesignError(f"{netlist_path}: {instance.name}: expected drain, gate, source, body and a kit device")
        try:
            transistors[instance.name[1:]] = Transistor(
                *instance.nets,
                model=instance.model.removeprefix("sky130_fd_pr__"),
                w=float(instance.parameters["w"]),
                l=float(instance.parameters["l"]),
                m=int(instance.parameters.get("m", 1)),
            )
        except (KeyError, ValueError) as error:
            raise DesignError(f"{netlist_path}: {instance.name}: size missing or not a number ({error})")
    return cells[cell].ports, transistors


@dataclass(frozen=True)
class Finger:
    name: str
    model: str
    w: float
    l: float
    drain: str
    gate: str
    source: str


def fingers(chosen: dict, groups: list[Group], transistors: dict[str, Transistor], netlist_path: Path):
    devices = chosen["device"]
    trim = chosen["trim"]

    # Design device of each instance, and of the trim fillers
    sized = {}
    for name in devices:
        if name in transistors:
            sized[name] = name
    for name in [trim["unit"], *trim_devices(trim["unit"], trim["bits"])]:
        sized[name] = trim["unit"]

    placed = {slot.device for group in groups for row in group.rows for slot in row if slot.device}
    for name, transistor in transistors.items():
        if name not in placed:
            raise DesignError(f"{netlist_path}: {name} of {CELL} is in no [[match]] group nor the trim array")
        size = devices[sized[name]]
        if (transistor.model, transistor.w, transistor.l, transistor.m) != (size["model"], size["w"], size["l"], size["nf"]):
            raise DesignError(
                f"{netlist_path}: {name} is W={transistor.w} L={transistor.l} m={transistor.m}, "
                f"the design has W={size['w']} L={size['l']} m={size['nf']} (render the netlist again)"
            )
        rail = RAILS[transistor.model[:4]]
        if transistor.body != rail:
            raise DesignError(f"{netlist_path}: {name}: body {transistor.body} is not {rail}, which its region ties")
    for name in placed:
        if name not in transistors:
            raise DesignError(f"{netlist_path}: {name} is placed but not in .subckt {CELL}")

    # One finger per slot, dummies sized by their site or neighbour and tied to the rail
    result = []
    for group in groups:
        drawn = []
        for row in group.rows:
            sizes = []
            for slot in row:
                owner = slot.device or slot.site
                sizes.append(devices[sized[owner]] if owner else None)
            for index in range(len(sizes)):
                if sizes[index] is None:
                    near = [sizes[other] for other in sorted(range(len(sizes)), key=lambda other: abs(other - index)) if sizes[other]]
                    sizes[index] = near[0]
            line = []
            for slot, size in zip(row, sizes):
                if slot.dummy:
                    rail = RAILS[size["model"][:4]]
                    line.append(Finger("dummy", size["model"], size["w"], size["l"], rail, rail, rail))
                else:
                    transistor = transistors[slot.device]
                    line.append(Finger(slot.device, size["model"], size["w"], size["l"],
                                       transistor.drain, transistor.gate, transistor.source))
            drawn.append(line)
        result.append((group, drawn))
    return result


# Drawing rules (um)

GRID = 0.005
CONTACT_OFFSET = 0.145
DIFF_EXTENSION = 0.29
POLY_EXTENSION = 0.13
PAD_HALF = 0.115
POLY_PAD_HALF = 0.165
GATE_TO_PAD = {"nfet": 0.275, "pfet": 0.32}
FINGER_GAP = 0.34
VIA1 = 0.26
VIA2 = 0.28
STUB = 0.26
STUB_END = 0.16
TRACK = 0.28
TRACK_PITCH = 0.42
TRACK_END = 0.25
TRACK_CLEAR = 0.15
CHANNEL_GAP = 0.24
TRUNK = 0.40
TRUNK_PITCH = 0.80
TRUNK_END = 0.25
TAP = 0.60
TAP_LI = 0.33
TAP_M1 = 0.40
CONTACT = 0.17
RING_MARGIN = 0.60
WELL_ENCLOSURE = 0.25
REGION_GAP = 1.20
GROUP_GAP = 1.00
LATCHUP_REACH = 14.0


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Junction:
    area: float
    perimeter: float


def junction(w: float) -> Junction:
    # One diffusion of a finger of width w, in um2 and um. Every finger is a kit cell of its
    # own, FINGER_GAP from the next, so no diffusion is shared and each one reaches
    # DIFF_EXTENSION past the gate. The perimeter includes the gate edge, as the kit's BSIM4
    # cards (permod 1) take it and as Magic extracts it.
    return Junction(round(w * DIFF_EXTENSION, 6), round(2 * (w + DIFF_EXTENSION), 6))


def _gate_offset(kind):
    # The kit generator centres its cell on poly and contacts together, so with
    # only the top gate contact the gate sits half that contact's reach below the origin.
    reach = GATE_TO_PAD[kind] + POLY_PAD_HALF - POLY_EXTENSION
    return math.floor(reach / 2 / GRID + 0.5) * GRID


class Drawing:
    def __init__(self):
        self.shapes = []
        self.instances = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def ring(self, layer, x0, y0, x1, y1, width):
        half = width / 2
        self.rect(layer, x0 - half, y0 - half, x1 + half, y0 + half)
        self.rect(layer, x0 - half, y1 - half, x1 + half, y1 + half)
        self.rect(layer, x0 - half, y0 - half, x0 + half, y1 + half)
        self.rect(layer, x1 - half, y0 - half, x1 + half, y1 + half)

    def tap_ring(self, kind, x0, y0, x1, y1):
        diffusion, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
        self.ring(diffusion, x0, y0, x1, y1, TAP)
        self.ring("li", x0, y0, x1, y1, TAP_LI)
        self.ring("m1", x0, y0, x1, y1, TAP_M1)
        self.ring(contact, x0, y0, x1, y1, CONTACT)
        self.ring("mcon", x0, y0, x1, y1, CONTACT)

    def tap_strip(self, kind, x0, x1, y):
        diffusion, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
        for layer, width in ((diffusion, TAP), ("li", TAP_LI), ("m1", TAP_M1), (contact, CONTACT), ("mcon", CONTACT)):
            self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def bounds(self):
        return (min(shape[1] for shape in self.shapes), min(shape[2] for shape in self.shapes),
                max(shape[3] for shape in self.shapes), max(shape[4] for shape in self.shapes))


@dataclass
class Channel:
    nets: list[str]
    y: dict


def _row_width(line):
    return sum(finger.l + 2 * DIFF_EXTENSION for finger in line) + FINGER_GAP * (len(line) - 1)


def _bands(items, limit):
    # Groups side by side while the band fits the limit
    bands, current, width = [], [], 0.0
    for rows in items:
        own = max(_row_width(line) for line in rows)
        if current and width + GROUP_GAP + own > limit:
            bands.append(current)
            current, width = [], 0.0
        width += (GROUP_GAP if current else 0.0) + own
        current.append((rows, own))
    bands.append(current)

    # Rows are centred on a group axis on the grid, so mirrored fingers stay exactly mirrored
    result = []
    for band in bands:
        total = sum(own for _, own in band) + GROUP_GAP * (len(band) - 1)
        lines = []
        for index in range(max(len(rows) for rows, _ in band)):
            placed, left = [], -total / 2
            for rows, own in band:
                if index < len(rows):
                    line = rows[index]
                    middle = snap(left + own / 2)
                    x = -_row_width(line) / 2
                    for finger in line:
                        half = finger.l / 2 + DIFF_EXTENSION
                        centre = snap(middle + snap(x + half))
                        placed.append((finger, centre, centre <= middle))
                        x += 2 * half + FINGER_GAP
                left += own + GROUP_GAP
            lines.append(placed)
        result.append(lines)
    return result


def draw(placed) -> tuple[Drawing, dict]:
    # Smallest block over group orders and band limits
    regions = {"pfet": [], "nfet": []}
    for group, rows in placed:
        regions[group.kind].append(rows)
    choices = {}
    for kind, items in regions.items():
        choices[kind] = []
        for order in itertools.permutations(items):
            widths = [max(_row_width(line) for line in rows) for rows in order]
            for start in range(len(widths)):
                for stop in range(start + 1, len(widths) + 1):
                    choices[kind].append((list(order), sum(widths[start:stop]) + GROUP_GAP * (stop - start - 1)))
    best = None
    for pfet in choices["pfet"] or [([], 0.0)]:
        for nfet in choices["nfet"] or [([], 0.0)]:
            drawing, labels = _draw_block({"pfet": pfet, "nfet": nfet})
            x0, y0, x1, y1 = drawing.bounds()
            key = ((x1 - x0) * (y1 - y0), x1 - x0)
            if best is None or key < best[0]:
                best = (key, drawing, labels)
    return best[1], best[2]


def _draw_block(regions):
    drawing = Drawing()
    bands = {kind: _bands(items, limit) for kind, (items, limit) in regions.items() if items}

    # Ring centrelines at +-side, n-well past the n+ ring
    widest = max(_band_width(line) for region in bands.values() for band in region for line in band)
    side = widest / 2 + RING_MARGIN + TAP / 2
    well = TAP / 2 + WELL_ENCLOSURE
    vias, channels, bounds = {}, [], {}

    # Regions top down, PMOS first
    boundary = -TAP / 2
    for kind in ("pfet", "nfet"):
        if kind not in bands:
            continue
        extra = well if kind == "pfet" else TAP / 2
        top = boundary - (REGION_GAP if bounds else RING_MARGIN) - extra
        y = top - TAP / 2 - RING_MARGIN
        tap = top
        for band in bands[kind]:
            y, tap = _draw_band(drawing, band, y, tap, side, vias, channels, kind)
        bottom = y + CHANNEL_GAP - RING_MARGIN - TAP / 2
        bounds[kind] = (top, bottom)
        boundary = bottom - extra

        drawing.tap_ring("n" if kind == "pfet" else "p", -side, bottom, side, top)
        if kind == "pfet":
            drawing.rect("nwell", -side - well, bottom - well, side + well, top + well)

    # Outer ring about everything
    outer = side + (well if "pfet" in bounds else TAP / 2) + RING_MARGIN + TAP / 2
    outer_bottom = boundary - RING_MARGIN - TAP / 2
    drawing.tap_ring("p", -outer, outer_bottom, outer, 0.0)

    # Tracks, trunks and rail labels
    labels = _route(drawing, channels, vias, side, outer)
    labels["VSS"] = ("m1", -outer, outer_bottom - TAP_M1 / 2, outer, outer_bottom + TAP_M1 / 2)
    if "pfet" in bounds:
        top = bounds["pfet"][0]
        labels["VDD"] = ("m1", -side, top - TAP_M1 / 2, side, top + TAP_M1 / 2)
    return drawing, labels


def _draw_band(drawing, lines, y, tap, side, vias, channels, kind):
    # One pitch for every row of a band, so that a centroid in y follows the row
    # counts alone and not the tracks of each row
    strip = "n" if kind == "pfet" else "p"
    frames = [_row_frame(line, 0.0, kind) for line in lines]
    centres = [centre for _, centre, _, _ in frames]
    halves = [max(finger.w for finger, _, _ in line) / 2 for line in lines]
    pitches = [snap(centres[index] - frames[index][3] - centres[index + 1]) for index in range(len(lines) - 1)]

    # Strip above the band
    if tap - (y + centres[0] - halves[0]) > LATCHUP_REACH:
        tap = y - TAP / 2
        drawing.tap_strip(strip, -side, side, tap)
        y = snap(tap - TAP / 2 - RING_MARGIN)

    # Strips in every gap once one row needs one
    pitch = max(pitches, default=0.0)
    first = snap(y + centres[0])
    inner = any(tap - (first - index * pitch - halves[index]) > LATCHUP_REACH for index in range(1, len(lines)))
    if inner:
        pitch = max(pitches) + TAP + RING_MARGIN

    for index, line in enumerate(lines):
        top = snap(first - index * pitch - centres[index])
        if inner and index:
            tap = top + RING_MARGIN + TAP / 2
            drawing.tap_strip(strip, -side, side, tap)
        y = _draw_row(drawing, line, top, vias, channels, kind)
    return snap(y), tap


def _band_width(line):
    return max(centre + finger.l / 2 + DIFF_EXTENSION for finger, centre, _ in line) - \
        min(centre - finger.l / 2 - DIFF_EXTENSION for finger, centre, _ in line)


def _row_frame(line, y, kind):
    # Gate tracks, gate centre line and diffusion tracks of a row starting at y
    gate_nets = sorted({finger.gate for finger, _, _ in line if finger.name != "dummy"})
    diffusion_nets = sorted({net for finger, _, _ in line for net in (finger.drain, finger.source)})
    gate = {net: y - TRACK / 2 - index * TRACK_PITCH for index, net in enumerate(gate_nets)}
    pad_top = max(finger.w / 2 + GATE_TO_PAD[kind] + POLY_PAD_HALF for finger, _, _ in line)
    lowest = min(gate.values(), default=y + TRACK / 2)
    centre = snap(lowest - TRACK / 2 - TRACK_CLEAR - pad_top)
    bottom = centre - max(finger.w for finger, _, _ in line) / 2 - POLY_EXTENSION
    first = bottom - TRACK_CLEAR - TRACK / 2
    diffusion = {net: first - index * TRACK_PITCH for index, net in enumerate(diffusion_nets)}
    return gate, centre, diffusion, min(diffusion.values()) - TRACK / 2 - CHANNEL_GAP


def _draw_row(drawing, line, y, vias, channels, kind):
    gate_y, centre, diffusion_y, below = _row_frame(line, y, kind)
    gate, diffusion = Channel(list(gate_y), gate_y), Channel(list(diffusion_y), diffusion_y)
    channels += [gate, diffusion]

    # Fingers, drains toward the outside of their group
    offset = _gate_offset(kind)
    for finger, middle, left_half in line:
        drawing.instances.append((finger, middle, snap(centre + offset)))
        left, right = middle - finger.l / 2 - CONTACT_OFFSET, middle + finger.l / 2 + CONTACT_OFFSET
        drain, source = (left, right) if left_half else (right, left)
        for net, where in ((finger.drain, drain), (finger.source, source)):
            track = diffusion.y[net]
            drawing.rect("m1", where - STUB / 2, centre, where + STUB / 2, track - STUB_END)
            drawing.square("via1", where, track, VIA1)
            vias.setdefault((id(diffusion), net), []).append(where)
        pad = centre + finger.w / 2 + GATE_TO_PAD[kind]
        if finger.name == "dummy":
            # Dummy gate strapped to its source and drain, so no rail gate track
            drawing.rect("m1", left - STUB / 2, centre + finger.w / 2 - STUB, right + STUB / 2, pad + PAD_HALF)
            continue
        track = gate.y[finger.gate]
        drawing.rect("m1", middle - STUB / 2, pad, middle + STUB / 2, track + STUB_END)
        drawing.square("via1", middle, track, VIA1)
        vias.setdefault((id(gate), finger.gate), []).append(middle)

    return below


def _route(drawing, channels, vias, side, outer):
    by_id = {id(channel): channel for channel in channels}
    spans = {}
    for (key, net), xs in vias.items():
        spans.setdefault(net, []).append((by_id[key], xs))

    # M3 trunks from the centre out. A trunk never sits over a via1 of its own
    # net, where the via2 would stack on it.
    taken = []
    trunk_x = {}
    for net in sorted(spans, key=lambda net: (-len(spans[net]), net)):
        if net in RAILS.values() or len(spans[net]) < 2:
            continue
        own = [x for _, xs in spans[net] for x in xs]
        for step in range(2000):
            candidate = snap((step + 1) // 2 * (TRUNK_PITCH / 2) * (1 if step % 2 else -1))
            if all(abs(candidate - other) >= TRUNK_PITCH for other in taken) and \
               all(abs(candidate - x) >= (VIA1 + VIA2) / 2 + 0.05 for x in own):
                taken.append(candidate)
                trunk_x[net] = candidate
                break
        else:
            raise LayoutError(f"no room for the trunk of {net}")

    # Labels cover their whole wire, which Magic writes as the pin
    labels = {}
    for net, places in spans.items():
        for channel, xs in places:
            track = channel.y[net]
            if net in RAILS.values():
                # Rails to the region ring, VSS to the outer ring too
                ends = [-side, side] + ([-outer, outer] if net == "VSS" else [])
                for end in ends:
                    drawing.square("via1", end, track, VIA1)
                low, high = min(ends), max(ends)
                drawing.rect("m2", low - TRACK_END, track - TRACK / 2, high + TRACK_END, track + TRACK / 2)
                continue
            points = xs + ([trunk_x[net]] if net in trunk_x else [])
            wire = ("m2", min(points) - TRACK_END, track - TRACK / 2, max(points) + TRACK_END, track + TRACK / 2)
            drawing.rect(*wire)
            if net in trunk_x:
                drawing.square("via2", trunk_x[net], track, VIA2)
            elif net not in labels:
                labels[net] = wire
        if net in trunk_x:
            ys = [channel.y[net] for channel, _ in places]
            x = trunk_x[net]
            trunk = ("m3", x - TRUNK / 2, min(ys) - VIA2 / 2 - TRUNK_END, x + TRUNK / 2, max(ys) + VIA2 / 2 + TRUNK_END)
            drawing.rect(*trunk)
            labels[net] = trunk
    return labels


# Magic script

def _um(value):
    return f"{snap(value):.3f}um"


def script(drawing: Drawing, labels: dict, ports: list[str], shift: tuple[float, float]) -> str:
    dx, dy = shift
    lines = [
        "drc off",
        "snap internal",
        f"cellname rename (UNNAMED) {CELL}",
        "",
        "# device cells from the kit generators",
    ]
    cells = {}
    for finger, _, _ in drawing.instances:
        key = (finger.model, finger.w, finger.l)
        if key in cells:
            continue
        cells[key] = f"device{len(cells)}"
        lines += [
            "box values 0 0 0 0",
            f"magic::gencell sky130::sky130_fd_pr__{finger.model} {cells[key]} "
            f"w {finger.w} l {finger.l} nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1 "
            "viasrc 100 viadrn 100 viagate 100",
            f"set cell({cells[key]}) [instance list celldef {cells[key]}]",
            f"select cell {cells[key]}",
            "delete",
        ]

    lines += ["", "# fingers"]
    counts = {}
    for finger, x, y in drawing.instances:
        counts[finger.name] = counts.get(finger.name, 0) + 1
        lines += [
            f"getcell $cell({cells[(finger.model, finger.w, finger.l)]}) child 0 0 parent {_um(x + dx)} {_um(y + dy)}",
            f"identify X{finger.name}_{counts[finger.name]}",
        ]

    lines += ["", "# wells, taps and wiring"]
    order = ["nwell", "psd", "nsd", "li", "m1", "psc", "nsc", "mcon", "m2", "via1", "m3", "via2"]
    for layer in order:
        for shape in drawing.shapes:
            if shape[0] == layer:
                _, x0, y0, x1, y1 = shape
                lines.append(f"box values {_um(x0 + dx)} {_um(y0 + dy)} {_um(x1 + dx)} {_um(y1 + dy)}")
                lines.append(f"paint {layer}")

    lines += ["", "# ports"]
    for index, port in enumerate(ports):
        if port not in labels:
            raise LayoutError(f"port {port} of {CELL} has no wire to label")
        layer, x0, y0, x1, y1 = labels[port]
        lines += [
            f"box values {_um(x0 + dx)} {_um(y0 + dy)} {_um(x1 + dx)} {_um(y1 + dy)}",
            f"label {port} center {layer}",
            f"port make {index + 1}",
        ]

    lines += [
        "",
        "select top cell",
        "box values 0 0 0 0",
        f"gds write {CELL}.gds",
        "writeall force",
        f"puts \"{CELL}: written\"",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def area(drawing: Drawing) -> float:
    x0, y0, x1, y1 = drawing.bounds()
    return (x1 - x0) * (y1 - y0)


def lay_out(chosen: dict, netlist_path: Path) -> tuple[Drawing, dict, list[str]]:
    # Every trim row count that gives a symmetric array, unless the design gives one
    ports, transistors = read_subckt(netlist_path)
    check_design(chosen)
    trim = chosen["trim"]
    total = len(trim_devices(trim["unit"], trim["bits"])) * chosen["device"][trim["unit"]]["nf"]
    options = [trim["rows"]] if "rows" in trim else [rows for rows in range(1, total + 1) if trim_columns(total, rows)]
    best = None
    for rows in options:
        drawing, labels = draw(fingers(chosen, place(chosen, rows), transistors, netlist_path))
        if best is None or area(drawing) < area(best[0]):
            best = (drawing, labels)
    return best[0], best[1], ports


def build(design_path: Path, netlist_path: Path, output_dir: Path) -> Path:
    chosen = design.load(design_path)
    drawing, labels, ports = lay_out(chosen, netlist_path)
    x0, y0, _, _ = drawing.bounds()
    text = script(drawing, labels, ports, (-x0, -y0))

    output_dir.mkdir(parents=True, exist_ok=True)
    gds = output_dir / f"{CELL}.gds"
    gds.unlink(missing_ok=True)
    (output_dir / f"{CELL}.tcl").write_text(text)
    run_magic(output_dir, f"{CELL}.tcl")
    if not gds.exists():
        raise LayoutError(f"Magic wrote no {gds}")
    return gds


ERROR = re.compile(r"^(error|.*\berror\b:|invalid command|can't |couldn't )", re.IGNORECASE)


def run_magic(folder: Path, script_name: str) -> None:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script_name]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise LayoutError("magic is not on PATH")
    log = result.stdout + result.stderr
    (folder / f"{CELL}.log").write_text(log)
    tail = "\n".join(log.splitlines()[-15:])
    errors = [line for line in log.splitlines() if ERROR.match(line.strip())]
    if result.returncode != 0 or errors or f"{CELL}: written" not in log:
        reason = errors[0] if errors else f"exit {result.returncode}"
        raise LayoutError(f"Magic failed in {folder} ({reason}); last lines of its log:\n{tail}")
