import dataclasses
import re

import pytest

from layout import gate_groups as gg
from layout import plan_th22_1, plan_th23w2_1
from layout import template as tp
from nelvet.cells import read_cell_table
from tests.paths import CASES, CELLS

PLANS = {"nelvet__th22_1": plan_th22_1.PLAN, "nelvet__th23w2_1": plan_th23w2_1.PLAN}


def _schematic(name):
    return CELLS / f"{name}.spice"


def _changed(plan, **changes):
    return dataclasses.replace(plan, **changes)


@pytest.mark.parametrize("name", sorted(PLANS))
def test_plan_width_is_the_cell_tables(name):
    assert PLANS[name].sites == read_cell_table(CELLS / "cells.toml")[name]["sites"]


@pytest.mark.parametrize("name", sorted(PLANS))
def test_plans_draw_with_pins_on_the_grid(tmp_path, name):
    cell = gg.build(PLANS[name], _schematic(name))
    path = tmp_path / f"{name}.gds"
    cell.write_gds(path)
    assert path.stat().st_size > 0
    assert cell.width == PLANS[name].sites * tp.SITE_WIDTH
    for column, track in PLANS[name].pins.values():
        x, y = tp.pin_center(gg.column_x(PLANS[name], column) // tp.LI_PITCH, track)
        tp.check_pin_center(x, y)


def test_missing_finger_is_refused(tmp_path):
    # TH22_1's schematic with one finger more of XS1 than the plan places
    text = _schematic("nelvet__th22_1").read_text()
    path = tmp_path / "nelvet__th22_1.spice"
    path.write_text(re.sub(r"^(XS1 .*) m=5$", r"\1 m=6", text, flags=re.MULTILINE))
    with pytest.raises(gg.PlanError, match="XS1 has 6 fingers, the plan places 5"):
        gg.build(PLANS["nelvet__th22_1"], path)


def test_device_on_another_gate_is_refused(tmp_path):
    text = _schematic("nelvet__th22_1").read_text()
    path = tmp_path / "nelvet__th22_1.spice"
    path.write_text(text.replace("XH1A h1 A vmn", "XH1A h1 B vmn"))
    with pytest.raises(gg.PlanError, match="XH1A is the n device on B"):
        gg.build(PLANS["nelvet__th22_1"], path)


def test_route_on_a_sixth_track_is_refused():
    plan = PLANS["nelvet__th22_1"]
    routes = dict(plan.routes, vmn=plan.routes["vmn"].replace("m1 1 ", "m1 6 "))
    with pytest.raises(gg.PlanError, match="track 6 is not one of tracks 1 to 5"):
        gg.build(_changed(plan, routes=routes), _schematic("nelvet__th22_1"))


def test_overlapping_met1_of_two_nets_is_refused():
    # g on track 1 under vmn
    plan = PLANS["nelvet__th22_1"]
    routes = dict(plan.routes, g=plan.routes["g"].replace("m1 2 ", "m1 1 "))
    with pytest.raises(gg.PlanError, match="closer than|reaches met1"):
        gg.build(_changed(plan, routes=routes), _schematic("nelvet__th22_1"))


def test_pin_off_its_net_is_refused():
    plan = PLANS["nelvet__th22_1"]
    pins = dict(plan.pins, A=plan.pins["B"])
    with pytest.raises(gg.PlanError):
        gg.build(_changed(plan, pins=pins), _schematic("nelvet__th22_1"))


def test_wrong_port_list_is_refused():
    plan = PLANS["nelvet__th22_1"]
    with pytest.raises(gg.PlanError, match="ports"):
        gg.build(_changed(plan, ports=plan.ports[:-1]), _schematic("nelvet__th22_1"))


def test_garbled_route_is_refused():
    with pytest.raises((gg.PlanError, KeyError, ValueError)):
        gg.wires_from("m3 1 3-9")
