"""The arc without when of an input that switches the output in several side states: at every grid
point, edge by edge, the delay of the slowest state and, apart from it, the slew of the slowest."""

from dataclasses import dataclass

from .runs import Measured, Transition


@dataclass(frozen=True)
class Slowest:
    """The side states of one input taken together, as the arc that carries no when."""

    cell: str
    pin: str
    output: str
    sense: str                # the states' common sense, or non_unate where they differ
    states: tuple             # the Arcs, one a side state

    when = ""

    @property
    def label(self):
        return f"{self.cell} {self.pin}->{self.output} (slowest of {len(self.states)} side states)"


def slowest_arc(arcs):
    """The Slowest of two or more arcs of one input."""
    arcs = tuple(arcs)
    if len(arcs) < 2:
        raise ValueError("an arc without when is taken over two or more side states")
    if len({(arc.cell, arc.pin, arc.output) for arc in arcs}) != 1:
        raise ValueError(f"the side states {', '.join(arc.label for arc in arcs)} are not of one input")
    senses = {arc.sense for arc in arcs}
    first = arcs[0]
    return Slowest(first.cell, first.pin, first.output, senses.pop() if len(senses) == 1 else "non_unate", arcs)


def _slowest_edge(edges):
    """One output edge over the side states: the largest delay and the largest slew, each on its own,
    and the internal energy of the state whose delay is the largest."""
    by_delay = max(edges, key=lambda edge: edge.delay)
    return Transition(by_delay.delay, max(edge.slew for edge in edges), by_delay.energy, by_delay.rising)


def slowest(measured):
    """{(slew, load): Measured} of the arc without when, from [{(slew, load): Measured}] of each side
    state, which must all hold the same points."""
    if len(measured) < 2:
        raise ValueError("an arc without when is taken over two or more side states")
    points = set(measured[0])
    if any(set(other) != points for other in measured[1:]):
        raise ValueError("the side states of one input were measured at different points")
    found = {}
    for point in measured[0]:
        states = [table[point] for table in measured]
        found[point] = Measured(_slowest_edge([state.rise for state in states]),
                                _slowest_edge([state.fall for state in states]),
                                max(state.window for state in states))
    return found
