import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
CONFIG = ROOT / "signoff" / "comparator.toml"


def rows(text):
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise ValueError(f"pending line {number}: a row needs a key and a reason")
        if parts[0] in found:
            raise ValueError(f"pending line {number}: {parts[0]} is listed twice")
        found[parts[0]] = parts[1].strip()
    return found


def configuration():
    return tomllib.loads(CONFIG.read_text())


def bench_names():
    return {bench["name"] for bench in configuration().get("bench", [])}


def fault_names():
    return {fault.get("name", Path(fault.get("patch", "")).stem) for fault in configuration().get("fault", [])}


def module_has(module, *names):
    path = ROOT / "chavra" / f"{module}.py"
    if not path.exists():
        return False
    text = path.read_text()
    return all(re.search(rf"^def {name}\(", text, re.MULTILINE) for name in names)


def whole_block_layout():
    for cell in configuration().get("cell", []):
        if cell["name"] == "comparator":
            return bool(cell.get("layout"))
    return False


def plan_feasible():
    result = subprocess.run([sys.executable, "-m", "chavra", "plan", "--feasible"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode in (0, 1), f"chavra plan --feasible could not run: {result.stderr}"
    return result.returncode == 0


def compared(figure):
    """A prediction counts once make test compares it with the sign-off run."""
    from chavra import compare

    test = re.search(r"^test:(.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    return bool(test) and "compare" in test.group(1).split() and figure in compare.FIGURES


def crossings_recorded():
    notes = ROOT / "docs" / "design.md"
    return re.search(r"^## Crossings", notes.read_text(), re.MULTILINE) is not None


# What counts as built for each part of the plan that signoff does not judge
BUILT = {
    "chavra:tables": lambda: any((ROOT / "data" / "gmid").glob("*.gz")),
    "chavra:planner:cascade": lambda: module_has("cascade", "delay_table"),
    "chavra:planner:stages": lambda: module_has("stages", "optimum"),
    "chavra:planner:budget": lambda: module_has("budget", "window"),
    "chavra:planner:trim": lambda: module_has("trim", "plan"),
    "chavra:planner:feasible": plan_feasible,
    "chavra:size": lambda: module_has("size", "propose"),
    "chavra:crossings": crossings_recorded,
    "chavra:predict:gain": lambda: compared("gain"),
    "chavra:predict:delay": lambda: compared("delay"),
    "chavra:predict:offset_sigma": lambda: compared("offset"),
    "chavra:bench:noise": lambda: "noise" in bench_names(),
    "chavra:bench:delay_spread": lambda: "delay" in bench_names(),
    "chavra:mc500": lambda: (re.search(r"^mc500:", (ROOT / "Makefile").read_text(), re.MULTILINE) is not None
                             and (ROOT / "docs" / "offset_mc500.md").exists()),
    "chavra:layout:comparator": whole_block_layout,
    "chavra:layout:rules": lambda: (ROOT / "chavra" / "rules.py").exists(),
    "chavra:views:symbol": lambda: any((ROOT / "views").glob("*.sym")),
    "chavra:views:lef": lambda: any((ROOT / "views").glob("*.lef")),
    "chavra:views:veriloga": lambda: any((ROOT / "views").glob("*.va")),
    "chavra:views:datasheet": lambda: (ROOT / "docs" / "datasheet.md").exists(),
    "chavra:preamp": lambda: (ROOT / "signoff" / "preamp.toml").exists(),
}
for fault in ("table_n_tau", "half_input_w", "trim_sign", "half_trim_unit", "no_guard_ring", "missing_dummy"):
    BUILT[f"chavra:faults:{fault}"] = lambda fault=fault: fault in fault_names()


def test_rows_read():
    assert rows(PENDING.read_text())


@pytest.mark.parametrize("key", sorted(BUILT))
def test_project_row_follows_its_part(key):
    listed = key in rows(PENDING.read_text())
    built = BUILT[key]()
    assert listed != built, f"{key}: {'listed although built' if listed else 'not built and not listed'}"


def test_no_unknown_project_rows():
    unknown = [key for key in rows(PENDING.read_text()) if key.startswith("chavra:") and key not in BUILT]
    assert not unknown


def test_tool_rows_say_why():
    for key, reason in rows(PENDING.read_text()).items():
        if reason.startswith("tool:"):
            assert len(reason) > len("tool:") + 10, f"{key}: a tool row says what was seen"


@pytest.mark.parametrize("text", [
    "comparator:drc\n",
    "comparator:drc   first\ncomparator:drc   again\n",
])
def test_garbled_pending_fails(text):
    with pytest.raises(ValueError):
        rows(text)
