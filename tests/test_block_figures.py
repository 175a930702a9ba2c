import os
import re
import shutil

import pytest

from nelvet import block_figures
from nelvet.block_figures import FiguresError, read_listing, read_routing
from nelvet.cells import read_cell_table
from nelvet.netlist import read_netlist
from tests.paths import CASES, CELLS, ROOT

FIXTURES = ROOT / "tests" / "fixtures"
LISTING = FIXTURES / "block_listing.txt"
ROUTE_END = FIXTURES / "block_route_end.txt"
CELL_TYPES = FIXTURES / "block_cell_types.txt"
WRITTEN = ROOT / "block" / "nelvet_block.v"
BUILT_ODB = ROOT / "build" / "block" / "6_final.odb"
CELL_TABLE = read_cell_table(CELLS / "cells.toml")


def _figures(listing_text=None, route_text=None, route_violations=0):
    listing = read_listing(listing_text or LISTING.read_text(), "listing")
    routing = read_routing(route_text or ROUTE_END.read_text(), "route")
    return {name: value for name, value, unit in block_figures.figures(listing, CELL_TABLE, routing, route_violations)}


def _summary(total, met1, vias, violations=0):
    return (f"[INFO DRT-0199]   Number of violations = {violations}.\n"
            f"Total wire length = {total} um.\n"
            "Total wire length on LAYER li1 = 0 um.\n"
            f"Total wire length on LAYER met1 = {met1} um.\n"
            "Total wire length on LAYER met2 = 10 um.\n"
            "Total wire length on LAYER met3 = 0 um.\n"
            "Total wire length on LAYER met4 = 0 um.\n"
            "Total wire length on LAYER met5 = 0 um.\n"
            f"Total number of vias = {vias}.\n")


def _work(tmp_path, route_text=None, report_text=""):
    work = tmp_path / "work"
    log = work / block_figures.ROUTE_LOG
    report = work / block_figures.ROUTE_REPORT
    log.parent.mkdir(parents=True)
    report.parent.mkdir(parents=True)
    log.write_text(ROUTE_END.read_text() if route_text is None else route_text)
    report.write_text(report_text)
    return work


def _fake_openroad(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "openroad"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def _odb(tmp_path):
    path = tmp_path / "6_final.odb"
    path.write_text("stand-in")
    return path


# Listing

def test_listing_gives_boxes_and_instances():
    listing = read_listing(LISTING.read_text(), "listing")
    assert listing.dbu == 1000
    assert listing.die == (0, 0, 60260, 23800)
    assert listing.core == (2300, 2380, 57960, 21420)
    assert len(listing.instances) == 35
    assert listing.instances[0] == block_figures.Instance("u_ack", "nelvet__inv_1", (10120, 14280, 12880, 16660))


def test_counts_by_group_and_master():
    figures = _figures()
    assert (figures["instances_total"], figures["instances_logic"], figures["instances_tap"],
            figures["instances_filler"]) == (35, 9, 20, 6)
    assert figures["instances_nelvet__th22_1"] == 5
    assert figures["instances_nelvet__th23w2_1"] == 2
    assert figures["instances_nelvet__stinv_1"] == figures["instances_nelvet__inv_1"] == 1


def test_logic_area_matches_sites_of_the_written_netlist():
    masters = [instance.cell for instance in read_netlist(WRITTEN).instances.values()]
    assert len(masters) == 9
    by_hand = sum(CELL_TABLE[master]["sites"] for master in masters) * 0.46 * 2.38
    assert _figures()["area_logic"] == pytest.approx(by_hand, abs=1e-6)


def test_die_core_and_utilisation_by_hand():
    figures = _figures()
    assert figures["die_area"] == pytest.approx(60.26 * 23.80)
    assert figures["core_area"] == pytest.approx(55.66 * 19.04)
    assert figures["area_tap"] == pytest.approx(20 * 0.46 * 2.38)
    logic = 267 * 0.46 * 2.38
    assert figures["utilisation_logic"] == pytest.approx(100 * logic / (55.66 * 19.04))
    assert figures["utilisation_logic_and_taps"] == pytest.approx(100 * (logic + 20 * 0.46 * 2.38) / (55.66 * 19.04))


def test_areas_match_the_flow_report():
    types = {re.split(r"\s{2,}", line.strip())[0]: float(line.split()[-1])
             for line in CELL_TYPES.read_text().splitlines()[1:]}
    figures = _figures()
    assert figures["area_logic"] == pytest.approx(types["Inverter"] + types["Multi-Input combinational cell"], abs=0.01)
    assert figures["area_tap"] == pytest.approx(types["Tap cell"], abs=0.01)
    assert figures["core_area"] == pytest.approx(types["Total"], abs=0.01)

    design = re.search(r"^Design area (\d+) um\^2 (\d+)% utilization\.$", ROUTE_END.read_text(), re.M)
    assert figures["area_logic"] + figures["area_tap"] == pytest.approx(int(design.group(1)), abs=0.5)
    assert figures["utilisation_logic_and_taps"] == pytest.approx(int(design.group(2)), abs=0.5)


@pytest.mark.parametrize("old, new", [
    ("instance u_ack nelvet__inv_1 10120", "instance u_ack nelvet__inv_1 x10120"),
    ("instance u_ack nelvet__inv_1 10120 14280 12880 16660", "instance u_ack nelvet__inv_1 10120 14280 12880"),
    ("instance u_ack nelvet__inv_1 10120 14280 12880", "instance u_ack nelvet__inv_1 10120 14280 10119"),
    ("dbu 1000", "dbu 1000\ndie 0 0 1 1"),
    ("dbu 1000\n", ""),
    ("core 2300 2380 57960 21420\n", ""),
    ("dbu 1000", "dbu 0"),
    ("dbu 1000", "dbu 1000\n"),
    ("dbu 1000", "dbu 1000\n[WARNING ODB-0000] something"),
    ("nelvet_block_figures end\n", ""),
    ("nelvet_block_figures begin\n", ""),
])
def test_garbled_listing_fails(old, new):
    text = LISTING.read_text()
    assert old in text
    with pytest.raises(FiguresError):
        read_listing(text.replace(old, new, 1), "listing")


def test_listing_without_instances_fails():
    text = "\n".join(line for line in LISTING.read_text().splitlines() if not line.startswith("instance "))
    with pytest.raises(FiguresError, match="no instances"):
        read_listing(text, "listing")


def test_zero_width_box_is_read():
    text = LISTING.read_text().replace("nelvet__inv_1 10120 14280 12880", "nelvet__inv_1 10120 14280 10120")
    assert read_listing(text, "listing").instances[0].box == (10120, 14280, 10120, 16660)


def test_master_outside_the_cell_table_fails():
    text = LISTING.read_text().replace("u_ack nelvet__inv_1", "u_ack sky130_fd_sc_hd__inv_1")
    with pytest.raises(FiguresError, match="not in the cell table"):
        _figures(listing_text=text)


def test_core_without_area_fails():
    text = LISTING.read_text().replace("core 2300 2380 57960 21420", "core 2300 2380 2300 21420")
    with pytest.raises(FiguresError, match="no area"):
        _figures(listing_text=text)


# Route log

def test_route_log_gives_the_final_summary():
    routing = read_routing(ROUTE_END.read_text(), "route")
    assert routing.layers == {"li1": 0, "met1": 165, "met2": 107, "met3": 30, "met4": 0, "met5": 0}
    assert routing.total == 303
    assert routing.vias == 80
    assert routing.violations == 0


def test_route_figures_agree_with_the_log_totals():
    text = ROUTE_END.read_text()
    routing = read_routing(text, "route")
    # each length is rounded on its own, so the layers may miss the total by up to 1 um each
    assert abs(sum(routing.layers.values()) - routing.total) <= len(routing.layers)
    last = text[text.rindex("Up-via summary"):]
    counts = re.findall(r"^\s+(?:li1|met\d)\s+(\d+)$", last[:last.index("\n\n\n")], re.M)
    assert sum(int(count) for count in counts) == routing.vias


@pytest.mark.parametrize("first, last", [(400, 300), (300, 400)])
def test_last_summary_wins(first, last):
    text = (_summary(first, first - 10, first // 10, first // 100) + "[INFO DRT-0198] Complete detail routing.\n"
            + _summary(last, last - 10, last // 10, last // 100))
    routing = read_routing(text, "route")
    assert (routing.total, routing.layers["met1"], routing.vias, routing.violations) == \
        (last, last - 10, last // 10, last // 100)


def test_log_without_violation_count_fails():
    text = "[INFO DRT-0198] Complete detail routing.\n" + _summary(300, 290, 30).split("\n", 1)[1]
    with pytest.raises(FiguresError, match="Number of violations"):
        read_routing(text, "route")


def test_summary_before_the_end_of_routing_fails():
    text = "[INFO DRT-0198] Complete detail routing.\n" + _summary(300, 290, 30)
    assert read_routing(text, "route").total == 300
    with pytest.raises(FiguresError, match="does not follow"):
        read_routing(_summary(300, 290, 30) + "[INFO DRT-0198] Complete detail routing.\n", "route")


@pytest.mark.parametrize("layer", block_figures.LAYERS)
def test_missing_layer_fails(layer):
    text = ROUTE_END.read_text()
    line = f"Total wire length on LAYER {layer} = "
    start = text.rindex(line)
    with pytest.raises(FiguresError, match=layer):
        read_routing(text[:start] + text[text.index("\n", start) + 1:], "route")


@pytest.mark.parametrize("old, new", [
    ("Total wire length on LAYER met1 = 165 um.", "Total wire length on LAYER met1 = lots um."),
    ("Total number of vias = 80.", "Total number of vias = 80"),
    ("Total wire length on LAYER met1 = 165 um.", "Total wire length on LAYER met1 = 165 um.\nrouting note"),
    ("Total wire length on LAYER met1 = 165 um.", "Total wire length on LAYER met1 = 165 um.\n"
                                                  "Total wire length on LAYER met1 = 1 um."),
    ("Total wire length on LAYER met5 = 0 um.", "Total wire length on LAYER met5 = 0 um.\n"
                                                "Total wire length on LAYER met6 = 0 um."),
    ("Total number of vias = 80.", ""),
    ("Total wire length = 303 um.", "Total wire length = 303um."),
    ("Number of violations = 0.", "Number of violations = none."),
])
def test_garbled_last_summary_fails(old, new):
    text = ROUTE_END.read_text()
    start = text.rindex(old)
    with pytest.raises(FiguresError):
        read_routing(text[:start] + new + text[start + len(old):], "route")


def test_log_without_summary_fails():
    with pytest.raises(FiguresError, match="no 'Total wire length'"):
        read_routing("[INFO DRT-0198] Complete detail routing.\n", "route")


# Whole report

def test_report_lines_and_order(tmp_path):
    text = block_figures.gather(_odb(tmp_path), _work(tmp_path), listing_text=LISTING.read_text())
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by nelvet/block_figures.py from ")
    assert "5_2_route.log" in lines[0] and "5_route_drc.rpt" in lines[0]
    assert lines[1:4] == ["die_area 1434.19 um2", "core_area 1059.77 um2", "instances_total 35 instances"]
    assert "utilisation_logic 27.58 percent" in lines
    assert "utilisation_logic_and_taps 29.65 percent" in lines
    assert "wire_length_met1 165 um" in lines
    assert lines[-2:] == ["vias 80 vias", "route_violations 0 violations"]
    assert all(len(line.split()) == 3 for line in lines[1:])


def _ends_with_violations(count):
    text = ROUTE_END.read_text()
    last = text.rindex("Number of violations = 0.")
    return text[:last] + f"Number of violations = {count}." + text[last + len("Number of violations = 0."):]


def test_route_violations_are_counted(tmp_path):
    work = _work(tmp_path, _ends_with_violations(2), (CASES / "route_drc_two_violations.rpt").read_text())
    text = block_figures.gather(_odb(tmp_path), work, listing_text=LISTING.read_text())
    assert "route_violations 2 violations" in text.splitlines()


@pytest.mark.parametrize("in_log", [1, 3, 0])
def test_report_from_another_run_fails(tmp_path, in_log):
    work = _work(tmp_path, _ends_with_violations(in_log), (CASES / "route_drc_two_violations.rpt").read_text())
    with pytest.raises(FiguresError, match="not from the same run"):
        block_figures.gather(_odb(tmp_path), work, listing_text=LISTING.read_text())


def test_command_runs_openroad_and_writes_the_report(tmp_path, monkeypatch, capsys):
    _fake_openroad(tmp_path, monkeypatch, f"cat {LISTING}")
    out = tmp_path / "figures" / "figures.txt"
    assert block_figures.main(["--odb", str(_odb(tmp_path)), "--work", str(_work(tmp_path)), "--out", str(out)]) == 0
    assert out.read_text() == capsys.readouterr().out
    assert "instances_logic 9 instances" in out.read_text()


@pytest.mark.parametrize("case, message", [
    ("no odb", "no such database"),
    ("no route log", "cannot read the route log"),
    ("no route report", "cannot read the route report"),
    ("garbled route report", "cannot read 'Number of violations = 0'"),
    ("openroad fails", "openroad failed"),
    ("no openroad", "openroad is not on PATH"),
    ("unreadable listing", "not there exactly once"),
])
def test_command_fails(tmp_path, monkeypatch, capsys, case, message):
    odb = _odb(tmp_path)
    work = _work(tmp_path)
    script = {"openroad fails": "echo '[ERROR ORD-0007] gone'; exit 1", "unreadable listing": "echo OpenROAD"}
    if case != "no openroad":
        _fake_openroad(tmp_path, monkeypatch, script.get(case, f"cat {LISTING}"))
    else:
        monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    if case == "no odb":
        odb.unlink()
    elif case == "no route log":
        (work / block_figures.ROUTE_LOG).unlink()
    elif case == "no route report":
        (work / block_figures.ROUTE_REPORT).unlink()
    elif case == "garbled route report":
        (work / block_figures.ROUTE_REPORT).write_text("Number of violations = 0\n")
    out = tmp_path / "figures.txt"
    assert block_figures.main(["--odb", str(odb), "--work", str(work), "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_openroad_lists_the_built_block(tmp_path):
    # Fails until the block flow has written build/block/6_final.odb
    assert shutil.which("openroad"), "openroad is not on PATH"
    assert BUILT_ODB.is_file(), f"{BUILT_ODB} is missing; the block flow has not written it"
    listing = read_listing(block_figures.run_openroad(BUILT_ODB, tmp_path), str(BUILT_ODB))
    logic = sorted(instance.master for instance in listing.instances if "class" not in CELL_TABLE[instance.master])
    assert logic == sorted(instance.cell for instance in read_netlist(WRITTEN).instances.values())
    for instance in listing.instances:
        x0, y0, x1, y1 = instance.box
        assert x1 - x0 == CELL_TABLE[instance.master]["sites"] * 460, instance
        assert y1 - y0 == 2380, instance


def test_open_pin_is_listed_and_fails():
    text = LISTING.read_text()
    line = next(line for line in text.splitlines() if line.startswith("instance ") and "nelvet__fill1" in line)
    name = line.split()[1]
    listing = read_listing(text.replace(line, f"{line}\nopen {name} VPWR", 1), "listing")
    assert listing.open_pins == (f"{name}/VPWR",)
    with pytest.raises(FiguresError, match=f"1 pins are on no net, among them {name}/VPWR"):
        block_figures.figures(listing, CELL_TABLE, read_routing(ROUTE_END.read_text(), "log"), 0)


def test_open_pin_must_follow_its_instance():
    text = LISTING.read_text()
    with pytest.raises(FiguresError, match="cannot read"):
        read_listing(text.replace("dbu 1000", "dbu 1000\nopen u_ack A", 1), "listing")
