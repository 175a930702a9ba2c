import argparse

import pytest

from benches import runs
from benches.runs import BenchError
from tests.paths import CASES, ROOT

NETLIST = ROOT / "build" / "extracted" / "nelvet__inv_1.spice"


@pytest.fixture
def signoff(monkeypatch, tmp_path):
    header = tmp_path / "models.spice"
    header.write_text("* models\n")
    values = {
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(NETLIST),
        "SIGNOFF_VDD": "0.5",
        "SIGNOFF_CORNER": "tt",
    }
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    return values


# Signoff variables

def test_signoff_run_takes_every_variable(signoff):
    run = runs.signoff_run()
    assert run.setup.name == "tt"
    assert run.setup.vdd == 0.5
    assert run.setup.header == (f".include {signoff['SIGNOFF_HEADER']}",)
    assert run.netlist == NETLIST
    assert str(run.folder) == signoff["SIGNOFF_DIR"]
    assert not run.sampled


@pytest.mark.parametrize("name", runs.SIGNOFF_VARIABLES)
def test_missing_signoff_variable_fails(signoff, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(BenchError, match=f"{name} not set"):
        runs.signoff_run()


def test_empty_signoff_variable_fails(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "")
    with pytest.raises(BenchError, match="SIGNOFF_CORNER not set"):
        runs.signoff_run()


def test_missing_header_fails(signoff, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(BenchError, match="model header .*none.spice is missing"):
        runs.signoff_run()


@pytest.mark.parametrize("text", ["half", "0.5 V", "0,5", "0.5.0"])
def test_garbled_vdd_fails(signoff, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(BenchError, match="SIGNOFF_VDD=.* is not a number"):
        runs.signoff_run()


@pytest.mark.parametrize("text", ["nan", "inf", "0", "-0.5"])
def test_vdd_that_is_no_supply_fails(signoff, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(BenchError, match="SIGNOFF_VDD"):
        runs.signoff_run()


@pytest.mark.parametrize("seed, sampled", [("", False), ("  ", False), ("7", True)])
def test_seed_marks_a_sampled_run(signoff, monkeypatch, seed, sampled):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert runs.signoff_run().sampled is sampled


def test_garbled_seed_fails(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(BenchError, match="SIGNOFF_SEED"):
        runs.signoff_run()


# Local runs

def test_local_run_at_a_corner(tmp_path):
    run = runs.local_run("nelvet__inv_1", "ss", tmp_path)
    assert run.setup.name == "ss" and run.setup.vdd == 0.5
    assert ".temp -40" in run.setup.header
    assert any(line.endswith("parameters_fet_ss.spice") for line in run.setup.header)
    assert run.netlist == NETLIST
    assert run.folder == tmp_path.resolve() / "ss"
    assert not run.sampled


def test_local_sample_has_its_own_folder_and_seed(tmp_path):
    run = runs.local_run("nelvet__inv_1", "tt", tmp_path, seed=3)
    assert run.sampled
    assert run.folder == tmp_path.resolve() / "tt_sample_3"
    assert ".param MC_MM_SWITCH=1" in run.setup.header
    assert any(line.startswith(".option seed=3 ") for line in run.setup.header)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown corner nokit"):
        runs.local_run("nelvet__inv_1", "nokit", tmp_path)


def test_corner_on_a_missing_kit_fails(tmp_path):
    with pytest.raises(BenchError, match="no section nokit"):
        runs.local_run("nelvet__inv_1", "nokit", tmp_path, config=CASES / "runs_nokit.toml")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        runs.local_run("nelvet__inv_1", "tt", tmp_path, config=tmp_path / "none.toml")


def _arguments(*argv):
    parser = argparse.ArgumentParser()
    runs.add_arguments(parser)
    return parser.parse_args(["--cell", "nelvet__inv_1", *argv])


@pytest.mark.parametrize("argv", [["--corner", "tt"], ["--seed", "1"], ["--netlist", "cell.spice"]])
def test_local_option_without_run_dir_fails(signoff, argv):
    with pytest.raises(BenchError, match="go with --run-dir"):
        runs.run_from(_arguments(*argv))


def test_run_dir_without_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="needs --corner"):
        runs.run_from(_arguments("--run-dir", str(tmp_path)))


def test_no_options_is_a_signoff_run(signoff):
    assert runs.run_from(_arguments()).setup.header == (f".include {signoff['SIGNOFF_HEADER']}",)


# Cell

def test_inverter_from_the_cell_table():
    cell = runs.read_cell("nelvet__inv_1", NETLIST)
    assert cell.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert cell.inputs == ("A",) and cell.output == "Y"
    assert runs.instance_line(cell) == "xdut a vgnd vnb vpb vpwr y nelvet__inv_1"


@pytest.mark.parametrize("case", ["runs_inv_1_extra_port.spice", "runs_inv_1_missing_port.spice",
                                  "runs_inv_1_repeated_port.spice"])
def test_ports_that_disagree_with_the_table_fail(case):
    with pytest.raises(BenchError, match="expected A VGND VNB VPB VPWR Y"):
        runs.read_cell("nelvet__inv_1", CASES / case)


def test_cell_missing_from_the_table_fails():
    with pytest.raises(BenchError, match="has no cell nelvet__nand2_1"):
        runs.read_cell("nelvet__nand2_1", NETLIST)


def test_cell_without_inputs_fails():
    with pytest.raises(BenchError, match="the bench takes cells with inputs and one output"):
        runs.read_cell("nelvet__tap_1", NETLIST)


def test_cell_with_two_outputs_fails():
    with pytest.raises(BenchError, match="the bench takes cells with inputs and one output"):
        runs.read_cell("two_outputs", NETLIST, CASES / "runs_cells.toml")


def test_function_over_a_foreign_pin_fails():
    with pytest.raises(BenchError, match="not an input"):
        runs.read_cell("foreign_pin", NETLIST, CASES / "runs_cells.toml")


def test_weights_as_a_list_fail():
    with pytest.raises(BenchError):
        runs.read_cell("weights_list", NETLIST, CASES / "runs_cells.toml")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read netlist"):
        runs.read_cell("nelvet__inv_1", tmp_path / "nelvet__inv_1.spice")


def test_netlist_without_the_cell_fails():
    with pytest.raises(BenchError, match=r"no '\.subckt nelvet__inv_1' line"):
        runs.read_cell("nelvet__inv_1", CASES / "runs_other_cell.spice")


def test_missing_cell_table_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the cell table"):
        runs.read_cell("nelvet__inv_1", NETLIST, tmp_path / "cells.toml")


# Deck pieces and figures

def test_supplies_follow_vdd():
    assert runs.supply_lines(0.5) == ["vvpwr vpwr 0 0.5", "vvpb vpb 0 0.5", "vvgnd vgnd 0 0", "vvnb vnb 0 0"]


def test_figures_without_a_number_say_so():
    text = runs.format_figures({"v_up_mv": 411.9047, "v_down_mv": None, "hysteresis_mv": -0.0})
    assert text.splitlines() == ["v_up_mv = 411.905", "v_down_mv = no number", "hysteresis_mv = 0"]


# Report helpers

def test_rst_table_pads_every_column_to_its_widest_cell():
    lines = runs.rst_table(("a", "long heading"), [("wider cell", "x"), ("y", "z")])
    assert lines == [
        "   ==========  ============",
        "   a           long heading",
        "   ==========  ============",
        "   wider cell  x",
        "   y           z",
        "   ==========  ============",
    ]


def test_first_line_of_an_error():
    assert runs.first_line(RuntimeError("ngspice failed\nmore detail")) == "ngspice failed"
    assert runs.first_line(RuntimeError("")) == "RuntimeError"
