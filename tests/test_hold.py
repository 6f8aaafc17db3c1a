import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from chavra import benches, design, hold

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "hold"


def runs(tmp_path, *edits, report=None):
    """A copy of the case run with each (bench, run, old, new) edit made to that run's log."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    for bench, run, old, new in edits:
        log = folder / "spec" / bench / run / "run.log"
        text = log.read_text()
        assert old in text, f"{bench} {run}: no {old!r} to change"
        log.write_text(text.replace(old, new))
    if report:
        shutil.copy(CASES / report, folder / "report.json")
    return folder / "report.json"


def check(capsys, report, pending="pending_none", limits=CASES / "limits.toml"):
    code = hold.main(["--report", str(report), "--limits", str(limits), "--pending", str(CASES / pending)])
    out, err = capsys.readouterr()
    return code, out, err


def failing(bench, run, figure, index):
    """Edits that make a run fail the given hold."""
    return [(bench, run, "held_still = 1", "held_still = 0"), (bench, run, f"{figure} = 0", f"{figure} = {index}")]


OFFSET = failing("offset", "tt_icm_0.6_sample_2", "hold_failed", 1)


def minus15(*names):
    return [edit for name in names for edit in failing("trimmed", name, "hold_failed_minus15", 2)]


# Every run holds still

def test_every_run_holds_still(capsys, tmp_path):
    code, out, err = check(capsys, runs(tmp_path))
    assert code == 0, out + err
    assert "offset: 4 runs read, 4 hold still" in out
    assert "trimmed: 4 runs read, 4 hold still" in out
    assert out.rstrip().endswith("check-hold: pass, " + str(CASES / "pending_none")
                                 + " names exactly the runs that do not hold still")


def test_listed_while_every_run_holds_still(capsys, tmp_path):
    code, out, err = check(capsys, runs(tmp_path), "pending_offset")
    assert code == 1
    assert "fail: every run holds still, so " + str(CASES / "pending_offset") + " must not list chavra:bench:hold" in out
    assert "check-hold: FAIL, 1 disagreement" in out


def test_as_command(tmp_path):
    done = subprocess.run([sys.executable, "-m", "chavra", "check-hold", "--report", str(runs(tmp_path)),
                           "--limits", str(CASES / "limits.toml"), "--pending", str(CASES / "pending_none")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "check-hold: pass" in done.stdout


# An offset run that fails hold 1

def test_failing_offset_run_named(capsys, tmp_path):
    code, out, err = check(capsys, runs(tmp_path, *OFFSET), "pending_offset")
    assert code == 0, out + err
    assert "offset: 4 runs read, 3 hold still" in out
    assert "offset tt_icm_0.6_sample_2: hold 1, at the threshold, fails" in out
    assert "names for the reason of chavra:bench:hold: offset tt_icm_0.6_sample_2" in out


def test_failing_offset_run_not_listed(capsys, tmp_path):
    code, out, err = check(capsys, runs(tmp_path, *OFFSET))
    assert code == 1
    assert "fail: 1 runs and codes do not hold still, so " + str(CASES / "pending_none") in out


@pytest.mark.parametrize("pending", ["pending_trimmed", "pending_vague"])
def test_failing_offset_run_not_named(capsys, tmp_path, pending):
    code, out, err = check(capsys, runs(tmp_path, *OFFSET), pending)
    assert code == 1
    assert "does not name offset tt_icm_0.6_sample_2, which does not hold still" in out


def test_named_run_that_holds_still(capsys, tmp_path):
    code, out, err = check(capsys, runs(tmp_path, *OFFSET), "pending_trimmed")
    assert code == 1
    assert "names trimmed tt_icm_0.3_sample_1 code -15, which holds still or was not run" in out
    assert "names trimmed tt_icm_0.6_sample_2 code -15, which holds still or was not run" in out


def test_star_of_no_run(capsys, tmp_path):
    code, out, err = check(capsys, runs(tmp_path, *OFFSET), "pending_star_none")
    assert code == 1
    assert "names offset tt_icm_0.9_sample_*, which matches no run" in out


# Trimmed runs that fail at a code

def test_failing_trimmed_runs_named(capsys, tmp_path):
    report = runs(tmp_path, *minus15("tt_icm_0.3_sample_1", "tt_icm_0.6_sample_1", "tt_icm_0.6_sample_2"))
    for pending in ("pending_trimmed", "pending_trimmed_star"):
        code, out, err = check(capsys, report, pending)
        assert code == 0, out + err
    assert "trimmed tt_icm_0.6_sample_1 code -15: hold 2, 2 spans above, fails" in out
    assert ("names for the reason of chavra:bench:hold: trimmed tt_icm_0.3_sample_1 code -15, "
            "trimmed tt_icm_0.6_sample_1-2 code -15") in out
    code, out, err = check(capsys, report)
    assert code == 1
    assert "fail: 3 runs and codes do not hold still" in out


def test_star_names_every_sample(capsys, tmp_path):
    code, out, err = check(capsys, runs(tmp_path, *minus15("tt_icm_0.3_sample_1", "tt_icm_0.6_sample_1")),
                           "pending_trimmed_star")
    assert code == 1
    assert "names trimmed tt_icm_0.6_sample_2 code -15, which holds still or was not run" in out


def test_code_must_match(capsys, tmp_path):
    plus = [edit for name in ("tt_icm_0.3_sample_1", "tt_icm_0.3_sample_2")
            for edit in failing("trimmed", name, "hold_failed_plus15", 4)]
    code, out, err = check(capsys, runs(tmp_path, *OFFSET, *plus), "pending_both")
    assert code == 0, out + err
    assert "trimmed tt_icm_0.3_sample_2 code +15: hold 4, 0.5 spans above, fails" in out
    code, out, err = check(capsys, runs(tmp_path / "minus", *OFFSET, *minus15("tt_icm_0.3_sample_1", "tt_icm_0.3_sample_2")),
                           "pending_both")
    assert code == 1
    assert "does not name trimmed tt_icm_0.3_sample_1 code -15" in out
    assert "names trimmed tt_icm_0.3_sample_1 code +15, which holds still or was not run" in out


def test_code_found_is_named_by_its_value(capsys, tmp_path):
    code, out, err = check(capsys, runs(tmp_path, *failing("trimmed", "tt_icm_0.3_sample_1", "hold_failed", 3)))
    assert code == 1
    assert "trimmed tt_icm_0.3_sample_1 code +4: hold 3, 0.5 spans below, fails" in out


@pytest.mark.parametrize("found, full, shown", [(2, 3, 2), (0, 3, 3)])
def test_code_found_at_full_code(capsys, tmp_path, found, full, shown):
    # the sample is trimmed to +15, which it holds at twice, and the first failure is named
    edits = [("trimmed", "tt_icm_0.3_sample_1", "code = 4", "code = 15"),
             ("trimmed", "tt_icm_0.3_sample_1", "held_still = 1", "held_still = 0"),
             ("trimmed", "tt_icm_0.3_sample_1", "hold_failed = 0", f"hold_failed = {found}"),
             ("trimmed", "tt_icm_0.3_sample_1", "hold_failed_plus15 = 0", f"hold_failed_plus15 = {full}")]
    code, out, err = check(capsys, runs(tmp_path, *edits))
    assert code == 1
    assert [line for line in out.splitlines() if line.startswith("trimmed tt_icm_0.3_sample_1")] == [
        f"trimmed tt_icm_0.3_sample_1 code +15: {hold.hold_name(shown)}, fails"]


# Runs that cannot be read

@pytest.mark.parametrize("bench, old, new, reason", [
    ("offset", "held_still = 1\n", "", "printed no held_still"),
    ("offset", "hold_failed = 0\n", "", "printed no hold_failed"),
    ("trimmed", "code = 4\n", "", "printed no code"),
    ("trimmed", "hold_failed_minus15 = 0\n", "", "printed no hold_failed_plus and hold_failed_minus of one full code"),
    ("trimmed", "hold_failed_minus15 = 0", "hold_failed_minus14 = 0", "of one full code"),
    ("offset", "held_still = 1", "held_still = 0.5", "held_still = 0.5 is not a whole number from 0 to 1"),
    ("offset", "held_still = 1", "held_still = yes", "held_still = 'yes' is not a number"),
    ("offset", "held_still = 1", "held_still = nan", "held_still = nan is not finite"),
    ("offset", "held_still = 1", "held_still = 1\nheld_still = 1", "held_still printed twice"),
    ("offset", "hold_failed = 0", "hold_failed = 6", "hold_failed = 6 is not a whole number from 0 to 5"),
    ("offset", "hold_failed = 0", "hold_failed = 2", "held_still = 1 disagrees with the failed holds it printed"),
    ("offset", "held_still = 1", "held_still = 0", "held_still = 0 disagrees with the failed holds it printed"),
    ("offset", "hold_failed = 0", "hold_failed = 0\nhold_failed_plus15 = 0", "unknown hold figure hold_failed_plus15"),
    ("trimmed", "code = 4", "code = 4.5", "code = 4.5 is not a whole code"),
])
def test_garbled_run_fails(capsys, tmp_path, bench, old, new, reason):
    code, out, err = check(capsys, runs(tmp_path, (bench, "tt_icm_0.3_sample_1", old, new)))
    assert code == 1
    assert "pass" not in out
    assert f"fail: {bench} tt_icm_0.3_sample_1: " in out and reason in out


def test_missing_run_fails(capsys, tmp_path):
    report = runs(tmp_path)
    shutil.rmtree(report.parent / "spec" / "offset" / "tt_icm_0.6_sample_2")
    (report.parent / "spec" / "trimmed" / "tt_icm_0.3_sample_1" / "run.log").unlink()
    code, out, err = check(capsys, report)
    assert code == 1
    assert "fail: offset: no run of sample 2 at 0.6 V in " in out
    assert "fail: trimmed tt_icm_0.3_sample_1: no run.log" in out


@pytest.mark.parametrize("files, named, reason", [
    ({"report": "absent.json"}, "absent.json", "file not found"),
    ({"report": "report_not_json.json"}, "report.json", "not JSON"),
    ({"report": "report_no_spec.json"}, "report.json", "no spec check"),
    ({"limits": "absent.toml"}, "absent.toml", "file not found"),
    ({"pending": "absent"}, "absent", "file not found"),
    ({"pending": "pending_no_reason"}, "pending_no_reason", "a row needs a key and a reason"),
])
def test_bad_input_fails(capsys, tmp_path, files, named, reason):
    report = runs(tmp_path, report=files.get("report") if files.get("report") != "absent.json" else None)
    if files.get("report") == "absent.json":
        report = tmp_path / "absent.json"
    limits = CASES / files.get("limits", "limits.toml")
    code, out, err = check(capsys, report, files.get("pending", "pending_none"), limits)
    assert code == 2
    assert "pass" not in out
    assert named in err and reason in err


def test_missing_bench_folder_fails(capsys, tmp_path):
    report = runs(tmp_path)
    shutil.rmtree(report.parent / "spec" / "trimmed")
    code, out, err = check(capsys, report)
    assert code == 2
    assert "trimmed: no such folder of runs" in err


# Names of the reason

def test_ranges():
    assert hold.ranges([9, 1, 2, 3, 7, 10]) == "1-3,7,9-10"
    assert hold.ranges([4]) == "4"


def test_sample_names_do_not_run_into_each_other():
    keys = {("offset", "tt_icm_0.3", number, None) for number in (1, 12)}
    found, unmatched = hold.named("offset tt_icm_0.3_sample_12, trimmed tt_icm_0.3_sample_1 code -1", keys)
    assert found == {("offset", "tt_icm_0.3", 12, None), ("trimmed", "tt_icm_0.3", 1, -1)}
    assert not unmatched
    assert hold.named("offset tt_icm_0.9_sample_*", keys) == (set(), ["offset tt_icm_0.9_sample_*"])


def test_hold_names_are_the_benches():
    deck = benches.render(design.load(ROOT / "design" / "comparator.toml"))["offset"]
    for index in range(1, len(benches.HOLD["multiples"]) + 1):
        assert f"\n* {hold.hold_name(index)}\n" in deck


def test_rows_of_the_locked_limits():
    limits = hold.expected_runs(ROOT / "signoff" / "comparator.limits.toml")
    assert limits == {"offset": ([0.3, 0.6, 0.9], 40), "trimmed": ([0.3, 0.6, 0.9], 40)}
