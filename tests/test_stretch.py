import subprocess
import sys
from pathlib import Path

import pytest

from chavra import stretch

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stretch"


def run(capsys, report="report.json", limits="limits.toml", pending="pending"):
    code = stretch.main(["--report", str(CASES / report), "--limits", str(CASES / limits),
                         "--pending", str(CASES / pending)])
    out, err = capsys.readouterr()
    return code, out, err


def key_line(out, key):
    found = [line for line in out.splitlines() if line.startswith(key + " ")]
    assert len(found) == 1, out
    return found[0]


# The present run: delay_spread and input_noise miss, the trim corner rows have no figure

def test_present_run(capsys):
    code, out, err = run(capsys)
    assert code == 0, out + err
    assert ("delay_spread missed at 3338.82 ns (at most 200, spec.delay_spread.schematic)"
            in key_line(out, "chavra:stretch:delay_spread"))
    assert "input_noise missed at 225.87 uVrms (at most 150" in key_line(out, "chavra:stretch:input_noise")
    line = key_line(out, "chavra:stretch:trim_corners")
    assert "not met, listed" in line
    assert "trim_range_corners not measured (at least 9 mV)" in line
    assert "trim_step_corners not measured (at most 1 mV)" in line
    assert out.rstrip().endswith("check-stretch: pass, " + str(CASES / "pending")
                                 + " lists exactly the stretch keys that are not met")


def test_as_command():
    done = subprocess.run([sys.executable, "-m", "chavra", "check-stretch", "--report", str(CASES / "report.json"),
                           "--limits", str(CASES / "limits.toml"), "--pending", str(CASES / "pending")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "check-stretch: pass" in done.stdout


def test_every_row_met(capsys):
    code, out, err = run(capsys, "report_met.json", pending="pending_none")
    assert code == 0, out + err
    for key in stretch.KEYS:
        assert "  met, not listed: " in key_line(out, key)


# Bounds: delay_spread at most 200 ns, trim_range_corners at least 9 mV, trim_step_corners at most 1 mV

@pytest.mark.parametrize("report, pending, passed", [
    ("report_max_at.json", "pending_none", True),
    ("report_max_inside.json", "pending_none", True),
    ("report_max_inside.json", "pending_delay", False),
    ("report_max_past.json", "pending_delay", True),
    ("report_max_past.json", "pending_none", False),
    ("report_min_at.json", "pending_none", True),
    ("report_min_inside.json", "pending_none", True),
    ("report_min_inside.json", "pending_trim", False),
    ("report_min_past.json", "pending_trim", True),
    ("report_min_past.json", "pending_none", False),
])
def test_bounds(capsys, report, pending, passed):
    code, out, err = run(capsys, report, pending=pending)
    assert code == (0 if passed else 1), out + err


def test_just_past_max_is_shown(capsys):
    code, out, err = run(capsys, "report_max_past.json", pending="pending_delay")
    assert code == 0, out + err
    assert "delay_spread missed at 200.001 ns (at most 200" in key_line(out, "chavra:stretch:delay_spread")


def test_just_past_min_is_shown(capsys):
    code, out, err = run(capsys, "report_min_past.json", pending="pending_trim")
    assert code == 0, out + err
    line = key_line(out, "chavra:stretch:trim_corners")
    assert "trim_range_corners missed at 8.999 mV (at least 9" in line
    assert "trim_step_corners met at 0.8 mV (at most 1" in line


# signoff fails a value that meets a lone max only by being negative
def test_negative_against_lone_max(capsys):
    code, out, err = run(capsys, "report_negative.json", pending="pending_noise")
    assert code == 0, out + err
    assert "input_noise missed at -1 uVrms" in key_line(out, "chavra:stretch:input_noise")
    code, out, err = run(capsys, "report_negative.json", pending="pending_none")
    assert code == 1


def test_two_sided_row():
    row = stretch.Row("offset", -9.0, 9.0, "mV")
    assert row.meets(-9.0) and row.meets(9.0) and row.meets(-0.5)
    assert not row.meets(-9.001) and not row.meets(9.001)
    assert row.margin(8.0) < row.margin(-7.0)


# Listed rows against the run

def test_met_row_still_listed(capsys):
    code, out, err = run(capsys, "report_met.json", pending="pending_delay")
    assert code == 1
    assert "fail: chavra:stretch:delay_spread is met, so" in out
    assert "must not list it" in out
    assert "check-stretch: FAIL" in out and "on 1 key" in out


def test_missed_row_not_listed(capsys):
    code, out, err = run(capsys, pending="pending_no_noise")
    assert code == 1
    assert "fail: chavra:stretch:input_noise is not met, so" in out
    assert "must list it with its worst figure" in out


def test_not_measured_row_not_listed(capsys):
    code, out, err = run(capsys, pending="pending_no_trim")
    assert code == 1
    assert "fail: chavra:stretch:trim_corners is not met" in out


def test_one_trim_row_not_measured(capsys):
    code, out, err = run(capsys, "report_no_trim_step.json", pending="pending_trim")
    assert code == 0, out + err
    line = key_line(out, "chavra:stretch:trim_corners")
    assert "trim_range_corners met" in line and "trim_step_corners not measured" in line
    code, out, err = run(capsys, "report_no_trim_step.json", pending="pending_none")
    assert code == 1


@pytest.mark.parametrize("report, missed", [
    ("report_step_past.json", "trim_step_corners missed at 1.001 mV"),
    ("report_min_past.json", "trim_range_corners missed at 8.999 mV"),
])
def test_one_trim_row_missed(capsys, report, missed):
    code, out, err = run(capsys, report, pending="pending_trim")
    assert code == 0, out + err
    assert missed in key_line(out, "chavra:stretch:trim_corners")
    code, out, err = run(capsys, report, pending="pending_none")
    assert code == 1
    assert "fail: chavra:stretch:trim_corners is not met" in out


def test_unknown_stretch_key_listed(capsys):
    code, out, err = run(capsys, pending="pending_unknown")
    assert code == 1
    assert "fail: chavra:stretch:gain_corners in" in out


# Worst of the netlist items of a row

@pytest.mark.parametrize("report, shown, passed", [
    ("report_layout_worse.json", "delay_spread missed at 250 ns (at most 200, spec.delay_spread.layout)", False),
    ("report_schematic_worse.json", "delay_spread missed at 250 ns (at most 200, spec.delay_spread.schematic)", False),
    ("report_layout_nearer.json", "delay_spread met at 190 ns (at most 200, spec.delay_spread.layout)", True),
    ("report_schematic_nearer.json", "delay_spread met at 190 ns (at most 200, spec.delay_spread.schematic)", True),
])
def test_worst_item(capsys, report, shown, passed):
    code, out, err = run(capsys, report, pending="pending_none")
    assert shown in key_line(out, "chavra:stretch:delay_spread")
    assert code == (0 if passed else 1)


# Inputs that cannot be read

@pytest.mark.parametrize("files, named, reason", [
    ({"report": "absent.json"}, "absent.json", "file not found"),
    ({"report": "report_not_json.json"}, "report_not_json.json", "not JSON"),
    ({"report": "report_no_figures.json"}, "report_no_figures.json", "no figures"),
    ({"report": "report_figures_list.json"}, "report_figures_list.json", "no figures"),
    ({"report": "report_no_spec.json"}, "report_no_spec.json", "no spec check"),
    ({"report": "report_text_figure.json"}, "report_text_figure.json", "'225.87' is not a number"),
    ({"report": "report_null_figure.json"}, "report_null_figure.json", "None is not a number"),
    ({"limits": "absent.toml"}, "absent.toml", "file not found"),
    ({"limits": "limits_garbled.toml"}, "limits_garbled.toml", "not readable as TOML"),
    ({"limits": "limits_unknown_row.toml"}, "limits_unknown_row.toml", "gain_corners has no pending key"),
    ({"limits": "limits_lacking_row.toml"}, "limits_lacking_row.toml", "no stretch row input_noise"),
    ({"limits": "limits_no_bound.toml"}, "limits_no_bound.toml", "needs min or max"),
    ({"limits": "limits_text_bound.toml"}, "limits_text_bound.toml", "'150' is not a number"),
    ({"limits": "limits_twice.toml"}, "limits_twice.toml", "spec.input_noise: listed more than once"),
    ({"pending": "absent"}, "absent", "file not found"),
    ({"pending": "pending_no_reason"}, "pending_no_reason", "a row needs a key and a reason"),
    ({"pending": "pending_twice"}, "pending_twice", "chavra:stretch:input_noise is listed twice"),
])
def test_bad_input_fails(capsys, files, named, reason):
    code, out, err = run(capsys, **files)
    assert code == 2
    assert "pass" not in out
    assert named in err and reason in err


def test_keys_match_the_locked_limits():
    limits = ROOT / "signoff" / "comparator.limits.toml"
    stretch.check_keys(stretch.read_limits(limits), limits)
