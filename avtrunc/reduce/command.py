import contextlib
import math
import os
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..checks import LEAK_OHMS, ModelCheck, unstable_count
from ..cli import Parser
from ..errors import InputError, locate, net_error
from ..parasitics.network import (Held, aggressors, check_couplings, grounded_couplings, join_aggressors, owners,
                                  unescape, zero_couplings)
from ..parasitics.spef import split_pin


def _positive(parser, option, value):
    if value is not None and not (math.isfinite(value) and value > 0):
        parser.error(f"{option} must be a load above zero in fF, not {value:g}")


def _is_port(pin):
    return split_pin(pin)[0] is None


def _cell_pin(pin):
    """The Liberty pin name of a SPEF INST:PIN."""
    return unescape(split_pin(pin)[1])


def _pin_error(spef, net, pin, message):
    return InputError(spef, net.pin_lines.get(pin) or locate(net.source, net.name)[1], f"net {net.name}: {message}")


def driver_cell(spef, net, library):
    """The cell written as *CELL: the driver's own *D cell, or the port name for a net driven by a port."""
    # OpenSTA 3.1.0 needs a *CELL line in every *R_NET but never looks the name up, and a port
    # has no library cell, so a port-driven net names its port there.
    if _is_port(net.driver):
        return None
    cell = net.cells.get(net.driver)
    if cell is None:
        raise _pin_error(spef, net, net.driver, f"driver pin {net.driver} has no *D cell")
    if cell not in library.cells:
        raise _pin_error(spef, net, net.driver, f"driver cell {cell} is not in {library.path}")
    pin = _cell_pin(net.driver)
    found = library.cells[cell].pins.get(pin)
    if found is None or found.direction not in ("output", "inout"):
        raise _pin_error(spef, net, net.driver, f"driver pin {net.driver} is not an output of {cell} in {library.path}")
    return cell


def sink_pin(spef, net, sink, library):
    """(cell, Liberty pin) of a cell pin sink, checked against the library."""
    cell = net.cells.get(sink)
    if cell is None:
        raise _pin_error(spef, net, sink, f"sink pin {sink} has no *D cell, so its load is unknown "
                                          "(give --sink-ff to load every cell pin alike)")
    if cell not in library.cells:
        raise _pin_error(spef, net, sink, f"sink cell {cell} of {sink} is not in {library.path}")
    pin = _cell_pin(sink)
    found = library.cells[cell].pins.get(pin)
    if found is None or found.direction not in ("input", "inout"):
        raise _pin_error(spef, net, sink, f"sink pin {sink} is not an input of {cell} in {library.path}")
    return cell, pin


def sink_requests(spef, nets, library):
    """Every (cell, pin) that a cell pin sink of the nets is, for measuring them together."""
    return sorted({sink_pin(spef, net, sink, library) for net in nets for sink in net.sinks if not _is_port(sink)})


def sink_loads(spef, net, library, sink_ff, port_ff, measured=None):
    """Farads at each sink: the port load, --sink-ff, the pin's measured load or its Liberty capacitance."""
    loads = {}
    for sink in net.sinks:
        if _is_port(sink):
            loads[sink] = port_ff * 1e-15
            continue
        if sink_ff is not None:
            loads[sink] = sink_ff * 1e-15
            continue
        cell, pin = sink_pin(spef, net, sink, library)
        if measured is not None:
            loads[sink] = measured[cell, pin].capacitance
            continue
        found = library.cells[cell].pins[pin]
        if found.capacitance is None:
            raise _pin_error(spef, net, sink, f"pin {pin} of {cell} has no capacitance in {library.path}")
        loads[sink] = found.capacitance
    return loads


def _made_folders(folder):
    """Create folder and its missing parents; gives the ones made, deepest first."""
    missing = []
    for parent in [folder, *folder.parents]:
        if parent.exists():
            break
        missing.append(parent)
    for parent in reversed(missing):
        parent.mkdir()
    return missing


def write_files(pairs):
    """Write each (target, write) through a temporary name and put them in place together, so
    that a failure keeps the old files."""
    for target, _ in pairs:
        if target.is_dir():
            raise InputError(target, None, "cannot write the reduced nets over a folder")
    made, temporary = [], []
    try:
        made = _made_folders(pairs[0][0].parent)
        for target, write in pairs:
            name = target.with_name(f".{target.name}.{os.getpid()}.tmp")
            temporary.append(name)
            write(name)
        for name, (target, _) in zip(temporary, pairs):
            os.replace(name, target)
        temporary = []
    except OSError as error:
        for name in temporary:
            with contextlib.suppress(OSError):
                name.unlink()
        for folder in made:
            with contextlib.suppress(OSError):
                folder.rmdir()
        reason = error.strerror or str(error)
        raise InputError(pairs[0][0], None, f"cannot write the reduced nets ({reason})") from None


def write_both(out, write_spef, write_tcl):
    """The pi SPEF and the Tcl file beside it."""
    tcl = out.with_suffix(".tcl")
    write_files([(out, write_spef), (tcl, write_tcl)])
    return tcl


def reduce_prima_nets(nets, settings, blocks):
    """PRIMA model of every net, each checked for DC leakage and unstable poles.

    A coupled net is reduced once with the nets it couples to that no earlier model holds, and
    their pins stay ports. Couplings to nets already written, to a third net and to a net that
    the file does not hold are taken to ground.
    """
    import numpy

    from . import prima

    models, report, grounded = [], [], 0
    owner = owners(nets)
    taken = set()
    for victim in nets:
        if victim.name in taken:
            continue
        found = [net for net in aggressors(victim, owner) if net.name not in taken]
        net = join_aggressors(victim, found)
        taken.update([victim.name, *(other.name for other in found)])
        grounded += grounded_couplings(net)
        model = prima.reduce_prima(net, blocks or settings.prima.blocks_for(net.name), settings.prima.deflation)

        # port current with every pin at 1 V, over that of a 1 GΩ leak at 1 V
        leak = float(numpy.max(numpy.abs(prima.admittance(model, 0.0) @ numpy.ones(len(model.ports))))) * LEAK_OHMS
        check = ModelCheck("prima", net.name, "", leak, unstable_count(prima.poles(model)))
        if not check.passes:
            raise net_error(net, f"the PRIMA model fails its checks ({check.reason()}) and is not written")
        models.append((model, 1 + len(found)))
        report.append(f"{net.name}: PRIMA, {model.blocks} blocks, {model.states} reduced nodes, "
                      f"{model.deflated} columns deflated, dc_leak_ratio {leak:.3g}"
                      + (f", aggressor pins {' '.join(net.quiet_pins)} kept as ports" if net.quiet else ""))
    count = sum(size for _, size in models)
    summary = (f"summary: {count} nets reduced in {len(models)} PRIMA models "
               f"({count - len(models)} of them as aggressors kept with their victim), {grounded} couplings grounded")
    return [model for model, _ in models], report, summary


# reasons to pass a coupled net through
SHARE = "share"
PORT = "port"


@dataclass
class Plan:
    """What reduce writes for one net: a pi, or the net itself with the reason."""

    net: object
    passed: str = ""                  # reason the net is passed through, or "" for a pi
    aggressors: list = field(default_factory=list)


def plan_nets(spef, nets, library, max_share):
    """A pi for every uncoupled net and every coupled net held within the share limit.

    Any other coupled net is passed through, as is a net with an aggressor driven by a top-level
    port, since no cell holds that aggressor.
    """
    owner = owners(nets)
    plans = []
    for net in nets:
        if not net.couplings:
            plans.append(Plan(net))
            continue
        if net.coupling_share() > max_share:
            plans.append(Plan(net, SHARE))
            continue
        found = aggressors(net, owner)
        if any(driver_cell(spef, aggressor, library) is None for aggressor in found):
            plans.append(Plan(net, PORT))
            continue
        plans.append(Plan(net, "", found))
    return plans


def held_net(spef, plan, holds, library, sink_ff, port_ff, measured=None):
    """The victim joined with its aggressors, each held through its own cell's lower resistance."""
    from ..liberty.holding import lower_hold

    joined = join_aggressors(plan.net, plan.aggressors)
    ohms = {aggressor.driver: lower_hold(holds[aggressor.cells[aggressor.driver], _cell_pin(aggressor.driver)]).ohms
            for aggressor in plan.aggressors}
    loads = {}
    for aggressor in plan.aggressors:
        loads.update(sink_loads(spef, aggressor, library, sink_ff, port_ff, measured))
    return replace(joined, held=Held("lower_resistance", "", ohms)), loads


def main(argv=None):
    parser = Parser(prog="avtrunc reduce", description="reduce each net of a SPEF file to a pi or PRIMA model")
    parser.add_argument("spef")
    parser.add_argument("--out", required=True,
                        help="file to write: pi SPEF with a Tcl file of the same name beside it, or PRIMA subcircuits")
    parser.add_argument("--method", choices=["pi", "prima"], default="pi")
    parser.add_argument("--blocks", type=int, help="PRIMA blocks of every net (default: [prima] in the configuration)")
    parser.add_argument("--corner", help="configured corner of the pin loads and holding runs (default: the first); "
                        "at a corner the kit has no Liberty for, each sink pin's load is measured in ngspice")
    parser.add_argument("--liberty", help="Liberty file to use instead of the corner's own")
    parser.add_argument("--sink-ff", type=float, help="load of every cell pin sink, fF, instead of its Liberty capacitance")
    parser.add_argument("--port-ff", type=float, help="load of every top-level output port, fF (default: [reduce] port_load_ff)")
    parser.add_argument("--config", help="configuration file (default: config/avtrunc.toml)")
    parser.add_argument("--cache", default="build", help="folder whose cache/ holds the ngspice results (default: build)")
    args = parser.parse_args(argv)
    _positive(parser, "--sink-ff", args.sink_ff)
    _positive(parser, "--port-ff", args.port_ff)
    if args.blocks is not None and args.blocks < 1:
        parser.error(f"--blocks must be 1 or more, not {args.blocks}")
    if args.blocks is not None and args.method != "prima":
        parser.error("--blocks is for --method prima")
    out = Path(args.out)
    if out.suffix == ".tcl":
        parser.error("--out names the SPEF file, and the Tcl file goes beside it, so it cannot end in .tcl")

    from .. import config
    from ..liberty import kit_liberty, read_library
    from ..liberty.library import function_corner
    from ..parasitics.spef import read_spef, write_pi_tcl, write_rnet
    from .pi import fit_pi

    settings = config.load(args.config)
    corner = settings.corner(args.corner) if args.corner else settings.corners[0]
    nets = read_spef(args.spef)
    check_couplings(nets)
    dropped, only_zero = zero_couplings(nets)
    zeros = f", {dropped} zero couplings dropped as read ({only_zero} nets had no other)"

    if args.method == "prima":
        from ..parasitics.network import spice_node
        from ..realize.subckt import prima_subckt

        models, report, summary = reduce_prima_nets(nets, settings, args.blocks)
        text = f"* PRIMA models written by avtrunc reduce from {args.spef}\n" + "".join(
            prima_subckt(model, spice_node(model.net)) for model in models)
        write_files([(out, lambda path: path.write_text(text))])
        print("\n".join(report))
        print(summary + zeros)
        print(f"wrote {out}")
        return 0

    port_ff = args.port_ff if args.port_ff is not None else settings.reduce["port_load_ff"]
    max_share = settings.reduce["coupled_pi_max_share"]
    # at a corner without a kit Liberty the cell functions come from the first corner with one,
    # and each sink pin's load is measured at the corner itself
    measure = not args.liberty and not corner.liberty
    library = read_library(args.liberty or kit_liberty(function_corner(settings) if measure else corner))
    plans = plan_nets(args.spef, nets, library, max_share)

    measured, pin_requests = None, []
    if measure and args.sink_ff is None:
        from ..liberty.pins import measure_pins

        written = [plan.net for plan in plans if not plan.passed]
        written += [aggressor for plan in plans for aggressor in plan.aggressors]
        pin_requests = sink_requests(args.spef, written, library)
        measured = measure_pins(pin_requests, corner, library, settings, root=args.cache)

    # holding resistance of every aggressor's driver, measured once a cell pin
    hold_requests = sorted({(aggressor.cells[aggressor.driver], _cell_pin(aggressor.driver))
                            for plan in plans for aggressor in plan.aggressors})
    holds = {}
    if hold_requests:
        from ..liberty.holding import measure_holds

        holds = measure_holds(hold_requests, corner, library, root=args.cache, seed=settings.seeds.get("ngspice", 1))

    # everything is read and fitted before the first file is written
    reduced, detailed, report = [], [], []
    grounded = 0
    for plan in plans:
        net = plan.net
        if plan.passed:
            detailed.append(net)
            why = (f"coupling share {net.coupling_share():.3f} above {max_share:g}" if plan.passed == SHARE
                   else "an aggressor is driven by a top-level port")
            report.append(f"{net.name}: passed through as its *D_NET, {why}")
            continue
        cell = driver_cell(args.spef, net, library)
        loads = sink_loads(args.spef, net, library, args.sink_ff, port_ff, measured)
        if plan.aggressors:
            net, aggressor_loads = held_net(args.spef, plan, holds, library, args.sink_ff, port_ff, measured)
            loads.update(aggressor_loads)
            grounded += grounded_couplings(net)
        model = fit_pi(net, loads, cell=cell or net.driver)
        for value, what in ((model.c_near, "C2"), (model.r, "R1"), (model.c_far, "C1")):
            if not (math.isfinite(value) and value >= 0):
                raise net_error(net, f"the fitted pi has {what} = {value:.6g}, which cannot be written")
        reduced.append(model.to_reduced())
        source = f"cell {cell}" if cell else f"port {net.driver}"
        held = ""
        if plan.aggressors:
            held = ", held " + " ".join(f"{pin} {ohms:.1f} ohm" for pin, ohms in net.held.ohms.items())
        report.append(f"{net.name}: C2 {model.c_near * 1e15:.2f} fF, R1 {model.r:.1f} ohm, "
                      f"C1 {model.c_far * 1e15:.2f} fF, {source}{held}")

    held_pi = sum(1 for plan in plans if plan.aggressors)
    held_aggressors = len({aggressor.name for plan in plans for aggressor in plan.aggressors})
    by_share = sum(1 for plan in plans if plan.passed == SHARE)
    by_port = sum(1 for plan in plans if plan.passed == PORT)
    summary = (f"summary: {len(reduced)} nets reduced ({len(reduced) - held_pi} uncoupled, {held_pi} held), "
               f"{len(detailed)} passed through ({by_share} with coupling share above {max_share:g}, {by_port} with a "
               f"port-driven aggressor), {held_aggressors} aggressors held by a measured resistance, "
               f"{grounded} couplings grounded{zeros}")

    if measured is not None:
        loads_from = f"pin loads of {len(pin_requests)} cell pins measured in ngspice, cell functions from {library.path}"
    elif args.sink_ff is not None:
        loads_from = f"every cell pin loaded with {args.sink_ff:g} fF, cell functions from {library.path}"
    else:
        loads_from = f"pin loads from {library.path}"
    notes = [f"from {args.spef}", f"corner {corner.name}, {loads_from}",
             f"{len(detailed)} coupled nets passed through as *D_NET"]
    tcl = write_both(out, lambda path: write_rnet(path, reduced, header_lines=notes, detailed=detailed),
                     lambda path: write_pi_tcl(path, reduced, library.header))
    print("\n".join(report))
    if measured is not None:
        print(f"sink pin capacitance of {len(pin_requests)} cell pins at {corner.name} by charge over swing: "
              f"{measured.simulated} ngspice runs, {measured.cached} from the cache")
    if hold_requests:
        print(f"holding resistance of {len(hold_requests)} cell pins at {corner.name}: "
              f"{holds.simulated} ngspice runs, {holds.cached} from the cache")
    print(summary)
    print(f"wrote {out} and {tcl}")
    return 0
