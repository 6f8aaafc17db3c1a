import pytest

from chavra import trimcode

PINS = {0: "TRIM0", 1: "TRIM1", 2: "TRIM2", 3: "TRIM3"}


def joined(switches, code, common="TS"):
    """Units whose drain the switches that code turns on join to the common net."""
    group = {}

    def find(net):
        while group.setdefault(net, net) != net:
            net = group[net]
        return net

    for switch in switches:
        bit = int(switch.gate.removeprefix("TRIM"))
        if code >> bit & 1:
            group[find(switch.drain)] = find(switch.source)
    units = {net for switch in switches for net in (switch.drain, switch.source) if net.startswith("U")}
    return sorted(int(net[1:]) for net in units if find(net) == find(common))


@pytest.mark.parametrize("bits", [1, 2, 3, 4])
def test_each_code_joins_its_own_count_of_units(bits):
    switches = trimcode.networks(bits, PINS)
    for code in range(2 ** bits):
        assert joined(switches, code) == list(range(1, code + 1)), code


@pytest.mark.parametrize("bits", [1, 2, 3, 4])
def test_common_net_carries_one_switch_a_bit(bits):
    switches = trimcode.networks(bits, PINS)
    on_common = [switch for switch in switches if "TS" in (switch.drain, switch.source)]
    assert sorted(switch.gate for switch in on_common) == sorted(PINS[bit] for bit in range(bits))


def test_switch_count_of_four_bits():
    assert len(trimcode.networks(4, PINS)) == 32


def test_switch_names_are_unique():
    names = [switch.name for switch in trimcode.networks(4, PINS)]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("bits", [0, -1, 1.5, True, "4"])
def test_bad_bit_count_fails(bits):
    with pytest.raises(ValueError, match="bits"):
        trimcode.networks(bits, PINS)
