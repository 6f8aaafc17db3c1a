import gzip
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from chavra import ngspice, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tables"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
DESIGN = ROOT / "design" / "comparator.toml"
COMMITTED = ROOT / "data" / "gmid"

# Small grid written by the tests themselves
WIDTHS = (1.0, 2.0)
LENGTHS = (0.5, 1.0)
BULK = (0.0, 0.3)
DRAIN = (0.1, 0.5)
GATES = (0.2, 0.3, 0.4, 0.5)
HEADER = [tables.GENERATOR, "# model: nfet_01v8_lvt", "# corner: tt", "# mismatch_mv_um: 5.456"]


def analytic(w, l, vgs, vds, vsb):
    """Columns that the lookup must reproduce: logarithmic ones are exponential, the rest linear."""
    slope = vgs / 0.1 + vds - vsb - math.log(l)
    return {
        "id_w": 1e-8 * math.exp(slope),
        "gm_id": 20 - 10 * vgs + vds - vsb + math.log(l),
        "gm_gds": 50 + 100 * vds + 10 * math.log(l),
        "ft": 1e8 * (1 + vgs - 0.5 * math.log(l)),
        "cgg_w": 1e-15 * (2 + vgs + math.log(l)),
        "cgs_w": 1e-15 * (1 + vgs),
        "cgd_w": 1e-16 * (1 + vds),
        "cdd_w": 1e-16 * (2 + vds + vsb),
        "vt": 0.45 + 0.1 * vsb - 0.02 * vds,
        "thermal_w": 1e-26 * math.exp(slope),
        "flicker_w": 1e-22 * math.exp(slope - math.log(l)),
    }


def grid_rows():
    rows = []
    for w in WIDTHS:
        for l in LENGTHS:
            for vsb in BULK:
                for vds in DRAIN:
                    for vgs in GATES:
                        values = analytic(w, l, vgs, vds, vsb)
                        rows.append([w, l, vgs, vds, vsb] + [values[name] for name in tables.COLUMNS[5:]])
    return rows


def small_text():
    import numpy as np

    return tables.text(HEADER, np.array(grid_rows()))


@pytest.fixture
def folder(tmp_path):
    tables.write(tmp_path / "tt_nfet_01v8_lvt.tsv.gz", small_text())
    return tmp_path


@pytest.fixture
def table(folder):
    return tables.load("nfet_01v8_lvt", "tt", folder)


def write_text(folder: Path, text: str) -> Path:
    path = folder / "tt_nfet_01v8_lvt.tsv.gz"
    with gzip.open(path, "wt") as handle:
        handle.write(text)
    return path


def stored_rows(path: Path):
    lines = gzip.open(path, "rt").read().splitlines()
    names = next(line for line in lines if not line.startswith("#")).split("\t")
    start = lines.index("\t".join(names)) + 1
    return names, [dict(zip(names, map(float, line.split("\t")))) for line in lines[start:]]


# Lookup

def test_grid_point_returns_stored_row(table, folder):
    names, rows = stored_rows(folder / "tt_nfet_01v8_lvt.tsv.gz")
    for row in rows[::7]:
        found = table.at(row["w"], row["l"], row["vgs"], row["vds"], row["vsb"])
        for name in names:
            assert found[name] == pytest.approx(row[name], rel=1e-12), name


def test_interpolation_between_points(table):
    point = {"w": 2.0, "l": math.sqrt(0.5), "vgs": 0.33, "vds": 0.23, "vsb": 0.12}
    found = table.at(**point)
    expected = analytic(**point)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=2e-3), name


def test_by_current_finds_the_gate_voltage(table):
    point = {"w": 1.0, "l": 0.7, "vds": 0.4, "vsb": 0.1}
    current = analytic(vgs=0.37, **point)["id_w"]
    found = table.by_current(point["w"], point["l"], current, point["vds"], point["vsb"])
    assert found["vgs"] == pytest.approx(0.37, abs=1e-3)
    assert found["id_w"] == pytest.approx(current, rel=1e-9)
    assert found["gm_id"] == pytest.approx(analytic(vgs=0.37, **point)["gm_id"], rel=2e-3)


def test_mismatch_from_header(table):
    assert table.mismatch_mv_um == 5.456


OUTSIDE = [
    ("W", {"w": 1.5}, "1, 2 um"),
    ("L", {"l": 0.49}, "0.5 to 1 um"),
    ("L", {"l": 1.01}, "0.5 to 1 um"),
    ("VGS", {"vgs": 0.19}, "0.2 to 0.5 V"),
    ("VGS", {"vgs": 0.51}, "0.2 to 0.5 V"),
    ("VDS", {"vds": 0.09}, "0.1 to 0.5 V"),
    ("VDS", {"vds": 0.51}, "0.1 to 0.5 V"),
    ("VSB", {"vsb": -0.01}, "0 to 0.3 V"),
    ("VSB", {"vsb": 0.31}, "0 to 0.3 V"),
]


@pytest.mark.parametrize("quantity, change, expected", OUTSIDE)
def test_outside_the_grid_refuses(table, quantity, change, expected):
    point = {"w": 1.0, "l": 0.7, "vgs": 0.3, "vds": 0.3, "vsb": 0.1} | change
    with pytest.raises(tables.TableError) as error:
        table.at(**point)
    message = str(error.value)
    assert str(table.path) in message and f"{quantity} = " in message and expected in message


@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_current_outside_the_grid_refuses(table, factor):
    ends = [analytic(1.0, 1.0, vgs, 0.5, 0.0)["id_w"] for vgs in (GATES[0], GATES[-1])]
    current = ends[0] * factor if factor < 1 else ends[1] * factor
    with pytest.raises(tables.TableError, match=r"ID/W = .* is outside the table at L = 1 um") as error:
        table.by_current(1.0, 1.0, current, 0.5, 0.0)
    assert str(table.path) in str(error.value)


def test_current_outside_the_grid_names_the_width(table):
    with pytest.raises(tables.TableError, match="W = 3 um is not a width"):
        table.by_current(3.0, 1.0, 1e-7, 0.5, 0.0)


# Bad table files

def test_missing_file(tmp_path):
    with pytest.raises(tables.TableError) as error:
        tables.load("nfet_01v8_lvt", "tt", tmp_path)
    assert str(tmp_path / "tt_nfet_01v8_lvt.tsv.gz") in str(error.value)


def test_not_gzip(tmp_path):
    path = tmp_path / "tt_nfet_01v8_lvt.tsv.gz"
    path.write_text(small_text())
    with pytest.raises(tables.TableError, match="not a gzip text table") as error:
        tables.load("nfet_01v8_lvt", "tt", tmp_path)
    assert str(path) in str(error.value)


def test_garbled_line(tmp_path):
    lines = small_text().splitlines()
    number = len(HEADER) + 1 + 10
    fields = lines[number - 1].split("\t")
    fields[6] = "2.1x01"
    lines[number - 1] = "\t".join(fields)
    path = write_text(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(tables.TableError) as error:
        tables.load("nfet_01v8_lvt", "tt", tmp_path)
    assert f"{path}: line {number}:" in str(error.value)


def test_short_line(tmp_path):
    lines = small_text().splitlines()
    number = len(HEADER) + 1 + 3
    lines[number - 1] = lines[number - 1].rsplit("\t", 1)[0]
    path = write_text(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match=f"line {number}: 15 fields, expected 16") as error:
        tables.load("nfet_01v8_lvt", "tt", tmp_path)
    assert str(path) in str(error.value)


def test_missing_column(tmp_path):
    position = tables.COLUMNS.index("cgd_w")
    lines = small_text().splitlines()
    for index in range(len(HEADER), len(lines)):
        fields = lines[index].split("\t")
        del fields[position]
        lines[index] = "\t".join(fields)
    path = write_text(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(tables.TableError) as error:
        tables.load("nfet_01v8_lvt", "tt", tmp_path)
    assert f"{path}: line {len(HEADER) + 1}: column cgd_w missing" in str(error.value)


def test_missing_row(tmp_path):
    lines = small_text().splitlines()
    del lines[len(HEADER) + 5]
    path = write_text(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="do not fill a grid") as error:
        tables.load("nfet_01v8_lvt", "tt", tmp_path)
    assert str(path) in str(error.value)


def test_header_of_another_tool(tmp_path):
    lines = small_text().splitlines()
    lines[0] = "# exported from a spreadsheet"
    path = write_text(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="line 1: not a table written by chavra tables") as error:
        tables.load("nfet_01v8_lvt", "tt", tmp_path)
    assert str(path) in str(error.value)


def test_missing_mismatch(tmp_path):
    text = small_text().replace("# mismatch_mv_um: 5.456\n", "")
    write_text(tmp_path, text)
    with pytest.raises(tables.TableError, match="header: key mismatch_mv_um missing"):
        tables.load("nfet_01v8_lvt", "tt", tmp_path)


def test_table_of_another_corner(tmp_path):
    tables.write(tmp_path / "ss_nfet_01v8_lvt.tsv.gz", small_text())
    with pytest.raises(tables.TableError, match="header names nfet_01v8_lvt at tt, expected nfet_01v8_lvt at ss"):
        tables.load("nfet_01v8_lvt", "ss", tmp_path)


# Writer

def test_writer_is_byte_identical(tmp_path):
    first, second = tmp_path / "first.tsv.gz", tmp_path / "second.tsv.gz"
    tables.write(first, small_text())
    tables.write(second, small_text())
    data = first.read_bytes()
    assert data == second.read_bytes()
    assert data[4:8] == b"\0\0\0\0", "gzip mtime must be zero"
    assert not data[3] & 0x08, "gzip header must hold no file name"
    assert gzip.decompress(data).decode() == small_text()


def test_numbers_have_fixed_digits(folder):
    names, _ = stored_rows(folder / "tt_nfet_01v8_lvt.tsv.gz")
    lines = gzip.open(folder / "tt_nfet_01v8_lvt.tsv.gz", "rt").read().splitlines()
    for line in lines[len(HEADER) + 1:]:
        for field in line.split("\t")[5:]:
            mantissa = field.split("e")[0].lstrip("-").replace(".", "")
            assert len(mantissa) == tables.DIGITS, field


# Inputs of the build

def test_corners_come_from_the_limits_file():
    with open(LIMITS, "rb") as handle:
        expected = tomllib.load(handle)["corner"]
    found = tables.corners(LIMITS)
    assert [corner["name"] for corner in found] == [corner["name"] for corner in expected]
    assert all(corner["process"] in tables.kit_sections() for corner in found)


def test_corner_without_vdd():
    with pytest.raises(tables.TableError, match=r"missing_vdd.limits.toml: key corner\[0\].vdd: missing"):
        tables.corners(CASES / "missing_vdd.limits.toml")


def test_unknown_kit_section(tmp_path):
    with pytest.raises(tables.TableError, match="process 'nokit' is not a section of"):
        tables.build(CASES / "small_design.toml", CASES / "nokit.limits.toml", tmp_path / "out", tmp_path / "runs")
    assert not (tmp_path / "out").exists()


def test_widths_come_from_the_design_file():
    with open(DESIGN, "rb") as handle:
        devices = tomllib.load(handle)["device"].values()
    found = tables.widths(DESIGN)
    for model in tables.MODELS:
        assert found[model] == sorted({device["w"] for device in devices if device["model"] == model})


def test_kit_scales_mismatch_by_area():
    for model in tables.MODELS:
        assert "/sqrt(l*w*mult)" in tables.kit_scaling(model)


def test_jobs_are_limited(tmp_path):
    with pytest.raises(tables.TableError, match="--jobs 3"):
        tables.build(DESIGN, LIMITS, tmp_path / "out", tmp_path / "runs", jobs=3)


# Committed tables

def test_committed_tables_cover_every_corner():
    total = 0
    for corner in tables.corners(LIMITS):
        for model in tables.MODELS:
            table = tables.load(model, corner["name"], COMMITTED)
            assert table.mismatch_mv_um == {"nfet_01v8_lvt": 5.456, "pfet_01v8_lvt": 10.89}[model]
            assert table.lengths[0] <= 0.35 and table.lengths[-1] >= 4
            total += table.path.stat().st_size
    assert total < 5e6


# Quick real build

def test_small_build_is_repeatable(tmp_path):
    with open(LIMITS, "rb") as handle:
        nominal = tomllib.load(handle)["corner"][0]
    limits = tmp_path / "one.limits.toml"
    limits.write_text(
        f'[[corner]]\nname = "{nominal["name"]}"\nprocess = "{nominal["process"]}"\n'
        f'vdd = {nominal["vdd"]}\ntemp = {nominal["temp"]}\n'
    )
    first = tables.build(CASES / "small_design.toml", limits, tmp_path / "first", tmp_path / "runs")
    second = tables.build(CASES / "small_design.toml", limits, tmp_path / "second", tmp_path / "runs")
    assert [path.read_bytes() for path in first] == [path.read_bytes() for path in second]

    table = tables.load("pfet_01v8_lvt", nominal["name"], tmp_path / "first")
    assert table.widths == [5.0]
    assert table.mismatch_mv_um == 10.89
    row = table.at(5.0, 2.0, 0.45, 0.5)
    assert 0 < row["id_w"] < 1e-5 and 5 < row["gm_id"] < 40
    assert (tmp_path / "runs" / f"{nominal['name']}_pfet_01v8_lvt" / "gmid.cir").is_file()


def test_failed_run_writes_nothing(tmp_path, monkeypatch):
    def fail(*arguments, **keywords):
        raise ngspice.SimulationError("gmid.cir: no such vector")

    monkeypatch.setattr(tables, "sweep", fail)
    with pytest.raises(ngspice.SimulationError, match="no such vector"):
        tables.build(CASES / "small_design.toml", LIMITS, tmp_path / "out", tmp_path / "runs", jobs=1)
    assert not (tmp_path / "out").exists()


def test_command_reports_a_bad_limits_file(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "chavra", "tables", "--limits", str(CASES / "missing_vdd.limits.toml"),
         "--output", str(tmp_path / "out"), "--runs", str(tmp_path / "runs")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert result.stderr.startswith("chavra: ") and "vdd: missing" in result.stderr
    assert not (tmp_path / "out").exists()


def test_monotone_cubic_matches_scipy():
    from scipy.interpolate import PchipInterpolator

    generator = np.random.default_rng(7)
    for trial in range(60):
        grid = np.unique(np.sort(generator.uniform(0.0, 1.3, generator.integers(3, 9))))
        values = generator.normal(size=(len(grid), 3))
        if trial % 2:
            values = values.cumsum(axis=0)
        for point in generator.uniform(grid[0], grid[-1], 4):
            expected = PchipInterpolator(grid, values, axis=0)(point)
            assert np.allclose(tables._smooth(grid, values, point), expected, rtol=0, atol=1e-12)


def test_monotone_cubic_keeps_a_knee_monotone():
    grid = np.array([0.05, 0.2, 0.5, 1.32])
    values = np.array([1.0, 2.0, 2.1, 2.2])
    samples = [tables._smooth(grid, values, point) for point in np.linspace(0.05, 1.32, 200)]
    assert all(later >= earlier for earlier, later in zip(samples, samples[1:]))
    assert max(samples) <= 2.2


# Body bias and the VGS grid

@pytest.mark.parametrize("model, w", [("nfet_01v8_lvt", 2.5), ("pfet_01v8_lvt", 5.0)])
def test_committed_tables_take_body_bias(model, w):
    table = tables.load(model, "tt", COMMITTED)
    assert list(table.axes["vsb"]) == [0.0, 0.3, 0.6]
    currents = [table.at(w, 2.0, 0.4, 0.5, vsb)["id_w"] for vsb in (0.0, 0.15, 0.3)]
    # A reverse-biased bulk raises |VT|, so the current falls as VSB rises, for either type
    assert currents[0] > currents[1] > currents[2]
    with pytest.raises(tables.TableError, match="VSB = 0.61 V is outside the table"):
        table.at(w, 2.0, 0.4, 0.5, 0.61)


@pytest.mark.parametrize("model, lowest", [("nfet_01v8_lvt", -0.2), ("pfet_01v8_lvt", -0.5)])
def test_gate_grid_reaches_below_zero(model, lowest):
    gates = tables.gate_values(1.32, model)
    assert gates[0] == lowest
    assert [0.4, 0.45, 0.5] == [gate for gate in gates if 0.38 <= gate <= 0.52]
    assert gates[-1] >= 1.32
    assert set(gates) <= set(tables.gate_sweep(1.32, model))


def speed_rows(*points):
    rows = []
    for w, l, vsb, vds, vgs, current in points:
        values = {name: 1.0 for name in tables.COLUMNS}
        values.update(w=w, l=l, vsb=vsb, vds=vds, vgs=vgs, id_w=current)
        rows.append([values[name] for name in tables.COLUMNS])
    return np.array(rows)


def test_speed_point_takes_one_row():
    # The speed point is L 2 um, VGS 0.45 V, VDS 0.5 V, VSB 0. The second row lies 11% away in VGS
    # and must not match, so the corner reads 2 nA/um against 1 nA/um, twice as fast.
    corner = speed_rows((2.5, 2.0, 0.0, 0.5, 0.45, 2e-9), (2.5, 2.0, 0.0, 0.5, 0.5, 3e-9))
    nominal = speed_rows((2.5, 2.0, 0.0, 0.5, 0.45, 1e-9), (2.5, 2.0, 0.0, 0.5, 0.5, 1.5e-9))
    assert tables.speed(corner, nominal, 2.5, 27, 27).startswith("ID/W is 2 times that of tt")


def test_speed_point_missing_fails():
    rows = speed_rows((2.5, 2.0, 0.0, 0.5, 0.5, 3e-9))
    with pytest.raises(tables.TableError, match="no single row at the speed point"):
        tables.speed(rows, rows, 2.5, 27, 27)
