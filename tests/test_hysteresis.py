import math

import numpy as np
import pytest

from benches import hysteresis as hy
from benches import runs
from benches.runs import BenchCell, BenchError, Run
from char import step_probe
from char.logic import Logic, State
from nelvet.config import read_corners, spice_options
from nelvet.ngspice import NgspiceError, Setup, corner_setup, printed_values, run_ngspice
from tests.fakes import fake_run, fake_simulator
from tests.paths import CASES, ROOT

VDD = 0.5
NETLIST = ROOT / "build" / "extracted" / "nelvet__inv_1.spice"
TABLE = CASES / "hysteresis_cells.toml"
GATES = CASES / "hysteresis_gates.spice"
TH12 = CASES / "hysteresis_th12.spice"


def _cell(name):
    if name == "nelvet__inv_1":
        return runs.read_cell(name, NETLIST)
    return runs.read_cell(name, GATES, TABLE)


def _logic_cell(function, inputs):
    entry = {"name": "made_up", "function": function, "inputs": list(inputs), "outputs": ["Y"], "drive": 1}
    return BenchCell("made_up", (*inputs, "VGND", "VNB", "VPB", "VPWR", "Y"), Logic(entry))


def _moved(before, after):
    return sum(a != b for a, b in zip(before, after))


def _replay(cell, sweep):
    """Ramps and moves of a sweep, with every step checked against the cell's logic."""
    logic = cell.logic
    vector = sweep.walk[0]
    assert logic.unique(vector)
    output = logic.next_output(vector, 0)
    for target in sweep.walk[1:]:
        assert _moved(vector, target) == 1
        vector, output = target, logic.next_output(target, output)

    ramps, moves = [], []
    for kind, item in sweep.steps:
        if kind == "move":
            assert _moved(vector, item) == 1
            vector, output = item, logic.next_output(item, output)
            moves.append(item)
            continue
        moving = [cell.inputs.index(pin) for pin in item.pins]
        start, end = (0, 1) if item.rising else (1, 0)
        assert all(vector[at] == start for at in moving)
        assert item.side == tuple((pin, vector[at]) for at, pin in enumerate(cell.inputs) if at not in moving)
        assert item.output_before == output
        vector = tuple(end if at in moving else level for at, level in enumerate(vector))
        output = logic.next_output(vector, output)
        assert item.output_after == output != item.output_before
        ramps.append(item)
    return ramps, moves


def _ramp(pin="A", rising=True, before=1, after=0, start=0.0, stop=0.0, side=()):
    return hy.Ramp((pin,), rising, side, before, after, start, stop)


# Sweeps from the logic

def test_inverter_tied_sweep_falls_then_rises():
    cell = _cell("nelvet__inv_1")
    sweep = hy.tied_sweep(cell)
    assert sweep.walk == ((0,),)
    ramps, moves = _replay(cell, sweep)
    assert ramps == [hy.Ramp(("A",), True, (), 1, 0), hy.Ramp(("A",), False, (), 0, 1)]
    assert moves == []


def test_inverter_input_sweep_is_its_tied_sweep():
    cell = _cell("nelvet__inv_1")
    (sweep,) = hy.input_sweeps(cell)
    assert sweep.name == "a_0"
    ramps, moves = _replay(cell, sweep)
    assert ramps == [hy.Ramp(("A",), True, (), 1, 0), hy.Ramp(("A",), False, (), 0, 1)]
    assert moves == []


@pytest.mark.parametrize("name", ["th22", "th23w2"])
def test_gate_tied_sweep_sets_and_resets(name):
    cell = _cell(name)
    sweep = hy.tied_sweep(cell)
    ramps, moves = _replay(cell, sweep)
    assert [(ramp.pins, ramp.rising, ramp.output_before, ramp.output_after) for ramp in ramps] == [
        (cell.inputs, True, 0, 1), (cell.inputs, False, 1, 0)]
    assert moves == []


# Expected side states: a rise sets the gate, a fall resets it
TH22_RISES = {"A": {(("B", 1),)}, "B": {(("A", 1),)}}
TH22_FALLS = {"A": {(("B", 0),)}, "B": {(("A", 0),)}}
TH23W2_RISES = {
    "A": {(("B", 0), ("C", 0)), (("B", 0), ("C", 1)), (("B", 1), ("C", 0))},
    "B": {(("A", 0), ("C", 1))},
    "C": {(("A", 0), ("B", 1))},
}
TH23W2_FALLS = {"A": {(("B", 0), ("C", 0))}, "B": {(("A", 0), ("C", 0))}, "C": {(("A", 0), ("B", 0))}}


@pytest.mark.parametrize("name, rises, falls, count", [
    ("th22", TH22_RISES, TH22_FALLS, 2),
    ("th23w2", TH23W2_RISES, TH23W2_FALLS, 5),
])
def test_each_input_sweeps_every_setting_and_resetting_side(name, rises, falls, count):
    cell = _cell(name)
    sweeps = hy.input_sweeps(cell)
    assert len(sweeps) == count
    assert len({sweep.name for sweep in sweeps}) == count

    found_rises, found_falls = {}, {}
    for sweep in sweeps:
        ramps, moves = _replay(cell, sweep)
        up, down = ramps
        (pin,) = up.pins
        assert down.pins == (pin,)
        assert sweep.name.startswith(f"{pin.lower()}_")
        assert (up.rising, up.output_before, up.output_after) == (True, 0, 1)
        assert (down.rising, down.output_before, down.output_after) == (False, 1, 0)
        assert [kind for kind, _ in sweep.steps] == ["ramp"] + ["move"] * len(moves) + ["ramp"]
        # the swept input stays high from its rise to its fall
        index = cell.inputs.index(pin)
        assert all(vector[index] == 1 for vector in moves)
        found_rises.setdefault(pin, set()).add(up.side)
        found_falls.setdefault(pin, set()).add(down.side)
    assert found_rises == rises
    assert found_falls == falls


def test_walk_between_moves_the_other_inputs():
    sweeps = {sweep.name: sweep for sweep in hy.input_sweeps(_cell("th23w2"))}
    _, moves = _replay(_cell("th23w2"), sweeps["b_0"])
    assert moves == [(0, 1, 0)]
    _, moves = _replay(_cell("th22"), hy.input_sweeps(_cell("th22"))[0])
    assert moves == [(1, 0)]


def test_walk_that_needs_the_swept_input_to_move_is_refused():
    # with A held high TH22 cannot reset, so A=1, B=0 holding 0 is out of reach
    logic = _cell("th22").logic
    assert hy._walk(logic, State((1, 1), 1), State((1, 0), 1), 0) == ((1, 0),)
    assert hy._walk(logic, State((1, 1), 1), State((1, 0), 0), 0) is None


def test_tied_inputs_that_do_not_switch_fail():
    with pytest.raises(BenchError, match="do not switch the output"):
        hy.tied_sweep(_logic_cell("A | !A", ("A",)))


def test_input_that_never_switches_the_output_fails():
    with pytest.raises(BenchError, match="B cannot both switch"):
        hy.input_sweeps(_logic_cell("A", ("A", "B")))


# Input waveforms

TIMES = hy.Timing(ramp=100.0, settle=10.0, move=1.0)


def test_timing_scales_with_the_edge():
    times = hy.timing(1e-5)
    assert times.ramp == pytest.approx(0.16, rel=1e-9, abs=0)
    assert times.settle == pytest.approx(1e-4, rel=1e-9, abs=0)
    assert times.move == pytest.approx(5e-7, rel=1e-9, abs=0)
    assert times.max_step == pytest.approx(6.4e-5, rel=1e-9, abs=0)
    # half the rate, twice the ramp, same input step
    slower = hy.timing(1e-5, rate_scale=0.5)
    assert slower.ramp == pytest.approx(0.32, rel=1e-9, abs=0)
    assert slower.settle == times.settle


@pytest.mark.parametrize("edge", [0.0, -1e-6, math.nan])
def test_edge_that_is_no_time_fails(edge):
    with pytest.raises(BenchError, match="gives an edge of"):
        hy.timing(edge)


@pytest.mark.parametrize("scale", [0.0, -1.0, math.inf])
def test_rate_scale_that_leaves_no_ramp_fails(scale):
    with pytest.raises(BenchError):
        hy.timing(1e-5, scale)


def test_inverter_ramps_and_settles():
    cell = _cell("nelvet__inv_1")
    points, ramps, stop = hy.waveforms(cell, hy.tied_sweep(cell), TIMES, VDD)
    # settle, ramp up, settle, ramp down, settle
    assert [(ramp.start, ramp.stop) for ramp in ramps] == [(10.0, 110.0), (120.0, 220.0)]
    assert stop == 230.0
    assert points["A"] == [(0.0, 0.0), (10.0, 0.0), (110.0, 0.5), (120.0, 0.5), (220.0, 0.0)]


def test_gate_ramps_and_moves():
    cell = _cell("th22")
    sweep = hy.input_sweeps(cell)[0]
    points, ramps, stop = hy.waveforms(cell, sweep, TIMES, VDD)
    # settle, B up, settle, A up, settle, B down, settle, A down, settle
    assert [(ramp.start, ramp.stop) for ramp in ramps] == [(21.0, 121.0), (142.0, 242.0)]
    assert stop == 252.0
    assert points["A"] == [(0.0, 0.0), (21.0, 0.0), (121.0, 0.5), (142.0, 0.5), (242.0, 0.0)]
    assert points["B"] == [(0.0, 0.0), (10.0, 0.0), (11.0, 0.5), (131.0, 0.5), (132.0, 0.0)]

    # the side input holds its level over each ramp and its settle
    for ramp in ramps:
        level = dict(ramp.side)["B"] * VDD
        times, levels = zip(*points["B"])
        held = np.interp([ramp.start, ramp.stop, ramp.stop + TIMES.settle], times, levels)
        assert list(held) == [level] * 3


def test_pwl_times_increase_for_every_sweep():
    for name in ("th22", "th23w2"):
        cell = _cell(name)
        for sweep in [hy.tied_sweep(cell), *hy.input_sweeps(cell)]:
            points, _, stop = hy.waveforms(cell, sweep, TIMES, VDD)
            for pin, pairs in points.items():
                times = [time for time, _ in pairs]
                assert all(later > earlier for earlier, later in zip(times, times[1:])), (name, sweep.name, pin)
                assert times[-1] < stop


def test_ramp_from_the_wrong_level_fails():
    cell = _cell("nelvet__inv_1")
    sweep = hy.Sweep("wrong", ((1,),), (("ramp", hy.Ramp(("A",), True, (), 1, 0)),))
    with pytest.raises(BenchError, match="A is not at 0 where its ramp starts"):
        hy.waveforms(cell, sweep, TIMES, VDD)


def test_deck_drives_each_input_and_writes_every_column(tmp_path):
    cell = _cell("th22")
    run = Run(Setup("tt", VDD, ("* models", ".temp 25")), GATES, tmp_path)
    sweep = hy.input_sweeps(cell)[1]
    text, ramps, stop = hy.deck(cell, sweep, run, TIMES)
    lines = text.splitlines()
    assert lines[0] == "* th22 threshold sweep b_0, tt"
    assert lines[1:4] == ["* models", ".temp 25", f".include {GATES}"]
    assert sum(line.startswith("vin_") for line in lines) == 2
    assert "xdut a b vgnd vnb vpb vpwr y th22" in lines
    assert "tran 0.04 252 0 0.04" in lines
    assert "wrdata b_0.txt v(a) v(b) v(y)" in lines


# Thresholds from made-up waveforms

def _table(*columns):
    return np.column_stack([np.asarray(column, dtype=float) for column in columns])


def test_falling_output_crossing_is_interpolated():
    time = [0, 1, 2, 3, 4, 5]
    moving = [0.0, 0.0, 0.25, 0.5, 0.5, 0.5]
    output = [0.5, 0.5, 0.4, 0.1, 0.0, 0.0]
    # Y at 0.25 V halfway between (2, 0.4) and (3, 0.1); A there halfway from 0.25 to 0.5 V
    ramp = _ramp(rising=True, before=1, after=0, start=1.0, stop=3.0)
    assert hy.threshold(_table(time, moving, output), ramp, 1, VDD, 2.0) == pytest.approx(0.375)


def test_rising_output_crossing_is_interpolated():
    time = [0, 1, 2, 3, 4, 5]
    moving = [0.5, 0.5, 0.25, 0.0, 0.0, 0.0]
    output = [0.0, 0.0, 0.05, 0.45, 0.5, 0.5]
    # Y at 0.25 V halfway between (2, 0.05) and (3, 0.45); A there at 0.125 V
    ramp = _ramp(rising=False, before=0, after=1, start=1.0, stop=3.0)
    assert hy.threshold(_table(time, moving, output), ramp, 1, VDD, 2.0) == pytest.approx(0.125)


def test_threshold_is_read_from_the_moving_input():
    cell = _cell("th22")
    time = [0, 1, 2, 3, 4, 5]
    still = [0.5] * 6
    moving = [0.0, 0.0, 0.25, 0.5, 0.5, 0.5]
    output = [0.0, 0.0, 0.1, 0.4, 0.5, 0.5]
    ramp = hy.Ramp(("B",), True, (("A", 1),), 0, 1, 1.0, 3.0)
    ((found, value),) = hy.sweep_thresholds(_table(time, still, moving, output), cell, [ramp], VDD, 2.0)
    assert found is ramp
    assert value == pytest.approx(0.375)


# Y crosses mid-rail at middle, falling 0.05 V per unit of time
def _falling(time, middle):
    return np.clip(0.25 - 0.05 * (np.asarray(time) - middle), 0.0, VDD)


TIME = np.arange(101.0)
INPUT = np.interp(TIME, [10, 50], [0.0, VDD])
FALL = _ramp(rising=True, before=1, after=0, start=10.0, stop=50.0)


def test_crossing_just_inside_the_settle_counts():
    # the settle ends at 50 + 20
    table = _table(TIME, INPUT, _falling(TIME, 69.5))
    assert hy.threshold(table, FALL, 1, VDD, 20.0) == pytest.approx(VDD)


def test_crossing_only_after_the_settle_is_no_number():
    table = _table(TIME, INPUT, _falling(TIME, 70.5))
    assert hy.threshold(table, FALL, 1, VDD, 20.0) is None


def test_output_that_never_crosses_is_no_number():
    # Y leaves its rail but stops 10 mV short of mid-rail
    table = _table(TIME, INPUT, np.maximum(_falling(TIME, 30.5), 0.26))
    assert hy.threshold(table, FALL, 1, VDD, 20.0) is None


@pytest.mark.parametrize("offset, counts", [(0.0099, True), (0.0101, False)])
def test_output_that_starts_away_from_its_rail_is_no_number(offset, counts):
    # 2 % of 0.5 V is 10 mV
    output = np.minimum(_falling(TIME, 30.5), VDD - offset)
    value = hy.threshold(_table(TIME, INPUT, output), FALL, 1, VDD, 20.0)
    assert (value is not None) == counts
    if counts:
        assert value == pytest.approx(np.interp(30.5, TIME, INPUT))


def test_output_that_crosses_the_wrong_way_first_is_no_number(monkeypatch):
    # Y should fall; it rises through mid-rail first and falls later
    output = np.clip(0.05 * (TIME - 15.0), 0.0, VDD) - np.clip(0.05 * (TIME - 40.0), 0.0, VDD)
    table = _table(TIME, INPUT, output)
    assert hy.threshold(table, FALL, 1, VDD, 20.0) is None

    # The same with the start-level check opened up, so that the direction check has to catch it
    monkeypatch.setattr(hy, "RAIL_SHARE", 1.0)
    assert hy.threshold(table, FALL, 1, VDD, 20.0) is None


def test_ramp_before_the_first_sample_is_no_number():
    table = _table(TIME + 20.0, INPUT, _falling(TIME, 30.5))
    assert hy.threshold(table, FALL, 1, VDD, 20.0) is None


# Figures

def _found(values):
    ramps = {
        ("A", True): _ramp("A", True, 0, 1, side=(("B", 1),)),
        ("A", False): _ramp("A", False, 1, 0, side=(("B", 0),)),
        ("B", True): _ramp("B", True, 0, 1, side=(("A", 1),)),
        ("B", False): _ramp("B", False, 1, 0, side=(("A", 0),)),
    }
    return [(ramps[pin, rising], value) for pin, rising, value in values]


# A: least V_up 400 mV, greatest V_down 250 mV, so 150 mV. B: 410 - 240 = 170 mV.
INPUT_VALUES = [("A", True, 0.40), ("A", True, 0.43), ("A", False, 0.22), ("A", False, 0.25),
                ("B", True, 0.41), ("B", False, 0.24)]


@pytest.mark.parametrize("order", [1, -1])
def test_input_figures_take_the_worst_of_each_input(order):
    figures = hy.input_figures(_found(INPUT_VALUES[::order]))
    assert figures["input_hysteresis_mv"] == pytest.approx(150.0)
    assert figures["input_threshold_low_mv"] == pytest.approx(220.0)
    assert figures["input_threshold_high_mv"] == pytest.approx(430.0)


@pytest.mark.parametrize("at", [0, 3, 5])
def test_one_missing_threshold_blanks_every_input_figure(at):
    values = list(INPUT_VALUES)
    values[at] = values[at][:2] + (None,)
    assert set(hy.input_figures(_found(values)).values()) == {None}
    assert set(hy.input_figures([]).values()) == {None}


def test_tied_figures_in_millivolts():
    figures = hy.tied_figures(hy.pair(_found([("A", True, 0.4119), ("A", False, 0.2203)])))
    assert figures == pytest.approx({"v_up_mv": 411.9, "v_down_mv": 220.3, "hysteresis_mv": 191.6})
    assert hy.tied_figures(hy.Thresholds(0.4119, None)) == {"v_up_mv": pytest.approx(411.9), "v_down_mv": None,
                                                            "hysteresis_mv": None}


def test_sweep_without_one_ramp_each_way_fails():
    with pytest.raises(BenchError, match="one rising and one falling"):
        hy.pair(_found([("A", True, 0.41), ("A", True, 0.42)]))


# Simulator output

def test_full_run_passes_the_window_check():
    runs.check_window(_table([0.0, 0.5, 1.0], [0, 0, 0], [0, 0, 0]), 1.0, "tied.txt")


@pytest.mark.parametrize("times", [[0.0, 0.5, 0.999998], [1e-12, 0.5, 1.0]])
def test_run_that_stops_short_fails(times):
    with pytest.raises(BenchError, match="expected 0 to 1 s"):
        runs.check_window(_table(times, [0, 0, 0], [0, 0, 0]), 1.0, "tied.txt")




def test_garbled_simulator_output_fails(tmp_path):
    cell = _cell("nelvet__inv_1")
    fake = fake_simulator(tmp_path, f"cp {CASES / 'hysteresis_garbled.txt'} tied.txt")
    with pytest.raises(BenchError, match="tied.txt:3: cannot parse"):
        hy.run_sweep(cell, hy.tied_sweep(cell), fake_run(tmp_path), hy.timing(1e-5), fake)


def test_short_simulator_output_fails(tmp_path):
    cell = _cell("nelvet__inv_1")
    fake = fake_simulator(tmp_path, "printf '0 0 0.5\\n1e-4 0 0.5\\n' > tied.txt")
    with pytest.raises(BenchError, match="the run covers 0 to 0.0001 s"):
        hy.run_sweep(cell, hy.tied_sweep(cell), fake_run(tmp_path), hy.timing(1e-5), fake)


def test_stale_simulator_output_is_not_read(tmp_path):
    cell = _cell("nelvet__inv_1")
    run = fake_run(tmp_path)
    (run.folder / "tied").mkdir(parents=True)
    (run.folder / "tied" / "tied.txt").write_text((CASES / "hysteresis_garbled.txt").read_text())
    with pytest.raises(BenchError, match="cannot read simulator output"):
        hy.run_sweep(cell, hy.tied_sweep(cell), run, hy.timing(1e-5), fake_simulator(tmp_path, "exit 0"))


def test_simulator_error_fails(tmp_path):
    cell = _cell("nelvet__inv_1")
    fake = fake_simulator(tmp_path, "echo 'Error: no such vector v(y)'")
    with pytest.raises(NgspiceError, match="no such vector"):
        hy.run_sweep(cell, hy.tied_sweep(cell), fake_run(tmp_path), hy.timing(1e-5), fake)


# Runs, with the probe and the sweeps stood in for

def _edge(delay, direction):
    return step_probe.Figures(direction, delay, None if delay is None else delay, delay is not None)


@pytest.fixture
def stand_ins(monkeypatch):
    calls = {"edges": [_edge(9.6e-6, "fall"), _edge(2.6e-6, "rise")], "sweeps": [], "times": []}

    def probe(cell, run, load, ngspice="ngspice"):
        return calls["edges"]

    def sweep(cell, sweep, run, times, ngspice="ngspice"):
        calls["sweeps"].append(sweep.name)
        calls["times"].append(times)
        _, ramps, _ = hy.waveforms(cell, sweep, times, VDD)
        return [(ramp, 0.41 if ramp.rising else 0.22) for ramp in ramps]

    monkeypatch.setattr(runs, "step_response", probe)
    monkeypatch.setattr(hy, "run_sweep", sweep)
    return calls


def test_gate_runs_tied_and_each_input(stand_ins, tmp_path):
    figures = hy.measure(_cell("th22"), fake_run(tmp_path))
    assert stand_ins["sweeps"] == ["tied", "a_0", "b_0"]
    assert set(figures) == {"v_up_mv", "v_down_mv", "hysteresis_mv", "input_hysteresis_mv",
                            "input_threshold_low_mv", "input_threshold_high_mv"}
    assert figures["input_hysteresis_mv"] == pytest.approx(190.0)


def test_mismatch_sample_runs_only_the_tied_sweep(stand_ins, tmp_path):
    run = Run(Setup("tt", VDD, ("* no models",)), NETLIST, tmp_path / "run", sampled=True)
    figures = hy.measure(_cell("th22"), run)
    assert stand_ins["sweeps"] == ["tied"]
    assert set(figures) == {"v_up_mv", "v_down_mv", "hysteresis_mv"}


@pytest.mark.parametrize("order", [1, -1])
def test_ramps_are_timed_from_the_slower_edge(stand_ins, tmp_path, order):
    stand_ins["edges"] = stand_ins["edges"][::order]
    hy.measure(_cell("nelvet__inv_1"), fake_run(tmp_path), rate_scale=0.5)
    (times,) = stand_ins["times"]
    assert times.ramp == pytest.approx(2 * hy.RAMP_EDGES * 9.6e-6, rel=1e-9, abs=0)
    assert times.settle == pytest.approx(hy.SETTLE_EDGES * 9.6e-6, rel=1e-9, abs=0)


def test_one_edge_without_a_delay_times_from_the_other(stand_ins, tmp_path):
    stand_ins["edges"] = [_edge(None, "fall"), _edge(2.6e-6, "rise")]
    hy.measure(_cell("nelvet__inv_1"), fake_run(tmp_path))
    assert stand_ins["times"][0].ramp == pytest.approx(hy.RAMP_EDGES * 2.6e-6, rel=1e-9, abs=0)


def test_no_step_response_gives_no_numbers(stand_ins, tmp_path):
    stand_ins["edges"] = [_edge(None, "fall"), _edge(None, "rise")]
    figures = hy.measure(_cell("th22"), fake_run(tmp_path))
    assert stand_ins["sweeps"] == []
    assert len(figures) == 6 and set(figures.values()) == {None}


# Command line

def test_missing_netlist_exits_1(capsys, tmp_path):
    status = hy.main(["--cell", "nelvet__inv_1", "--run-dir", str(tmp_path), "--corner", "tt",
                      "--netlist", str(tmp_path / "nelvet__inv_1.spice")])
    output = capsys.readouterr()
    assert status == 1
    assert output.out == ""
    assert "cannot read netlist" in output.err


@pytest.mark.parametrize("scale", ["0", "-0.5", "nan"])
def test_rate_scale_that_is_not_above_0_exits_1(capsys, tmp_path, scale):
    status = hy.main(["--cell", "nelvet__inv_1", "--run-dir", str(tmp_path), "--corner", "tt", "--rate-scale", scale])
    assert status == 1
    assert "leaves no ramp" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# ngspice

@pytest.mark.ngspice
def test_every_run_of_measure_uses_the_given_simulator(tmp_path):
    fake = fake_simulator(tmp_path, "echo 'Error: fake simulator'")
    with pytest.raises((BenchError, NgspiceError), match="fake simulator"):
        hy.measure(_cell("nelvet__inv_1"), fake_run(tmp_path), ngspice=fake)


@pytest.fixture(scope="module")
def inverter_rates(tmp_path_factory):
    """INV_1 figures at tt and ss, at the bench's ramp rate and at half of it."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make extract' in {ROOT} first")
    cell = runs.read_cell("nelvet__inv_1", NETLIST)
    probe = runs.step_response
    results = {}
    # The step response does not depend on the ramp rate, so each corner's probe runs once
    with pytest.MonkeyPatch.context() as patch:
        for corner in ("tt", "ss"):
            edges = []

            def probe_once(*args, edges=edges):
                if not edges:
                    edges.extend(probe(*args))
                return list(edges)

            patch.setattr(runs, "step_response", probe_once)
            for scale in (1.0, 0.5):
                run = runs.local_run("nelvet__inv_1", corner, tmp_path_factory.mktemp(f"{corner}_rate_{scale:g}"))
                results[corner, scale] = hy.measure(cell, run, rate_scale=scale)
    return results


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_half_the_ramp_rate_moves_each_threshold_under_1_mv(inverter_rates, corner):
    bench, slower = inverter_rates[corner, 1.0], inverter_rates[corner, 0.5]
    for name in ("v_up_mv", "v_down_mv"):
        assert bench[name] is not None and slower[name] is not None
        assert abs(bench[name] - slower[name]) < 1.0, (name, bench[name], slower[name])
    assert bench["v_up_mv"] > bench["v_down_mv"]


@pytest.mark.ngspice
def test_tt_thresholds_agree_with_a_second_ramp(inverter_rates, tmp_path):
    # Second estimate: a deck of our own with a triangle of 2 s ramps, about thirteen times slower
    # than the bench's at tt, and the thresholds taken by ngspice's own measure at mid-rail, so
    # neither the bench's deck writer nor its crossing code takes part. A DC sweep cannot serve:
    # with the kit's start-up settings ngspice does not start each DC point from the last, and
    # the bistable core jumps between its states.
    setup = corner_setup(read_corners()["tt"], spice_options())
    deck = "\n".join([
        "* INV_1 switching thresholds by a slow triangle",
        *setup.header,
        f".include {NETLIST}",
        "vvpwr vpwr 0 0.5", "vvpb vpb 0 0.5", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
        "va a 0 pwl(0 0 1m 0 2.001 0.5 4.001 0 4.002 0)",
        "xdut a vgnd vnb vpb vpwr y nelvet__inv_1",
        ".control",
        "tran 0.4m 4.002 0 0.4m",
        "meas tran v_up find v(a) when v(y)=0.25 fall=1",
        "meas tran v_down find v(a) when v(y)=0.25 rise=1",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "deck.spice").write_text(deck)
    log = run_ngspice(tmp_path / "deck.spice", tmp_path)
    ramp = printed_values(log, ["v_up", "v_down"], str(tmp_path / "ngspice.log"))
    assert ramp["v_up"] > ramp["v_down"]

    bench = inverter_rates["tt", 1.0]
    assert bench["v_up_mv"] == pytest.approx(ramp["v_up"] * 1e3, abs=1.0)
    assert bench["v_down_mv"] == pytest.approx(ramp["v_down"] * 1e3, abs=1.0)
    assert bench["hysteresis_mv"] == pytest.approx((ramp["v_up"] - ramp["v_down"]) * 1e3, abs=2.0)


@pytest.mark.ngspice
def test_output_that_never_falls_is_no_number(capsys, tmp_path):
    status = hy.main(["--cell", "nelvet__inv_1", "--netlist", str(CASES / "hysteresis_inv_1_open_m2.spice"),
                      "--run-dir", str(tmp_path), "--corner", "tt"])
    output = capsys.readouterr()
    assert status == 0, output.err
    assert "v_up_mv = no number" in output.out.splitlines()


@pytest.mark.ngspice
def test_or_gate_thresholds_of_each_input(monkeypatch, tmp_path):
    run = runs.local_run("th12", "tt", tmp_path, netlist=TH12)
    cell = runs.read_cell("th12", run.netlist, TABLE)
    found = {}
    sweep_run = hy.run_sweep

    def recorded(cell, sweep, *args, **kwargs):
        found[sweep.name] = sweep_run(cell, sweep, *args, **kwargs)
        return found[sweep.name]

    monkeypatch.setattr(hy, "run_sweep", recorded)
    figures = hy.measure(cell, run)

    assert len(figures) == 6
    assert all(value is not None for value in figures.values()), figures
    assert sorted(found) == ["a_0", "b_0", "tied"]
    for pin in cell.inputs:
        ramps = [(ramp, value) for name, pairs in found.items() if name != "tied" for ramp, value in pairs
                 if ramp.pins == (pin,)]
        up = [value for ramp, value in ramps if ramp.rising]
        down = [value for ramp, value in ramps if not ramp.rising]
        assert up and down
        assert min(up) > max(down), (pin, up, down)
