import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from chavra import design, layout, netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
DEFAULT = ROOT / "design" / "comparator.toml"
RUNS = ROOT / "build" / "tests" / "layout"

# Centroids are compared in slot pitches. They coincide exactly when every
# member has an even share of each row, or when the rows pair up; a single row
# in which two members have an odd count n each can do no better than 1/n.
# A member with an odd count in a larger array keeps one finger unpaired, which
# moves its centroid by at most half the array over n.
EXACT = 1e-9


def members(rows):
    return sorted({slot.device for row in rows for slot in row if slot.device})


def count(rows, device):
    return sum(slot.device == device for row in rows for slot in row)


def assert_centred(rows, tolerance=EXACT):
    centre = ((len(rows[0]) - 1) / 2, (len(rows) - 1) / 2)
    for device in members(rows):
        x, y = layout.centroid(rows, device)
        number = count(rows, device)
        allowed = tolerance if number % 2 == 0 or number == 1 else max(len(rows[0]), len(rows)) / 2 / number
        assert abs(x - centre[0]) <= allowed and abs(y - centre[1]) <= allowed, (device, (x, y), centre)


@pytest.fixture(scope="module")
def default_groups():
    return {group.name: group for group in layout.place(design.load(DEFAULT))}


def test_pair_is_abba_over_baab():
    rows = layout.common_centroid({"A": 8, "B": 8}, rows=2, dummies=1)
    text = ["".join(slot.device or "." for slot in row) for row in rows]
    assert text == [".ABBAABBA.", ".BAABBAAB."]


def test_default_groups_share_one_centre(default_groups):
    for group in default_groups.values():
        assert_centred(group.rows)


def test_default_counts_follow_the_design(default_groups):
    devices = tomllib.loads(DEFAULT.read_text())["device"]
    for name, group in default_groups.items():
        for device in members(group.rows):
            expected = devices[device]["nf"] if device in devices else 2 ** int(device[-1])
            assert count(group.rows, device) == expected, (name, device)


def assert_closed(rows, dummies):
    for row in rows:
        ends = row[:dummies] + row[len(row) - dummies:]
        assert all(slot.dummy and slot.site is None for slot in ends)
        assert all(slot.site is not None for slot in row[dummies:len(row) - dummies])


@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_dummies_close_every_row(dummies):
    assert_closed(layout.common_centroid({"A": 6, "B": 6, "C": 2, "D": 2}, rows=2, dummies=dummies), dummies)
    assert_closed(layout.trim_array("MT", bits=4, dummies=dummies, rows=3), dummies)


def test_default_rows_closed(default_groups):
    chosen = tomllib.loads(DEFAULT.read_text())
    dummies = {group["name"]: group["dummies"] for group in chosen["match"]} | {"trim": chosen["trim"]["dummies"]}
    for name, group in default_groups.items():
        assert_closed(group.rows, dummies[name])


@pytest.mark.parametrize("rows", [1, 3, 5])
def test_trim_bits_centred(rows):
    array = layout.trim_array("MT", bits=4, dummies=1, rows=rows)
    assert len(array) == rows
    assert [count(array, f"MT{bit}") for bit in range(4)] == [1, 2, 4, 8]
    assert_centred(array)


def test_trim_row_interleaves_bits():
    row = layout.trim_array("MT", bits=4, dummies=1)[0]
    bits = "".join(slot.device[-1] if slot.device else "." for slot in row)
    assert bits == ".323132303231323."


def test_odd_counts_within_what_they_allow():
    rows = layout.common_centroid({"A": 3, "B": 3}, rows=1, dummies=1)
    (ax, _), (bx, _) = layout.centroid(rows, "A"), layout.centroid(rows, "B")
    assert abs(ax - bx) <= 1 / 3 + EXACT
    paired = layout.common_centroid({"A": 6, "B": 6}, rows=2, dummies=1)
    assert_centred(paired)


@pytest.mark.parametrize("counts, rows", [
    ({"A": 8, "B": 4}, 2),
    ({"A": 8, "B": 2}, 2),
    ({"A": 2, "B": 2, "C": 8, "D": 6}, 4),
    ({"A": 5, "B": 3}, 1),
])
def test_fewer_fingers_leave_dummies(counts, rows):
    placed = layout.common_centroid(counts, rows=rows, dummies=1)
    for device, number in counts.items():
        assert count(placed, device) == number
    assert len({len(row) for row in placed}) == 1
    names = list(counts)
    expected = 0
    for first in range(0, len(names), 2):
        pair = names[first:first + 2]
        sites = math.ceil(max(counts[name] for name in pair) / rows) * rows
        expected += sum(sites - counts[name] for name in pair)
    assert sum(slot.dummy and slot.site is not None for row in placed for slot in row) == expected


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


def test_stale_netlist_fails():
    chosen = design.load(CASES / "half_nf.toml")
    with pytest.raises(design.DesignError, match="XMB|MB is"):
        layout.lay_out(chosen, CASES / "half_w.spice")


def test_missing_magic_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(layout.LayoutError, match="magic"):
        layout.run_magic(tmp_path, "none.tcl")


def test_magic_build():
    # The whole build, on the default design and on one whose MN2 has half the fingers
    assert shutil.which("magic"), "magic is not on PATH"
    text = DEFAULT.read_text()
    start = text.index("[device.MN2]")
    halved = text[:start] + text[start:].replace("nf = 8", "nf = 4", 1)

    for name, source in (("default", text), ("half_mn2", halved)):
        folder = RUNS / name
        folder.mkdir(parents=True, exist_ok=True)
        design_path = folder / "comparator.toml"
        design_path.write_text(source)
        netlist_path = folder / "comparator.spice"
        netlist.write(netlist.render(design.load(design_path)), netlist_path)

        gds = layout.build(design_path, netlist_path, folder / "layout")
        assert gds.exists() and gds.stat().st_size > 10000
        assert (folder / "layout" / "comparator_front.mag").exists()
        script = (folder / "layout" / "comparator_front.tcl").read_text()
        assert "magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt" in script
        assert str(ROOT) not in script
