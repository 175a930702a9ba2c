import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from char import step_probe as sp
from nelvet.ngspice import PDK_LIBRARY, single_thread
from tests.paths import CASES, ROOT

VDD = 0.5
NETLIST = ROOT / "build" / "extracted" / "nelvet__inv_1.spice"


def _ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def _edge(corner, delay, input_edge="rise"):
    figures = sp.Figures("fall", delay, None if delay is None else delay / 2, delay is not None)
    return sp.Edge(corner, input_edge, figures, 1e-3, 4)


# Crossings and edge figures

def test_crossings_interpolate_between_samples():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.1, 0.4, 0.5]
    # between (1, 0.1) and (2, 0.4): 1 + 0.15 / 0.3
    assert sp.crossings(time, values, 0.25, rising=True) == pytest.approx([1.5])
    assert sp.crossings(time, values, 0.25, rising=False).size == 0


def test_falling_output_on_a_linear_ramp():
    time = np.linspace(0.0, 10.0, 1001)
    signal_in = _ramp(time, 1.0, 1.2, 0.0, VDD)
    signal_out = _ramp(time, 2.0, 7.0, VDD, 0.0)
    figures = sp.edge_figures(time, signal_in, signal_out, VDD)
    # input at 50 % at 1.1, output at 50 % at 4.5, 90 % at 2.5 and 10 % at 6.5
    assert figures.direction == "fall"
    assert figures.delay == pytest.approx(3.4)
    assert figures.transition == pytest.approx(4.0)
    assert figures.settled


def test_rising_output_on_a_linear_ramp():
    time = np.linspace(0.0, 10.0, 1001)
    signal_in = _ramp(time, 1.0, 1.2, VDD, 0.0)
    signal_out = _ramp(time, 3.0, 5.0, 0.0, VDD)
    figures = sp.edge_figures(time, signal_in, signal_out, VDD)
    # input at 50 % at 1.1, output at 10 % at 3.2, 50 % at 4.0 and 90 % at 4.8
    assert figures.direction == "rise"
    assert figures.delay == pytest.approx(2.9)
    assert figures.transition == pytest.approx(1.6)
    assert figures.settled


def test_coupling_dip_does_not_start_the_transition():
    time = np.linspace(0.0, 10.0, 1001)
    signal_in = _ramp(time, 1.0, 1.2, 0.0, VDD)
    signal_out = _ramp(time, 2.0, 7.0, VDD, 0.0)
    signal_out[(time > 1.1) & (time < 1.3)] = 0.44
    figures = sp.edge_figures(time, signal_in, signal_out, VDD)
    assert figures.delay == pytest.approx(3.4)
    assert figures.transition == pytest.approx(4.0)


def test_output_that_never_crosses_is_no_number():
    time = np.linspace(0.0, 10.0, 101)
    signal_in = _ramp(time, 1.0, 1.2, 0.0, VDD)
    stuck = np.full(time.size, VDD)
    figures = sp.edge_figures(time, signal_in, stuck, VDD)
    assert figures.delay is None and figures.transition is None
    assert not sp.complete(figures)
    edge = sp.Edge("tt", "rise", figures, 10.0, 8)
    assert any(sp.NO_NUMBER in problem for problem in sp.problems(edge))
    assert sp.format_time(figures.delay) == sp.NO_NUMBER


def test_output_short_of_the_far_level_has_no_transition():
    time = np.linspace(0.0, 10.0, 1001)
    signal_in = _ramp(time, 1.0, 1.2, 0.0, VDD)
    signal_out = _ramp(time, 2.0, 7.0, VDD, 0.1)
    figures = sp.edge_figures(time, signal_in, signal_out, VDD)
    assert figures.delay is not None
    assert figures.transition is None
    assert not sp.complete(figures)


def test_output_off_its_rail_at_the_end_is_not_settled():
    time = np.linspace(0.0, 10.0, 1001)
    signal_in = _ramp(time, 1.0, 1.2, 0.0, VDD)
    # 30 mV is past the 10 % level but outside 2 % of Vdd
    signal_out = _ramp(time, 2.0, 7.0, VDD, 0.03)
    figures = sp.edge_figures(time, signal_in, signal_out, VDD)
    assert figures.transition is not None
    assert not figures.settled
    assert sp.problems(sp.Edge("tt", "rise", figures, 10.0, 1))


def test_output_starting_between_the_rails_is_an_error():
    time = np.linspace(0.0, 10.0, 101)
    signal_in = _ramp(time, 1.0, 1.2, 0.0, VDD)
    with pytest.raises(sp.ProbeError, match="not at a rail"):
        sp.edge_figures(time, signal_in, np.full(time.size, 0.3), VDD)


def test_input_without_a_step_is_an_error():
    time = np.linspace(0.0, 10.0, 101)
    with pytest.raises(sp.ProbeError, match="crosses mid-rail 0 times"):
        sp.edge_figures(time, np.zeros(time.size), np.full(time.size, VDD), VDD)


# Slowest edge and time axis

def test_slowest_edge_in_either_order():
    slow, fast = _edge("ss", 14e-3), _edge("tt", 9e-6)
    assert sp.slowest([slow, fast]) is slow
    assert sp.slowest([fast, slow]) is slow


def test_slowest_edge_is_undecided_when_one_is_missing():
    assert sp.slowest([_edge("tt", 9e-6), _edge("ss", None)]) is None
    assert sp.slowest([_edge("ss", None), _edge("tt", 9e-6)]) is None
    assert sp.slowest([]) is None


def test_stop_time_grows_to_ten_seconds_in_eight_tries():
    stops = [sp.FIRST_STOP]
    while (grown := sp.next_stop(stops[-1])) is not None:
        stops.append(grown)
    assert len(stops) == sp.MAX_TRIES
    assert stops[0] == pytest.approx(1e-6)
    assert stops[-1] == pytest.approx(10.0)


def test_time_format():
    assert sp.format_time(9.61e-6) == "9.61 us"
    assert sp.format_time(6.2e-3) == "6.2 ms"
    assert sp.format_time(1.5) == "1.5 s"


# Inputs and errors

def test_corners_come_from_the_signoff_configuration():
    corners = sp.read_corners()
    assert corners["sf_n40"] == sp.Corner("sf_n40", "sf", 0.5, -40.0)
    assert corners["tt"].temperature == 25.0


def test_missing_spice_options_is_an_error():
    with pytest.raises(sp.ProbeError, match=r"no \[spice\] options"):
        sp.read_options(CASES / "step_probe_no_options.toml")


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(sp.ProbeError, match="cannot read the extracted netlist .*make extract"):
        sp.read_cell("nelvet__inv_1", tmp_path / "nelvet__inv_1.spice")


def test_missing_netlist_fails_the_command(tmp_path):
    status = sp.main(["nelvet__inv_1", "--run-dir", str(tmp_path), "--netlist", str(tmp_path / "none.spice")])
    assert status == 2


def test_garbled_output_line_is_an_error():
    with pytest.raises(sp.ProbeError, match=r"step_probe_garbled.txt:3: cannot parse"):
        sp.read_waveform(CASES / "step_probe_garbled.txt")


def test_short_run_is_an_error():
    table = np.array([[0.0, 0.0, VDD], [0.5e-6, 0.0, VDD]])
    with pytest.raises(sp.ProbeError, match="expected 0 to 1e-06 s"):
        sp.check_window(table, 1e-6, "rise.txt")


def test_load_values():
    assert sp.parse_capacitance("2f") == pytest.approx(2e-15, abs=0)
    assert sp.parse_capacitance("0.5pF") == pytest.approx(0.5e-12, abs=0)
    assert sp.parse_capacitance("0") == 0.0
    with pytest.raises(sp.ProbeError, match="cannot read the load"):
        sp.parse_capacitance("two")


# Deck

def test_deck_follows_the_subckt_ports_and_the_corner():
    cell = sp.read_cell("nelvet__inv_1", CASES / "step_probe_inv_1.spice")
    assert cell.ports == ("VPWR", "Y", "VGND", "A", "VPB", "VNB")
    corner = sp.read_corners()["sf_n40"]
    stops = {("rise", 0): 1e-3, ("fall", 0): 1e-2, ("rise", 1): 2e-3, ("fall", 1): 2e-2}
    deck = sp.step_deck(cell, sp.corner_setup(corner, "gmin=1e-15 method=gear"), stops, (2e-15, 5e-14))
    lines = deck.splitlines()
    assert lines[0].startswith("* nelvet__inv_1 step response, sf_n40")
    assert any(line.startswith(".include") and line.endswith("parameters_fet_sf.spice") for line in lines)
    assert ".option gmin=1e-15 method=gear" in lines
    assert ".temp -40" in lines
    assert "Xdut vpwr y vgnd a vpb vnb nelvet__inv_1" in lines
    assert "Cload y 0 2e-15" in lines
    assert "tran 5e-07 0.001 0 5e-07" in lines
    assert "tran 5e-06 0.01 0 5e-06" in lines
    assert "tran 1e-05 0.02 0 1e-05" in lines
    # each run sets its own load before it starts, and writes its own file
    first = lines.index("tran 5e-07 0.001 0 5e-07")
    assert lines[first - 1] == "alter cload = 2e-15" and lines[first + 1] == "wrdata rise_0.txt v(a) v(y)"
    last = lines.index("tran 1e-05 0.02 0 1e-05")
    assert lines[last - 1] == "alter cload = 5e-14" and lines[last + 1] == "wrdata fall_1.txt v(a) v(y)"
    assert "Vvnb vnb 0 0" in lines and "Vvpb vpb 0 0.5" in lines


def test_unloaded_deck_sets_a_zero_load():
    cell = sp.read_cell("nelvet__inv_1", CASES / "step_probe_inv_1.spice")
    deck = sp.step_deck(cell, sp.corner_setup(sp.read_corners()["tt"], "gmin=1e-15"), {("rise", 0): 1e-6, ("fall", 0): 1e-6},
                        (0.0,))
    assert deck.count("alter cload = 0\n") == 2


# ngspice

@pytest.fixture(scope="module")
def tt_probe(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make extract' in {ROOT} first")
    cell = sp.read_cell("nelvet__inv_1", NETLIST)
    corner = sp.read_corners()["tt"]
    options = sp.read_options()
    edges = sp.probe_corner(cell, sp.corner_setup(corner, options), tmp_path_factory.mktemp("probe"), (0.0,))
    return cell, corner, options, edges


@pytest.mark.ngspice
def test_tt_fall_delay_holds_at_half_the_time_step(tt_probe, tmp_path):
    cell, corner, options, edges = tt_probe
    assert [sp.problems(edge) for edge in edges] == [[], []]
    fall = next(edge for edge in edges if edge.figures.direction == "fall")

    # The second estimate is the same deck at the stop times the probe settled on, run
    # with half the maximum time step. The falling delay must agree within 1 %.
    stops = {(edge.input_edge, 0): edge.stop for edge in edges}
    finer = sp.simulate(cell, sp.corner_setup(corner, options), stops, tmp_path / "half_step", (0.0,),
                        points=2 * sp.POINTS)
    assert finer[fall.input_edge, 0].direction == "fall"
    assert finer[fall.input_edge, 0].delay == pytest.approx(fall.figures.delay, rel=0.01)


@pytest.mark.ngspice
def test_tt_fall_delay_matches_an_ngspice_measure(tt_probe, tmp_path):
    # Second estimate: a deck of our own, with the delay taken by ngspice's .meas between
    # A rising through 0.25 V and Y falling through 0.25 V, so neither the probe's deck
    # writer nor its crossing code takes part.
    cell, corner, options, edges = tt_probe
    fall = next(edge for edge in edges if edge.figures.direction == "fall")
    assert fall.input_edge == "rise"

    ports = " ".join(port.lower() for port in cell.ports)
    deck = "\n".join([
        "* INV_1 falling delay by .meas",
        f".lib {PDK_LIBRARY} tt",
        f".option {options}",
        ".temp 25",
        f".include {NETLIST}",
        "vvpwr vpwr 0 0.5", "vvpb vpb 0 0.5", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
        "va a 0 pwl(0 0 20n 0 21n 0.5)",
        f"xdut {ports} nelvet__inv_1",
        ".control",
        "tran 20n 100u 0 20n",
        "meas tran delay trig v(a) val=0.25 rise=1 targ v(y) val=0.25 fall=1",
        "print delay",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "meas.sp").write_text(deck)
    single_thread(tmp_path)
    result = subprocess.run(["ngspice", "-b", "meas.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout[-2000:]
    found = re.search(r"^delay\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    assert found, "ngspice printed no delay"
    assert fall.figures.delay == pytest.approx(float(found.group(1)), rel=0.02)


def test_gate_inputs_are_tied_to_one_source():
    cell = sp.read_cell("th22", CASES / "step_probe_th22.spice", CASES / "step_probe_th22.toml")
    assert cell.inputs == ("A", "B")
    deck = sp.step_deck(cell, sp.corner_setup(sp.read_corners()["tt"], "gmin=1e-15"), {("rise", 0): 1e-6, ("fall", 0): 1e-6},
                        (0.0,))
    lines = deck.splitlines()
    assert "Xdut a a vgnd vnb vpb vpwr y th22" in lines
    assert sum(line.startswith("Vin ") for line in lines) == 1
