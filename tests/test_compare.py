import subprocess
import sys
from pathlib import Path

import pytest

from chavra import compare

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "compare"


def run(capsys, predictions="good.tsv", report="report.json", values="values.csv", *extra):
    code = compare.main(["--predictions", str(CASES / predictions), "--report", str(CASES / report),
                         "--values", str(CASES / values), *extra])
    out, err = capsys.readouterr()
    return code, out, err


def assert_fails(capsys, named, reason, **files):
    code, out, err = run(capsys, **files)
    assert code == 1
    assert "pass" not in out
    assert named in err and reason in err


# Passing runs

def test_good(capsys):
    code, out, err = run(capsys)
    assert code == 0, err
    # Worst gain: 92 dB against 90.3128 dB is 1.6872 dB apart, 10^(1.6872/20) = 1.2144
    assert "gain: 4 points, worst ratio 1.2144 at fs icm=0.3, predicted 92 dB, measured 90.3128 dB" in out
    # Worst delay: 225.183 ns over 200 ns = 1.1259
    assert "delay: 4 points, worst ratio 1.1259 at fs icm=0.3, predicted 200 ns, measured 225.183 ns" in out
    # Offset sigma: (12.63 + 9.87) / 6 = 3.75 mV at tt icm=0.75, and 4.2 / 3.75 = 1.12 beats
    # (19.41 + 12.43) / 6 = 5.3067 mV against 4.8 mV at tt icm=0.3, which is 1.1056
    assert "offset: 2 points, worst ratio 1.1200 at tt icm=0.75, predicted 4.2 mV, measured 3.75 mV" in out
    assert ("report.json: signoff verdict PARTIAL, spec items dc_gain/schematic pass, delay_5mv/schematic pass, "
            "offset_untrimmed/schematic fail") in out
    assert out.rstrip().endswith("compare: pass, every ratio within 1.5")


def test_as_module():
    done = subprocess.run([sys.executable, "-m", "chavra.compare", "--predictions", str(CASES / "good.tsv"),
                           "--report", str(CASES / "report.json"), "--values", str(CASES / "values.csv"),
                           "--netlist", "schematic"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "compare: pass" in done.stdout


# Limits, at tt icm=0.75 against 101.651 dB, 295.962 ns and an offset sigma of 3.75 mV. The gain files
# are off by 20 log10(1.51) = 3.579539 dB or 20 log10(1.49) = 3.463725 dB, the delay and offset files
# by a factor of 1.51 or 1.49 (5.6625 and 2.4834437 mV, 5.5875 and 2.5167785 mV).

@pytest.mark.parametrize("case, passed", [
    ("delay_over.tsv", False), ("delay_under.tsv", False),
    ("delay_inside_over.tsv", True), ("delay_inside_under.tsv", True),
    ("gain_over.tsv", False), ("gain_under.tsv", False),
    ("gain_inside_over.tsv", True), ("gain_inside_under.tsv", True),
    ("offset_over.tsv", False), ("offset_under.tsv", False),
    ("offset_inside_over.tsv", True), ("offset_inside_under.tsv", True),
])
def test_limit(capsys, case, passed):
    code, out, err = run(capsys, predictions=case)
    assert code == (0 if passed else 1), err
    assert ("beyond 1.5: 1.51" in out) is not passed
    if not passed:
        assert "at tt icm=0.75" in out.split("beyond 1.5: ")[1]
        assert "compare: FAIL, 1 of 10 points" in out


def test_gain_in_volts_not_db(capsys):
    # 7 dB against 4 dB is 10^(3/20) = 1.41 as V/V, but 1.75 as a ratio of dB and 3 dB apart
    code, out, err = run(capsys, predictions="low_gain/predictions.tsv", report="low_gain/report.json",
                         values="low_gain/values.csv")
    assert code == 0, err
    assert "gain: 4 points, worst ratio 1.4125 at fs icm=0.3" in out

    # 90 dB against 97.6234 dB is 10^(7.6234/20) = 2.41 as V/V, but only 1.08 as a ratio of dB
    code, out, err = run(capsys, predictions="gain_db_apart.tsv")
    assert code == 1
    assert "beyond 1.5: 2.4053 at tt icm=0.3" in out


# Worst point, with the lines of both files in either order

@pytest.mark.parametrize("predictions", ["worst.tsv", "worst_swapped.tsv"])
@pytest.mark.parametrize("values", ["values.csv", "values_swapped.csv"])
def test_worst_in_either_order(capsys, predictions, values):
    code, out, err = run(capsys, predictions=predictions, values=values)
    assert code == 1, err
    # Gain: tt icm=0.3 at 10^(5.6234/20) = 1.9106 beats fs icm=0.75 at 10^(5.1589/20) = 1.8111
    assert "gain: 4 points, worst ratio 1.9106 at tt icm=0.3" in out
    # Delay: fs icm=0.75 at 310.786/160 = 1.9424 beats tt icm=0.3 at 400/231.962 = 1.7244
    assert "delay: 4 points, worst ratio 1.9424 at fs icm=0.75" in out
    # Offset: tt icm=0.75 at 3.75/1.8 = 2.0833 beats tt icm=0.3 at 10/5.3067 = 1.8844
    assert "offset: 2 points, worst ratio 2.0833 at tt icm=0.75" in out
    assert out.count("beyond 1.5") == 6
    assert "compare: FAIL, 6 of 10 points" in out


@pytest.mark.parametrize("predictions", ["tie.tsv", "tie_swapped.tsv"])
def test_tie_in_either_order(capsys, predictions):
    # 450.366/225.183 and 463.924/231.962 are both exactly 2 in floating point
    code, out, err = run(capsys, predictions=predictions)
    assert code == 1, err
    assert "delay: 4 points, worst ratio 2.0000 at fs icm=0.3" in out


# Missing and garbled inputs

@pytest.mark.parametrize("files, named, reason", [
    ({"predictions": "absent.tsv"}, "absent.tsv", "cannot be read"),
    ({"report": "absent.json"}, "absent.json", "cannot be read"),
    ({"values": "absent.csv"}, "absent.csv", "cannot be read"),
    ({"predictions": "bad_number.tsv"}, "bad_number.tsv", "'10O.0' is not a number"),
    ({"predictions": "not_finite.tsv"}, "not_finite.tsv", "'nan' is not finite"),
    ({"predictions": "zero_delay.tsv"}, "zero_delay.tsv", "is not positive"),
    ({"predictions": "negative_delay.tsv"}, "negative_delay.tsv", "is not positive"),
    ({"predictions": "short_line.tsv"}, "short_line.tsv", "3 fields, the header has 5"),
    ({"predictions": "no_column.tsv"}, "no_column.tsv", "no column tpd_5mv_ns"),
    ({"predictions": "twice.tsv"}, "twice.tsv", "tt icm=0.75 is given twice"),
    ({"values": "values_bad_number.csv"}, "values_bad_number.csv", "'295.9.62' is not a number"),
    ({"values": "values_infinite.csv"}, "values_infinite.csv", "'inf' is not finite"),
    ({"values": "values_short_line.csv"}, "values_short_line.csv", "4 fields, the header has 5"),
    ({"values": "values_no_column.csv"}, "values_no_column.csv", "header is not"),
    ({"values": "values_wrong_unit.csv"}, "values_wrong_unit.csv", "'us', expected ns"),
    ({"values": "values_two_loads.csv"}, "values_two_loads.csv", "delay_5mv at tt icm=0.3 is given twice"),
    ({"values": "values_no_where.csv"}, "values_no_where.csv", "where '' is not a corner and icm=VALUE"),
    ({"values": "values_no_icm.csv"}, "values_no_icm.csv", "where 'tt cload=20f' is not a corner and icm=VALUE"),
    ({"report": "report_not_json.json"}, "report_not_json.json", "not JSON"),
    ({"report": "report_no_spec.json"}, "report_no_spec.json", "'spec'"),
    ({"report": "report_no_item.json"}, "report_no_item.json", "no item delay_5mv/schematic"),
    ({"report": "report_bad_number.json"}, "report_bad_number.json", "'310.7.86' is not a number"),
    ({"report": "report_other_run.json"}, "report_other_run.json", "not from the same run"),
    ({"predictions": "offset_zero.tsv"}, "offset_zero.tsv", "offset at tt icm=0.75: 0 is not positive"),
    ({"values": "values_offset_unit.csv"}, "values_offset_unit.csv", "offset_untrimmed is in 'uV', expected mV"),
    ({"values": "values_offset_no_statistic.csv"}, "values_offset_no_statistic.csv",
     "where 'tt icm=0.75' is not a corner and icm=VALUE with the 3sigma of the samples"),
    ({"values": "values_offset_sigma.csv"}, "values_offset_sigma.csv",
     "where 'tt icm=0.75, sigma of 40 samples' is not a corner and icm=VALUE with the 3sigma"),
    ({"report": "report_no_offset_item.json"}, "report_no_offset_item.json", "no item offset_untrimmed/schematic"),
    ({"report": "report_offset_other_run.json"}, "report_offset_other_run.json",
     "figure 18 of offset_untrimmed is none of the values"),
])
def test_bad_input(capsys, files, named, reason):
    assert_fails(capsys, named, reason, **files)


# Two lines at each point of the offset, the lower bound and then the upper

@pytest.mark.parametrize("values, shown", [
    ("values_offset_one_line.csv", "has -9.87 mV"),
    ("values_offset_three_lines.csv", "has -9.87 then 1.2 then 12.63 mV"),
    ("values_offset_reversed.csv", "has 12.63 then -9.87 mV"),
    ("values_offset_equal.csv", "has 3.1 then 3.1 mV"),
])
def test_offset_not_bounds(capsys, values, shown):
    assert_fails(capsys, values, f"offset_untrimmed at tt icm=0.75 {shown}, which is not a lower and then an upper bound",
                 values=values)


@pytest.mark.parametrize("files, named, reason", [
    ({"values": "values_no_delay.csv"}, "values_no_delay.csv", "no delay_5mv figure on the schematic netlist"),
    ({"values": "values_layout.csv"}, "values_layout.csv", "no dc_gain figure on the schematic netlist"),
    ({"report": "report_no_figure.json"}, "report_no_figure.json", "no figure spec.delay_5mv.schematic"),
    ({"values": "values_no_offset.csv"}, "values_no_offset.csv", "no offset_untrimmed figure on the schematic netlist"),
    ({"report": "report_no_offset_figure.json"}, "report_no_offset_figure.json",
     "no figure spec.offset_untrimmed.schematic"),
])
def test_row_not_simulated(capsys, files, named, reason):
    assert_fails(capsys, named, reason, **files)


def test_other_netlist_not_simulated(capsys):
    code, out, err = run(capsys, "good.tsv", "report.json", "values.csv", "--netlist", "layout")
    assert code == 1
    assert "pass" not in out
    assert "values.csv: no dc_gain figure on the layout netlist" in err


@pytest.mark.parametrize("files, named, reason", [
    ({"predictions": "missing_point.tsv"}, "missing_point.tsv", "no gain at tt icm=0.75, which"),
    ({"predictions": "empty_cell.tsv"}, "empty_cell.tsv", "no delay at tt icm=0.75, which"),
    ({"predictions": "extra_point.tsv"}, "values.csv", "no gain at ss icm=0.3, which"),
    ({"values": "values_missing_point.csv"}, "values_missing_point.csv", "no delay at tt icm=0.75, which"),
    ({"predictions": "offset_empty_cell.tsv"}, "offset_empty_cell.tsv", "no offset at tt icm=0.75, which"),
    ({"predictions": "offset_extra_point.tsv"}, "values.csv", "no offset at fs icm=0.3, which"),
    ({"values": "values_offset_missing_point.csv"}, "values_offset_missing_point.csv",
     "no offset at tt icm=0.75, which"),
])
def test_missing_point(capsys, files, named, reason):
    assert_fails(capsys, named, reason, **files)


def test_unpredicted_corner_is_listed(capsys):
    arguments = ["--predictions", str(CASES / "good.tsv"), "--report", str(CASES / "report.json"),
                 "--values", str(CASES / "values.csv"), "--unpredicted", "fs"]
    # fs is in the predictions, so naming it as unpredicted is a contradiction
    assert compare.main(arguments) == 1
    assert "named as unpredicted" in capsys.readouterr().err


def test_unpredicted_corner_is_not_compared(capsys, tmp_path):
    predictions = tmp_path / "tt_only.tsv"
    predictions.write_text("\n".join(line for line in (CASES / "good.tsv").read_text().splitlines()
                                      if not line.startswith("fs\t")) + "\n")
    base = ["--predictions", str(predictions), "--report", str(CASES / "report.json"),
            "--values", str(CASES / "values.csv")]
    assert compare.main(base) == 1
    capsys.readouterr()
    assert compare.main(base + ["--unpredicted", "fs"]) == 0
    assert "not compared: 2 points at fs" in capsys.readouterr().out


# The trim plan's step against the trim_step row, at the two ends of the range that the plan predicts

def run_steps(capsys, steps="steps.tsv", values="values_steps.csv", report="report_steps.json"):
    return run(capsys, "good.tsv", report, values, "--steps", str(CASES / steps))


def test_steps_are_compared_where_the_plan_predicts(capsys):
    code, out, err = run_steps(capsys)
    assert code == 0, err
    # 0.748 / 0.738 = 1.0136 at 0.3 V, 0.773 / 0.737 = 1.0488 at 0.9 V; 0.6 V has no prediction
    assert "step: 2 points, worst ratio 1.0488 at tt icm=0.9, predicted 0.737 mV, measured 0.773 mV" in out
    assert "not compared: 1 points at tt, where there is no prediction" in out
    assert "trim_step/schematic pass" in out


@pytest.mark.parametrize("steps, passed", [("steps_inside.tsv", True), ("steps_over.tsv", False),
                                           ("steps_under.tsv", False)])
def test_step_limit(capsys, steps, passed):
    # 1.49 and 1.51 times the 0.773 mV measured at 0.9 V, and 0.773 mV over 1.51
    code, out, err = run_steps(capsys, steps)
    assert (code == 0) == passed, out + err
    assert ("beyond 1.5: " in out) != passed


@pytest.mark.parametrize("steps, where", [("steps_worst_low.tsv", "tt icm=0.3"), ("steps_worst_high.tsv", "tt icm=0.9")])
def test_step_worst_in_either_order(capsys, steps, where):
    # 1.3 at one end and 1.1 at the other
    code, out, err = run_steps(capsys, steps)
    assert code == 0, err
    assert f"step: 2 points, worst ratio 1.3000 at {where}" in out


@pytest.mark.parametrize("files, reason", [
    ({"steps": "steps_garbled.tsv"}, "'small' is not a number"),
    ({"steps": "absent.tsv"}, "cannot be read"),
    ({"steps": "steps_extra_point.tsv"}, "no step at tt icm=0.45"),
    ({"values": "values.csv"}, "no trim_step figure on the schematic netlist"),
    ({"report": "report.json"}, "no item trim_step/schematic"),
])
def test_bad_step_input_fails(capsys, files, reason):
    code, out, err = run_steps(capsys, **files)
    assert code == 1
    assert reason in err
