import re
import shutil
import subprocess
from pathlib import Path

import pytest

from chavra import benches, design, netlist, ngspice

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "comparator.toml"
UNBALANCED = ROOT / "tests" / "faults" / "noise_unbalanced.patch"

AGREEMENT = 0.15


@pytest.fixture(scope="module")
def decks():
    return benches.render(design.load(DESIGN))


@pytest.fixture(scope="module")
def cells():
    return netlist.render(design.load(DESIGN))


# Start-up chain and kick, removed together so that only leakage can start the reference
STARTUP = ("XMBS1 ", "XMBS2 ", "XMBK ")


def without_startup(text: str) -> str:
    lines = text.splitlines()
    for name in STARTUP:
        assert sum(line.startswith(name) for line in lines) == 1, f"the netlist does not hold exactly one {name.strip()}"
    return "\n".join(line for line in lines if not line.startswith(STARTUP)) + "\n"


def ratio(first_db: float, second_db: float) -> float:
    return 10 ** ((first_db - second_db) / 20)


def figures(log: str) -> dict:
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}


def run(bench: str, cells: str, folder: Path, **corner) -> dict:
    corner = {"vdd": 1.2, "icm": 0.6, **corner}
    return figures(ngspice.run(benches.standalone(bench, cells, **corner), folder))


def test_noise_at_tt(decks, cells, tmp_path):
    found = run(decks["noise"], cells, tmp_path / "noise")
    assert found["vn_uvrms"] > 0
    assert abs(ratio(found["noise_gain_db"], found["ac_gain_db"]) - 1) <= AGREEMENT
    assert abs(ratio(found["noise_gain_db"], found["dc_gain_db"]) - 1) <= AGREEMENT


def test_noise_without_balance_fails(decks, cells, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy" / "build" / "bench" / "noise.spice"
    copy.parent.mkdir(parents=True)
    copy.write_text(decks["noise"])
    applied = subprocess.run(["patch", "--batch", "-p1", "-i", str(UNBALANCED)], cwd=tmp_path / "copy",
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        run(copy.read_text(), cells, tmp_path / "noise")
    log = (tmp_path / "noise" / "run.log").read_text()
    assert re.search(r"^noise: the stage \d+ split is \S+ V at the balance", log, re.MULTILINE)
    assert "vn_uvrms" not in figures(log)


def test_noise_off_the_balance_fails(decks, cells, tmp_path):
    # The noise analysis runs with the input 0.1 V below zero, as a wrong operating point of its own would leave it
    bench = decks["noise"].replace("\nnoise v(", "\nalter vd dc = -0.1\nnoise v(", 1)
    assert bench != decks["noise"]

    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        run(bench, cells, tmp_path / "noise")
    log = (tmp_path / "noise" / "run.log").read_text()
    assert re.search(r"^noise: the noise gain \S+ and the ac gain \S+ differ by more than 15 percent", log, re.MULTILINE)
    assert "vn_uvrms" not in figures(log)


def test_powerup_at_tt(decks, cells, tmp_path):
    assert run(decks["powerup"], cells, tmp_path / "powerup")["started"] == 1


def test_powerup_without_startup_chain(decks, cells, tmp_path):
    # At ff and -20 C leakage does not start the reference within the bench's windows
    cells = without_startup(cells)
    assert not re.search(r"^XMBS[12] |^XMBK ", cells, re.MULTILINE)
    found = run(decks["powerup"], cells, tmp_path / "powerup", process="ff", temp=-20, vdd=1.32)
    assert found["started"] == 0
    assert found["op_idd_low_ua"] > 1


def limits_with_supply(folder: Path, limit_ua: float) -> Path:
    text = (ROOT / "signoff" / "comparator.limits.toml").read_text()
    row = 'name = "supply_current"\nfigure = "dc.idd_ua"\nmax = 12\n'
    assert row in text
    path = folder / "limits.toml"
    path.write_text(text.replace(row, row.replace("max = 12", f"max = {limit_ua}")))
    return path


@pytest.mark.parametrize("limit_ua, started", [(5.2, 1), (5.18, 0)])
def test_powerup_holds_the_supply_to_its_limit(cells, tmp_path, limit_ua, started):
    # At tt the largest settled current is 5.19 uA, with the pins high and the input above the threshold
    decks = benches.render(design.load(DESIGN), limits_with_supply(tmp_path, limit_ua))
    found = run(decks["powerup"], cells, tmp_path / "powerup")
    assert found["started"] == started
    assert 5.18 < max(found["op_idd_low_ua"], found["op_idd_high_ua"]) < 5.2


def test_powerup_without_a_supply_limit_stops(tmp_path):
    text = (ROOT / "signoff" / "comparator.limits.toml").read_text().replace('name = "supply_current"', 'name = "nokit"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(Exception, match="spec.supply_current: missing"):
        benches.render(design.load(DESIGN), path)


# Pins driven at mid-rail or left open, at tt with the input well above the threshold
PINS_DECK = """* trim pins at mid-rail
.lib "{library}" tt
.temp 27
{cells}
XDUT VDD 0 INP INN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL comparator
VDD VDD 0 1.2
VINP INP 0 0.65
VINN INN 0 0.6
VTRIM4 TRIM4 0 0
VTRIM3 TRIM3 0 0
VTRIM2 TRIM2 0 0
VTRIM1 TRIM1 0 0
VTRIM0 TRIM0 0 0
{cal}
.control
set num_threads=1
op
let idd = -i(vdd) * 1e6
echo "idd_low_ua = $&idd"
let level = v(cal)
echo "cal_v = $&level"
alter vtrim4 dc = 0.6
op
let idd = -i(vdd) * 1e6
echo "idd_mid_ua = $&idd"
let level = v(xdut.xtrim.trim4b)
echo "trim4b_v = $&level"
.endc
.end
"""


def pins_run(cells: str, folder: Path, cal: str) -> dict:
    deck = PINS_DECK.format(library=ngspice.model_library(), cells=cells, cal=cal)
    return figures(ngspice.run(deck, folder))


def test_open_cal_is_pulled_low_and_mid_rail_sign_draws_little(cells, tmp_path):
    # The starved inverter limits the crowbar current of TRIM4 at mid-rail to its bias devices' current
    found = pins_run(cells, tmp_path / "open", "")
    assert found["cal_v"] < 0.05
    assert 0 < found["idd_mid_ua"] - found["idd_low_ua"] < 0.1


def test_unstarved_sign_inverter_draws_crowbar(cells, tmp_path):
    # Without the limiters the same mid-rail TRIM4 draws microamps, so the check above can fail
    lines = cells.splitlines()
    starved = [line for line in lines if line.startswith(("XMTIPL ", "XMTINL "))]
    assert len(starved) == 2
    cells = "\n".join(line.replace(" TIP ", " VDD ").replace(" TIN ", " VSS ") if line.startswith(("XMTIP ", "XMTIN ")) else line
                      for line in lines if line not in starved) + "\n"
    found = pins_run(cells, tmp_path / "unstarved", "VCAL CAL 0 0")
    assert found["idd_mid_ua"] - found["idd_low_ua"] > 0.5
