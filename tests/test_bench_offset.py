import re
from pathlib import Path

import pytest

from chavra import benches, design, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def deck():
    return benches.render(design.load(ROOT / "design" / "comparator.toml"))["offset"]


def run(deck, case, folder, temp=27, **changes):
    """Run the offset bench on a behavioural comparator and return its printed figures."""
    cells = (CASES / f"{case}.spice").read_text()
    for old, new in changes.items():
        assert old in cells, f"{case}: no {old} to change"
        cells = cells.replace(old, new)
    text = benches.standalone(deck, cells, temp=temp, models=False, vdd=1.2, icm=0.6)
    log = ngspice.run(text, folder)
    return {name: float(value) for name, value in FIGURE.findall(log)}


def fails(deck, case, folder, message, **changes):
    """Run a case that must stop the bench, and check that it stopped for the given reason."""
    with pytest.raises(ngspice.SimulationError):
        run(deck, case, folder, **changes)
    log = (folder / "run.log").read_text()
    assert message in log, f"{case}: the bench stopped for another reason"


# latch: the threshold of 0.3 mV moves by 0.1 mV times q = 2 Q / VDD - 1, and Q follows OUT.
# With a = 1e7 x 0.1 mV = 1000 the low branch folds where a (1 - q^2) = 1, at
# q = -0.9995 and 1e7 (vin - 0.3 mV) = a |q| - atanh(|q|) = 995.35, so 0.09954 mV above
# 0.3 mV, and the high branch folds as far below it. The bench's step of 0.5 ms lets the ramp
# run up to 2.5 uV past a fold before OUT crosses, so each crossing lies 0.09954 to 0.10204 mV
# from 0.3 mV, the midpoint within 1.25 uV of it and the hysteresis 0.1991 to 0.2041 mV.

def test_offset_and_hysteresis_match_the_calculation(deck, tmp_path):
    figures = run(deck, "latch_comparator", tmp_path)
    assert figures["vos_mv"] == pytest.approx(0.3, abs=0.00125)
    assert 0.1991 <= figures["hysteresis_mv"] <= 0.2041
    assert 0.39954 <= figures["rising_mv"] <= 0.40204
    assert 0.19796 <= figures["falling_mv"] <= 0.20046
    assert figures["ramp_mv_per_s"] == 5


def test_supply_current_shows_each_temperature(deck, tmp_path):
    # 5 uA x (1 + 0.003 x (T - 27)): 4.295 uA at -20 C and 5.87 uA at 85 C
    figures = run(deck, "latch_comparator", tmp_path)
    assert figures["idd_reference_ua"] == pytest.approx(5.0, rel=1e-5)
    assert figures["idd_cold_ua"] == pytest.approx(4.295, rel=1e-5)
    assert figures["idd_hot_ua"] == pytest.approx(5.87, rel=1e-5)


# drift, without hysteresis so that the search finds the threshold itself (to 0.5 uV)

def test_drift_takes_the_hot_change_when_it_is_larger(deck, tmp_path):
    # 2 uV/K: -0.094 mV at -20 C and +0.116 mV at 85 C
    figures = run(deck, "latch_comparator", tmp_path, **{"0.1m * (": "0 * ("})
    assert figures["drift_cold_mv"] == pytest.approx(-0.094, abs=0.001)
    assert figures["drift_hot_mv"] == pytest.approx(0.116, abs=0.001)
    assert figures["drift_mv"] == figures["drift_hot_mv"]
    assert figures["vos_mv"] == pytest.approx(0.3, abs=0.003)
    assert abs(figures["hysteresis_mv"]) < 0.005


def test_drift_takes_the_cold_change_when_it_is_larger(deck, tmp_path):
    # 0.3 mV + 0.1 uV x (T - 40)^2: 0.3169 mV at 27 C, 0.66 mV at -20 C and 0.5025 mV at 85 C,
    # so the changes are +0.3431 mV cold and +0.1856 mV hot
    figures = run(deck, "latch_comparator", tmp_path,
                  **{"0.1m * (": "0 * (", "2u * (temper - 27)": "0.1u * (temper - 40) ^ 2"})
    assert figures["threshold_mv"] == pytest.approx(0.3169, abs=0.001)
    assert figures["drift_cold_mv"] == pytest.approx(0.3431, abs=0.001)
    assert figures["drift_hot_mv"] == pytest.approx(0.1856, abs=0.001)
    assert figures["drift_mv"] == figures["drift_cold_mv"]


# ramp window: the lag case crosses 98 x 1 ms x 5 mV/s = 0.49 mV past the dc threshold on the
# way up and as far below it on the way down, 10 uV inside the 0.5 mV either side of it

def test_ramp_crossings_inside_the_window(deck, tmp_path):
    figures = run(deck, "lag_comparator", tmp_path)
    assert figures["threshold_mv"] == pytest.approx(0.3, abs=0.001)
    assert figures["rising_mv"] == pytest.approx(0.79, abs=0.003)
    assert figures["falling_mv"] == pytest.approx(-0.19, abs=0.003)
    assert figures["hysteresis_mv"] == pytest.approx(0.98, abs=0.005)
    assert figures["vos_mv"] == pytest.approx(0.3, abs=0.003)


def test_ramp_fails_when_the_rising_crossing_is_just_outside(deck, tmp_path):
    # 102 x 1 ms x 5 mV/s = 0.51 mV, 10 uV past the top of the ramp
    fails(deck, "lag_comparator", tmp_path, "offset: OUT is not high at the top of the ramp", **{"98 *": "102 *"})


def test_ramp_fails_when_the_hysteresis_is_wider_than_the_window(deck, tmp_path):
    # 1.5 mV of hysteresis cannot fit in a ramp of 1 mV, wherever the search leaves the threshold
    with pytest.raises(ngspice.SimulationError):
        run(deck, "latch_comparator", tmp_path, **{"0.1m * (": "0.75m * ("})
    assert re.search(r"^offset: OUT is not (low|high) at the (start|top|end) of the ramp$",
                     (tmp_path / "run.log").read_text(), re.MULTILINE)


@pytest.mark.parametrize("level, message", [("0", "OUT is not high with the input 0.1 V above zero"),
                                            ("v(VDD, VSS)", "OUT is not low with the input 0.1 V below zero")])
def test_fails_when_out_is_stuck(deck, tmp_path, level, message):
    fails(deck, "lag_comparator", tmp_path, f"offset: {message} at 27 C", **{"V = v(VDD, VSS) *": f"V = {level} + 0 *"})


def test_fails_when_out_is_not_driven(deck, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(deck, "lag_comparator", tmp_path, **{"BOUT OUT VSS": "BOUT OUTX VSS"})


# temperature: each change must move the supply current by more than 0.1 percent

@pytest.mark.parametrize("cold, passes", [("1.1m / 47", True), ("0.9m / 47", False)])
def test_cold_supply_change_against_its_limit(deck, tmp_path, cold, passes):
    changes = {"3m * (temper - 27)": f"{cold} * min(temper - 27, 0) + 3m * max(temper - 27, 0)"}
    message = "offset: the supply current at -20 C is within 0.001 of that at 27 C"
    if passes:
        assert run(deck, "lag_comparator", tmp_path, **changes)["idd_cold_ua"] == pytest.approx(4.9945, rel=1e-5)
    else:
        fails(deck, "lag_comparator", tmp_path, message, **changes)


@pytest.mark.parametrize("hot, passes", [("1.1m / 58", True), ("0.9m / 58", False)])
def test_hot_supply_change_against_its_limit(deck, tmp_path, hot, passes):
    changes = {"3m * (temper - 27)": f"3m * min(temper - 27, 0) + {hot} * max(temper - 27, 0)"}
    message = "offset: the supply current at 85 C is within 0.001 of that at 27 C"
    if passes:
        assert run(deck, "lag_comparator", tmp_path, **changes)["idd_hot_ua"] == pytest.approx(5.0055, rel=1e-5)
    else:
        fails(deck, "lag_comparator", tmp_path, message, **changes)


def test_fails_away_from_its_reference_temperature(deck, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(deck, "lag_comparator", tmp_path, temp=30)
    assert "offset: the bench starts at 27 C, not at 30 C" in (tmp_path / "run.log").read_text()


# holds: after the ramp the input is held at the threshold and at 2, -0.5, 0.5 and -2 spans from
# it (holds 1 to 5), each for benches.HOLD["length"], from a transient of their own that starts
# from 0.5 mV below the threshold
LENGTH = benches.HOLD["length"]


def window(start, stop):
    """1 from start to stop in units of the hold length, with edges of a tenth of it, else 0."""
    return (f"min(1, max(0, (time - {(start - 0.1) * LENGTH:.6g}) / {0.1 * LENGTH:.6g}))"
            f" * min(1, max(0, ({(stop + 0.1) * LENGTH:.6g} - time) / {0.1 * LENGTH:.6g}))")


def disturbed(*terms):
    """The hold case with OUT moved by the given terms, each a level in V and a window."""
    return {"+ 0 * time": "".join(f" + {level} * {window(start, stop)}" for level, start, stop in terms)}


# relaxation: inside 0.1 mV of the threshold OUT runs rail to rail, so hold 1 fails and ends the
# transient, and holds 2 to 5 print nothing

def test_relaxation_fails_at_the_threshold(deck, tmp_path):
    figures = run(deck, "relaxation_comparator", tmp_path)
    assert figures["span_uv"] == pytest.approx(160.22, rel=0.01)
    assert figures["held_still"] == 0
    assert figures["hold_failed"] == 1
    assert figures["hold_1_swing_mv"] > 1100
    assert not [name for name in figures if re.match(r"hold_[2-5]_", name)]


def test_loop_without_positive_feedback_holds_still(deck, tmp_path):
    # 120 uV of negative feedback alone settles, with a span of 1.6 x 120 uV + 0.22 uV
    figures = run(deck, "relaxation_comparator", tmp_path, **{"+ 20u * (2": "+ 0u * (2"})
    assert figures["span_uv"] == pytest.approx(192.22, rel=0.01)
    assert figures["held_still"] == 1
    assert figures["hold_failed"] == 0
    assert max(figures[f"hold_{index}_swing_mv"] for index in range(1, 6)) < 0.001
    assert figures["hold_1_end_mv"] == pytest.approx(600, abs=5)


def test_linear_transfer_holds_at_its_span(deck, tmp_path):
    # gain 1000: a span of 0.96 mV, OUT at 0.6 V at the threshold and 0.12 V and 1.08 V at half a
    # span, and at the rails 2 spans out
    figures = run(deck, "hold_comparator", tmp_path)
    assert figures["span_uv"] == pytest.approx(960, rel=0.001)
    assert figures["held_still"] == 1
    assert [figures[f"hold_{index}_end_mv"] for index in range(1, 6)] == pytest.approx(
        [600, 1200, 120, 1080, 0], abs=0.5)


# bounds: a swing of at most 120 mV over the second half, and 2 spans out an end within 120 mV
# of the rail

@pytest.mark.parametrize("step, passes", [(0.119, True), (0.121, False)])
def test_swing_against_its_bound(deck, tmp_path, step, passes):
    # OUT steps up by the step at 0.7 of hold 1 and back early in hold 2
    figures = run(deck, "hold_comparator", tmp_path, **disturbed((step, 0.7, 1.2)))
    assert figures["hold_1_swing_mv"] == pytest.approx(step * 1e3, abs=0.01)
    assert figures["held_still"] == (1 if passes else 0)
    assert figures["hold_failed"] == (0 if passes else 1)


@pytest.mark.parametrize("drop, passes", [(0.119, True), (0.121, False)])
def test_end_above_against_its_bound(deck, tmp_path, drop, passes):
    # OUT held below VDD by the drop through hold 2, 2 spans above the threshold
    figures = run(deck, "hold_comparator", tmp_path, **disturbed((-drop, 1.2, 2.2)))
    assert figures["hold_2_swing_mv"] == pytest.approx(0, abs=0.01)
    assert figures["hold_2_end_mv"] == pytest.approx(1200 - drop * 1e3, abs=0.01)
    assert figures["hold_failed"] == (0 if passes else 2)
    # a failed hold ends the transient, so the holds after it print nothing
    assert ("hold_3_swing_mv" in figures) == passes


@pytest.mark.parametrize("lift, passes", [(0.119, True), (0.121, False)])
def test_end_below_against_its_bound(deck, tmp_path, lift, passes):
    # OUT held above VSS by the lift through hold 5, 2 spans below the threshold
    figures = run(deck, "hold_comparator", tmp_path, **disturbed((lift, 4.2, 5.2)))
    assert figures["hold_5_swing_mv"] == pytest.approx(0, abs=0.01)
    assert figures["hold_5_end_mv"] == pytest.approx(lift * 1e3, abs=0.01)
    assert figures["hold_failed"] == (0 if passes else 5)


def test_swing_at_half_a_span_counts_without_an_end_level(deck, tmp_path):
    # hold 3 ends near 0.12 V either way, and only its swing is judged
    figures = run(deck, "hold_comparator", tmp_path, **disturbed((0.05, 2.7, 3.2)))
    assert figures["hold_3_swing_mv"] == pytest.approx(50, abs=0.01)
    assert figures["hold_3_end_mv"] == pytest.approx(170, abs=0.5)
    assert figures["held_still"] == 1


@pytest.mark.parametrize("terms, first", [
    (((0.13, 0.7, 1.2), (-0.5, 1.2, 2.2)), 1),
    (((0.5, 0.7, 1.2), (-0.13, 1.2, 2.2)), 1),
    (((-0.13, 1.2, 2.2), (0.5, 4.2, 5.2)), 2),
    (((-0.5, 1.2, 2.2), (0.13, 4.2, 5.2)), 2),
])
def test_first_failed_hold_is_named(deck, tmp_path, terms, first):
    # two holds fail, the earlier one by less or by more than the later one
    figures = run(deck, "hold_comparator", tmp_path, **disturbed(*terms))
    assert figures["held_still"] == 0
    assert figures["hold_failed"] == first
