from pathlib import Path

import numpy as np
import pytest

from benches import core_sweep as cs
from tests.paths import CELLS

CELL = CELLS / "nelvet__inv_1.spice"


def _thresholds(v_up, v_down):
    return cs.Thresholds(v_up=v_up, v_down=v_down)


# Crossing interpolation

def test_falling_crossing_matches_hand_value():
    x = [0.0, 0.1, 0.2, 0.3]
    y = [0.5, 0.4, 0.1, 0.0]
    # between (0.1, 0.4) and (0.2, 0.1): 0.1 + 0.15 / 0.3 * 0.1
    assert cs.crossing(x, y, 0.25, falling=True) == pytest.approx(0.15)


def test_rising_crossing_on_a_backward_sweep():
    x = [0.3, 0.2, 0.1, 0.0]
    y = [0.0, 0.05, 0.45, 0.5]
    # between (0.2, 0.05) and (0.1, 0.45): 0.2 - 0.2 / 0.4 * 0.1
    assert cs.crossing(x, y, 0.25, falling=False) == pytest.approx(0.15)


def test_dc_tables_give_both_thresholds():
    up_x = np.linspace(0.0, 0.5, 6)
    up_y = np.array([0.5, 0.5, 0.5, 0.3, 0.2, 0.0])
    down_x = up_x[::-1]
    down_y = np.array([0.0, 0.0, 0.1, 0.4, 0.5, 0.5])
    result = cs.thresholds_from_dc(np.column_stack([up_x, up_y]), np.column_stack([down_x, down_y]))
    assert result.v_up == pytest.approx(0.35)
    assert result.v_down == pytest.approx(0.25)
    assert result.hysteresis == pytest.approx(0.10)


def test_transient_triangle_gives_both_thresholds():
    a = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.4, 0.3, 0.2, 0.1, 0.0])
    y = np.array([0.5, 0.5, 0.5, 0.5, 0.0, 0.0, 0.0, 0.0, 0.5, 0.5, 0.5])
    table = np.column_stack([np.arange(a.size), a, y])
    result = cs.thresholds_from_transient(table)
    assert result.v_up == pytest.approx(0.35)
    assert result.v_down == pytest.approx(0.25)


def test_curve_that_never_crosses_is_no_number():
    x = np.linspace(0.0, 0.5, 11)
    stuck_high = np.full(11, 0.49)
    assert cs.crossing(x, stuck_high, 0.25, falling=True) is None
    # a rise is not a fall
    assert cs.crossing(x, x, 0.25, falling=True) is None

    result = cs.thresholds_from_dc(np.column_stack([x, stuck_high]), np.column_stack([x[::-1], stuck_high]))
    assert result.v_up is None
    assert result.hysteresis is None
    assert cs.margin(result) is None
    assert any(cs.NO_NUMBER in failure for failure in cs.judge(result))


def test_no_number_is_printed_as_such():
    measurement = cs.Measurement(dict.fromkeys(cs.DEVICES, 0.42), "sf", -40.0, "dc", _thresholds(None, 0.1))
    table = cs.format_table([measurement])
    assert cs.NO_NUMBER in table
    assert "FAIL" in table


# Limits

@pytest.mark.parametrize("hysteresis, passes", [(0.0499, False), (0.0501, True)])
def test_hysteresis_limit(hysteresis, passes):
    result = _thresholds(0.25 + hysteresis, 0.25)
    assert (cs.judge(result) == []) is passes


def test_v_down_just_under_tenth_of_vdd_fails():
    assert cs.judge(_thresholds(0.30, 0.0501)) == []
    assert cs.judge(_thresholds(0.30, 0.0499)) != []


def test_v_up_just_over_nine_tenths_of_vdd_fails():
    assert cs.judge(_thresholds(0.4499, 0.20)) == []
    assert cs.judge(_thresholds(0.4501, 0.20)) != []


def test_margin_is_negative_past_a_limit():
    assert cs.margin(_thresholds(0.4501, 0.20)) == pytest.approx(-0.0001)
    assert cs.margin(_thresholds(0.30, 0.20)) == pytest.approx(0.05)


# Worst over corners

@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_corners_in_either_order(order):
    wide = _thresholds(0.40, 0.20)
    narrow = _thresholds(0.43, 0.37)
    worst = cs.worst_over_corners([wide, narrow][::order])
    assert worst.hysteresis == pytest.approx(0.06)
    assert worst.v_up_low == pytest.approx(0.40)
    assert worst.v_up_high == pytest.approx(0.43)
    assert worst.v_down_low == pytest.approx(0.20)
    assert worst.v_down_high == pytest.approx(0.37)
    assert worst.margin == pytest.approx(0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_no_number_dominates_the_worst_case(order):
    worst = cs.worst_over_corners([_thresholds(0.40, 0.20), _thresholds(0.40, None)][::order])
    assert worst.hysteresis is None
    assert worst.margin is None
    assert worst.v_up_high == pytest.approx(0.40)


# Bad inputs

def test_missing_schematic_raises(tmp_path):
    with pytest.raises(cs.SweepError):
        cs.read_schematic(tmp_path / "absent.spice")


def test_missing_schematic_gives_error_status(tmp_path, capsys):
    status = cs.main([str(tmp_path / "absent.spice"), "--run-dir", str(tmp_path / "run")])
    assert status == 2
    assert "absent.spice" in capsys.readouterr().err


def test_truncated_sweep_raises():
    table = np.column_stack([np.linspace(0.0, 0.25, 251), np.full(251, 0.5)])
    with pytest.raises(cs.SweepError):
        cs.check_dc_table(table, 0.0, 0.5, 0.001, "s0_rising.txt")


@pytest.mark.parametrize("change", [
    ("w=0.50 l=0.15", "w=0.5O l=0.15"),
    ("XM6", "XM7"),
    (".ends", "* end"),
    ("sky130_fd_pr__pfet_01v8 w=0.65", "sky130_fd_pr__pfet_01v8_hvt w=0.65"),
    (" Y\n", " Z\n"),
    ("* nelvet__inv_1", ".subckt"),
])
def test_garbled_schematic_raises(tmp_path, change):
    text = CELL.read_text()
    assert change[0] in text
    path = tmp_path / "cell.spice"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(cs.SweepError):
        cs.read_schematic(path)


# Sizings and decks

def test_schematic_meets_layout_rules():
    schematic = cs.read_schematic(CELL)
    assert cs.check_sizing(schematic.widths(), schematic) == []


def test_sizing_outside_layout_rules_is_reported():
    schematic = cs.read_schematic(CELL)
    sizing = cs.parse_sizing("M2=0.51,M3=0.425", schematic.widths())
    assert sizing["XM1"] == schematic.devices["XM1"].width
    problems = cs.check_sizing(sizing, schematic)
    assert any("XM2" in problem for problem in problems)
    assert any("XM3" in problem for problem in problems)


def test_deck_takes_options_from_its_argument():
    schematic = cs.read_schematic(CELL)
    deck = cs.dc_deck("sf", -40.0, Path("/tmp/cell.spice"), [schematic.widths()] * 2, options="reltol=1e-4")
    assert ".option reltol=1e-4\n" in deck
    assert "parameters_fet_sf.spice\n" in deck
    assert ".temp -40\n" in deck
    assert deck.count("alterparam") == len(cs.DEVICES)
    assert deck.count("reset") == 1
    assert "dc vin 0.5 0 -0.001" in deck


# Simulation

@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="with the kit's start-up settings (ngbehavior=hsa) ngspice's DC sweep does not "
                                       "start each point from the last, so the bistable core jumps between its states "
                                       "and the DC thresholds come out swapped; benches/hysteresis.py ramps in a "
                                       "transient instead")
def test_dc_sweep_agrees_with_slow_triangle_at_tt(tmp_path):
    results = cs.measure(CELL, ["tt"], tmp_path, methods=("dc", "transient"))
    by_method = {m.method: m.thresholds for m in results}
    dc, transient = by_method["dc"], by_method["transient"]
    assert dc.v_up is not None and dc.v_down is not None
    assert transient.v_up is not None and transient.v_down is not None
    assert abs(dc.v_up - transient.v_up) < 0.005
    assert abs(dc.v_down - transient.v_down) < 0.005
    assert cs.judge(dc) == []
