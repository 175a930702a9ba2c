import math

import numpy as np
import pytest

from benches import ncl, runs
from benches.runs import BenchError
from char.logic import Logic
from char.verilog_model import model
from nelvet.cells import read_cell_table
from nelvet.ngspice import parse_table, run_ngspice
from tests.paths import CASES, CELLS, ROOT

VDD = 0.5
TH22 = CELLS / "nelvet__th22_1.spice"
TH23W2 = CELLS / "nelvet__th23w2_1.spice"


def _cell(name, netlist):
    return runs.read_cell(name, netlist)


def _model(tmp_path, name):
    path = tmp_path / f"{name}.v"
    path.write_text(model(read_cell_table(CELLS / "cells.toml")[name]))
    return path


# Sequences

@pytest.mark.parametrize("count, sequences, steps", [(2, 7, 21), (3, 52, 271), (4, 749, 5577)])
def test_every_order_of_every_set(count, sequences, steps):
    # TH34W2_1 later has 749 sequences and about 5,600 steps per corner
    inputs = tuple("ABCD"[:count])
    chosen = ncl.sequences(inputs)
    assert len(chosen) == sequences
    assert len(set(chosen)) == sequences
    assert len(ncl.steps(inputs, chosen)) == steps


def test_a_sequence_raises_then_lowers_one_input_at_a_time():
    vectors = ncl.Sequence(("B", "A"), ("A", "B")).vectors(("A", "B", "C"))
    assert vectors == [(0, 1, 0), (1, 1, 0), (0, 1, 0), (0, 0, 0)]


def test_every_sequence_ends_at_null():
    inputs = ("A", "B", "C")
    plan = ncl.steps(inputs, ncl.sequences(inputs))
    assert plan[0].vector == (0, 0, 0)
    ends = [plan[index].vector for index in range(1, len(plan)) if index + 1 == len(plan)
            or plan[index + 1].sequence != plan[index].sequence]
    assert set(ends) == {(0, 0, 0)}


# The Verilog model in Icarus

def test_model_agrees_with_the_cell_table(tmp_path):
    name = "nelvet__th23w2_1"
    cell = _cell(name, TH23W2)
    vectors = [step.vector for step in ncl.steps(cell.inputs, ncl.sequences(cell.inputs))]
    found = ncl.model_outputs(cell, vectors, _model(tmp_path, name), tmp_path / "icarus")
    logic = Logic(read_cell_table(CELLS / "cells.toml")[name])
    output, expected = 0, []
    for vector in vectors:
        output = logic.next_output(vector, output)
        expected.append(output)
    assert found == expected
    assert 0 in found and 1 in found


def test_generated_model_equals_a_hand_written_c_element(tmp_path):
    cell = _cell("nelvet__th22_1", TH22)
    vectors = [step.vector for step in ncl.steps(cell.inputs, ncl.sequences(cell.inputs))]
    generated = ncl.model_outputs(cell, vectors, _model(tmp_path, "nelvet__th22_1"), tmp_path / "generated")
    written = ncl.model_outputs(cell, vectors, CASES / "ncl_model_c_element.v", tmp_path / "written")
    assert generated == written
    # raise A, raise B, lower A, lower B: the C-element sets on B and holds 1 until B falls
    assert generated[5:9] == [0, 1, 1, 0]


@pytest.mark.parametrize("verilog, message", [
    (CASES / "ncl_model_unknown.v", "output is z"),
    (CASES / "ncl_model_broken.v", "iverilog failed"),
    (CASES / "no_such_model.v", "iverilog failed"),
])
def test_a_model_that_gives_no_level_fails(tmp_path, verilog, message):
    cell = _cell("nelvet__th22_1", TH22)
    with pytest.raises(BenchError, match=message):
        ncl.model_outputs(cell, [(0, 0), (1, 0)], verilog, tmp_path)


# Stepping

def _stepper(vectors, bound=10.0):
    return ncl.Stepper(("A", "B"), vectors, ncl.Timing(ramp=0.1, quiet=1.0, bound=bound), VDD)


def test_inputs_ramp_from_the_last_vector():
    stepper = _stepper([(0, 0), (1, 0), (1, 1)])
    stepper.point(0.2, [0.0] * 5)
    stepper.point(1.3, [0.0] * 5)
    assert len(stepper.outcomes) == 1 and stepper.start == 1.3
    assert stepper.source(b"vin_a", 1.3) == 0.0
    assert stepper.source(b"vin_a", 1.35) == pytest.approx(VDD / 2)
    assert stepper.source(b"vin_a", 1.5) == VDD
    assert stepper.source(b"vin_b", 1.5) == 0.0


@pytest.mark.parametrize("moved, settled", [(ncl.QUIET_VOLTS * 0.99, True), (ncl.QUIET_VOLTS * 1.01, False)])
@pytest.mark.parametrize("node", [0, 3])
def test_a_step_ends_when_every_node_is_quiet(moved, settled, node):
    stepper = _stepper([(0, 0), (1, 0)])
    stepper.point(0.5, [0.0] * 5)
    values = [0.0] * 5
    values[node] = moved
    stepper.point(1.5, values)
    assert (len(stepper.outcomes) == 1) == settled


def test_a_step_that_keeps_moving_ends_at_the_bound_unsettled():
    stepper = _stepper([(0, 0), (1, 0)], bound=5.0)
    time, level = 0.5, 0.0
    while not stepper.outcomes:
        level += 0.01
        stepper.point(time, [level] * 5)
        time += 0.5
    outcome = stepper.outcomes[0]
    assert not outcome.settled
    assert outcome.end == pytest.approx(5.0)


def test_the_last_step_raises_the_done_node():
    stepper = _stepper([(0, 0), (1, 0)])
    for time in (0.5, 1.5, 1.6, 2.7):
        stepper.point(time, [0.0] * 5)
    assert stepper.done
    assert stepper.source(b"vncl_done", 3.0) == VDD
    assert len(stepper.outcomes) == 2


# Figures

def _outcome(volts, settled=True):
    return ncl.Outcome(volts, settled, 0.0, 1.0)


@pytest.mark.parametrize("share, agrees", [(ncl.RAIL_SHARE * 0.99, True), (ncl.RAIL_SHARE * 1.01, False)])
@pytest.mark.parametrize("want", [0, 1])
def test_output_agrees_within_a_tenth_of_vdd_of_its_rail(share, agrees, want):
    cell = _cell("nelvet__th22_1", TH22)
    chosen = ncl.sequences(cell.inputs)[:1]
    level = VDD - share * VDD if want else share * VDD
    found = ncl.compare(cell, chosen, [ncl.Step(0, (0, 0))], [want], [_outcome(level)], VDD)
    assert found[0] == (0 if agrees else 1)


def test_first_disagreement_and_unsettled_steps_are_counted():
    cell = _cell("nelvet__th22_1", TH22)
    chosen = ncl.sequences(cell.inputs)
    plan = ncl.steps(cell.inputs, chosen)[:4]
    outcomes = [_outcome(0.0), _outcome(0.0, settled=False), _outcome(0.5), _outcome(0.0)]
    expected = [0, 0, 0, 1]
    disagreements, unsettled, first = ncl.compare(cell, chosen, plan, expected, outcomes, VDD)
    assert (disagreements, unsettled) == (2, 1)
    assert first == "step 2 (raise A, lower A): A=0 B=0, Y at 500.0 mV, the model gives 0"


def test_no_step_response_prints_no_number():
    text = ncl.report(None)
    assert "disagreements = no number" in text and "steps = no number" in text


def test_a_gate_without_state_is_refused(tmp_path):
    netlist = ROOT / "build" / "extracted" / "nelvet__inv_1.spice"
    assert ncl.main(["--cell", "nelvet__inv_1", "--run-dir", str(tmp_path), "--corner", "tt",
                     "--netlist", str(netlist)]) == 1


# ngspice

def _reference(cell, run, vectors, step, ramp, folder):
    """The same steps in the ngspice program, each a fixed time long; Y at the end of each."""
    times = [index * step for index in range(len(vectors))]
    lines = [f"* {cell.name} fixed steps", *run.setup.header, f".include {run.netlist}", *runs.supply_lines(VDD)]
    for at, pin in enumerate(cell.inputs):
        points = [(0.0, vectors[0][at] * VDD)]
        for start, before, after in zip(times[1:], vectors, vectors[1:]):
            if before[at] != after[at]:
                points += [(start, before[at] * VDD), (start + ramp, after[at] * VDD)]
        points.append((len(vectors) * step, points[-1][1]))
        lines.append(f"vin_{pin.lower()} {pin.lower()} 0 pwl({' '.join(f'{t:.9g} {v:g}' for t, v in points)})")
    stop = len(vectors) * step
    lines += [runs.instance_line(cell), f"cload y 0 {ncl.LOAD:g}", ".control", "set wr_singlescale",
              f"tran {step / 200:g} {stop:g} 0 {step / 200:g}", "wrdata fixed.txt v(y)", ".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text("\n".join(lines))
    run_ngspice(folder / "deck.spice", folder)
    table = parse_table((folder / "fixed.txt").read_text(), 2, "fixed.txt")
    return [float(np.interp(start + step * 0.999, table[:, 0], table[:, 1])) for start in times]


@pytest.mark.ngspice
def test_stepped_output_equals_a_fixed_step_run(tmp_path):
    cell = _cell("nelvet__th22_1", TH22)
    run = runs.local_run(cell.name, "tt", tmp_path, TH22)
    run.folder.mkdir(parents=True)
    edges = runs.step_response(cell, run, ncl.LOAD)
    delay = max(edge.delay + edge.transition for edge in edges)
    times = ncl.timing(delay)
    vectors = [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0)]
    outcomes = ncl.simulate(cell, run, vectors, times)
    fixed = _reference(cell, run, vectors, times.bound, times.ramp, tmp_path / "fixed")
    assert [round(outcome.output / VDD) for outcome in outcomes] == [0, 0, 1, 1, 0]
    for outcome, level in zip(outcomes, fixed):
        assert outcome.settled
        assert outcome.output == pytest.approx(level, abs=0.005 * VDD)
    # every step ended on settling, before the fixed run's step length
    assert all(outcome.end - outcome.start < times.bound for outcome in outcomes[1:])


@pytest.mark.ngspice
def test_swapped_inputs_disagree_and_the_c_element_holds(tmp_path):
    name = "nelvet__th23w2_1"
    swapped = runs.local_run(name, "tt", tmp_path / "swapped", CASES / "ncl_th23w2_swapped.spice")
    result = ncl.measure(_cell(name, CASES / "ncl_th23w2_swapped.spice"), swapped, _model(tmp_path, name))
    assert result.disagreements > 0
    assert result.first.startswith("step 1 (raise A, lower A): A=1 B=0 C=0")
    good = runs.local_run("nelvet__th22_1", "tt", tmp_path / "good", TH22)
    result = ncl.measure(_cell("nelvet__th22_1", TH22), good, _model(tmp_path, "nelvet__th22_1"))
    assert (result.disagreements, result.steps) == (0, 21)


@pytest.mark.ngspice
def test_an_and_gate_in_place_of_the_model_disagrees_on_hold(tmp_path):
    run = runs.local_run("nelvet__th22_1", "tt", tmp_path, TH22)
    result = ncl.measure(_cell("nelvet__th22_1", TH22), run, CASES / "ncl_model_and.v")
    # lowering either input first leaves the C-element set, where AND drops: two orders of the AB sequences
    assert result.disagreements == 4
    assert math.isfinite(result.cpu_per_step)


# Configuration

def test_every_threshold_gate_has_its_ncl_rows():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "nelvet.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    rows = {row["name"]: row for row in config["spec"]}
    gates = [entry for entry in read_cell_table(CELLS / "cells.toml").values() if "threshold" in entry]
    assert len(gates) >= 2
    for entry in gates:
        short = entry["name"].removeprefix("nelvet__")
        bench = benches[f"ncl_{short}"]
        assert bench["cell"] == entry["name"] and f"--cell {entry['name']}" in bench["command"]
        count = len(ncl.steps(tuple(entry["inputs"]), ncl.sequences(tuple(entry["inputs"]))))
        assert (rows[f"{short}_ncl_steps"]["min"], rows[f"{short}_ncl_steps"]["max"]) == (count, count)
        assert rows[f"{short}_ncl_disagreements"]["max"] == 0
        for name in (f"{short}_ncl_steps", f"{short}_ncl_disagreements"):
            assert "corners" not in rows[name] and "samples" not in rows[name]
