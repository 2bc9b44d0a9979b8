from dataclasses import replace

from avtrunc.parasitics.network import Held, Net
from avtrunc.proof.command import strongest_hold


def held_states(ohms_low, ohms_high):
    """One coupled net in both held states, and the holding resistance of each."""
    net = Net("coupled_metal2_1mm", "drv:Z", ["ld1:A"], quiet={"agg:Z": ["ld2:A"]})
    units = [replace(net, name=f"{net.name}@{state}", held=Held(state, "sg13g2_inv_1", {"agg:Z": ohms}))
             for state, ohms in (("held_low", ohms_low), ("held_high", ohms_high))]
    return units, {unit.name: unit.held.ohms["agg:Z"] for unit in units}


def test_held_low_holds_harder():
    units, holding = held_states(1830.0, 2410.0)
    assert strongest_hold(units, holding).name == "coupled_metal2_1mm@held_low"


def test_held_high_holds_harder():
    units, holding = held_states(2410.0, 1830.0)
    assert strongest_hold(units, holding).name == "coupled_metal2_1mm@held_high"


def test_uncoupled_net_has_no_holding_entry():
    net = Net("ladder_metal1_5mm", "drv:Z", ["ld1:A"])
    _, holding = held_states(1830.0, 2410.0)
    assert strongest_hold([net], holding) is net
