import functools
import sys

import numpy as np
import pytest

from benches import kit_comparison as bench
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
    # the stand-in simulator takes the schematic for the extracted netlist
    ngspice = _fake(tmp_path, monkeypatch)
    monkeypatch.setattr(bench, "measure_corner", functools.partial(bench.measure_corner, ngspice=ngspice))
    status, out, error = _main(capsys, tmp_path, "--cell", cell, "--netlist", str(CELLS / f"{cell}.spice"))
    assert status == 0 and not error
    lines = out.splitlines()
    assert lines[0].startswith(f".. table:: {caption}, 1 ns input edges (``python -m benches.kit_comparison")
    rows = [[word.strip() for word in line.split("  ") if word.strip()] for line in lines if line.startswith("   tt")]
    short = cell.removeprefix("nelvet__")
    labels = [f"{cell} (extracted)"] * 2 + [bench.KIT_CELL] * 2 + [f"plain_{short} (M1, M2 only)"] * 2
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
