"""Thermometer decoding of the trim magnitude, drawn as NMOS pass networks from the unit sinks.

Unit k conducts while the magnitude code is at least k. That condition only ever needs a bit set,
never clear, so series and parallel switches on the bits give it with no logic gate, no inverter
and no static current.
"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Switch:
    name: str
    drain: str
    gate: str
    source: str


def networks(bits: int, pins: dict, unit_net: str = "U", common: str = "TS") -> list[Switch]:
    """Every switch of the 2^bits - 1 unit networks, from the units' drains to the common net.

    Units that need the same bit in series share that switch. A unit that needs the bit in
    parallel instead reaches the far side of the shared switch through a switch of its own on the
    same bit, which conducts exactly when the bit is set, so the common net carries only one
    switch per bit and the code-zero load on the first stage stays that of the binary array.
    """
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits: {bits!r} is not a whole number of at least 1")
    found = []
    inner = iter(range(2 ** bits))

    def add(drain, bit, source):
        found.append(Switch(f"MTS{len(found)}", drain, pins[bit], source))

    def grow(node, bit, units):
        # units maps each unit to the code it still needs from bits bit..0
        if not units or bit < 0:
            return
        weight = 2 ** bit
        high = {unit: rest - weight for unit, rest in units.items() if rest >= weight}
        low = {unit: rest for unit, rest in units.items() if rest < weight}
        if high:
            landed = [unit for unit, rest in high.items() if rest == 0]
            far = f"{unit_net}{landed[0]}" if landed else f"{common}_N{next(inner)}"
            add(far, bit, node)
            grow(far, bit - 1, {unit: rest for unit, rest in high.items() if rest > 0})
        else:
            far = node
        for unit in low:
            add(f"{unit_net}{unit}", bit, far)
        grow(node, bit - 1, low)

    grow(common, bits - 1, {unit: unit for unit in range(1, 2 ** bits)})
    return found
