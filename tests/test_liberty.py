import os
import re
from pathlib import Path

import pytest

from nelvet.liberty import LibertyError, numbers, parse_liberty, read_liberty, table, time_unit
from tests.paths import CASES

PDK_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
               / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")


def _timing(library, cell, pin="Y", index=0):
    return library.find_one("cell", cell).find_one("pin", pin).find("timing")[index]


def test_inverter_tree():
    library = read_liberty(CASES / "liberty_inv.lib")
    assert (library.kind, library.names, library.parent) == ("library", ["nelvet__test_inv"], None)
    assert library.attributes["delay_model"] == "table_lookup"
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["capacitive_load_unit"] == ["1", "ff"]
    assert library.attributes["voltage_map"] == [["VPWR", "0.5"], ["VGND", "0"]]
    assert library.occurrences("voltage_map") == [["VPWR", "0.5"], ["VGND", "0"]]
    assert library.occurrences("capacitive_load_unit") == [["1", "ff"]]
    assert [group.kind for group in library.groups] == ["lu_table_template", "cell"]

    cell = library.find_one("cell", "nelvet__inv_1")
    assert cell.parent is library
    assert [pin.name for pin in cell.find("pin")] == ["A", "Y"]
    assert float(cell.find_one("pin", "A").attributes["capacitance"]) == 0.85
    assert cell.find_one("pin", "Y").attributes["function"] == "!A"
    assert cell.find_one("pin", "Z") is None

    timing = _timing(library, "nelvet__inv_1")
    assert timing.names == []
    assert timing.attributes["related_pin"] == "A"
    assert [group.kind for group in timing.groups] == \
        ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    rise = timing.find("cell_rise")[0]
    assert rise.numbers("values") == [1210, 1530, 2870, 3320, 4410, 6040, 9150, 10410, 15770]
    assert rise.library is library
    assert rise.where("values") == f"{CASES / 'liberty_inv.lib'}:31"


def test_comments_continuations_and_quoting():
    text = """
    // line comment
    library ("quoted") { /* block
    comment */ time_unit : "10ps" ; note : "a // b /* c */" ;
      define (width, cell, float) ;
      cell ("x") { text : "one \\
two" ; pins (A, "B C") ; }
    }
    """
    library = parse_liberty(text)
    assert library.names == ["quoted"]
    assert library.attributes["note"] == "a // b /* c */"
    assert library.attributes["define"] == ["width", "cell", "float"]
    cell = library.find_one("cell", "x")
    assert cell.attributes["text"] == "one two"
    assert cell.attributes["pins"] == ["A", "B C"]
    assert cell.where("pins") == "<text>:7"


def test_numbers():
    assert numbers("1, 2.5, -3e-3") == [1.0, 2.5, -0.003]
    assert numbers(["1, 2", "3, 4"]) == [1.0, 2.0, 3.0, 4.0]
    assert numbers(" .5,+7 ") == [0.5, 7.0]
    assert numbers("") == []


@pytest.mark.parametrize("word", ["x", "nan", "inf", "1_0", "1e", "2ns", "--1"])
def test_not_a_number(word):
    with pytest.raises(LibertyError, match=f"here: {re.escape(repr(word))} is not a number"):
        numbers(f"1, {word}, 3", "here")


def test_repeated_attribute_is_not_a_numeric_list():
    library = parse_liberty("library (l) { index_1 (\"1\") ; index_1 (\"2\") ; }")
    with pytest.raises(LibertyError, match="a repeated attribute is not a numeric list"):
        library.numbers("index_1")


def test_group_given_twice():
    library = parse_liberty("library (l) {\n cell (x) { }\n cell (x) { }\n}")
    assert len(library.find("cell", "x")) == 2
    with pytest.raises(LibertyError, match="^<text>:3: cell x is given more than once"):
        library.find_one("cell", "x")


@pytest.mark.parametrize("unit, seconds", [
    ("1ns", 1e-9), ("1ps", 1e-12), ("10ps", 1e-11), ("100ps", 1e-10), ("1us", 1e-6), ("1ms", 1e-3),
])
def test_time_unit(unit, seconds):
    library = parse_liberty(f'library (l) {{ time_unit : "{unit}" ; }}')
    assert time_unit(library) == pytest.approx(seconds, rel=1e-12, abs=0)


@pytest.mark.parametrize("unit", ["2ns", "1000ps", "1 ns", "ns", "1s", "1fs", ""])
def test_unknown_time_unit(unit):
    library = parse_liberty(f'library (l) {{ time_unit : "{unit}" ; }}')
    with pytest.raises(LibertyError, match="cannot read the time_unit"):
        time_unit(library)


def test_missing_time_unit():
    with pytest.raises(LibertyError, match="has no time_unit"):
        time_unit(parse_liberty("library (l) { delay_model : table_lookup ; }"))


def test_units_of_the_copies():
    assert time_unit(read_liberty(CASES / "liberty_inv.lib")) == 1e-9
    assert time_unit(read_liberty(CASES / "liberty_inv_ps.lib")) == 1e-12


def test_middle_entry_with_own_index():
    rise = table(_timing(read_liberty(CASES / "liberty_inv.lib"), "nelvet__inv_1").find("cell_rise")[0])
    assert rise.indices == [[100, 1000, 10000], [1, 5, 20]]
    assert rise.entry([2, 1]) == 10410
    assert rise.middle() == 4410


def test_middle_entry_of_template_index():
    library = read_liberty(CASES / "liberty_th23.lib")
    rise = table(_timing(library, "nelvet__inv_1").find("cell_rise")[0])
    assert rise.indices == [[100, 300, 1000, 3000], [1, 10]]
    assert rise.entry([0, 1]) == 120
    assert rise.middle() == 410


def test_scalar_and_one_axis_tables():
    library = parse_liberty("""library (l) {
      lu_table_template (line) { variable_1 : input_net_transition ; index_1 ("1, 2, 3, 4, 5") ; }
      group (g) { scalar_table (scalar) { values ("7") ; } line_table (line) { values ("1, 2, 3, 4, 5") ; } }
    }""")
    group = library.find_one("group", "g")
    assert table(group.find("scalar_table")[0]).middle() == 7
    assert table(group.find("line_table")[0]).middle() == 3


@pytest.mark.parametrize("text, message", [
    ('library (l) { t (none) { values ("1") ; } }', "template none, which the library does not define"),
    ('library (l) { t () { index_1 ("1, 2") ; } }', "has no values"),
    ('library (l) { t () { index_1 ("1, 2") ; values ("1, 2, 3") ; } }', "holds 3 values for a 2 table"),
    ('library (l) { t () { index_1 ("") ; values ("1") ; } }', "has an empty index"),
])
def test_bad_table(text, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        table(parse_liberty(text).groups[0])


@pytest.mark.parametrize("case, line, message", [
    ("liberty_unclosed_group.lib", 2, "library nelvet__test_inv is never closed"),
    ("liberty_unclosed_string.lib", 24, "string is never closed"),
    ("liberty_unclosed_comment.lib", 9, "comment is never closed"),
    ("liberty_missing_semicolon.lib", 19, "missing ';' after direction"),
    ("liberty_stray_token.lib", 17, "unexpected ','"),
    ("liberty_attribute_outside.lib", 1, "attribute time_unit outside a group"),
    ("liberty_empty.lib", 1, "no library group"),
    ("no_such_file.lib", 1, "cannot read the file"),
])
def test_unreadable_file(case, line, message):
    with pytest.raises(LibertyError, match=f"^{re.escape(str(CASES / case))}:{line}: {re.escape(message)}"):
        read_liberty(CASES / case)


def test_bad_number():
    library = read_liberty(CASES / "liberty_bad_number.lib")
    rise = _timing(library, "nelvet__inv_1").find("cell_rise")[0]
    path = re.escape(str(CASES / "liberty_bad_number.lib"))
    with pytest.raises(LibertyError, match=f"^{path}:30: '5O' is not a number"):
        table(rise)


@pytest.mark.parametrize("text, message", [
    ("", "no library group"),
    ("/* only a comment */", "no library group"),
    ("library (l) { }\nlibrary (m) { }", "more than one group at the top level"),
    ("library (l) { } }", "'}' closes no group"),
    ("library (l) { a : 1 ; a : 2 ; }", "a is given twice"),
    ("library (l) { a : 1 ; a (2) ; }", "a is both a simple and a complex attribute"),
    ("library (l) { a : ; }", "a has no value"),
    ("library (l) { a b ; }", "expected ':' or '(' after a"),
    ("library (l) { a (1 2) ; }", "expected ',' or ')' in the arguments of a"),
    ("library (l) { a (1, ; }", "expected a value in the arguments of a"),
    ("library (l) { a (1, 2", "the ( after a is never closed"),
    ("library (l) { a (1) }", "missing ';' after a"),
    ("library (l) { a : 1 \\ x ; }", "cannot read '\\\\'"),
    ("library (l) { group (g) { a : 1 ; }", "library l is never closed"),
])
def test_garbled_text(text, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        parse_liberty(text)


def test_liberty_error_is_value_error():
    assert issubclass(LibertyError, ValueError)


def test_pdk_liberty():
    assert PDK_LIBERTY.is_file(), f"{PDK_LIBERTY} is missing"
    library = read_liberty(PDK_LIBERTY)
    cells = library.find("cell")
    listed = re.findall(r"^\s*cell\s*\(", PDK_LIBERTY.read_text(), re.MULTILINE)
    assert len(cells) == len(listed) > 400
    assert time_unit(library) == 1e-9

    inverter = library.find_one("cell", "sky130_fd_sc_hd__inv_1")
    assert inverter is not None
    assert float(inverter.find_one("pin", "A").attributes["capacitance"]) > 0
    rise = table(inverter.find_one("pin", "Y").find("timing")[0].find("cell_rise")[0])
    assert [len(axis) for axis in rise.indices] == [7, 7]
    assert rise.middle() > 0
