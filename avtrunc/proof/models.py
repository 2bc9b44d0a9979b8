"""The reduced-model kinds that the proof plays back against the full net."""

from dataclasses import replace

from ..parasitics.network import base_name, spice_node
from ..parasitics.spef import write_pi_tcl, write_rnet
from ..realize.subckt import pi_subckt, prima_subckt
from ..reduce import prima
from ..reduce.pi import fit_pi, pi_poles


class PiKind:
    """O'Brien and Savarino pi, fitted again for every set of sink loads."""

    name = "pi"
    refit_per_load = True

    def __init__(self, cfg=None):
        self.cfg = cfg

    def fit(self, net, sink_loads, cell):
        return fit_pi(net, sink_loads, cell=cell)

    def subckt(self, model, name):
        return pi_subckt(model, name)

    def poles(self, model):
        return pi_poles(model)

    def held_ports(self, model):
        # the sinks are outputs of the model's own controlled sources
        return [model.driver]

    def write(self, folder, models, cell, header):
        reduced = [replace(model.to_reduced(cell), name=base_name(model.net)) for model in models]
        write_rnet(folder / "pi.spef", reduced)
        write_pi_tcl(folder / "pi.tcl", reduced, header)


class PrimaKind:
    """PRIMA with the pins kept as nodes. The receivers load the pins from outside, so one
    reduction of a net serves every load."""

    name = "prima"
    refit_per_load = False

    def __init__(self, cfg=None):
        self.cfg = cfg
        self.reduced = {}

    def fit(self, net, sink_loads, cell):
        # The held states of a coupled net share one reduction, since the aggressor's cell sits
        # outside the model.
        key = net.base, cell
        if key not in self.reduced:
            settings = self.cfg.prima
            self.reduced[key] = prima.reduce_prima(net, settings.blocks_for(net.base), settings.deflation, cell=cell)
        return replace(self.reduced[key], net=net.name)

    def subckt(self, model, name):
        return prima_subckt(model, name)

    def poles(self, model):
        return prima.poles(model)

    def held_ports(self, model):
        return list(model.ports)

    def write(self, folder, models, cell, header):
        text = "".join(prima_subckt(model, f"{spice_node(base_name(model.net))}_prima") for model in models)
        (folder / "prima.sp").write_text(f"* PRIMA models written by avtrunc prove behind {cell}\n" + text)


NAMES = ("pi", "prima")
KINDS = {"pi": PiKind, "prima": PrimaKind}


def kinds(cfg, names):
    """Kinds of the given names, bound to the configuration."""
    return [KINDS[name](cfg) for name in names]
