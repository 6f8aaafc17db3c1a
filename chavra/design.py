"""Design file of the comparator: sizes, matched groups and trim, checked before anything is written."""

import math
import tomllib
from pathlib import Path

# Kit devices a design may use, with the smallest drawn sizes their models bin
MODELS = {
    "nfet_01v8_lvt": {"kind": "fet", "w_min": 0.42},
    "pfet_01v8_lvt": {"kind": "fet", "w_min": 0.42},
    "res_high_po": {"kind": "resistor", "widths": (0.35, 0.69, 1.41, 2.85, 5.73), "l_min": 0.5},
}
ROLES = ("signal", "bias", "logic")

# Every transistor, logic included, stays within the lengths that the gm/ID tables cover
FET_L_MIN = 0.35
# First-stage outputs that TRIM4 high may sink the trim current from
TRIM_NODES = ("OUTP", "OUTN")
STAGES_MAX = 10


class DesignError(Exception):
    pass


class Table:
    """A table of the design file whose missing keys name themselves in the error."""

    def __init__(self, data: dict, path: str, source: str):
        self._data = data
        self._path = path
        self._source = source

    def _key(self, name):
        return f"{self._path}.{name}" if self._path else str(name)

    def __getitem__(self, name):
        if name not in self._data:
            raise DesignError(f"{self._source}: key {self._key(name)}: missing")
        return wrap(self._data[name], self._key(name), self._source)

    def __getattr__(self, name):
        if name.startswith("_"):
            raise AttributeError(name)
        return self[name]

    def __contains__(self, name):
        return name in self._data

    def __iter__(self):
        return iter(self._data)

    def items(self):
        return [(name, self[name]) for name in self._data]

    def keys(self):
        return self._data.keys()

    def get(self, name, default=None):
        return self[name] if name in self._data else default


def wrap(value, path, source):
    if isinstance(value, dict):
        return Table(value, path, source)
    if isinstance(value, list):
        return [wrap(item, f"{path}[{index}]", source) for index, item in enumerate(value)]
    return value


def _number(table: dict, key: str, where: str, source: str, integer=False, minimum=None):
    if key not in table:
        raise DesignError(f"{source}: key {where}.{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{source}: key {where}.{key}: {value!r} is not a number")
    if integer and not isinstance(value, int):
        raise DesignError(f"{source}: key {where}.{key}: {value!r} is not a whole number")
    if not math.isfinite(value):
        raise DesignError(f"{source}: key {where}.{key}: {value!r} is not finite")
    if minimum is not None and value < minimum:
        raise DesignError(f"{source}: key {where}.{key}: {value} is under the least allowed, {minimum}")
    return value


def _text(table: dict, key: str, where: str, source: str, choices=None):
    if key not in table:
        raise DesignError(f"{source}: key {where}.{key}: missing")
    value = table[key]
    if not isinstance(value, str):
        raise DesignError(f"{source}: key {where}.{key}: {value!r} is not a string")
    if choices is not None and value not in choices:
        raise DesignError(f"{source}: key {where}.{key}: unknown value {value!r}, expected one of {', '.join(choices)}")
    return value


def check_device(name: str, entry, source: str):
    where = f"device.{name}"
    if not isinstance(entry, dict):
        raise DesignError(f"{source}: key {where}: not a table")
    model = _text(entry, "model", where, source)
    if model not in MODELS:
        raise DesignError(f"{source}: key {where}.model: unknown device {model!r}, the design takes {', '.join(MODELS)}")
    _text(entry, "role", where, source, ROLES)
    rule = MODELS[model]
    width = _number(entry, "w", where, source)
    length = _number(entry, "l", where, source)
    count = _number(entry, "nf", where, source, integer=True, minimum=1)
    if rule["kind"] == "fet":
        if width < rule["w_min"]:
            raise DesignError(f"{source}: key {where}.w: {width} um is under the {model} minimum of {rule['w_min']} um")
        if length < FET_L_MIN:
            raise DesignError(f"{source}: key {where}.l: {length} um is under {FET_L_MIN} um, "
                              f"the shortest length of the gm/ID tables")
    else:
        if width not in rule["widths"]:
            raise DesignError(f"{source}: key {where}.w: {width} um is not a {model} width ({', '.join(map(str, rule['widths']))})")
        if length < rule["l_min"]:
            raise DesignError(f"{source}: key {where}.l: {length} um is under the {model} minimum of {rule['l_min']} um")
    return count


def check(data: dict, source: str):
    top = data.get("comparator")
    if not isinstance(top, dict):
        raise DesignError(f"{source}: key comparator: missing")
    _number(top, "stages", "comparator", source, integer=True, minimum=1)
    if top["stages"] > STAGES_MAX:
        raise DesignError(f"{source}: key comparator.stages: {top['stages']} is over the most allowed, {STAGES_MAX}")

    devices = data.get("device")
    if not isinstance(devices, dict) or not devices:
        raise DesignError(f"{source}: key device: missing")
    for name, entry in devices.items():
        check_device(name, entry, source)

    groups = data.get("match", [])
    if not isinstance(groups, list):
        raise DesignError(f"{source}: key match: not an array of tables")
    for index, group in enumerate(groups):
        where = f"match[{index}]"
        if not isinstance(group, dict):
            raise DesignError(f"{source}: key {where}: not a table")
        _text(group, "name", where, source)
        members = group.get("members")
        if not isinstance(members, list) or not members:
            raise DesignError(f"{source}: key {where}.members: missing or empty")
        for member in members:
            if member not in devices:
                raise DesignError(f"{source}: key {where}.members: {member!r} is not a device of the design")
        _number(group, "rows", where, source, integer=True, minimum=1)
        _number(group, "dummies", where, source, integer=True, minimum=1)

    trim = data.get("trim")
    if not isinstance(trim, dict):
        raise DesignError(f"{source}: key trim: missing")
    unit = _text(trim, "unit", "trim", source)
    if unit not in devices:
        raise DesignError(f"{source}: key trim.unit: {unit!r} is not a device of the design")
    _number(trim, "bits", "trim", source, integer=True, minimum=1)
    _number(trim, "dummies", "trim", source, integer=True, minimum=1)
    _text(trim, "high_sinks", "trim", source, TRIM_NODES)


def read_toml(path: Path, error=None) -> dict:
    """Every input file of the tool is read here, so a bad file is named the same way everywhere."""
    error = error or DesignError
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: file not found") from None
    except OSError as reason:
        raise error(f"{path}: file not readable ({reason.strerror})") from None
    except tomllib.TOMLDecodeError as reason:
        raise error(f"{path}: not readable as TOML ({reason})") from None


def load(path: Path) -> Table:
    source = str(path)
    data = read_toml(path)
    check(data, source)
    data["source"] = source
    return Table(data, "", source)
