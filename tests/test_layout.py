import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from chavra import design, layout, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
DEFAULT = ROOT / "design" / "comparator.toml"

# Centroids in the GDS must agree to one database unit (1 nm), well under a
# thousandth of the narrowest slot pitch of the design (L = 2 um, 2.92 um).
TOLERANCE_UM = 0.001
EXACT = 1e-9

# sky130 GDS layers (layer, datatype)
DIFF, TAP, POLY, LICON, LI, MCON = (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
METALS = {"m1": 68, "m2": 69, "m3": 70}
VIAS = {"m1": (68, 44), "m2": (69, 44)}
DRAWN, PIN, LABEL = 20, 16, 5


def members(rows):
    return sorted({slot.device for row in rows for slot in row if slot.device})


def count(rows, device):
    return sum(slot.device == device for row in rows for slot in row)


def text(rows):
    return ["".join(slot.device or "." for slot in row) for row in rows]


def assert_centred(rows):
    # In slot counts, for groups whose members share one length
    centre = ((len(rows[0]) - 1) / 2, (len(rows) - 1) / 2)
    for device in members(rows):
        x, y = layout.centroid(rows, device)
        assert abs(x - centre[0]) <= EXACT and abs(y - centre[1]) <= EXACT, (device, (x, y), centre)


@pytest.fixture(scope="module")
def default_groups():
    return {group.name: group for group in layout.place(design.load(DEFAULT))}


# Placement in slots

def test_pair_is_abba_over_baab():
    rows = layout.common_centroid({"A": 8, "B": 8}, rows=2, dummies=1)
    assert text(rows) == [".ABBAABBA.", ".BAABBAAB."]


def test_members_spread_evenly_along_the_half_row():
    # A and B take three places each in the half row, at 1/6, 1/2 and 5/6 of
    # it, and C and D one each at 1/2. A tie goes to the lower rank, negated at
    # every second place of a member, so the half is AB BACD AB and the row
    # mirrors it.
    rows = layout.common_centroid({"A": 6, "B": 6, "C": 2, "D": 2}, rows=1, dummies=1)
    assert text(rows) == [".ABBACDABBADCABBA."]


def test_default_counts_follow_the_design(default_groups):
    chosen = tomllib.loads(DEFAULT.read_text())
    devices, unit = chosen["device"], chosen["trim"]["unit"]
    for name, group in default_groups.items():
        for device in members(group.rows):
            expected = devices[device if device in devices else unit]["nf"]
            assert count(group.rows, device) == expected, (name, device)
    trim = layout.trim_devices(unit, chosen["trim"]["bits"])
    assert members(default_groups["trim"].rows) == sorted(trim)
    assert trim[0] == f"{unit}1" and trim[-3:] == [f"{unit}15", f"{unit}HA", f"{unit}HB"]


def assert_closed(rows, dummies):
    for row in rows:
        ends = row[:dummies] + row[len(row) - dummies:]
        assert all(slot.dummy and slot.site is None for slot in ends)
        assert all(slot.site is not None for slot in row[dummies:len(row) - dummies])


@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_dummies_close_every_row(dummies):
    assert_closed(layout.common_centroid({"A": 6, "B": 6, "C": 2, "D": 2}, rows=2, dummies=dummies), dummies)
    assert_closed(layout.trim_array("MT", bits=4, dummies=dummies, rows=3), dummies)
    assert_closed(layout.trim_array("MT", bits=4, dummies=dummies, rows=5, fingers=2), dummies)


def test_default_rows_closed(default_groups):
    chosen = tomllib.loads(DEFAULT.read_text())
    dummies = {group["name"]: group["dummies"] for group in chosen["match"]} | {"trim": chosen["trim"]["dummies"]}
    for name, group in default_groups.items():
        assert_closed(group.rows, dummies[name])


# Thermometer trim array

TRIM = layout.trim_devices("MT", 4)
UNITS, HALF = TRIM[:-2], TRIM[-2:]


def trim_text(rows):
    return [" ".join(slot.device.removeprefix("MT") if slot.device else "." for slot in row) for row in rows]


def assert_point_symmetric(rows):
    # A device's finger faces a finger of the trim (or a filler faces a filler) through the centre
    height, width = len(rows), len(rows[0])
    for row in range(height):
        for column in range(width):
            assert rows[row][column].dummy == rows[height - 1 - row][width - 1 - column].dummy, (row, column)


def upper_side(rows, device):
    # Where the device's fingers in the upper rows sit, summed: -1 left of the centre, 1 right, 0 neither
    height, width = len(rows), len(rows[0])
    total = sum(2 * column - width + 1 for row, slots in enumerate(rows) if 2 * row < height - 1
                for column, slot in enumerate(slots) if slot.device == device)
    return (total > 0) - (total < 0)


def test_trim_devices_follow_the_bits():
    assert layout.trim_devices("MT", 2) == ["MT1", "MT2", "MT3", "MTHA", "MTHB"]
    assert len(TRIM) == 17 and UNITS == [f"MT{code}" for code in range(1, 16)] and HALF == ["MTHA", "MTHB"]


@pytest.mark.parametrize("total, rows, columns", [
    # 34 fingers (two a device): 7 rows of 5 leave one filler, 8 rows of 5 leave 6, past a row
    (34, 1, 34), (34, 2, 17), (34, 5, 7), (34, 7, 5), (34, 8, None), (34, 34, 1), (34, 35, None),
    # 17 fingers: an odd total needs a centre site, so odd rows of odd columns. Three rows of 7
    # leave 4 fillers, and 5 rows of 5 leave 8, past a row.
    (17, 1, 17), (17, 2, None), (17, 3, 7), (17, 5, None), (17, 17, 1),
    (0, 1, None), (17, 0, None),
])
def test_trim_columns_at_the_limits(total, rows, columns):
    assert layout.trim_columns(total, rows) == columns


@pytest.mark.parametrize("rows", [1, 2, 3, 4, 5, 6, 7, 9, 12, 17, 34])
def test_trim_units_centred(rows):
    # Two fingers a device: every unit and both halves of the half sink on the centre in slots
    array = layout.trim_array("MT", bits=4, dummies=1, rows=rows, fingers=2)
    assert len(array) == rows
    assert [count(array, device) for device in TRIM] == [2] * 17
    assert_centred(array)
    assert_point_symmetric(array)
    assert_closed(array, 1)


@pytest.mark.parametrize("rows, fingers", [(1, 1), (3, 1), (1, 3), (3, 3), (5, 3)])
def test_trim_odd_fingers_centred_in_pairs(rows, fingers):
    # A finger left over a device cannot share the centre alone. The first unit's takes the centre
    # site, and units 2 and 3, 4 and 5 and so on to 14 and 15 face each other through it, as do the
    # halves of the half sink, so each of those pairs and the whole array stay centred.
    array = layout.trim_array("MT", bits=4, dummies=1, rows=rows, fingers=fingers)
    assert [count(array, device) for device in TRIM] == [fingers] * 17
    assert_point_symmetric(array)
    middle = ((len(array[0]) - 1) / 2, (rows - 1) / 2)
    assert array[rows // 2][len(array[0]) // 2].device == "MT1"
    for group in [["MT1"], *zip(TRIM[1::2], TRIM[2::2])]:
        places = [(column, row) for row, slots in enumerate(array) for column, slot in enumerate(slots)
                  if slot.device in group]
        x = sum(column for column, _ in places) / len(places)
        y = sum(row for _, row in places) / len(places)
        assert abs(x - middle[0]) <= EXACT and abs(y - middle[1]) <= EXACT, (group, x, y)


def test_trim_row_with_one_finger_a_device():
    # Consecutive codes alternate about the unit 1 in the middle
    (row,) = trim_text(layout.trim_array("MT", bits=4, dummies=1))
    assert row == ". HA 14 12 10 8 6 4 2 1 3 5 7 9 11 13 15 HB ."


def test_trim_row_with_two_fingers_a_device():
    # In one row every device is its own mirror image, nearest the centre in code order
    (row,) = trim_text(layout.trim_array("MT", bits=4, dummies=1, fingers=2))
    half = "HB HA 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1"
    assert row == f". {half} {' '.join(half.split()[::-1])} ."


def test_trim_array_of_the_design_shape():
    # Five rows of seven, the shape the default design takes. The filler is the centre site, units
    # 1 and 5 straddle it in the middle column and 2, 6 and 13 in the middle row, and every other
    # device has its upper finger on the other side of the centre from the devices before and after it.
    array = layout.trim_array("MT", bits=4, dummies=1, rows=5, fingers=2)
    assert trim_text(array) == [
        ". HB 11 7 5 8 12 HA .",
        ". 15 9 3 1 4 10 14 .",
        ". 13 6 2 . 2 6 13 .",
        ". 14 10 4 1 3 9 15 .",
        ". HA 12 8 5 7 11 HB .",
    ]
    sides = [upper_side(array, device) for device in TRIM]
    assert sides == [0, 0, -1, 1, 0, 0, -1, 1, -1, 1, -1, 1, 0, 1, -1, 1, -1]


@pytest.mark.parametrize("rows", [2, 3, 4, 5, 6, 7])
def test_trim_consecutive_codes_alternate(rows):
    # No two consecutive devices put their upper fingers on one side of the centre, and with an even
    # row count only the centre column has no side
    array = layout.trim_array("MT", bits=4, dummies=1, rows=rows, fingers=2)
    sides = [upper_side(array, device) for device in TRIM]
    for index, (first, second) in enumerate(zip(sides, sides[1:])):
        assert first * second <= 0, (TRIM[index], TRIM[index + 1], sides)
    if rows % 2 == 0:
        width = len(array[0]) - 2
        straddling = sum(side == 0 for side in sides)
        assert straddling <= (width % 2) * rows // 2, sides


def test_trim_fillers_outermost_and_sized_by_the_unit():
    # Four rows of nine take 36 sites for 34 fingers: the two fillers are the outermost pair of
    # corners, and the fingers that fill them are drawn at the unit's size
    array = layout.trim_array("MT", bits=4, dummies=1, rows=4, fingers=2)
    fillers = [(row, column) for row, slots in enumerate(array) for column, slot in enumerate(slots[1:-1])
               if slot.dummy]
    assert fillers == [(0, 8), (3, 0)]
    assert {array[row][column + 1].site for row, column in fillers} == {"MT"}


@pytest.mark.parametrize("rows, fingers", [(2, 1), (8, 2), (0, 2)])
def test_trim_array_without_a_symmetric_shape_raises(rows, fingers):
    with pytest.raises(ValueError, match="point-symmetric"):
        layout.trim_array("MT", bits=4, dummies=1, rows=rows, fingers=fingers)


@pytest.mark.parametrize("counts, rows, sites", [
    # Three of each in one row: six sites give half-slot offsets, whose sum over
    # three fingers is never zero, so a seventh site goes in the middle
    ({"A": 3, "B": 3}, 1, 7),
    # Five and three in one row: likewise nine sites rather than ten
    ({"A": 5, "B": 3}, 1, 9),
])
def test_odd_counts_centred(counts, rows, sites):
    placed = layout.common_centroid(counts, rows=rows, dummies=1)
    assert [len(row) for row in placed] == [sites + 2] * rows
    assert [count(placed, device) for device in counts] == list(counts.values())
    assert_centred(placed)


def test_odd_counts_in_even_rows_least_offset():
    # Five fingers in two rows split 3 to 2, so every member sits 1/5 of half a
    # row pitch, 0.1 row, off the middle line whatever the grid. The six-site
    # rows of this pair put every finger at a half-slot offset, and five such
    # offsets add up to at least half a slot, 0.1 slot each on average.
    placed = layout.common_centroid({"A": 5, "B": 5}, rows=2, dummies=1)
    centre = ((len(placed[0]) - 1) / 2, 0.5)
    assert [len(row) for row in placed] == [8, 8]
    for device in ("A", "B"):
        assert count(placed, device) == 5
        x, y = layout.centroid(placed, device)
        assert abs(abs(x - centre[0]) - 0.1) <= EXACT and abs(abs(y - centre[1]) - 0.1) <= EXACT, (device, x, y)


@pytest.mark.parametrize("counts, rows", [
    ({"A": 8, "B": 4}, 2),
    ({"A": 8, "B": 2}, 2),
    ({"A": 2, "B": 2, "C": 8, "D": 6}, 4),
    ({"A": 5, "B": 3}, 1),
])
def test_fewer_fingers_centred(counts, rows):
    placed = layout.common_centroid(counts, rows=rows, dummies=1)
    for device, number in counts.items():
        assert count(placed, device) == number
    assert len({len(row) for row in placed}) == 1
    assert_centred(placed)


def test_fewer_fingers_leave_dummies_in_their_sites():
    # 8 and 4 fingers in two rows: both members get 8 sites in ABBA over BAAB,
    # and the 4 sites B leaves become dummies of its own size
    placed = layout.common_centroid({"A": 8, "B": 4}, rows=2, dummies=1)
    fillers = [slot for row in placed for slot in row if slot.dummy and slot.site]
    assert len(fillers) == 4 and {slot.site for slot in fillers} == {"B"}


def test_fewer_fingers_take_pairs_from_the_rows_in_turn():
    # B gets the 12 sites of A, four a row. Its sites in row 0 pair through
    # the centre with those of row 2, and those of row 1 pair across the row.
    # Rows are visited 0, 2, 1 and each gives its next pair, so B's three pairs
    # are the two outermost of row 0 and the innermost of row 1.
    placed = layout.common_centroid({"A": 12, "B": 6}, rows=3, dummies=1)
    assert text(placed) == [".AB.AA.BA.", "..AABBAA..", ".AB.AA.BA."]


def test_fewer_fingers_alternate_the_row_ends():
    # A gets the 16 sites of B, in ABBAABBA over BAABBAAB twice. No site of A
    # faces another through the centre, so every pair lies across its row.
    # Rows are visited 0, 3, 1, 2, and an even row gives its outermost pair
    # first and an odd row its innermost, so A takes columns 0 and 7 of row 0
    # and columns 2 and 5 of row 3.
    placed = layout.common_centroid({"A": 4, "B": 16}, rows=4, dummies=1)
    assert text(placed) == [".ABB..BBA.", ".B..BB..B.", "..BB..BB..", ".B.ABBA.B."]


def test_mixed_lengths_centred_in_slots_of_their_own():
    # The bleeds and diodes of load_n: 5 + 5 fingers of L = 8 and 2 + 2 of L = 4
    # in three rows. An odd count needs an odd number of fingers in the middle
    # row, and the four-site rows of the interleaved grid give none a place on
    # the axis, so the placement takes a grid of five sites per row.
    counts = {"MND1": 2, "MND2": 2, "MNB1": 5, "MNB2": 5}
    lengths = {"MND1": 4.0, "MND2": 4.0, "MNB1": 8.0, "MNB2": 8.0}
    placed = layout.common_centroid(counts, rows=3, dummies=1, lengths=lengths)
    assert [count(placed, device) for device in counts] == [2, 2, 5, 5]
    assert [len(row) for row in placed] == [7, 7, 7]
    assert sum(slot.dummy and slot.site is not None for row in placed for slot in row) == 1
    for row in placed:
        for slot in row:
            if slot.device:
                assert lengths[slot.device] == lengths[slot.site]


def test_one_member_group_is_placed():
    # A group of one device, MA with 4 fingers in one row, is a plain row of
    # four fingers between the end dummies
    chosen = design.load(CASES / "one_member.toml")
    group = layout.place(chosen)[0]
    assert group.name == "single" and group.kind == "nfet"
    assert text(group.rows) == [".MAMAMAMA."]


@pytest.mark.parametrize("counts, rows, dummies", [
    ({}, 1, 1),
    ({"A": 2}, 0, 1),
    ({"A": 2}, 1, -1),
    ({"A": 0, "B": 2}, 1, 1),
])
def test_impossible_group_raises(counts, rows, dummies):
    with pytest.raises(ValueError):
        layout.common_centroid(counts, rows=rows, dummies=dummies)


def test_lengths_must_name_the_members():
    with pytest.raises(ValueError, match="lengths"):
        layout.common_centroid({"A": 2, "B": 2}, rows=1, dummies=1, lengths={"A": 1.0})


def test_half_fingers_case():
    chosen = design.load(CASES / "half_nf.toml")
    group = layout.place(chosen)[0]
    assert [count(group.rows, device) for device in ("MA", "MB")] == [8, 4]
    fillers = [slot for row in group.rows for slot in row if slot.dummy and slot.site]
    assert len(fillers) == 4 and {slot.site for slot in fillers} == {"MB"}
    assert [len(row) for row in group.rows] == [10, 10]
    assert_centred(group.rows)

    drawing, labels, ports = layout.lay_out(chosen, CASES / "half_nf.spice")
    assert set(ports) <= set(labels)
    dummies = [finger for finger, _, _ in drawing.instances if finger.name == "dummy"]
    assert all(finger.drain == finger.gate == finger.source == "VSS" for finger in dummies)


def test_half_width_case():
    chosen = design.load(CASES / "half_w.toml")
    group = layout.place(chosen)[0]
    assert [count(group.rows, device) for device in ("MA", "MB")] == [8, 8]
    assert_centred(group.rows)

    drawing, labels, ports = layout.lay_out(chosen, CASES / "half_w.spice")
    widths = {finger.name: finger.w for finger, _, _ in drawing.instances}
    assert widths["MA"] == 2.5 and widths["MB"] == 1.25
    assert set(ports) <= set(labels)


@pytest.mark.parametrize("case, key", [
    ("garbled_rows", "match[0].rows"),
    ("missing_rows", "match[0].rows"),
    ("mixed_models", "match[0].members"),
    ("trim_rows", "trim.rows"),
])
def test_bad_group_fails(case, key):
    path = CASES / f"{case}.toml"
    with pytest.raises(design.DesignError) as caught:
        layout.place(design.load(path))
    assert str(path) in str(caught.value) and key in str(caught.value)


def test_bad_group_stops_the_command():
    path = CASES / "garbled_rows.toml"
    result = subprocess.run([sys.executable, "-m", "chavra", "layout", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert str(path) in result.stderr and "match[0].rows" in result.stderr


@pytest.mark.parametrize("rows, fits", [(1, True), (2, False), (3, True), (4, False), (5, False)])
def test_design_trim_rows_at_the_limits(rows, fits, tmp_path):
    # 17 fingers of one finger a device: odd rows only, and 5 rows of 5 leave 8 fillers, past a row
    path = tmp_path / "trim_rows.toml"
    path.write_text((CASES / "trim_rows.toml").read_text().replace("rows = 2\nhigh", f"rows = {rows}\nhigh"))
    chosen = design.load(path)
    assert chosen["trim"]["rows"] == rows
    if fits:
        trim = layout.place(chosen)[-1]
        assert trim.name == "trim" and len(trim.rows) == rows
        return
    with pytest.raises(design.DesignError) as caught:
        layout.place(chosen)
    assert str(path) in str(caught.value) and "trim.rows" in str(caught.value)


def test_stale_netlist_fails():
    chosen = design.load(CASES / "half_nf.toml")
    with pytest.raises(design.DesignError, match="XMB|MB is"):
        layout.lay_out(chosen, CASES / "half_w.spice")


@pytest.mark.parametrize("case, message", [
    # The binary groups that the thermometer array replaced
    ("binary_trim", "MT0 of comparator_front is in no"),
    # A unit past the 15 of four bits
    ("stray_unit", "MT16 of comparator_front is in no"),
    ("missing_half", "MTHB is placed but not in"),
    ("double_unit", "MT7 is W=1.0 L=4.0 m=2"),
])
def test_trim_netlist_off_the_array_fails(case, message):
    path = CASES / f"{case}.spice"
    with pytest.raises(design.DesignError) as caught:
        layout.lay_out(design.load(CASES / "half_nf.toml"), path)
    assert str(path) in str(caught.value) and message in str(caught.value)


def test_trim_netlist_off_the_array_stops_the_command(tmp_path):
    design_path, netlist_path = CASES / "half_nf.toml", CASES / "stray_unit.spice"
    result = subprocess.run([sys.executable, "-m", "chavra", "layout", str(design_path), "--netlist", str(netlist_path),
                             "--output", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "MT16" in result.stderr
    assert not list(tmp_path.iterdir())


# Drawing rules

NFET_W1 = layout.Finger("MA", "nfet_01v8_lvt", 1.0, 4.0, "D", "G", "S")


def test_gate_offset_on_the_grid():
    # The top gate contact reaches GATE_TO_PAD + POLY_PAD_HALF - POLY_EXTENSION
    # = 0.275 + 0.165 - 0.13 = 0.31 um past the poly end for an NFET, and the
    # kit cell is centred on that reach, so its origin sits 0.155 um above the
    # gate centre, which is on the 5 nm grid. A row whose gate channel starts
    # at y = 0 has its gate centre at -1.37 um (see the next test), so the
    # finger is placed at -1.37 + 0.155 = -1.215 um, an odd multiple of 5 nm.
    drawing = layout.Drawing()
    layout._draw_row(drawing, [(NFET_W1, 0.0, True)], 0.0, {}, [], "nfet")
    (_, x, y), = drawing.instances
    assert (x, y) == (0.0, -1.215)


def test_row_frame_from_the_rules():
    # One NFET finger of W = 1 um with gate G and diffusions D and S, channel
    # top at y = 0. The gate track is centred TRACK / 2 = 0.14 below the top.
    # The pad top sits W / 2 + GATE_TO_PAD + POLY_PAD_HALF = 0.5 + 0.275 +
    # 0.165 = 0.94 above the gate centre and TRACK_CLEAR = 0.15 below the
    # track's lower edge at -0.28, so the gate centre is -0.28 - 0.15 - 0.94 =
    # -1.37. The diffusion bottom with the poly end is -1.37 - 0.5 - 0.13 = -2.0,
    # the first diffusion track (D) is centred 0.15 + 0.14 below it at -2.29,
    # the second (S) one track pitch lower at -2.71, and the next row starts
    # 0.14 + CHANNEL_GAP = 0.38 below that, at -3.09.
    gate, centre, diffusion, below = layout._row_frame([(NFET_W1, 0.0, True)], 0.0, "nfet")
    assert gate == pytest.approx({"G": -0.14})
    assert centre == pytest.approx(-1.37)
    assert diffusion == pytest.approx({"D": -2.29, "S": -2.71})
    assert below == pytest.approx(-3.09)


def test_finger_centres_from_the_rules():
    # Two fingers of L = 1 um in one group: each slot is 1 + 2 * 0.29 = 1.58
    # wide with 0.34 between them, so the row is 3.5 um wide and centred on
    # zero, and the fingers sit at -1.75 + 0.79 = -0.96 and +0.96
    fingers = [layout.Finger(name, "nfet_01v8_lvt", 1.0, 1.0, "D", "G", "S") for name in ("MA", "MB")]
    (band,) = layout._bands([[fingers]], 100.0)
    (line,) = band
    assert [centre for _, centre, _ in line] == pytest.approx([-0.96, 0.96])
    assert [left for _, _, left in line] == [True, False]


# Row A has gate G and diffusions D and S, which puts its gate centre 1.37 um
# below its top and the next row 3.09 um below (test_row_frame_from_the_rules).
# Row B has three gate nets, so its lowest gate track is two track pitches
# lower, at -0.98, its gate centre at -0.98 - 0.14 - 0.15 - 0.94 = -2.21 and its
# diffusion tracks 0.84 lower than in A, so it ends at -3.93. From A to B the
# centres are 3.09 + 2.21 - 1.37 = 3.93 apart, from B to A 3.93 + 1.37 - 2.21
# = 3.09, and from A to A 3.09.
ROW_A = [(NFET_W1, 0.0, True)]
ROW_B = [(layout.Finger("MB", "nfet_01v8_lvt", 1.0, 4.0, "D", gate, "S"), 0.0, True) for gate in ("G1", "G2", "G3")]


def band_centres(lines, tap):
    drawing = layout.Drawing()
    layout._draw_band(drawing, lines, 0.0, tap, 10.0, {}, [], "nfet")
    centres = sorted({round(y - 0.155, 3) for _, _, y in drawing.instances}, reverse=True)
    strips = sum(shape[0] == "psc" for shape in drawing.shapes)
    return centres, strips


@pytest.mark.parametrize("lines", [[ROW_A, ROW_B, ROW_A], [ROW_B, ROW_A, ROW_B], [ROW_A, ROW_A, ROW_B]])
def test_band_rows_at_one_pitch(lines):
    # The gap from A to B is the largest, first or last, and every gap takes it
    centres, strips = band_centres(lines, 0.0)
    assert [round(upper - lower, 3) for upper, lower in zip(centres, centres[1:])] == [3.93, 3.93]
    assert strips == 0


@pytest.mark.parametrize("tap, strips, pitch", [
    # Four rows A from y = 0: the last diffusion bottom is 1.37 + 0.5 + 3 * 3.09
    # = 11.14 um below the top, so a tap 2.855 above it is 13.995 um away and
    # needs no strip, and one at 2.865 is 14.005 away, past the 14 um reach.
    # Then every gap gets a strip and the pitch grows by TAP + RING_MARGIN = 1.2.
    (2.855, 0, 3.09),
    (2.865, 3, 4.29),
    # The first row alone: 1.87 um deep, so a tap 12.135 above it is out of
    # reach and a strip goes above the band, which brings the others in reach
    (12.135, 1, 3.09),
])
def test_band_strips_at_the_latchup_reach(tap, strips, pitch):
    centres, drawn = band_centres([ROW_A] * 4, tap)
    assert drawn == strips
    assert {round(upper - lower, 3) for upper, lower in zip(centres, centres[1:])} == {pitch}


def test_trunk_half_a_pitch_from_its_own_via():
    # Net N has via1s at x = 0 in two channels, so a trunk at 0 would stack its
    # via2 on them. Trunk candidates step by half the trunk pitch, 0.4 um, first
    # to the right, so the trunk goes to x = 0.4, drawn 0.4 um wide from 0.2 to
    # 0.6.
    drawing = layout.Drawing()
    upper, lower = layout.Channel(["N"], {"N": 0.0}), layout.Channel(["N"], {"N": -5.0})
    vias = {(id(upper), "N"): [0.0], (id(lower), "N"): [0.0]}
    labels = layout._route(drawing, [upper, lower], vias, 10.0, 12.0)
    trunks = [shape for shape in drawing.shapes if shape[0] == "m3"]
    assert len(trunks) == 1
    assert trunks[0][1:3] == pytest.approx((0.2, -5.0 - 0.14 - 0.25)) and trunks[0][3] == pytest.approx(0.6)
    assert labels["N"] == trunks[0]


def test_label_covers_a_single_via_wire():
    # A net with one via1 in one channel, at x = 3, gets an M2 wire that runs
    # TRACK_END = 0.25 past the via on both sides, and its label is that wire:
    # 2.75 to 3.25 by the 0.28 um track width
    drawing = layout.Drawing()
    channel = layout.Channel(["U1"], {"U1": 1.0})
    labels = layout._route(drawing, [channel], {(id(channel), "U1"): [3.0]}, 10.0, 12.0)
    assert labels["U1"] == ("m2", pytest.approx(2.75), pytest.approx(0.86), pytest.approx(3.25), pytest.approx(1.14))


def fake_magic(folder, lines, code):
    script = folder / "magic"
    body = "\n".join(f"echo 'log line {number}'" for number in range(1, lines + 1))
    script.write_text(f"#!/bin/sh\n{body}\nexit {code}\n")
    script.chmod(0o755)


def test_magic_failure_quotes_the_last_15_lines(monkeypatch, tmp_path):
    # A Magic that prints 40 lines and exits 1: the error quotes lines 26 to 40,
    # exactly the last 15, and nothing before them
    fake_magic(tmp_path, 40, 1)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(layout.LayoutError) as caught:
        layout.run_magic(tmp_path, "none.tcl")
    message = str(caught.value)
    assert "(exit 1)" in message
    quoted = message.split("last lines of its log:\n", 1)[1].splitlines()
    assert quoted == [f"log line {number}" for number in range(26, 41)]


def test_missing_magic_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(layout.LayoutError, match="magic"):
        layout.run_magic(tmp_path, "none.tcl")


# Built layouts

@dataclass
class Built:
    name: str
    chosen: dict
    gds: Path
    netlist: Path


def _halved(text, device, key):
    # The design file with one key of one device halved, which must change the file
    start = text.index(f"[device.{device}]")
    stop = text.index("\n[", start + 1)
    table = tomllib.loads(text[start:stop])["device"][device]
    value = table[key] // 2 if isinstance(table[key], int) else table[key] / 2
    body = re.sub(rf"^{key} = .*$", f"{key} = {value}", text[start:stop], count=1, flags=re.MULTILINE)
    assert body != text[start:stop], (device, key)
    return text[:start] + body + text[stop:]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # The default design, the default with MN2's fingers halved and with the trim unit's width
    # halved (the half_trim_unit fault), and the two layout cases, in a folder of this worker's own
    # because pytest workers run the fixture at once
    assert shutil.which("magic"), "magic is not on PATH"
    runs = tmp_path_factory.mktemp("layout")
    result = {}
    text = DEFAULT.read_text()
    variants = (("default", text), ("half_mn2", _halved(text, "MN2", "nf")), ("half_mt_w", _halved(text, "MT", "w")))
    for name, source in variants:
        folder = runs / name
        folder.mkdir(parents=True, exist_ok=True)
        design_path = folder / "comparator.toml"
        design_path.write_text(source)
        netlist_path = folder / "comparator.spice"
        netlist.write(netlist.render(design.load(design_path)), netlist_path)
        gds = layout.build(design_path, netlist_path, folder / "layout")
        result[name] = Built(name, design.load(design_path), gds, netlist_path)
    for name in ("half_nf", "half_w"):
        gds = layout.build(CASES / f"{name}.toml", CASES / f"{name}.spice", runs / name / "layout")
        result[name] = Built(name, design.load(CASES / f"{name}.toml"), gds, CASES / f"{name}.spice")
    return result


def read_gates(gds):
    # Gate box of every finger in dbu, by its instance name (X<device>_<n>)
    source = db.Layout()
    source.read(str(gds))
    top = source.top_cell()
    poly, diffusion = source.layer(*POLY), source.layer(*DIFF)
    boxes = {}
    for cell in source.each_cell():
        if cell.cell_index() != top.cell_index():
            gate = db.Region(cell.begin_shapes_rec(poly)) & db.Region(cell.begin_shapes_rec(diffusion))
            boxes[cell.cell_index()] = (gate.bbox(), cell.name)
    gates = []
    for instance in top.each_inst():
        name = instance.property(61)
        assert name and name.startswith("X"), name
        box, cell = boxes[instance.cell_index]
        assert not box.empty(), cell
        gates.append((name[1:].rsplit("_", 1)[0], cell, box.transformed(instance.trans)))
    return source.dbu, gates


def group_members(chosen):
    # Members of each group that must share its centre. With an odd finger count a trim device
    # cannot, so unit 1 alone, units 2 and 3, 4 and 5 and so on, and the two halves of the half
    # sink stand in for single devices.
    groups = {group["name"]: [[member] for member in group["members"]] for group in chosen["match"]}
    unit = chosen["trim"]["unit"]
    trim = layout.trim_devices(unit, chosen["trim"]["bits"])
    if chosen["device"][unit]["nf"] % 2:
        groups["trim"] = [trim[:1], *map(list, zip(trim[1::2], trim[2::2]))]
    else:
        groups["trim"] = [[device] for device in trim] + [trim[-2:]]
    return groups


def group_middle(gates, names):
    boxes = [box for owner, _, box in gates if owner in names]
    return ((min(box.left for box in boxes) + max(box.right for box in boxes)) / 2,
            (min(box.bottom for box in boxes) + max(box.top for box in boxes)) / 2)


@pytest.mark.parametrize("name", ["default", "half_mn2", "half_mt_w", "half_nf", "half_w"])
def test_members_share_the_group_centre_in_the_gds(built, name):
    # Centroid of the gate centres of each member against the middle of the box
    # about all member gates of its group, in both axes
    case = built[name]
    dbu, gates = read_gates(case.gds)
    devices = case.chosen["device"]
    unit = case.chosen["trim"]["unit"]
    for group, sets in group_members(case.chosen).items():
        names = {device for members in sets for device in members}
        for device in names:
            expected = devices[device if device in devices else unit]["nf"]
            assert sum(owner == device for owner, _, _ in gates) == expected, (group, device)
        middle = group_middle(gates, names)
        for members in sets:
            points = [box.center() for owner, _, box in gates if owner in members]
            x = sum(point.x for point in points) / len(points)
            y = sum(point.y for point in points) / len(points)
            offset = ((x - middle[0]) * dbu, (y - middle[1]) * dbu)
            assert abs(offset[0]) <= TOLERANCE_UM and abs(offset[1]) <= TOLERANCE_UM, (name, group, members, offset)


@pytest.mark.parametrize("name", ["default", "half_mt_w", "half_nf"])
def test_trim_array_point_symmetric_in_the_gds(built, name):
    # Every trim gate has a trim gate of the same size mirrored through the array's middle
    case = built[name]
    _, gates = read_gates(case.gds)
    trim = set(layout.trim_devices(case.chosen["trim"]["unit"], case.chosen["trim"]["bits"]))
    boxes = {(box.left, box.bottom, box.right, box.top) for owner, _, box in gates if owner in trim}
    assert len(boxes) == sum(owner in trim for owner, _, _ in gates)
    x, y = group_middle(gates, trim)
    for left, bottom, right, top in boxes:
        assert (2 * x - right, 2 * y - top, 2 * x - left, 2 * y - bottom) in boxes, (name, left, bottom)


def test_trim_consecutive_codes_alternate_in_the_gds(built):
    # The upper gate of each unit against the array's middle: two consecutive codes never both left
    # or both right of it
    case = built["default"]
    _, gates = read_gates(case.gds)
    trim = layout.trim_devices(case.chosen["trim"]["unit"], case.chosen["trim"]["bits"])
    x, y = group_middle(gates, set(trim))
    sides = []
    for device in trim:
        upper = [box.center().x - x for owner, _, box in gates if owner == device and box.center().y > y]
        total = sum(upper)
        sides.append((total > 0) - (total < 0))
    assert all(first * second <= 0 for first, second in zip(sides, sides[1:])), sides
    assert sum(side != 0 for side in sides) >= len(trim) // 2, sides


def connectivity(gds):
    # Nets of the flattened layout, from diffusion and poly up to metal 3
    source = db.Layout()
    source.read(str(gds))
    top = source.top_cell()
    source.flatten(top.cell_index(), -1, True)
    net = db.LayoutToNetlist(db.RecursiveShapeIterator(source, top, []))
    layer = {name: net.make_layer(source.layer(*spec), name) for name, spec in (
        ("diff", DIFF), ("tap", TAP), ("poly", POLY), ("licon", LICON), ("li", LI), ("mcon", MCON),
        ("via1", VIAS["m1"]), ("via2", VIAS["m2"]),
        *((metal, (number, DRAWN)) for metal, number in METALS.items()))}
    layer["sd"] = layer["diff"] - layer["poly"]
    net.register(layer["sd"], "sd")
    for lower, upper in (("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
                         ("mcon", "m1"), ("m1", "via1"), ("via1", "m2"), ("m2", "via2"), ("via2", "m3")):
        net.connect(layer[lower], layer[upper])
    for name in (*METALS, "poly", "sd"):
        net.connect(layer[name])
    net.extract_netlist()
    return source, net, layer


def read_ports(source):
    # Every label of a metal label layer, with the pin shapes of that metal
    top = source.top_cell()
    ports = []
    for metal, number in METALS.items():
        index = source.find_layer(number, LABEL)
        if index is None:
            continue
        pins = [shape.box for shape in top.shapes(source.layer(number, PIN)).each() if shape.is_box()]
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = db.Point(shape.text.x, shape.text.y)
                ports.append((shape.text_string, metal, point, [box for box in pins if box.contains(point)]))
    return ports


@pytest.mark.parametrize("name", ["default", "half_mt_w", "half_nf", "half_w"])
def test_every_port_has_a_pin_on_its_own_net(built, name):
    case = built[name]
    schematic = spice.parse(case.netlist.read_text())[layout.CELL]
    terminals = {instance.name[1:]: instance.nets[:3] for instance in schematic.instances}
    _, gates = read_gates(case.gds)
    source, net, layer = connectivity(case.gds)
    ports = read_ports(source)
    assert sorted(port for port, _, _, _ in ports) == sorted(schematic.ports)

    # Layout nets at the gate and at both diffusions of every finger
    probes = []
    for device, cell, box in gates:
        rail = "VDD" if "pfet" in cell else "VSS"
        drain, gate, source_net = terminals.get(device, (rail, rail, rail))
        centre = box.center()
        sides = [db.Point(box.left - 50, centre.y), db.Point(box.right + 50, centre.y)]
        probes.append(((gate, {drain, source_net}),
                       net.probe_net(layer["poly"], centre),
                       [net.probe_net(layer["sd"], point) for point in sides]))

    for port, metal, point, pins in ports:
        assert len(pins) == 1, (port, metal, pins)
        pin = pins[0]
        assert pin.width() > 0 and pin.height() > 0, (port, pin)
        drawn = db.Region(source.top_cell().begin_shapes_rec(source.layer(METALS[metal], DRAWN)))
        assert (db.Region(pin) - drawn).is_empty(), (port, "pin off its metal")
        own = net.probe_net(layer[metal], point)
        assert own is not None, port
        for (gate, diffusions), gate_net, side_nets in probes:
            on_gate = gate_net is not None and gate_net.cluster_id == own.cluster_id
            assert on_gate == (gate == port), (port, gate)
            on_sides = sum(side is not None and side.cluster_id == own.cluster_id for side in side_nets)
            expected = 2 if diffusions == {port} else int(port in diffusions)
            assert on_sides == expected, (port, diffusions)


def test_magic_build_writes_its_files(built):
    for case in built.values():
        assert case.gds.exists() and case.gds.stat().st_size > 10000
        assert (case.gds.parent / "comparator_front.mag").exists()
        script = (case.gds.parent / "comparator_front.tcl").read_text()
        assert "magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt" in script
        assert str(ROOT) not in script
