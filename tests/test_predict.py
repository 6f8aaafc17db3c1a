import math
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from chavra import design, predict, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "predict"
DESIGN = ROOT / "design" / "comparator.toml"
TABLES = ROOT / "data" / "gmid"
LIMITS = CASES / "tt.limits.toml"


def run(tmp_path, *arguments):
    output = tmp_path / "out" / "comparator.tsv"
    code = predict.main([*map(str, arguments), "--output", str(output), "--jobs", "1"])
    return code, output


# Kit resistor

@pytest.mark.parametrize("corner, ohms", [
    (predict.Corner("tt", "tt", 1.2, 27, "typ"), 44740.8),
    (predict.Corner("ss_rhigh", "ss", 1.08, 85, "high"), 50899.1),
])
def test_resistor_segment(corner, ohms):
    # One res_high_po segment of 0.35 um by 44 um. At tt, 27 C:
    #   weff = 0.35 - 0.001 - 0.0672 (0.69 - 0.35) = 0.32615 um, leff = 44.247 um
    #   body = 325 ohm x 44.247 / 0.32615 = 44091 ohm, times 1 + 0.514e-3 (-3) + 1.22e-6 (9) = 0.998469
    #   head = 345.83 / (0.32615 + 0.1558) = 717.6 ohm, so 44023 + 717.6 = 44740.8 ohm
    # At ss_rhigh (ss, res high, 85 C): sheet 370 ohm, head factor 1.125, polycd 5.5 nm, so
    #   weff = 0.33715 um, body 48558 ohm x 1.03196 = 50110 ohm, head 789.2 ohm, 50899.1 ohm
    # ngspice gives 44740.78 ohm and 50899.07 ohm for the same segment at these corners.
    assert predict.resistance(0.35, 44.0, corner.temp, predict.kit_resistor(corner)) == pytest.approx(ohms, rel=1e-5)


def test_resistor_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(predict.PredictError, match="PDK_ROOT"):
        predict.kit_resistor(predict.Corner("tt", "tt", 1.2, 27, "typ"))


# Stage gain against the tables

def test_stage_gain_from_tables():
    # The stage of stage.spice: PMOS pair MP1/MP2 (2 x 4/1 um) on a tail of eight res_high_po
    # segments (357.9 kohm at tt) from VDD, into NMOS diodes MD1/MD2 (1/4 um), inputs at 0.3 V.
    # A differential input vd moves the current of MP2 by gm_p vd / 2 into OUT, whose conductance
    # is gm_d + gds_d + gds_p, so dV(OUT)/dvd = gm_p / (2 (gm_d + gds_d + gds_p)).
    # At the operating point (ST = 0.821 V, OUT = 0.573 V) the tt tables give
    #   MP2: VSG 0.521 V, VSD 0.248 V, VBS 0.379 V: ID 528 nA, gm/ID 17.20/V, gm/gds 22.34,
    #        so gm_p = 9.08 uS and gds_p = 0.406 uS
    #   MD2: VGS = VDS = 0.573 V: ID 530 nA, gm/ID 12.88/V, gm/gds 144.7,
    #        so gm_d = 6.83 uS and gds_d = 0.047 uS
    # and the gain is 9.08 / (2 x 7.28) = 0.624. A factor of 2 anywhere in the model misses it.
    points = predict.read_points(LIMITS)
    model = predict.Model((CASES / "stage.spice").read_text(), "XDUT VDD 0 INP INN OUT stage",
                          points.corners, TABLES, "stage.spice")
    icm = 0.3
    batch = predict.Batch(np.zeros(3, dtype=int), np.full(3, 1.2), np.full(3, icm))
    voltages = predict.settle(model, batch, np.array([-1e-6, 0.0, 1e-6]), np.full((3, model.total), 0.6))
    out, tail = model.index["OUT"], model.index["ST"]
    gain = (voltages[2, out] - voltages[0, out]) / 2e-6

    source, drain = voltages[1, tail], voltages[1, out]
    pmos = tables.load("pfet_01v8_lvt", "tt", TABLES).at(4.0, 1.0, source - icm, source - drain, 1.2 - source)
    nmos = tables.load("nfet_01v8_lvt", "tt", TABLES).at(1.0, 4.0, drain, drain, 0.0)
    gm_p = pmos["gm_id"] * pmos["id_w"] * 8.0
    gm_d = nmos["gm_id"] * nmos["id_w"] * 1.0
    expected = gm_p / (2 * (gm_d + gm_d / nmos["gm_gds"] + gm_p / pmos["gm_gds"]))

    assert expected == pytest.approx(0.624, rel=0.01)
    assert gain == pytest.approx(expected, rel=0.03)
    # the tail current is the drop over the resistor
    assert (1.2 - source) / 357926 == pytest.approx(2 * pmos["id_w"] * 8.0, rel=0.02)


# Offset against the tables

def test_stage_offset_from_tables():
    # The stage of stage.spice at balance, inputs at 0.3 V, with OUT held where it sits. At this
    # operating point the tt tables give gm_p = 9.08 uS for MP1 and MP2 and gm_d = 6.83 uS for MD2
    # (see the gain test), and the tail is G = 1 / 357.9 kohm = 2.794 uS.
    #
    # Load MD2: a threshold shift d takes gm_d d from OUT, which MP2 must give back. MP1 takes the
    # opposite change, so the tail node holds still and the input moves by 2 gm_d / gm_p = 1.504 V/V.
    # MD1 moves only OUTN. The kit draws sigma(VT) = 5.456 mV um / sqrt(1 x 4 x 1) = 2.728 mV and
    # the NMOS turns 0.99 of it into VGS, so the loads give 1.504 x 0.99 x 2.728 = 4.06 mV.
    #
    # Pair: a shift of MP1 moves the input by gm_p / (gm_p + G/2) = 0.867, one of MP2 by
    # (gm_p + G) / (gm_p + G/2) = 1.133, because the tail node follows the side that is not held.
    # sigma(VT) = 10.89 mV um / sqrt(4 x 1 x 2) = 3.850 mV, of which the PMOS turns 0.90 into VSG,
    # so the pair gives sqrt(0.867^2 + 1.133^2) x 0.90 x 3.850 = 1.4267 x 3.465 = 4.94 mV.
    # A factor of 2, a missing sqrt(2) or the 0.90 left out misses by 10% or more.
    points = predict.read_points(LIMITS)
    model = predict.Model((CASES / "stage.spice").read_text(), "XDUT VDD 0 INP INN OUT stage",
                          points.corners, TABLES, "stage.spice")
    icm = 0.3
    batch = predict.Batch(np.zeros(1, dtype=int), np.full(1, 1.2), np.full(1, icm))
    voltages = predict.settle(model, batch, np.zeros(1), np.full((1, model.total), 0.6))
    parts = np.abs(predict.offset_sensitivity(model, batch, voltages)[0]) * predict.mismatch_spread(model, 0) * 1e3
    part = dict(zip([fet.name for fet in model.fets] + [resistor.name for resistor in model.resistors], parts))

    source, drain = voltages[0, model.index["ST"]], voltages[0, model.index["OUT"]]
    pmos_table, nmos_table = tables.load("pfet_01v8_lvt", "tt", TABLES), tables.load("nfet_01v8_lvt", "tt", TABLES)
    pmos = pmos_table.at(4.0, 1.0, source - icm, source - drain, 1.2 - source)
    nmos = nmos_table.at(1.0, 4.0, drain, drain, 0.0)
    gm_p = pmos["gm_id"] * pmos["id_w"] * 8.0
    gm_d = nmos["gm_id"] * nmos["id_w"] * 1.0
    tail = 1 / 357926

    loads = 2 * gm_d / gm_p * 0.99 * nmos_table.mismatch_mv_um / math.sqrt(1.0 * 4.0 * 1)
    pair = (math.hypot(gm_p / (gm_p + tail / 2), (gm_p + tail) / (gm_p + tail / 2))
            * 0.90 * pmos_table.mismatch_mv_um / math.sqrt(4.0 * 1.0 * 2))
    assert loads == pytest.approx(4.06, rel=0.01)
    assert pair == pytest.approx(4.94, rel=0.01)
    assert math.hypot(part["XMD1"], part["XMD2"]) == pytest.approx(loads, rel=0.03)
    assert math.hypot(part["XMP1"], part["XMP2"]) == pytest.approx(pair, rel=0.03)


def test_drift_change():
    # Sensitivities 1.0 at 27 C. Tables of the same process at -20 C (0.9) and 85 C (1.2) give the
    # changes directly, -0.1 and +0.2. Tables of another process give the slope between them,
    # 0.3 / 105 K, times -47 K and +58 K: -0.134286 and +0.165714.
    reference, cold, hot = np.array([1.0]), np.array([0.9]), np.array([1.2])
    direct = predict.drift_change(reference, cold, hot, (27.0, -20.0, 85.0), True)
    sloped = predict.drift_change(reference, cold, hot, (27.0, -20.0, 85.0), False)
    assert [float(change[0]) for change in direct] == pytest.approx([-0.1, 0.2])
    assert [float(change[0]) for change in sloped] == pytest.approx([-0.134286, 0.165714], rel=1e-5)


def test_offset_groups():
    chosen = design.load(DESIGN)
    names = {"XFRONT.XMN2": "input_n", "XFRONT.XMPM1": "load_p", "XFRONT.XMNB2": "load_n", "XFRONT.XMT3": "trim_units",
             "XSTAGE2.XMP1": "stage2_pair", "XSTAGE3.XMB2": "stage3_loads", "XSTAGE3.XMT": "stage3_tail",
             "XCLAMP2.XMCL1": "clamp2", "XOUT.XMIN": "output", "XBIAS.XMBNB": "bias", "XBIAS.XRB_7": "bias",
             "XBIAS.XMBPU": "trim_reference", "XBIAS.XRC_36": "trim_reference", "XTAIL.XMPS": "input_tail",
             "XTRIM.XMTG1": "trim_switches"}
    for name, group in names.items():
        assert predict.offset_group(name, chosen)[1] == group, name


# Triode factor

@pytest.mark.xfail(strict=True, reason="the Newton fit of the triode factor can settle in a cycle of two points, and "
                   "from its start at a knee of 0.05 V it recovers 300 of these 450 curves")
def test_triode_fit_recovers_knee_and_sharpness():
    # Curves of the fitted form x / (1 + x^n)^(1/n), x = VDS / knee, whose log rises by a further
    # 0.05 per V, read at the first two VDS of the grid. Knees of 20 mV to 600 mV and sharpness of
    # 1.2 to 4 cover what the tables give.
    knee, sharpness = np.meshgrid(np.linspace(0.02, 0.6, 30), np.linspace(1.2, 4.0, 15), indexing="ij")
    drains = np.array([0.05, 0.15])
    log_id, gds_id = [], []
    for vds in drains:
        ratio = (vds / knee) ** sharpness
        log_id.append(np.log(vds / knee) - np.log1p(ratio) / sharpness + 0.05 * vds)
        gds_id.append(1 / (vds * (1 + ratio)) + 0.05)
    found_knee, found_sharpness = predict._knee(np.stack(log_id, axis=1), np.stack(gds_id, axis=1), drains)
    recovered = (np.isclose(found_knee[:, 0], knee, rtol=1e-6, atol=0)
                 & np.isclose(found_sharpness[:, 0], sharpness, rtol=1e-6, atol=0))
    assert recovered.sum() == recovered.size, f"{recovered.sum()} of {recovered.size} curves recovered"


# Edges and drives

def test_worse_edge_either_order():
    rise, fall = np.array([120e-9, 300e-9]), np.array([150e-9, 200e-9])
    assert list(predict.worse(rise, fall)) == [150e-9, 300e-9]
    assert list(predict.worse(fall, rise)) == [150e-9, 300e-9]
    one_sided = np.array([100e-9, 310e-9])
    assert list(predict.worse(rise, fall, one_sided)) == [150e-9, 310e-9]
    assert list(predict.worse(one_sided, fall, rise)) == [150e-9, 310e-9]


@pytest.mark.parametrize("share, inp, inn", [(0.5, 0.601, 0.599), (1.0, 0.602, 0.6), (0.0, 0.6, 0.598)])
def test_drive_shares_the_difference(share, inp, inn):
    points = predict.read_points(LIMITS)
    model = predict.Model((CASES / "stage.spice").read_text(), "XDUT VDD 0 INP INN OUT stage",
                          points.corners, TABLES, "stage.spice")
    fixed = model.fixed_voltages(np.array([1.2]), np.array([0.6]), np.array([0.002]), share)[0]
    assert list(fixed) == pytest.approx([1.2, 0.0, inp, inn], abs=1e-15)


def fake_delay(monkeypatch, delays):
    """predict.delay on a comparator whose edges take the given times for each share of INP, and
    whose every threshold lies at zero."""
    monkeypatch.setattr(predict, "settle", lambda model, batch, vd, guess: guess)
    monkeypatch.setattr(predict, "drive_threshold", lambda model, batch, voltages, center, name: (voltages, center))
    monkeypatch.setattr(predict, "transient", lambda model, batch, start, center, load, sign:
                        np.array([delays[batch.share][0 if sign > 0 else 1]]))
    model = SimpleNamespace(corners=[predict.Corner("tt", "tt", 1.2, 27, "typ")])
    batch = predict.Batch(np.array([0]), np.array([1.2]), np.array([0.6]))
    return predict.delay(model, batch, np.zeros((1, 4)), np.zeros(1), 20e-15)


@pytest.mark.parametrize("delays, worst", [
    ({0.5: (300e-9, 310e-9), 1.0: (320e-9, 290e-9), 0.0: (315e-9, 305e-9)}, 320e-9),
    ({0.5: (300e-9, 310e-9), 1.0: (315e-9, 305e-9), 0.0: (290e-9, 320e-9)}, 320e-9),
    ({0.5: (300e-9, 330e-9), 1.0: (320e-9, 290e-9), 0.0: (315e-9, 305e-9)}, 330e-9),
])
def test_delay_takes_the_slowest_drive(monkeypatch, delays, worst):
    assert list(fake_delay(monkeypatch, delays)) == [worst]


def test_delay_fails_when_a_drive_does_not_cross(monkeypatch):
    with pytest.raises(predict.PredictError, match="5 mV step of the inn drive at tt, icm = 0.6 V"):
        fake_delay(monkeypatch, {0.5: (300e-9, 310e-9), 1.0: (320e-9, 290e-9), 0.0: (315e-9, np.nan)})


# Whole run

def test_one_point(tmp_path):
    code, output = run(tmp_path, "--limits", LIMITS)
    assert code == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# generated by chavra predict from ")
    assert lines[1].startswith("# vos_drift_cold_mv and vos_drift_hot_mv are the sigma of the change")
    assert lines[2].split("\t") == ["corner", "icm", "gain_db", "tpd_5mv_ns", "vos_sigma_mv",
                                    "vos_drift_cold_mv", "vos_drift_hot_mv"]
    assert len(lines) == 4
    corner, icm, gain_db, tpd, sigma, cold, hot = lines[3].split("\t")
    assert (corner, float(icm)) == ("tt", 0.6)
    assert 80 < float(gain_db) < 130
    assert 50 < float(tpd) < 1000
    assert 1 < float(sigma) < 20
    assert 0 < float(cold) < float(hot) < float(sigma)


def test_offset_only_where_judged(tmp_path):
    # The offset row at 0.3 V and 0.6 V, the gain and delay rows at 0.6 V and 0.9 V: the offset at
    # 0.3 V is solved on its own and has a line without gain or delay, and no point gets an offset
    # that the row does not name.
    limits = tmp_path / "limits.toml"
    text = LIMITS.read_text().replace("at = {icm = [0.6]}\n", "at = {icm = [0.6, 0.9]}\n")
    text = text.replace("at = {icm = [0.6], cload", "at = {icm = [0.6, 0.9], cload")
    limits.write_text(text[:text.rindex("at = {icm")] + "at = {icm = [0.3, 0.6]}\n")
    code, output = run(tmp_path, "--limits", limits)
    assert code == 0
    rows = [line.split("\t") for line in output.read_text().splitlines()[3:]]
    assert [row[:2] for row in rows] == [["tt", "0.3"], ["tt", "0.6"], ["tt", "0.9"]]
    assert [bool(cell) for cell in rows[0][2:]] == [False, False, True, True, True]
    assert [bool(cell) for cell in rows[1][2:]] == [True] * 5
    assert [bool(cell) for cell in rows[2][2:]] == [True, True, False, False, False]


# Bad inputs stop with the file and the reason, and write nothing

def test_missing_design(tmp_path, capsys):
    code, output = run(tmp_path, "--design", tmp_path / "none.toml", "--limits", LIMITS)
    assert code == 1 and not output.exists()
    assert "none.toml: file not found" in capsys.readouterr().err


def test_garbled_limits(tmp_path, capsys):
    code, output = run(tmp_path, "--limits", CASES / "garbled.limits.toml")
    assert code == 1 and not output.exists()
    assert "garbled.limits.toml: not readable as TOML" in capsys.readouterr().err


def test_missing_row(tmp_path, capsys):
    code, output = run(tmp_path, "--limits", CASES / "no_delay.limits.toml")
    assert code == 1 and not output.exists()
    assert "no_delay.limits.toml: key spec.delay_5mv: missing" in capsys.readouterr().err


def test_missing_offset_row(tmp_path, capsys):
    code, output = run(tmp_path, "--limits", CASES / "no_offset.limits.toml")
    assert code == 1 and not output.exists()
    assert "no_offset.limits.toml: key spec.offset_untrimmed: missing" in capsys.readouterr().err


def test_offset_at_another_corner(tmp_path, capsys):
    code, output = run(tmp_path, "--limits", CASES / "offset_elsewhere.limits.toml")
    assert code == 1 and not output.exists()
    assert "key spec.offset_untrimmed.corners: predict covers the offset at tt only" in capsys.readouterr().err


def test_missing_drift_table(tmp_path, capsys):
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in TABLES.glob("tt_*.tsv.gz"):
        (folder / path.name).symlink_to(path)
    code, output = run(tmp_path, "--limits", LIMITS, "--tables", folder)
    assert code == 1 and not output.exists()
    assert "ff_nfet_01v8_lvt.tsv.gz: table not found" in capsys.readouterr().err


def test_drift_tables_of_two_processes(tmp_path, capsys, monkeypatch):
    # ss is at 85 C and ff_rlow too, and their processes differ
    monkeypatch.setattr(predict, "DRIFT_TABLES", ("ss", "ff_rlow"))
    code, output = run(tmp_path, "--limits", LIMITS)
    assert code == 1 and not output.exists()
    assert "tables ss, ff_rlow are not one process at temperatures either side of 27 C" in capsys.readouterr().err


@pytest.mark.parametrize("names", ["ff", "ff,ff_rlow,tt", "ff,"])
def test_garbled_drift_tables(tmp_path, capsys, names):
    code, output = run(tmp_path, "--limits", LIMITS, "--drift-tables", names)
    assert code == 1 and not output.exists()
    assert f"--drift-tables {names}: expected two table names" in capsys.readouterr().err


def test_missing_table(tmp_path, capsys):
    code, output = run(tmp_path, "--limits", LIMITS, "--tables", tmp_path)
    assert code == 1 and not output.exists()
    assert re.search(r"tt_\w+\.tsv\.gz: table not found", capsys.readouterr().err)


def test_width_not_in_tables(tmp_path, capsys):
    # The design file with the width of its first NMOS set to one that no table was swept at
    text = DESIGN.read_text()
    name = next(name for name, entry in tomllib.loads(text)["device"].items() if entry["model"] == "nfet_01v8_lvt")
    block = re.search(rf"^\[device\.{name}\]\n(?:[^\[].*\n)*", text, re.MULTILINE)
    changed = re.sub(r"^w = .*$", "w = 3.3", block.group(0), count=1, flags=re.MULTILINE)
    design = tmp_path / "design.toml"
    design.write_text(text[:block.start()] + changed + text[block.end():])
    code, output = run(tmp_path, "--design", design, "--limits", LIMITS)
    assert code == 1 and not output.exists()
    assert "tt_nfet_01v8_lvt.tsv.gz: W = 3.3 um is not a width of the table" in capsys.readouterr().err


def test_bisection_agrees_with_newton(monkeypatch):
    # Where the Newton search on the input does not close, the threshold and the 10 and 90 percent
    # points are found by bisection as the dc bench does, and must give the same gain.
    from chavra import benches, netlist

    points = predict.read_points(LIMITS)
    chosen = design.load(DESIGN)
    model = predict.Model(netlist.render(chosen), benches.dut_line(chosen), points.corners, TABLES, str(DESIGN))
    batch = predict.Batch(np.array([0]), np.array([1.2]), np.array([0.6]))
    voltages, center = predict.threshold(model, batch)
    direct = predict.gain(model, batch, voltages, center)

    solve = predict.newton

    def refuse(model, batch, vd, guess, target=None, steps=predict.NEWTON_STEPS):
        found = solve(model, batch, vd, guess, target, steps)
        return (found[0], found[1], np.zeros_like(found[2])) if target is not None else found

    monkeypatch.setattr(predict, "newton", refuse)
    voltages, searched = predict.threshold(model, batch)
    assert searched == pytest.approx(center, abs=1e-9)
    assert predict.gain(model, batch, voltages, searched) == pytest.approx(direct, abs=0.01)


@pytest.fixture(scope="module")
def design_model():
    from chavra import benches, netlist

    points = predict.read_points(LIMITS)
    chosen = design.load(DESIGN)
    model = predict.Model(netlist.render(chosen), benches.dut_line(chosen), points.corners, TABLES, str(DESIGN))
    batch = predict.Batch(np.array([0]), np.array([1.2]), np.array([0.6]))
    voltages, center = predict.threshold(model, batch)
    return model, batch, voltages, center


def test_drive_threshold_by_bisection_agrees_with_newton(monkeypatch, design_model):
    # Where the Newton search on the input does not close, the threshold of a one-sided drive is
    # bisected within the bench's bracket about the symmetric one, and must come out the same.
    from dataclasses import replace

    model, batch, voltages, center = design_model
    driven = replace(batch, share=1.0)
    _, direct = predict.drive_threshold(model, driven, voltages, center, "inp")

    solve = predict.newton

    def refuse(model, batch, vd, guess, target=None, steps=predict.NEWTON_STEPS):
        found = solve(model, batch, vd, guess, target, steps)
        return (found[0], found[1], np.zeros_like(found[2])) if target is not None else found

    monkeypatch.setattr(predict, "newton", refuse)
    _, searched = predict.drive_threshold(model, driven, voltages, center, "inp")
    assert searched == pytest.approx(direct, abs=1e-9)


@pytest.mark.parametrize("offset, fails", [(0.99e-3, False), (1.01e-3, True)])
def test_drive_threshold_within_the_bracket(monkeypatch, design_model, offset, fails):
    # The one-sided threshold put just inside and just past the 1 mV bracket of the delay bench
    model, batch, voltages, center = design_model
    solve = predict.newton

    def moved(model, batch, vd, guess, target=None, steps=predict.NEWTON_STEPS):
        found = solve(model, batch, vd, guess, target, steps)
        return (found[0], center + offset, found[2]) if target is not None else found

    monkeypatch.setattr(predict, "newton", moved)
    driven = predict.Batch(batch.corner, batch.vdd, batch.icm, 0.0)
    if fails:
        with pytest.raises(predict.PredictError, match="threshold of the inn drive is not within 1 mV"):
            predict.drive_threshold(model, driven, voltages, center, "inn")
    else:
        assert predict.drive_threshold(model, driven, voltages, center, "inn")[1] == pytest.approx(center + offset)
