import re
from pathlib import Path

import pytest

from chavra import benches, design, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
THRESHOLD = "-4.4m + 0 * (temper - 27)"
TEMPERATURES = ("ref", "cold", "body", "hot")


@pytest.fixture(scope="module")
def deck():
    return benches.render(design.load(ROOT / "design" / "comparator.toml"))["trimmed"]


def run(deck, folder, temp=27, **changes):
    """Run the trimmed bench on the behavioural comparator and return its printed figures."""
    cells = (CASES / "trimmed_comparator.spice").read_text()
    for old, new in changes.items():
        assert old in cells, f"no {old} to change"
        cells = cells.replace(old, new)
    text = benches.standalone(deck, cells, temp=temp, models=False, vdd=1.2, icm=0.6)
    log = ngspice.run(text, folder)
    return {name: float(value) for name, value in FIGURE.findall(log)}


def fails(deck, folder, message, **changes):
    """Run a case that must stop the bench, and check that it stopped for the given reason."""
    with pytest.raises(ngspice.SimulationError):
        run(deck, folder, **changes)
    assert message in (folder / "run.log").read_text(), "the bench stopped for another reason"


def residuals(figures):
    return [figures[f"residual_{name}_mv"] for name in TEMPERATURES]


def test_search_takes_one_decision_a_bit(deck):
    # sign and four magnitude bits, never a sweep of the 31 codes
    assert deck.count("set decision = 2") == 5
    # one op at the start, one a decision, six in each bracketed search with the supply read first
    # (the code found and three temperatures: supply, two bracket ends, two span ends, bisection),
    # five in each full-code search, five in the span search at the code found and one in the
    # centre search at each full code
    assert [line.strip() for line in deck.splitlines()].count("op") == 1 + 5 + 4 * 6 + 2 * 5 + 5 + 2


# rounding: the step is 0.9 mV and CAL holds the threshold half a step against the trim during
# the search. At -4.4 mV OUT is high at code zero (-4.4 + 0.45 < 0), so TRIM4 is set, and with it
# CAL gives -4.4 + 0.9 k - 0.45: k = 8 gives +2.35 (flips, cleared), 4 gives -1.25 (kept),
# 6 gives +0.55 (cleared) and 5 gives -0.35 (kept). Code +5 leaves -4.4 + 4.5 = +0.1 mV, where
# a search without CAL would keep k = 4 and leave -0.8 mV. At +4.4 mV the same steps give code -5
# and -0.1 mV. At -0.3 mV OUT is low at code zero (+0.15), every bit flips it, and code 0 leaves
# -0.3 mV.

@pytest.mark.parametrize("threshold, code, residual", [("-4.4m", 5, 0.1), ("4.4m", -5, -0.1), ("-0.3m", 0, -0.3)])
def test_search_rounds_to_the_nearest_code(deck, tmp_path, threshold, code, residual):
    figures = run(deck, tmp_path, **{THRESHOLD: f"{threshold} + 0 * (temper - 27)"})
    assert figures["code"] == code
    assert residuals(figures) == pytest.approx([residual] * 4, abs=0.002)
    assert figures["residual_mv"] == pytest.approx(residual, abs=0.002)
    assert figures["rising_reference_mv"] == pytest.approx(figures["falling_reference_mv"], abs=0.002)


# half-step boundary at 4.5 x 0.9 = 4.05 mV: the last decision (TRIM0) sees -4.03 + 4.5 - 0.45 =
# +0.02 mV and clears it, or -4.07 + 4.5 - 0.45 = -0.02 mV and keeps it, so the two land on codes
# 4 and 5 with -0.43 and +0.43 mV. The same holds mirrored.

@pytest.mark.parametrize("threshold, code, residual", [
    ("-4.03m", 4, -0.43), ("-4.07m", 5, 0.43), ("4.03m", -4, 0.43), ("4.07m", -5, -0.43)])
def test_search_either_side_of_a_half_step(deck, tmp_path, threshold, code, residual):
    figures = run(deck, tmp_path, **{THRESHOLD: f"{threshold} + 0 * (temper - 27)"})
    assert figures["code"] == code
    assert figures["residual_ref_mv"] == pytest.approx(residual, abs=0.002)


# drift, with the code held from 27 C

def test_worst_residual_is_the_hot_one(deck, tmp_path):
    # +5 uV/K from +0.1 mV: -0.135 mV at -20 C, +0.15 mV at 37 C, +0.39 mV at 85 C
    figures = run(deck, tmp_path, **{THRESHOLD: "-4.4m + 5u * (temper - 27)"})
    assert figures["code"] == 5
    assert residuals(figures) == pytest.approx([0.1, -0.135, 0.15, 0.39], abs=0.002)
    assert figures["residual_mv"] == figures["residual_hot_mv"]


def test_worst_residual_is_the_cold_one(deck, tmp_path):
    # +4 uV/K from -0.1 mV: -0.288 mV at -20 C, -0.06 mV at 37 C, +0.132 mV at 85 C
    figures = run(deck, tmp_path, **{THRESHOLD: "4.4m + 4u * (temper - 27)"})
    assert figures["code"] == -5
    assert residuals(figures) == pytest.approx([-0.1, -0.288, -0.06, 0.132], abs=0.002)
    assert figures["residual_mv"] == figures["residual_cold_mv"]


# hysteresis: with h = 0.75 mV fed back through Q, OUT leaves a rail where 1000 (x - c - h) +
# 0.6 V reaches it, 0.15 mV either side of the centre c, and the loop gain of 1000 x 2 h / VDD =
# 1.25 makes it snap over. The residual is the crossing farther from zero, never the midpoint.

@pytest.mark.parametrize("threshold, rising, falling, residual", [
    ("-4.4m", 0.25, -0.05, 0.25), ("4.4m", 0.05, -0.25, -0.25)])
def test_residual_is_the_crossing_farther_from_zero(deck, tmp_path, threshold, rising, falling, residual):
    figures = run(deck, tmp_path, **{THRESHOLD: f"{threshold} + 0 * (temper - 27)", "+ 0m * (2": "+ 0.75m * (2"})
    assert figures["rising_reference_mv"] == pytest.approx(rising, abs=0.003)
    assert figures["falling_reference_mv"] == pytest.approx(falling, abs=0.003)
    assert figures["residual_ref_mv"] == pytest.approx(residual, abs=0.003)
    assert figures["residual_mv"] == pytest.approx(residual, abs=0.003)


def test_fails_when_the_hysteresis_is_wider_than_the_ramp(deck, tmp_path):
    # h = 1.25 mV puts the trips 0.65 mV either side, 1.3 mV apart, past the ramp of 1 mV
    with pytest.raises(ngspice.SimulationError):
        run(deck, tmp_path, **{"+ 0m * (2": "+ 1.25m * (2"})
    assert re.search(r"^trimmed: OUT is not (low|high) at the (start|top|end) of the ramp at 27 C$",
                     (tmp_path / "run.log").read_text(), re.MULTILINE)


# sign: the bench sets TRIM4 from OUT and never checks what it does. With the sign inverted every
# bit moves the threshold further from zero, so the search keeps all four: from -4.4 mV, code +15
# and -4.4 - 15 x 0.9 = -17.9 mV; from +4.4 mV, code -15 and +17.9 mV. Both lie outside the 2 mV
# bracket of the searches at the code found, and each full code lies on the far side of it, so
# every widening to the span is taken.

@pytest.mark.parametrize("threshold, code, residual", [("-4.4m", 15, -17.9), ("4.4m", -15, 17.9)])
def test_inverted_sign_runs_to_full_code(deck, tmp_path, threshold, code, residual):
    figures = run(deck, tmp_path, **{THRESHOLD: f"{threshold} + 0 * (temper - 27)",
                                     "(2 * v(SIGN) - 1)": "(1 - 2 * v(SIGN))"})
    assert figures["code"] == code
    assert figures["residual_mv"] == pytest.approx(residual, abs=0.002)


# OUT levels: 10 and 90 percent of VDD at the span ends and at the ends of the ramp

@pytest.mark.parametrize("level, message", [
    ("0 * max(0,", "OUT is not high with the input 0.1 V above zero at 27 C"),
    ("v(VDD, VSS) + 0 * max(0,", "OUT is not low with the input 0.1 V below zero at 27 C"),
    ("u(80 - temper) * max(0,", "OUT is not high with the input 0.1 V above zero at 85 C")])
def test_fails_when_out_is_stuck(deck, tmp_path, level, message):
    fails(deck, tmp_path, f"trimmed: {message}", **{"max(0,": level})


@pytest.mark.parametrize("top, passes", [("0.91", True), ("0.89", False)])
def test_out_top_at_the_span_end_against_its_limit(deck, tmp_path, top, passes):
    changes = {"min(v(VDD, VSS),": f"min({top} * v(VDD, VSS),"}
    if passes:
        assert run(deck, tmp_path, **changes)["residual_mv"] == pytest.approx(0.1, abs=0.002)
    else:
        fails(deck, tmp_path, "trimmed: OUT is not high with the input 0.1 V above zero at 27 C", **changes)


# The search at the code found starts from a bracket, so an OUT that stops short of 10 percent of
# VDD is first caught where the span search widens its window
@pytest.mark.parametrize("bottom, passes", [("0.09", True), ("0.11", False)])
def test_out_bottom_at_the_span_end_against_its_limit(deck, tmp_path, bottom, passes):
    changes = {"max(0,": f"max({bottom} * v(VDD, VSS),"}
    if passes:
        assert run(deck, tmp_path, **changes)["residual_mv"] == pytest.approx(0.1, abs=0.002)
    else:
        fails(deck, tmp_path, "trimmed: OUT does not cross 10 and 90 percent of VDD", **changes)


@pytest.mark.parametrize("gain, passes", [("980", True), ("940", False)])
def test_out_at_the_ramp_ends_against_its_limit(deck, tmp_path, gain, passes):
    # 0.5 mV from the threshold: 0.6 - 0.49 = 0.11 V is below 0.12 V, and 0.6 - 0.47 = 0.13 V is not
    changes = {"+ 1000 *": f"+ {gain} *"}
    if passes:
        assert run(deck, tmp_path, **changes)["residual_mv"] == pytest.approx(0.1, abs=0.002)
    else:
        fails(deck, tmp_path, "trimmed: OUT is not low at the start of the ramp at 27 C", **changes)


def test_fails_when_out_is_not_driven(deck, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(deck, tmp_path, **{"BOUT OUT VSS": "BOUT OUTX VSS"})


# temperature: each change must move the supply current by more than 0.1 percent of 27 C

def test_supply_current_at_each_temperature(deck, tmp_path):
    # 5 uA x (1 + 0.003 x (T - 27)): 4.295, 5.15 and 5.87 uA at -20, 37 and 85 C
    figures = run(deck, tmp_path)
    assert [figures[f"idd_{name}_ua"] for name in ("reference", "cold", "body", "hot")] == pytest.approx(
        [5.0, 4.295, 5.15, 5.87], rel=1e-5)


@pytest.mark.parametrize("name, temperature", [("cold", -20), ("body", 37), ("hot", 85)])
@pytest.mark.parametrize("change, passes", [("1.1m", True), ("0.9m", False)])
def test_supply_change_against_its_limit(deck, tmp_path, name, temperature, change, passes):
    # the window about one temperature replaces its 0.3 percent per kelvin by the given change
    window = f"u(temper - {temperature - 1}) * u({temperature + 1} - temper)"
    changes = {"3m * (temper - 27)": f"3m * (temper - 27) + ({change} - 3m * (temper - 27)) * {window}"}
    if passes:
        current = 5 * (1 + float(change[:-1]) * 1e-3)
        assert run(deck, tmp_path, **changes)[f"idd_{name}_ua"] == pytest.approx(current, rel=1e-5)
    else:
        fails(deck, tmp_path, f"trimmed: the supply current at {temperature} C is within 0.001 of that at 27 C",
              **changes)


def test_fails_when_the_supply_current_does_not_move(deck, tmp_path):
    fails(deck, tmp_path, "trimmed: the supply current at -20 C is within 0.001 of that at 27 C",
          **{"5u * (1 + 3m * (temper - 27))": "5u"})


def test_fails_away_from_its_reference_temperature(deck, tmp_path):
    fails(deck, tmp_path, "trimmed: the bench starts at 27 C, not at 30 C", temp=30)


# holds at 27 C: at the code found, then at +15 and -15, each about its own threshold and at the
# span of the code found (0.96 mV here)
LENGTH = benches.HOLD["length"]
FULL = {"+15": "u(v(MAG) - 14.5) * v(SIGN)", "-15": "u(v(MAG) - 14.5) * (1 - v(SIGN))",
        "found": "u(v(MAG) - 4.5) * u(5.5 - v(MAG)) * v(SIGN)"}
FAILED = {"+15": "hold_failed_plus15", "-15": "hold_failed_minus15", "found": "hold_failed"}


def window(start, stop):
    """1 from start to stop in units of the hold length, with edges of a tenth of it, else 0."""
    return (f"min(1, max(0, (time - {(start - 0.1) * LENGTH:.6g}) / {0.1 * LENGTH:.6g}))"
            f" * min(1, max(0, ({(stop + 0.1) * LENGTH:.6g} - time) / {0.1 * LENGTH:.6g}))")


def test_every_code_holds_still(deck, tmp_path):
    figures = run(deck, tmp_path)
    assert figures["span_uv"] == pytest.approx(960, rel=0.001)
    assert [figures[name] for name in ("held_still", *FAILED.values())] == [1, 0, 0, 0]


@pytest.mark.parametrize("code", ["+15", "-15"])
def test_relaxation_at_a_full_code(deck, tmp_path, code):
    # the loop runs within 0.9 mV of the threshold at that code alone, where hold 1 fails first
    figures = run(deck, tmp_path, **{"BGATE GATE VSS V = 0": f"BGATE GATE VSS V = {FULL[code]}"})
    assert figures["code"] == 5
    assert figures["held_still"] == 0
    assert {name: figures[name] for name in FAILED.values()} == {
        name: (1 if key == code else 0) for key, name in FAILED.items()}


@pytest.mark.parametrize("code", ["found", "+15", "-15"])
def test_swing_at_one_code(deck, tmp_path, code):
    # OUT steps up by 0.2 V late in hold 2 at that code alone
    figures = run(deck, tmp_path, **{"BKICK KICK VSS V = 0": f"BKICK KICK VSS V = 0.2 * {FULL[code]} * {window(1.7, 2.2)}"})
    assert figures["held_still"] == 0
    assert {name: figures[name] for name in FAILED.values()} == {
        name: (2 if key == code else 0) for key, name in FAILED.items()}
