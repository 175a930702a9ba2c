import numpy as np
import pytest

from benches import runs
from benches import swing as sw
from benches.runs import BenchError, Run
from char import step_probe
from char.logic import State
from nelvet.ngspice import NgspiceError, Setup, printed_values, run_ngspice
from tests.fakes import fake_run, fake_simulator
from tests.paths import CASES, ROOT

VDD = 0.5
NETLIST = ROOT / "build" / "extracted" / "nelvet__inv_1.spice"
TABLE = CASES / "hysteresis_cells.toml"
GATES = CASES / "hysteresis_gates.spice"


def _cell(name):
    if name == "nelvet__inv_1":
        return runs.read_cell(name, NETLIST)
    return runs.read_cell(name, GATES, TABLE)


# Walk through the states

@pytest.mark.parametrize("name, count", [("nelvet__inv_1", 2), ("th22", 6), ("th23w2", 10)])
def test_walk_visits_every_state(name, count):
    # TH22 holds either level at 01 and 10; TH23W2 at 010 and 001, with six vectors that set or reset it
    cell = _cell(name)
    _, visits, _ = sw.waveforms(cell, sw.walk(cell), 1.0, VDD)
    states = {visit.state for visit in visits}
    assert len(states) == count
    assert states == set(cell.logic.states())


def test_visits_follow_each_settle():
    cell = _cell("th22")
    vectors = sw.walk(cell)
    points, visits, stop = sw.waveforms(cell, vectors, 1.0, VDD)
    # 20 edges of settle, then 0.05 of move and 20 of settle for each vector after the first
    assert [visit.time for visit in visits] == pytest.approx([20.0 + 20.05 * step for step in range(len(vectors))])
    assert stop == visits[-1].time
    assert [visit.state.vector for visit in visits] == vectors
    for pin, pairs in points.items():
        times = [time for time, _ in pairs]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), pin


def test_hold_state_is_reached_by_one_input():
    cell = _cell("th22")
    _, visits, _ = sw.waveforms(cell, [(1, 1), (1, 0), (0, 0), (0, 1)], 1.0, VDD)
    assert [visit.state for visit in visits] == [State((1, 1), 1), State((1, 0), 1), State((0, 0), 0),
                                                 State((0, 1), 0)]


def test_move_of_several_inputs_into_a_hold_state_fails():
    with pytest.raises(BenchError, match=r"moves several inputs at once into \(0, 1\)"):
        sw.waveforms(_cell("th22"), [(0, 0), (1, 0), (0, 1)], 1.0, VDD)


def test_walk_that_starts_in_a_hold_state_fails():
    with pytest.raises(BenchError, match="depends on the past"):
        sw.waveforms(_cell("th22"), [(1, 0), (1, 1)], 1.0, VDD)


# Levels

VISITS = [sw.Visit(State((0,), 1), 50.0), sw.Visit(State((1,), 0), 100.0)]
SETTLE = 20.0
DRIFT = sw.DRIFT_SHARE * VDD


def _table(high_drift, low_drift):
    # each level is read at its visit and a quarter of a settle before it
    time = [0.0, 45.0, 50.0, 50.05, 95.0, 100.0]
    output = [0.4999, 0.4999, 0.4999 - high_drift, 0.01, 0.001 + low_drift, 0.001]
    return np.column_stack([time, output])


def test_settled_levels_are_read_at_each_visit():
    found = sw.levels(_table(0.0, 0.0), VISITS, SETTLE, VDD)
    assert [level.state for level in found] == [visit.state for visit in VISITS]
    assert [level.output for level in found] == pytest.approx([0.4999, 0.001])


@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("drifting", [0, 1])
def test_drift_limit(share, settled, drifting):
    drifts = [0.0, 0.0]
    drifts[drifting] = share * DRIFT
    found = sw.levels(_table(*drifts), VISITS, SETTLE, VDD)
    assert (found[drifting].output is not None) == settled
    assert found[1 - drifting].output is not None


def test_drifting_output_has_no_level():
    time = np.linspace(0.0, 100.0, 201)
    table = np.column_stack([time, np.interp(time, [0.0, 100.0], [0.5, 0.3])])
    assert [level.output for level in sw.levels(table, VISITS, SETTLE, VDD)] == [None, None]


# Figures

LOW = State((1,), 0)
HIGH = State((0,), 1)
# 2 mV off VGND is 0.4 % of 0.5 V; 1.5 mV off VPWR is 0.3 %
FOUND = [sw.Level(LOW, 0.001), sw.Level(LOW, 0.002), sw.Level(HIGH, 0.4985), sw.Level(HIGH, 0.499)]


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_greatest_distance(order):
    assert sw.figures(FOUND[::order], VDD) == pytest.approx({"low_pct": 0.4, "high_pct": 0.3})


@pytest.mark.parametrize("order", [1, -1])
def test_level_without_a_number_blanks_its_rail(order):
    found = FOUND[:3] + [sw.Level(HIGH, None)]
    assert sw.figures(found[::order], VDD) == {"low_pct": pytest.approx(0.4), "high_pct": None}
    assert sw.figures([], VDD) == {"low_pct": None, "high_pct": None}


def test_level_past_its_rail_is_a_distance():
    found = [sw.Level(LOW, -0.001), sw.Level(LOW, 0.0005), sw.Level(HIGH, 0.501), sw.Level(HIGH, 0.4995)]
    assert sw.figures(found, VDD) == pytest.approx({"low_pct": 0.2, "high_pct": 0.2})


# Simulator output

@pytest.mark.parametrize("times", [[0.0, 0.5, 0.999998], [1e-12, 0.5, 1.0]])
def test_run_that_stops_short_fails(times):
    with pytest.raises(BenchError, match="expected 0 to 1 s"):
        runs.check_window(np.column_stack([times, [0.0, 0.0, 0.0]]), 1.0, "swing.txt")




def _edge(delay, direction):
    return step_probe.Figures(direction, delay, delay, delay is not None)


@pytest.fixture
def probe_stand_in(monkeypatch):
    edges = [_edge(9.6e-6, "fall"), _edge(2.6e-6, "rise")]
    monkeypatch.setattr(runs, "step_response", lambda cell, run, load, ngspice="ngspice": edges)
    return edges


def test_garbled_simulator_output_fails(probe_stand_in, tmp_path):
    fake = fake_simulator(tmp_path, f"cp {CASES / 'swing_garbled.txt'} {sw.OUTPUT}")
    with pytest.raises(BenchError, match="swing.txt:3: cannot parse"):
        sw.measure(_cell("nelvet__inv_1"), fake_run(tmp_path), ngspice=fake)


def test_short_simulator_output_fails(probe_stand_in, tmp_path):
    fake = fake_simulator(tmp_path, f"printf '0 0.5\\n1e-4 0.5\\n' > {sw.OUTPUT}")
    with pytest.raises(BenchError, match="the run covers 0 to 0.0001 s"):
        sw.measure(_cell("nelvet__inv_1"), fake_run(tmp_path), ngspice=fake)


def test_stale_simulator_output_is_not_read(probe_stand_in, tmp_path):
    run = fake_run(tmp_path)
    (run.folder / "swing").mkdir(parents=True)
    (run.folder / "swing" / sw.OUTPUT).write_text("0 0.5\n1 0.5\n")
    with pytest.raises(BenchError, match="cannot read simulator output"):
        sw.measure(_cell("nelvet__inv_1"), run, ngspice=fake_simulator(tmp_path, "exit 0"))


def test_simulator_error_fails(probe_stand_in, tmp_path):
    fake = fake_simulator(tmp_path, "echo 'Error: no such vector v(y)'")
    with pytest.raises(NgspiceError, match="no such vector"):
        sw.measure(_cell("nelvet__inv_1"), fake_run(tmp_path), ngspice=fake)


def test_deck_runs_the_walk_at_the_slower_edge(probe_stand_in, tmp_path):
    # 50 steps an edge of 9.6 us; two states of 20 edges and one move of 0.05
    run = fake_run(tmp_path)
    with pytest.raises(BenchError):
        sw.measure(_cell("nelvet__inv_1"), run, ngspice=fake_simulator(tmp_path, "exit 0"))
    lines = (run.folder / "swing" / "deck.spice").read_text().splitlines()
    assert "tran 1.92e-07 0.00038448 0 1.92e-07" in lines
    assert "vin_a a 0 pwl(0 0 0.000192 0 0.00019248 0.5)" in lines
    assert "wrdata swing.txt v(y)" in lines


def test_edge_without_a_delay_gives_no_numbers(probe_stand_in, tmp_path):
    probe_stand_in[1] = _edge(None, "rise")
    result, found = sw.measure(_cell("nelvet__inv_1"), fake_run(tmp_path), ngspice=fake_simulator(tmp_path, "exit 1"))
    assert result == {"low_pct": None, "high_pct": None}
    assert found == []


def test_missing_netlist_exits_1(capsys, tmp_path):
    status = sw.main(["--cell", "nelvet__inv_1", "--run-dir", str(tmp_path), "--corner", "tt",
                      "--netlist", str(tmp_path / "nelvet__inv_1.spice")])
    output = capsys.readouterr()
    assert status == 1
    assert output.out == ""
    assert "cannot read netlist" in output.err


# ngspice

@pytest.mark.ngspice
def test_every_run_of_measure_uses_the_given_simulator(tmp_path):
    fake = fake_simulator(tmp_path, "echo 'Error: fake simulator'")
    with pytest.raises((BenchError, NgspiceError), match="fake simulator"):
        sw.measure(_cell("nelvet__inv_1"), fake_run(tmp_path), ngspice=fake)


@pytest.mark.ngspice
def test_settled_levels_agree_with_an_operating_point(tmp_path):
    # Second estimate: an op of each state on the same netlist and corner, one deck per state
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make extract' in {ROOT} first")
    run = runs.local_run("nelvet__inv_1", "tt", tmp_path / "bench")
    cell = runs.read_cell("nelvet__inv_1", run.netlist)
    result, found = sw.measure(cell, run)

    levels = {level.state: level.output for level in found if cell.logic.unique(level.state.vector)}
    assert set(levels) == {State((0,), 1), State((1,), 0)}
    for state, level in levels.items():
        assert level is not None, state
        folder = tmp_path / f"op_{state.vector[0]}"
        folder.mkdir()
        deck = "\n".join([
            f"* INV_1 output at A={state.vector[0]}",
            *run.setup.header,
            f".include {NETLIST}",
            "vvpwr vpwr 0 0.5", "vvpb vpb 0 0.5", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
            f"va a 0 {state.vector[0] * VDD:g}",
            "xdut a vgnd vnb vpb vpwr y nelvet__inv_1",
            ".control",
            "op",
            "print v(y)",
            ".endc",
            ".end",
            "",
        ])
        (folder / "deck.spice").write_text(deck)
        log = run_ngspice(folder / "deck.spice", folder)
        op = printed_values(log, ["v(y)"], str(folder / "ngspice.log"))["v(y)"]
        assert abs(level - op) <= 1e-4 * VDD, (state, level, op)

    # the figures worked out from those levels
    assert result["low_pct"] == pytest.approx(levels[State((1,), 0)] / VDD * 100)
    assert result["high_pct"] == pytest.approx((VDD - levels[State((0,), 1)]) / VDD * 100)
