import math

import pytest

from benches import cells_without_logic as bench
from benches.runs import Run
from nelvet.config import read_config
from nelvet.ngspice import Setup
from tests.paths import CASES, ROOT

SUPPLY_VALUES = {
    "v(vpwr)": 0.5, "v(vpb)": 0.5, "v(vgnd)": 0.0, "v(vnb)": 0.0,
    "i(vvpwr)": -5e-10, "i(vvpb)": 0.0, "i(vvgnd)": 5e-10, "i(vvnb)": 0.0,
}


def _text(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def _run(capsys, tmp_path, cell, netlist, corner="tt"):
    status = bench.main(["--cell", cell, "--netlist", str(netlist), "--run-dir", str(tmp_path), "--corner", corner])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, output.err


# ngspice output

def test_values_are_read():
    values = bench.parse_values(_text(SUPPLY_VALUES), "values.txt")
    assert values == pytest.approx(SUPPLY_VALUES)


@pytest.mark.parametrize("line", [
    "i(vvpb) = 0.0000000000e+00x",
    "i(vvpb) 0.0000000000e+00",
    "i(vvpb) = 0.0 1.0",
    "Error: no such vector i(vvpb)",
])
def test_garbled_line_fails(line):
    text = _text(SUPPLY_VALUES).replace("i(vvpb) = 0.0000000000e+00", line)
    with pytest.raises(bench.BenchError, match=":6:"):
        bench.parse_values(text, "values.txt")


@pytest.mark.parametrize("word", ["nan", "-nan", "inf", "-inf"])
def test_value_that_is_not_finite_fails(word):
    text = _text(SUPPLY_VALUES).replace("i(vvgnd) = 5.0000000000e-10", f"i(vvgnd) = {word}")
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.parse_values(text, "values.txt")


def test_missing_value_fails():
    values = dict(SUPPLY_VALUES)
    del values["i(vvnb)"]
    with pytest.raises(bench.BenchError, match=r"no value for i\(vvnb\)"):
        bench.parse_values(_text(values), "values.txt")


def test_empty_output_fails():
    with pytest.raises(bench.BenchError, match="no value"):
        bench.parse_values("", "values.txt")


def test_repeated_value_fails():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse_values(_text(SUPPLY_VALUES) + "v(vpwr) = 5.0e-01\n", "values.txt")


def test_unexpected_value_fails():
    with pytest.raises(bench.BenchError, match="unexpected"):
        bench.parse_values(_text(SUPPLY_VALUES) + "v(a) = 5.0e-01\n", "values.txt")


# Figures and signs

def test_signs_follow_the_supplies():
    # 500 pA from VPWR to VGND at 0.5 V, and 200 pA from VPB to VNB
    values = dict(SUPPLY_VALUES, **{"i(vvpb)": -2e-10, "i(vvnb)": 2e-10})
    result = bench.figures(values)
    assert result["vpwr_current_pa"] == pytest.approx(500)
    assert result["vgnd_current_pa"] == pytest.approx(500)
    assert result["vpb_current_pa"] == pytest.approx(200)
    assert result["vnb_current_pa"] == pytest.approx(200)
    assert result["static_power_pw"] == pytest.approx(350)


def test_current_into_vpwr_is_negative():
    values = dict(SUPPLY_VALUES, **{"i(vvpwr)": 5e-10, "i(vvgnd)": -5e-10})
    result = bench.figures(values)
    assert result["vpwr_current_pa"] == pytest.approx(-500)
    assert result["vgnd_current_pa"] == pytest.approx(-500)
    assert result["static_power_pw"] == pytest.approx(-250)


def test_negative_zero_prints_as_zero():
    values = {name: (-0.0 if name.startswith("i(") else value) for name, value in SUPPLY_VALUES.items()}
    result = bench.figures(values)
    assert all(value == 0 and math.copysign(1, value) == 1 for value in result.values())
    assert bench.format_figures({"vpwr_current_pa": -0.0}) == "vpwr_current_pa = 0"


# Netlists and runs

def test_missing_netlist_fails(capsys, tmp_path):
    status, figures, error = _run(capsys, tmp_path, "nelvet__tap_1", tmp_path / "nelvet__tap_1.spice")
    assert status != 0
    assert not figures
    assert "cannot read netlist" in error


def test_cell_missing_from_netlist_fails():
    with pytest.raises(bench.BenchError, match=r"no '\.subckt nelvet__tap_1' line"):
        bench.cell_ports(CASES / "cells_without_logic_rail_resistor.spice", "nelvet__tap_1")


def test_cell_with_a_signal_port_fails():
    with pytest.raises(bench.BenchError, match="ports"):
        bench.cell_ports(CASES / "cells_without_logic_extra_port.spice", "extra_port")


def test_unknown_corner_fails(capsys, tmp_path):
    status, figures, error = _run(capsys, tmp_path, "rail_resistor", CASES / "cells_without_logic_rail_resistor.spice",
                                  corner="ff")
    assert status != 0
    assert "unknown corner" in error


def test_signoff_variables_missing_fails(capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["--cell", "nelvet__tap_1"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def _setup(tmp_path, netlist):
    return Run(Setup("tt", 0.5, ("* no models",)), netlist, tmp_path / "run")


def test_simulator_that_writes_nothing_fails(tmp_path):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\necho 'Note: Simulation executed from .control section'\n")
    fake.chmod(0o755)
    setup = _setup(tmp_path, CASES / "cells_without_logic_rail_resistor.spice")
    with pytest.raises(bench.BenchError, match="cannot read simulator output"):
        bench.measure("rail_resistor", setup, ngspice=str(fake))


def test_stale_output_is_not_read(tmp_path):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    setup = _setup(tmp_path, CASES / "cells_without_logic_rail_resistor.spice")
    setup.folder.mkdir()
    (setup.folder / bench.VALUES).write_text(_text(SUPPLY_VALUES))
    with pytest.raises(bench.BenchError, match="cannot read simulator output"):
        bench.measure("rail_resistor", setup, ngspice=str(fake))


def test_simulator_error_fails(tmp_path):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such vector i(vvpb)'\n")
    fake.chmod(0o755)
    setup = _setup(tmp_path, CASES / "cells_without_logic_rail_resistor.spice")
    with pytest.raises(bench.NgspiceError, match="no such vector"):
        bench.measure("rail_resistor", setup, ngspice=str(fake))


# ngspice on the SKY130 models

@pytest.mark.ngspice
def test_rail_resistor_matches_hand_values(capsys, tmp_path):
    # 0.5 V across 1 Gohm is 500 pA and 250 pW
    status, figures, error = _run(capsys, tmp_path, "rail_resistor", CASES / "cells_without_logic_rail_resistor.spice")
    assert status == 0, error
    assert figures["vpwr_current_pa"] == pytest.approx(500, rel=0.01)
    assert figures["vgnd_current_pa"] == pytest.approx(500, rel=0.01)
    assert figures["static_power_pw"] == pytest.approx(250, rel=0.01)
    assert abs(figures["vpb_current_pa"]) < 1e-3
    assert abs(figures["vnb_current_pa"]) < 1e-3


@pytest.mark.ngspice
def test_well_resistor_draws_from_the_wells(capsys, tmp_path):
    status, figures, error = _run(capsys, tmp_path, "well_resistor", CASES / "cells_without_logic_well_resistor.spice")
    assert status == 0, error
    assert figures["vpb_current_pa"] == pytest.approx(500, rel=0.01)
    assert figures["vnb_current_pa"] == pytest.approx(500, rel=0.01)
    assert figures["static_power_pw"] == pytest.approx(250, rel=0.01)
    assert abs(figures["vpwr_current_pa"]) < 1e-3
    assert abs(figures["vgnd_current_pa"]) < 1e-3


@pytest.mark.ngspice
def test_ngspice_error_fails(capsys, tmp_path):
    status, figures, error = _run(capsys, tmp_path, "unknown_model", CASES / "cells_without_logic_unknown_model.spice")
    assert status != 0
    assert not figures
    assert "no_such_diode" in error


@pytest.mark.ngspice
def test_tap_holds_its_rows_at_tt(capsys, tmp_path):
    netlist = ROOT / "build" / "extracted" / "nelvet__tap_1.spice"
    status, figures, error = _run(capsys, tmp_path, "nelvet__tap_1", netlist)
    assert status == 0, error

    rows = [row for row in read_config()["spec"] if row["figure"].startswith("cells_without_logic.")]
    assert len(rows) == 5
    for row in rows:
        value = figures[row["figure"].split(".", 1)[1]]
        assert row.get("min", -math.inf) <= value <= row["max"], row["name"]
