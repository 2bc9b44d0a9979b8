import numpy
import pytest

from avtrunc import config, kit, liberty
from avtrunc.config import Corner
from avtrunc.errors import InputError, SimulationError
from avtrunc.liberty import holding
from avtrunc.liberty.holding import IMPEDANCE, LEVEL, Hold, held_states, lower_hold, measure_holds
from avtrunc.spice import engine

NAND = ("sg13g2_nand2_1", "Y")
FLOP = ("sg13g2_dfrbpq_1", "Q")
TIE = ("sg13g2_tiehi", "L_HI")
BOTH = ("sg13g2_dfrbp_1", "Q_N")
SWEEP = 1e-3


@pytest.fixture(scope="module")
def corner():
    return config.load().corner("tt_1p20V_25C")


@pytest.fixture(scope="module")
def library():
    return liberty.read_library(kit.kit_file(kit.TYPICAL_LIBERTY))


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("cell_holding")


@pytest.fixture(scope="module")
def measured(corner, library, cache):
    return measure_holds([NAND, FLOP, TIE, BOTH, NAND], corner, library, root=cache, jobs=2)


def states(holds):
    return {hold.state: hold for hold in holds}


# second method: a DC sweep of a voltage source on the output

def sweep_deck(folder, corner, cell, nodes, held):
    """The cell with its ports on the given nodes and out forced over +-1 mV about held."""
    header = folder / "models.lib"
    header.write_text(kit.model_header(corner, 1))
    netlist = folder / f"{cell}.sp"
    netlist.write_text(kit.cell_subckt(cell))
    return "\n".join([
        f"* {cell} output swept about {held} V",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {corner.vdd}",
        "Vss vss 0 0",
        f"Vlevel mid 0 {held}",
        "Vforce out mid 0",
        f"Xcell {nodes} {cell}",
        ".end", ""])


@pytest.fixture(scope="module")
def swept(corner, tmp_path_factory):
    """dV/dI of nand2_1 in both states and of dfrbpq_1 with every input at ground, inputs tied by hand."""
    folder = tmp_path_factory.mktemp("sweeps")
    assert kit.cell_ports(NAND[0]) == ["Y", "A", "B", "VDD", "VSS"]
    assert kit.cell_ports(FLOP[0]) == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    points = {
        (NAND, "held_high"): (NAND[0], "out vss vss vdd vss", corner.vdd),
        (NAND, "held_low"): (NAND[0], "out vdd vdd vdd vss", 0.0),
        (FLOP, "held_low"): (FLOP[0], "out vss vss vss vdd vss", 0.0),
    }
    run = engine.Run([], f"dc vforce {-SWEEP} {SWEEP} {SWEEP}", ["v-sweep", "v(out)", "vforce#branch"])
    tasks = [engine.Task(sweep_deck(folder, corner, *point), [run]) for point in points.values()]
    results = engine.run_tasks(tasks, jobs=2, root=folder, spiceinit=kit.kit_root() / kit.SPICEINIT,
                               env=kit.environment(), runs=folder / "run")
    found = {}
    for key, (result,) in zip(points, results):
        assert result.ok, result.error
        sweep = result.vectors["v-sweep"]
        assert sweep[0] == pytest.approx(-SWEEP, rel=1e-9) and sweep[-1] == pytest.approx(SWEEP, rel=1e-9)
        volts = result.vectors["v(out)"]
        # vforce#branch flows from out through the source, so the cell takes its negative
        current = -result.vectors["vforce#branch"]
        found[key] = (volts[-1] - volts[0]) / (current[-1] - current[0])
    return found


@pytest.mark.parametrize("request_, state", [(NAND, "held_high"), (NAND, "held_low"), (FLOP, "held_low")])
def test_tf_matches_a_dc_sweep(measured, swept, request_, state):
    assert swept[request_, state] > 0
    assert states(measured[request_])[state].ohms == pytest.approx(swept[request_, state], rel=0.02)


# held states

def test_nand_takes_the_first_vector_of_each_level(measured):
    found = states(measured[NAND])
    assert list(found) == ["held_low", "held_high"]
    assert found["held_high"].inputs == {"A": 0, "B": 0}
    assert found["held_low"].inputs == {"A": 1, "B": 1}
    # two nmos in series against two pmos side by side
    assert found["held_low"].ohms > found["held_high"].ohms
    assert lower_hold(measured[NAND]) is found["held_high"]


def test_tie_cell_has_one_state(measured):
    (hold,) = measured[TIE]
    assert (hold.state, hold.inputs) == ("held_high", {})


def test_flop_has_one_state_with_its_inputs_at_ground(measured):
    (hold,) = measured[FLOP]
    # RESET_B at ground clears the flop, so Q sits low and Q_N high
    assert hold.state == "held_low"
    assert hold.inputs == {"CLK": 0, "D": 0, "RESET_B": 0}
    (inverted,) = measured[BOTH]
    assert inverted.state == "held_high"


def test_decks_tie_inputs_and_leave_other_outputs_open(corner, library, tmp_path, monkeypatch):
    decks = []

    def run(tasks, **_):
        decks.extend(task.deck.splitlines() for task in tasks)
        return answering([1e3], [corner.vdd])(tasks)
    monkeypatch.setattr(holding.engine, "run_tasks", run)
    with pytest.raises(SimulationError, match="held_low .* not at its rail 0 V"):
        measure_holds([NAND], corner, library, root=tmp_path)
    measure_holds([BOTH], corner, library, root=tmp_path)
    low, high, both = decks
    assert low[0] == "* avtrunc holding resistance: sg13g2_nand2_1 pin Y held_low, inputs A=1 B=1"
    assert "Xhold out vdd vdd vdd vss sg13g2_nand2_1" in low
    assert "Xhold out vss vss vdd vss sg13g2_nand2_1" in high
    assert "Vdd vdd 0 1.2" in high and "Itest 0 out 0" in high
    assert both[0] == ("* avtrunc holding resistance: sg13g2_dfrbp_1 pin Q_N in its operating-point state, "
                       "inputs CLK=0 D=0 RESET_B=0")
    assert "Xhold open0 out vss vss vss vdd vss sg13g2_dfrbp_1" in both


def test_each_request_once_in_order(measured):
    assert list(measured) == [NAND, FLOP, TIE, BOTH]
    assert all(hold.cell == cell and hold.pin == pin for (cell, pin), holds in measured.items() for hold in holds)


def test_binary_counting_order(library):
    assert held_states(library, "sg13g2_nor2_1", "Y", ["A", "B"]) == {"held_low": {"A": 0, "B": 1},
                                                                      "held_high": {"A": 0, "B": 0}}
    assert held_states(library, "sg13g2_tielo", "L_LO", []) == {"held_low": {}}
    # the enable input at 1 leaves the output floating, so no vector with TE_B=1 counts
    assert held_states(library, "sg13g2_einvn_2", "Z", ["A", "TE_B"]) == {"held_low": {"A": 1, "TE_B": 0},
                                                                          "held_high": {"A": 0, "TE_B": 0}}


# cache

def test_second_call_comes_from_the_cache(measured, corner, library, cache):
    assert measured.simulated + measured.cached == 2 * 5
    again = measure_holds([NAND, FLOP, TIE, BOTH], corner, library, root=cache, jobs=2)
    assert (again.simulated, again.cached) == (0, 2 * 5)
    assert again == measured
    assert sorted(path.name for path in (cache / "holding" / corner.name).iterdir()) == [
        "models_seed1.lib", "sg13g2_dfrbp_1.sp", "sg13g2_dfrbpq_1.sp", "sg13g2_nand2_1.sp", "sg13g2_tiehi.sp"]


# lower of two holds

def hold(state, ohms):
    return Hold("sg13g2_nand2_1", "Y", state, ohms, {})


def test_lower_hold_either_order():
    low, high = hold("held_low", 1934.0), hold("held_high", 856.7)
    assert lower_hold([low, high]) is high
    assert lower_hold([high, low]) is high


def test_lower_hold_tie_keeps_the_first():
    low, high = hold("held_low", 1000.0), hold("held_high", 1000.0)
    assert lower_hold([low, high]) is low
    assert lower_hold([high, low]) is high
    with pytest.raises(ValueError):
        lower_hold([])


# bad input

def test_cell_not_in_the_liberty(corner, library, tmp_path):
    with pytest.raises(InputError, match="no cell named nokit_inv_1") as error:
        measure_holds([("nokit_inv_1", "Y")], corner, library, root=tmp_path)
    assert error.value.path == library.path
    assert not (tmp_path / "holding").exists()


def test_input_pin_is_refused(corner, library, tmp_path):
    with pytest.raises(InputError, match="pin A of cell sg13g2_nand2_1 is not an output") as error:
        measure_holds([("sg13g2_nand2_1", "A")], corner, library, root=tmp_path)
    assert error.value.path == library.path


@pytest.fixture(scope="module")
def edited_liberty(tmp_path_factory):
    """The kit's typical Liberty with the nand2_1 function edited."""
    text = kit.kit_file(kit.TYPICAL_LIBERTY).read_text()
    old = 'function : "!(A*B)";'
    assert text.index(old) > text.index("cell (sg13g2_nand2_1)")
    folder = tmp_path_factory.mktemp("liberty")

    def edit(new):
        path = folder / f"edit{len(list(folder.iterdir()))}.lib"
        path.write_text(text.replace(old, new, 1))
        line = next(n for n, line in enumerate(path.read_text().splitlines(), 1)
                    if "cell (sg13g2_nand2_1)" in line)
        return liberty.read_library(path), line
    return edit


@pytest.mark.parametrize("new, words, at", [
    ("", "output Y of sg13g2_nand2_1 has no function", "pin (Y)"),
    ('function : "!(A*Q)";', "cell sg13g2_nand2_1 pin Y function \"!\\(A\\*Q\\)\" names Q", 'function : "!(A*Q)"'),
    ('function : "!(A*B";', "never closed", 'function : "!(A*B"'),
])
def test_bad_liberty_function(corner, edited_liberty, tmp_path, new, words, at):
    library, cell_line = edited_liberty(new)
    with pytest.raises(InputError, match=words) as error:
        measure_holds([NAND], corner, library, root=tmp_path)
    lines = open(library.path).read().splitlines()
    expected = next(n for n, line in enumerate(lines[cell_line:], cell_line + 1) if at in line)
    assert (error.value.path, error.value.line) == (library.path, expected)


def test_failed_run_is_an_error(corner, library, tmp_path, monkeypatch, fake_engine):
    # a netlist without the cell, so the deck cannot load
    monkeypatch.setattr(holding.kit, "cell_subckt", lambda cell: "* no cells here\n")
    with pytest.raises(SimulationError, match="sg13g2_nand2_1 pin Y held_low at tt_1p20V_25C: the run failed"):
        measure_holds([NAND], corner, library, root=tmp_path, jobs=1)


def answering(impedance, level):
    """A run_tasks that answers every deck with the given vectors, None leaving one out."""
    def run(tasks, **_):
        found = []
        for _ in tasks:
            tf = {} if impedance is None else {IMPEDANCE: numpy.array(impedance, dtype=float)}
            op = {} if level is None else {LEVEL: numpy.array(level, dtype=float)}
            found.append([engine.Result(True, "", tf), engine.Result(True, "", op)])
        return found
    return run


@pytest.mark.parametrize("impedance, level, words", [
    (None, [0.0], "no vector output_impedance"),
    ([numpy.nan], [0.0], "not one finite value"),
    ([numpy.inf], [0.0], "not one finite value"),
    ([1e3, 1e3], [0.0], "not one finite value"),
    ([0.0], [0.0], "not positive"),
    ([-1e3], [0.0], "not positive"),
    ([1e3], None, r"no vector v\(out\)"),
    ([1e3], [0.0120012], "sits at 0.0120012 V, not at its rail 0 V"),
])
def test_garbled_answers_are_errors(corner, library, tmp_path, monkeypatch, impedance, level, words):
    monkeypatch.setattr(holding.engine, "run_tasks", answering(impedance, level))
    with pytest.raises(SimulationError, match=words):
        measure_holds([NAND], corner, library, root=tmp_path)


@pytest.mark.parametrize("request_, state, inside, outside", [
    (("sg13g2_tielo", "L_LO"), "held_low", 0.0119988, 0.0120012),
    (TIE, "held_high", 1.1880012, 1.1879988),
    (FLOP, "held_low", 0.0119988, 0.0120012),
    (FLOP, "held_high", 1.1880012, 1.1879988),
])
def test_level_margin_is_one_percent_of_the_supply(corner, library, tmp_path, monkeypatch, request_, state,
                                                   inside, outside):
    monkeypatch.setattr(holding.engine, "run_tasks", answering([1e3], [inside]))
    (hold,) = measure_holds([request_], corner, library, root=tmp_path)[request_]
    assert (hold.state, hold.ohms) == (state, 1e3)
    monkeypatch.setattr(holding.engine, "run_tasks", answering([1e3], [outside]))
    with pytest.raises(SimulationError, match=f"{request_[0]} pin {request_[1]} .* sits at {outside:.6g} V"):
        measure_holds([request_], corner, library, root=tmp_path)


def test_flop_between_its_rails_is_an_error(corner, library, tmp_path, monkeypatch):
    monkeypatch.setattr(holding.engine, "run_tasks", answering([1e3], [0.6]))
    with pytest.raises(SimulationError, match="sg13g2_dfrbpq_1 pin Q at its operating point .* at neither rail"):
        measure_holds([FLOP], corner, library, root=tmp_path)


def test_failed_answer_is_an_error(corner, library, tmp_path, monkeypatch):
    def failed(tasks, **_):
        return [[engine.Result(False, "no convergence"), engine.Result(True, "", {LEVEL: numpy.array([0.0])})]
                for _ in tasks]
    monkeypatch.setattr(holding.engine, "run_tasks", failed)
    with pytest.raises(SimulationError, match="the run failed: no convergence"):
        measure_holds([FLOP], corner, library, root=tmp_path)


def test_supply_that_is_not_positive(library, tmp_path):
    dead = Corner("tt_0V_25C", "tt", 0.0, 25.0, False)
    with pytest.raises(SimulationError, match="not positive"):
        measure_holds([NAND], dead, library, root=tmp_path)
