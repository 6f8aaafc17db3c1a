import re
from pathlib import Path

import pytest

from chavra import benches, design, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def decks():
    return benches.render(design.load(ROOT / "design" / "comparator.toml"))


def simulate(deck, case, folder, **changes):
    """Run a bench on a behavioural comparator and return its log."""
    cells = (CASES / f"{case}.spice").read_text()
    for old, new in changes.items():
        assert old in cells, f"{case}: no {old} to change"
        cells = cells.replace(old, new)
    text = benches.standalone(deck, cells, models=False, vdd=1.2, icm=0.6, cload="20f")
    return ngspice.run(text, folder)


def run(deck, case, folder, **changes):
    """Run a bench on a behavioural comparator and return its printed figures."""
    return {name: float(value) for name, value in FIGURE.findall(simulate(deck, case, folder, **changes))}


# dc: gain 1000 is 60 dB, the supply peaks at 5 + 2 uA on the threshold of 0.3 mV

def test_dc_matches_the_calculation(decks, tmp_path):
    figures = run(decks["dc"], "linear_comparator", tmp_path)
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["idd_ua"] == pytest.approx(7.0, rel=0.002)
    assert figures["threshold_mv"] == pytest.approx(0.3, abs=0.002)


@pytest.mark.parametrize("offset", ["+ 10m", "- 10m"])
def test_dc_takes_the_largest_current_on_either_side(decks, tmp_path, offset):
    figures = run(decks["dc"], "linear_comparator", tmp_path,
                  **{"(v(INP, INN) - 0.3m) / 0.1m": f"(v(INP, INN) - 0.3m {offset}) / 0.1m"})
    assert figures["idd_ua"] == pytest.approx(7.0, rel=0.002)


def test_dc_sweeps_between_the_searched_points(decks, tmp_path):
    # A peak 0.25 mV above the threshold lies between the 50 and 90 percent points (0 and 0.384 mV).
    # The nearest searched point is the window edge at 0.32 mV, 5 + 2 / (1 + 0.7^2) = 6.342 uA.
    # The sweep runs from 1.44 mV below the threshold in steps of 0.144 mV, and its point at
    # 0.288 mV is 0.038 mV off the peak: 5 + 2 / (1 + 0.38^2) = 6.7475 uA.
    figures = run(decks["dc"], "linear_comparator", tmp_path,
                  **{"(v(INP, INN) - 0.3m) / 0.1m": "(v(INP, INN) - 0.55m) / 0.1m"})
    assert figures["idd_ua"] == pytest.approx(6.7475, rel=0.005)


def test_dc_fails_when_the_transition_is_wider_than_its_window(decks, tmp_path):
    # gain 10 needs 96 mV for 10 to 90 percent, past the widest window of 41 mV
    with pytest.raises(ngspice.SimulationError):
        run(decks["dc"], "linear_comparator", tmp_path, **{"+ 1000 *": "+ 10 *"})


def test_dc_fails_when_out_never_rises(decks, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(decks["dc"], "linear_comparator", tmp_path, **{"V = max(0,": "V = 0 * max(0,"})


# delay: OUT crosses VDD/2 ln 2 time constants after the input, 100 ns rising and 200 ns falling,
# in every drive, because nothing in switch_rc_comparator depends on the common mode
DRIVES = ("", "_inp", "_inn")


def test_delay_matches_the_calculation(decks, tmp_path):
    figures = run(decks["delay"], "switch_rc_comparator", tmp_path)
    for drive in DRIVES:
        assert figures[f"tpd_rise_5mv{drive}_ns"] == pytest.approx(69.31, rel=0.01)
        assert figures[f"tpd_fall_5mv{drive}_ns"] == pytest.approx(138.63, rel=0.01)
        assert figures[f"threshold{drive}_mv"] == pytest.approx(0.3, abs=0.002)
    assert figures["tpd_5mv_symmetric_ns"] == figures["tpd_fall_5mv_ns"]
    assert figures["tpd_5mv_ns"] == max(figures[f"tpd_fall_5mv{drive}_ns"] for drive in DRIVES)
    assert abs(figures["spread_ns"]) < 1.0
    assert figures["overdrive_mv"] == pytest.approx(500)


def test_delay_takes_the_worse_edge_in_either_order(decks, tmp_path):
    figures = run(decks["delay"], "switch_rc_comparator", tmp_path, **{"? 1meg : 2meg": "? 2meg : 1meg"})
    assert figures["tpd_rise_5mv_ns"] == pytest.approx(138.63, rel=0.01)
    assert figures["tpd_5mv_symmetric_ns"] == figures["tpd_rise_5mv_ns"]
    assert figures["tpd_5mv_ns"] == max(figures[f"tpd_rise_5mv{drive}_ns"] for drive in DRIVES)


# common_rc_comparator at 0.6 V with its threshold of 0.3 mV: each 5 mV step leaves COMMON at half
# the difference on the driven input, and OUT crosses after ln 2 x 100 ns x exp(+-COMMON / 10 mV):
#   symmetric, either edge   0                        1                   69.31 ns
#   INP rising               (0.3 + 5) / 2 = +2.65 mV exp(0.265) = 1.3034  90.35 ns
#   INP falling              (0.3 - 5) / 2 = -2.35 mV exp(0.235) = 1.2649  87.68 ns
#   INN rising               -2.65 mV                 exp(-0.265) = 0.7672 53.18 ns
#   INN falling              +2.35 mV                 exp(-0.235) = 0.7906 54.80 ns
# With the threshold at -0.3 mV and the signs of the exponents swapped, the INN edges end at +2.65 mV
# falling (90.35 ns) and -2.35 mV rising (87.68 ns), and the INP edges take 54.80 ns rising and 53.18 ns
# falling. With exp(-|COMMON| / 10 mV) on both edges and 2 Mohm on the fall, the symmetric fall is the
# slowest at 138.63 ns, the one-sided falls take 2 x 54.80 = 109.60 ns and the one-sided rises 53.18 ns.
SWAPPED = {"- 0.3m": "+ 0.3m", "exp(v(COMMON) / 10m) : 1meg * exp(-v(COMMON) / 10m)":
           "exp(-v(COMMON) / 10m) : 1meg * exp(v(COMMON) / 10m)"}
CENTRED = {"exp(v(COMMON) / 10m) : 1meg * exp(-v(COMMON) / 10m)":
           "exp(-abs(v(COMMON)) / 10m) : 2meg * exp(-abs(v(COMMON)) / 10m)"}
EDGES = ("rise_5mv", "fall_5mv", "rise_5mv_inp", "fall_5mv_inp", "rise_5mv_inn", "fall_5mv_inn")


@pytest.mark.parametrize("changes, delays, worst", [
    ({}, (69.31, 69.31, 90.35, 87.68, 53.18, 54.80), "rise_5mv_inp"),
    (SWAPPED, (69.31, 69.31, 54.80, 53.18, 87.68, 90.35), "fall_5mv_inn"),
    (CENTRED, (69.31, 138.63, 53.18, 109.60, 53.18, 109.60), "fall_5mv"),
])
def test_delay_takes_the_slowest_drive(decks, tmp_path, changes, delays, worst):
    log = simulate(decks["delay"], "common_rc_comparator", tmp_path, **changes)
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    for edge, delay in zip(EDGES, delays):
        assert figures[f"tpd_{edge}_ns"] == pytest.approx(delay, rel=0.005), edge
    assert figures["tpd_5mv_ns"] == figures[f"tpd_{worst}_ns"]
    assert f"worst 5 mV edge: tpd_{worst}_ns" in log.splitlines()
    assert figures["tpd_5mv_symmetric_ns"] == max(figures["tpd_rise_5mv_ns"], figures["tpd_fall_5mv_ns"])


# A threshold of 5 mV + k COMMON is 5 mV in the symmetric drive and 5 mV / (1 - k / 2) with INP
# driven, where COMMON is half the difference: k = 0.31933 puts it 0.95 mV above the symmetric
# one and k = 0.34711 1.05 mV above, past the 1 mV bracket. With INN driven it is 5 mV / (1 + k / 2),
# 4.31 mV at the first.
@pytest.mark.parametrize("slope, fails", [("0.31933", False), ("0.34711", True)])
def test_delay_threshold_against_the_bracket(decks, tmp_path, slope, fails):
    changes = {"- 0.3m": f"- 5m - {slope} * v(COMMON)"}
    if fails:
        with pytest.raises(ngspice.SimulationError):
            run(decks["delay"], "common_rc_comparator", tmp_path, **changes)
        return
    figures = run(decks["delay"], "common_rc_comparator", tmp_path, **changes)
    assert figures["threshold_mv"] == pytest.approx(5.0, abs=0.002)
    assert figures["threshold_inp_mv"] == pytest.approx(5.95, abs=0.002)
    assert figures["threshold_inn_mv"] == pytest.approx(4.3116, abs=0.002)


# A gain error of 8 ppm on EP leaves INP 0.80 uV off its share at the 100.3 mV peak of the inp
# drive, inside the 1 uV that shows the drive took, and 12 ppm leaves it 1.20 uV off.
@pytest.mark.parametrize("gain, fails", [("1.000008", False), ("1.000012", True)])
def test_delay_fails_when_a_drive_does_not_take(decks, tmp_path, gain, fails):
    assert decks["delay"].count("alter ep gain = 1.0\n") == 1
    deck = decks["delay"].replace("alter ep gain = 1.0\n", f"alter ep gain = {gain}\n")
    if fails:
        with pytest.raises(ngspice.SimulationError):
            run(deck, "switch_rc_comparator", tmp_path)
    else:
        assert run(deck, "switch_rc_comparator", tmp_path)["tpd_5mv_ns"] > 0


def test_delay_source_keeps_every_edge(decks):
    # The step source as rendered: times never fall, and each step of the input takes its 1 ns
    # edge, also past 10 us, where four significant digits would merge the two corners of an edge
    body = decks["delay"].split("pwl(", 1)[1].split(")", 1)[0]
    points = [line.split()[1:] for line in body.splitlines() if line.startswith("+ ") and len(line.split()) == 3]
    times = [float(time) for time, _ in points]
    assert times[-1] > 1e-5
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    edges = [later - earlier for (earlier, first), (later, second) in zip(zip(times, [level for _, level in points]),
                                                                         zip(times[1:], [level for _, level in points][1:]))
             if first != second]
    assert edges and all(edge == pytest.approx(benches.DELAY["edge"], rel=1e-6) for edge in edges)


def test_delay_fails_when_out_misses_its_window(decks, tmp_path):
    # a 10 us time constant leaves OUT short of the rail at the end of the 6 us window
    with pytest.raises(ngspice.SimulationError):
        run(decks["delay"], "switch_rc_comparator", tmp_path, **{"COUT OUT VSS 80f": "COUT OUT VSS 9.98p"})


@pytest.mark.parametrize("threshold, fails", [("9.5m", False), ("10.5m", True)])
def test_delay_threshold_against_the_rail_margin(decks, tmp_path, threshold, fails):
    changes = {"- 0.3m": f"- {threshold}"}
    if fails:
        with pytest.raises(ngspice.SimulationError):
            run(decks["delay"], "switch_rc_comparator", tmp_path, **changes)
    else:
        assert run(decks["delay"], "switch_rc_comparator", tmp_path, **changes)["tpd_5mv_ns"] > 0


def test_large_overdrive_stays_inside_the_rails(decks, tmp_path):
    # at 0.9 V on a 1.08 V supply the inputs allow 2 x 0.18 V less the 10 mV margin
    cells = (CASES / "switch_rc_comparator.spice").read_text()
    text = benches.standalone(decks["delay"], cells, models=False, vdd=1.08, icm=0.9, cload="20f")
    figures = {name: float(value) for name, value in FIGURE.findall(ngspice.run(text, tmp_path))}
    assert figures["overdrive_mv"] == pytest.approx(350)
    assert figures["tpd_rise_500mv_ns"] == pytest.approx(69.31, rel=0.01)


# trim: 31 codes of 0.6 mV about a threshold of 0.3 mV, so 9.0 mV of range each way

def test_trim_matches_the_calculation(decks, tmp_path):
    figures = run(decks["trim"], "trim_comparator", tmp_path)
    assert figures["threshold_mv"] == pytest.approx(0.3, abs=0.002)
    assert figures["shift_up_mv"] == pytest.approx(9.0, abs=0.005)
    assert figures["range_mv"] == pytest.approx(9.0, abs=0.005)
    assert figures["step_mv"] == pytest.approx(0.6, abs=0.003)
    assert figures["monotonic"] == 1


@pytest.mark.parametrize("up, down, least", [("0.6m", "0.65m", 9.0), ("0.65m", "0.6m", 9.0)])
def test_trim_range_is_the_smaller_side_in_either_order(decks, tmp_path, up, down, least):
    changes = {"0.6m * v(SIGN) * v(MAG)": f"{up} * v(SIGN) * v(MAG)",
               "- 0.6m * (1 - v(SIGN))": f"- {down} * (1 - v(SIGN))"}
    figures = run(decks["trim"], "trim_comparator", tmp_path, **changes)
    assert figures["range_mv"] == pytest.approx(least, abs=0.005)
    assert figures["step_mv"] == pytest.approx(0.65, abs=0.003)


@pytest.mark.parametrize("half, shift, share", [("0.3m", 0.3, 0.5), ("0.27m", 0.27, 0.45)])
def test_trim_measures_the_half_step_of_cal(decks, tmp_path, half, shift, share):
    # With TRIM4 low CAL raises the threshold by its own shift, and the mean step is 9.0 mV / 15
    figures = run(decks["trim"], "trim_comparator", tmp_path, **{"V = 0.3m * u(v(CAL": f"V = {half} * u(v(CAL"})
    assert figures["cal_shift_mv"] == pytest.approx(shift, abs=0.002)
    assert figures["cal_share"] == pytest.approx(share, abs=0.004)


def test_trim_step_is_the_largest_at_the_carry(decks, tmp_path):
    # 0.2 mV more at codes of 8 and up makes the steps from 7 to 8 and from -8 to -7 0.8 mV
    figures = run(decks["trim"], "trim_comparator", tmp_path, **{"0.0m * u(": "0.2m * u("})
    assert figures["step_mv"] == pytest.approx(0.8, abs=0.003)
    assert figures["range_mv"] == pytest.approx(9.2, abs=0.005)


def test_trim_with_the_sign_inverted_is_not_monotonic(decks, tmp_path):
    figures = run(decks["trim"], "trim_comparator", tmp_path, **{"u(v(TRIM4, VSS) - 0.6)": "u(0.6 - v(TRIM4, VSS))"})
    assert figures["monotonic"] == 0
    assert figures["range_mv"] == pytest.approx(-9.0, abs=0.005)
    assert figures["step_mv"] == pytest.approx(0.6, abs=0.003)


def test_trim_fails_when_out_never_crosses(decks, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(decks["trim"], "trim_comparator", tmp_path, **{"v(VDD, VSS) / 2 + 1000": "v(VDD, VSS) / 4 + 0"})


@pytest.mark.parametrize("scale, drift", [
    # 1 + 0.002 (27 - T) below 27 C only: the shifts of 9.0 mV grow by 0.002 x 47 x 9.0 = 0.846 mV at -20 C
    ("1 + 0.002 * (27 - temper) * u(27 - temper)", 0.846),
    # 1 + 0.001 (T - 27) above 27 C only: they grow by 0.001 x 58 x 9.0 = 0.522 mV at 85 C
    ("1 + 0.001 * (temper - 27) * u(temper - 27)", 0.522),
])
def test_trim_drift_is_the_larger_change_of_either_temperature(decks, tmp_path, scale, drift):
    figures = run(decks["trim"], "trim_comparator", tmp_path, **{"1 + 0.0 * (temper - 27)": scale})
    assert figures["trim_drift_mv"] == pytest.approx(drift, abs=0.005)
    assert figures["range_mv"] == pytest.approx(9.0, abs=0.005)


def test_trim_without_drift(decks, tmp_path):
    figures = run(decks["trim"], "trim_comparator", tmp_path)
    assert figures["trim_drift_mv"] == pytest.approx(0.0, abs=0.003)
    assert figures["idd_cold_ua"] == pytest.approx(5 * (1 - 0.003 * 47), rel=1e-3)


def test_trim_fails_when_the_temperature_change_does_not_take(decks, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(decks["trim"], "trim_comparator", tmp_path, **{"5u * (1 + 0.003 * (temper - 27))": "5u"})


def test_trim_drift_outside_the_span_is_not_measured(decks, tmp_path):
    # At -20 C the full-code shift grows past the 0.1 V span: the run still gives range and step
    # and says that it has no drift figure
    cells = (CASES / "trim_comparator.spice").read_text().replace(
        "1 + 0.0 * (temper - 27)", "1 + 1 * (27 - temper) * u(27 - temper)")
    text = benches.standalone(decks["trim"], cells, models=False, vdd=1.2, icm=0.6, cload="20f")
    log = ngspice.run(text, tmp_path)
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    assert "trim_drift_mv" not in figures
    assert figures["range_mv"] == pytest.approx(9.0, abs=0.005)
    assert "trim_drift_mv is not measured" in log
