"""Reading of the subcircuits in a rendered SPICE netlist."""

from dataclasses import dataclass, field


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def logical_lines(text: str):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def parse(text: str) -> dict:
    subcircuits = {}
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
            subcircuits[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("."):
            continue
        else:
            if current is None:
                raise NetlistError(f"line {number}: element {words[0]} outside a subcircuit")
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = value
            if not nodes:
                raise NetlistError(f"line {number}: element {words[0]} without nodes")
            current.instances.append(Instance(words[0], nodes[:-1], nodes[-1], parameters))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subcircuits
