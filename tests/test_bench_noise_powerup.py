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
    assert found["op_idd_ua"] > 1
