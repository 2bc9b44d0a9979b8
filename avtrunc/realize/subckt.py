"""Reduced models written as ngspice subcircuits."""

from ..errors import net_error
from ..parasitics.network import port_nodes

UNIT_CAPACITANCE = 1e-12


def _value(number):
    return f"{number:.5e}"


def pi_subckt(model, name):
    try:
        ports = port_nodes(model.ports)
    except ValueError as error:
        raise net_error(model, str(error)) from None

    # internal node names must stay clear of the pins
    taken = set(ports)

    def local(base):
        node = base
        while node in taken:
            node += "_"
        taken.add(node)
        return node

    driver = ports[0]
    far = local("pi_far")
    lines = [
        f"* net {model.net}: O'Brien-Savarino pi model with a transfer to each sink",
        f".subckt {name} {' '.join(ports)}",
        f"Cnear {driver} 0 {_value(model.c_near)}",
        f"Rpi {driver} {far} {_value(model.r)}",
        f"Cfar {far} 0 {_value(model.c_far)}",
    ]

    # sink buffers
    for k, (sink, port) in enumerate(zip(model.sinks, ports[1:]), 1):
        transfer = model.transfers[sink]
        if transfer.b1 == 0:
            lines.append(f"Eout{k} {port} 0 {driver} 0 1")
            continue
        source = local(f"t{k}_in")
        held = local(f"t{k}_cap")
        lines.append(f"Ein{k} {source} 0 {driver} 0 1")
        if transfer.b2 > 0:
            middle = local(f"t{k}_mid")
            lines.append(f"Rt{k} {source} {middle} {_value(transfer.b1 / UNIT_CAPACITANCE)}")
            lines.append(f"Lt{k} {middle} {held} {_value(transfer.b2 / UNIT_CAPACITANCE)}")
        else:
            lines.append(f"Rt{k} {source} {held} {_value(transfer.b1 / UNIT_CAPACITANCE)}")
        lines.append(f"Ct{k} {held} 0 {_value(UNIT_CAPACITANCE)}")
        if transfer.a1 > 0:
            # The resistor carries b1·s·V(held), so the zero adds a1/b1 of its voltage.
            zero = local(f"t{k}_zero")
            lines.append(f"Eout{k} {port} {zero} {held} 0 1")
            lines.append(f"Ez{k} {zero} 0 {source} {middle} {_value(transfer.a1 / transfer.b1)}")
        else:
            lines.append(f"Eout{k} {port} 0 {held} 0 1")

    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
