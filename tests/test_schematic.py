import pytest

from nelvet.cells import NetlistError, read_cell_table, read_schematic
from tests.paths import CASES, CELLS


# Cell table

def test_project_cell_table():
    table = read_cell_table(CELLS / "cells.toml")
    assert set(table) >= {"nelvet__inv_1", "nelvet__tap_1"}
    inverter = table["nelvet__inv_1"]
    assert inverter["function"] == "!A"
    assert inverter["inputs"] == ["A"]
    assert inverter["outputs"] == ["Y"]


def test_threshold_gate_keys_are_accepted():
    table = read_cell_table(CASES / "cell_table_threshold_gate.toml")
    assert list(table) == ["nelvet__inv_1", "nelvet__th23_1"]
    assert table["nelvet__th23_1"]["threshold"] == 2
    assert table["nelvet__th23_1"]["weights"] == {}


def test_missing_cell_table(tmp_path):
    with pytest.raises(NetlistError, match="no such cell table"):
        read_cell_table(tmp_path / "cells.toml")


@pytest.mark.parametrize("case, message", [
    ("cell_table_bad_toml", "at line 2"),
    ("cell_table_no_cells", r"no \[\[cell\]\] entries"),
    ("cell_table_missing_drive", "needs drive as int"),
    ("cell_table_string_drive", "needs drive as int"),
    ("cell_table_string_inputs", "needs inputs as list"),
    ("cell_table_duplicate", "listed twice"),
    ("cell_table_unknown_key", "unknown keys"),
    ("cell_table_unknown_class", "has the class 'decap', not one of"),
])
def test_garbled_cell_table(case, message):
    with pytest.raises(NetlistError, match=message):
        read_cell_table(CASES / f"{case}.toml")


def test_boolean_drive_is_refused():
    with pytest.raises(NetlistError):
        read_cell_table(CASES / "cell_table_boolean_drive.toml")


def test_string_outputs_are_refused():
    with pytest.raises(NetlistError):
        read_cell_table(CASES / "cell_table_string_outputs.toml")


def test_cell_entry_that_is_not_a_table():
    with pytest.raises(NetlistError):
        read_cell_table(CASES / "cell_table_cell_not_table.toml")


# Schematic

def test_inverter_schematic():
    circuit = read_schematic(CELLS / "nelvet__inv_1.spice", "nelvet__inv_1")
    assert circuit.name == "nelvet__inv_1"
    assert circuit.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert sorted(circuit.devices) == [f"XM{index}" for index in range(1, 7)]
    m2 = circuit.devices["XM2"]
    assert (m2.drain, m2.gate, m2.source, m2.bulk) == ("Y", "A", "vmn", "VNB")
    assert m2.kind == "n"
    assert m2.width == pytest.approx(0.50)
    assert m2.length == pytest.approx(0.15)
    assert circuit.devices["XM1"].kind == "p"


def test_continuation_and_unit_suffixes():
    circuit = read_schematic(CASES / "schematic_continuation_units.spice")
    p_device = circuit.devices["XMP"]
    n_device = circuit.devices["XMN"]
    assert p_device.width == pytest.approx(0.84)
    assert p_device.length == pytest.approx(0.15)
    assert n_device.width == pytest.approx(0.42)
    assert n_device.length == pytest.approx(0.15)


def test_tap_schematic_has_no_devices():
    circuit = read_schematic(CELLS / "nelvet__tap_1.spice", "nelvet__tap_1")
    assert circuit.devices == {}
    assert circuit.ports == ["VGND", "VNB", "VPB", "VPWR"]


def test_wrong_cell_name():
    with pytest.raises(NetlistError, match="not nelvet__th23_1"):
        read_schematic(CELLS / "nelvet__inv_1.spice", "nelvet__th23_1")


def test_missing_schematic(tmp_path):
    with pytest.raises(NetlistError, match="no such schematic"):
        read_schematic(tmp_path / "nelvet__inv_1.spice")


@pytest.mark.parametrize("case, message", [
    ("schematic_empty", "title comment"),
    ("schematic_no_title", "title comment"),
    ("schematic_nonnumeric_width", "cannot read the value 'wide'"),
    ("schematic_missing_length", "needs w and l"),
    ("schematic_foreign_model", "not one the library uses"),
    ("schematic_wrong_net_count", "expected drain, gate, source, bulk and model"),
    ("schematic_ends_first", ".ends before .subckt"),
    ("schematic_no_ends", "no complete .subckt"),
    ("schematic_nested_subckt", "more than one .subckt"),
    ("schematic_unknown_line", "cannot read the line"),
    ("schematic_device_outside", "outside .subckt"),
    ("schematic_stray_continuation", "nothing to continue"),
])
def test_garbled_schematic(case, message):
    with pytest.raises(NetlistError, match=message):
        read_schematic(CASES / f"{case}.spice")


def test_empty_width_value():
    with pytest.raises(NetlistError):
        read_schematic(CASES / "schematic_empty_width.spice")


def test_second_complete_subckt():
    with pytest.raises(NetlistError):
        read_schematic(CASES / "schematic_second_subckt.spice")


def test_line_after_ends():
    with pytest.raises(NetlistError):
        read_schematic(CASES / "schematic_line_after_ends.spice")


# Fingers

def test_fingers_from_m():
    circuit = read_schematic(CASES / "schematic_fingers.spice")
    assert circuit.devices["XMN"].fingers == 3
    assert circuit.devices["XMN"].total_width == pytest.approx(1.26)
    assert circuit.devices["XMP"].fingers == 1
    assert circuit.devices["XMP"].total_width == pytest.approx(0.42)


@pytest.mark.parametrize("case, message", [
    ("schematic_fingers_half", "m=1.5 is not a whole number of fingers"),
    ("schematic_fingers_none", "m=0 is not a whole number of fingers"),
    ("schematic_unknown_parameter", r"unknown parameters \['nf'\]"),
])
def test_fingers_refused(case, message):
    with pytest.raises(NetlistError, match=message):
        read_schematic(CASES / f"{case}.spice")


def test_filler_schematic_has_no_devices():
    circuit = read_schematic(CELLS / "nelvet__fill1.spice", "nelvet__fill1")
    assert not circuit.devices
    assert sorted(circuit.ports) == ["VGND", "VNB", "VPB", "VPWR"]
