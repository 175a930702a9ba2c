import numpy as np
import pytest

from char import characterise as ch
from char import step_probe as sp
from char.logic import Logic
from nelvet.config import read_corners, spice_options
from nelvet.ngspice import NgspiceError
from tests.paths import ROOT

VDD = 0.5
INV = {"name": "nelvet__inv_1", "inputs": ["A"], "outputs": ["Y"], "function": "!A", "drive": 1, "sites": 6}
TH22 = {"name": "th22", "inputs": ["A", "B"], "outputs": ["Y"], "function": "", "drive": 1, "threshold": 2,
        "weights": {}}
NETLIST = ROOT / "build" / "extracted" / "nelvet__inv_1.spice"

# Probe figures of INV_1 at tt on its extracted layout (char/step_probe.py --load 1f 50f)
TT_EXPECTED = ch.Expected((1e-15, 50e-15), (11.9e-6, 86.9e-6), (9.03e-6, 44.2e-6), 5.71e-6)


def _probe_edge(load, input_edge, delay, transition):
    figures = sp.Figures("fall" if input_edge == "rise" else "rise", delay, transition, True)
    return sp.Edge("tt", input_edge, figures, 1e-3, 3, load)


def _inverter_change(edge):
    (arc,) = Logic(INV).arcs()
    return dict(arc.changes)[edge]


def _waveform(trial, output_points, current=None, points=2001):
    """A table as the deck writes it for an inverter: time, A, Y, four supplies, A's source, the load."""
    time = np.linspace(0.0, trial.stop, points)
    rising_in = trial.change.input_rises
    low, high = (0.0, VDD) if rising_in else (VDD, 0.0)
    moved = np.interp(time, [trial.edge_start, trial.edge_start + trial.ramp], [low, high])
    output = np.interp(time, *zip(*output_points))
    table = np.zeros((points, 9))
    table[:, 0], table[:, 1], table[:, 2] = time, moved, output
    if current is not None:
        for column, values in current.items():
            table[:, column] = values(time)
    return table


def _falling_trial(slew=1e-6, stop=None):
    trial = ch.make_trial("A_any_fall_0_0", _inverter_change("fall"), slew, 1e-15, TT_EXPECTED, slew)
    if stop is not None:
        trial = ch.Trial(**{**trial.__dict__, "stop": stop})
    return trial


# Grids and time axes

def test_slew_grid_runs_from_a_twentieth_of_the_fastest_edge_to_the_slowest():
    grid = ch.slew_grid(TT_EXPECTED)
    assert len(grid) == ch.SLEW_POINTS
    # three significant digits
    assert grid[0] == pytest.approx(5.71e-6 / 20, rel=5e-3)
    assert grid[-1] == pytest.approx(44.2e-6, rel=5e-3)
    assert np.all(np.diff(grid) > 0)


def test_slew_grid_without_a_range_fails():
    flat = ch.Expected((1e-15, 50e-15), (1e-6, 2e-6), (1e-7, 1e-7), 1e-6 * 20)
    with pytest.raises(ch.CharError, match="no usable slew range"):
        ch.slew_grid(flat)


def test_expected_edges_take_the_slowest_of_both_edges_in_either_order():
    edges = [_probe_edge(1e-15, "rise", 11.9e-6, 9.03e-6), _probe_edge(1e-15, "fall", 3.49e-6, 5.71e-6),
             _probe_edge(50e-15, "rise", 86.9e-6, 44.2e-6), _probe_edge(50e-15, "fall", 37e-6, 38.2e-6)]
    for order in (edges, edges[::-1]):
        expected = ch.expected_from_probe(order)
        assert expected.loads == (1e-15, 50e-15)
        assert expected.delays == (11.9e-6, 86.9e-6)
        assert expected.transitions == (9.03e-6, 44.2e-6)
        assert expected.fastest == 5.71e-6


def test_incomplete_probe_edge_fails():
    edges = [_probe_edge(1e-15, "rise", 11.9e-6, 9.03e-6),
             sp.Edge("tt", "fall", sp.Figures("rise", None, None, False), 10.0, 8, 1e-15),
             _probe_edge(50e-15, "rise", 86.9e-6, 44.2e-6), _probe_edge(50e-15, "fall", 37e-6, 38.2e-6)]
    with pytest.raises(ch.CharError, match="incomplete edges"):
        ch.expected_from_probe(edges)


def test_probe_at_one_load_fails():
    edges = [_probe_edge(1e-15, "rise", 11.9e-6, 9.03e-6), _probe_edge(1e-15, "fall", 3.49e-6, 5.71e-6)]
    with pytest.raises(ch.CharError, match="light and a heavy"):
        ch.expected_from_probe(edges)


def test_expected_edge_is_linear_in_the_load():
    delay, transition = TT_EXPECTED.at(25.5e-15)
    assert delay == pytest.approx((11.9e-6 + 86.9e-6) / 2)
    assert transition == pytest.approx((9.03e-6 + 44.2e-6) / 2)
    assert TT_EXPECTED.at(0.0) == TT_EXPECTED.at(1e-15)
    # past the heavy probe the line goes on
    assert TT_EXPECTED.at(99e-15)[0] == pytest.approx(11.9e-6 + 2 * 75e-6)


def test_largest_time_step_is_a_fixed_fraction_of_the_expected_edge():
    trial = ch.make_trial("t", _inverter_change("fall"), 6e-6, 1e-15, TT_EXPECTED, 3e-7)
    edge = 6e-6 / 0.6 + 11.9e-6 + 9.03e-6
    assert trial.ramp == pytest.approx(10e-6)
    assert trial.max_step == pytest.approx(edge / ch.STEPS_PER_EDGE)
    assert ch.make_trial("t", _inverter_change("fall"), 6e-6, 1e-15, TT_EXPECTED, 3e-7,
                         steps_per_edge=200).max_step == pytest.approx(edge / 200)
    assert trial.edge_start == pytest.approx(0.05 * edge)
    assert trial.stop == pytest.approx(trial.edge_start + 10e-6 + 4 * (11.9e-6 + 9.03e-6))


def test_inverter_input_is_one_ramp():
    trial = ch.make_trial("t", _inverter_change("rise"), 6e-6, 1e-15, TT_EXPECTED, 3e-7)
    points = ch.input_points(trial, Logic(INV), VDD)
    start = trial.edge_start
    assert points["A"] == [(0.0, VDD), (start, VDD), (start + 10e-6, 0.0), (2 * trial.stop, 0.0)]


def test_held_state_is_reached_along_its_path():
    logic = Logic(TH22)
    (arc,) = [arc for arc in logic.arcs() if (arc.related, arc.when) == ("A", "!B")]
    ((_, change),) = arc.changes
    trial = ch.make_trial("t", change, 6e-6, 1e-15, TT_EXPECTED, 3e-7)
    points = ch.input_points(trial, logic, VDD)
    quick = 3e-7 / 0.6
    # from A=B=1 (set), B falls after one settle step, then A makes the measured fall
    assert points["B"] == [(0.0, VDD), (trial.settle, VDD), (trial.settle + quick, 0.0), (2 * trial.stop, 0.0)]
    assert points["A"][:3] == [(0.0, VDD), (trial.edge_start, VDD), (trial.edge_start + trial.ramp, 0.0)]
    assert trial.edge_start > trial.settle + quick


def test_last_move_of_a_path_is_held_before_the_measured_edge():
    logic = Logic(TH22)
    (arc,) = [arc for arc in logic.arcs() if (arc.related, arc.when) == ("A", "!B")]
    ((_, change),) = arc.changes
    trial = ch.make_trial("t", change, 6e-6, 1e-15, TT_EXPECTED, 3e-7)
    edge = 6e-6 / 0.6 + 11.9e-6 + 9.03e-6
    assert trial.settle == pytest.approx(ch.DWELL_EDGES * (3e-7 / 0.6 + 11.9e-6 + 9.03e-6))
    assert trial.edge_start == pytest.approx(2 * trial.settle + ch.LEAD_EDGES * edge)
    assert trial.max_step == pytest.approx(max(edge / ch.STEPS_PER_EDGE, trial.settle / ch.DWELL_STEPS))


@pytest.mark.parametrize("dwell", [0.05, 0.2])
def test_dwell_of_the_cell_sets_the_hold_and_the_largest_step(dwell):
    logic = Logic(TH22)
    (arc,) = [arc for arc in logic.arcs() if (arc.related, arc.when) == ("A", "!B")]
    ((_, change),) = arc.changes
    trial = ch.make_trial("t", change, 6e-6, 1e-15, TT_EXPECTED, 3e-7, dwell=dwell)
    assert trial.settle == dwell
    assert trial.max_step == pytest.approx(dwell / ch.DWELL_STEPS)
    # an inverter's arc has no path to hold, so the dwell changes nothing
    plain = ch.make_trial("t", _inverter_change("fall"), 6e-6, 1e-15, TT_EXPECTED, 3e-7)
    held = ch.make_trial("t", _inverter_change("fall"), 6e-6, 1e-15, TT_EXPECTED, 3e-7, dwell=dwell)
    assert (held.edge_start, held.max_step, held.stop) == (plain.edge_start, plain.max_step, plain.stop)


def test_hold_ends_after_its_path_has_settled():
    logic = Logic(TH22)
    state = next(state for state in logic.leakage_states() if not logic.unique(state.vector) and state.output == 1)
    hold = ch.make_hold("hold_0", state, logic.states()[state], TT_EXPECTED, 3e-7)
    points = ch.input_points(hold, logic, VDD)
    assert hold.stop == pytest.approx(3 * hold.settle)
    assert points["A"][0][1] == points["B"][0][1] == VDD
    assert [level for _, level in points["A"]][-1] + [level for _, level in points["B"]][-1] == VDD


# Measurement on made-up waveforms

def test_delay_and_slew_by_the_library_thresholds():
    trial = _falling_trial()
    start, ramp = trial.edge_start, trial.ramp
    # input at 50 % at start + ramp / 2; output falls linearly over 10 us from start + 5 us
    fall = start + 5e-6
    table = _waveform(trial, [(0.0, VDD), (fall, VDD), (fall + 10e-6, 0.0), (trial.stop, 0.0)])
    found = ch.measure(trial, table, Logic(INV), VDD)
    assert found.delay == pytest.approx(fall + 5e-6 - (start + ramp / 2), rel=1e-3)
    assert found.transition == pytest.approx(6e-6, rel=1e-3)


def test_charge_peak_and_slope_of_the_edge():
    trial = _falling_trial()
    fall = trial.edge_start + 5e-6
    # VPWR (column 3) delivers 2 nA for 1 us on top of 10 pA, so 2 fC, and VGND (column 5) takes it back;
    # ngspice signs the first negative
    pulse = lambda time: 10e-12 + 2e-9 * ((time > fall) & (time < fall + 1e-6))  # noqa: E731
    table = _waveform(trial, [(0.0, VDD), (fall, VDD), (fall + 10e-6, 0.0), (trial.stop, 0.0)],
                      {3: lambda time: -pulse(time), 5: pulse}, points=200001)
    found = ch.measure(trial, table, Logic(INV), VDD)
    assert found.charges["VPWR"] == pytest.approx(2e-15, rel=0.01, abs=0)
    assert ch.energy(found, VDD) == pytest.approx(1e-15, rel=0.01, abs=0)
    assert found.charges["VGND"] == pytest.approx(-2e-15, rel=0.01, abs=0)
    assert found.charges["VPB"] == pytest.approx(0.0, rel=0, abs=1e-24)
    assert found.peaks["VPWR"] == pytest.approx(2.01e-9, rel=1e-6, abs=0)
    assert found.steepest == pytest.approx(VDD / 10e-6, rel=1e-6)


def test_rise_energy_counts_what_the_load_takes_through_kcl():
    trial = ch.make_trial("A_any_rise_0_0", _inverter_change("rise"), 1e-6, 1e-15, TT_EXPECTED, 1e-6)
    rise = trial.edge_start + 5e-6
    # VPWR (column 3) gives 2 fC in 1 us and the load (column 8) takes all of it, so VPB gives nothing
    pulse = lambda time: 2e-9 * ((time > rise) & (time < rise + 1e-6))  # noqa: E731
    table = _waveform(trial, [(0.0, 0.0), (rise, 0.0), (rise + 10e-6, VDD), (trial.stop, VDD)],
                      {3: lambda time: -pulse(time), 8: pulse}, points=200001)
    found = ch.measure(trial, table, Logic(INV), VDD)
    assert found.charges["VPB"] == pytest.approx(0.0, rel=0, abs=1e-24)
    assert ch.energy(found, VDD) == pytest.approx(1e-15, rel=0.01, abs=0)
    # read the other way round, the load would give the charge and VPB would take it back
    table[:, 8] *= -1
    assert ch.energy(ch.measure(trial, table, Logic(INV), VDD), VDD) == pytest.approx(-1e-15, rel=0.01, abs=0)


def test_current_columns_must_match_the_probes():
    with pytest.raises(ch.CharError, match="expected 6 current columns"):
        ch.drawn_currents(np.zeros((3, 5)), Logic(INV))


@pytest.mark.parametrize("end, fails", [(0.0104, True), (0.0096, False)])
def test_output_must_end_within_two_percent_of_its_rail(end, fails):
    trial = _falling_trial()
    fall = trial.edge_start + 5e-6
    table = _waveform(trial, [(0.0, VDD), (fall, VDD), (fall + 10e-6, end), (trial.stop, end)])
    if fails:
        with pytest.raises(ch.CharError, match="ends at"):
            ch.measure(trial, table, Logic(INV), VDD)
    else:
        ch.measure(trial, table, Logic(INV), VDD)


@pytest.mark.parametrize("start, fails", [(0.4896, True), (0.4904, False)])
def test_output_must_start_within_two_percent_of_its_rail(start, fails):
    trial = _falling_trial()
    fall = trial.edge_start + 5e-6
    table = _waveform(trial, [(0.0, start), (fall, start), (fall + 10e-6, 0.0), (trial.stop, 0.0)])
    if fails:
        with pytest.raises(ch.CharError, match="when the edge starts"):
            ch.measure(trial, table, Logic(INV), VDD)
    else:
        ch.measure(trial, table, Logic(INV), VDD)


def test_output_that_crosses_back_fails():
    trial = _falling_trial()
    fall = trial.edge_start + 5e-6
    table = _waveform(trial, [(0.0, VDD), (fall, VDD), (fall + 4e-6, 0.2), (fall + 5e-6, 0.3),
                              (fall + 10e-6, 0.0), (trial.stop, 0.0)])
    with pytest.raises(ch.CharError, match="crosses 50% of the swing 2 times"):
        ch.measure(trial, table, Logic(INV), VDD)


def test_run_that_stops_short_fails():
    trial = _falling_trial()
    short = ch.Trial(**{**trial.__dict__, "stop": trial.stop * 0.9})
    fall = trial.edge_start + 5e-6
    table = _waveform(short, [(0.0, VDD), (fall, VDD), (fall + 10e-6, 0.0), (trial.stop, 0.0)])
    with pytest.raises(ch.CharError, match="short of"):
        ch.measure(trial, table, Logic(INV), VDD)


def test_time_that_does_not_rise_fails():
    trial = _falling_trial()
    table = _waveform(trial, [(0.0, VDD), (trial.stop, 0.0)])
    table[5, 0] = table[4, 0]
    with pytest.raises(ch.CharError, match="does not increase"):
        ch.measure(trial, table, Logic(INV), VDD)


# Tables and leakage

def test_slowest_side_state_is_taken_at_each_point_in_either_order():
    first = {"cell_rise": np.array([[1.0, 5.0]]), "rise_transition": np.array([[10.0, 50.0]])}
    second = {"cell_rise": np.array([[2.0, 4.0]]), "rise_transition": np.array([[20.0, 40.0]])}
    for order in ([first, second], [second, first]):
        found = ch.slowest(order, "cell_rise", "rise_transition")
        assert found["cell_rise"].tolist() == [[2.0, 5.0]]
        # the transition is that of the state whose delay was taken
        assert found["rise_transition"].tolist() == [[20.0, 50.0]]


LOG = """
leak0_vpwr = -2.000000e-12
leak0_vpb = -1.000000e-15
leak0_vgnd = 2.001000e-12
leak0_vnb = 0.000000e+00
leak0_in_a = 0.000000e+00
leak0_out = 4.999000e-01
"""


def test_leakage_is_the_power_of_every_source():
    logic = Logic(INV)
    state = logic.leakage_states()[0]
    (watts,) = ch.read_leakage(LOG, [state], logic, VDD, "ngspice.log")
    # VPWR gives 2 pA and VPB 1 fA at 0.5 V; the ground sources give nothing at 0 V
    assert watts == pytest.approx(0.5 * 2.001e-12, abs=0)


def test_leakage_takes_vpb_from_kcl():
    # VPB's printed current is off by 1 pA, and VPWR and VGND still balance with the 1 fA that VPB gives
    logic = Logic(INV)
    (watts,) = ch.read_leakage(LOG.replace("-1.000000e-15", "-1.001000e-12"), logic.leakage_states()[:1], logic,
                               VDD, "ngspice.log")
    assert watts == pytest.approx(0.5 * 2.001e-12, abs=0)


def test_leakage_of_a_state_with_an_input_high():
    # A high: its source gives 1 pA at 0.5 V, VPWR 2 pA, and VGND takes the 3 pA with VPB's 1 fA
    logic = Logic(INV)
    state = next(state for state in logic.leakage_states() if state.vector == (1,))
    log = LOG.replace("leak0_in_a = 0.000000e+00", "leak0_in_a = -1.000000e-12").replace(
        "2.001000e-12", "3.001000e-12").replace("4.999000e-01", "1.000000e-03")
    (watts,) = ch.read_leakage(log, [state], logic, VDD, "ngspice.log")
    assert watts == pytest.approx(0.5 * 3.001e-12, abs=0)


@pytest.mark.parametrize("change", [("leak0_vpb = -1.000000e-15", ""), ("-1.000000e-15", "-1.0e-15x"),
                                    ("4.999000e-01", "2.000000e-01")])
def test_garbled_or_missing_leakage_fails(change):
    logic = Logic(INV)
    with pytest.raises(ch.CharError):
        ch.read_leakage(LOG.replace(*change), logic.leakage_states()[:1], logic, VDD, "ngspice.log")


def test_held_leakage_is_read_at_the_end_of_the_hold():
    logic = Logic(TH22)
    state = next(state for state in logic.leakage_states() if not logic.unique(state.vector) and state.output == 1)
    hold = ch.make_hold("hold_0", state, logic.states()[state], TT_EXPECTED, 3e-7)
    # columns: time, A, B, Y, VPWR, VPB, VGND, VNB, A's source, B's source, the load
    table = np.zeros((3, 11))
    table[:, 0] = [0.0, hold.stop / 2, hold.stop]
    table[-1, 1:4] = [level * VDD for level in state.vector] + [VDD]
    table[-1, 4], table[-1, 6] = -3e-12, 3e-12
    # VPB's own column is not read, and the load's is: 1 pA still flowing into it comes from VPB
    table[-1, 5] = 1e-12
    assert ch.held_leakage(hold, table, logic, VDD) == pytest.approx(1.5e-12, abs=0)
    table[-1, 10] = 1e-12
    assert ch.held_leakage(hold, table, logic, VDD) == pytest.approx(2e-12, abs=0)
    table[-1, 10] = 0.0
    assert ch.held_leakage(hold, table, logic, VDD) == pytest.approx(1.5e-12, abs=0)
    table[-1, 3] = 0.4
    with pytest.raises(ch.CharError, match="holds at"):
        ch.held_leakage(hold, table, logic, VDD)


# Inputs

def test_missing_netlist_fails(tmp_path):
    corner = read_corners()["tt"]
    with pytest.raises(ch.CharError, match="make extract"):
        ch.prepare("nelvet__inv_1", INV, corner, "gmin=1e-15", tmp_path, netlist_dir=tmp_path)


def test_missing_netlist_fails_the_command(tmp_path):
    status = ch.main(["--cells", "nelvet__inv_1", "--corners", "tt", "--run-dir", str(tmp_path / "run"),
                      "--out-dir", str(tmp_path / "lib"), "--netlist-dir", str(tmp_path)])
    assert status == 2
    assert not (tmp_path / "lib").exists()


def _job(tmp_path):
    corner = read_corners()["tt"]
    job = ch.prepare("nelvet__inv_1", INV, corner, spice_options(), tmp_path, netlist_dir=NETLIST.parent)
    job.expected, job.slews = TT_EXPECTED, ch.slew_grid(TT_EXPECTED)
    return job


def test_garbled_ngspice_line_fails(tmp_path, monkeypatch):
    job = _job(tmp_path)
    trial = _falling_trial()

    def fake(deck, folder):
        (folder / "trial_0.txt").write_text(" 0.0 0 0.5 0 0 0 0 0 0\n 1e-6 0 0.5 0 0 0 0 0 0x\n")
        return ""

    monkeypatch.setattr(ch, "run_ngspice", fake)
    with pytest.raises(ch.CharError, match="trial_0.txt:2: cannot parse"):
        ch.simulate(job, [trial], [])


def test_missing_ngspice_output_fails(tmp_path, monkeypatch):
    job = _job(tmp_path)
    monkeypatch.setattr(ch, "run_ngspice", lambda deck, folder: "")
    with pytest.raises(ch.CharError, match="wrote no trial_0.txt"):
        ch.simulate(job, [_falling_trial()], [])


def test_ngspice_failure_fails(tmp_path, monkeypatch):
    job = _job(tmp_path)

    def fake(deck, folder):
        raise NgspiceError("ngspice failed on deck.spice with exit status 1")

    monkeypatch.setattr(ch, "run_ngspice", fake)
    with pytest.raises(ch.CharError, match="exit status 1"):
        ch.simulate(job, [_falling_trial()], [])


def test_run_that_stops_short_in_ngspice_output_fails(tmp_path, monkeypatch):
    job = _job(tmp_path)
    trial = _falling_trial()

    def fake(deck, folder):
        rows = [f" {time:.6e} 0 0.5 0 0 0 0 0 0" for time in np.linspace(0.0, trial.stop / 2, 50)]
        (folder / "trial_0.txt").write_text("\n".join(rows) + "\n")
        return ""

    monkeypatch.setattr(ch, "run_ngspice", fake)
    with pytest.raises(ch.CharError, match="short of"):
        ch.simulate(job, [trial], [])


def test_deck_loads_models_options_and_each_trial():
    job = _job(ROOT / "build" / "unused")
    trial = _falling_trial()
    text = ch.deck(job, [trial], Logic(INV).leakage_states())
    lines = text.splitlines()
    assert lines[0].startswith("* nelvet__inv_1 characterisation, tt")
    assert f".option {spice_options()}" in lines
    assert ".temp 25" in lines
    assert "xdut a vgnd vnb vpb vpwr y nelvet__inv_1" in lines
    assert f"tran {trial.max_step:.6g} {trial.stop:.9g} 0 {trial.max_step:.6g}" in lines
    assert "wrdata trial_0.txt v(a) v(y) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb) i(vin_a) i(vload)" in lines
    assert "vload y load 0" in lines and "cload load 0 1e-15" in lines
    assert lines.count("op") == 2


# Half the time step (design review R6)

@pytest.fixture(scope="module")
def halved(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make extract' in {ROOT} first")
    job = _job(tmp_path_factory.mktemp("halved"))
    falling, rising = _inverter_change("fall"), _inverter_change("rise")
    slew, load = float(job.slews[3]), float(ch.LOADS[3])
    trials = []
    for label, steps in (("normal", ch.STEPS_PER_EDGE), ("half", 2 * ch.STEPS_PER_EDGE)):
        trials.append(ch.make_trial(f"arc_{label}", falling, slew, load, TT_EXPECTED, float(job.slews[0]), steps))
        # the supply bench's edge: Y rises into 1 pF on a slow input
        trials.append(ch.make_trial(f"supply_{label}", rising, 10e-3, 1e-12, TT_EXPECTED, float(job.slews[0]), steps))
    results, _ = ch.simulate(job, trials, [])
    return trials, results


@pytest.mark.ngspice
def test_arc_holds_at_half_the_time_step(halved):
    trials, results = halved
    assert trials[2].max_step == pytest.approx(trials[0].max_step / 2)
    normal, half = results["arc_normal"], results["arc_half"]
    assert half.delay == pytest.approx(normal.delay, rel=0.01)
    assert half.transition == pytest.approx(normal.transition, rel=0.01)


@pytest.mark.ngspice
def test_supply_edge_holds_at_half_the_time_step(halved):
    _, results = halved
    normal, half = results["supply_normal"], results["supply_half"]
    assert half.peaks["VPWR"] == pytest.approx(normal.peaks["VPWR"], rel=0.01, abs=0)
    assert half.delay == pytest.approx(normal.delay, rel=0.01)


@pytest.mark.ngspice
def test_supply_peak_matches_the_load_current(halved):
    # Hand check: with 1 pF on Y the peak VPWR current is the load's C dV/dt, within 5 %
    _, results = halved
    found = results["supply_normal"]
    assert found.peaks["VPWR"] == pytest.approx(1e-12 * found.steepest, rel=0.05, abs=0)
    # and what VPWR gives less what VGND takes over the rising edge is C dV within 2 %; the charge
    # into VGND is the negative of the charge that it delivers
    taken = -found.charges["VGND"]
    assert taken > 0
    assert found.charges["VPWR"] - taken == pytest.approx(1e-12 * VDD, rel=0.02, abs=0)


# Tables from measurements

def _synthetic(logic, slews, delays):
    """Made-up results: each side state's delay from delays, 1 fC from VPWR, 0.5 fC from each input."""
    results = {}
    for arc in logic.arcs():
        for edge, change in arc.changes:
            for slew_index in range(len(slews)):
                for load_index in range(len(ch.LOADS)):
                    name = f"{arc.related}_{ch._side_label(arc)}_{edge}_{slew_index}_{load_index}"
                    charges = {"VPWR": 1e-15, "VPB": 0.0, "VGND": -1e-15, "VNB": 0.0}
                    charges |= {pin: 0.5e-15 if pin == arc.related else 0.0 for pin in logic.inputs}
                    delay = delays[arc.related, arc.when, edge] * (1 + slew_index + load_index)
                    results[name] = ch.Measured(delay, 2 * delay, charges, {}, 0.0)
    return results


def test_gate_view_has_side_state_arcs_and_slowest_default_arcs():
    logic = Logic(TH22)
    job = ch.CellJob("th22", read_corners()["tt"], logic, ROOT, ("A", "B"), 10.0, False, ROOT, "")
    job.slews = np.array([1e-7, 1e-6])
    delays = {("A", "B", "rise"): 3e-6, ("A", "!B", "fall"): 5e-6, ("B", "A", "rise"): 4e-6, ("B", "!A", "fall"): 2e-6}
    states = logic.leakage_states()
    view = ch.build_view(job, _synthetic(logic, job.slews, delays), [1e-12] * len(states), states)
    assert view.statetable[1] == ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]
    conditional = {(timing.related, timing.when): sorted(timing.tables) for timing in view.timings if timing.when}
    assert conditional[("A", "B")] == ["cell_rise", "rise_transition"]
    assert conditional[("A", "!B")] == ["cell_fall", "fall_transition"]
    default = {timing.related: timing.tables for timing in view.timings if not timing.when}
    assert default["A"]["cell_rise"][1, 2] == pytest.approx(3e-6 * 4)
    assert default["A"]["cell_fall"][0, 0] == pytest.approx(5e-6)
    assert default["B"]["fall_transition"][0, 0] == pytest.approx(4e-6)
    # 0.5 fC over 0.5 V from both input edges
    assert view.capacitance["A"] == {"rise": pytest.approx(1e-15, abs=0), "fall": pytest.approx(1e-15, abs=0)}
    assert len(view.leakage) == 6 and ("!A & B & Y", 1e-12) in view.leakage


def test_rise_energy_leaves_out_the_load():
    logic = Logic(INV)
    job = ch.CellJob("nelvet__inv_1", read_corners()["tt"], logic, ROOT, ("A",), 6.5688, False, ROOT, "")
    job.slews = np.array([1e-7, 1e-6])
    results = _synthetic(logic, job.slews, {("A", "", "rise"): 1e-6, ("A", "", "fall"): 2e-6})
    view = ch.build_view(job, results, [1e-12, 2e-12], logic.leakage_states())
    (power,) = view.powers
    # VPWR gives 1 fC at 0.5 V, so 0.5 fJ; the rise gives up the load's C Vdd^2 (1 fF: 0.25 fJ, 50 fF: 12.5 fJ)
    assert power.tables["fall_power"][0, 0] == pytest.approx(0.5e-15, abs=0)
    assert power.tables["rise_power"][0, 0] == pytest.approx(0.25e-15, abs=0)
    assert power.tables["rise_power"][1, 5] == pytest.approx(0.5e-15 - 12.5e-15, abs=0)
    (timing,) = view.timings
    assert timing.when == "" and timing.sense == "negative_unate"
    assert view.function == "!A" and view.statetable is None
