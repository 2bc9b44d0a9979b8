from ..cli import Parser


def main(argv=None):
    parser = Parser(prog="avtrunc cases", description="write the test nets from kit metal data")
    parser.add_argument("--out", default=None,
                        help="folder to write to (tests/cases, or the netlist's folder with --design)")
    parser.add_argument("--config", default=None)
    parser.add_argument("--design", default=None, metavar="NETLIST",
                        help="write the SPEF of a mapped netlist instead of the configured cases")
    parser.add_argument("--magic", default=None, metavar="SCRATCH",
                        help="draw and extract magic_metal3_wire with Magic in this scratch folder instead")
    args = parser.parse_args(argv)
    if args.magic:
        from .magic import regenerate
        for path in regenerate(args.magic, args.out):
            print(f"wrote {path}")
        return 0
    if args.design:
        from .design import write_design_spef
        print(f"wrote {write_design_spef(args.design, args.out)}")
        return 0
    from .. import config
    from .generate import write_all
    for spef, spice in write_all(config.load(args.config), args.out or "tests/cases"):
        print(f"wrote {spef} and {spice}")
    return 0
