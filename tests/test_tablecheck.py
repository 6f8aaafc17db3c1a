import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from chavra import tablecheck, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tablecheck"
DESIGN = CASES / "design.toml"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
ONE_CORNER = CASES / "one_corner.toml"

# kT/q at 27 C: 1.380649e-23 x 300.15 / 1.602176634e-19
THERMAL_27 = 0.0258649


def point(label, id_ratio=1.0, gm_ratio=1.0):
    return {
        "label": label,
        "simulated_id": 1.0e-7, "table_id": 1.0e-7 * id_ratio,
        "simulated_gm": 2.5e-6, "table_gm": 2.5e-6 * gm_ratio,
    }


def pair(model, ratio, predicted=1.22):
    return {"model": model, "samples": 200, "seed": 1, "predicted_mv": predicted, "measured_mv": predicted * ratio}


# Point check

@pytest.mark.parametrize("ratio, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
@pytest.mark.parametrize("quantity", ["id", "gm"])
def test_point_limit(quantity, ratio, passed):
    entry = point("nfet between grid", **{f"{quantity}_ratio": ratio})
    assert tablecheck.judge_points([entry]).passed is passed


@pytest.mark.parametrize("order", [1, -1])
def test_point_worst_in_either_order(order):
    points = [point("nfet on grid", gm_ratio=1.005), point("pfet between grid", id_ratio=0.98)][::order]
    result = tablecheck.judge_points(points)
    assert not result.passed
    assert result.figures["worst_at"] == "ID pfet between grid"
    assert result.figures["worst"] == pytest.approx(0.02)


def test_point_reference_not_positive():
    with pytest.raises(tablecheck.CheckError):
        tablecheck.judge_points([{**point("nfet on grid"), "simulated_gm": 0.0}])


def test_point_selection():
    grid = SimpleNamespace(axes={"vgs": np.array([0.40, 0.45]), "vds": np.array([0.2, 0.5, 1.32]), "vsb": np.array([0.0])})
    target = {"vgs": 0.42, "vds": 0.45, "vsb": 0.1}
    assert tablecheck.between_point(grid, target) == pytest.approx({"vgs": 0.425, "vds": 0.35, "vsb": 0.0})
    assert tablecheck.grid_point(grid, target) == {"vgs": 0.40, "vds": 0.5, "vsb": 0.0}


def test_point_output_read():
    figures = tablecheck.point_figures(CASES / "point_good.txt", 2)
    assert figures[1] == {"id": 8.797995e-08, "gm": 2.17689e-06}


@pytest.mark.parametrize("case", ["point_garbled.txt", "point_missing.txt", "point_error.txt", "point_negative.txt", "absent.txt"])
def test_point_output_bad(case):
    with pytest.raises(tablecheck.CheckError):
        tablecheck.point_figures(CASES / case, 2)


# Weak inversion

def test_slope_factor_by_hand():
    assert tablecheck.thermal_voltage(27) == pytest.approx(THERMAL_27, rel=1e-5)
    assert tablecheck.slope_factor(1 / (1.5 * THERMAL_27), 27) == pytest.approx(1.5, rel=1e-5)


@pytest.mark.parametrize("factor, passed", [(1.19, False), (1.21, True), (1.69, True), (1.71, False)])
def test_slope_limit(factor, passed):
    assert tablecheck.judge_slopes({"tt nfet L 2": 1.45, "tt pfet L 2": factor}).passed is passed


@pytest.mark.parametrize("order", [1, -1])
def test_slope_extremes_in_either_order(order):
    factors = dict([("ss pfet L 0.35", 1.75), ("tt nfet L 2", 1.40), ("ff nfet L 8", 1.15)][::order])
    result = tablecheck.judge_slopes(factors)
    assert not result.passed
    assert result.figures["lowest"] == "ff nfet L 8"
    assert result.figures["highest"] == "ss pfet L 0.35"


MIDDLE_PEAK = (0.9, 1.0, 0.8)


def made_up_table(folder, model, factors, vt=0.45, shapes=None):
    """Write a table at the input-pair width whose gm/ID peak at each length gives the slope factor asked for.
    A shape scales gm/ID at the three VGS points of one length, so the peak can sit at either end."""
    width = {"nfet_01v8_lvt": 2.5, "pfet_01v8_lvt": 5.0}[model]
    gates = [0.0, 0.04, 0.08]
    rows = []
    for l, factor in factors.items():
        peak = 1 / (factor * THERMAL_27)
        shape = (shapes or {}).get(l, MIDDLE_PEAK)
        for vgs, gm_id in zip(gates, (scale * peak for scale in shape)):
            values = {name: 1.0 for name in tables.COLUMNS}
            values.update(w=width, l=l, vgs=vgs, vds=tablecheck.SATURATION_VDS, vsb=0.0,
                          id_w=1e-9 * (1 + vgs), gm_id=gm_id, vt=vt)
            rows.append([values[name] for name in tables.COLUMNS])
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    lines = tables.header(model, corner, [width], 5.456)
    tables.write(folder / tables.file_name(model, "tt"), tables.text(lines, np.array(rows)))


@pytest.mark.parametrize("outside", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_weak_inversion_on_made_up_tables(tmp_path, outside):
    for model in tables.MODELS:
        made_up_table(tmp_path, model, {1.0: 1.30, 2.0: 1.75 if model == outside else 1.45})
    result = tablecheck.check_weak_inversion(tmp_path, DESIGN, ONE_CORNER)
    assert not result.passed
    assert result.figures["highest"] == f"tt {outside}"
    assert result.figures["factors"][f"tt {outside}"] == pytest.approx(1.75, rel=1e-3)
    assert result.figures["every"][f"tt {outside} W {2.5 if outside.startswith('n') else 5} L 1"] == pytest.approx(1.30, rel=1e-3)


def test_weak_inversion_judges_input_pair_size_only(tmp_path):
    for model in tables.MODELS:
        made_up_table(tmp_path, model, {1.0: 1.90, 2.0: 1.45})
    result = tablecheck.check_weak_inversion(tmp_path, DESIGN, ONE_CORNER)
    assert result.passed
    assert max(result.figures["every"].values()) == pytest.approx(1.90, rel=1e-3)
    assert "not judged" in result.summary


def test_weak_inversion_peak_near_threshold_fails(tmp_path):
    for model in tables.MODELS:
        made_up_table(tmp_path, model, {1.0: 1.30, 2.0: 1.45}, vt=0.1)
    result = tablecheck.check_weak_inversion(tmp_path, DESIGN, ONE_CORNER)
    assert not result.passed
    assert "below VT" in result.summary


@pytest.mark.parametrize("shape, reason", [
    # 1 / 0.997 - 1 = 0.30% in the last step, past the 0.2% of a levelled curve
    ((1.0, 0.997, 0.8), "grid end, VGS 0 V, still rising by 0.30%"),
    ((1.0, 0.9, 0.8), "grid end, VGS 0 V, still rising by 11."),
    ((0.8, 0.9, 1.0), "grid end, VGS 0.08 V"),
])
def test_weak_inversion_peak_at_grid_end_fails(tmp_path, shape, reason):
    for model in tables.MODELS:
        made_up_table(tmp_path, model, {1.0: 1.30, 2.0: 1.45}, shapes={2.0: shape})
    result = tablecheck.check_weak_inversion(tmp_path, DESIGN, ONE_CORNER)
    assert not result.passed
    assert reason in result.summary


def test_weak_inversion_levelled_at_the_lowest_vgs(tmp_path):
    # 1 / 0.9981 - 1 = 0.19%, just inside the 0.2% of a levelled curve
    for model in tables.MODELS:
        made_up_table(tmp_path, model, {1.0: 1.30, 2.0: 1.45}, shapes={2.0: (1.0, 0.9981, 0.8)})
    result = tablecheck.check_weak_inversion(tmp_path, DESIGN, ONE_CORNER)
    assert result.passed
    assert "peak at VGS 0 V" in result.summary


def test_weak_inversion_other_size_at_grid_end_not_judged(tmp_path):
    for model in tables.MODELS:
        made_up_table(tmp_path, model, {1.0: 1.30, 2.0: 1.45}, shapes={1.0: (0.8, 0.9, 1.0)})
    result = tablecheck.check_weak_inversion(tmp_path, DESIGN, ONE_CORNER)
    assert result.passed
    assert "tt nfet_01v8_lvt W 2.5 L 1" in result.figures["edge"]
    assert "tt nfet_01v8_lvt W 2.5 L 1" not in result.figures["every"]
    assert "2 with the peak at a grid end, not judged" in result.summary


# Printed values

@pytest.mark.parametrize("missing, shown", [
    (3, "a, b, c not printed"),
    (4, "a, b, c and 1 more not printed"),
    (6, "a, b, c and 3 more not printed"),
])
def test_missing_names_are_counted(tmp_path, missing, shown):
    path = tmp_path / "printed.txt"
    path.write_text("z = 1.0\n")
    names = ["a", "b", "c", "d", "e", "f"][:missing] + ["z"]
    with pytest.raises(tablecheck.CheckError, match=f"{path}: {shown}$"):
        tablecheck.read_printed(path, names)


# Mismatch

def test_pair_sigma_by_hand():
    # MN1 and MP1 of the design, sqrt(2) x A_VT / sqrt(W L nf) in mV
    assert tablecheck.pair_sigma_mv(5.456, 2.5, 2.0, 8) == pytest.approx(1.2200, abs=1e-4)
    assert tablecheck.pair_sigma_mv(10.89, 5.0, 2.0, 8) == pytest.approx(1.7219, abs=1e-4)


def test_input_pair_sizes_from_a_design():
    assert tablecheck.input_pair(DESIGN, "nfet_01v8_lvt") == {"name": "MN1", "w": 2.5, "l": 2.0, "nf": 8}
    assert tablecheck.input_pair(DESIGN, "pfet_01v8_lvt") == {"name": "MP1", "w": 5.0, "l": 2.0, "nf": 8}


@pytest.mark.parametrize("ratio, passed", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_mismatch_limit(ratio, passed):
    assert tablecheck.judge_mismatch([pair("nfet_01v8_lvt", 1.0), pair("pfet_01v8_lvt", ratio)]).passed is passed


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_worst_in_either_order(order):
    result = tablecheck.judge_mismatch([pair("nfet_01v8_lvt", 1.10), pair("pfet_01v8_lvt", 0.70)][::order])
    assert not result.passed
    assert result.figures["worst_at"] == "pfet_01v8_lvt"
    assert result.figures["worst"] == pytest.approx(0.30)


def test_sample_sigma():
    assert tablecheck.sample_sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(math.sqrt(4 / 3))
    with pytest.raises(tablecheck.CheckError):
        tablecheck.sample_sigma([1.0])
    with pytest.raises(tablecheck.CheckError):
        tablecheck.sample_sigma([1.0, float("nan")])


def test_mismatch_output_short():
    with pytest.raises(tablecheck.CheckError):
        tablecheck.mismatch_figures(CASES / "short", "nfet_01v8_lvt", 4, 1, 1.2)


def test_mismatch_output_read():
    figures = tablecheck.mismatch_figures(CASES / "short", "nfet_01v8_lvt", 3, 1, 1.2)
    assert figures["measured_mv"] == pytest.approx(0.0, abs=1e-9)


# Other columns

def columns_run(**changes):
    run = {"gm": 2.0e-6, "vt": 0.46, "id_up": 8.0e-8 + 1e-11, "id_down": 8.0e-8 - 1e-11,
           "cgg": 2.0e-14, "cgs": 1.5e-14, "cgd": 6.0e-16, "cdd": 9.0e-16,
           "noise_1hz": 1.0e-22 + 4.0e-26, "noise_10mhz": 4.0e-26, "noise_100mhz": 4.0e-26}
    run.update(changes)
    return run


def columns_table(run, w, scale=1.0, column=None):
    gds = (run["id_up"] - run["id_down"]) / (2 * tablecheck.COLUMN_STEP)
    row = {
        "gm_gds": run["gm"] / gds, "ft": run["gm"] / (2 * math.pi * run["cgg"]),
        "cgg_w": run["cgg"] / w, "cgs_w": run["cgs"] / w, "cgd_w": run["cgd"] / w, "cdd_w": run["cdd"] / w,
        "vt": run["vt"], "thermal_w": run["noise_100mhz"] / w, "flicker_w": 1.0e-22 / w,
    }
    if column:
        row[column] *= scale
    return row


def test_columns_hand_calculation():
    # gds = 2e-11 A / 10 mV = 2 nS, so gm/gds = 1000; fT = 2 uS / (2 pi 20 fF) = 15.9 MHz
    entries = tablecheck.column_entries("nfet", columns_table(columns_run(), 2.5), columns_run(), 2.5)
    figures = {entry["column"]: entry["simulated"] for entry in entries}
    assert figures["gm_gds"] == pytest.approx(1000.0)
    assert figures["ft"] == pytest.approx(15.915e6, rel=1e-4)
    assert figures["cgg_w"] == pytest.approx(8.0e-15)
    assert figures["flicker_w"] == pytest.approx(4.0e-23)
    assert tablecheck.judge_columns(entries).passed


@pytest.mark.parametrize("scale, passed", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
@pytest.mark.parametrize("column", ["gm_gds", "ft", "cgg_w", "cgs_w", "cgd_w", "cdd_w", "vt", "thermal_w", "flicker_w"])
def test_columns_limit(column, scale, passed):
    run = columns_run()
    entries = tablecheck.column_entries("nfet", columns_table(run, 2.5, scale, column), run, 2.5)
    assert tablecheck.judge_columns(entries).passed is passed


def test_columns_catch_a_swapped_sign():
    run = columns_run()
    table = columns_table(run, 2.5, -1.0, "cgd_w")
    assert not tablecheck.judge_columns(tablecheck.column_entries("nfet", table, run, 2.5)).passed


@pytest.mark.parametrize("order", [1, -1])
def test_columns_worst_in_either_order(order):
    run = columns_run()
    first = tablecheck.column_entries("nfet", columns_table(run, 2.5, 1.01, "cdd_w"), run, 2.5)
    second = tablecheck.column_entries("pfet", columns_table(run, 5.0, 0.97, "ft"), run, 5.0)
    result = tablecheck.judge_columns((first + second)[::order])
    assert not result.passed
    assert result.figures["worst_at"] == "ft pfet"
    assert result.figures["worst"] == pytest.approx(0.03)


@pytest.mark.parametrize("changes", [
    {"noise_10mhz": 4.03e-26},
    {"noise_100mhz": 0.0},
    {"id_up": 8.0e-8 - 2e-11},
    {"cgg": -2.0e-14},
])
def test_columns_run_unusable(changes):
    run = columns_run(**changes)
    with pytest.raises(tablecheck.CheckError):
        tablecheck.column_entries("nfet", columns_table(columns_run(), 2.5), run, 2.5)


def test_columns_output_missing_a_value(tmp_path):
    path = tmp_path / "columns.txt"
    path.write_text("".join(f"{name} = 1e-15\n" for name in tablecheck.COLUMN_NAMES[:-1]))
    with pytest.raises(tablecheck.CheckError, match="noise_100mhz not printed"):
        tablecheck.read_printed(path, tablecheck.COLUMN_NAMES)


def test_columns_of_nothing_fail():
    with pytest.raises(tablecheck.CheckError):
        tablecheck.judge_columns([])


# Missing and garbled tables

@pytest.mark.parametrize("check", ["points", "columns", "weak_inversion", "mismatch"])
@pytest.mark.parametrize("folder", [Path("absent"), CASES / "garbled"])
def test_table_not_readable(tmp_path, check, folder):
    folder = folder if folder.is_absolute() else tmp_path / folder
    if check == "weak_inversion":
        result = tablecheck.check_weak_inversion(folder, DESIGN, LIMITS)
    else:
        result = getattr(tablecheck, f"check_{check}")(folder, DESIGN, LIMITS, tmp_path / "runs")
    assert not result.passed
    assert "could not run" in result.summary
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("missing", ["kit", "ngspice"])
@pytest.mark.parametrize("check", ["points", "columns", "mismatch"])
def test_simulation_not_possible(tmp_path, monkeypatch, check, missing):
    for model in tables.MODELS:
        made_up_table(tmp_path, model, {1.0: 1.30, 2.0: 1.45})
    if missing == "kit":
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    else:
        monkeypatch.setenv("PATH", str(tmp_path))
    result = getattr(tablecheck, f"check_{check}")(tmp_path, DESIGN, ONE_CORNER, tmp_path / "runs")
    assert not result.passed
    assert "could not run" in result.summary


def test_command_fails_without_tables(tmp_path):
    run = subprocess.run(
        [sys.executable, "-m", "chavra", "check-tables", "--folder", str(tmp_path / "absent"), "--runs", str(tmp_path / "runs")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode == 1
    lines = run.stdout.splitlines()
    assert [line.split(":")[0] for line in lines] == ["point", "columns", "weak_inversion", "mismatch"]
    assert all("FAIL" in line for line in lines)
