"""chavra size: inputs, the choice among candidates, the area estimate and the design file it writes."""

import math
from pathlib import Path

import pytest

from chavra import design, frontcheck, predict, size

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "size"
SPECS = ROOT / "specs" / "comparator.toml"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
DESIGN = ROOT / "design" / "comparator.toml"
TABLES = ROOT / "data" / "gmid"


def run(tmp_path, *arguments):
    output = tmp_path / "out" / "comparator.toml"
    return size.main([*map(str, arguments), "--output", str(output), "--jobs", "1"]), output


# Inputs

@pytest.mark.parametrize("specs, message", [
    ("no_size.toml", "size: missing"),
    ("garbled_nf.toml", "size.input_n.nf: 'twelve' is not a finger count"),
    ("missing_margin.toml", "size.delay_margin: missing"),
    ("not_toml.toml", "not readable as TOML"),
    ("absent.toml", "file not found"),
    ("cross_over.toml", "outside size.feedback_max"),
    ("lone_finger.toml", "size.load.fingers: a load device of one finger cannot share its pair's centroid"),
    ("no_bleed_length.toml", "size.load.bleed_l: missing"),
])
def test_a_bad_specs_file_stops_it_with_file_and_key(tmp_path, capsys, specs, message):
    code, output = run(tmp_path, CASES / specs)
    assert code == 1 and not output.exists()
    error = capsys.readouterr().err
    assert message in error and specs in error


def test_a_corner_that_the_limits_do_not_hold_stops_it(tmp_path, capsys):
    code, output = run(tmp_path, CASES / "bad_corner.toml")
    assert code == 1 and not output.exists()
    assert "size.delay_corners: nokit_slow" in capsys.readouterr().err


def test_a_design_without_the_sized_devices_stops_it(tmp_path, capsys):
    code, output = run(tmp_path, SPECS, "--design", CASES / "no_mp1.toml")
    assert code == 1 and not output.exists()
    assert "MP1" in capsys.readouterr().err


def test_it_never_writes_over_its_starting_design(capsys):
    code = size.main([str(SPECS), "--design", str(DESIGN), "--output", str(DESIGN)])
    assert code == 1
    assert "may not be the starting design" in capsys.readouterr().err


def test_aims_are_read_with_the_limits():
    aims = size.read_aims(SPECS, LIMITS)
    assert aims.delay_limit_ns == 500 and aims.supply_limit_ua == 12 and aims.area_limit_um2 == 15000
    assert aims.common_modes == (0.3, 0.6, 0.9)
    assert aims.loads[0] == (4, 2, 2) and aims.bleed_l == 8.0


# Choice

def figures(sigma, area):
    return size.Figures(size.Choice(25, 32, 10, 17, 2, (4, 2, 1)), [sigma], [], [1.0], [1.0], 1.0, [1.0], "tt",
                        400.0, "tt", {"XFRONT": area}, [])


AIMS = size.read_aims(SPECS, LIMITS)


@pytest.mark.parametrize("order", [0, 1])
def test_the_least_area_that_meets_the_offset_aim_is_chosen_in_either_order(order):
    # Both meet the 6 mV aim (3 x 1.9 and 3 x 1.5); the smaller area wins whatever its sigma
    small, large = figures(1.9, 3000.0), figures(1.5, 4000.0)
    found = size.choose([small, large] if order == 0 else [large, small], AIMS)
    assert found is small


@pytest.mark.parametrize("order", [0, 1])
def test_without_a_candidate_at_the_aim_the_least_sigma_is_chosen_in_either_order(order):
    # 3 x 2.1 and 3 x 2.5 both miss 6 mV, so the lower sigma wins over the smaller area
    low, high = figures(2.1, 4000.0), figures(2.5, 3000.0)
    assert size.choose([low, high] if order == 0 else [high, low], AIMS) is low


def test_the_offset_aim_is_held_at_its_edge():
    # 3 x 2.0 = 6.0 mV meets the aim, 3 x 2.0001 does not
    at, past = figures(2.0, 5000.0), figures(2.0001, 1000.0)
    assert size.choose([past, at], AIMS) is at


def test_no_feasible_candidate_gives_none():
    assert size.choose([], AIMS) is None


# Area estimate, against a hand calculation

def test_area_estimate_of_one_fet_and_one_resistor():
    fet = predict.Fet("XFRONT.XMP1", "pfet_01v8_lvt", -1, 5.0, 1.0, 32, ("A", "B", "C", "D"))
    stage = predict.Fet("XSTAGE2.XMP1", "pfet_01v8_lvt", -1, 4.0, 1.0, 4, ("A", "B", "C", "D"))
    resistor = predict.Resistor("XBIAS.XRC_0", [(0.35, 44.0)] * 37, ("A", "B"))
    model = type("Model", (), {"fets": [fet, stage], "resistors": [resistor]})()
    found = size.area_estimate(model, AIMS)
    # 5 x 1 x 32 = 160 um2 of gate at 5, 4 x 1 x 4 = 16 um2 at 3.5, 37 x 0.35 x 44 = 569.8 um2 at 2.8
    assert found == pytest.approx({"XFRONT": 800.0, "XSTAGE": 56.0, "XBIAS": 1595.44})


# Design file

def test_apply_adds_and_removes_the_cross_coupled_pair():
    data = design.read_toml(DESIGN)
    crossed = size.apply(data, AIMS, size.Choice(25, 32, 10, 17, 2, (4, 2, 2)))
    plain = size.apply(data, AIMS, size.Choice(25, 32, 10, 17, 2, (4, 0, 4)))
    load = lambda sized: next(group for group in sized["match"] if group["name"] == "load_n")["members"]
    assert load(crossed) == ["MND1", "MND2", "MNX1", "MNX2", "MNB1", "MNB2"]
    assert load(plain) == ["MND1", "MND2", "MNB1", "MNB2"] and "MNX1" not in plain["device"]
    assert crossed["device"]["MNX1"]["nf"] == 2 and plain["device"]["MNB1"]["nf"] == 4
    # The bleeds take the bleed length, the diode and cross-coupled devices the load length
    assert crossed["device"]["MNB1"]["l"] == 8.0 and crossed["device"]["MNX1"]["l"] == 4.0
    design.check(crossed, "crossed")
    design.check(plain, "plain")


def test_the_design_file_is_the_text_of_its_own_choice():
    # The committed design, read back, gives the same text with the comments it holds
    text = DESIGN.read_text()
    data = design.read_toml(DESIGN)
    header = text.splitlines()[0]
    assert header.startswith("# generated by chavra size")
    assert size.design_text(data, header, size.comments(text)) == text


def own_choice(data):
    device = data["device"]
    return size.Choice(device["MPT"]["nf"], device["MP1"]["nf"], device["MN1"]["nf"], device["MNT"]["nf"],
                       device["MPD1"]["nf"], (device["MND1"]["nf"], device["MNX1"]["nf"], device["MNB1"]["nf"]))


def test_apply_of_its_own_choice_gives_the_design_file():
    # apply takes the cross-coupled pair out and puts it back after the bleeds, which is where the
    # design file has it, so the text written is the file itself, as make check-size needs
    text = DESIGN.read_text()
    data = design.read_toml(DESIGN)
    sized = size.apply(data, AIMS, own_choice(data))
    assert list(sized["device"]) == list(data["device"])
    assert size.design_text(sized, text.splitlines()[0], size.comments(text)) == text


@pytest.fixture(scope="module")
def committed():
    """The sizes of the design file as one candidate, evaluated on the tables."""
    data = design.read_toml(DESIGN)
    device = data["device"]
    choice = own_choice(data)
    assert size.apply(data, AIMS, choice)["device"] == device
    points = predict.read_points(LIMITS)
    corners = [corner for corner in points.corners if corner.name == "tt"]
    corners += [corner for corner in points.corners if corner.name != "tt"]
    return size.evaluate(data, AIMS, choice, corners, TABLES)


def test_the_committed_design_meets_the_aims_of_its_choice(committed):
    # Every aim but the offset aim is met, and the predicted 3 sigma is the one the design notes give
    assert committed.failures == []
    assert 3 * max(committed.sigma) == pytest.approx(7.89, abs=0.01)
    assert math.isfinite(committed.delay_ns) and committed.delay_ns < 485


def test_a_search_that_finds_a_candidate_exits_0(committed, tmp_path, monkeypatch, capsys):
    # The search is replaced by its known result, the committed design, so that the rest of the
    # command runs in a second. The paths are those of make size, which the header names.
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(size, "search", lambda *arguments: (committed, [committed]))
    output = tmp_path / "comparator.toml"
    code = size.main(["specs/comparator.toml", "--design", "design/comparator.toml", "--output", str(output),
                      "--jobs", "1"])
    assert code == 0
    assert output.read_text() == DESIGN.read_text()
    assert f"{output}: 1 candidates" in capsys.readouterr().out


def test_predicted_gm_and_load_current_against_ngspice(committed, tmp_path):
    # The table model's pair gm at the ends and load current at each common mode against the
    # operating points that ngspice gives for the same netlist (chavra check-front), within 3%
    result = frontcheck.run(SPECS, LIMITS, DESIGN, tmp_path / "runs")
    rows = {float(line.split()[0]): [float(value) for value in line.split()[1:5]]
            for line in result.lines if line[:1].isdigit()}
    assert committed.gm[0] * 1e6 == pytest.approx(rows[0.3][0], rel=0.03)
    assert committed.gm[-1] * 1e6 == pytest.approx(rows[0.9][1], rel=0.03)
    for icm, load in zip(AIMS.common_modes, committed.load):
        assert load * 1e9 == pytest.approx(rows[icm][2], rel=0.03)
