import pytest

from nelvet.config import ConfigError, Corner, read_corners, spice_init, spice_options
from nelvet.ngspice import (NgspiceError, balance, check_log, corner_setup, kit_start_up, model_lines, parse_table, power,
                            printed_values, read_table, run_ngspice, start_up, supply_volts)
from tests.paths import ROOT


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
    assert "set num_threads=1" in lines
    assert "set ngbehavior=hsa" in lines


def test_every_run_starts_with_the_configurations_init(tmp_path):
    lines = _fake_run(tmp_path, "cat .spiceinit\n").splitlines()
    assert lines[-len(spice_init()):] == spice_init()
    assert start_up()[-len(spice_init()):] == spice_init()
    assert any(line.startswith("optran ") for line in spice_init())


def test_init_is_optional_and_must_be_commands(tmp_path):
    config = tmp_path / "nelvet.toml"
    config.write_text('[spice]\noptions = "gmin=1e-18"\n')
    assert spice_init(config) == []
    for value in ('"optran 0 1 1 1e-3 1 0"', '[""]', "[3]"):
        config.write_text(f'[spice]\noptions = "gmin=1e-18"\ninit = {value}\n')
        with pytest.raises(ConfigError, match="init"):
            spice_init(config)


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


# Currents near the floor

def test_balance_gives_vpb_what_kcl_leaves():
    drawn = {"VPWR": 3e-15, "VPB": 1.2e-15, "VGND": -2e-15, "VNB": -0.5e-15, "load": -0.25e-15}
    assert balance(drawn)["VPB"] == pytest.approx(-0.25e-15, rel=1e-12, abs=0)
    assert balance(drawn)["VPWR"] == 3e-15
    assert balance(drawn, "VNB")["VNB"] == pytest.approx(-1.95e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("drawn, says", [({"VPWR": 1.0, "VGND": -1.0}, "no current for VPB"),
                                         ({"VPB": 1.0}, "only source")])
def test_balance_without_the_port_or_anything_else_fails(drawn, says):
    with pytest.raises(NgspiceError, match=says):
        balance(drawn)


def test_power_weights_each_current_by_its_source():
    drawn = {"VPWR": 2e-12, "VPB": 1e-15, "VGND": -3e-12, "VNB": 0.0, "A": 1e-12}
    assert power(drawn, supply_volts(0.5) | {"A": 0.5}) == pytest.approx(0.5 * 3.001e-12, rel=1e-12, abs=0)
    assert power(drawn, supply_volts(0.5) | {"A": 0.0}) == pytest.approx(0.5 * 2.001e-12, rel=1e-12, abs=0)
    with pytest.raises(NgspiceError, match="no current for B"):
        power(drawn, {"B": 0.5})


@pytest.mark.ngspice
def test_junction_without_area_leaks_bsim4s_default_at_ss(tmp_path):
    # One p device with its drain 0.5 V below its body: with no junction areas (as in a schematic) BSIM4
    # takes a saturation current of 1e-14 A, with the areas of the extracted INV_1's M3 far less
    setup = corner_setup(read_corners()["ss"], spice_options())
    areas = {"none": "", "extracted": " ad=0.1302 pd=1.46 as=0.1302 ps=1.46"}
    lines = ["* p junction leakage at ss", *setup.header]
    for name, text in areas.items():
        lines += [f"vb_{name} b_{name} 0 0.5", f"vs_{name} s_{name} 0 0.5", f"vd_{name} d_{name} 0 0",
                  f"x{name} d_{name} s_{name} s_{name} b_{name} sky130_fd_pr__pfet_01v8 w=0.42 l=0.15{text}"]
    lines += [".control", "op", f"print {' '.join(f'i(vb_{name})' for name in areas)}", ".endc", ".end", ""]
    (tmp_path / "deck.spice").write_text("\n".join(lines))
    values = printed_values(run_ngspice(tmp_path / "deck.spice", tmp_path), [f"i(vb_{name})" for name in areas],
                            "junction")
    assert -values["i(vb_none)"] == pytest.approx(1e-14, rel=0.05, abs=0)
    assert abs(values["i(vb_extracted)"]) < 1e-16


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", ["sf_n40", "fs_n40"])
def test_threshold_gates_start_in_their_state_at_the_skewed_corners(tmp_path, corner):
    # Newton finds no operating point for the extracted gates here; the start-up's pseudo-transient must
    # leave Y at VGND with every input low and at VPWR with every input high
    setup = corner_setup(read_corners()[corner], spice_options())
    lines = [f"* threshold gates at power-up, {corner}", *setup.header,
             "vpwr vpwr 0 0.5", "vgnd vgnd 0 0", "vlow low 0 0", "vhigh high 0 0.5"]
    names = []
    for cell, count in (("nelvet__th22_1", 2), ("nelvet__th23w2_1", 3)):
        lines.append(f".include {ROOT / 'build' / 'extracted' / f'{cell}.spice'}")
        for level in ("low", "high"):
            lines.append(f"x{cell}_{level} {' '.join([level] * count)} vgnd vgnd vpwr vpwr y_{cell}_{level} {cell}")
            names.append(f"v(y_{cell}_{level})")
    lines += [".control", "op", f"print {' '.join(names)}", ".endc", ".end", ""]
    (tmp_path / "deck.spice").write_text("\n".join(lines))
    values = printed_values(run_ngspice(tmp_path / "deck.spice", tmp_path), names, "power-up")
    for name, value in values.items():
        assert value == pytest.approx(0.5 if name.endswith("high)") else 0.0, abs=0.01), name
