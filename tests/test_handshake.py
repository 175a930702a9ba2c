import re
import shutil
import subprocess

import pytest

from benches import block_netlist, handshake
from benches.runs import BenchError
from nelvet.netlist import parse_netlist, read_netlist
from tests.paths import CASES, ROOT

WRITTEN = ROOT / "block" / "nelvet_block.v"
ROUTED = ROOT / "build" / "block" / "6_final.v"
FAULTS = ROOT / "tests" / "faults"
UNIT_DELAY = 1000.0


def _patched(tmp_path, fault):
    (tmp_path / "block").mkdir()
    shutil.copy(WRITTEN, tmp_path / "block")
    with open(FAULTS / fault) as patch:
        subprocess.run(["patch", "-s", "-p1"], stdin=patch, cwd=tmp_path, check=True)
    return tmp_path / "block" / "nelvet_block.v"


def _unit_delay_models(folder):
    folder.mkdir()
    for path in (ROOT / "verilog").glob("nelvet__*.v"):
        text = re.sub(r"(=>\s*\w+\s*\)\s*=\s*)\([^)]*\)", rf"\1({UNIT_DELAY}, {UNIT_DELAY})", path.read_text())
        (folder / path.name).write_text(text)
    return folder


def _lines(result):
    return "\n".join(handshake.report(result))


# Plan

def test_plan_covers_every_value_and_the_orderings():
    phases = handshake.plan(handshake.rail_pairs(read_netlist(WRITTEN)))
    labels = [phase.label for phase in phases]
    assert labels[:3] == ["clear", "request", "data d0=0 d1=0"]
    assert {"data d0=0 d1=1", "data d0=1 d1=0", "data d0=1 d1=1", "null before taken",
            "data d0=0 d1=0 before request", "data d0=1 d1=1 before request", "null d0", "null d1",
            "data d0=0", "data d1=1"} <= set(labels)
    # every pair is once the last to arrive and the last to leave
    assert labels.count("null before taken") == 2
    assert [label for label in labels if label in ("data d0=0", "data d1=1")] == [
        "data d1=1", "data d0=0", "data d0=0", "data d1=1"]
    assert dict(phases[0].levels) == {"d0_t": 0, "d0_f": 0, "d1_t": 0, "d1_f": 0, "ack_in": 1}
    assert dict(phases[-1].levels)["ack_in"] == 0


def test_a_wider_block_has_every_combination_of_rails():
    ports = "d0_t, d0_f, d1_t, d1_f, d2_t, d2_f, ack_in, ack_out"
    netlist = parse_netlist(f"module w ({ports}); input {ports.rsplit(',', 1)[0]}; output ack_out; endmodule", "w.v")
    stems = handshake.rail_pairs(netlist)
    assert stems == ["d0", "d1", "d2"]
    values = handshake.data_values(stems)
    assert len({tuple(sorted(handshake.rail_levels(value).items())) for value in values}) == 8


@pytest.mark.parametrize("inputs, outputs", [
    ("d0_t, d0_f, d1_t, ack_in", "ack_out"),
    ("d0_t, d0_f, extra, ack_in", "ack_out"),
    ("d0_t, d0_f", "ack_out"),
    ("d0_t, d0_f, ack_in", "q0_t"),
])
def test_inputs_that_are_not_rail_pairs_fail(inputs, outputs):
    netlist = parse_netlist(f"module w ({inputs}, {outputs}); input {inputs}; output {outputs}; endmodule", "w.v")
    with pytest.raises(BenchError, match="w.v: the"):
        handshake.rail_pairs(netlist)


# Reference evaluator

def _gates():
    return handshake.Network(read_netlist(CASES / "handshake_gates.v"), block_netlist.load_table())


def test_evaluator_holds_and_weighs_as_in_a_worked_table():
    # (a, b, c) -> (TH22 of a and b, TH23W2 with a of weight 2)
    table = [
        ((0, 0, 0), (0, 0)),
        ((1, 0, 0), (0, 1)),  # a alone sets TH23W2 and leaves TH22 at 0
        ((1, 1, 0), (1, 1)),
        ((0, 1, 0), (1, 1)),  # both hold
        ((0, 0, 0), (0, 0)),
        ((0, 1, 0), (0, 0)),  # b alone sets neither
        ((0, 1, 1), (0, 1)),
        ((0, 0, 1), (0, 1)),
        ((0, 0, 0), (0, 0)),
    ]
    network = _gates()
    for inputs, outputs in table:
        found = network.settle(dict(zip("abc", inputs)))
        assert (found["y22"], found["y23"]) == outputs, inputs


def test_evaluator_leaves_a_held_state_unknown_until_it_is_set():
    network = _gates()
    assert network.settle({"a": 1, "b": 0, "c": 0}) == {"y22": None, "y23": 1}
    assert network.settle({"a": 1, "b": 1, "c": 0}) == {"y22": 1, "y23": 1}


def test_ring_oscillator_has_no_fixed_point():
    network = handshake.Network(read_netlist(CASES / "handshake_ring.v"), block_netlist.load_table())
    assert network.settle({"enable": 1}) == {"y": 1}
    with pytest.raises(BenchError, match="no fixed point within 3 rounds"):
        network.settle({"enable": 0})


@pytest.mark.parametrize("limit, settles", [(4, True), (3, False)])
def test_chain_settles_within_one_round_per_cell_and_one_more(limit, settles):
    network = handshake.Network(read_netlist(CASES / "handshake_chain.v"), block_netlist.load_table(), limit)
    if settles:
        assert network.settle({"a": 1}) == {"y": 0}
    else:
        with pytest.raises(BenchError, match="no fixed point"):
            network.settle({"a": 1})


def test_evaluator_refuses_a_floating_input():
    netlist = parse_netlist("module m (a, y); input a; output y; nelvet__th22_1 u (.A(a), .Y(y)); endmodule", "m.v")
    with pytest.raises(BenchError, match="u.B: input is not connected"):
        handshake.Network(netlist, block_netlist.load_table())


# Step and bound

def _model(folder, name, delays):
    path = folder / f"{name}.v"
    path.write_text(f"module {name} (A, Y);\n    specify\n        (A => Y) = ({delays});\n    endspecify\nendmodule\n")
    return path


@pytest.mark.parametrize("order", [0, 1])
def test_step_follows_the_slowest_delay_in_either_order(tmp_path, order):
    models = [_model(tmp_path, "slow", "100.0, 3000.2"), _model(tmp_path, "fast", "2000.0, 10.0")]
    assert handshake.step_ns(models[::1 if order else -1]) == 4501


@pytest.mark.parametrize("delays, message", [("12x, 3.0", "cannot read the delay '12x'"), ("-5.0, 3.0", "is no delay"),
                                             ("0.0, 0.0", "all zero")])
def test_bad_delays_fail(tmp_path, delays, message):
    with pytest.raises(BenchError, match=message):
        handshake.step_ns([_model(tmp_path, "bad", delays)])


def test_unread_specify_line_fails(tmp_path):
    path = tmp_path / "conditional.v"
    path.write_text("module conditional (A, B, Y);\n    specify\n        (A => Y) = (1.0, 2.0);\n"
                    "        if (B) (A => Y) = (30.0, 40.0);\n    endspecify\nendmodule\n")
    with pytest.raises(BenchError, match="cannot read the specify line 'if"):
        handshake.step_ns([path])


def test_model_without_delays_or_missing_fails(tmp_path):
    path = tmp_path / "plain.v"
    path.write_text("module plain (A, Y);\n    assign Y = !A;\nendmodule\n")
    with pytest.raises(BenchError, match="no specify delays"):
        handshake.step_ns([path])
    with pytest.raises(BenchError, match="cannot read the model"):
        handshake.step_ns([tmp_path / "none.v"])


@pytest.mark.parametrize("bound, passes", [(4, True), (3, False)])
def test_acknowledge_just_inside_the_bound_passes_and_just_past_fails(tmp_path, bound, passes):
    # Every cell takes 1000 ns and a step is 1500 ns. Clearing the register, and NULL after ack_in rises,
    # run through five cells to ack_out, 5000 ns, which is inside four steps but not three.
    models = _unit_delay_models(tmp_path / "models")
    result = handshake.check(WRITTEN, WRITTEN, tmp_path / "work", models=models, bound=bound)
    assert result.passed is passes
    if passes:
        assert " 0 clear: ack_out rose in 4 steps" in _lines(result)
        assert "20 taken: ack_out rose in 4 steps" in _lines(result)
        assert " 2 data d0=0 d1=0: ack_out fell in 3 steps" in _lines(result)
    else:
        assert " 0 clear: FAILS, ack_out did not rise within 3 steps (ack_out is x)" in _lines(result)


# Whole runs

def test_written_netlist_passes(tmp_path):
    result = handshake.check(WRITTEN, WRITTEN, tmp_path)
    assert result.passed, _lines(result)
    assert len(result.phases) == 46
    assert _lines(result).endswith("handshake: PASS, all 46 phases agree")


def test_routed_case_with_taps_fillers_and_renamed_nets_passes(tmp_path):
    result = handshake.check(CASES / "block_routed.v", WRITTEN, tmp_path)
    assert result.passed, _lines(result)


def test_swapped_rails_disagree(tmp_path):
    patched = _patched(tmp_path, "block_swapped_rail.patch")
    result = handshake.check(patched, WRITTEN, tmp_path / "work", compare=False)
    assert not result.passed
    line = next(phase.line for phase in result.phases if phase.phase.label == "data d0=0 d1=0")
    assert line.endswith("outputs q0_t=1 q0_f=0 q1_t=0 q1_f=1 ack_out=0, DISAGREES, expected q0_t=0 q0_f=1 q1_t=0 "
                         "q1_f=1 ack_out=0")
    assert any("u_reg0_t.Y moved" in line for line in block_netlist.compare_files(WRITTEN, patched))


def test_stuck_acknowledge_never_falls(tmp_path):
    patched = _patched(tmp_path, "block_stuck_ack.patch")
    result = handshake.check(patched, WRITTEN, tmp_path / "work", compare=False)
    assert not result.passed
    lines = _lines(result)
    assert " 2 data d0=0 d1=0: FAILS, ack_out did not fall within 9 steps (ack_out is 1)" in lines
    assert " 3 taken: not reached" in lines
    assert any("u_ack.A moved" in line for line in block_netlist.compare_files(WRITTEN, patched))


def test_icarus_warning_fails(tmp_path):
    source = tmp_path / "narrow.v"
    source.write_text("module narrow;\n    wire [1:0] wide;\n    sink u (.a(wide));\nendmodule\n"
                      "module sink (input a);\nendmodule\n")
    with pytest.raises(BenchError, match=r"iverilog warned: .*expects 1 bit\(s\), given 2"):
        handshake.run_icarus([source], tmp_path)


@pytest.mark.parametrize("level", ["x", "z"])
def test_unknown_output_disagrees(level):
    phases = handshake.plan(["d0", "d1"])[:1]
    expected = [{"q0_t": 0, "q0_f": 0, "q1_t": 0, "q1_f": 0, "ack_out": 1}]
    outputs = ["q0_t", "q0_f", "q1_t", "q1_f", "ack_out"]
    results = handshake.read_run(f"phase 0 2 0 0 0 {level} 1\ndone\n", phases, expected, outputs, 9)
    assert not results[0].agrees
    assert f"q1_f={level} ack_out=1, DISAGREES" in results[0].line


@pytest.mark.parametrize("fault, line", [
    ("block_register_ignores_request.patch", "19 null before taken: no ack_out edge expected, outputs q0_t=0 q0_f=0"),
    ("block_or_completion.patch", "40 data d0=0: no ack_out edge expected, outputs q0_t=0 q0_f=1 q1_t=0 q1_f=0 "
                                  "ack_out=0, DISAGREES"),
])
def test_orderings_catch_what_the_normal_cycle_misses(tmp_path, fault, line):
    result = handshake.check(_patched(tmp_path, fault), WRITTEN, tmp_path / "work", compare=False)
    failing = [phase.line for phase in result.phases if not phase.agrees]
    assert failing and any(found.startswith(line) for found in failing), failing


def test_comparison_runs_first_and_stops_the_check(tmp_path):
    result = handshake.check(_patched(tmp_path, "block_swapped_rail.patch"), WRITTEN, tmp_path / "work")
    assert not result.passed and not result.phases
    assert "the handshake was not simulated" in _lines(result)


@pytest.mark.parametrize("text, message", [
    ("phase 0 2 0 0 0 0 1\nsomething else\n", "cannot read the simulator's line 'something else'"),
    ("phase 0 2 0 0 0 1\n", "cannot read the simulator's line"),
    ("phase 0 2 0 0 0 0 1\n", "stopped before phase 1"),
])
def test_garbled_or_short_simulator_output_fails(text, message):
    phases = handshake.plan(["d0", "d1"])
    expected = [{"q0_t": 0, "q0_f": 0, "q1_t": 0, "q1_f": 0, "ack_out": 1}] * len(phases)
    with pytest.raises(BenchError, match=message):
        handshake.read_run(text, phases, expected, ["q0_t", "q0_f", "q1_t", "q1_f", "ack_out"], 9)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog could not run"):
        handshake.check(WRITTEN, WRITTEN, tmp_path / "work")


def test_missing_model_fails(tmp_path):
    (tmp_path / "models").mkdir()
    with pytest.raises(BenchError, match="no model .*nelvet__inv_1.v"):
        handshake.check(WRITTEN, WRITTEN, tmp_path / "work", models=tmp_path / "models")


def test_missing_netlist_fails(tmp_path, capsys):
    assert handshake.main(["--netlist", str(tmp_path / "none.v"), "--written", str(WRITTEN)]) == 1
    assert "none.v" in capsys.readouterr().err


def test_command_passes_on_the_written_netlist(capsys):
    assert handshake.main(["--netlist", str(WRITTEN), "--written", str(WRITTEN)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "handshake: PASS, all 46 phases agree"


def test_routed_block_handshake():
    # Fails until the block flow has written build/block/6_final.v
    assert ROUTED.is_file(), f"{ROUTED} is missing; the block flow has not written it"
    assert handshake.main(["--netlist", str(ROUTED), "--written", str(WRITTEN)]) == 0


# The block's function and the stage contract

def _function(tmp_path, text):
    path = tmp_path / "function.toml"
    path.write_text(text)
    return path


def _phase(label, **levels):
    return handshake.Phase(label, tuple(levels.items()))


def test_committed_function_names_every_output_pair():
    function = handshake.read_function(handshake.FUNCTION, ["d0", "d1"],
                                       ["q0_t", "q0_f", "q1_t", "q1_f", "ack_out"])
    assert sorted(function) == ["q0", "q1"]


@pytest.mark.parametrize("text, message", [
    ("[outputs]\nq0 = \"d0\"\n", "output pairs are q0, q1"),
    ("[outputs]\nq0 = \"d0\"\nq1 = \"d1\"\nq2 = \"d0\"\n", "output pairs are q0, q1"),
    ("[outputs]\nq0 = \"d0\"\nq1 = \"d2\"\n", "'d2'"),
    ("[outputs]\nq0 = \"d0\"\nq1 = \"open('x')\"\n", "open"),
    ("[outputs]\nq0 = \"d0\"\nq1 = \"2\"\n", "'2'"),
    ("[outputs]\nq0 = \"d0\"\nq1 = \"d1 and\"\n", "not an expression"),
    ("q0 = \"d0\"\n", "no \\[outputs\\] table"),
    ("[outputs\n", "no \\[outputs\\] table"),
])
def test_bad_function_fails(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        handshake.read_function(_function(tmp_path, text), ["d0", "d1"], ["q0_t", "q0_f", "q1_t", "q1_f", "ack_out"])


def test_missing_function_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the block function"):
        handshake.read_function(tmp_path / "none.toml", ["d0"], ["q0_t", "q0_f", "ack_out"])


@pytest.mark.parametrize("d0, d1", [(1, 0), (0, 1)])
def test_contract_evaluates_the_function_in_both_orders(tmp_path, d0, d1):
    function = handshake.read_function(_function(tmp_path, '[outputs]\nq0 = "d0 ^ d1"\n'), ["d0", "d1"],
                                       ["q0_t", "q0_f", "ack_out"])
    data = _phase("data", d0_t=d0, d0_f=1 - d0, d1_t=d1, d1_f=1 - d1, ack_in=0)
    right = {"q0_t": 1, "q0_f": 0, "ack_out": 0}
    wrong = {"q0_t": 0, "q0_f": 1, "ack_out": 0}
    assert handshake.contract([data], [right], function) == []
    assert handshake.contract([data], [wrong], function) == [
        "phase 0 (data): q0 holds 0, the block's function gives 1"]


def test_contract_of_the_written_netlist_holds():
    netlist = read_netlist(WRITTEN)
    table = block_netlist.load_table(handshake.CELL_TABLE)
    phases = handshake.plan(handshake.rail_pairs(netlist))
    expected = handshake.expectations(netlist, table, phases)
    outputs = [port for port, direction in netlist.ports.items() if direction == "output"]
    assert handshake.contract(phases, expected, handshake.read_function(handshake.FUNCTION, ["d0", "d1"], outputs)) == []


REGISTER = '[outputs]\nq0 = "d0"\n'
NULL_IN = {"d0_t": 0, "d0_f": 0}
ONE_IN = {"d0_t": 1, "d0_f": 0}
NULL_OUT = {"q0_t": 0, "q0_f": 0, "ack_out": 1}
ONE_OUT = {"q0_t": 1, "q0_f": 0, "ack_out": 0}


@pytest.mark.parametrize("phases, outputs, message", [
    # DATA taken while the next stage asks for NULL
    ([_phase("clear", **NULL_IN, ack_in=1), _phase("data", **ONE_IN, ack_in=1)], [NULL_OUT, ONE_OUT],
     "q0 took DATA while ack_in asked for NULL"),
    # NULL taken while the next stage still asks for DATA
    ([_phase("data", **ONE_IN, ack_in=0), _phase("null", **NULL_IN, ack_in=0)], [ONE_OUT, NULL_OUT],
     "q0 went NULL while ack_in asked for DATA"),
    # every output DATA and no acknowledge
    ([_phase("data", **ONE_IN, ack_in=0)], [{**ONE_OUT, "ack_out": 1}], "ack_out is 1"),
    # every output NULL and the acknowledge still low
    ([_phase("null", **NULL_IN, ack_in=1)], [{**NULL_OUT, "ack_out": 0}], "ack_out is 0"),
    ([_phase("data", **ONE_IN, ack_in=0)], [{"q0_t": 1, "q0_f": 1, "ack_out": 0}], "q0_t and q0_f are both high"),
])
def test_contract_catches_each_broken_rule(tmp_path, phases, outputs, message):
    function = handshake.read_function(_function(tmp_path, REGISTER), ["d0"], ["q0_t", "q0_f", "ack_out"])
    found = handshake.contract(phases, outputs, function)
    assert any(message in line for line in found), found


def test_contract_passes_the_same_moves_at_the_right_requests(tmp_path):
    function = handshake.read_function(_function(tmp_path, REGISTER), ["d0"], ["q0_t", "q0_f", "ack_out"])
    phases = [_phase("clear", **NULL_IN, ack_in=1), _phase("request", **NULL_IN, ack_in=0),
              _phase("data", **ONE_IN, ack_in=0), _phase("taken", **ONE_IN, ack_in=1),
              _phase("null", **NULL_IN, ack_in=1)]
    assert handshake.contract(phases, [NULL_OUT, NULL_OUT, ONE_OUT, ONE_OUT, NULL_OUT], function) == []


@pytest.mark.parametrize("fault, message", [
    ("block_swapped_rail.patch", "the block's function gives"),
    ("block_stuck_ack.patch", "ack_out is 1"),
    ("block_register_ignores_request.patch", "went NULL while ack_in asked for DATA"),
    ("block_or_completion.patch", "ack_out is 0"),
])
def test_patched_written_netlist_breaks_the_contract(tmp_path, capsys, fault, message):
    # signoff plants these in block/nelvet_block.v itself, where the written netlist is the faulty one
    patched = _patched(tmp_path, fault)
    assert handshake.main(["--netlist", str(patched), "--written", str(patched)]) == 1
    assert message in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("handshake_completion_one_bit.v", "ack_out is 1"),
    ("handshake_true_rail_without_request.v", "q1 took DATA while ack_in asked for NULL"),
])
def test_faults_that_the_orderings_reach(tmp_path, capsys, case, message):
    # Each passed the first plan, which moved one pair ahead of the others and held with one value only
    netlist = CASES / case
    assert handshake.main(["--netlist", str(netlist), "--written", str(netlist)]) == 1
    assert message in capsys.readouterr().out
    result = handshake.check(netlist, WRITTEN, tmp_path, compare=False)
    assert not result.passed and any(not phase.agrees for phase in result.phases)


def test_output_data_before_any_input_data_fails(tmp_path):
    function = handshake.read_function(_function(tmp_path, REGISTER), ["d0"], ["q0_t", "q0_f", "ack_out"])
    phases = [_phase("clear", **NULL_IN, ack_in=1)]
    with pytest.raises(BenchError, match="q0 holds DATA before its inputs have had any"):
        handshake.contract(phases, [{"q0_t": 1, "q0_f": 0, "ack_out": 0}], function)


def test_output_rail_without_partner_fails(tmp_path):
    with pytest.raises(BenchError, match="q1_t have no partner rail"):
        handshake.read_function(_function(tmp_path, REGISTER), ["d0"], ["q0_t", "q0_f", "q1_t", "ack_out"])
