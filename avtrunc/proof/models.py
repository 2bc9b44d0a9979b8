"""The reduced-model kinds that the proof plays back against the full net."""

from ..realize.subckt import pi_subckt
from ..reduce.pi import fit_pi


class PiKind:
    """O'Brien and Savarino pi, fitted again for every set of sink loads."""

    name = "pi"
    refit_per_load = True

    def fit(self, net, sink_loads, cell):
        return fit_pi(net, sink_loads, cell=cell)

    def subckt(self, model, name):
        return pi_subckt(model, name)

    def reduced(self, model, cell):
        return model.to_reduced(cell)


KINDS = {kind.name: kind for kind in (PiKind(),)}
