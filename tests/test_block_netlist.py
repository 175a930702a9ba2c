import re

import pytest

from benches import block_netlist
from benches.runs import BenchError
from nelvet.cells import NetlistError
from nelvet.netlist import parse_netlist, read_netlist
from tests.paths import CASES, ROOT

WRITTEN = ROOT / "block" / "nelvet_block.v"
ROUTED = ROOT / "build" / "block" / "6_final.v"
ROUTED_CASE = CASES / "block_routed.v"


def _routed(tmp_path, old="", new=""):
    text = ROUTED_CASE.read_text()
    assert old in text
    path = tmp_path / "6_final.v"
    path.write_text(text.replace(old, new, 1))
    return path


# Reader

def test_reader_gives_ports_instances_and_pins():
    netlist = read_netlist(WRITTEN)
    assert netlist.module == "nelvet_block"
    assert netlist.ports["ack_in"] == "input" and netlist.ports["ack_out"] == "output"
    assert len(netlist.instances) == 9
    assert netlist.instances["u_done0"].pins == {"A": "q0_t", "B": "q0_f", "C": "q0_f", "Y": "done0"}


def test_reader_merges_assigns_and_keeps_escaped_names():
    netlist = read_netlist(ROUTED_CASE)
    assert netlist.instances["u_ack"].pins["Y"] == "ack_out"
    assert netlist.instances["u_done"].pins["A"] == "\\done[0]"
    assert netlist.instances["TAP_TAPCELL_ROW_0_1"].pins == {}


@pytest.mark.parametrize("assign", ["assign y = n;", "assign n = y;"])
def test_an_assign_is_named_after_the_port_either_way_round(assign):
    netlist = parse_netlist(f"module m (a, y); input a; output y; nelvet__inv_1 u (.A(a), .Y(n)); {assign} endmodule",
                            "case.v")
    assert netlist.instances["u"].pins["Y"] == "y"
    assert netlist.port_nets["y"] == "y"


@pytest.mark.parametrize("assign", ["assign n2 = n1;", "assign n1 = n2;"])
def test_joined_internal_nets_take_the_first_name_either_way_round(assign):
    netlist = parse_netlist("module m (a, y); input a; output y; nelvet__inv_1 u (.A(a), .Y(n2));"
                            f" nelvet__inv_1 v (.A(n1), .Y(y)); {assign} endmodule", "case.v")
    assert netlist.instances["u"].pins["Y"] == netlist.instances["v"].pins["A"] == "n1"


def test_constants_escapes_and_open_pins():
    netlist = parse_netlist("module m (input a, output y);\n nelvet__th22_1 u (.A(1'b1), .B(\\a ), .Y());\n"
                            " assign y = 1'b0;\nendmodule\n", "case.v")
    assert netlist.instances["u"].pins == {"A": "1'b1", "B": "a", "Y": None}
    assert netlist.port_nets["y"] == "1'b0"


@pytest.mark.parametrize("text, line, message", [
    ("module m (a);\n input a;\n wire [1:0] b;\nendmodule\n", 3, "cannot read '[1:0]'"),
    ("module m (a);\n input a;\n nelvet__inv_1 u (.A(a) .Y(b));\nendmodule\n", 3, "expected ','"),
    ("module m (a);\n input a;\n nelvet__inv_1 u (a, b);\nendmodule\n", 3, "by name"),
    ("module m (a);\n input a;\n /* open\nendmodule\n", 3, "cannot read '/*'"),
    ("module m (a);\n input a;\n nelvet__inv_1 u (.A(a));\n nelvet__inv_1 u (.A(a));\nendmodule\n", 4, "twice"),
    ("module m (a);\n input a;\nendmodule\nmodule n ();\nendmodule\n", 4, "one module"),
    ("module m (a);\n inout a;\nendmodule\n", 2, "'inout'"),
    ("module m (a);\n input a;\n nelvet__inv_1 u (.A(a), .A(b));\nendmodule\n", 3, "connected twice"),
])
def test_garbled_netlist_names_the_line(text, line, message):
    with pytest.raises(NetlistError, match=f"case.v:{line}: .*{re.escape(message)}"):
        parse_netlist(text, "case.v")


@pytest.mark.parametrize("text, message", [
    ("module m (a);\n input a;\n", "no endmodule"),
    ("module m (a, b);\n input a;\nendmodule\n", "b have no direction"),
    ("module m (a);\n input a;\n assign n = 1'b0;\n assign n = 1'b1;\nendmodule\n", "join 1'b0 and 1'b1"),
])
def test_incomplete_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        parse_netlist(text, "case.v")


# Comparison

def test_written_netlist_matches_itself():
    assert block_netlist.compare_files(WRITTEN, WRITTEN) == []


def test_routed_case_with_renamed_nets_taps_and_fillers_matches():
    assert block_netlist.compare_files(WRITTEN, ROUTED_CASE) == []


@pytest.mark.parametrize("old, new, message", [
    (" nelvet__th23w2_1 u_done1 (.A(q1_t),\n    .B(q1_f),\n    .C(q1_f),\n    .Y(\\done[1] ));\n", "",
     r"instance u_done1 \(nelvet__th23w2_1\) is missing"),
    (" assign", " nelvet__inv_1 u_spare (.A(net1), .Y(spare));\n assign", r"instance u_spare \(nelvet__inv_1\) is not in"),
    ("nelvet__inv_1 u_ack", "nelvet__stinv_1 u_ack", "instance u_ack is a nelvet__inv_1 in .* but a nelvet__stinv_1"),
    (".B(q1_f),\n    .C", ".B(q1_t),\n    .C", "u_done1.B moved: on q1_f with .* on q1_t with"),
    ("(.A(\\done[0] ),", "(", "u_done.A: input is not connected"),
    (".B(\\done[1] )", ".B()", "u_done.B: input is not connected"),
    (".A(d1_f)", ".A(stray)", "net stray has no driver"),
    (".Y(q0_f));", ".Y(q0_t));", "net q0_t has 2 drivers"),
    ("nelvet__inv_1 u_ack", "nelvet__inv_9 u_ack", "u_ack: cell nelvet__inv_9 is not in the cell table"),
    (".A(_01_)", ".Z(_01_)", "u_ack.Z: nelvet__inv_1 has no pin Z"),
    (" input d0_f;", " output d0_f;", "port d0_f is an input in .* but an output"),
])
def test_routed_fault_is_reported(tmp_path, old, new, message):
    found = block_netlist.compare_files(WRITTEN, _routed(tmp_path, old, new))
    assert any(re.search(message, line) for line in found), found


def test_missing_routed_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no_such.v"):
        block_netlist.compare_files(WRITTEN, tmp_path / "no_such.v")


def test_missing_cell_table_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the cell table"):
        block_netlist.compare_files(WRITTEN, ROUTED_CASE, tmp_path / "cells.toml")


def test_garbled_routed_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match=r"6_final.v:32: cannot read '\[1:0\]'"):
        block_netlist.compare_files(WRITTEN, _routed(tmp_path, " nelvet__stinv_1", " wire [1:0] bus;\n nelvet__stinv_1"))


def test_command_reports_and_fails(tmp_path, capsys):
    routed = _routed(tmp_path, ".B(q1_f),\n    .C", ".B(q1_t),\n    .C")
    assert block_netlist.main(["--written", str(WRITTEN), "--routed", str(routed)]) == 1
    assert "u_done1.B moved" in capsys.readouterr().out
    assert block_netlist.main(["--written", str(WRITTEN), "--routed", str(ROUTED_CASE)]) == 0


def test_routed_block_matches_written():
    # Fails until the block flow has written build/block/6_final.v
    assert ROUTED.is_file(), f"{ROUTED} is missing; the block flow has not written it"
    assert block_netlist.main(["--written", str(WRITTEN), "--routed", str(ROUTED)]) == 0
