"""Driver arcs of the configuration, held against the kit's typical Liberty before a proof."""

from .. import kit, liberty
from ..errors import InputError, line_of
from ..liberty.function import parse_function

SENSES = ("negative_unate", "positive_unate")


def check_arcs(cfg, cells, library=None):
    """The kit's sense of the arc of every cell, each cell checked once."""
    if library is None:
        library = _typical()
    return {cell: check_arc(cfg, cell, library) for cell in dict.fromkeys(cells)}


def check_arc(cfg, cell, library=None, arc=None):
    """The kit's sense of the declared arc of cell; an InputError where the two disagree.

    arc is a receiver's own arc from a case branch, where it is not the cell's [driver] arc.
    """
    if library is None:
        library = _typical()
    if cell not in cfg.drivers:
        raise InputError(cfg.path, None, f"no [driver.{cell}] arc")
    if arc is None or arc == cfg.drivers[cell]:
        arc = cfg.drivers[cell]
        where = line_of(cfg.path, f"[driver.{cell}]")
        what = f"driver {cell}"
    else:
        where = line_of(cfg.path, f'receiver = "{cell}"')
        what = f"receiver {cell} on pin {arc.input}"

    def fail(message):
        raise InputError(cfg.path, where, f"{what}: {message}")

    if arc.sense not in SENSES:
        fail(f"sense {arc.sense!r} of pin {arc.input} is not one of {', '.join(SENSES)}")
    if cell not in library.cells:
        fail(f"the kit's Liberty {library.path} has no cell {cell}")
    found = library.cells[cell]

    # pins and directions
    for name in (arc.input, arc.output):
        if name in arc.side:
            fail(f"pin {name} is the arc's own {'input' if name == arc.input else 'output'}, so it takes no side level")
    roles = [("input", arc.input, "input"), ("output", arc.output, "output")]
    roles += [("side input", name, "input") for name in arc.side]
    for role, name, direction in roles:
        pin = found.pins.get(name)
        if pin is None:
            fail(f"{role} pin {name} is missing from the kit cell")
        if pin.direction != direction:
            fail(f"{role} pin {name} is not an {direction} of the kit cell (its direction is {pin.direction})")

    # side levels
    for name, level in arc.side.items():
        if type(level) is not int or level not in (0, 1):
            fail(f"side input {name} is held at {level!r}, not 0 or 1")
    missing = [name for name, pin in found.pins.items()
               if pin.direction == "input" and name != arc.input and name not in arc.side]
    if missing:
        fail(f"no side level for {', '.join(missing)}, which the kit cell has as inputs")

    sense = _kit_sense(cfg, arc, library, fail)
    _check_function(arc, library, fail)
    return sense


def _kit_sense(cfg, arc, library, fail):
    """The sense of the kit's timing groups that hold under the side levels."""
    found = library.cells[arc.cell]
    output = found.pins[arc.output]
    groups = [group for group in output.timing if arc.input in group.related]
    if not groups:
        raise InputError(library.path, output.line,
                         f"cell {arc.cell} pin {arc.output} has no timing group related to pin {arc.input}, "
                         f"which [driver.{arc.cell}] of {cfg.path} declares")

    # Conditions that name a pin without a side level (the arc's own input among them) never hold.
    chosen = []
    for group in groups:
        if group.when is None:
            continue
        condition = parse_function(group.when, [*found.pins, *found.states], library.path, group.line,
                                   f"cell {arc.cell} pin {arc.output} timing when")
        if all(name in arc.side for name in condition.names) and condition.evaluate(arc.side):
            chosen.append(group)
    if not chosen:
        chosen = [group for group in groups if group.when is None]
    if not chosen:
        fail(f"no timing group of pin {arc.output} for pin {arc.input} holds under the side levels "
             f"(the kit's conditions are {', '.join(repr(group.when) for group in groups)})")

    for group in chosen:
        if group.sense is None:
            raise InputError(library.path, group.line,
                             f"cell {arc.cell} pin {arc.output} timing group for pin {arc.input} gives no timing_sense")
    for group in chosen:
        if group.sense != arc.sense:
            fail(f"pin {arc.input} to {arc.output} is declared {arc.sense}, but the kit's timing group at "
                 f"{library.path}:{group.line} is {group.sense}")
    return chosen[0].sense


def _check_function(arc, library, fail):
    """The output function must follow the input, in the declared sense, under the side levels."""
    output = library.pin(arc.cell, arc.output)
    function = library.function(arc.cell, arc.output)
    if function is None:
        raise InputError(library.path, output.line, f"cell {arc.cell} pin {arc.output} has no function")
    unknown = [name for name in function.names if name != arc.input and name not in arc.side]
    if unknown:
        raise InputError(library.path, output.lines.get("function", output.line),
                         f"cell {arc.cell} pin {arc.output} function \"{function.text}\" depends on "
                         f"{', '.join(unknown)}, which the arc cannot hold")

    low = function.evaluate({**arc.side, arc.input: 0})
    high = function.evaluate({**arc.side, arc.input: 1})
    if low == high:
        fail(f"pin {arc.output} stays at {low} whatever pin {arc.input} does under the side levels "
             f"(function \"{function.text}\")")
    sense = "positive_unate" if high > low else "negative_unate"
    if sense != arc.sense:
        fail(f"pin {arc.input} to {arc.output} is declared {arc.sense}, but the function \"{function.text}\" "
             f"makes it {sense} under the side levels")


def _typical():
    return liberty.read_library(kit.kit_file(kit.TYPICAL_LIBERTY))


def check_written(cfg, cell, library):
    """The timing group of our Liberty that carries the declared arc of cell.

    Where the pin has groups under a when, exactly one of them must hold at the side levels;
    otherwise the pin's one group without when carries the arc. Its sense must be the declared one.
    """
    if cell not in cfg.drivers:
        raise InputError(cfg.path, None, f"no [driver.{cell}] arc")
    arc = cfg.drivers[cell]
    if cell not in library.cells:
        raise InputError(library.path, None, f"no cell {cell}, whose arc [driver.{cell}] of {cfg.path} declares")
    found = library.cells[cell]
    output = found.pins.get(arc.output)
    groups = [group for group in (output.timing if output else ()) if arc.input in group.related]
    label = f"cell {cell} pin {arc.output} from pin {arc.input}"
    if not groups:
        raise InputError(library.path, found.line, f"{label} has no timing group")

    conditional = [group for group in groups if group.when is not None]
    if conditional:
        chosen = []
        for group in conditional:
            condition = parse_function(group.when, [*found.pins, *found.states], library.path, group.line,
                                       f"{label} timing when")
            if all(name in arc.side for name in condition.names) and condition.evaluate(arc.side):
                chosen.append(group)
        levels = " ".join(f"{name}={level}" for name, level in arc.side.items())
        if len(chosen) != 1:
            raise InputError(library.path, found.line,
                             f"{label}: {len(chosen)} timing groups hold at the side levels {levels} of "
                             f"[driver.{cell}], where one must")
    else:
        chosen = groups
        if len(chosen) != 1:
            raise InputError(library.path, found.line, f"{label} has {len(chosen)} timing groups without when")
    group = chosen[0]
    if group.sense != arc.sense:
        raise InputError(library.path, group.line, f"{label} is {group.sense} there, but [driver.{cell}] of "
                                                   f"{cfg.path} declares {arc.sense}")
    return group
