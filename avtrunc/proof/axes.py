"""avtrunc axes: what the proof measures for the table axes of [grid].

The largest sink slew of each corner is the largest full-net slew at any sink over the grid
points of every driver's proof records at that corner. The heaviest net is the largest wire plus
receiver pins of any case at any corner. liberty.axes turns them into each driver's axes.
"""

import sys
from pathlib import Path

from .. import config as configuration
from .. import kit, liberty
from ..cases.generate import netlist_capacitance
from ..cli import Parser
from ..errors import InputError
from ..liberty.axes import driver_grid
from ..parasitics.network import join
from ..parasitics.spef import read_spef
from ..spice.measure import Thresholds
from .bench import Bench
from .decks import Decks
from .report import largest_sink_slew, read_records

def heaviest_net(cases, pins, cases_dir="tests/cases"):
    """(farads, case, corner) of the largest wire plus receiver pins of any case at any corner.

    cases are the case names and pins {corner: receiver pin capacitance}.
    """
    worst = None
    for name in cases:
        spef = Path(cases_dir) / f"{name}.spef"
        everything = read_spef(spef)
        found = [net for net in everything if net.name == name]
        if not found:
            raise InputError(spef, None, f"no net named {name}")
        net = join(found[0], everything)
        wire = netlist_capacitance(Path(cases_dir) / f"{name}.sp")
        for corner, pin in pins.items():
            whole = wire + len(net.sinks) * pin
            if worst is None or whole > worst[0]:
                worst = (whole, name, corner)
    if worst is None:
        raise ValueError("no case to weigh")
    return worst


def receiver_pin(cfg, corner, folder, cache):
    """The receiver's pin capacitance at a corner, by the proof bench's own measure."""
    header = liberty.read_header()
    thresholds = Thresholds(header.input_rise, header.slew_lower_rise, header.slew_upper_rise)
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "header.sp"
    models.write_text(kit.model_header(corner, cfg.seeds.get("ngspice", 1)))
    netlist = folder / "cells.sp"
    netlist.write_text(kit.cell_subckt(cfg.receiver.cell) + "\n")
    decks = Decks(cfg, cfg.receiver.cell, corner.vdd, models.resolve(), netlist.resolve(), thresholds)
    bench = Bench(cfg, corner, cfg.receiver.cell, decks, folder, kit.kit_root() / kit.SPICEINIT, kit.environment(),
                  root=Path(cache))
    return bench.pin_capacitance()


def main(argv=None):
    parser = Parser(prog="avtrunc axes", description="measure the largest sink slew of each corner and the "
                                                    "heaviest net, for [grid]")
    parser.add_argument("--records", default="build/proof_nine/records", help="folder of make proof's records")
    parser.add_argument("--cases-dir", default="tests/cases")
    parser.add_argument("--dir", default="build/axes", help="run folder of the receiver pin runs")
    parser.add_argument("--cache", default="build")
    parser.add_argument("--config", default=None)
    args = parser.parse_args(argv)

    cfg = configuration.load(args.config)
    rows = read_records(args.records)
    print("[grid.sink_slew_ns]")
    for corner in cfg.corners:
        row = largest_sink_slew(rows, corner.name, args.records)
        print(f"{corner.name} = {float(row['full_slew_ns']):.4g}    # {row['driver']} on {row['net']} at "
              f"{row['slew_ns']} ns, {row['load_pf']} pF, sink {row['sink']}, {row['edge']}")
    pins = {corner.name: receiver_pin(cfg, corner, Path(args.dir) / corner.name, args.cache) for corner in cfg.corners}
    whole, case, corner = heaviest_net([spec.name for spec in cfg.cases], pins, args.cases_dir)
    print(f"heaviest_net_pf = {whole * 1e12:.4g}    # {case} at {corner}, receiver pin "
          f"{pins[corner] * 1e15:.4g} fF")
    print("axes with the configuration as it stands:")
    for driver in cfg.proof["drivers"]:
        for corner in cfg.corners:
            slews, loads = driver_grid(cfg, driver, corner)
            print(f"  {driver} {corner.name}: slews to {slews[-1] * 1e9:.4g} ns ({len(slews)}), "
                  f"loads to {loads[-1] * 1e12:.4g} pF ({len(loads)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
