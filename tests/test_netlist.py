import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from chavra import design, layout, netlist, ngspice, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "design"
DEFAULT = ROOT / "design" / "comparator.toml"

KIT_DEVICES = {f"sky130_fd_pr__{model}" for model in design.MODELS}
COMPARATOR_PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "CAL"]
UNITS = [f"U{unit}" for unit in range(1, 16)]
FRONT_PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "TP", "TN", "VBN", "VTRIM", *UNITS, "H"]


def run_chavra(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "chavra", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True,
    )


@pytest.fixture(scope="module")
def rendered():
    return spice.parse(netlist.render(design.load(DEFAULT)))


def test_port_order(rendered):
    assert rendered["comparator"].ports == COMPARATOR_PORTS
    assert rendered["comparator_front"].ports == FRONT_PORTS


def test_kit_devices_only(rendered):
    for cell in rendered.values():
        for instance in cell.instances:
            assert instance.name[0].upper() == "X", f"{cell.name}: {instance.name} is not a subcircuit instance"
            assert instance.model in KIT_DEVICES or instance.model in rendered, (
                f"{cell.name}: {instance.name} uses {instance.model}, neither a kit device nor a cell of the netlist")


# Instances whose design entry has another name; every other instance is named after its entry
SIZED_BY = {
    ("comparator_bias", "MBS1"): "MBS", ("comparator_bias", "MBS2"): "MBS",
    ("comparator_trim", "MTSH"): "MTS",
    ("comparator_trim", "MTG1"): "MTG", ("comparator_trim", "MTG2"): "MTG",
    ("comparator_trim", "MTGH1"): "MTG", ("comparator_trim", "MTGH2"): "MTG",
    ("comparator_stage", "MT"): "MST",
    ("comparator_stage", "MP1"): "MSP", ("comparator_stage", "MP2"): "MSP",
    ("comparator_stage", "MD1"): "MSD", ("comparator_stage", "MD2"): "MSD",
    ("comparator_stage", "MB1"): "MSB", ("comparator_stage", "MB2"): "MSB",
    ("comparator_output", "MOP1"): "MOP", ("comparator_output", "MOP2"): "MOP",
    ("comparator_output", "MOL1"): "MOL", ("comparator_output", "MOL2"): "MOL",
    ("comparator_clamp", "MCL1"): "MCL", ("comparator_clamp", "MCL2"): "MCL",
    ("comparator_bias", "MBPNO"): "MBPN", ("comparator_bias", "MBNNO"): "MBNN",
}


def design_entry(cell, instance):
    name = instance.name[1:]
    if (cell, name) in SIZED_BY:
        return SIZED_BY[cell, name]
    if instance.model.startswith("sky130_fd_pr__res_"):
        return name.rsplit("_", 1)[0]
    # Trim units and the two units of the half sink, and the switches of the unit networks
    if cell == "comparator_front" and re.fullmatch(r"MT(\d+|HA|HB)", name):
        return "MT"
    if cell == "comparator_trim" and re.fullmatch(r"MTS\d+", name):
        return "MTS"
    return name


def test_every_instance_has_its_own_size(rendered):
    devices = tomllib.loads(DEFAULT.read_text())["device"]
    used = set()
    for cell in rendered.values():
        for instance in cell.instances:
            if not instance.model.startswith("sky130_fd_pr__"):
                continue
            key = design_entry(cell.name, instance)
            assert key in devices, f"{cell.name}: {instance.name} has no design entry {key}"
            entry = devices[key]
            used.add(key)
            where = f"{cell.name}: {instance.name} against device.{key}"
            assert instance.model == f"sky130_fd_pr__{entry['model']}", where
            assert float(instance.parameters["w"]) == entry["w"], where
            assert float(instance.parameters["l"]) == entry["l"], where
            if entry["model"].endswith("fet_01v8_lvt"):
                assert int(instance.parameters["m"]) == entry["nf"], where
    assert used == set(devices), f"design entries with no instance: {sorted(set(devices) - used)}"


def test_junction_of_one_finger():
    # W = 5 um: 5 x 0.29 = 1.45 um2 and 2 x (5 + 0.29) = 10.58 um
    assert layout.junction(5.0) == layout.Junction(1.45, 10.58)
    assert layout.junction(1.0) == layout.Junction(0.29, 2.58)


def test_every_transistor_has_its_junctions(rendered):
    # Values of one finger, which m multiplies with the rest of the finger
    for cell in rendered.values():
        for instance in cell.instances:
            if instance.model.endswith("fet_01v8_lvt"):
                side = layout.junction(float(instance.parameters["w"]))
                found = [float(instance.parameters[key]) for key in ("ad", "as", "pd", "ps")]
                assert found == [side.area, side.area, side.perimeter, side.perimeter], f"{cell.name}: {instance.name}"


JUNCTION_DECK = """\
* one MP1 finger as the netlist renders it, without its junctions, with them, and two by m
.lib "{library}" tt
VS S 0 1.2
VG G 0 0.6
VD D 0 0.6
XBARE D G S S {bare} m=1 mult=1
XONE D G S S {finger} m=1 mult=1
XTWO D G S S {finger} m=2 mult=2
.control
op
{prints}
.endc
.end
"""


def test_junctions_reach_the_model(tmp_path):
    # The kit's scale option reads ad in um2 and pd in um, and ngspice reports them in m2 and m.
    # With VS at the body, capbs is the source junction at zero bias.
    line = next(line for line in netlist.render(design.load(DEFAULT)).splitlines() if line.startswith("XMP1 "))
    words = line.split()[5:]
    finger = " ".join(word for word in words if not word.startswith(("m=", "mult=")))
    bare = " ".join(word for word in words if word.split("=")[0] in ("sky130_fd_pr__pfet_01v8_lvt", "W", "L"))
    probe = "@m.x{}.msky130_fd_pr__pfet_01v8_lvt[{}]"
    names = [("bare", "capbs"), ("one", "capbs"), ("two", "capbs"), ("one", "ad"), ("one", "pd")]
    prints = "\n".join(f"print {probe.format(*name)}" for name in names)
    log = ngspice.run(JUNCTION_DECK.format(library=ngspice.model_library(), bare=bare, finger=finger, prints=prints),
                      tmp_path)
    found = {name: float(re.search(re.escape(probe.format(*name)) + r" = (\S+)", log).group(1)) for name in names}
    assert found["one", "ad"] == pytest.approx(1.45e-12)
    assert found["one", "pd"] == pytest.approx(10.58e-6)
    # About 1.6 fF a finger. Read as m2 the same ad would add twelve orders more, and written in m2 nothing.
    added = found["one", "capbs"] - found["bare", "capbs"]
    assert 1e-15 < added < 3e-15
    assert found["two", "capbs"] == pytest.approx(2 * found["one", "capbs"])


def test_resistor_segments_follow_nf(rendered):
    devices = tomllib.loads(DEFAULT.read_text())["device"]
    bias = rendered["comparator_bias"]
    for name in ("RB", "RC"):
        segments = [instance for instance in bias.instances if instance.name.startswith(f"X{name}_")]
        assert len(segments) == devices[name]["nf"]


def test_every_transistor_within_the_tables(rendered):
    for cell in rendered.values():
        for instance in cell.instances:
            if instance.model.endswith("fet_01v8_lvt"):
                assert float(instance.parameters["l"]) >= design.FET_L_MIN, f"{cell.name}: {instance.name}"


def test_shortest_length_is_the_tables():
    from chavra import tables

    assert tables.LENGTHS[0] == design.FET_L_MIN


def test_trim_array_counts(rendered):
    front = rendered["comparator_front"]
    units = {instance.nets[0] for instance in front.instances if instance.nets[1] == "VTRIM"}
    assert units == set(UNITS) | {"H", "HM"}


def switched_on(cell, levels: dict) -> dict:
    """Nets joined by the switches of a cell whose gates are high, as a net to group map."""
    group = {}

    def find(net):
        while group.setdefault(net, net) != net:
            net = group[net]
        return net

    switches = [instance for instance in cell.instances if instance.name.startswith(("XMTS", "XMTG"))]
    assert all(instance.model.endswith("nfet_01v8_lvt") for instance in switches)
    for instance in switches:
        drain, gate, source, _ = instance.nets
        if levels.get(gate):
            group[find(drain)] = find(source)
    return find


@pytest.mark.parametrize("code", range(-15, 16))
@pytest.mark.parametrize("cal", [0, 1])
def test_each_code_joins_that_many_units(rendered, code, cal):
    # Every gate of the switch networks is a pin or the sign inverter's output
    trim = rendered["comparator_trim"]
    levels = {"TRIM4": code > 0, "TRIM4B": code <= 0, "CAL": bool(cal)}
    levels.update({f"TRIM{bit}": bool(abs(code) >> bit & 1) for bit in range(4)})
    find = switched_on(trim, levels)
    raised = "OUTP" if code > 0 else "OUTN"
    lowered = "OUTN" if code > 0 else "OUTP"
    joined = [unit for unit in UNITS if find(unit) == find(raised)]
    assert joined == UNITS[:abs(code)]
    assert not any(find(unit) == find(lowered) for unit in UNITS)
    assert (find("H") == find(lowered)) == bool(cal)
    assert find("H") != find(raised)


def test_trim_sign_follows_the_design(tmp_path):
    data = DEFAULT.read_text().replace('high_sinks = "OUTP"', 'high_sinks = "OUTN"')
    assert 'high_sinks = "OUTN"' in data
    path = tmp_path / "comparator.toml"
    path.write_text(data)
    trim = spice.parse(netlist.render(design.load(path)))["comparator_trim"]
    find = switched_on(trim, {"TRIM4": True, "TRIM3": True, "CAL": True})
    assert find("U1") == find("OUTN")
    assert find("H") == find("OUTP")


def test_netlist_command_writes(tmp_path):
    output = tmp_path / "comparator.spice"
    result = run_chavra("netlist", DEFAULT, "-o", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == netlist.render(design.load(DEFAULT))


@pytest.mark.parametrize("case, key, reason", [
    ("missing_l.toml", "device.MN1.l", "missing"),
    ("garbled_l.toml", "device.MN1.l", "is not a number"),
    ("short_l.toml", "device.MN1.l", "under 0.35 um, the shortest length of the gm/ID tables"),
    ("nokit.toml", "device.MN1.model", "unknown device 'nokit'"),
    ("fraction_nf.toml", "device.MN1.nf", "not a whole number"),
    ("logic_l.toml", "device.MS0.l", "under 0.35 um, the shortest length of the gm/ID tables"),
    ("not_toml.toml", None, "not readable as TOML"),
])
def test_bad_design_stops(tmp_path, case, key, reason):
    output = tmp_path / "comparator.spice"
    result = run_chavra("netlist", CASES / case, "-o", output)
    assert result.returncode == 2
    assert str(CASES / case) in result.stderr
    if key:
        assert f"key {key}:" in result.stderr
    assert reason in result.stderr
    assert not output.exists()


def test_missing_file_stops(tmp_path):
    output = tmp_path / "comparator.spice"
    result = run_chavra("netlist", tmp_path / "absent.toml", "-o", output)
    assert result.returncode == 2
    assert "absent.toml: file not found" in result.stderr
    assert not output.exists()


def test_device_the_template_needs(tmp_path):
    text = DEFAULT.read_text()
    start = text.index("[device.MNB1]")
    end = text.index("[device.MNB2]")
    case = tmp_path / "no_bleed.toml"
    case.write_text((text[:start] + text[end:]).replace('"MNB1", ', ""))
    output = tmp_path / "comparator.spice"
    result = run_chavra("netlist", case, "-o", output)
    assert result.returncode == 2
    assert "key device.MNB1: missing" in result.stderr
    assert not output.exists()


def test_signal_length_limit_itself(tmp_path):
    text = (CASES / "short_l.toml").read_text().replace("l = 0.34", "l = 0.35")
    case = tmp_path / "limit_l.toml"
    case.write_text(text)
    data = tomllib.loads(text)
    design.check_device("MN1", data["device"]["MN1"], str(case))


def test_bias_resistor(rendered):
    resistors = [instance for instance in rendered["comparator_bias"].instances if "res_" in instance.model]
    assert resistors
    assert {instance.model for instance in resistors} == {"sky130_fd_pr__res_high_po"}


def test_stage_count_follows_the_design(tmp_path):
    text = DEFAULT.read_text().replace("stages = 3", "stages = 4", 1)
    case = tmp_path / "four_stages.toml"
    case.write_text(text)
    chosen = spice.parse(netlist.render(design.load(case)))
    stages = [instance for instance in chosen["comparator"].instances if instance.model == "comparator_stage"]
    assert len(stages) == 3
