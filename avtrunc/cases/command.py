from ..cli import Parser


def main(argv=None):
    parser = Parser(prog="avtrunc cases", description="write the test nets from kit metal data")
    parser.add_argument("--out", default="tests/cases")
    parser.add_argument("--config", default=None)
    args = parser.parse_args(argv)
    from .. import config
    from .generate import write_all
    for spef, spice in write_all(config.load(args.config), args.out):
        print(f"wrote {spef} and {spice}")
    return 0
