"""Writes the Verilog model of each logic cell, with specify delays from the tt Liberty."""

import argparse
import re
import sys
from decimal import Decimal
from pathlib import Path

from nelvet.cells import PHYSICAL_CLASSES, NetlistError, read_cell_table
from nelvet.liberty import LibertyError, read_liberty, table, time_unit

OPERATORS = re.compile(r"^[A-D!&|^() ]+$")
NANOSECOND = 1e-9


def nanoseconds(value):
    """Plain decimal text, rounded to six significant digits and padded to at least four."""
    number = Decimal(repr(float(f"{value:.6g}"))).normalize()
    shortest = number.adjusted() - 3
    if number.as_tuple().exponent > shortest:
        number = number.quantize(Decimal(1).scaleb(shortest))
    text = format(number, "f")
    return text if "." in text else text + ".0"


def arc_delays(entry, cell, scale):
    """(related pin, pin) -> (rise, fall) in ns, the slowest timing group of each pair."""
    name = entry["name"]
    inputs = entry["inputs"]
    outputs = entry.get("outputs", [])
    rise = {}
    fall = {}
    pairs = {}

    for pin_group in cell.find("pin"):
        for timing in pin_group.find("timing"):
            related = timing.attributes.get("related_pin")
            if not isinstance(related, str) or not related.split():
                raise LibertyError(f"{name}: {timing.where()}: timing group without related_pin")
            for pin in pin_group.names:
                for source in related.split():
                    if source not in inputs or pin not in outputs:
                        raise LibertyError(f"{name}: {timing.where('related_pin')}: arc {source} -> {pin} "
                                           f"does not run from an input to an output of the cell")
                    pair = (source, pin)
                    pairs.setdefault(pair, timing.where())
                    for kind, slowest in (("cell_rise", rise), ("cell_fall", fall)):
                        for group in timing.find(kind):
                            try:
                                delay = table(group).middle() * scale
                            except LibertyError as error:
                                raise LibertyError(f"{name}: {error}") from None
                            if delay < 0:
                                raise LibertyError(f"{name}: {group.where()}: {kind} of {source} -> {pin} "
                                                   f"is negative")
                            slowest[pair] = max(slowest.get(pair, delay), delay)

    if not pairs:
        raise LibertyError(f"{name}: {cell.where()}: the Liberty cell has no timing arcs")
    delays = {}
    for pair in pairs:
        missing = [kind for kind, slowest in (("cell_rise", rise), ("cell_fall", fall)) if pair not in slowest]
        if missing:
            raise LibertyError(f"{name}: {pairs[pair]}: arc {pair[0]} -> {pair[1]} has no "
                               f"{' or '.join(missing)} table")
        delays[pair] = (rise[pair], fall[pair])

    # Every input that the function reads must carry a delay, otherwise it would switch the output in zero time.
    used = set(inputs) if "threshold" in entry else set(re.findall(r"[A-D]", entry["function"]))
    for pin in outputs:
        for source in inputs:
            if source in used and (source, pin) not in delays:
                raise LibertyError(f"{name}: {cell.where()}: the Liberty cell has no arc {source} -> {pin}")
    return {pair: delays[pair] for pair in sorted(delays, key=lambda pair: (outputs.index(pair[1]),
                                                                            inputs.index(pair[0])))}


def liberty_delays(entries, liberty):
    """Delays of every cell in entries, read from one Liberty file."""
    try:
        library = read_liberty(liberty)
        scale = time_unit(library) / NANOSECOND
    except LibertyError as error:
        names = ", ".join(entry["name"] for entry in entries)
        raise LibertyError(f"{names}: {error}") from None
    delays = {}
    for entry in entries:
        name = entry["name"]
        cell = library.find_one("cell", name)
        if cell is None:
            raise LibertyError(f"{name}: {liberty} has no cell {name}")
        delays[name] = arc_delays(entry, cell, scale)
    return delays


def threshold_body(entry):
    """A state-holding model: set at the threshold, reset when every input is low, held otherwise."""
    name = entry["name"]
    inputs = entry["inputs"]
    output = entry["outputs"][0]
    threshold = entry["threshold"]
    weights = entry.get("weights", {})
    if entry["function"]:
        raise NetlistError(f"{name}: give a threshold and weights or a function, not both")
    if not isinstance(threshold, int) or isinstance(threshold, bool) or threshold < 1:
        raise NetlistError(f"{name}: the threshold must be a whole number of 1 or more")
    if not isinstance(weights, dict) or set(weights) - set(inputs):
        raise NetlistError(f"{name}: weights must name inputs of {inputs}")
    for pin, weight in weights.items():
        if not isinstance(weight, int) or isinstance(weight, bool) or weight < 1:
            raise NetlistError(f"{name}: the weight of {pin} must be a whole number of 1 or more")
    if threshold > sum(weights.get(pin, 1) for pin in inputs):
        raise NetlistError(f"{name}: the inputs can never reach the threshold {threshold}")
    if not all(re.fullmatch(r"[A-D]", pin) for pin in inputs):
        raise NetlistError(f"{name}: cannot write a model over inputs {inputs}")
    total = " + ".join(pin if weights.get(pin, 1) == 1 else f"{weights[pin]} * {pin}" for pin in inputs)
    return [
        "    reg state;",
        "",
        f"    always @({' or '.join(inputs)})",
        f"        if ({total} >= {threshold})",
        "            state = 1'b1;",
        f"        else if (!({' | '.join(inputs)}))",
        "            state = 1'b0;",
        "",
        f"    assign {output} = state;",
    ]


def model(entry, delays=None, sources=("cells/cells.toml",)):
    name = entry["name"]
    inputs = entry["inputs"]
    outputs = entry.get("outputs", [])
    function = entry["function"]
    if "threshold" in entry:
        if len(outputs) != 1:
            raise NetlistError(f"{name}: a threshold gate needs one output")
        body = threshold_body(entry)
    else:
        if len(outputs) != 1 or not function:
            raise NetlistError(f"{name}: a functional model needs one output and a function")
        if not OPERATORS.match(function) or set(re.findall(r"[A-D]", function)) - set(inputs):
            raise NetlistError(f"{name}: cannot write the function {function!r} over inputs {inputs}")
        body = [f"    assign {outputs[0]} = {function};"]
    ports = ", ".join(inputs + outputs)
    lines = [
        f"// Generated by char/verilog_model.py from {' and '.join(str(source) for source in sources)}; "
        "do not edit.",
        "`timescale 1ns / 1ps",
        "",
        f"module {name} ({ports}",
        "`ifdef USE_POWER_PINS",
        "    , VPWR, VGND, VPB, VNB",
        "`endif",
        ");",
    ]
    lines += [f"    input {pin};" for pin in inputs]
    lines += [f"    output {pin};" for pin in outputs]
    lines += [
        "`ifdef USE_POWER_PINS",
        "    inout VPWR, VGND, VPB, VNB;",
        "`endif",
        "",
        *body,
    ]
    if delays:
        lines += ["", "    specify"]
        lines += [f"        ({source} => {pin}) = ({nanoseconds(rise)}, {nanoseconds(fall)});"
                  for (source, pin), (rise, fall) in delays.items()]
        lines += ["    endspecify"]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("out_dir")
    parser.add_argument("--liberty", required=True, help="the tt Liberty that the specify delays come from")
    arguments = parser.parse_args()

    try:
        entries = [entry for entry in read_cell_table(arguments.table).values()
                   if entry.get("class") not in PHYSICAL_CLASSES and entry["inputs"]]
        delays = liberty_delays(entries, arguments.liberty)
        models = {entry["name"]: model(entry, delays[entry["name"]], (arguments.table, arguments.liberty))
                  for entry in entries}
    except (NetlistError, LibertyError) as error:
        sys.exit(f"char.verilog_model: {error}")

    out = Path(arguments.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in models.items():
        (out / f"{name}.v").write_text(text)


if __name__ == "__main__":
    main()
