"""The transient's time step: a fixed count of points a window, or ngspice's own step control."""

# With ngspice's own control the maximum step is the whole run, and the print step, which ngspice
# also takes for its first step, is the window over this count.
NGSPICE = "ngspice"
PRINT_POINTS = 1000


def parse(value):
    """A time-step setting from the configuration: a whole number of at least 100, or "ngspice"."""
    if value == NGSPICE:
        return NGSPICE
    if isinstance(value, bool) or not isinstance(value, int) or value < 100:
        raise ValueError(f"time_points must be a whole number of points a window, 100 or more, or "
                         f"\"{NGSPICE}\" for ngspice's own step control, not {value!r}")
    return value


def transient(window, stop, points):
    """tran line of a run of length stop whose edges each take a window."""
    if points == NGSPICE:
        return f"tran {window / PRINT_POINTS:.6g} {stop:.6g} 0 {stop:.6g}"
    step = window / points
    return f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"
