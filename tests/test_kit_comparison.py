import functools
import sys

import numpy as np
import pytest

from benches import kit_comparison as bench
from char.logic import Logic, State
from nelvet.cells import read_cell_table, read_schematic, subckt_ports
from nelvet.config import Corner, read_corners, spice_options
from nelvet.ngspice import corner_setup, printed_values, run_ngspice
from tests.paths import CASES, CELLS

VDD = 0.5
LEVELS = {"low": VDD, "high": 0.0}
NANO = 1e-9
LIBRARY = CASES / "kit_comparison_library.spice"
LEF = CASES / "kit_comparison.lef"
TT = Corner("tt", "tt", VDD, 25.0)
STINV_1 = "nelvet__stinv_1"
TH22_1 = "nelvet__th22_1"
TH23W2_1 = "nelvet__th23w2_1"


# Made-up waveforms

def _waveform(a_points, y_points):
    time = np.linspace(0, 2000 * NANO, 20001)
    return time, np.interp(time, *zip(*a_points)), np.interp(time, *zip(*y_points))


def _cycle(fall, rise, start_high=False, fall_end=0.0):
    """A with 1 ns edges at 10 ns and 300 ns later, Y with 2 ns ramps centred fall and rise after them.

    With start_high, A and Y start at the other rail, so Y rises first. Y rests at fall_end after its fall.
    """
    first, second = 10.5 * NANO, 310.5 * NANO
    if start_high:
        a_points = [(0, VDD), (10 * NANO, VDD), (11 * NANO, 0), (310 * NANO, 0), (311 * NANO, VDD)]
        y_points = [(0, 0), (first + rise - NANO, 0), (first + rise + NANO, VDD), (second + fall - NANO, VDD),
                    (second + fall + NANO, 0)]
    else:
        a_points = [(0, 0), (10 * NANO, 0), (11 * NANO, VDD), (310 * NANO, VDD), (311 * NANO, 0)]
        y_points = [(0, VDD), (first + fall - NANO, VDD), (first + fall + NANO, fall_end),
                    (second + rise - NANO, fall_end), (second + rise + NANO, VDD)]
    return _waveform(a_points, y_points)


@pytest.mark.parametrize("fall, rise", [(30 * NANO, 120 * NANO), (120 * NANO, 30 * NANO)])
def test_delays_follow_their_own_edges(fall, rise):
    edges = bench.cycle_edges(*_cycle(fall, rise), VDD, LEVELS)
    assert edges["fall"].delay == pytest.approx(fall, rel=1e-6, abs=0)
    assert edges["rise"].delay == pytest.approx(rise, rel=1e-6, abs=0)
    assert edges["fall"].complete and edges["rise"].complete


@pytest.mark.parametrize("fall, rise", [(30 * NANO, 120 * NANO), (120 * NANO, 30 * NANO)])
def test_delays_when_a_starts_high(fall, rise):
    edges = bench.cycle_edges(*_cycle(fall, rise, start_high=True), VDD, LEVELS)
    assert edges["rise"].delay == pytest.approx(rise, rel=1e-6, abs=0)
    assert edges["fall"].delay == pytest.approx(fall, rel=1e-6, abs=0)


@pytest.mark.parametrize("share, complete", [(0.0049, True), (0.0051, False)])
def test_fall_is_complete_only_within_the_settle_share(share, complete):
    # 0.5 % of Vdd
    edges = bench.cycle_edges(*_cycle(30 * NANO, 30 * NANO, fall_end=share * VDD), VDD, LEVELS)
    assert edges["fall"].complete is complete
    assert edges["fall"].delay == pytest.approx(30 * NANO, rel=1e-3, abs=0)


@pytest.mark.parametrize("settle_time, complete", [(309.4, True), (309.6, False)])
def test_fall_must_settle_half_an_edge_before_a_falls(settle_time, complete):
    # A starts to fall at 310 ns, so Y is judged at 309.5 ns, on a 2 ns ramp from 0.01 Vdd to 0
    # centred at settle_time, where it passes 0.005 Vdd
    a_points = [(0, 0), (10 * NANO, 0), (11 * NANO, VDD), (310 * NANO, VDD), (311 * NANO, 0)]
    y_points = [(0, VDD), (30 * NANO, VDD), (40 * NANO, 0.01 * VDD), ((settle_time - 1) * NANO, 0.01 * VDD),
                ((settle_time + 1) * NANO, 0), (400 * NANO, 0), (410 * NANO, VDD)]
    edges = bench.cycle_edges(*_waveform(a_points, y_points), VDD, LEVELS)
    assert edges["fall"].complete is complete


def test_an_edge_after_the_next_input_edge_is_not_counted():
    # Y falls only after A has fallen again, so the fall has no delay and the rise never happens
    a_points = [(0, 0), (10 * NANO, 0), (11 * NANO, VDD), (310 * NANO, VDD), (311 * NANO, 0)]
    y_points = [(0, VDD), (399 * NANO, VDD), (401 * NANO, 0)]
    edges = bench.cycle_edges(*_waveform(a_points, y_points), VDD, LEVELS)
    assert edges == {"fall": bench.Edge(None, False), "rise": bench.Edge(None, False)}


@pytest.mark.parametrize("change", ["three_crossings", "no_fall", "short", "backwards"])
def test_garbled_waveforms_fail(change):
    time, signal_in, signal_out = _cycle(30 * NANO, 30 * NANO)
    if change == "three_crossings":
        signal_in[-10:] = VDD
    elif change == "no_fall":
        signal_in[len(time) // 2:] = VDD
    elif change == "short":
        time, signal_in, signal_out = time[:2], signal_in[:2], signal_out[:2]
    else:
        time = time.copy()
        time[5] = time[4]
    with pytest.raises(bench.BenchError):
        bench.cycle_edges(time, signal_in, signal_out, VDD, LEVELS)


# Charge

def _currents(time, signal_in, standing, charge, at):
    """ngspice's current for VPWR: the standing current of each A state and a triangle of charge at `at`."""
    share = signal_in / VDD
    drawn = standing["low"] * (1 - share) + standing["high"] * share
    drawn = drawn + np.interp(time, [at - NANO, at, at + NANO], [0, charge / NANO, 0])
    return -drawn


@pytest.mark.parametrize("standing", [{"low": 1e-10, "high": 5e-10}, {"low": 5e-10, "high": 1e-10}])
def test_charge_takes_off_the_standing_current_of_each_state(standing):
    time, signal_in, _ = _cycle(30 * NANO, 30 * NANO)
    current = _currents(time, signal_in, standing, 1e-15, 340 * NANO)
    assert bench.cycle_charge(time, signal_in, current, VDD, standing) == pytest.approx(1e-15, rel=1e-4, abs=0)


def test_charge_counts_both_halves_of_the_cycle():
    time, signal_in, _ = _cycle(30 * NANO, 30 * NANO)
    standing = {"low": 0.0, "high": 0.0}
    current = _currents(time, signal_in, standing, 1e-15, 100 * NANO) + _currents(time, signal_in, standing, 2e-15,
                                                                                  1000 * NANO)
    assert bench.cycle_charge(time, signal_in, current, VDD, standing) == pytest.approx(3e-15, rel=1e-4, abs=0)


# Window growth

def _edges(fall, rise):
    return {"fall": bench.Edge(1e-9 if fall else None, fall), "rise": bench.Edge(1e-9 if rise else None, rise)}


@pytest.mark.parametrize("fall, rise, expected", [
    (True, True, None),
    (False, False, (1e-5, 1e-5)),
    (True, False, (1e-6, 1e-5)),
    (False, True, (1e-5, 1e-6)),
])
def test_incomplete_halves_grow_tenfold(fall, rise, expected):
    grown = bench.next_windows((1e-6, 1e-6), _edges(fall, rise))
    assert grown == (None if expected is None else pytest.approx(expected, rel=1e-12, abs=0))


def test_rise_waits_for_the_fall_window():
    assert bench.next_windows((1e-6, 1e-5), _edges(False, False)) == pytest.approx((1e-5, 1e-5), rel=1e-12, abs=0)
    assert bench.next_windows((1e-5, 1e-5), _edges(True, False)) == pytest.approx((1e-5, 1e-4), rel=1e-12, abs=0)


def test_input_points_step_with_each_window():
    windows = (1e-6, 1e-3)
    points = bench.input_points(windows, VDD, marks=100)
    times = np.array([moment for moment, _ in points])
    assert np.all(np.diff(times) > 0)
    assert times[-1] == pytest.approx(bench.stop_time(windows), rel=1e-12, abs=0)
    fall_half = times <= bench.INPUT_START + windows[0]
    assert np.diff(times[fall_half]).max() <= windows[0] / 100 * 1.001
    assert np.diff(times[~fall_half]).max() <= windows[1] / 100 * 1.001
    levels = dict(points)
    assert levels[bench.INPUT_START + bench.INPUT_EDGE] == VDD
    assert levels[bench.INPUT_START + windows[0] + bench.INPUT_EDGE] == 0.0


# Kit subcircuit

def test_kit_subckt_is_read_from_the_kit():
    ports, lines = bench.read_kit_subckt(bench.KIT_SPICE, bench.KIT_CELL)
    assert ports == bench.PORTS
    assert lines[0].split()[:2] == [".subckt", bench.KIT_CELL] and lines[-1].split()[0] == ".ends"
    assert len([line for line in lines if line.startswith("X")]) == 2


def test_kit_subckt_is_written_to_the_run_folder(tmp_path):
    cell = bench.write_kit_subckt(LIBRARY, tmp_path / "run", 1.0, "good_inv_1")
    assert cell.netlist == (tmp_path / "run" / "good_inv_1.spice").resolve()
    assert subckt_ports(cell.netlist.read_text(), "good_inv_1", "written") == bench.PORTS
    assert cell.netlist.read_text().startswith("* good_inv_1, taken from")


@pytest.mark.parametrize("path, cell, message", [
    (LIBRARY.parent / "kit_comparison_missing.spice", "good_inv_1", "cannot read the kit netlist"),
    (bench.KIT_SPICE, "sky130_fd_sc_hd__nokit_1", "no .subckt sky130_fd_sc_hd__nokit_1"),
    (LIBRARY, "ports_inv_1", "has the ports A VGND VPWR Y"),
    (LIBRARY, "empty_inv_1", "holds no transistors"),
    (LIBRARY, "unended_inv_1", r":20: unended_inv_1 has no \.ends before"),
    (CASES / "kit_comparison_truncated.spice", "cut_inv_1", r"cut_inv_1 has no \.ends$"),
])
def test_kit_subckt_missing_or_garbled_fails(path, cell, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_kit_subckt(path, cell)


# Plain inverter

def test_plain_inverter_takes_m1_and_m2_from_the_schematic():
    schematic = read_schematic(CELLS / "nelvet__inv_1.spice")
    lines = bench.plain_netlist(CELLS / "nelvet__inv_1.spice").splitlines()
    p, n = schematic.devices["XM1"], schematic.devices["XM2"]
    assert lines[2] == f"XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w={p.width:g} l={p.length:g}"
    assert lines[3] == f"XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w={n.width:g} l={n.length:g}"
    assert "w=0.8 " in bench.plain_netlist(CASES / "inv_1_wide_p.spice")


@pytest.mark.parametrize("p_fingers, n_fingers", [(2, 2), (2, 1), (1, 2)])
def test_plain_inverter_keeps_the_fingers_of_m1_and_m2(tmp_path, p_fingers, n_fingers):
    schematic = tmp_path / f"{STINV_1}.spice"
    schematic.write_text(
        f"* {STINV_1}: fingered inverter\n"
        f".subckt {STINV_1} A VGND VNB VPB VPWR Y\n"
        f"XM1 Y A vmp VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 m={p_fingers}\n"
        f"XM2 Y A vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15 m={n_fingers}\n"
        ".ends\n")
    lines = bench.plain_netlist(schematic, STINV_1).splitlines()
    suffix = {1: "", 2: " m=2"}
    assert lines[1] == ".subckt plain_stinv_1 A VGND VNB VPB VPWR Y"
    assert lines[2] == f"XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15{suffix[p_fingers]}"
    assert lines[3] == f"XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15{suffix[n_fingers]}"


def test_plain_inverter_of_another_cell_fails():
    with pytest.raises(bench.BenchError, match="holds nelvet__inv_1, not nelvet__stinv_1"):
        bench.plain_netlist(CELLS / "nelvet__inv_1.spice", STINV_1)


@pytest.mark.parametrize("case, message", [
    ("inv_1_wrong_kind", "XM2 is not the n device"),
    ("inv_1_wrong_gate", "XM2 is not the n device"),
    ("schematic_empty", "title comment"),
])
def test_plain_inverter_from_a_wrong_schematic_fails(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.plain_netlist(CASES / f"{case}.spice")


# Areas

def test_inv_1_area_is_its_sites():
    assert bench.cell_area() == pytest.approx(6 * 0.46 * 2.38, rel=1e-9, abs=0)


def test_stinv_1_area_is_its_sites():
    sites = read_cell_table(CELLS / "cells.toml")[STINV_1]["sites"]
    assert sites != 6
    assert bench.cell_area(STINV_1) == pytest.approx(sites * 0.46 * 2.38, rel=1e-9, abs=0)


def test_kit_area_is_its_lef_size():
    assert bench.kit_area() == pytest.approx(1.38 * 2.72, rel=1e-9, abs=0)
    assert bench.lef_size(LEF, "MACRO", "good_1") == (0.92, 2.72)
    assert bench.lef_size(LEF, "SITE", "narrow") == (0.46, 2.38)


@pytest.mark.parametrize("path, kind, name, message", [
    (CASES / "kit_comparison_missing.lef", "MACRO", "good_1", "cannot read the LEF"),
    (bench.KIT_LEF, "MACRO", "sky130_fd_sc_hd__nokit_1", "no MACRO sky130_fd_sc_hd__nokit_1"),
    (LEF, "SITE", "good_1", "no SITE good_1"),
    (LEF, "MACRO", "nosize_1", "has no SIZE"),
    (LEF, "MACRO", "garbled_1", "cannot read the size"),
    (LEF, "MACRO", "letters_1", "cannot read the size"),
    (LEF, "MACRO", "twice_1", "second SIZE"),
    (LEF, "MACRO", "zero_1", "has the size"),
])
def test_lef_size_missing_or_garbled_fails(path, kind, name, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.lef_size(path, kind, name)


@pytest.mark.parametrize("entry, message", [
    ("", "has no cell nelvet__inv_1"),
    ('[[cell]]\nname = "nelvet__inv_1"\nfunction = "!A"\ninputs = ["A"]\ndrive = 1\n', "needs sites"),
    ('[[cell]]\nname = "nelvet__inv_1"\nfunction = "!A"\ninputs = ["A"]\ndrive = 1\nsites = 0\n', "needs sites"),
])
def test_inv_1_area_without_sites_fails(tmp_path, entry, message):
    table = tmp_path / "cells.toml"
    table.write_text('[[cell]]\nname = "other"\nfunction = "A"\ninputs = ["A"]\ndrive = 1\nsites = 1\n' + entry)
    with pytest.raises(bench.BenchError, match=message):
        bench.cell_area(table=table)


# ngspice output

def _plain(tmp_path):
    return bench.write_plain(tmp_path / "cells")


# A low: VPWR gives 0.2 pA to VGND, and VPB's printed current is off by 1 pA. A high: VPWR gives 6 pA and
# A's source 1 pA, and VGND takes both.
STATIC_LOG = """Doing analysis at TEMP = 25.000000
low_vpwr_plain = -2.0000000000e-13
low_vpb_plain = 1.0000000000e-12
low_vgnd_plain = 2.0000000000e-13
low_vnb_plain = 0.0000000000e+00
low_a_plain = 0.0000000000e+00
low_y_plain = 4.9999000000e-01
high_vpwr_plain = -6.0000000000e-12
high_vpb_plain = 0.0000000000e+00
high_vgnd_plain = 7.0000000000e-12
high_vnb_plain = 0.0000000000e+00
high_a_plain = -1.0000000000e-12
high_y_plain = 1.0000000000e-05
"""


def test_static_values_are_read_by_state(tmp_path):
    static = bench.read_static(STATIC_LOG, [_plain(tmp_path)], VDD, "log")["plain"]
    assert static.power["low"] == pytest.approx(1e-13, rel=1e-9, abs=0)
    assert static.power["high"] == pytest.approx(3.5e-12, rel=1e-9, abs=0)
    # the cycle's charge takes VPWR's own standing current
    assert static.vpwr == {"low": pytest.approx(2e-13, rel=1e-9, abs=0), "high": pytest.approx(6e-12, rel=1e-9, abs=0)}


def test_static_power_takes_vpb_from_kcl(tmp_path):
    # VNB taking 1 pA more with A low means VPB gave it
    log = STATIC_LOG.replace("low_vnb_plain = 0.0000000000e+00", "low_vnb_plain = 1.0000000000e-12")
    static = bench.read_static(log, [_plain(tmp_path)], VDD, "log")["plain"]
    assert static.power["low"] == pytest.approx(6e-13, rel=1e-9, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("high_vpwr_plain = -6.0000000000e-12\n", "", "no value for high_vpwr_plain"),
    ("-6.0000000000e-12", "nan", "not finite"),
    ("-6.0000000000e-12", "-6.0e-12x", "cannot parse"),
    ("4.9999000000e-01", "2.5e-01", "does not invert"),
    ("1.0000000000e-05", "4.9e-01", "does not invert"),
])
def test_garbled_static_values_fail(tmp_path, old, new, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_static(STATIC_LOG.replace(old, new), [_plain(tmp_path)], VDD, "log")


@pytest.mark.parametrize("text, message", [
    ("0 0 0.5 0\n1e-6 0 0.5\n", "expected 4 numbers"),
    ("0 0 0.5 0\n1e-6 0 0.5 x\n", "cannot parse"),
    ("0 0 0.5 0\n", "fewer than two"),
    ("0 0 0.5 0\n5e-7 0 0.5 0\n", "expected 0 to 1e-06 s"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "plain_0.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.read_waveform(path, 1e-6)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read simulator output"):
        bench.read_waveform(tmp_path / "plain_0.txt", 1e-6)


# Runs through a stand-in for ngspice

FAKE = '''#!{python}
"""Answers a kit comparison deck as a plain inverter would, with fixed delays and charge."""
import os
import sys
from pathlib import Path

import numpy as np

mode = os.environ.get("FAKE_MODE", "ok")
fall, rise = float(os.environ["FAKE_FALL"]), float(os.environ["FAKE_RISE"])
charge = float(os.environ["FAKE_CHARGE"])
standing = {{"low": 1e-13, "high": 3e-13}}
vdd = 0.5
if mode == "fail":
    print("Error: the model card is missing")
    sys.exit(1)
if mode == "alter":
    print("alter: too many args.")
points = None
for line in Path(sys.argv[-1]).read_text().splitlines():
    if line.startswith("print "):
        for name in line.split()[1:]:
            state, quantity, _ = name.split("_", 2)
            values = {{"vpwr": -standing[state], "vgnd": standing[state], "y": vdd if state == "low" else 0.0}}
            value = values.get(quantity, 0.0)
            print(f"{{name}} = {{'nan' if mode == 'nan' else value}}")
    elif line.startswith("alter @va_"):
        numbers = [float(word) for word in line.split("[", 2)[2].split("]")[0].split()]
        points = list(zip(numbers[::2], numbers[1::2]))
    elif line.startswith("wrdata ") and mode != "silent":
        times, levels = zip(*points)
        rises = [(times[i] + times[i + 1]) / 2 for i in range(len(times) - 1) if levels[i] < levels[i + 1]]
        falls = [(times[i] + times[i + 1]) / 2 for i in range(len(times) - 1) if levels[i] > levels[i + 1]]
        up, down = rises[0], falls[0]
        y_points = [(0.0, vdd)]
        if mode != "stuck" and up + fall + 1e-9 < down - 1e-9:
            y_points += [(up + fall - 1e-9, vdd), (up + fall + 1e-9, 0.0)]
            if down + rise + 1e-9 < times[-1]:
                y_points += [(down + rise - 1e-9, 0.0), (down + rise + 1e-9, vdd)]
        pulse = [(down + rise - 1e-9, 0.0), (down + rise, charge / 1e-9), (down + rise + 1e-9, 0.0)]
        grid = np.unique(np.concatenate([times, [t for t, _ in y_points], [t for t, _ in pulse]]))
        grid = grid[grid <= times[-1]]
        a = np.interp(grid, times, levels)
        y = np.interp(grid, *zip(*y_points))
        drawn = standing["low"] * (1 - a / vdd) + standing["high"] * a / vdd
        drawn = drawn + np.interp(grid, *zip(*pulse), left=0.0, right=0.0)
        with open(line.split()[1], "w") as stream:
            for row in zip(grid, a, y, -drawn):
                stream.write(" ".join("garbled" if mode == "garbled" else f"{{value:.17e}}" for value in row) + "\\n")
'''


def _fake(tmp_path, monkeypatch, mode="ok", fall=30 * NANO, rise=120 * NANO, charge=2e-15):
    path = tmp_path / "fake_ngspice"
    path.write_text(FAKE.format(python=sys.executable))
    path.chmod(0o755)
    for name, value in (("MODE", mode), ("FALL", fall), ("RISE", rise), ("CHARGE", charge)):
        monkeypatch.setenv(f"FAKE_{name}", str(value))
    return str(path)


def _measure(tmp_path, ngspice, max_tries=bench.MAX_TRIES):
    return bench.measure_corner([_plain(tmp_path)], TT, "gmin=1e-15", tmp_path / "tt", ngspice=ngspice,
                                max_tries=max_tries)


@pytest.mark.parametrize("fall, rise", [(30 * NANO, 2e-6), (2e-6, 30 * NANO)])
def test_run_reads_back_delays_and_charge(tmp_path, monkeypatch, fall, rise):
    result = _measure(tmp_path, _fake(tmp_path, monkeypatch, fall=fall, rise=rise))
    for index in range(len(bench.LOADS)):
        figures = result.figures["plain", index]
        assert figures.fall_delay == pytest.approx(fall, rel=1e-6, abs=0)
        assert figures.rise_delay == pytest.approx(rise, rel=1e-6, abs=0)
        assert figures.charge == pytest.approx(2e-15, rel=1e-3, abs=0)
    assert result.static["plain"].power == pytest.approx({"low": 5e-14, "high": 1.5e-13}, rel=1e-9, abs=0)

    # The windows grow from 10 ns until each holds its edge, 100 ns for 30 ns and 10 us for 2 us. A rise
    # after a slow fall keeps pace with the fall window until the fall is complete.
    expected = (1e-7, 1e-5) if fall < rise else (1e-5, 1e-5)
    assert figures.windows == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("mode, message", [
    ("garbled", "cannot parse"),
    ("silent", "cannot read simulator output"),
    ("nan", "not finite"),
    ("fail", "exit status 1"),
    ("alter", "refused a change of the deck: alter: too many args"),
])
def test_garbled_simulator_output_fails(tmp_path, monkeypatch, mode, message):
    with pytest.raises(bench.BenchError, match=message) as caught:
        _measure(tmp_path, _fake(tmp_path, monkeypatch, mode=mode))
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("tries, completes", [(4, True), (3, False)])
def test_count_limit_holds_exactly(tmp_path, monkeypatch, tries, completes):
    # a 2 us rise needs windows of 10 ns, 100 ns, 1 us and 10 us
    ngspice = _fake(tmp_path, monkeypatch, rise=2e-6)
    if completes:
        windows = _measure(tmp_path, ngspice, max_tries=tries).figures["plain", 0].windows
        assert windows == pytest.approx((1e-7, 1e-5), rel=1e-9, abs=0)
    else:
        with pytest.raises(bench.BenchError, match="after 3 tries, the last with windows of 1e-07 s and 1e-06 s"):
            _measure(tmp_path, ngspice, max_tries=tries)


def test_edge_that_never_completes_fails_at_the_count_limit(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match="no complete Y edges after 3 tries, the last with windows of 1e-06 s"):
        _measure(tmp_path, _fake(tmp_path, monkeypatch, mode="stuck"), max_tries=3)


# Deck

@pytest.mark.parametrize("windows", [(1e-6, 1e-3), (1e-3, 1e-6)])
def test_deck_steps_by_the_longer_window_and_maps_ports_by_name(tmp_path, windows):
    cell = bench.Cell("kit", "kit", "scrambled_inv_1", ("Y", "VPWR", "A", "VGND", "VPB", "VNB"),
                      tmp_path / "scrambled_inv_1.spice", None)
    lines = bench.deck_text(TT, ("* models",), [cell], {("kit", 1): windows}, False).splitlines()
    assert "xkit y_kit vpwr_kit a_kit vgnd_kit vpb_kit vnb_kit scrambled_inv_1" in lines
    assert "vvpb_kit vpb_kit 0 0.5" in lines and "vvnb_kit vnb_kit 0 0" in lines
    assert f"tran 1e-05 {bench.stop_time(windows):.15g} 0 1e-05" in lines
    assert "alter cload_kit = 1e-12" in lines
    assert "op" not in lines


def test_deck_holds_both_operating_points_before_the_cycles(tmp_path):
    lines = bench.deck_text(TT, ("* models",), [_plain(tmp_path)], {("plain", 0): (1e-6, 1e-6)}, True).splitlines()
    ops = [index for index, line in enumerate(lines) if line == "op"]
    assert len(ops) == 2 and ops[-1] < next(index for index, line in enumerate(lines) if line.startswith("tran"))
    assert lines[ops[0] - 1] == "alter @va_plain[pwl] = [ 0 0 1 0 ]"
    assert lines[ops[1] - 1] == "alter @va_plain[pwl] = [ 0 0.5 1 0.5 ]"
    for state in bench.STATES:
        names = " ".join(f"{state}_{quantity}_plain" for quantity in ("vpwr", "vpb", "vgnd", "vnb", "a", "y"))
        assert f"print {names}" in lines


# Command

def _main(capsys, tmp_path, *extra):
    status = bench.main(["--run-dir", str(tmp_path / "run"), "--corners", "tt", *extra])
    output = capsys.readouterr()
    return status, output.out, output.err


def test_missing_netlist_fails(capsys, tmp_path):
    status, out, error = _main(capsys, tmp_path, "--netlist", str(tmp_path / "nelvet__inv_1.spice"))
    assert status != 0 and not out
    assert error.startswith("kit_comparison: error: cannot read the netlist") and error.count("\n") == 1


def test_netlist_without_the_cell_fails(capsys, tmp_path):
    status, out, error = _main(capsys, tmp_path, "--netlist", str(LIBRARY))
    assert status != 0 and "no '.subckt nelvet__inv_1' line" in error


def test_missing_kit_netlist_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "KIT_SPICE", tmp_path / "sky130_fd_sc_hd.spice")
    status, out, error = _main(capsys, tmp_path, "--netlist", str(CELLS / "nelvet__inv_1.spice"))
    assert status != 0 and "cannot read the kit netlist" in error


@pytest.mark.parametrize("cell, message", [
    ("nelvet__tap_1", "nelvet__tap_1 has the function '' from"),
    ("nelvet__absent_1", "has no cell nelvet__absent_1"),
])
def test_cell_that_is_not_a_listed_inverter_is_refused(capsys, tmp_path, cell, message):
    status, out, error = _main(capsys, tmp_path, "--cell", cell)
    assert status == 1 and not out
    assert error.startswith("kit_comparison: error:") and message in error and error.count("\n") == 1
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("function, inputs, outputs", [
    ("A", '["A"]', '["Y"]'),
    ("!B", '["B"]', '["Y"]'),
    ("!(A & B)", '["A", "B"]', '["Y"]'),
    ("!A", '["A", "B"]', '["Y"]'),
    ("!A", '["A"]', '["Z"]'),
    ("!A", '["A"]', '["Y", "Z"]'),
    ("!A", '["A"]', None),
])
def test_only_one_input_inverters_pass(tmp_path, function, inputs, outputs):
    table = tmp_path / "cells.toml"
    entry = f'[[cell]]\nname = "nelvet__gate_1"\nfunction = "{function}"\ninputs = {inputs}\ndrive = 1\nsites = 6\n'
    table.write_text(entry + ("" if outputs is None else f"outputs = {outputs}\n"))
    with pytest.raises(bench.BenchError, match="the bench takes one-input inverters"):
        bench.check_inverter("nelvet__gate_1", table)


def test_inverters_of_the_cell_table_pass():
    for cell in (bench.CELL, STINV_1):
        bench.check_inverter(cell)


@pytest.mark.parametrize("text, message", [
    (None, "no such cell table"),
    ("[[cell]\n", "cells.toml"),
])
def test_missing_or_garbled_cell_table_fails(tmp_path, text, message):
    table = tmp_path / "cells.toml"
    if text is not None:
        table.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.check_inverter(bench.CELL, table)


def test_default_netlist_is_the_extracted_cell(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "EXTRACTED", tmp_path / "extracted")
    status, out, error = _main(capsys, tmp_path, "--cell", STINV_1)
    assert status == 1 and f"cannot read the netlist {tmp_path / 'extracted' / STINV_1}.spice" in error


def test_netlist_of_another_cell_fails(capsys, tmp_path):
    status, out, error = _main(capsys, tmp_path, "--cell", STINV_1, "--netlist", str(CELLS / "nelvet__inv_1.spice"))
    assert status == 1 and "no '.subckt nelvet__stinv_1' line" in error


@pytest.mark.parametrize("cell, caption", [
    (bench.CELL, "INV_1, sky130_fd_sc_hd__inv_1 and plain_inv_1 at 0.50 V"),
    (STINV_1, "STINV_1, sky130_fd_sc_hd__inv_1 and plain_stinv_1 at 0.50 V"),
])
def test_run_names_the_cell(capsys, tmp_path, monkeypatch, cell, caption):
    ngspice = _fake(tmp_path, monkeypatch)
    monkeypatch.setattr(bench, "measure_corner", functools.partial(bench.measure_corner, ngspice=ngspice))
    status, out, error = _main(capsys, tmp_path, "--cell", cell, "--netlist", str(CELLS / f"{cell}.spice"))
    assert status == 0 and not error
    lines = out.splitlines()
    assert lines[0].startswith(f".. table:: {caption}, 1 ns input edges (``python -m benches.kit_comparison")
    rows = [[word.strip() for word in line.split("  ") if word.strip()] for line in lines if line.startswith("   tt")]
    short = cell.removeprefix("nelvet__")
    labels = [f"{cell} (schematic)"] * 2 + [bench.KIT_CELL] * 2 + [f"plain_{short} (M1, M2 only)"] * 2
    assert [row[1] for row in rows] == labels
    sites = read_cell_table(CELLS / "cells.toml")[cell]["sites"]
    assert rows[0][-1] == f"{sites * 0.46 * 2.38:.2f}" and rows[-1][-1] == "not drawn"
    deck = (tmp_path / "run" / "tt" / bench.DECK).read_text()
    assert deck.startswith(f"* kit comparison of {cell}, {bench.KIT_CELL}, plain_{short}, tt (tt, 25 C, 0.5 V)\n")


def test_unknown_corner_fails(capsys, tmp_path):
    status, out, error = _main(capsys, tmp_path, "--corners", "nokit")
    assert status != 0 and "unknown corner nokit" in error


def test_table_holds_every_figure(tmp_path):
    cells = [bench.Cell("inv_1", "nelvet__inv_1 (extracted)", "nelvet__inv_1", bench.PORTS, tmp_path, 6.5688),
             _plain(tmp_path)]
    static = bench.Static({"low": 1.25e-12, "high": -0.0}, {"low": VDD, "high": 0.0}, {"low": 2.5e-12, "high": 0.0})
    figures = {(key, index): bench.Figures(13.8e-6, 4.1e-6, (2.64e-15, 510e-15)[index], (1e-4, 1e-4))
               for key in ("inv_1", "plain") for index in range(2)}
    result = bench.CornerResult(TT, {"inv_1": static, "plain": static}, figures)
    text = bench.format_table([result], cells, "python -m benches.kit_comparison --run-dir build/kit_comparison")
    lines = text.splitlines()
    assert lines[0].startswith(".. table::") and "``python -m benches.kit_comparison --run-dir" in lines[0]
    rows = [line.split("  ") for line in lines if line.startswith("   tt")]
    rows = [[word.strip() for word in row if word.strip()] for row in rows]
    assert rows[0] == ["tt, 25 C", "nelvet__inv_1 (extracted)", "2 fF", "13.8 us", "4.1 us", "2.64", "1.25", "0",
                       "6.57"]
    assert rows[1][2:7] == ["1 pF", "13.8 us", "4.1 us", "510", "1.020"]
    assert rows[3][-1] == "not drawn"


# Threshold gates

def _gate(cell):
    logic = Logic(read_cell_table(CELLS / "cells.toml")[cell])
    kit, wired = bench.kit_gate(logic)
    return logic, kit, wired


def _change(changes, pin, vector):
    return next(change for change in changes if change.pin == pin and change.before.vector == vector)


def _th22_cycle(rise=("B", (1, 0)), fall=("B", (0, 1))):
    logic, _, wired = _gate(TH22_1)
    changes = bench.shared_changes(logic, wired)
    return bench.gate_cycle(logic, wired, _change(changes, *rise), _change(changes, *fall))


def test_maj3_with_c_on_x_is_a_c_element():
    logic, kit, wired = _gate(TH22_1)
    assert kit.cell == "sky130_fd_sc_hd__maj3_1" and wired.holds
    for vector in bench.input_vectors(2):
        for before in (0, 1):
            assert wired.next_output(vector, before) == logic.next_output(vector, before)
    assert len(bench.shared_changes(logic, wired)) == len(logic.changes()) == 4


def test_a21o_shares_only_the_arcs_that_it_switches_too():
    logic, kit, wired = _gate(TH23W2_1)
    assert kit.cell == "sky130_fd_sc_hd__a21o_1" and not wired.holds
    # X = A1 A2 + B1 with B1 on A, A1 on B and A2 on C
    for a, b, c in bench.input_vectors(3):
        assert wired.next_output((a, b, c), 0) == wired.next_output((a, b, c), 1) == int(a or (b and c))
    shared = bench.shared_changes(logic, wired)
    rises = sorted(bench.arc_text(change, logic.inputs) for change in shared if change.output_rises)
    falls = [bench.arc_text(change, logic.inputs) for change in shared if not change.output_rises]
    assert rises == ["A rises with B and C low", "A rises with B high, C low", "A rises with C high, B low",
                     "B rises with C high, A low", "C rises with B high, A low"]
    assert falls == ["A falls with B and C low"]


def test_gate_without_a_kit_cell_of_its_set_function_is_refused():
    entry = {"name": "nelvet__th12_1", "function": "", "threshold": 1, "weights": {}, "inputs": ["A", "B"],
             "outputs": ["Y"], "drive": 1}
    with pytest.raises(bench.BenchError, match="sets Y on the input states that set nelvet__th12_1"):
        bench.kit_gate(Logic(entry))


@pytest.mark.parametrize("cell, kit_line, plain_line", [
    (TH22_1, "xkit a_kit b_kit y_kit vgnd_kit vnb_kit vpb_kit vpwr_kit y_kit sky130_fd_sc_hd__maj3_1",
     "xplain a_plain b_plain vgnd_plain vnb_plain vpb_plain vpwr_plain y_plain plain_th22_1"),
    (TH23W2_1, "xkit b_kit c_kit a_kit vgnd_kit vnb_kit vpb_kit vpwr_kit y_kit sky130_fd_sc_hd__a21o_1",
     "xplain a_plain b_plain c_plain vgnd_plain vnb_plain vpb_plain vpwr_plain y_plain plain_th23w2_1"),
])
def test_kit_gate_is_wired_by_its_own_ports(tmp_path, monkeypatch, cell, kit_line, plain_line):
    # maj3_1 has C on its own X, and a21o_1 has B1 on A, A1 on B and A2 on C
    monkeypatch.setattr(bench, "KIT_SPICE", LIBRARY)
    logic, kit, wired = _gate(cell)
    cells = bench.gate_cells(cell, logic, kit, CELLS / f"{cell}.spice", cell, tmp_path)
    assert cells[1].netlist.read_text().startswith(f"* {kit.cell}, taken from {LIBRARY}\n")
    changes = bench.shared_changes(logic, wired)
    cycle = bench.gate_cycle(logic, wired, *bench.choose_changes(TT, cell, logic, changes))
    lines = bench.gate_deck_text(TT, ("* models",), cells, cycle, {}, False).splitlines()
    assert kit_line in lines and plain_line in lines


def test_gate_deck_prints_each_operating_point_to_its_own_file(tmp_path):
    logic, kit, _ = _gate(TH22_1)
    cells = bench.gate_cells(TH22_1, logic, kit, CELLS / f"{TH22_1}.spice", TH22_1, tmp_path)
    lines = bench.gate_deck_text(TT, ("* models",), cells, _th22_cycle(), {}, True).splitlines()
    ops = [index for index, line in enumerate(lines) if line == "op"]
    assert len(ops) == 4
    prints = [line for line in lines if line.startswith("print ")]
    assert [line.split()[1] for line in prints] == ["low_vpwr_th22_1", "s01_vpwr_th22_1", "s10_vpwr_th22_1",
                                                    "high_vpwr_th22_1"]
    assert all(line.endswith(f">> {bench.STATIC_VALUES}") for line in prints)
    assert "alter @va_kit[pwl] = [ 0 0.5 1 0.5 ]" in lines[ops[1]:ops[2]]
    assert "alter @vb_kit[pwl] = [ 0 0 1 0 ]" in lines[ops[1]:ops[2]]


def test_kit_gate_with_other_ports_fails():
    ports = ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X")
    with pytest.raises(bench.BenchError, match="sky130_fd_sc_hd__a21o_1 has the ports A1 A2 B1"):
        bench.read_kit_subckt(LIBRARY, "sky130_fd_sc_hd__a21o_1", ports)


@pytest.mark.parametrize("cell, kit_size", [
    (TH22_1, (3.68, 2.72)),
    (TH23W2_1, (2.76, 2.72)),
])
def test_gate_cells_come_from_the_kit_and_the_cell_table(tmp_path, cell, kit_size):
    sites = read_cell_table(CELLS / "cells.toml")[cell]["sites"]
    logic, kit, _ = _gate(cell)
    own, kit_cell, plain = bench.gate_cells(cell, logic, kit, CELLS / f"{cell}.spice", cell, tmp_path)
    assert kit_cell.ports == (*(port for port, _ in kit.wiring), "VGND", "VNB", "VPB", "VPWR", "X")
    assert kit_cell.area == pytest.approx(kit_size[0] * kit_size[1], rel=1e-9, abs=0)
    assert own.area == pytest.approx(sites * 0.46 * 2.38, rel=1e-9, abs=0) and plain.area is None
    assert bench.kit_area(bench.KIT_LEF, bench.AREA_KIT_CELL) == pytest.approx(10.0, rel=1e-3, abs=0)


# Plain static gate

TH22_PLAIN = [
    "XS1 yb A s1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 m=2",
    "XS2 s1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 m=2",
    "XR1 VPWR A r1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
    "XR2 r1 B yb VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
    "XH1G yb Y h1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18",
    "XH1A h1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
    "XH1B h1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
    "XH0G VPWR Y h0 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.18",
    "XH0A h0 A yb VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15",
    "XH0B h0 B yb VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15",
    "XO1 Y yb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15",
    "XO2 Y yb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15",
]


def test_plain_gate_is_the_schematic_without_its_core():
    lines = bench.plain_gate_netlist(CASES / "kit_comparison_th22.spice", TH22_1).splitlines()
    assert lines[0].startswith("* plain_th22_1:")
    assert lines[1] == ".subckt plain_th22_1 A B VGND VNB VPB VPWR Y"
    assert lines[2:-1] == TH22_PLAIN
    assert lines[-1] == ".ends"


def test_plain_gate_takes_the_sizes_of_the_schematic_at_run_time():
    schematic = read_schematic(CELLS / f"{TH23W2_1}.spice")
    lines = bench.plain_gate_netlist(cell=TH23W2_1).splitlines()[2:-1]
    kept = [device for name, device in schematic.devices.items() if name not in ("XM3", "XM4", "XM5", "XM6")]
    assert len(lines) == len(kept)
    nets = {"vmp": "VPWR", "vmn": "VGND", "g": "Y"}
    for line, device in zip(lines, kept):
        fingers = f" m={device.fingers}" if device.fingers > 1 else ""
        wiring = " ".join(nets.get(net, net) for net in (device.drain, device.gate, device.source))
        assert line == (f"{device.name} {wiring} {device.bulk} {device.model} w={device.width:g} "
                        f"l={device.length:g}{fingers}")


def test_plain_gate_of_a_schematic_without_m6_is_refused():
    with pytest.raises(bench.BenchError, match="nelvet__th22_1 has no XM6"):
        bench.plain_gate_netlist(CASES / "kit_comparison_th22_no_m6.spice", TH22_1)


@pytest.mark.parametrize("old, new, message", [
    ("XM3 g yb vmp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n", "", "has no XM3"),
    ("XM4 g yb vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n", "", "has no XM4"),
    ("XM5 vmp g VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=3\n", "", "has no XM5"),
    ("XO2 Y yb VGND", "XQ2 Y yb VGND", "has no XO2"),
    ("XM5 vmp g VPWR", "XM5 vmp yb VPWR", "XM5 is not the p device from VPWR to vmp with its gate on g"),
    ("XM4 g yb vmn", "XM4 g yb VGND", "XM4 is not the n device from g to vmn with its gate on yb"),
    ("XH1G yb g h1", "XH1G g A h1", "XH1G does not fit the core's wiring"),
    ("XS1 yb A s1", "XS1 yb vmp s1", "XS1 does not fit the core's wiring"),
])
def test_plain_gate_of_a_schematic_with_another_core_is_refused(tmp_path, old, new, message):
    text = (CASES / "kit_comparison_th22.spice").read_text()
    assert old in text
    schematic = tmp_path / f"{TH22_1}.spice"
    schematic.write_text(text.replace(old, new))
    with pytest.raises(bench.BenchError, match=message):
        bench.plain_gate_netlist(schematic, TH22_1)


# Cycle

def test_default_arcs_are_the_last_input_each_way():
    logic, _, wired = _gate(TH22_1)
    changes = bench.shared_changes(logic, wired)
    rise, fall, liberty = bench.choose_changes(TT, TH22_1, logic, changes)
    assert liberty is None
    assert bench.arc_text(rise, logic.inputs) == "B rises with A high"
    assert bench.arc_text(fall, logic.inputs) == "B falls with A low"


def test_th22_cycle_walks_to_each_arc_and_back():
    cycle = _th22_cycle(rise=("A", (0, 1)), fall=("A", (1, 0)))
    assert [(move.pin, move.rises, move.half, move.edge) for move in cycle.moves] == [
        ("B", True, 0, None), ("A", True, 0, "rise"), ("B", False, 1, None), ("A", False, 1, "fall")]
    assert cycle.moves[1].after == State((1, 1), 1) and cycle.moves[2].after == State((1, 0), 1)
    assert cycle.moves[-1].after == State((0, 0), 0)


def test_th23w2_cycle_keeps_both_outputs_between_its_arcs():
    logic, _, wired = _gate(TH23W2_1)
    changes = bench.shared_changes(logic, wired)
    cycle = bench.gate_cycle(logic, wired, _change(changes, "C", (0, 1, 0)), _change(changes, "A", (1, 0, 0)))
    assert bench.cycle_text(cycle) == "B up, C up, A up, B down, C down, A down"
    output = 0
    for move in cycle.moves:
        if move.edge is None:
            vector = move.after.vector
            assert logic.next_output(vector, output) == wired.next_output(vector, output) == output
        output = move.after.output


def test_gate_points_give_each_move_the_window_of_its_half():
    cycle = _th22_cycle()
    windows = (1e-6, 1e-3)
    points = bench.gate_points(cycle, windows, VDD, marks=100)
    starts = bench.INPUT_START + np.cumsum([0.0] + [windows[move.half] for move in cycle.moves])
    for pin, pin_points in points.items():
        times = np.array([moment for moment, _ in pin_points])
        assert np.all(np.diff(times) > 0)
        assert times[-1] == pytest.approx(bench.gate_stop_time(cycle, windows), rel=1e-12, abs=0)
        assert len(pin_points) < 250
    for move, start in zip(cycle.moves, starts):
        levels = dict(points[move.pin])
        assert levels[start] == (0.0 if move.rises else VDD)
        assert levels[start + bench.INPUT_EDGE] == (VDD if move.rises else 0.0)
        window = windows[move.half]
        marks = [moment for moment in levels if start + bench.INPUT_EDGE < moment < start + window]
        assert max(np.diff([start + bench.INPUT_EDGE, *marks, start + window])) <= window / 100 * 2.001


def _gate_waves(rise, fall):
    """TH22's default cycle with 300 ns moves from 10 ns: A up, B up, A down, B down, and Y with 2 ns ramps."""
    time = np.linspace(0, 1210 * NANO, 24201)
    a = np.interp(time, [0, 10 * NANO, 11 * NANO, 610 * NANO, 611 * NANO, 1210 * NANO], [0, 0, VDD, VDD, 0, 0])
    b = np.interp(time, [0, 310 * NANO, 311 * NANO, 910 * NANO, 911 * NANO, 1210 * NANO], [0, 0, VDD, VDD, 0, 0])
    up, down = 310.5 * NANO + rise, 910.5 * NANO + fall
    y = np.interp(time, [0, up - NANO, up + NANO, down - NANO, down + NANO, 1210 * NANO], [0, 0, VDD, VDD, 0, 0])
    return time, {"A": a, "B": b}, y


@pytest.mark.parametrize("rise, fall", [(30 * NANO, 120 * NANO), (120 * NANO, 30 * NANO)])
def test_gate_delays_follow_their_own_moves(rise, fall):
    cycle = _th22_cycle()
    time, levels, y = _gate_waves(rise, fall)
    moments = bench.move_moments(time, levels, cycle.moves, VDD)
    assert moments == pytest.approx([10.5 * NANO, 310.5 * NANO, 610.5 * NANO, 910.5 * NANO], rel=1e-9, abs=0)
    edges = bench.gate_edges(time, y, moments, cycle.moves, VDD, {"low": 0.0, "high": VDD})
    assert edges["rise"].delay == pytest.approx(rise, rel=1e-6, abs=0)
    assert edges["fall"].delay == pytest.approx(fall, rel=1e-6, abs=0)
    assert edges["rise"].complete and edges["fall"].complete


def test_gate_rise_after_the_next_move_is_incomplete():
    cycle = _th22_cycle()
    time, levels, y = _gate_waves(400 * NANO, 30 * NANO)
    moments = bench.move_moments(time, levels, cycle.moves, VDD)
    edges = bench.gate_edges(time, y, moments, cycle.moves, VDD, {"low": 0.0, "high": VDD})
    assert edges["rise"] == bench.Edge(None, False)
    # Y has risen by the end of A's fall, so the fall half stands on its own
    assert edges["fall"] == bench.Edge(pytest.approx(30 * NANO, rel=1e-6, abs=0), True)


def test_gate_inputs_out_of_order_fail():
    cycle = _th22_cycle()
    time, levels, _ = _gate_waves(30 * NANO, 30 * NANO)
    levels["A"], levels["B"] = levels["B"], levels["A"]
    with pytest.raises(bench.BenchError, match="do not move in the cycle's order"):
        bench.move_moments(time, levels, cycle.moves, VDD)
    levels["A"] = np.zeros_like(time)
    with pytest.raises(bench.BenchError, match="A crosses mid-rail 0 times, expected 2"):
        bench.move_moments(time, levels, cycle.moves, VDD)


def test_gate_charge_takes_off_the_standing_current_of_each_state():
    cycle = _th22_cycle()
    time, levels, _ = _gate_waves(30 * NANO, 30 * NANO)
    moments = bench.move_moments(time, levels, cycle.moves, VDD)
    # States 00, 10, 11, 01 and 00 again, each with its own standing current, and 1 fC in a triangle
    # on Y's rise. The held states 10 and 01 have no operating point, so theirs are read from the run.
    drawn = np.select([time < moment for moment in moments], [1e-10, 4e-10, 2e-10, 6e-10], 1e-10)
    pulse = np.interp(time, [340 * NANO, 341 * NANO, 342 * NANO], [0, 1e-15 / NANO, 0], left=0, right=0)
    standing = [1e-10, None, 2e-10, None, 1e-10]
    charge = bench.gate_charge(time, -(drawn + pulse), moments, standing)
    assert charge == pytest.approx(1e-15, rel=1e-3, abs=0)
    with pytest.raises(bench.BenchError, match="4 standing currents for 5 states"):
        bench.gate_charge(time, -(drawn + pulse), moments, standing[:4])


def test_gate_charge_takes_standing_currents_from_the_operating_points():
    # A tail of 1 pA from the rise is still flowing when A falls, so reading the 11 state's standing
    # current at the end of its dwell would take the whole tail away
    cycle = _th22_cycle()
    time, levels, _ = _gate_waves(30 * NANO, 30 * NANO)
    moments = bench.move_moments(time, levels, cycle.moves, VDD)
    tail = np.where((time > moments[1]) & (time < moments[2]), 1e-12, 0.0)
    standing = [0.0, None, 0.0, None, 0.0]
    expected = 1e-12 * (moments[2] - moments[1])
    assert bench.gate_charge(time, -tail, moments, standing) == pytest.approx(expected, rel=1e-3, abs=0)


def _static_text(cell, cycle, high_y=VDD, held_y=0.25):
    """VPWR gives 1 pA to VGND in every state; Y sits at its rail, or at held_y in the held states."""
    lines = []
    for vector in bench.operating_vectors(cycle):
        state = bench.state_name(vector)
        levels = {"vpwr": -1e-12, "vgnd": 1e-12, "y": {"low": 0.0, "high": high_y}.get(state, held_y)}
        for name in bench.gate_static_names([cell], cycle.inputs, [state]):
            lines.append(f"{name} = {levels.get(name.split('_')[1], 0.0):.6e}")
    return "\n".join(lines) + "\n"


def test_gate_static_values_are_read_by_state(tmp_path):
    logic, _, _ = _gate(TH22_1)
    cycle = _th22_cycle()
    cell = bench.write_plain_gate(tmp_path, cell=TH22_1)
    static = bench.read_gate_static(_static_text(cell, cycle), [cell], cycle, {"plain": logic}, VDD, "static.txt")
    assert sorted(static["plain"].power) == ["high", "low", "s01", "s10"]
    assert static["plain"].power["low"] == pytest.approx(0.5e-12, rel=1e-9, abs=0)
    assert static["plain"].vpwr["s10"] == pytest.approx(1e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("change, message", [
    ("high", "holds Y at 0.25 V with A=1 B=1"),
    ("garbled", "cannot parse"),
    ("short", "no value for s10_y_plain"),
])
def test_garbled_gate_static_values_fail(tmp_path, change, message):
    logic, _, _ = _gate(TH22_1)
    cycle = _th22_cycle()
    cell = bench.write_plain_gate(tmp_path, cell=TH22_1)
    text = _static_text(cell, cycle, high_y=0.25 if change == "high" else VDD)
    if change == "garbled":
        text = text.replace("s01_vpwr_plain =", "s01_vpwr_plain =Note: Starting dynamic gmin stepping\n")
    elif change == "short":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("s10_y_plain"))
    with pytest.raises(bench.BenchError, match=message):
        bench.read_gate_static(text, [cell], cycle, {"plain": logic}, VDD, "static.txt")


# Arcs from Liberty

LIBERTY_TH22 = """library (made_up_th22) {
  time_unit : "1ns" ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 100") ;
    index_2 ("1, 50") ;
  }
  cell (nelvet__th22_1) {
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        when : "B" ;
        cell_rise (delay_2x2) { values ("10, 40", "900, 900") ; }
      }
      timing () {
        related_pin : "B" ;
        when : "A" ;
        cell_rise (delay_2x2) { values ("20, 30", "20, 30") ; }
      }
      timing () {
        related_pin : "A" ;
        when : "!B" ;
        cell_fall (delay_2x2) { values ("10, 20", "10, 20") ; }
      }
      timing () {
        related_pin : "B" ;
        when : "!A" ;
        cell_fall (delay_2x2) { values ("10, 25", "10, 25") ; }
      }
    }
  }
}
"""


def _liberty_corner(tmp_path, text):
    path = tmp_path / "nelvet__tt_025C_0v50.lib"
    path.write_text(text)
    return Corner("tt", "tt", VDD, 25.0, (str(tmp_path / "missing.lib"), str(path))), path


def test_arcs_are_the_slowest_of_the_liberty_at_the_fastest_slew_and_largest_load(tmp_path):
    corner, path = _liberty_corner(tmp_path, LIBERTY_TH22)
    logic, _, wired = _gate(TH22_1)
    rise, fall, liberty = bench.choose_changes(corner, TH22_1, logic, bench.shared_changes(logic, wired))
    assert liberty == path
    assert bench.arc_text(rise, logic.inputs) == "A rises with B high"
    assert bench.arc_text(fall, logic.inputs) == "B falls with A low"


def test_liberty_without_the_cell_leaves_the_default_arcs(tmp_path):
    corner, _ = _liberty_corner(tmp_path, LIBERTY_TH22.replace("nelvet__th22_1", "nelvet__other_1"))
    logic, _, wired = _gate(TH22_1)
    rise, fall, liberty = bench.choose_changes(corner, TH22_1, logic, bench.shared_changes(logic, wired))
    assert liberty is None and bench.arc_text(rise, logic.inputs) == "B rises with A high"


def test_liberty_without_an_arc_fails(tmp_path):
    corner, _ = _liberty_corner(tmp_path, LIBERTY_TH22.replace('when : "!A" ;', 'when : "A" ;'))
    logic, _, wired = _gate(TH22_1)
    with pytest.raises(bench.BenchError, match="has no cell_fall as B falls with A low"):
        bench.choose_changes(corner, TH22_1, logic, bench.shared_changes(logic, wired))


# Gate report

def test_gate_table_leads_with_the_rise_and_names_its_arcs(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "KIT_SPICE", LIBRARY)
    logic, kit, wired = _gate(TH23W2_1)
    cells = bench.gate_cells(TH23W2_1, logic, kit, CELLS / f"{TH23W2_1}.spice", f"{TH23W2_1} (schematic)", tmp_path)
    changes = bench.shared_changes(logic, wired)
    cycle = bench.gate_cycle(logic, wired, *bench.choose_changes(TT, TH23W2_1, logic, changes))
    static = bench.Static({"low": 2.5e-12, "high": 1e-12}, {"low": 0.0, "high": VDD}, {"low": 0.0, "high": 0.0})
    figures = {(cell.key, index): bench.Figures(4.5e-6, 14e-6, (3.3e-15, 502e-15)[index], (1e-4, 1e-4))
               for cell in cells for index in range(2)}
    result = bench.CornerResult(TT, {cell.key: static for cell in cells}, figures, cycle)
    text = bench.format_gate_table([result], cells, "python -m benches.kit_comparison", TH23W2_1, kit)
    lines = text.splitlines()
    assert lines[0].startswith(".. table:: TH23W2_1, sky130_fd_sc_hd__a21o_1 (B1 on A, A1 on B, A2 on C) and "
                               "plain_th23w2_1 at 0.50 V")
    rows = [[word.strip() for word in line.split("  ") if word.strip()] for line in lines if line.startswith("   tt")]
    area = read_cell_table(CELLS / "cells.toml")[TH23W2_1]["sites"] * 0.46 * 2.38
    assert rows[0] == ["tt, 25 C", f"{TH23W2_1} (schematic)", "2 fF", "14 us", "4.5 us", "3.3", "2.5", "1", f"{area:.2f}"]
    assert rows[1][5:7] == ["502", "1.004"]
    notes = lines[-1]
    assert "Y rises as C rises with B high, A low and falls as A falls with B and C low" in notes
    assert "sky130_fd_sc_hd__a21o_1 has no hold" in notes
    assert "For area, sky130_fd_sc_hd__maj3_1 takes 10.01 um2." in notes


def test_gate_with_a_missing_netlist_fails(capsys, tmp_path):
    status, out, error = _main(capsys, tmp_path, "--cell", TH22_1, "--netlist", str(tmp_path / "th22.spice"))
    assert status == 1 and not out and "cannot read the netlist" in error


# ngspice on the SKY130 models

def _device_currents(folder, corner):
    """Pull-up current of the plain inverter's p device against Y with A low, and each device's off current."""
    schematic = read_schematic(CELLS / "nelvet__inv_1.spice")
    p, n = schematic.devices["XM1"], schematic.devices["XM2"]
    lines = [
        "* plain inverter devices, hand check",
        *corner_setup(corner, spice_options()).header,
        f"vdd vdd 0 {corner.vdd:g}",
        "vy y 0 0",
        f"xpull y 0 vdd vdd {p.model} w={p.width:g} l={p.length:g}",
        "vp_off p_off 0 0",
        f"xp_off p_off vdd vdd vdd {p.model} w={p.width:g} l={p.length:g}",
        f"vn_off n_off 0 {corner.vdd:g}",
        f"xn_off n_off 0 0 0 {n.model} w={n.width:g} l={n.length:g}",
        ".control",
        "set numdgt=10",
        "op",
        "let p_off = i(vp_off)",
        "let n_off = -i(vn_off)",
        "print p_off n_off",
        f"dc vy 0 {corner.vdd / 2:g} {corner.vdd / 100:g}",
        "wrdata pull.txt i(vy)",
        ".endc",
        ".end",
        "",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hand.spice").write_text("\n".join(lines))
    log = run_ngspice(folder / "hand.spice", folder)
    level, current = np.loadtxt(folder / "pull.txt").T
    return level, current, printed_values(log, ["p_off", "n_off"], "hand check")


@pytest.mark.ngspice
def test_plain_inverter_against_hand_values_at_tt(tmp_path):
    corner = read_corners()["tt"]
    cell = bench.write_plain(tmp_path / "cells")
    result = bench.measure_corner([cell], corner, spice_options(), tmp_path / "tt")
    level, current, off = _device_currents(tmp_path / "hand", corner)
    load, vdd = max(bench.LOADS), corner.vdd
    heavy = result.figures["plain", bench.LOADS.index(load)]
    light = result.figures["plain", bench.LOADS.index(min(bench.LOADS))]

    # Y rises to mid-rail on the p device alone: t = C * integral of dV / I from 0 to Vdd/2,
    # with I from a DC sweep of Y; the device's own 1 fF and the 1 ns input edge are 0.1 % of that
    assert np.all(current > 0)
    hand_rise = load * np.trapezoid(1 / current, level)
    assert heavy.rise_delay == pytest.approx(hand_rise, rel=0.02, abs=0)

    # The supply gives C Vdd on the rise. On top of that comes the cell's own capacitance, which the
    # 2 fF run's whole charge bounds, and a crowbar current on each 1 ns input edge, which cannot exceed
    # the on current; the edge must also end within the settle share of Vdd of the rail.
    ideal = load * vdd
    crowbar = 2 * current.max() * bench.INPUT_EDGE
    assert ideal * (1 - bench.SETTLE_FRACTION) <= heavy.charge <= ideal + light.charge + crowbar

    # Leakage with A low flows through the off n device, with A high through the off p device
    static = result.static["plain"]
    assert static.power["low"] == pytest.approx(off["n_off"] * vdd, rel=0.02, abs=0)
    assert static.power["high"] == pytest.approx(off["p_off"] * vdd, rel=0.02, abs=0)


@pytest.mark.ngspice
def test_plain_gate_draws_c_vdd_per_cycle_at_tt(tmp_path):
    corner = read_corners()["tt"]
    logic, _, wired = _gate(TH22_1)
    changes = bench.shared_changes(logic, wired)
    cycle = bench.gate_cycle(logic, wired, bench.default_change(changes, True), bench.default_change(changes, False))
    cell = bench.write_plain_gate(tmp_path / "cells", cell=TH22_1)
    result = bench.measure_gate_corner([cell], {"plain": logic}, cycle, corner, spice_options(), tmp_path / "tt")
    load, vdd = max(bench.LOADS), corner.vdd
    heavy = result.figures["plain", bench.LOADS.index(load)]

    # Y rises once in the cycle, so the supply gives the load C Vdd. The gate's own charge and the
    # crowbar on each 1 ns input edge come on top, well under 2 % of that with 1 pF.
    assert heavy.charge == pytest.approx(load * vdd, rel=0.02, abs=0)
    assert heavy.charge >= load * vdd * (1 - bench.SETTLE_FRACTION)
