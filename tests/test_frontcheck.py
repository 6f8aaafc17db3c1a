"""chavra check-front: the first stage's operating points against the sizing aims."""

import types
from pathlib import Path

import pytest

from chavra import frontcheck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "frontcheck"
AIMS = types.SimpleNamespace(gm_match=0.05, load_match=0.05, trim_keep=0.5)
FULL = 15
COMMON = (0.3, 0.6, 0.9)


def reading(pmos_gm=13e-6, nmos_gm=13e-6, load=600e-9, diode=250e-9):
    """One operating point: each load node takes load, split between its PMOS input device and its mirror."""
    values = {}
    for name in frontcheck.PROBED:
        values[(name, "id")] = load / 2
        values[(name, "gm")] = 10e-6
    values[("MP1", "gm")] = pmos_gm
    values[("MN1", "gm")] = nmos_gm
    for name in frontcheck.DIODES:
        values[(name, "id")] = diode
    return values


def points(changes=None):
    """Code zero and full code of both signs at three common modes, each diode keeping 80 percent."""
    found = {}
    for icm in COMMON:
        for code in (0, FULL, -FULL):
            found[(code, icm)] = reading(diode=250e-9 if code == 0 else 200e-9)
    for key, value in (changes or {}).items():
        found[key] = value
    return found


def test_a_matched_stage_passes():
    result = frontcheck.check(points(), AIMS, FULL)
    assert result.failures == []
    assert "least share kept at full code: 80 percent" in "\n".join(result.lines)


@pytest.mark.parametrize("pmos, nmos", [(13e-6, 13.66e-6), (13.66e-6, 13e-6)])
def test_pair_gm_just_past_the_aim_fails_in_either_order(pmos, nmos):
    # 13.66 / 13 = 1.0508 and 13 / 13.66 = 0.9517: both just over 5 percent apart
    found = points({(0, 0.3): reading(pmos_gm=pmos), (0, 0.9): reading(nmos_gm=nmos)})
    failures = frontcheck.check(found, AIMS, FULL).failures
    assert len(failures) == 1 and failures[0].startswith("pair gm")


def test_pair_gm_just_inside_the_aim_passes():
    found = points({(0, 0.3): reading(pmos_gm=13e-6), (0, 0.9): reading(nmos_gm=13.64e-6)})
    assert frontcheck.check(found, AIMS, FULL).failures == []


@pytest.mark.parametrize("low, high", [(0.3, 0.9), (0.9, 0.3)])
def test_load_current_just_past_the_aim_fails_at_either_end(low, high):
    # 600 nA and 631 nA are 5.2 percent apart, whichever common mode holds the larger
    found = points({(0, low): reading(load=600e-9), (0, high): reading(load=631e-9)})
    failures = frontcheck.check(found, AIMS, FULL).failures
    assert len(failures) == 1 and failures[0].startswith("load current")


def test_load_current_inside_the_aim_passes():
    found = points({(0, 0.3): reading(load=600e-9), (0, 0.9): reading(load=629e-9)})
    assert frontcheck.check(found, AIMS, FULL).failures == []


@pytest.mark.parametrize("code", [FULL, -FULL])
def test_a_diode_starved_at_either_sign_fails(code):
    # 124 nA of 250 nA is 49.6 percent, under half
    found = points({(code, 0.6): reading(diode=124e-9)})
    failures = frontcheck.check(found, AIMS, FULL).failures
    assert len(failures) == 1 and "keeps 50 percent" in failures[0] and "0.6 V" in failures[0]


@pytest.mark.parametrize("first, second", [(0.3, 0.9), (0.9, 0.3)])
def test_the_least_share_is_reported_in_either_order(first, second):
    found = points({(FULL, first): reading(diode=140e-9), (-FULL, second): reading(diode=130e-9)})
    lines = "\n".join(frontcheck.check(found, AIMS, FULL).lines)
    assert f"least share kept at full code: 52 percent, MND1 at {second:g} V" in lines


def test_a_diode_just_at_half_passes():
    found = points({(FULL, 0.6): reading(diode=125e-9)})
    assert frontcheck.check(found, AIMS, FULL).failures == []


def test_a_missing_code_fails():
    found = points()
    del found[(-FULL, 0.6)]
    with pytest.raises(frontcheck.FrontError, match="operating points missing"):
        frontcheck.check(found, AIMS, FULL)


def test_a_dead_diode_fails():
    with pytest.raises(frontcheck.FrontError, match="no current at code zero"):
        frontcheck.check(points({(0, 0.6): reading(diode=0.0)}), AIMS, FULL)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "line not understood"),
    ("not_a_number.txt", "is not a number"),
    ("missing_device.txt", "no MND2 id"),
    ("absent.txt", "No such file"),
])
def test_a_bad_printout_fails(name, message):
    with pytest.raises(frontcheck.FrontError, match=message):
        frontcheck.read_point(CASES / name)


def test_a_good_printout_is_read():
    values = frontcheck.read_point(CASES / "good.txt")
    assert values[("MP1", "gm")] == pytest.approx(1.363e-05)
    assert values[("MPD1", "id")] == pytest.approx(2.0e-10)


def test_the_design_meets_the_aims_on_ngspice_operating_points(tmp_path):
    # The netlist of the design at tt, inputs tied at all seven common modes of the corner rows
    result = frontcheck.run(ROOT / "specs" / "comparator.toml", ROOT / "signoff" / "comparator.limits.toml",
                            ROOT / "design" / "comparator.toml", tmp_path / "runs")
    assert result.failures == [], "\n".join(result.lines + result.failures)
