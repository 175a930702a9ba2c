import math

import numpy as np
import pytest

from benches import runs
from benches import supply as su
from benches.runs import BenchError, Run
from char import step_probe
from nelvet.ngspice import NgspiceError, Setup, parse_table
from tests.fakes import fake_run, fake_simulator
from tests.paths import CASES, ROOT

VDD = 0.5
LOAD = su.LOAD
NETLIST = ROOT / "build" / "extracted" / "nelvet__inv_1.spice"
TABLE = CASES / "supply_cells.toml"
GATES = CASES / "supply_gates.spice"
FIGURES = ("period_s", "doublings", "rise_peak_na", "fall_peak_na", "rise_charge_ratio", "fall_charge_ratio",
           "rise_peak_ratio", "fall_vpwr_charge_cv", "rise_well_charge_ratio", "fall_well_charge_ratio")


def _cell(name):
    if name == "nelvet__inv_1":
        return runs.read_cell(name, NETLIST)
    if name == "th22":
        return runs.read_cell(name, CASES / "hysteresis_gates.spice", CASES / "hysteresis_cells.toml")
    return runs.read_cell(name, GATES, TABLE)


def _table(time, output, vpwr, vgnd, vpb=0.0, vnb=0.0, signal_in=0.0, vpb_error=0.0):
    # Currents are given as the bench counts them: out of VPWR and VPB into the cell, out of the cell into
    # VGND and VNB. ngspice writes each source's current as flowing into its positive node. The load takes
    # what KCL leaves, and VPB's own column carries vpb_error on top of its current.
    time = np.asarray(time, dtype=float)

    def column(values):
        return np.broadcast_to(np.asarray(values, dtype=float), time.shape)

    load = column(vpwr) + column(vpb) - column(vgnd) - column(vnb)
    return np.column_stack([time, column(signal_in), column(output), -column(vpwr), column(vgnd),
                            -column(vpb) - column(vpb_error), column(vnb), np.zeros_like(time), load])


# Trapezoid

@pytest.mark.parametrize("start, stop, expected", [
    # ends at 0.5 (value 1) and 3 (value 2): 0.5 * 1.5 + 1 * 3 + 1 * 3
    (0.5, 3.0, 6.75),
    (1.0, 2.0, 3.0),
    (0.0, 4.0, 8.0),
    # both ends inside one interval, where the values fall from 3 to 1
    (2.5, 3.5, 2.0),
])
def test_integral_against_a_hand_trapezoid(start, stop, expected):
    time = np.array([0.0, 1.0, 2.0, 4.0])
    values = np.array([0.0, 2.0, 4.0, 0.0])
    assert su.integral(time, values, start, stop) == pytest.approx(expected, rel=1e-12, abs=0)


# Made-up edges

TAU = 1e-3
# Crowbar current that VPWR gives and VGND takes back, a quarter of the load's peak current
CROWBAR = 0.25 * LOAD * VDD / TAU
EDGE_START = 5 * TAU
TIME = np.linspace(0.0, 30 * TAU, 300001)
DECAY = np.exp(-np.maximum(TIME - EDGE_START, 0.0) / TAU)
# |dY/dt|, and the load current C |dY/dt|
SLOPE = np.where(TIME > EDGE_START, VDD / TAU * DECAY, 0.0)
CHARGING = LOAD * SLOPE
RISING = VDD * (1 - DECAY)
FALLING = VDD * DECAY
# Y passes 2 % and 98 % of its swing here, on both edges
WINDOW_START = EDGE_START + TAU * math.log(1 / 0.98)
WINDOW_STOP = EDGE_START + TAU * math.log(50)


def test_rising_edge_against_hand_values():
    edge = su.edge_in(_table(TIME, RISING, CHARGING + CROWBAR, CROWBAR), 0.0, TIME[-1], rising=True, vdd=VDD)
    assert edge.rising
    assert edge.start == pytest.approx(WINDOW_START, rel=0, abs=1e-5 * TAU)
    assert edge.stop == pytest.approx(WINDOW_STOP, rel=0, abs=1e-5 * TAU)
    assert edge.swing == pytest.approx(0.96 * VDD, rel=1e-6, abs=0)
    assert edge.vpwr_charge - edge.vgnd_charge == pytest.approx(0.96 * LOAD * VDD, rel=1e-5, abs=0)
    assert edge.charge_ratio(LOAD) == pytest.approx(1.0, rel=1e-5, abs=0)

    # Y is steepest where the window opens, at 98 % of VDD/TAU, and so is VPWR
    assert edge.slope_peak == pytest.approx(0.98 * VDD / TAU, rel=1e-3, abs=0)
    assert edge.vpwr_peak == pytest.approx(0.98 * LOAD * VDD / TAU + CROWBAR, rel=1e-3, abs=0)
    assert edge.peak_ratio(LOAD) == pytest.approx(1 + CROWBAR / (0.98 * LOAD * VDD / TAU), rel=1e-3, abs=0)
    assert edge.well_charge == 0


def test_falling_edge_against_hand_values():
    edge = su.edge_in(_table(TIME, FALLING, CROWBAR, CHARGING + CROWBAR), 0.0, TIME[-1], rising=False, vdd=VDD)
    assert not edge.rising
    assert edge.start == pytest.approx(WINDOW_START, rel=0, abs=1e-5 * TAU)
    assert edge.stop == pytest.approx(WINDOW_STOP, rel=0, abs=1e-5 * TAU)
    assert edge.swing == pytest.approx(-0.96 * VDD, rel=1e-6, abs=0)
    assert edge.vpwr_charge - edge.vgnd_charge == pytest.approx(-0.96 * LOAD * VDD, rel=1e-5, abs=0)
    assert edge.charge_ratio(LOAD) == pytest.approx(1.0, rel=1e-5, abs=0)
    assert edge.vpwr_peak == pytest.approx(CROWBAR, rel=1e-9, abs=0)
    assert edge.slope_peak == pytest.approx(-0.98 * VDD / TAU, rel=1e-3, abs=0)

    # VPWR gives only the crowbar, over TAU ln 49
    figures = su.figures(su.Trial(1.0, None, edge), 0)
    expected = CROWBAR * TAU * math.log(49) / (LOAD * 0.96 * VDD)
    assert figures["fall_vpwr_charge_cv"] == pytest.approx(expected, rel=1e-5, abs=0)


def test_rail_currents_read_with_the_wrong_sign_give_minus_1():
    table = _table(TIME, RISING, -(CHARGING + CROWBAR), -CROWBAR)
    edge = su.edge_in(table, 0.0, TIME[-1], rising=True, vdd=VDD)
    assert edge.charge_ratio(LOAD) == pytest.approx(-1.0, rel=1e-5, abs=0)


def test_doubled_charge_gives_2():
    edge = su.edge_in(_table(TIME, RISING, 2 * CHARGING + CROWBAR, CROWBAR), 0.0, TIME[-1], rising=True, vdd=VDD)
    assert edge.charge_ratio(LOAD) == pytest.approx(2.0, rel=1e-5, abs=0)


def test_well_ties_carry_their_share_on_each_edge():
    # VPB gives 5 % of the charge on the rise and VNB takes 5 % on the fall
    rise = su.edge_in(_table(TIME, RISING, 0.95 * CHARGING + CROWBAR, CROWBAR, vpb=0.05 * CHARGING),
                      0.0, TIME[-1], rising=True, vdd=VDD)
    fall = su.edge_in(_table(TIME, FALLING, CROWBAR, 0.95 * CHARGING + CROWBAR, vnb=0.05 * CHARGING),
                      0.0, TIME[-1], rising=False, vdd=VDD)
    for edge in (rise, fall):
        assert edge.charge_ratio(LOAD) == pytest.approx(0.95, rel=1e-5, abs=0)
        assert edge.well_ratio(LOAD) == pytest.approx(0.05, rel=1e-5, abs=0)


def test_vpb_current_comes_from_kcl_not_its_own_column():
    # VPB's own column is off by 30 % of the load current, which KCL leaves out
    clean = su.edge_in(_table(TIME, RISING, CHARGING + CROWBAR, CROWBAR), 0.0, TIME[-1], rising=True, vdd=VDD)
    noisy = su.edge_in(_table(TIME, RISING, CHARGING + CROWBAR, CROWBAR, vpb_error=0.3 * CHARGING),
                       0.0, TIME[-1], rising=True, vdd=VDD)
    assert noisy == clean
    assert noisy.well_ratio(LOAD) == pytest.approx(0.0, rel=0, abs=1e-9)


def test_steepest_slope_is_the_load_current_over_c():
    # the load's column says 10 % more than the samples of Y, and the slope follows the load
    table = _table(TIME, RISING, CHARGING + CROWBAR, CROWBAR)
    table[:, 8] *= 1.1
    edge = su.edge_in(table, 0.0, TIME[-1], rising=True, vdd=VDD)
    assert edge.slope_peak == pytest.approx(1.1 * 0.98 * VDD / TAU, rel=1e-3, abs=0)


def test_steepest_falling_slope_is_the_load_current_over_c():
    table = _table(TIME, FALLING, CROWBAR, CHARGING + CROWBAR)
    table[:, 8] *= 1.1
    edge = su.edge_in(table, 0.0, TIME[-1], rising=False, vdd=VDD)
    assert edge.slope_peak == pytest.approx(-1.1 * 0.98 * VDD / TAU, rel=1e-3, abs=0)


def test_input_current_counts_in_the_balance():
    # the input source gives 10 % of the load's charge, so VPB gives 10 % less
    table = _table(TIME, RISING, CHARGING + CROWBAR, CROWBAR)
    table[:, 7] = -0.1 * CHARGING
    edge = su.edge_in(table, 0.0, TIME[-1], rising=True, vdd=VDD)
    assert edge.well_ratio(LOAD) == pytest.approx(-0.1, rel=1e-5, abs=0)


def test_output_that_does_not_move_is_no_edge():
    table = _table(TIME, np.zeros_like(TIME), CROWBAR, CROWBAR)
    assert su.edge_in(table, 0.0, TIME[-1], rising=True, vdd=VDD) is None
    assert su.edge_in(table, 0.0, TIME[-1], rising=False, vdd=VDD) is None


def test_output_that_moves_the_other_way_is_no_edge():
    assert su.edge_in(_table(TIME, RISING, CHARGING, 0.0), 0.0, TIME[-1], rising=False, vdd=VDD) is None
    assert su.edge_in(_table(TIME, FALLING, 0.0, CHARGING), 0.0, TIME[-1], rising=True, vdd=VDD) is None


def test_span_with_two_samples_is_no_edge():
    table = _table(TIME, RISING, CHARGING, 0.0)
    assert su.edge_in(table, TIME[10], TIME[11], rising=True, vdd=VDD) is None


# Triangle and edges

PERIOD = 4.0
STEP_TAU = 0.02


def _triangle_table(up_rises, top=VDD, bottom=0.0):
    # Y settles with STEP_TAU from the input's mid-rail point on each ramp, at 1.5 and 3.5 s
    points, _ = su.triangle(PERIOD, VDD)
    time = np.linspace(0.0, points[-1][0], 10001)
    signal_in = np.interp(time, [point[0] for point in points], [point[1] for point in points])
    first = 1 - np.exp(-np.maximum(time - 1.5, 0.0) / STEP_TAU)
    second = 1 - np.exp(-np.maximum(time - 3.5, 0.0) / STEP_TAU)
    levels = (0.0, top, bottom) if up_rises else (VDD, bottom, top)
    output = levels[0] + (levels[1] - levels[0]) * first + (levels[2] - levels[1]) * second
    slope = np.gradient(output, time)
    return _table(time, output, LOAD * np.maximum(slope, 0.0), LOAD * np.maximum(-slope, 0.0), signal_in=signal_in)


def test_triangle_holds_a_quarter_period_around_each_ramp():
    points, halves = su.triangle(PERIOD, VDD)
    assert points == [(0.0, 0.0), (1.0, 0.0), (2.0, VDD), (3.0, VDD), (4.0, 0.0), (5.0, 0.0)]
    assert halves == {"up": (1.0, 3.0), "down": (3.0, 5.0)}


@pytest.mark.parametrize("name, up_rises", [("nelvet__inv_1", False), ("supply_buf", True), ("th22", True)])
def test_edges_follow_the_logic(name, up_rises):
    _, halves = su.triangle(PERIOD, VDD)
    rise, fall = su.edges(_triangle_table(up_rises), _cell(name), halves, VDD)
    assert rise.rising and not fall.rising
    assert rise.swing > 0 > fall.swing
    up, down = (rise, fall) if up_rises else (fall, rise)
    assert halves["up"][0] < up.start < up.stop < halves["up"][1]
    assert halves["down"][0] < down.start < down.stop < halves["down"][1]


@pytest.mark.parametrize("name, up_rises", [("nelvet__inv_1", True), ("supply_buf", False)])
def test_output_that_follows_the_wrong_logic_has_no_edges(name, up_rises):
    _, halves = su.triangle(PERIOD, VDD)
    assert su.edges(_triangle_table(up_rises), _cell(name), halves, VDD) == (None, None)


# Peaks from one period to the next

PEAK = 0.5e-9


def _peaked(rising, peak):
    if peak is None:
        return None
    swing = 0.48 if rising else -0.48
    return su.Edge(rising, 0.0, 1.0, swing, 0.0, 0.0, peak, 1.0 if rising else -1.0)


def _trial(period, rise_peak, fall_peak):
    return su.Trial(period, _peaked(True, rise_peak), _peaked(False, fall_peak))


@pytest.mark.parametrize("share, agree", [(0.0199, True), (0.0201, False)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("moving", ["rise", "fall"])
def test_peaks_agree_within_2_percent_of_the_shorter_period(moving, sign, share, agree):
    moved = PEAK * (1 + sign * share)
    shorter = _trial(1.0, PEAK, PEAK)
    longer = _trial(2.0, moved if moving == "rise" else PEAK, moved if moving == "fall" else PEAK)
    assert su.peaks_agree(shorter, longer) == agree


@pytest.mark.parametrize("moved", [PEAK * 1.0201, PEAK * 0.9801])
def test_agreement_does_not_depend_on_the_order_of_the_trials(moved):
    shorter = _trial(1.0, PEAK, PEAK)
    longer = _trial(2.0, moved, PEAK)
    assert su.peaks_agree(longer, shorter) == su.peaks_agree(shorter, longer)


@pytest.mark.parametrize("first, second", [
    ((None, PEAK), (PEAK, PEAK)),
    ((PEAK, PEAK), (PEAK, None)),
    ((0.0, PEAK), (0.0, PEAK)),
])
def test_missing_edge_or_zero_peak_never_agrees(first, second):
    assert not su.peaks_agree(_trial(1.0, *first), _trial(2.0, *second))


# Figures

def test_figures_without_a_trial_are_no_numbers():
    figures = su.figures(None, 5)
    assert tuple(figures) == FIGURES
    assert figures.pop("doublings") == 5
    assert set(figures.values()) == {None}


def test_figures_of_a_trial_by_hand():
    rise = su.Edge(True, 0.0, 1.0, 0.48, 0.600e-12, 0.168e-12, 0.55e-9, 500.0, 0.0048e-12)
    fall = su.Edge(False, 2.0, 3.0, -0.48, 6.0e-12, 6.384e-12, 0.05e-9, -2000.0, -0.0096e-12)
    figures = su.figures(su.Trial(18.0, rise, fall), 8)
    assert figures == {
        "period_s": 18.0,
        "doublings": 8,
        "rise_peak_na": pytest.approx(0.55, rel=1e-9, abs=0),
        "fall_peak_na": pytest.approx(0.05, rel=1e-9, abs=0),
        # 432 fC over 480 fC; -384 fC over -480 fC
        "rise_charge_ratio": pytest.approx(0.9, rel=1e-9, abs=0),
        "fall_charge_ratio": pytest.approx(0.8, rel=1e-9, abs=0),
        # 0.55 nA over 1 pF x 500 V/s
        "rise_peak_ratio": pytest.approx(1.1, rel=1e-9, abs=0),
        "fall_vpwr_charge_cv": pytest.approx(12.5, rel=1e-9, abs=0),
        "rise_well_charge_ratio": pytest.approx(0.01, rel=1e-9, abs=0),
        "fall_well_charge_ratio": pytest.approx(0.02, rel=1e-9, abs=0),
    }


# Period doubling, with the step response and the runs stood in for

def _step(delay, direction):
    return step_probe.Figures(direction, delay, delay, delay is not None)



@pytest.fixture
def stand_ins(monkeypatch):
    calls = {"edges": [_step(9.6e-6, "fall"), _step(2.6e-6, "rise")], "peaks": [], "probe": [], "runs": []}

    def probe(cell, run, load, ngspice="ngspice"):
        calls["probe"].append((load, ngspice))
        return calls["edges"]

    def simulate(cell, run, period, max_step, ngspice="ngspice"):
        rise, fall = calls["peaks"][len(calls["runs"])]
        calls["runs"].append((period, max_step, ngspice))
        return _trial(period, rise, fall)

    monkeypatch.setattr(runs, "step_response", probe)
    monkeypatch.setattr(su, "simulate", simulate)
    return calls


def _settling(doublings):
    # 10 % apart from run to run, then 1 % apart at the given doubling
    peaks = [PEAK * (1 + 0.1 * (run % 2)) for run in range(doublings)]
    return peaks + [peaks[-1] * 1.01]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("moving", ["rise", "fall"])
@pytest.mark.parametrize("doublings", [1, 3, su.MAX_DOUBLINGS])
def test_period_doubles_until_both_peaks_hold(stand_ins, tmp_path, doublings, moving, order):
    stand_ins["edges"] = stand_ins["edges"][::order]
    peaks = _settling(doublings)
    stand_ins["peaks"] = [(peak, 0.1e-9) if moving == "rise" else (0.5e-9, peak) for peak in peaks]
    figures = su.measure(_cell("nelvet__inv_1"), fake_run(tmp_path))

    # 50 delays of the slower edge, 9.6 us
    first = 50 * 9.6e-6
    periods = [period for period, _, _ in stand_ins["runs"]]
    assert periods == pytest.approx([first * 2 ** run for run in range(doublings + 1)], rel=1e-12, abs=0)
    assert [step for _, step, _ in stand_ins["runs"]] == pytest.approx([period / 4000 for period in periods],
                                                                        rel=1e-12, abs=0)
    assert stand_ins["probe"] == [(1e-12, "ngspice")]
    assert figures["doublings"] == doublings
    assert figures["period_s"] == pytest.approx(first * 2 ** doublings, rel=1e-12, abs=0)
    # the longer of the two runs that agree is reported
    reported = figures["rise_peak_na"] if moving == "rise" else figures["fall_peak_na"]
    assert reported == pytest.approx(peaks[-1] * 1e9, rel=1e-12, abs=0)


@pytest.mark.parametrize("moving", ["rise", "fall"])
def test_peaks_that_hold_only_after_the_last_doubling_give_no_numbers(stand_ins, tmp_path, moving):
    peaks = _settling(su.MAX_DOUBLINGS + 1)
    stand_ins["peaks"] = [(peak, 0.1e-9) if moving == "rise" else (0.5e-9, peak) for peak in peaks]
    figures = su.measure(_cell("nelvet__inv_1"), fake_run(tmp_path))
    assert len(stand_ins["runs"]) == su.MAX_DOUBLINGS + 1
    assert figures.pop("doublings") == su.MAX_DOUBLINGS
    assert set(figures.values()) == {None}


def test_edge_missing_from_every_run_gives_no_numbers(stand_ins, tmp_path):
    stand_ins["peaks"] = [(PEAK, None)] * (su.MAX_DOUBLINGS + 1)
    figures = su.measure(_cell("nelvet__inv_1"), fake_run(tmp_path))
    assert len(stand_ins["runs"]) == su.MAX_DOUBLINGS + 1
    assert figures.pop("doublings") == su.MAX_DOUBLINGS
    assert set(figures.values()) == {None}


def test_steps_set_the_largest_time_step_and_the_simulator_is_passed_on(stand_ins, tmp_path):
    stand_ins["peaks"] = [(PEAK, PEAK)] * 2
    su.measure(_cell("nelvet__inv_1"), fake_run(tmp_path), steps=8000, ngspice="other_ngspice")
    assert stand_ins["probe"] == [(1e-12, "other_ngspice")]
    assert [(period / step, ngspice) for period, step, ngspice in stand_ins["runs"]] == [
        (pytest.approx(8000, rel=1e-12, abs=0), "other_ngspice")] * 2


@pytest.mark.parametrize("order", [1, -1])
def test_step_response_without_a_delay_gives_no_numbers(stand_ins, tmp_path, order):
    stand_ins["edges"] = [_step(None, "fall"), _step(2.6e-6, "rise")][::order]
    figures = su.measure(_cell("nelvet__inv_1"), fake_run(tmp_path))
    assert stand_ins["runs"] == []
    assert figures.pop("doublings") == 0
    assert set(figures.values()) == {None}


# Deck

def test_deck_runs_the_triangle_with_the_load_on_ground(tmp_path):
    text, halves, stop = su.deck(_cell("nelvet__inv_1"), fake_run(tmp_path), PERIOD, 1e-3)
    lines = text.splitlines()
    assert stop == 5.0
    assert halves == {"up": (1.0, 3.0), "down": (3.0, 5.0)}
    assert lines[0].startswith("* nelvet__inv_1 supply current, tt")
    assert {"vvpwr vpwr 0 0.5", "vvpb vpb 0 0.5", "vvgnd vgnd 0 0", "vvnb vnb 0 0"} <= set(lines)
    assert "vin in 0 pwl(0 0 1 0 2 0.5 3 0.5 4 0 5 0)" in lines
    assert "xdut in vgnd vnb vpb vpwr out nelvet__inv_1" in lines
    # the load returns to ground, so Q_VPWR - Q_VGND is the charge that the load takes
    assert "vload out load 0" in lines and "cload load 0 1e-12" in lines
    assert "tran 0.001 5 0 0.001" in lines
    assert "wrdata supply.txt v(in) v(out) i(vvpwr) i(vvgnd) i(vvpb) i(vvnb) i(vin) i(vload)" in lines


def test_deck_times_of_an_uneven_period(tmp_path):
    # the first period at tt, 50 delays of 1.402334 ms
    period = 0.0701167
    text, _, stop = su.deck(_cell("nelvet__inv_1"), fake_run(tmp_path), period, period / 4000)
    (line,) = [line for line in text.splitlines() if line.startswith("vin ")]
    words = line[line.index("(") + 1:line.index(")")].split()
    times = [float(word) for word in words[::2]]
    assert times == pytest.approx([0.0, 0.017529175, 0.03505835, 0.052587525, 0.0701167, 0.087645875],
                                  rel=1e-9, abs=0)
    assert stop == pytest.approx(0.087645875, rel=1e-12, abs=0)
    (tran,) = [line for line in text.splitlines() if line.startswith("tran ")]
    assert float(tran.split()[2]) == pytest.approx(stop, rel=1e-9, abs=0)


# Simulator output


def _simulated(tmp_path, name, table):
    made = tmp_path / "made_up.txt"
    np.savetxt(made, table, fmt="%.9e")
    fake = fake_simulator(tmp_path, f"cp {made} {su.OUTPUT}")
    return su.simulate(_cell(name), fake_run(tmp_path), PERIOD, PERIOD / su.STEPS_PER_PERIOD, fake)


def test_written_run_is_read_column_by_column(tmp_path):
    trial = _simulated(tmp_path, "nelvet__inv_1", _triangle_table(up_rises=False))
    assert trial.period == PERIOD
    assert 3.0 < trial.rise.start < trial.rise.stop < 5.0
    assert 1.0 < trial.fall.start < trial.fall.stop < 3.0
    for edge in (trial.rise, trial.fall):
        assert edge.charge_ratio(LOAD) == pytest.approx(1.0, rel=1e-3, abs=0)


@pytest.mark.parametrize("top, bottom, counts", [
    (0.985 * VDD, 0.0, True),
    (0.975 * VDD, 0.0, False),
    (VDD, 0.015 * VDD, True),
    (VDD, 0.025 * VDD, False),
])
def test_output_that_stops_short_of_its_rail_is_no_edge(tmp_path, top, bottom, counts):
    trial = _simulated(tmp_path, "nelvet__inv_1", _triangle_table(False, top, bottom))
    edge = trial.rise if top < VDD else trial.fall
    assert (edge is not None) == counts


def test_garbled_simulator_output_fails(tmp_path):
    fake = fake_simulator(tmp_path, f"cp {CASES / 'supply_garbled.txt'} {su.OUTPUT}")
    with pytest.raises(BenchError, match="supply.txt:3: cannot parse"):
        su.simulate(_cell("nelvet__inv_1"), fake_run(tmp_path), PERIOD, 1e-3, fake)


def test_simulator_output_with_too_few_columns_fails(tmp_path):
    fake = fake_simulator(tmp_path, f"printf '0 0 0.5\\n5 0 0.5\\n' > {su.OUTPUT}")
    with pytest.raises(BenchError, match="supply.txt:1: expected 9 numbers"):
        su.simulate(_cell("nelvet__inv_1"), fake_run(tmp_path), PERIOD, 1e-3, fake)


def test_short_simulator_output_fails(tmp_path):
    fake = fake_simulator(tmp_path, f"printf '0 0 0.5 0 0 0 0 0 0\\n1e-4 0 0.5 0 0 0 0 0 0\\n' > {su.OUTPUT}")
    with pytest.raises(BenchError, match="the run covers 0 to 0.0001 s, expected 0 to 5 s"):
        su.simulate(_cell("nelvet__inv_1"), fake_run(tmp_path), PERIOD, 1e-3, fake)


def test_stale_simulator_output_is_not_read(tmp_path):
    run = fake_run(tmp_path)
    folder = run.folder / "period_4"
    folder.mkdir(parents=True)
    np.savetxt(folder / su.OUTPUT, _triangle_table(up_rises=False), fmt="%.9e")
    with pytest.raises(BenchError, match="cannot read simulator output"):
        su.simulate(_cell("nelvet__inv_1"), run, PERIOD, 1e-3, fake_simulator(tmp_path, "exit 0"))


def test_simulator_error_fails(tmp_path):
    fake = fake_simulator(tmp_path, "echo 'Error: no such vector i(vvpwr)'")
    with pytest.raises(NgspiceError, match="no such vector"):
        su.simulate(_cell("nelvet__inv_1"), fake_run(tmp_path), PERIOD, 1e-3, fake)


def test_every_run_of_measure_uses_the_given_simulator(monkeypatch, tmp_path):
    fake = fake_simulator(tmp_path, "echo 'Error: fake simulator'")
    with pytest.raises(NgspiceError, match="fake simulator"):
        su.measure(_cell("nelvet__inv_1"), fake_run(tmp_path), ngspice=fake)

    # past the step response too
    monkeypatch.setattr(runs, "step_response", lambda cell, run, load, ngspice="ngspice": [_step(1e-3, "rise")])
    with pytest.raises(NgspiceError, match="fake simulator"):
        su.measure(_cell("nelvet__inv_1"), fake_run(tmp_path), ngspice=fake)


def test_tied_inputs_that_do_not_switch_the_output_fail(monkeypatch, tmp_path):
    # A flat output over the whole run of each deck
    fake = fake_simulator(tmp_path, f"awk '$1 == \"tran\" {{print \"0 0 0 0 0 0 0\"; print $3 \" 0 0 0 0 0 0\"}}' \"$2\" "
                           f"> {su.OUTPUT}")
    monkeypatch.setattr(runs, "step_response", lambda cell, run, load, ngspice="ngspice": [_step(1e-3, "rise")])
    run = Run(Setup("tt", VDD, ("* no models",)), GATES, tmp_path / "run")
    with pytest.raises(BenchError):
        su.measure(_cell("supply_xor2"), run, ngspice=fake)


# Command line

def test_missing_netlist_exits_1(capsys, tmp_path):
    status = su.main(["--cell", "nelvet__inv_1", "--run-dir", str(tmp_path), "--corner", "tt",
                      "--netlist", str(tmp_path / "nelvet__inv_1.spice")])
    output = capsys.readouterr()
    assert status == 1
    assert output.out == ""
    assert "cannot read netlist" in output.err


# ngspice

# Near the 17.95 s at which the doubling settles at tt
PERIOD_TT = 18.0


@pytest.fixture(scope="module")
def inverter_runs(tmp_path_factory):
    """INV_1 at tt over one triangle of PERIOD_TT, at the bench's largest time step and at half of it."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make extract' in {ROOT} first")
    cell = runs.read_cell("nelvet__inv_1", NETLIST)
    found = {}
    for steps in (su.STEPS_PER_PERIOD, 2 * su.STEPS_PER_PERIOD):
        run = runs.local_run("nelvet__inv_1", "tt", tmp_path_factory.mktemp(f"steps_{steps}"))
        trial = su.simulate(cell, run, PERIOD_TT, PERIOD_TT / steps)
        (written,) = run.folder.glob(f"period_*/{su.OUTPUT}")
        found[steps] = trial, parse_table(written.read_text(), len(su.COLUMNS), str(written))
    return found


@pytest.mark.ngspice
def test_rising_edge_charge_is_c_dv(inverter_runs):
    trial, _ = inverter_runs[su.STEPS_PER_PERIOD]
    # 1 pF over 96 % of 0.5 V
    assert trial.rise.vpwr_charge - trial.rise.vgnd_charge == pytest.approx(480e-15, rel=0.02, abs=0)


@pytest.mark.ngspice
def test_falling_edge_charge_is_minus_c_dv(inverter_runs):
    trial, _ = inverter_runs[su.STEPS_PER_PERIOD]
    charge = trial.fall.vpwr_charge - trial.fall.vgnd_charge
    assert charge < 0
    assert charge == pytest.approx(-480e-15, rel=0.02, abs=0)


@pytest.mark.ngspice
def test_rising_vpwr_peak_is_c_times_the_steepest_slope_of_y(inverter_runs):
    trial, table = inverter_runs[su.STEPS_PER_PERIOD]
    # Y rises while A falls, from 0.75 to 1.25 periods
    time, output = table[:, 0], table[:, 2]
    inside = (time >= 0.75 * PERIOD_TT) & (time <= 1.25 * PERIOD_TT)
    slope = np.max(np.diff(output[inside]) / np.diff(time[inside]))
    # The crowbar current through the core adds about 2.5 % at tt
    assert trial.rise.vpwr_peak == pytest.approx(LOAD * slope, rel=0.05, abs=0)


@pytest.mark.ngspice
def test_half_the_time_step_moves_peaks_and_charge_ratios_under_1_percent(inverter_runs):
    bench, finer = inverter_runs[su.STEPS_PER_PERIOD][0], inverter_runs[2 * su.STEPS_PER_PERIOD][0]
    pairs = {
        "rise peak": (bench.rise.vpwr_peak, finer.rise.vpwr_peak),
        "fall peak": (bench.fall.vpwr_peak, finer.fall.vpwr_peak),
        "rise charge ratio": (bench.rise.charge_ratio(LOAD), finer.rise.charge_ratio(LOAD)),
        "fall charge ratio": (bench.fall.charge_ratio(LOAD), finer.fall.charge_ratio(LOAD)),
    }
    for name, (value, finer_value) in pairs.items():
        assert finer_value == pytest.approx(value, rel=0.01, abs=0), name


@pytest.mark.ngspice
def test_tt_settles_after_8_doublings(capsys, tmp_path):
    status = su.main(["--cell", "nelvet__inv_1", "--run-dir", str(tmp_path), "--corner", "tt"])
    output = capsys.readouterr()
    assert status == 0, output.err
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert tuple(figures) == FIGURES
    assert "no number" not in figures.values()
    assert int(figures["doublings"]) == 8
    assert len(list((tmp_path / "tt").glob("period_*"))) == 9
    assert float(figures["period_s"]) == pytest.approx(17.95, rel=0.01, abs=0)
    for name in ("rise_charge_ratio", "fall_charge_ratio"):
        assert float(figures[name]) == pytest.approx(1.0, rel=0.02, abs=0), name
    assert 1.0 < float(figures["rise_peak_ratio"]) < 1.05
