from pathlib import Path

from ..cli import Parser


def main(argv=None):
    parser = Parser(prog="avtrunc reduce", description="reduce each net of a SPEF file to a pi model")
    parser.add_argument("spef")
    parser.add_argument("--cell", required=True, help="driver cell, written as *CELL")
    parser.add_argument("--sink-ff", type=float, required=True, help="receiver pin capacitance at each sink, fF")
    parser.add_argument("--out", required=True, help="SPEF to write; a Tcl file of the same name goes beside it")
    args = parser.parse_args(argv)
    from ..parasitics.spef import read_spef, write_pi_tcl, write_rnet
    from .pi import fit_pi
    reduced = []
    for net in read_spef(args.spef):
        model = fit_pi(net, {pin: args.sink_ff * 1e-15 for pin in net.sinks}, cell=args.cell)
        reduced.append(model.to_reduced(args.cell))
        print(f"{net.name}: C2 {model.c_near * 1e15:.2f} fF, R1 {model.r:.1f} ohm, C1 {model.c_far * 1e15:.2f} fF")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_rnet(out, reduced)
    write_pi_tcl(out.with_suffix(".tcl"), reduced)
    print(f"wrote {out} and {out.with_suffix('.tcl')}")
    return 0
