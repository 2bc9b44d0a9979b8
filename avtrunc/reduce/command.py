import contextlib
import math
import os
from pathlib import Path

from ..cli import Parser
from ..errors import InputError, locate, net_error
from ..parasitics.network import unescape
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


def sink_loads(spef, net, library, sink_ff, port_ff):
    """Farads at each sink: the Liberty pin capacitance of its *D cell, or the port load."""
    loads = {}
    for sink in net.sinks:
        if _is_port(sink):
            loads[sink] = port_ff * 1e-15
            continue
        if sink_ff is not None:
            loads[sink] = sink_ff * 1e-15
            continue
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
    """PRIMA model of every net, each checked for DC leakage and unstable poles."""
    import numpy

    from ..checks import LEAK_OHMS, ModelCheck, unstable_count
    from . import prima

    from ..parasitics.network import join

    models, report, joined = [], [], set()
    for net in nets:
        if net.name in joined:
            continue
        # a coupled net is reduced once with its aggressors, whose pins stay ports
        net = join(net, nets)
        joined.update(other.name for other in nets if other.driver in net.quiet)
        model = prima.reduce_prima(net, blocks or settings.prima.blocks_for(net.name), settings.prima.deflation)
        # port current with every pin at 1 V, over that of a 1 GΩ leak at 1 V
        leak = float(numpy.max(numpy.abs(prima.admittance(model, 0.0) @ numpy.ones(len(model.ports))))) * LEAK_OHMS
        check = ModelCheck("prima", net.name, "", leak, unstable_count(prima.poles(model)))
        if not check.passes:
            raise net_error(net, f"the PRIMA model fails its checks ({check.reason()}) and is not written")
        models.append(model)
        report.append(f"{net.name}: PRIMA, {model.blocks} blocks, {model.states} reduced nodes, "
                      f"{model.deflated} columns deflated, dc_leak_ratio {leak:.3g}"
                      + (f", aggressor pins {' '.join(net.quiet_pins)} kept as ports" if net.quiet else ""))
    return models, report


def main(argv=None):
    parser = Parser(prog="avtrunc reduce", description="reduce each net of a SPEF file to a pi or PRIMA model")
    parser.add_argument("spef")
    parser.add_argument("--out", required=True,
                        help="file to write: pi SPEF with a Tcl file of the same name beside it, or PRIMA subcircuits")
    parser.add_argument("--method", choices=["pi", "prima"], default="pi")
    parser.add_argument("--blocks", type=int, help="PRIMA blocks of every net (default: [prima] in the configuration)")
    parser.add_argument("--corner", help="configured corner whose Liberty gives the pin loads (default: the first)")
    parser.add_argument("--liberty", help="Liberty file to use instead of the corner's own")
    parser.add_argument("--sink-ff", type=float, help="load of every cell pin sink, fF, instead of its Liberty capacitance")
    parser.add_argument("--port-ff", type=float, help="load of every top-level output port, fF (default: [reduce] port_load_ff)")
    parser.add_argument("--config", help="configuration file (default: config/avtrunc.toml)")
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
    from ..parasitics.spef import read_spef, write_pi_tcl, write_rnet
    from .pi import fit_pi

    settings = config.load(args.config)
    corner = settings.corner(args.corner) if args.corner else settings.corners[0]

    if args.method == "prima":
        from ..parasitics.network import spice_node
        from ..realize.subckt import prima_subckt

        models, report = reduce_prima_nets(read_spef(args.spef), settings, args.blocks)
        text = f"* PRIMA models written by avtrunc reduce from {args.spef}\n" + "".join(
            prima_subckt(model, spice_node(model.net)) for model in models)
        write_files([(out, lambda path: path.write_text(text))])
        print("\n".join(report))
        print(f"wrote {out}")
        return 0

    port_ff = args.port_ff if args.port_ff is not None else settings.reduce["port_load_ff"]
    library = read_library(args.liberty or kit_liberty(corner))

    # everything is read and fitted before the first file is written
    reduced, report = [], []
    for net in read_spef(args.spef):
        if net.couplings:
            # An ideal rail in place of the aggressor's holding cell can make the victim twice as slow.
            raise net_error(net, "is coupled to another net, and avtrunc reduce does not measure the aggressor's "
                                 "holding resistance that its pi needs; reduce it with --method prima")
        cell = driver_cell(args.spef, net, library)
        loads = sink_loads(args.spef, net, library, args.sink_ff, port_ff)
        model = fit_pi(net, loads, cell=cell or net.driver)
        for value, what in ((model.c_near, "C2"), (model.r, "R1"), (model.c_far, "C1")):
            if not (math.isfinite(value) and value >= 0):
                raise net_error(net, f"the fitted pi has {what} = {value:.6g}, which cannot be written")
        reduced.append(model.to_reduced())
        source = f"cell {cell}" if cell else f"port {net.driver}"
        report.append(f"{net.name}: C2 {model.c_near * 1e15:.2f} fF, R1 {model.r:.1f} ohm, "
                      f"C1 {model.c_far * 1e15:.2f} fF, {source}")

    notes = [f"from {args.spef}", f"corner {corner.name}, pin loads from {library.path}"]
    tcl = write_both(out, lambda path: write_rnet(path, reduced, header_lines=notes),
                     lambda path: write_pi_tcl(path, reduced, library.header))
    print("\n".join(report))
    print(f"wrote {out} and {tcl}")
    return 0
