import os
import sys

import pytest

import nelvet.ngspice
from benches import device_choice as bench
from benches import runs
from benches.runs import BenchCell, BenchError, Run
from char.logic import Logic
from char.step_probe import Figures
from nelvet.cells import parse_schematic, read_schematic
from nelvet.config import Corner, read_corners, spice_options
from nelvet.ngspice import NgspiceError, Setup, corner_setup, printed_values, run_ngspice
from tests.fakes import fake_simulator
from tests.paths import CASES, CELLS

VDD = 0.5
TT = Corner("tt", "tt", VDD, 25.0)
SS = Corner("ss", "ss", VDD, -40.0)
SCHEMATIC = CELLS / "nelvet__inv_1.spice"
P, HVT = bench.P_MODEL, bench.HVT_MODEL


def _circuit():
    return bench.read_core("nelvet__inv_1")


def _inverter():
    entry = {"name": "nelvet__inv_1", "function": "!A", "inputs": ["A"], "outputs": ["Y"], "drive": 1}
    return BenchCell("nelvet__inv_1", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), Logic(entry))


def _made_up(function, inputs=("A",)):
    entry = {"name": "made_up", "function": function, "inputs": list(inputs), "outputs": ["Y"], "drive": 1}
    return BenchCell("made_up", (*inputs, "VGND", "VNB", "VPB", "VPWR", "Y"), Logic(entry))


def _versions(scale=18):
    return {version.key: version for version in bench.versions(scale)}


def _schematic(tmp_path, text, name="nelvet__inv_1"):
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return path


FINGERED = """* made-up INV_1 with fingers
.subckt nelvet__inv_1 A VGND VNB VPB VPWR Y
XM1 Y A vmp VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 m=2
XM2 Y A vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15 m=3
XM3 g Y vmp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM4 g Y vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM5 vmp g VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM6 vmn g VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
"""


# Versions and their netlists

@pytest.mark.parametrize("ratio, scale", [(17.96, 18), (18.5, 19), (18.49, 18), (0.5, 1), (1.0, 1)])
def test_rebalance_rounds_the_ratio_half_up(ratio, scale):
    found_ratio, found_scale = bench.rebalance({P: ratio * 1e-9, HVT: 1e-9})
    assert found_ratio == pytest.approx(ratio, rel=1e-12, abs=0)
    assert found_scale == scale


@pytest.mark.parametrize("currents", [{P: 18e-9, HVT: 1e-9}, {HVT: 1e-9, P: 18e-9}])
def test_rebalance_divides_pfet_01v8_by_hvt_in_either_order(currents):
    assert bench.rebalance(currents) == (pytest.approx(18.0, rel=1e-12, abs=0), 18)


@pytest.mark.parametrize("currents", [{P: 0.49e-9, HVT: 1e-9}, {P: 1e-9, HVT: 18e-9}])
def test_ratio_that_rounds_to_no_finger_fails(currents):
    with pytest.raises(BenchError, match="rounds to 0 fingers"):
        bench.rebalance(currents)


def test_versions_replace_only_the_p_devices():
    circuit = _circuit()
    for key, model, fingers in (("ours", P, ""), ("hvt", HVT, ""), ("hvt_rebalanced", HVT, " m=18")):
        lines = bench.version_netlist(circuit, _versions()[key]).splitlines()
        assert lines[1] == ".subckt nelvet__inv_1 A VGND VNB VPB VPWR Y" and lines[-1] == ".ends"
        assert f"XM1 Y A vmp VPB {model} w=0.65 l=0.15{fingers}" in lines
        assert f"XM5 vmp g VPWR VPB {model} w=0.42 l=0.15{fingers}" in lines
        assert "XM2 Y A vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15" in lines
        assert "XM6 vmn g VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" in lines


def test_ours_reads_back_as_the_schematic(tmp_path):
    for path in (SCHEMATIC, _schematic(tmp_path, FINGERED)):
        circuit = bench.read_core("nelvet__inv_1", path)
        again = parse_schematic(bench.version_netlist(circuit, _versions()["ours"]), "netlist")
        assert again.ports == circuit.ports and again.devices == circuit.devices


def test_fingers_of_p_devices_are_multiplied(tmp_path):
    circuit = bench.read_core("nelvet__inv_1", _schematic(tmp_path, FINGERED))
    lines = bench.version_netlist(circuit, _versions(18)["hvt_rebalanced"]).splitlines()
    assert f"XM1 Y A vmp VPB {HVT} w=0.65 l=0.15 m=36" in lines
    assert f"XM3 g Y vmp VPB {HVT} w=0.42 l=0.15 m=18" in lines
    assert "XM2 Y A vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=3" in lines
    lines = bench.version_netlist(circuit, _versions(18)["hvt"]).splitlines()
    assert f"XM1 Y A vmp VPB {HVT} w=0.65 l=0.15 m=2" in lines


def test_versions_need_a_finger():
    assert bench.versions(1)[2].p_scale == 1
    with pytest.raises(BenchError, match="at least 1"):
        bench.versions(0)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(BenchError, match="no such schematic"):
        bench.read_core("nelvet__inv_1", tmp_path / "nelvet__inv_1.spice")


def test_schematic_of_another_cell_fails():
    with pytest.raises(BenchError, match="holds nelvet__inv_1, not nelvet__inv_2"):
        bench.read_core("nelvet__inv_2", SCHEMATIC)


def test_schematic_without_p_devices_fails(tmp_path):
    text = ("* n only\n.subckt made_up A VGND VNB VPB VPWR Y\n"
            "XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15\n.ends\n")
    with pytest.raises(BenchError, match="no p device"):
        bench.read_core("made_up", _schematic(tmp_path, text, "made_up"))


def test_garbled_schematic_fails(tmp_path):
    with pytest.raises(BenchError, match="not a whole number of fingers"):
        bench.read_core("nelvet__inv_1", _schematic(tmp_path, FINGERED.replace("m=2", "m=1.5")))


def test_plain_inverter_takes_m1_and_m2_between_the_rails():
    lines = bench.plain_lines(_circuit(), _inverter(), _versions(18)["hvt_rebalanced"], "a", "y", "vpwr")
    assert lines == [f"xxm1_plain y a vpwr vpb {HVT} w=0.65 l=0.15 m=18",
                     "xxm2_plain y a vgnd vnb sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15"]


@pytest.mark.parametrize("old, new, message", [
    ("XM1 Y A vmp VPB sky130_fd_pr__pfet_01v8", "XM1 Y A vmp VPB sky130_fd_pr__nfet_01v8_lvt", "XM1 is not the p"),
    ("XM2 Y A", "XM2 vmp A", "XM2 is not the n"),
    ("XM2 Y A", "XM9 Y A", "has no XM2"),
])
def test_plain_inverter_without_its_devices_fails(tmp_path, old, new, message):
    circuit = bench.read_core("nelvet__inv_1", _schematic(tmp_path, FINGERED.replace(old, new)))
    with pytest.raises(BenchError, match=message):
        bench.plain_lines(circuit, _inverter(), _versions()["ours"], "a", "y", "vpwr")


# On-currents

ON_LOG = "Doing analysis at TEMP = 25.000000\non_0 = 1.9799765395e-08\non_1 = 1.1022009182e-09\n"


@pytest.mark.parametrize("models", [(P, HVT), (HVT, P)])
def test_on_currents_are_read_by_model(models):
    currents = bench.read_on_currents(ON_LOG, models, "log")
    assert currents[models[0]] == pytest.approx(1.9799765395e-08, rel=1e-12, abs=0)
    assert currents[models[1]] == pytest.approx(1.1022009182e-09, rel=1e-12, abs=0)


@pytest.mark.parametrize("value, passes", [("1e-30", True), ("0", False), ("-1.1e-09", False)])
def test_on_current_must_flow_into_the_drain(value, passes):
    log = ON_LOG.replace("1.1022009182e-09", value)
    if passes:
        assert bench.read_on_currents(log, (P, HVT), "log")[HVT] == pytest.approx(1e-30, rel=1e-12, abs=0)
    else:
        with pytest.raises(BenchError, match="into its drain"):
            bench.read_on_currents(log, (P, HVT), "log")


@pytest.mark.parametrize("old, new, message", [
    ("on_1 = 1.1022009182e-09\n", "", "no value for on_1"),
    ("1.1022009182e-09", "nan", "not finite"),
    ("1.1022009182e-09", "1.1e-09x", "cannot parse"),
])
def test_garbled_on_currents_fail(old, new, message):
    with pytest.raises(BenchError, match=message):
        bench.read_on_currents(ON_LOG.replace(old, new), (P, HVT), "log")


def test_on_current_deck_biases_each_device_at_vdd():
    setup = Setup("tt", VDD, ("* models",))
    lines = bench.on_current_deck(setup, (P, HVT)).splitlines()
    assert "vsource source 0 0.5" in lines and "vdrain_1 drain_1 0 0" in lines
    assert f"xprobe_1 drain_1 0 source source {HVT} w=0.42 l=0.15" in lines
    assert "print on_0 on_1" in lines


# Leakage and switching point

# With Y high (A low) VPWR gives 2 pA, and VPB's printed current is off by 1 pA; with Y low (A high) VPWR
# gives 6 pA and A's source 1 pA. VGND takes the rest.
STATIC_LOG = """vpwr_high = -2.0e-12
vpb_high = 1.0e-12
vgnd_high = 2.0e-12
vnb_high = 0.0
in_high = 0.0
output_high = 4.9999e-01
vpwr_low = -6.0e-12
vpb_low = 0.0
vgnd_low = 7.0e-12
vnb_low = 0.0
in_low = -1.0e-12
output_low = 1.0e-05
switching_point = 2.9307e-01
"""
HELD = {"high": 0, "low": 1}


def test_leakage_is_the_power_of_every_source_by_output_level():
    static = bench.read_static(STATIC_LOG, VDD, HELD, "log")
    assert static.leakage["high"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert static.leakage["low"] == pytest.approx(3.5e-12, rel=1e-9, abs=0)
    assert static.switching_point == pytest.approx(0.29307, rel=1e-12, abs=0)
    swapped = STATIC_LOG.replace("vpwr_high = -2.0e-12", "vpwr_high = -8.0e-12").replace(
        "vgnd_high = 2.0e-12", "vgnd_high = 8.0e-12")
    assert bench.read_static(swapped, VDD, HELD, "log").leakage["high"] == pytest.approx(4e-12, rel=1e-9, abs=0)


def test_leakage_takes_vpb_from_kcl():
    # VPB's own line says nothing in the balance; VGND taking 1 pA more means VPB gave it
    more = STATIC_LOG.replace("vgnd_high = 2.0e-12", "vgnd_high = 3.0e-12")
    assert bench.read_static(more, VDD, HELD, "log").leakage["high"] == pytest.approx(1.5e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, level, passes", [
    ("output_high", 0.49 + 1e-9, True), ("output_high", 0.49 - 1e-6, False),
    ("output_low", 0.01 - 1e-9, True), ("output_low", 0.01 + 1e-6, False),
])
def test_output_must_sit_within_the_rail_share(name, level, passes):
    log = "\n".join(f"{name} = {level!r}" if line.startswith(name) else line for line in STATIC_LOG.splitlines())
    if passes:
        bench.read_static(log, VDD, HELD, "log")
    else:
        with pytest.raises(BenchError, match="should be held"):
            bench.read_static(log, VDD, HELD, "log")


@pytest.mark.parametrize("level, passes", [(1e-9, True), (0.0, False), (0.5 - 1e-9, True), (0.5, False)])
def test_switching_point_must_lie_between_the_rails(level, passes):
    log = STATIC_LOG.replace("2.9307e-01", repr(level))
    if passes:
        assert bench.read_static(log, VDD, HELD, "log").switching_point == level
    else:
        with pytest.raises(BenchError, match="outside the rails"):
            bench.read_static(log, VDD, HELD, "log")


@pytest.mark.parametrize("old, new, message", [
    ("vpwr_low = -6.0e-12\n", "", "no value for vpwr_low"),
    ("-6.0e-12", "nan", "not finite"),
    ("-6.0e-12", "-6.0e-12x", "cannot parse"),
    ("switching_point = 2.9307e-01\n", "", "no value for switching_point"),
    ("2.9307e-01", "inf", "not finite"),
])
def test_garbled_static_values_fail(old, new, message):
    with pytest.raises(BenchError, match=message):
        bench.read_static(STATIC_LOG.replace(old, new), VDD, HELD, "log")


def test_inputs_that_hold_each_output_level():
    assert bench.held_inputs(_inverter()) == {"high": 0, "low": 1}
    assert bench.held_inputs(_made_up("A")) == {"high": 1, "low": 0}
    th22 = runs.read_cell("th22", CASES / "hysteresis_gates.spice", CASES / "hysteresis_cells.toml")
    assert bench.held_inputs(th22) == {"high": 1, "low": 0}


def test_tied_inputs_that_hold_one_level_fail():
    with pytest.raises(BenchError, match="either way"):
        bench.held_inputs(_made_up("A | !A"))


def test_static_deck_holds_both_levels_and_ties_the_plain_inverter(tmp_path):
    run = Run(Setup("tt", VDD, ("* models",)), tmp_path / "nelvet__inv_1.spice", tmp_path)
    lines = bench.static_deck(_circuit(), _inverter(), _versions()["hvt"], run).splitlines()
    assert "vin_high in_high 0 0" in lines and "vin_low in_low 0 0.5" in lines
    assert "xhigh in_high vgnd_high vnb_high vpb_high vpwr_high y_high nelvet__inv_1" in lines
    assert "vvpb_low vpb_low 0 0.5" in lines and "vvgnd_low vgnd_low 0 0" in lines
    assert f"xxm1_plain tied tied vpwr_plain vpb {HVT} w=0.65 l=0.15" in lines
    assert "let switching_point = v(tied)" in lines and lines.count("op") == 1


def test_gmin_comes_from_the_options():
    assert bench.gmin_of("gmin=1e-15 method=gear") == 1e-15
    assert bench.gmin_of("method=gear GMIN = 2e-14") == 2e-14
    assert bench.gmin_of("method=gear") == bench.NGSPICE_GMIN


@pytest.mark.parametrize("options", ["gmin=small", "gmin=0", "gmin=-1e-15"])
def test_garbled_gmin_fails(options):
    with pytest.raises(BenchError, match="gmin"):
        bench.gmin_of(options)


# Step response and the ramp time axis

def _figures(direction, delay, complete=True):
    return Figures(direction, delay, None if delay is None else delay, complete)


@pytest.mark.parametrize("first, second", [("rise", "fall"), ("fall", "rise")])
def test_delays_are_named_by_output_edge(first, second):
    delays = bench.edge_delays([_figures(first, 1e-6), _figures(second, 3e-6)], "run")
    assert delays == {first: 1e-6, second: 3e-6}


def test_two_edges_the_same_way_fail():
    with pytest.raises(BenchError, match="output edges"):
        bench.edge_delays([_figures("rise", 1e-6), _figures("rise", 3e-6)], "run")


@pytest.mark.parametrize("rise, fall", [(2e-6, 9e-6), (9e-6, 2e-6)])
def test_ramps_follow_the_slower_edge(rise, fall):
    times = bench.ramp_timing(bench.Edges({"rise": rise, "fall": fall}, True, 10.0))
    assert times.ramp == pytest.approx(16000 * 9e-6, rel=1e-12, abs=0)


def test_incomplete_edges_leave_no_ramps():
    assert bench.ramp_timing(bench.Edges({"rise": 2e-6, "fall": 9e-6}, False, 10.0)) is None
    assert bench.ramp_timing(bench.Edges({"rise": 2e-6, "fall": None}, True, 10.0)) is None


# A stand-in simulator: step decks get an inverter whose output edges come FAKE_FALL and FAKE_RISE
# seconds after the input's mid-rail point; other decks get FAKE_LOG as the log.
FAKE = '''
import os
import sys
from pathlib import Path

import numpy as np

mode = os.environ.get("FAKE_MODE", "ok")
if mode == "fail":
    print("Error: the model card is missing")
    sys.exit(1)
text = Path(sys.argv[-1]).read_text()
if "wrdata step.txt" in text:
    stop = float(next(line.split()[2] for line in text.splitlines() if line.startswith("tran ")))
    vdd, middle = 0.5, 10.5e-9
    delays = {"fall": float(os.environ["FAKE_FALL"]), "rise": float(os.environ["FAKE_RISE"])}
    marks = [middle + delay * share for delay in delays.values() for share in (0.5, 1.0, 1.5)]
    time = np.unique(np.concatenate([np.linspace(0, stop, 2001), [10e-9, 11e-9], [m for m in marks if m < stop]]))
    step = np.interp(time, [0, 10e-9, 11e-9, stop], [0, 0, vdd, vdd])
    fall = np.interp(time, [0, middle + delays["fall"] / 2, middle + 1.5 * delays["fall"]], [vdd, vdd, 0])
    rise = np.interp(time, [0, middle + delays["rise"] / 2, middle + 1.5 * delays["rise"]], [0, 0, vdd])
    np.savetxt("step.txt", np.column_stack([time, step, fall, vdd - step, rise]))
else:
    print(os.environ.get("FAKE_LOG", "").replace("|", "\\n"))
'''


def _fake(tmp_path, monkeypatch, **settings):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE)
    for name, value in settings.items():
        monkeypatch.setenv(f"FAKE_{name.upper()}", str(value))
    return fake_simulator(tmp_path, f'exec "{sys.executable}" "{script}" "$@"')


def _run(tmp_path):
    return Run(Setup("tt", VDD, ("* no models",)), SCHEMATIC, tmp_path / "run")


@pytest.mark.parametrize("tries, complete, stop", [(2, True, 100.0), (1, False, 10.0)])
def test_window_grows_until_both_edges_are_complete(tmp_path, monkeypatch, tries, complete, stop):
    # a fall of 30 s ends at 45 s, so it needs the second window
    ngspice = _fake(tmp_path, monkeypatch, fall=30.0, rise=2e-6)
    edges = bench.step_edges(_inverter(), _run(tmp_path), 2e-15, ngspice, max_tries=tries)
    assert (edges.complete, edges.stop) == (complete, stop)
    assert edges.delay["rise"] == pytest.approx(2e-6, rel=1e-6, abs=0)
    assert (edges.delay["fall"] == pytest.approx(30.0, rel=1e-6, abs=0)) is complete
    assert f"tran {stop / 100:g} {stop:g}" in (tmp_path / "run" / "step" / "deck.spice").read_text().splitlines()


@pytest.mark.parametrize("fall, complete", [(6.75, True), (6.77, False)])
def test_edge_must_settle_inside_the_first_window(tmp_path, monkeypatch, fall, complete):
    # the output comes within 2 % of Vdd of its rail at 1.48 times the delay, 9.99 s and 10.02 s here
    ngspice = _fake(tmp_path, monkeypatch, fall=fall, rise=2e-6)
    assert bench.step_edges(_inverter(), _run(tmp_path), 0.0, ngspice, max_tries=1).complete is complete


def test_thresholds_without_complete_edges_have_no_number(tmp_path, monkeypatch):
    ngspice = _fake(tmp_path, monkeypatch, fall=2e-6, rise=30.0)
    figures = bench.thresholds(_inverter(), _run(tmp_path), ngspice, max_tries=1)
    assert figures == {"v_up_mv": None, "v_down_mv": None, "hysteresis_mv": None}
    assert not (tmp_path / "run" / "tied").exists()


def _static(tmp_path, monkeypatch, **settings):
    ngspice = _fake(tmp_path, monkeypatch, **settings)
    run = Run(Setup("tt", VDD, ("* no models",)), SCHEMATIC, tmp_path / "static")
    return bench.static_figures(_circuit(), _inverter(), _versions()["ours"], run, ngspice)


def test_static_figures_through_the_simulator(tmp_path, monkeypatch):
    static = _static(tmp_path, monkeypatch, log=STATIC_LOG.replace("\n", "|"))
    assert static.leakage == {"high": pytest.approx(1e-12, rel=1e-9, abs=0),
                              "low": pytest.approx(3.5e-12, rel=1e-9, abs=0)}
    assert static.switching_point == pytest.approx(0.29307, rel=1e-12, abs=0)


@pytest.mark.parametrize("settings, error, message", [
    ({"log": "garbled"}, BenchError, "no value for in_high"),
    ({"log": "Error: no such vector tied"}, NgspiceError, "ngspice reported"),
    ({"mode": "fail"}, NgspiceError, "exit status 1"),
])
def test_garbled_static_output_fails(tmp_path, monkeypatch, settings, error, message):
    with pytest.raises(error, match=message):
        _static(tmp_path, monkeypatch, **settings)


def test_on_currents_through_the_simulator(tmp_path, monkeypatch):
    ngspice = _fake(tmp_path, monkeypatch, log=ON_LOG.replace("\n", "|"))
    currents = bench.on_currents(Setup("tt", VDD, ("* no models",)), tmp_path / "on", ngspice=ngspice)
    assert currents == {P: pytest.approx(1.9799765395e-08, rel=1e-12, abs=0),
                        HVT: pytest.approx(1.1022009182e-09, rel=1e-12, abs=0)}


# Report

def _result(version, corner, rise, fall, high=1.25e-12, low=1.28e-12, point=0.293):
    thresholds = {"v_up_mv": 412.2, "v_down_mv": 220.5, "hysteresis_mv": 191.7}
    return bench.Result(version, corner, thresholds, bench.Edges({"rise": rise, "fall": fall}, True, 10.0),
                        bench.Static({"high": high, "low": low}, point))


def _report(results):
    currents = {"tt": {P: 19.8e-9, HVT: 1.1e-9}, "ss": {P: 0.164e-9, HVT: 0.33e-12}}
    return bench.Report(results, currents, {"tt": TT, "ss": SS}, 18.0, 18, 1e-15)


def test_delay_ratios_take_ours_at_the_same_corner():
    versions = _versions()
    report = _report([_result(versions["ours"], TT, 2e-6, 9e-6), _result(versions["hvt"], TT, 300e-6, 18e-6),
                      _result(versions["ours"], SS, 4e-3, 8e-3), _result(versions["hvt"], SS, 28e-3, 4e-3)])
    figures = bench.raw_figures(report)
    assert figures["tt_hvt_rise_delay_over_ours"] == pytest.approx(150, rel=1e-12, abs=0)
    assert figures["tt_hvt_fall_delay_over_ours"] == pytest.approx(2, rel=1e-12, abs=0)
    assert figures["ss_hvt_rise_delay_over_ours"] == pytest.approx(7, rel=1e-12, abs=0)
    assert figures["ss_hvt_fall_delay_over_ours"] == pytest.approx(0.5, rel=1e-12, abs=0)
    assert figures["ss_pfet_01v8_hvt_on_current_na"] == pytest.approx(0.33e-3, rel=1e-12, abs=0)
    assert "tt_ours_rise_delay_over_ours" not in figures


def test_table_prints_missing_figures_as_no_number():
    versions = _versions()
    missing = bench.Result(versions["hvt"], SS, {"v_up_mv": None, "v_down_mv": None, "hysteresis_mv": None},
                           bench.Edges({"rise": None, "fall": 4e-3}, False, 1e4),
                           bench.Static({"high": 1e-15, "low": -0.0}, 0.1375))
    report = _report([_result(versions["ours"], TT, 2.57e-6, 9.03e-6), missing])
    text = bench.format_tables("nelvet__inv_1", report, "python -m benches.device_choice --run-dir x")
    rows = [[word for word in line.split("  ") if word.strip()] for line in text.splitlines()
            if line.startswith(("   tt", "   ss")) and "pfet" in line]
    assert [word.strip() for word in rows[0]] == ["tt, 25 C", "pfet_01v8 (ours)", "412.2", "220.5", "191.7",
                                                  "2.57 us", "9.03 us", "1.25", "1.28", "293.0", "0.586"]
    assert [word.strip() for word in rows[1]] == ["ss, -40 C", "pfet_01v8_hvt, same widths", "no number",
                                                  "no number", "no number", "no number", "4 ms", "0.001",
                                                  "< 0.00025", "137.5", "0.275"]
    assert "``python -m benches.device_choice --run-dir x``" in text
    assert "   tt, 25 C   19.8            1.1                 18" in text
    printed = runs.format_figures(bench.raw_figures(report)).splitlines()
    assert "ss_hvt_rise_delay_s = no number" in printed and "ss_hvt_step_complete = 0" in printed
    assert "tt_ours_step_complete = 1" in printed


@pytest.mark.parametrize("power, text", [(2.49e-16, "< 0.00025"), (-2.49e-16, "< 0.00025"), (2.51e-16, "0.000251")])
def test_leakage_below_the_gmin_floor_prints_as_a_bound(power, text):
    assert bench.leakage_text(power, 1e-15 * VDD * VDD) == text


# Command

def _main(capsys, *argv):
    status = bench.main(list(argv))
    output = capsys.readouterr()
    return status, output.out, output.err


def test_missing_schematic_exits_1(capsys, tmp_path):
    status, out, error = _main(capsys, "--cell", "nelvet__nothing_1", "--run-dir", str(tmp_path))
    assert status == 1 and not out
    assert error.startswith("device_choice: error:") and "no such schematic" in error


def test_configuration_without_ss_exits_1(capsys, tmp_path):
    config = tmp_path / "nelvet.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.5\ntemp = 25\n\n'
                      '[spice]\noptions = "gmin=1e-15"\n')
    status, out, error = _main(capsys, "--run-dir", str(tmp_path / "run"), "--config", str(config))
    assert status == 1 and not out and "has no corner ss" in error


def test_unknown_kit_exits_1(capsys, tmp_path, monkeypatch):
    library = nelvet.ngspice.PDK_LIBRARY
    kit = library.parents[2]
    monkeypatch.setattr(nelvet.ngspice, "PDK_LIBRARY", kit.parent / "nokit" / library.relative_to(kit))
    status, out, error = _main(capsys, "--run-dir", str(tmp_path / "run"))
    assert status == 1 and not out and "nokit" in error and "cannot read the model library" in error


@pytest.mark.parametrize("settings, message", [
    ({"mode": "fail"}, "ngspice failed"),
    ({"log": "garbled"}, "no value for on_0"),
])
def test_failing_or_garbled_simulator_exits_1(capsys, tmp_path, monkeypatch, settings, message):
    fake = _fake(tmp_path, monkeypatch, **settings)
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").symlink_to(fake)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    status, out, error = _main(capsys, "--run-dir", str(tmp_path / "run"))
    assert status == 1 and not out and message in error and error.count("\n") == 1


# ngspice on the SKY130 models

def _direct_currents(folder, corner, scale):
    """Each p device with its source and bulk on ground and gate and drain at -Vdd, and scale hvt fingers."""
    setup = corner_setup(corner, spice_options())
    lines = ["* p device on-current, direct check", *setup.header, f"vgate gate 0 {-corner.vdd:g}"]
    for name, model, fingers in (("p", P, 1), ("hvt", HVT, 1), ("hvt_fingers", HVT, scale)):
        lines += [f"vd_{name} d_{name} gate 0", f"x{name} d_{name} gate 0 0 {model} w=0.42 l=0.15 m={fingers}"]
    lines += [".control", "set numdgt=10", "op", "print i(vd_p) i(vd_hvt) i(vd_hvt_fingers)", ".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "direct.spice").write_text("\n".join(lines))
    log = run_ngspice(folder / "direct.spice", folder)
    return printed_values(log, ["i(vd_p)", "i(vd_hvt)", "i(vd_hvt_fingers)"], "direct check")


@pytest.mark.ngspice
def test_on_current_ratio_against_a_direct_op(tmp_path):
    corner = read_corners()["tt"]
    currents = bench.on_currents(corner_setup(corner, spice_options()), tmp_path / "bench")
    ratio, scale = bench.rebalance(currents)
    direct = _direct_currents(tmp_path / "direct", corner, scale)

    # same bias with every node 0.5 V lower; the current leaves the drain, so the drain source takes it
    assert currents[P] == pytest.approx(direct["i(vd_p)"], rel=1e-4, abs=0)
    assert currents[HVT] == pytest.approx(direct["i(vd_hvt)"], rel=1e-4, abs=0)
    assert ratio == pytest.approx(direct["i(vd_p)"] / direct["i(vd_hvt)"], rel=2e-4, abs=0)
    assert ratio > 2

    # the rounded fingers restore pfet_01v8's current within the rounding
    assert direct["i(vd_hvt_fingers)"] / direct["i(vd_p)"] == pytest.approx(scale / ratio, rel=1e-4, abs=0)
    assert abs(scale / ratio - 1) <= 0.5 / ratio


def _hand_netlist(scale):
    """INV_1 with hvt p devices of scale fingers, by text substitution on the schematic."""
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        if " sky130_fd_pr__pfet_01v8 " in line:
            line = line.replace(" sky130_fd_pr__pfet_01v8 ", f" {HVT} ") + f" m={scale}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def _plain_outputs(folder, setup, scale, levels):
    """Y of INV_1's M1 (hvt, scale fingers) and M2 as a plain inverter, at each input level, in one op."""
    devices = read_schematic(SCHEMATIC).devices
    p, n = devices["XM1"], devices["XM2"]
    lines = ["* plain inverter outputs for a bisection", *setup.header, f"vdd vdd 0 {VDD:g}"]
    for index, level in enumerate(levels):
        lines += [f"va_{index} a_{index} 0 {level:.12g}",
                  f"xp_{index} y_{index} a_{index} vdd vdd {HVT} w={p.width:g} l={p.length:g} m={scale}",
                  f"xn_{index} y_{index} a_{index} 0 0 {n.model} w={n.width:g} l={n.length:g}"]
    names = [f"y_{index}" for index in range(len(levels))]
    lines += [".control", "set numdgt=10", "op", *[f"let {name} = v({name})" for name in names],
              f"print {' '.join(names)}", ".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plain.spice").write_text("\n".join(lines))
    values = printed_values(run_ngspice(folder / "plain.spice", folder), names, "bisection")
    return [values[name] for name in names]


def _bisection(folder, setup, scale, rounds=3, points=9):
    """The bracket of V_M after splitting it into tenths, rounds times: Y is above A below V_M."""
    low, high = 0.0, VDD
    for number in range(rounds):
        levels = [low + (high - low) * step / (points + 1) for step in range(1, points + 1)]
        outputs = _plain_outputs(folder / f"round_{number}", setup, scale, levels)
        low = max([level for level, output in zip(levels, outputs) if output > level], default=low)
        high = min([level for level, output in zip(levels, outputs) if output <= level], default=high)
    return low, high


@pytest.mark.ngspice
def test_switching_point_and_leakage_against_a_second_simulation(tmp_path):
    corner, scale = read_corners()["tt"], 18
    setup = corner_setup(corner, spice_options())
    version = _versions(scale)["hvt_rebalanced"]
    folder = tmp_path / "bench"
    folder.mkdir()
    (folder / "nelvet__inv_1.spice").write_text(bench.version_netlist(_circuit(), version))
    run = Run(setup, folder / "nelvet__inv_1.spice", folder / "static")
    static = bench.static_figures(_circuit(), _inverter(), version, run)

    # V_M within the 0.5 mV bracket that three rounds of op runs leave
    low, high = _bisection(tmp_path / "bisection", setup, scale)
    assert high - low < 0.6e-3
    assert low - 1e-5 <= static.switching_point <= high + 1e-5

    # The cell on its own deck with A low and A high
    hand = tmp_path / "hand"
    hand.mkdir()
    (hand / "cell.spice").write_text(_hand_netlist(scale))
    lines = ["* leakage, second check", *setup.header, f".include {hand / 'cell.spice'}",
             "va_low a_low 0 0", f"va_high a_high 0 {VDD:g}", f"vpwr_low pwr_low 0 {VDD:g}",
             f"vpwr_high pwr_high 0 {VDD:g}", f"vpb_low pb_low 0 {VDD:g}", f"vpb_high pb_high 0 {VDD:g}",
             "xlow a_low 0 0 pb_low pwr_low y_low nelvet__inv_1", "xhigh a_high 0 0 pb_high pwr_high y_high nelvet__inv_1",
             ".control", "set numdgt=10", "op",
             "print i(vpwr_low) i(vpwr_high) i(vpb_low) i(vpb_high) i(va_high) v(y_low) v(y_high)", ".endc", ".end", ""]
    (hand / "hand.spice").write_text("\n".join(lines))
    log = run_ngspice(hand / "hand.spice", hand)
    names = ["i(vpwr_low)", "i(vpwr_high)", "i(vpb_low)", "i(vpb_high)", "i(va_high)", "v(y_low)", "v(y_high)"]
    values = printed_values(log, names, "hand")

    # A low holds Y high. The power is summed here from the supplies and the high input, where the bench
    # takes it from the ground side; at tt the currents dwarf VPB's rounding error. The two levels leak more
    # than 10 % apart, so a swap cannot pass, and the two decks converge to within reltol of each other.
    assert values["v(y_low)"] > 0.98 * VDD and values["v(y_high)"] < 0.02 * VDD
    high = -(values["i(vpwr_low)"] + values["i(vpb_low)"]) * VDD
    low = -(values["i(vpwr_high)"] + values["i(vpb_high)"] + values["i(va_high)"]) * VDD
    assert static.leakage["high"] == pytest.approx(high, rel=2e-3, abs=0)
    assert static.leakage["low"] == pytest.approx(low, rel=2e-3, abs=0)
    assert abs(static.leakage["high"] - static.leakage["low"]) > 0.1 * min(static.leakage.values()) > 0

