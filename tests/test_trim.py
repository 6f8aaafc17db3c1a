import math

import pytest

from chavra import trim


def planned():
    # gm of 10 and 12 uS, step aim 0.8 mV, range 9 mV: the unit is sqrt(8 x 7.2) = 7.5895 nA and the
    # largest step, at 10 uS, is 0.75895 mV
    return trim.plan([10e-6, 12e-6], bits=4, step_max=0.8e-3, range_floor=9e-3, offset_mean=0.0,
                     offset_sigma=1e-3, sigmas=4)


# Step errors

def test_adjacent_error_by_hand():
    # One unit switches: 4% of a 1 mV step is 40 uV
    assert trim.adjacent_error(0.04, 1e-3) == pytest.approx(40e-6)


def test_half_sink_error_by_hand():
    # Two units in series, I = A1 A2 / (A1 + A2): each shift enters at one half, so the relative
    # error is 4% / sqrt(2) = 2.8284%, on half of a 1 mV step: 14.142 uV
    assert trim.half_sink_error(0.04, 1e-3) == pytest.approx(14.142e-6, rel=1e-4)


def test_carry_error_by_hand():
    # From 7 to 8 all 15 units change: sqrt(15) x 40 uV = 154.92 uV
    assert trim.carry_error(0.04, 1e-3, 4) == pytest.approx(154.92e-6, rel=1e-4)


def test_plan_errors_take_the_largest_step():
    # At 2%: one unit 0.02 x 0.75895 = 0.015179 mV, the half sink 0.02 / sqrt(2) x 0.37947 = 0.0053666 mV,
    # and the carry sqrt(15) x 0.015179 = 0.058788 mV
    plan = planned()
    assert plan.adjacent_error(0.02) == pytest.approx(0.015179e-3, rel=1e-4)
    assert plan.half_sink_error(0.02) == pytest.approx(0.0053666e-3, rel=1e-4)
    assert plan.carry_error(0.02) == pytest.approx(0.058788e-3, rel=1e-4)


def test_no_errors_without_a_plan():
    plan = trim.plan([10e-6, 14e-6], bits=4, step_max=0.8e-3, range_floor=9e-3, offset_mean=0.0,
                     offset_sigma=1e-3, sigmas=4)
    for error in (plan.adjacent_error, plan.half_sink_error):
        with pytest.raises(trim.TrimError, match="not feasible"):
            error(0.02)


@pytest.mark.parametrize("function", [trim.adjacent_error, trim.half_sink_error])
@pytest.mark.parametrize("unit_sigma, step", [
    (-0.01, 1e-3), (math.nan, 1e-3), ("2%", 1e-3), (None, 1e-3), (True, 1e-3),
    (0.02, 0.0), (0.02, -1e-3), (0.02, math.inf), (0.02, "1m"),
])
def test_bad_error_input_fails(function, unit_sigma, step):
    with pytest.raises(trim.TrimError):
        function(unit_sigma, step)


@pytest.mark.parametrize("bits", [0, 4.0, True, "4"])
def test_bad_carry_bits_fail(bits):
    with pytest.raises(trim.TrimError, match="bits"):
        trim.carry_error(0.02, 1e-3, bits)


def test_zero_sigma_gives_no_error():
    assert trim.adjacent_error(0.0, 1e-3) == 0.0
    assert trim.half_sink_error(0.0, 1e-3) == 0.0


# Residual budget

def budget(limit, untrimmed_drift=0.0, trim_drift=0.0):
    # 0.8 mV step, 2% unit sigma, 3 sigma: 0.4 + 3 x 0.014142 x 0.4 + 3 x 0.02 x 0.8
    # = 0.4 + 0.016971 + 0.048 = 0.464971 mV
    return trim.residual(0.8e-3, trim.adjacent_error(0.02, 0.8e-3), trim.half_sink_error(0.02, 0.8e-3), 3,
                         limit, untrimmed_drift, trim_drift)


def test_static_budget_by_hand():
    found = budget(0.5e-3)
    assert found.half_step == pytest.approx(0.4e-3)
    assert found.half_sink == pytest.approx(0.016971e-3, rel=1e-4)
    assert found.adjacent == pytest.approx(0.048e-3)
    assert found.static == pytest.approx(0.464971e-3, rel=1e-5)
    assert found.room == pytest.approx(0.035029e-3, rel=1e-4)


@pytest.mark.parametrize("limit, closes", [(0.46500e-3, True), (0.46495e-3, False)])
def test_static_budget_at_the_limit(limit, closes):
    assert budget(limit).closes == closes
    assert (budget(limit).room >= 0) == closes


@pytest.mark.parametrize("untrimmed, trim_drift, closes", [
    # 0.035029 mV of room is left for the drift
    (0.03e-3, 0.00500e-3, True),
    (0.03e-3, 0.00505e-3, False),
    (0.00500e-3, 0.03e-3, True),
    (0.00505e-3, 0.03e-3, False),
])
def test_drift_against_the_room(untrimmed, trim_drift, closes):
    found = budget(0.5e-3, untrimmed, trim_drift)
    assert found.closes
    assert found.closes_with_drift == closes
    assert found.total == pytest.approx(found.static + untrimmed + trim_drift)


def test_binary_fails_where_the_thermometer_passes():
    # Largest step 0.75895 mV, 2%, 3 sigma: half a step 0.37947, half sink 3 x 0.0053666 = 0.016100,
    # one unit 3 x 0.015179 = 0.045537, so 0.44111 mV. Binary weighting has the 7 to 8 carry,
    # 3 x 0.058788 = 0.17636, so 0.57194 mV.
    plan = planned()
    thermometer = plan.residual(0.02, 3, 0.5e-3, 0.0, 0.0)
    binary = plan.residual(0.02, 3, 0.5e-3, 0.0, 0.0, binary=True)
    assert thermometer.static == pytest.approx(0.44111e-3, rel=1e-4)
    assert binary.static == pytest.approx(0.57194e-3, rel=1e-4)
    assert thermometer.closes and not binary.closes


@pytest.mark.parametrize("changes", [
    {"step": 0.0},
    {"step": "0.8m"},
    {"adjacent_sigma": -1e-6},
    {"half_sink_sigma": math.nan},
    {"sigmas": -3},
    {"sigmas": None},
    {"limit": 0.0},
    {"limit": -0.5e-3},
    {"untrimmed_drift": -0.1e-3},
    {"trim_drift": "0.05"},
    {"trim_drift": math.inf},
])
def test_bad_residual_input_fails(changes):
    settings = dict(step=0.8e-3, adjacent_sigma=16e-6, half_sink_sigma=5.7e-6, sigmas=3, limit=0.5e-3,
                    untrimmed_drift=0.1e-3, trim_drift=0.05e-3)
    settings.update(changes)
    with pytest.raises(trim.TrimError):
        trim.residual(**settings)
