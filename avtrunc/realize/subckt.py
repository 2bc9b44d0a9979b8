"""Reduced models written as ngspice subcircuits."""

import numpy

from ..errors import net_error
from ..parasitics.network import port_nodes

UNIT_CAPACITANCE = 1e-12


def _value(number):
    return f"{number:.5e}"


def pin_nodes(model):
    """ngspice nodes of the model's pins, and a namer of its inner nodes."""
    try:
        ports = port_nodes(model.ports)
    except ValueError as error:
        raise net_error(model, str(error)) from None
    return ports, inner_names(ports)


def inner_names(ports):
    """A namer of inner nodes that keeps clear of the pins and of the names it gave before."""
    taken = set(ports)

    def local(base):
        node = base
        while node in taken:
            node += "_"
        taken.add(node)
        return node

    return local


def pi_subckt(model, name):
    ports, local = pin_nodes(model)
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


# Below these fractions an element is round-off and is not written: of the largest entry for an
# element between nodes, of the row's own magnitude for one to ground.
NEGLIGIBLE = 1e-15
ROW_ROUND_OFF = 1e-12


def _exact(number):
    return f"{number:.17g}"


def matrix_elements(letter, matrix, nodes, inverse):
    """Two-terminal elements of a symmetric nodal matrix: one between each pair of nodes with a
    non-zero entry, and one to ground for each non-zero row sum. Values may be negative."""
    size = len(nodes)
    floor = NEGLIGIBLE * float(numpy.max(numpy.abs(matrix))) if matrix.size else 0.0
    lines = []
    count = 0
    for j in range(size):
        for k in range(j + 1, size):
            value = -matrix[j, k]
            if abs(value) > floor:
                count += 1
                lines.append(f"{letter}{count} {nodes[j]} {nodes[k]} {_exact(1 / value if inverse else value)}")
        value = float(numpy.sum(matrix[j, :]))
        if abs(value) > max(floor, ROW_ROUND_OFF * float(numpy.sum(numpy.abs(matrix[j, :])))):
            count += 1
            lines.append(f"{letter}{count} {nodes[j]} 0 {_exact(1 / value if inverse else value)}")
    return lines


def prima_subckt(model, name):
    """A PRIMA model as resistors and capacitors between the pins and the reduced nodes."""
    ports, local = pin_nodes(model)
    nodes = ports + [local(f"q{k + 1}") for k in range(model.states)]
    lines = [f"* net {model.net}: PRIMA model, {model.blocks} blocks, {model.states} reduced nodes",
             f".subckt {name} {' '.join(ports)}"]
    lines += matrix_elements("R", model.G, nodes, inverse=True)
    lines += matrix_elements("C", model.C, nodes, inverse=False)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
