import pytest

from nelvet.config import Corner
from nelvet.ngspice import (NgspiceError, check_log, corner_setup, kit_start_up, model_lines, parse_table, printed_values, read_table,
                            run_ngspice)


def test_missing_simulator_output_raises(tmp_path):
    with pytest.raises(NgspiceError):
        read_table(tmp_path / "s0_rising.txt", 2)


@pytest.mark.parametrize("line", [
    " 1.00000000e-03  4.9997e-01x",
    " 1.00000000e-03",
    " 1.00000000e-03  4.9997e-01  0.1",
    " 1.00000000e-03  nan",
])
def test_garbled_output_line_raises(line):
    text = f" 0.00000000e+00  4.99970433e-01\n{line}\n 2.00000000e-03  4.99970426e-01\n"
    with pytest.raises(NgspiceError, match=":2:"):
        parse_table(text, 2, "s0_rising.txt")


def test_ngspice_error_in_log_raises():
    with pytest.raises(NgspiceError):
        check_log("Circuit: * deck\nError: unknown subckt: xdut.xm2\n", "ngspice.log")


def _fake_run(folder, script):
    fake = folder / "fake_ngspice"
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    deck = folder / "deck.spice"
    deck.write_text("* deck\n.end\n")
    return run_ngspice(deck, folder, ngspice=str(fake))


def test_ngspice_failure_raises(tmp_path):
    with pytest.raises(NgspiceError, match="exit status 1"):
        _fake_run(tmp_path, "echo 'Error: could not find include file cell.spice'\nexit 1\n")


def test_every_run_is_held_to_one_thread(tmp_path):
    lines = _fake_run(tmp_path, "cat .spiceinit\n").splitlines()
    assert lines[-1] == "set num_threads=1"
    assert "set ngbehavior=hsa" in lines


def test_kit_start_up_lines_are_read(tmp_path):
    path = tmp_path / "spinit"
    path.write_text("* kit settings\nset ngbehavior=hsa\n\nset ng_nomodcheck\n")
    assert kit_start_up(path) == ["set ngbehavior=hsa", "set ng_nomodcheck"]


@pytest.mark.parametrize("text", ["", "* only a comment\n", "set ngbehavior=hsa\nsource other.spice\n"])
def test_empty_or_garbled_kit_start_up_fails(tmp_path, text):
    path = tmp_path / "spinit"
    path.write_text(text)
    with pytest.raises(NgspiceError, match="expected only 'set' lines"):
        kit_start_up(path)


def test_missing_kit_start_up_fails(tmp_path):
    with pytest.raises(NgspiceError, match="cannot read the kit's ngspice start-up file"):
        kit_start_up(tmp_path / "spinit")


# Printed values

PRINTED = "Circuit: * deck\nleak0_vpwr = -2.5e-12\nleak0_out = 4.99e-01\n"


def test_printed_values_pass_over_other_lines():
    assert printed_values(PRINTED, ["leak0_vpwr", "leak0_out"], "log") == {"leak0_vpwr": -2.5e-12, "leak0_out": 0.499}


@pytest.mark.parametrize("text, message", [
    (PRINTED.replace("-2.5e-12", "-2.5e-12x"), ":2: cannot parse"),
    (PRINTED.replace("-2.5e-12", "nan"), "not finite"),
    (PRINTED + "leak0_out = 0.5\n", "twice"),
    (PRINTED.replace("leak0_out", "leak1_out"), "no value for leak0_out"),
])
def test_garbled_printed_values_fail(text, message):
    with pytest.raises(NgspiceError, match=message):
        printed_values(text, ["leak0_vpwr", "leak0_out"], "log")


def test_every_line_mode_refuses_anything_else():
    with pytest.raises(NgspiceError, match=":1: cannot parse"):
        printed_values(PRINTED, ["leak0_vpwr", "leak0_out"], "log", every_line=True)


# Model header

LIBRARY = """* library
.lib tt
.param MC_MM_SWITCH=0
.include continuous/models.spice
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.include continuous/models.spice
.endl tt_mm
"""


def _library(folder, text=LIBRARY):
    (folder / "continuous").mkdir()
    (folder / "continuous" / "models.spice").write_text("* models\n")
    path = folder / "models.lib.spice"
    path.write_text(text)
    return path


def test_model_lines_take_the_section_with_absolute_includes(tmp_path):
    path = _library(tmp_path)
    assert model_lines("tt", library=path) == [".param MC_MM_SWITCH=0", f".include {tmp_path}/continuous/models.spice"]
    assert model_lines("tt", mismatch=True, library=path)[0] == ".param MC_MM_SWITCH=1"


@pytest.mark.parametrize("text, message", [
    (LIBRARY, "no section nokit"),
    (LIBRARY.replace(".endl tt\n", "").replace(".lib tt_mm", ".lib other"), "cannot read '.lib other'"),
    (LIBRARY.replace("continuous/models.spice\n.endl tt\n", "continuous/gone.spice\n.endl tt\n"), "gone.spice, which is missing"),
    (LIBRARY.replace(".include continuous/models.spice\n.endl tt\n", ".endl tt\n").replace(".param MC_MM_SWITCH=0\n", ""),
     "no section tt"),
])
def test_model_lines_fail_on_a_missing_or_garbled_section(tmp_path, text, message):
    process = "nokit" if "nokit" in message else "tt"
    with pytest.raises(NgspiceError, match=message):
        model_lines(process, library=_library(tmp_path, text))


def test_model_lines_fail_on_a_missing_library(tmp_path):
    with pytest.raises(NgspiceError, match="cannot read the model library"):
        model_lines("tt", library=tmp_path / "missing.lib.spice")


def test_corner_setup_adds_seed_options_and_temperature(tmp_path):
    corner = Corner("ss", "tt", 0.5, -40.0)
    setup = corner_setup(corner, "gmin=1e-15", seed=7, library=_library(tmp_path))
    assert setup.header[0] == ".param MC_MM_SWITCH=1"
    assert setup.header[-2:] == (".option seed=7 gmin=1e-15", ".temp -40")
    assert (setup.name, setup.vdd) == ("ss", 0.5)
    assert corner_setup(corner, "gmin=1e-15", library=tmp_path / "models.lib.spice").header[-2] == ".option gmin=1e-15"
