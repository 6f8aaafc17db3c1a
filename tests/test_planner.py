import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from chavra import budget, cascade, cli, ngspice, planner, stages, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "planner"
FIXTURE = ROOT / "tests" / "fixtures" / "koullias-1990-table-2.3.tsv"
PATCH = ROOT / "tests" / "faults" / "table_n_tau.patch"
SPECS = ROOT / "specs" / "comparator.toml"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
DESIGN = ROOT / "design" / "comparator.toml"
# Sizes that the tests on made-up tables and operating points expect
FIXED = CASES / "design.toml"


def run_chavra(*arguments):
    return subprocess.run([sys.executable, "-m", "chavra", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# Cascade

def test_one_stage_is_ln2():
    # A single pole reaches half its final value at t = tau ln 2 = 0.693147 tau
    assert cascade.half_swing(1) == pytest.approx(0.693147, abs=1e-6)


def test_table_matches_fixture():
    table = cascade.delay_table()
    assert [row.n for row in table] == list(range(1, 11))
    assert cascade.check(table, cascade.read_fixture(FIXTURE)) == []


def test_thesis_truncates_at_five_and_ten():
    solved = {row.n: row.delay for row in cascade.delay_table()}
    printed = cascade.read_fixture(FIXTURE)
    for n in (5, 10):
        assert round(solved[n], 3) != printed[n][0]
        assert math.floor(solved[n] * 1000) / 1000 == pytest.approx(printed[n][0])


def test_n_tau_fails_at_one_stage():
    table = [cascade.Row(n, float(n)) for n in range(1, 11)]
    failures = cascade.check(table, cascade.read_fixture(FIXTURE))
    assert any(line.startswith("cascade: n=1:") for line in failures)


@pytest.mark.parametrize("shift, fails", [(0.0009, False), (0.0011, True), (-0.0011, True)])
def test_tolerance_edge(shift, fails):
    table = [cascade.Row(row.n, row.delay + shift * (row.n == 3)) for row in cascade.delay_table()]
    failures = cascade.check(table, cascade.read_fixture(FIXTURE))
    assert any(line.startswith("cascade: n=3:") for line in failures) == fails


def test_ln2_caught_without_the_fixture():
    table = [cascade.Row(1, math.log(2) + 2e-6)]
    assert cascade.check(table, {1: (0.693, 0.693)}) == ["cascade: n=1: delay 0.693149 is not ln 2 (0.693147)"]


def test_fixture_without_a_row():
    failures = cascade.check(cascade.delay_table(), cascade.read_fixture(CASES / "short_table.tsv"))
    assert failures == ["cascade: n=1: solved but not in Table 2.3"]


@pytest.mark.parametrize("name", ["garbled_table.tsv", "absent_table.tsv", "small_sigma.toml"])
def test_bad_fixture_fails(name):
    with pytest.raises(cascade.CascadeError):
        cascade.read_fixture(CASES / name)


@pytest.mark.parametrize("n", [0, -1, 1.5, True, "2"])
def test_bad_stage_count_fails(n):
    with pytest.raises(cascade.CascadeError):
        cascade.half_swing(n)


def test_fault_patch_fails_at_one_stage(tmp_path):
    shutil.copytree(ROOT / "chavra", tmp_path / "chavra")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location("patched_cascade", tmp_path / "chavra" / "cascade.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)

    failures = patched.check(patched.delay_table(), patched.read_fixture(FIXTURE))
    assert failures[0].startswith("cascade: n=1")
    assert cascade.check(cascade.delay_table(), cascade.read_fixture(FIXTURE)) == []


# Stage count

def test_first_switch_by_hand():
    # One stage: 0.6931 A. Two stages: 1.6783 x 2 x sqrt(A). Equal at A = 23.45.
    assert 0.693147 * 23 < 1.678347 * 2 * math.sqrt(23)
    assert 0.693147 * 24 > 1.678347 * 2 * math.sqrt(24)
    assert stages.optimum(23).n == 1
    assert stages.optimum(24).n == 2


@pytest.mark.parametrize("gain, n", [(186, 2), (187, 3), (1419, 3), (1420, 4), (10666, 4), (10667, 5)])
def test_switch_points(gain, n):
    assert stages.optimum(gain).n == n


def test_project_gain():
    choice = stages.optimum(stages.decibels_to_gain(66))
    assert choice.n == 4
    assert choice.estimate == pytest.approx(math.log(10 ** 3.3) / 2)


def test_solved_delays_move_the_switch():
    # With the n tau estimate of equation 2.28.b, three and four stages tie at A = (16/9)^12 = 995
    table = [cascade.Row(n, float(n)) for n in range(1, 11)]
    assert stages.optimum(1000, table).n == 4
    assert stages.optimum(1000).n == 3


@pytest.mark.parametrize("delays, n", [
    ({2: 3.0, 1: 5.0, 3: 4.0}, 2),
    ({1: 5.0, 3: 4.0, 2: 3.0}, 2),
    ({4: 2.0, 3: 2.0}, 3),
    ({3: 2.0, 4: 2.0}, 3),
])
def test_least_in_both_orders(delays, n):
    assert stages.least(delays) == n


@pytest.mark.parametrize("gain", [1.0, 0.5, -10, math.nan, "66", None, True])
def test_bad_gain_fails(gain):
    with pytest.raises(stages.StagesError):
        stages.optimum(gain)


def test_gain_just_over_one():
    assert stages.optimum(1.0001).n == 1


def test_least_of_nothing_fails():
    with pytest.raises(stages.StagesError):
        stages.least({})


# Budget

def test_thesis_example():
    # Section 6.1: 763 mV / 6400 + sqrt((50 uV)^2 + (1 kohm x 173 nA)^2) = 119.2 + 180.1 = 299.3 uV,
    # and log2(5 V / 299.3 uV) - 1 = 13.03 bits
    window = budget.window(0.763, 6400, {"trimmed offset": 50e-6, "offset current": 1e3 * 173e-9}, 5.0)
    assert window.gain_term == pytest.approx(119.2e-6, abs=0.1e-6)
    assert window.error == pytest.approx(180.1e-6, abs=0.1e-6)
    assert window.half_width == pytest.approx(299.3e-6, abs=0.1e-6)
    assert round(window.bits, 1) == 13.0


def test_window_at_half_scale():
    window = budget.window(1.0, 1000, {"offset": 0.499}, 1.0)
    assert window.bits == pytest.approx(0.0)
    with pytest.raises(budget.BudgetError):
        budget.window(1.0, 1000, {"offset": 0.4991}, 1.0)


def test_gain_needed_edge():
    # 12 bits over 2 V: a half window of 2 / 2^13 = 244.1 uV
    half_width = 2.0 / 2 ** 13
    assert budget.gain_needed(1.0, half_width * 0.99, 12, 2.0) == pytest.approx(1.0 / (half_width * 0.01))
    with pytest.raises(budget.BudgetError):
        budget.gain_needed(1.0, half_width, 12, 2.0)


def test_gain_needed_meets_the_window():
    gain = budget.gain_needed(0.96, 300e-6, 8, 0.6)
    assert budget.window(0.96, gain, {"offset": 300e-6}, 0.6).bits == pytest.approx(8)


@pytest.mark.parametrize("arguments", [
    (0.0, 1000, {}, 1.0),
    (1.0, 0, {}, 1.0),
    (1.0, -5, {}, 1.0),
    (1.0, 1000, {}, 0.0),
    (1.0, 1000, {"offset": -1e-6}, 1.0),
    (1.0, 1000, {"offset": "50u"}, 1.0),
    (1.0, 1000, {"offset": None}, 1.0),
    (None, 1000, {}, 1.0),
    ("0.96", 1000, {}, 1.0),
    (1.0, 1000, [50e-6], 1.0),
])
def test_bad_budget_input_fails(arguments):
    with pytest.raises(budget.BudgetError):
        budget.window(*arguments)


# Trim plan

def trim_plan(gm, sigma=1e-3, **changes):
    settings = dict(bits=4, step_max=0.8e-3, range_floor=9e-3, offset_mean=0.0, offset_sigma=sigma,
                    sigmas=4)
    settings.update(changes)
    return trim.plan(gm, **settings)


def test_ratio_allowed_by_the_aims():
    assert trim_plan([10e-6]).ratio_allowed == pytest.approx(15 * 0.8 / 9)


def test_gm_ratio_just_inside():
    planned = trim_plan([10e-6, 13.3e-6])
    assert planned.feasible
    assert planned.step(10e-6) <= 0.8e-3
    assert planned.range(13.3e-6) >= 9e-3


def test_gm_ratio_just_past():
    planned = trim_plan([10e-6, 13.34e-6])
    assert not planned.feasible
    assert planned.unit is None
    assert planned.message.startswith("no unit current meets both aims")


@pytest.mark.parametrize("gm", [[10e-6, 13e-6], [13e-6, 10e-6], [11e-6, 13e-6, 10e-6]])
def test_gm_order(gm):
    planned = trim_plan(gm)
    assert planned.gm_low == 10e-6 and planned.gm_high == 13e-6
    assert planned.unit_high == pytest.approx(0.8e-3 * 10e-6)
    assert planned.unit_low == pytest.approx(9e-3 * 13e-6 / 15)


def test_sigma_sets_the_range():
    # |mean| + 4 sigma = 0.5 + 4 x 2.5 = 10.5 mV, past the 9 mV floor
    planned = trim_plan([10e-6, 11e-6], sigma=2.5e-3, offset_mean=-0.5e-3)
    assert planned.range_min == pytest.approx(10.5e-3)
    assert planned.ratio_allowed == pytest.approx(15 * 0.8 / 10.5)


def test_sigma_just_past_the_floor():
    assert trim_plan([10e-6], sigma=2.25e-3).range_min == pytest.approx(9e-3)
    assert trim_plan([10e-6], sigma=2.26e-3).range_min == pytest.approx(9.04e-3)


def test_carry_error():
    # gm of 10 and 12 uS with a range of 9 mV: the step allows 0.8 mV x 10 uS = 8 nA and the range
    # needs 9 mV x 12 uS / 15 = 7.2 nA, so the unit is sqrt(8 x 7.2) = 7.5895 nA and the step at
    # 10 uS is 0.75895 mV. At 7 to 8 all 15 units change: sqrt(15) x 2% x 0.75895 mV = 0.058788 mV.
    planned = trim_plan([10e-6, 12e-6])
    assert planned.carry_error(0.02) == pytest.approx(0.058788e-3, rel=1e-4)


@pytest.mark.parametrize("sigma", [-0.01, math.nan, "2%", None])
def test_bad_unit_sigma_fails(sigma):
    with pytest.raises(trim.TrimError):
        trim_plan([10e-6, 12e-6]).carry_error(sigma)


def test_no_carry_error_without_a_plan():
    with pytest.raises(trim.TrimError):
        trim_plan([10e-6, 14e-6]).carry_error(0.01)


@pytest.mark.parametrize("changes", [
    {"gm": []},
    {"gm": "10u"},
    {"gm": [10e-6, "x"]},
    {"gm": [10e-6, 0.0]},
    {"gm": [10e-6, -1e-6]},
    {"bits": 0},
    {"bits": 4.0},
    {"step_max": None},
    {"step_max": 0.0},
    {"range_floor": "9m"},
    {"offset_sigma": -1e-3},
    {"sigmas": math.inf},
])
def test_bad_trim_input_fails(changes):
    settings = dict(gm=[10e-6, 12e-6], bits=4, step_max=0.8e-3, range_floor=9e-3, offset_mean=0.0,
                    offset_sigma=1e-3, sigmas=4)
    settings.update(changes)
    with pytest.raises(trim.TrimError):
        trim.plan(**settings)


# Command

def test_plan_prints_every_part():
    result = run_chavra("plan", "--check", SPECS)
    assert result.returncode == 0, result.stderr
    for heading in ("Half-swing delay", "Chain delay", "Uncertainty window", "First-stage operating point",
                    "Signed binary trim", "Residual after the search"):
        assert heading in result.stdout
    assert "least delay at n = 4, against ln(A)/2 = 3.80" in result.stdout


def test_plan_names_its_tables():
    result = run_chavra("plan", SPECS)
    assert "gm/ID from the tt table at that bias" in result.stdout


def test_no_tables_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(planner, "TABLES", tmp_path)
    with pytest.raises(planner.PlanError, match="table not found"):
        planner.run(SPECS, LIMITS, DESIGN)


def test_feasible_plan():
    result = run_chavra("plan", CASES / "small_sigma.toml")
    assert result.returncode == 0, result.stderr
    assert "\nfeasible: " in result.stdout
    assert "unit current" in result.stdout


def test_step_aim_at_the_limit():
    assert run_chavra("plan", CASES / "limit_step.toml").returncode == 0


@pytest.mark.parametrize("name, key", [
    ("missing_bits.toml", "trim.bits: missing"),
    ("garbled_step.toml", "trim.step_aim_mv: '0.8 mV' is not a number"),
    ("loose_step.toml", "trim.step_aim_mv: 1.01 mV is looser than the trim_step limit"),
    ("other_bits.toml", "trim.bits: 5 differs"),
    ("narrow_scale.toml", "budget.full_scale_v: window"),
    ("not_toml.toml", "not readable as TOML"),
    ("absent.toml", "file not found"),
    ("missing_margin.toml", "stages.delay_margin: missing"),
    ("negative_margin.toml", "stages.delay_margin: -0.01 is under the least allowed, 0"),
    ("missing_residual_sigmas.toml", "trim.residual_sigmas: missing"),
    ("negative_residual_sigmas.toml", "trim.residual_sigmas: -3 is under the least allowed, 0"),
    ("missing_trim_drift.toml", "trim.trim_drift_mv: missing"),
    ("garbled_trim_drift.toml", "trim.trim_drift_mv: '50 uV' is not a number"),
    ("negative_untrimmed_drift.toml", "trim.untrimmed_drift_mv: -0.1 is under the least allowed, 0"),
])
def test_bad_conditions_fail(name, key):
    result = run_chavra("plan", CASES / name)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith(f"chavra: {CASES / name}: {key}")


@pytest.mark.parametrize("old, new, key", [
    ('name = "dc_gain"', 'name = "dc_gain_renamed"', "spec.dc_gain: missing"),
    ("min = 66", 'min = "66"', "spec.dc_gain.min: '66' is not a number"),
    ('unit = "dB"', 'unit = "V/V"', "spec.dc_gain.unit: 'V/V', expected 'dB'"),
    ('name = "trim_range"', 'name = "trim_span"', "spec.trim_range: missing"),
])
def test_bad_limits_fail(tmp_path, old, new, key):
    text = LIMITS.read_text()
    assert text.count(old) == 1
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace(old, new))
    result = run_chavra("plan", SPECS, "--limits", limits)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith(f"chavra: {limits}: {key}")


@pytest.mark.parametrize("old, new, key", [
    ("[device.MP1]", "[device.MPX]", "key device.MP1: missing"),
    ("stages = 3\n", 'stages = "3"\n', "key comparator.stages: '3' is not a number"),
])
def test_bad_design_fails(tmp_path, old, new, key):
    text = DESIGN.read_text()
    assert text.count(old) == 1
    chosen = tmp_path / "comparator.toml"
    chosen.write_text(text.replace(old, new).replace('"MP1", "MP2"', '"MPX", "MP2"'))
    result = run_chavra("plan", SPECS, "--design", chosen)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith(f"chavra: {chosen}: {key}")


def test_check_fails_on_n_tau(tmp_path):
    shutil.copytree(ROOT / "chavra", tmp_path / "chavra")
    for folder in ("tests/fixtures", "specs", "signoff", "design", "data", "templates"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    result = subprocess.run([sys.executable, "-m", "chavra", "plan", "--check", "specs/comparator.toml"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 1
    assert "\ncascade: n=1" in result.stdout


# gm/ID tables and the operating point

class FakeTable:
    path = Path("data/gmid/fake.tsv.gz")
    mismatch_mv_um = 5.0

    def __init__(self, ratio, calls):
        self.ratio = ratio
        self.calls = calls

    def by_current(self, w, l, id_per_w, vds, vsb=0.0):
        self.calls.append((w, l, id_per_w, vds, vsb))
        return {"gm_id": self.ratio}


def probe(current, vds=0.3, vsb=0.4):
    return planner.Probe(current, 20.0 * current, vds, vsb)


def fake_points(pmos=600e-9, nmos=600e-9):
    return {0.3: {"MP1": probe(pmos, 0.29, 0.41), "MN1": probe(1e-9), "MND1": probe(350e-9), "MNB1": probe(260e-9)},
            0.6: {"MP1": probe(100e-9), "MN1": probe(300e-9), "MND1": probe(210e-9), "MNB1": probe(260e-9)},
            0.9: {"MP1": probe(1e-10), "MN1": probe(nmos, 0.31, 0.44), "MND1": probe(220e-9), "MNB1": probe(260e-9)}}


@pytest.fixture
def faked(monkeypatch):
    """The planner on a table of gm/ID 20 /V and an operating point that a test sets."""
    from chavra import tables

    calls = []
    monkeypatch.setattr(tables, "load", lambda model, corner, folder: FakeTable(20.0, calls))
    state = {"points": fake_points()}
    monkeypatch.setattr(planner, "operating_points", lambda chosen, corner, runs: state["points"])
    return state, calls


def test_gm_comes_from_the_table(faked):
    state, calls = faked
    text = planner.run(CASES / "small_sigma.toml", LIMITS, FIXED).text
    assert "gm/ID from the tt table at that bias" in text
    # PMOS end: 20 /V x 600 nA = 12.00 uS
    assert "0.3    PMOS  600    0.290  0.410  20.0       12.00" in text


def test_operating_point_table(faked):
    text = planner.run(CASES / "small_sigma.toml", LIMITS, FIXED).text
    section = text[text.index("First-stage operating point"):]
    line = next(line for line in section.splitlines() if line.startswith("0.3 "))
    # Tails are twice one input device; with no cross-coupled device the load gm is that of the
    # diode, and the gain is (12.00 + 0.02) uS over 7.00 uS = 1.717
    assert line.split() == ["0.3", "1200", "2", "0.410", "0.400", "350", "260", "12.02", "7.00", "7.00", "1.72"]


def test_cross_coupled_device_lowers_the_load_gm(faked):
    state, calls = faked
    state["points"][0.3]["MNX1"] = probe(100e-9)
    text = planner.run(CASES / "small_sigma.toml", LIMITS, FIXED).text
    section = text[text.index("First-stage operating point"):]
    line = next(line for line in section.splitlines() if line.startswith("0.3 "))
    # The load gm is 7.00 uS of the diode less 2.00 uS of MNX1, so the gain is 12.02 / 5.00 = 2.404
    assert line.split()[-3:] == ["7.00", "5.00", "2.40"]


def test_lookups_take_the_operating_point(faked):
    state, calls = faked
    planner.run(CASES / "small_sigma.toml", LIMITS, FIXED)
    mp1, mn1, unit = calls
    # MP1: 600 nA over 8 fingers of 5 um; MN1 over 8 of 2.5 um; both at the bias of the operating point
    assert mp1 == (5.0, 2.0, pytest.approx(600e-9 / 40), 0.29, 0.41)
    assert mn1 == (2.5, 2.0, pytest.approx(600e-9 / 20), 0.31, 0.44)
    # The trim unit has no operating point at code zero and is looked up at 0.3 V and no body bias
    assert unit[3:] == (0.3, 0.0)


@pytest.mark.parametrize("nf, percent", [(1, "5.0"), (2, "3.5")])
def test_unit_sigma_counts_the_fingers(faked, tmp_path, nf, percent):
    # gm/ID of 20 /V times 5 mV um over the root of 1 x 4 um2 per finger: 5.0% for one finger,
    # 5.0 / sqrt(2) = 3.5% for two
    text = FIXED.read_text()
    old = '[device.MT]\nmodel = "nfet_01v8_lvt"\nrole = "bias"\nw = 1.0\nl = 4.0\nnf = 1\n'
    assert text.count(old) == 1
    chosen = tmp_path / "comparator.toml"
    chosen.write_text(text.replace(old, old.replace("nf = 1", f"nf = {nf}")))
    result = planner.run(CASES / "small_sigma.toml", LIMITS, chosen)
    assert f"unit current sigma {percent} percent for MT ({nf} x 1/4 um)" in result.text


def write_conditions(folder, sigma_mv=2.0, margin=0.05, residual_sigmas=3, untrimmed_drift_mv=0.1):
    text = (CASES / "small_sigma.toml").read_text()
    for old, new in [("sigma_mv = 2.0", f"sigma_mv = {sigma_mv}"), ("delay_margin = 0.05", f"delay_margin = {margin}"),
                     ("residual_sigmas = 3", f"residual_sigmas = {residual_sigmas}"),
                     ("untrimmed_drift_mv = 0.1", f"untrimmed_drift_mv = {untrimmed_drift_mv}")]:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = folder / "conditions.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("pmos, nmos, feasible", [
    # The aims allow gm to vary by 15 x 0.8 / 9 = 1.3333
    (600e-9, 799.8e-9, True),
    (600e-9, 800.4e-9, False),
    (799.8e-9, 600e-9, True),
    (800.4e-9, 600e-9, False),
])
def test_feasible_at_the_gm_ratio(faked, tmp_path, capsys, pmos, nmos, feasible):
    state, calls = faked
    state["points"] = fake_points(pmos, nmos)
    code = cli.main(["plan", "--feasible", str(write_conditions(tmp_path)), "--design", str(DESIGN)])
    output = capsys.readouterr().out
    assert code == (0 if feasible else 1)
    assert ("not feasible: trim: no unit current meets both aims" in output) != feasible


@pytest.mark.parametrize("sigma, feasible", [
    # With a flat gm the range can reach 15 x 0.8 = 12 mV, which 4 sigma meets up to 3 mV
    (2.99, True),
    (3.01, False),
])
def test_feasible_at_the_range_aim(faked, tmp_path, capsys, sigma, feasible):
    code = cli.main(["plan", "--feasible", str(write_conditions(tmp_path, sigma_mv=sigma)), "--design", str(DESIGN)])
    assert code == (0 if feasible else 1)


def test_feasible_flag_alone_sets_the_status(faked, tmp_path, capsys):
    conditions = str(write_conditions(tmp_path, sigma_mv=3.01))
    assert cli.main(["plan", conditions, "--design", str(DESIGN)]) == 0
    assert cli.main(["plan", "--check", conditions, "--design", str(DESIGN)]) == 0
    assert cli.main(["plan", "--feasible", conditions, "--design", str(DESIGN)]) == 1


def test_stage_count_of_the_design(faked, tmp_path, capsys):
    # Three stages take 101.0 tau_no against 98.2 at four, 2.9 percent over the least
    assert cli.main(["plan", "--feasible", str(write_conditions(tmp_path, margin=0.029)), "--design", str(DESIGN)]) == 0
    assert cli.main(["plan", "--feasible", str(write_conditions(tmp_path, margin=0.028)), "--design", str(DESIGN)]) == 1
    assert "not feasible: stages: 3 stages take" in capsys.readouterr().out


# Residual budget of the trim. On the fixed design the unit MT is one finger of 1 by 4 um, so its
# sigma is 20 /V x 5 mV um / 2 um = 5%. With both pairs at 600 nA (12 uS) the unit is
# sqrt(9.6 x 7.2) = 8.3138 nA and the step 0.69282 mV. Each sigma of the count adds
# 0.05 / sqrt(2) x 0.34641 + 0.05 x 0.69282 = 0.046888 mV to the 0.34641 mV of half a step, so the
# static budget reaches the 0.5 mV limit at 3.2756 sigma.

def residual_rows(text):
    """Term to its thermometer and binary cells, cut at the header's columns."""
    lines = text[text.index("Residual after the search"):].splitlines()[1:12]
    source, thermometer, binary = (lines[0].index(name) for name in ("from", "thermometer mV", "binary mV"))
    return {line[:source].strip(): [line[thermometer:binary].strip(), line[binary:].strip()] for line in lines[1:]}


def test_residual_table_by_hand(faked, tmp_path, capsys):
    # At 3 sigma: half sink 3 x 0.012247 = 0.036742, one unit 3 x 0.034641 = 0.103923, so 0.487075 mV.
    # The binary carry at 7 to 8 is sqrt(15) x 0.103923 = 0.402492, so 0.785644 mV.
    assert cli.main(["plan", "--feasible", str(write_conditions(tmp_path)), "--design", str(FIXED)]) == 0
    rows = residual_rows(capsys.readouterr().out)
    assert rows["half the largest step"] == ["0.346", "0.346"]
    assert rows["half sink"] == ["0.037", "0.037"]
    assert rows["adjacent codes"] == ["0.104", "0.402"]
    assert rows["static sum"] == ["0.487", "0.786"]
    assert rows["offset_trimmed limit"] == ["0.500", "0.500"]
    assert rows["room"] == ["0.013", "over by 0.286"]
    assert rows["sum with drift"] == ["0.637", "0.936"]
    assert rows["room with drift"] == ["over by 0.137", "over by 0.436"]


@pytest.mark.parametrize("sigmas, feasible", [(3.27, True), (3.28, False)])
def test_static_residual_at_the_limit(faked, tmp_path, capsys, sigmas, feasible):
    conditions = write_conditions(tmp_path, residual_sigmas=sigmas, untrimmed_drift_mv=0)
    assert cli.main(["plan", "--feasible", str(conditions), "--design", str(FIXED)]) == (0 if feasible else 1)
    output = capsys.readouterr().out
    assert ("not feasible: trim: the static residual of 0.500 mV is" in output) != feasible
    assert ("\nfeasible: the static residual of 0.500 mV leaves" in output) == feasible


def test_binary_misses_where_the_thermometer_closes(faked, tmp_path, capsys):
    assert cli.main(["plan", "--feasible", str(write_conditions(tmp_path)), "--design", str(FIXED)]) == 0
    output = capsys.readouterr().out
    assert ("feasible: the static residual of 0.487 mV leaves 0.013 mV under the offset_trimmed limit of 0.5 mV, "
            "and binary weighting would give 0.786 mV (past the limit)") in output
    assert "over by 0.286" in output


def test_drift_does_not_enter_feasible(faked, tmp_path, capsys):
    # 1 mV of untrimmed drift takes the budget far past the limit, and --feasible still passes
    conditions = write_conditions(tmp_path, untrimmed_drift_mv=1.0)
    assert cli.main(["plan", "--feasible", str(conditions), "--design", str(FIXED)]) == 0
    output = capsys.readouterr().out
    assert ("With the drift aims the residual is 1.537 mV, so the budget does not close, by 1.037 mV. "
            "The drift terms do not enter --feasible") in output


def test_drift_closes_with_room(faked, tmp_path, capsys):
    # 0.013 mV of static room less 0.05 mV of trim drift: no untrimmed drift still misses by 0.037 mV,
    # so the check is made at 2 sigma, 0.34641 + 2 x 0.046888 = 0.44019 mV, with 0.00981 mV to spare
    conditions = write_conditions(tmp_path, residual_sigmas=2, untrimmed_drift_mv=0)
    assert cli.main(["plan", str(conditions), "--design", str(FIXED)]) == 0
    assert "the budget closes with 0.010 mV to spare" in capsys.readouterr().out


@pytest.mark.parametrize("pmos, nmos, pair", [(600e-9, 700e-9, "PMOS pair at 0.3 V"),
                                              (700e-9, 600e-9, "NMOS pair at 0.9 V")])
def test_residual_takes_the_largest_step(faked, tmp_path, capsys, pmos, nmos, pair):
    # 12 and 14 uS: the unit is sqrt(9.6 x 8.4) = 8.9800 nA and the step at 12 uS 0.74833 mV
    state, calls = faked
    state["points"] = fake_points(pmos, nmos)
    assert cli.main(["plan", str(write_conditions(tmp_path)), "--design", str(FIXED)]) == 0
    output = capsys.readouterr().out
    assert f"Residual after the search at the largest step, {pair}," in output
    assert residual_rows(output)["half the largest step"] == ["0.374", "0.374"]

@pytest.mark.parametrize("delays", [{3: 103.0, 4: 100.0}, {4: 100.0, 3: 103.0}])
def test_stage_margin_edge(delays):
    choice = stages.Choice(1000.0, stages.least(delays), delays, 3.45)
    assert planner.stage_verdict(choice, 3, 0.0301)[0]
    assert not planner.stage_verdict(choice, 3, 0.0299)[0]
    assert planner.stage_verdict(choice, 4, 0.0)[0]


def test_stage_count_outside_the_cascade():
    choice = stages.Choice(1000.0, 4, {3: 103.0, 4: 100.0}, 3.45)
    assert not planner.stage_verdict(choice, 11, 1.0)[0]


def write_op(folder, text):
    path = folder / "op_0.txt"
    path.write_text(text)
    return path


GOOD_OP = "".join(f"{device.lower()}_{parameter}_0 = 1.5e-07\n"
                  for device in planner.PROBED + (planner.CROSS,) for parameter in planner.PARAMETERS)


def test_op_reading(tmp_path):
    text = GOOD_OP.replace("mp1_vbs_0 = 1.5e-07", "mp1_vbs_0 = -4.05e-01")
    probes = planner.read_op(write_op(tmp_path, text), 0)
    assert probes["MP1"].vsb == pytest.approx(0.405)
    assert probes["MN1"].id == pytest.approx(1.5e-7)


@pytest.mark.parametrize("text, reason", [
    (GOOD_OP.replace("mnb1_gm_0 = 1.5e-07\n", ""), "MNB1: no gm"),
    (GOOD_OP.replace("mp1_id_0 = 1.5e-07", "mp1_id_0 = nan"), "mp1_id: 'nan' is not a number"),
    (GOOD_OP.replace("mp1_id_0 = 1.5e-07", "mp1_id_0 = 1.5e-07A"), "'1.5e-07A' is not a number"),
    (GOOD_OP + "Error: no such vector\n", "line not understood"),
    (GOOD_OP.replace("mn1_vds_0", "mn1_vds_1"), "line not understood"),
    ("", "MP1: no id, gm, vds, vbs"),
])
def test_garbled_op_fails(tmp_path, text, reason):
    with pytest.raises(planner.PlanError, match=reason):
        planner.read_op(write_op(tmp_path, text), 0)


def test_cross_coupled_device_without_its_probe_fails(tmp_path):
    text = GOOD_OP.replace("mnx1_gm_0 = 1.5e-07\n", "")
    assert planner.read_op(write_op(tmp_path, text), 0)["MP1"].id == pytest.approx(1.5e-7)
    with pytest.raises(planner.PlanError, match="MNX1: no gm"):
        planner.read_op(write_op(tmp_path, text), 0, planner.PROBED + (planner.CROSS,))


def test_missing_op_fails(tmp_path):
    with pytest.raises(planner.PlanError, match="No such file"):
        planner.read_op(tmp_path / "op_0.txt", 0)


def test_failed_op_run_stops_the_plan(tmp_path, monkeypatch):
    def fail(deck, folder, outputs=(), name="run"):
        raise ngspice.SimulationError(f"{folder}/run.cir: ngspice exited with 1")

    monkeypatch.setattr(ngspice, "run", fail)
    with pytest.raises(planner.PlanError, match="ngspice exited with 1"):
        planner.run(SPECS, LIMITS, DESIGN, runs=tmp_path)


def test_failed_op_run_is_not_read_back(tmp_path, monkeypatch):
    from chavra import design

    chosen = design.load(DESIGN)
    corner = planner.nominal_corner(LIMITS)
    calls = []

    def fail_after_writing(deck, folder, outputs=(), name="run"):
        # ngspice wrote every output and then reported an error
        calls.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.cir").write_text(deck)
        for output in outputs:
            (folder / output).write_text(GOOD_OP.replace("_0 =", f"_{output[3]} ="))
        raise ngspice.SimulationError(f"{folder}/run.cir: measure failed")

    monkeypatch.setattr(ngspice, "run", fail_after_writing)
    for attempt in range(2):
        with pytest.raises(planner.PlanError, match="measure failed"):
            planner.operating_points(chosen, corner, tmp_path)
    assert len(calls) == 2


def test_clean_op_run_is_read_back(tmp_path, monkeypatch):
    from chavra import design

    chosen = design.load(DESIGN)
    corner = planner.nominal_corner(LIMITS)
    calls = []

    def write(deck, folder, outputs=(), name="run"):
        calls.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.cir").write_text(deck)
        for output in outputs:
            (folder / output).write_text(GOOD_OP.replace("_0 =", f"_{output[3]} ="))
        return ""

    monkeypatch.setattr(ngspice, "run", write)
    first = planner.operating_points(chosen, corner, tmp_path)
    second = planner.operating_points(chosen, corner, tmp_path)
    assert len(calls) == 1
    assert first == second


def test_run_placed_by_another_plan_is_read_from_its_own_folder(tmp_path, monkeypatch):
    # Two plans of the same deck at once: the second to end finds the first's folder in place,
    # reads its own outputs and leaves the placed folder as it is
    from chavra import design

    chosen = design.load(DESIGN)
    corner = planner.nominal_corner(LIMITS)
    folders = []

    def write(deck, folder, outputs=(), name="run"):
        folders.append(folder)
        (folder / "run.cir").write_text(deck)
        for output in outputs:
            (folder / output).write_text(GOOD_OP.replace("_0 =", f"_{output[3]} ="))
        placed = tmp_path / folder.name.split(".")[0]
        if len(folders) == 2:
            placed.mkdir()
            (placed / "run.cir").write_text("* another plan")
        return ""

    monkeypatch.setattr(ngspice, "run", write)
    first = planner.operating_points(chosen, corner, tmp_path)
    shutil.rmtree(tmp_path / folders[0].name.split(".")[0])
    second = planner.operating_points(chosen, corner, tmp_path)
    assert first == second
    assert len(folders) == 2 and folders[0] != folders[1]
    assert not folders[1].exists()
    assert (tmp_path / folders[1].name.split(".")[0] / "run.cir").read_text() == "* another plan"


@pytest.fixture(scope="module")
def design_points():
    from chavra import design

    chosen = design.load(DESIGN)
    return chosen, planner.operating_points(chosen, planner.nominal_corner(LIMITS), planner.RUNS)


@pytest.mark.parametrize("icm, name", [(0.3, "MP1"), (0.9, "MN1")])
def test_lookup_matches_the_operating_point(design_points, icm, name):
    # The table's gm at the netlist's own ID, VDS and VSB against the gm that ngspice gives there
    chosen, points = design_points
    found = planner.probe_gm(chosen, name, points[icm][name])
    assert found == pytest.approx(points[icm][name].gm, rel=0.02)


def test_pairs_sit_under_body_bias(design_points):
    # The pair sources sit well off their bulks at the ends of the range, which a lookup at VSB = 0 would miss
    chosen, points = design_points
    assert points[0.3]["MP1"].vsb > 0.2
    assert points[0.9]["MN1"].vsb > 0.2


def test_missing_table_fails(tmp_path, monkeypatch):
    (tmp_path / "tt_nfet_01v8_lvt.tsv.gz").write_bytes(b"")
    monkeypatch.setattr(planner, "TABLES", tmp_path)
    with pytest.raises(planner.PlanError, match="tt_pfet_01v8_lvt.tsv.gz: table not found"):
        planner.run(SPECS, LIMITS, DESIGN)


def test_garbled_table_fails(tmp_path, monkeypatch):
    (tmp_path / "tt_nfet_01v8_lvt.tsv.gz").write_bytes(b"not gzip")
    (tmp_path / "tt_pfet_01v8_lvt.tsv.gz").write_bytes(b"not gzip")
    monkeypatch.setattr(planner, "TABLES", tmp_path)
    with pytest.raises(planner.PlanError, match="not a gzip text table"):
        planner.run(SPECS, LIMITS, DESIGN)


@pytest.mark.parametrize("name, reason", [("absent_table.tsv", "file: No such file"), ("garbled_table.tsv", "line 4")])
def test_bad_fixture_stops_the_plan(name, reason):
    with pytest.raises(planner.PlanError, match=f"{name}: {reason}"):
        planner.run(SPECS, LIMITS, DESIGN, CASES / name)


def test_table_without_one_stage_fails():
    table = [row for row in cascade.delay_table() if row.n != 1]
    failures = cascade.check(table, cascade.read_fixture(FIXTURE))
    assert failures == ["cascade: n=1: not solved, so it cannot be held to ln 2",
                        "cascade: n=1: in Table 2.3 but not solved"]


# Predicted steps for chavra compare

def read_steps(path):
    lines = path.read_text().splitlines()
    assert lines[0] == "corner\ticm\tstep_mv"
    return {(corner, icm): float(step) for corner, icm, step in (line.split("\t") for line in lines[1:])}


@pytest.mark.parametrize("pmos, nmos", [(600e-9, 700e-9), (700e-9, 600e-9)])
def test_steps_are_the_unit_over_the_gm_of_each_end(faked, tmp_path, capsys, pmos, nmos):
    # gm is 20 /V times the pair current at each end, and the step is the planned unit over that gm
    state, calls = faked
    state["points"] = fake_points(pmos, nmos)
    steps = tmp_path / "steps.tsv"
    assert cli.main(["plan", str(write_conditions(tmp_path)), "--design", str(FIXED), "--steps", str(steps)]) == 0
    unit = float(re.search(r"^unit current ([\d.]+) nA", capsys.readouterr().out, re.MULTILINE).group(1)) * 1e-9
    found = read_steps(steps)
    assert set(found) == {("tt", "0.3"), ("tt", "0.9")}
    assert found[("tt", "0.3")] == pytest.approx(unit / (20.0 * pmos) * 1e3, rel=1e-3)
    assert found[("tt", "0.9")] == pytest.approx(unit / (20.0 * nmos) * 1e3, rel=1e-3)


def test_steps_of_an_infeasible_plan_fail(faked, tmp_path, capsys):
    steps = tmp_path / "steps.tsv"
    code = cli.main(["plan", str(write_conditions(tmp_path, sigma_mv=3.01)), "--design", str(FIXED), "--steps", str(steps)])
    assert code == 2 and not steps.exists()
    assert "not feasible, so it predicts no step" in capsys.readouterr().err
