from pathlib import Path

from .. import config as configuration
from ..cli import Parser
from . import coupled, generate


def write_all(config, folder="tests/cases"):
    """The cases drawn from metal data. A Magic case is drawn and extracted by its own script."""
    folder = Path(folder)
    if not folder.is_absolute():
        folder = configuration.ROOT / folder
    written = []
    for spec in config.cases:
        if spec.magic:
            continue
        written.append((coupled.write_case if spec.coupled else generate.write_case)(spec, folder))
    return written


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
    for spef, spice in write_all(configuration.load(args.config), args.out or "tests/cases"):
        print(f"wrote {spef} and {spice}")
    return 0
