"""How far the doubled-length fault moves sg13g2_inv_1's tables: the kit netlist against a copy
whose NMOS XN0 is twice as long, at the first, a middle and the last grid point of each corner."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from avtrunc import config, kit  # noqa: E402
from avtrunc.characterize.cells import load_cell  # noqa: E402
from avtrunc.characterize.command import thresholds  # noqa: E402
from avtrunc.characterize.grid import library_grid  # noqa: E402
from avtrunc.characterize.runs import Runs, arc_leakage  # noqa: E402

CELL = "sg13g2_inv_1"


def doubled(text):
    """The netlist with XN0 at twice the kit's 130 nm; anything else is an error."""
    changed, count = re.subn(r"^(XN0 .* )l=130\.00n ", r"\1l=260.00n ", text, flags=re.M)
    if count != 1:
        raise SystemExit("doubled_length: XN0 with l=130.00n not found once in the copy")
    return changed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default="build/doubled_length")
    args = parser.parse_args()

    cfg = config.load()
    _, levels = thresholds()
    folder = Path(args.dir)
    kit_copy = load_cell(CELL, folder / "kit")
    damaged = folder / "damaged" / f"{CELL}.sp"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_text(doubled(kit_copy.netlist.read_text()))
    cells = {"kit": kit_copy, "doubled": load_cell(CELL, damaged.parent)}
    if cells["doubled"].kit_netlist:
        raise SystemExit("doubled_length: the damaged copy still equals the kit's netlist")

    print("| corner | point | fall delay | fall slew | rise delay | rise slew |")
    print("|---|---|---|---|---|---|")
    for corner in cfg.corners:
        found = {}
        for name, cell in cells.items():
            arc = cell.arcs()[0]
            slews, loads = library_grid(cfg, arc, corner)
            points = [(slews[0], loads[0]), (slews[len(slews) // 2], loads[len(loads) // 2]), (slews[-1], loads[-1])]
            run = folder / "runs" / corner.name / name
            run.mkdir(parents=True, exist_ok=True)
            header = run / "header.sp"
            header.write_text(kit.model_header(corner, cfg.seeds["ngspice"]))
            runs = Runs(cfg, corner, header.resolve(), levels, run)
            static = arc_leakage(cell, arc, runs.leakage(cell), corner.vdd)
            found[name] = runs.arcs([(cell, arc, points, (slews[0], loads[-1]), static)])[0]
        for point, before in found["kit"].items():
            after = found["doubled"][point]
            moves = [100 * (getattr(getattr(after, edge), field) / getattr(getattr(before, edge), field) - 1)
                     for edge, field in (("fall", "delay"), ("fall", "slew"), ("rise", "delay"), ("rise", "slew"))]
            print(f"| {corner.name} | {point[0] * 1e9:.4g} ns, {point[1] * 1e12:.4g} pF | "
                  + " | ".join(f"{move:+.1f} %" for move in moves) + " |")


if __name__ == "__main__":
    main()
