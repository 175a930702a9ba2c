import pytest

from benches import floor
from benches import runs
from benches import supply as su
from benches.floor import FloorError, Move
from benches.runs import BenchError
from char import characterise as ch
from char.logic import Logic
from nelvet.cells import read_cell_table
from nelvet.config import ConfigError, option_value, read_corners, spice_options, with_option
from nelvet.liberty import read_liberty
from nelvet.ngspice import corner_setup, printed_values, run_ngspice
from tests.paths import CASES, ROOT

OPTIONS = "gmin=1e-18 method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-17"
EXTRACTED = ROOT / "build" / "extracted"


# Options

def test_floor_values_are_read_from_the_options():
    assert option_value(OPTIONS, "gmin") == 1e-18
    assert option_value(OPTIONS, "abstol") == 1e-17
    assert option_value("ABSTOL = 2e-17 gmin=1e-18", "abstol") == 2e-17


@pytest.mark.parametrize("options, says", [
    ("method=gear reltol=1e-3", "0 times"),
    ("gmin=1e-18 gmin=1e-19", "2 times"),
    ("gmin=small", "cannot read"),
    ("gmin=0", "no positive number"),
    ("gmin=-1e-18", "no positive number"),
    ("gmin=inf", "no positive number"),
])
def test_missing_or_garbled_floor_fails(options, says):
    with pytest.raises(ConfigError, match=says):
        option_value(options, "gmin")


def test_one_floor_is_cut_and_nothing_else():
    assert with_option(OPTIONS, "abstol", 1e-18) == OPTIONS.replace("abstol=1e-17", "abstol=1e-18")
    assert with_option(OPTIONS, "gmin", 1e-19) == OPTIONS.replace("gmin=1e-18", "gmin=1e-19")
    # vabstol is another option
    assert with_option("vabstol=1e-6 abstol=1e-17", "abstol", 1e-18) == "vabstol=1e-6 abstol=1e-18"


def test_study_of_options_without_the_floor_fails(tmp_path):
    config = floor.write_config(ROOT / "signoff" / "nelvet.toml", "method=gear", tmp_path / "c.toml")
    with pytest.raises(FloorError, match="give abstol 0 times"):
        floor.study("abstol", tmp_path / "run", config)


def test_config_copy_changes_only_the_options(tmp_path):
    written = floor.write_config(ROOT / "signoff" / "nelvet.toml", "gmin=1e-19 abstol=1e-17", tmp_path / "c.toml")
    assert spice_options(written) == "gmin=1e-19 abstol=1e-17"
    assert read_corners(written) == read_corners()
    before = (ROOT / "signoff" / "nelvet.toml").read_text().splitlines()
    after = written.read_text().splitlines()
    assert [line for line in before if line not in after] == [f'options = "{spice_options()}"']


@pytest.mark.parametrize("text, says", [
    ('[spice]\ninclude = []\n', "0 options lines"),
    ('[spice]\noptions = "gmin=1e-18"\noptions = "gmin=1e-19"\n', "2 options lines"),
])
def test_config_without_one_options_line_fails(tmp_path, text, says):
    source = tmp_path / "source.toml"
    source.write_text(text)
    with pytest.raises(FloorError, match=says):
        floor.write_config(source, "gmin=1e-19", tmp_path / "c.toml")


def test_options_of_another_table_are_left_alone(tmp_path):
    source = tmp_path / "source.toml"
    source.write_text('[spice]\noptions = "gmin=1e-18"\n[other]\nx = 1\n[spice.more]\noptions = "x"\n')
    floor.write_config(source, "gmin=1e-19", tmp_path / "c.toml")
    assert spice_options(tmp_path / "c.toml") == "gmin=1e-19"
    assert 'options = "x"' in (tmp_path / "c.toml").read_text()


# Moves and their limits

@pytest.mark.parametrize("chosen, finer, holds", [
    (1.0, 1.0099, True),
    (1.0, 1.0101, False),
    (1.0101, 1.0, True),
    (1.0, 0.9899, False),
    (-2.0, -2.019, True),
    (-2.0, -2.021, False),
    (0.0, 0.0, True),
    (0.0, 1e-30, False),
    (None, 1.0, False),
    (1.0, None, False),
])
def test_share_move_is_held_to_one_percent(chosen, finer, holds):
    assert Move("c", "f", chosen, finer, floor.SHARE_LIMIT).holds is holds


@pytest.mark.parametrize("chosen, finer, holds", [
    (384.6, 385.09, True),
    (384.6, 385.11, False),
    (385.11, 384.6, False),
    (184.7, 184.21, True),
])
def test_threshold_move_is_held_to_half_a_millivolt(chosen, finer, holds):
    assert Move("c", "v_up_mv", chosen, finer, floor.THRESHOLD_LIMIT_MV, "mV").holds is holds


def test_share_of_c_dv_moves_by_points():
    # 0.004 to 0.0135 of C dV is 0.0095 C dV, not 240 %
    assert Move("c", "well", 0.004, 0.0135, floor.SHARE_OF_CDV_LIMIT, "C dV").holds
    assert not Move("c", "well", 0.004, 0.0141, floor.SHARE_OF_CDV_LIMIT, "C dV").holds
    assert not Move("c", "well", 0.0141, 0.004, floor.SHARE_OF_CDV_LIMIT, "C dV").holds


def test_swing_moves_by_points_of_vdd():
    # 1.4e-5 % to 1.0e-5 % of Vdd holds; a move of 0.021 % of Vdd does not
    assert Move("c", "high_pct", 1.4e-5, 1.0e-5, floor.SWING_LIMIT_PCT, "% of Vdd").holds
    assert not Move("c", "high_pct", 0.001, 0.022, floor.SWING_LIMIT_PCT, "% of Vdd").holds


def test_worst_move_is_taken_against_its_own_limit_in_either_order():
    threshold = Move("c", "v_up_mv", 400.0, 400.4, floor.THRESHOLD_LIMIT_MV, "mV")  # 0.8 of its limit
    leakage = Move("c", "leakage", 1.0, 1.009, floor.SHARE_LIMIT)  # 0.9 of its limit
    for moves in ([threshold, leakage], [leakage, threshold]):
        assert floor.worst(moves) is leakage
    with pytest.raises(FloorError, match="no figures"):
        floor.worst([])


def test_report_ends_with_the_verdict():
    held = Move("nelvet__inv_1", "leakage", 1.0, 1.005, floor.SHARE_LIMIT)
    moved = Move("nelvet__inv_1", "energy", 1.0, 1.05, floor.SHARE_LIMIT)
    assert floor.report("gmin", OPTIONS, OPTIONS, [held]).splitlines()[-1] == "floor: gmin holds"
    text = floor.report("gmin", OPTIONS, OPTIONS, [held, moved])
    assert text.splitlines()[-1] == "floor: gmin moves"
    assert "moved past their limit: 1" in text
    assert "worst: nelvet__inv_1 energy moved 5 %" in text


def test_bench_without_a_figure_fails():
    with pytest.raises(FloorError, match="gave no v_down_mv"):
        floor.bench_moves("c", {"v_up_mv": 1.0, "v_down_mv": 0.5}, {"v_up_mv": 1.0}, ("v_up_mv", "v_down_mv"),
                          0.5, "mV", "thresholds")


# Liberty

LIBERTY = CASES / "floor_chosen.lib"


def test_every_liberty_figure_is_compared_by_kind():
    moves = floor.compare_liberty(LIBERTY, LIBERTY)
    kinds = {}
    for move in moves:
        kind = move.figure.split(":")[0]
        kinds[kind] = kinds.get(kind, 0) + 1
    # two leakage states and the cell's, three capacitances, two tables of two values of each kind, the
    # max_transition and one table's own load index
    assert kinds == {"liberty leakage": 3, "liberty capacitance": 3, "liberty delay": 4, "liberty transition": 4,
                     "liberty energy": 4, "liberty index": 3}
    assert all(move.moved == 0 for move in moves)


def test_liberty_figure_that_moves_is_named(tmp_path):
    finer = tmp_path / "finer.lib"
    finer.write_text(LIBERTY.read_text().replace("value : 6.0e-05 ;", "value : 6.1e-05 ;"))
    (moved,) = [move for move in floor.compare_liberty(LIBERTY, finer) if not move.holds]
    assert moved.cell == "nelvet__inv_1"
    assert moved.figure.startswith("liberty leakage: leakage_power()#1/value")
    assert moved.moved == pytest.approx(1 / 60)


@pytest.mark.parametrize("change, says", [
    (("cell (nelvet__inv_1)", "cell (nelvet__inv_2)"), "differ in their figures"),
    (('"0.1, 0.2"', '"0.1, 0.2x"'), "is not a number"),
    (("value : 6.0e-05 ;", ""), "differ in their figures"),
])
def test_liberty_that_differs_or_is_garbled_fails(tmp_path, change, says):
    finer = tmp_path / "finer.lib"
    finer.write_text(LIBERTY.read_text().replace(*change))
    with pytest.raises(FloorError, match=says):
        floor.compare_liberty(LIBERTY, finer)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(FloorError, match="cannot read"):
        floor.compare_liberty(LIBERTY, tmp_path / "absent.lib")


def test_unknown_floor_fails(tmp_path):
    with pytest.raises(FloorError, match="unknown floor"):
        floor.study("reltol", tmp_path)
    with pytest.raises(SystemExit):
        floor.main(["--floor", "reltol", "--run-dir", str(tmp_path)])


# At a tenth of the chosen gmin and abstol, in ngspice

def _tenth(name):
    options = spice_options()
    return with_option(options, name, option_value(options, name) / floor.CUT)


def _ss_leakage(cell, options, folder):
    corner = read_corners()["ss"]
    entry = read_cell_table(ch.CELL_TABLE)[cell]
    job = ch.prepare(cell, entry, corner, options, folder, netlist_dir=EXTRACTED)
    states = job.logic.leakage_states()
    _, leakage = ch.simulate(job, [], states)
    return dict(zip((state.vector for state in states), leakage))


@pytest.fixture(scope="module")
def ss_leakage(tmp_path_factory):
    if not (EXTRACTED / "nelvet__stinv_1.spice").is_file():
        pytest.fail(f"{EXTRACTED} has no extracted netlists; run 'make extract' in {ROOT} first")
    found = {}
    for cell in ("nelvet__inv_1", "nelvet__stinv_1"):
        for label, options in (("chosen", spice_options()), ("gmin", _tenth("gmin")), ("abstol", _tenth("abstol"))):
            found[cell, label] = _ss_leakage(cell, options, tmp_path_factory.mktemp(f"{cell}_{label}"))
    return found


@pytest.mark.ngspice
@pytest.mark.parametrize("cut", ["gmin", "abstol"])
@pytest.mark.parametrize("cell", ["nelvet__inv_1", "nelvet__stinv_1"])
def test_ss_leakage_holds_at_a_tenth_of_the_floor(ss_leakage, cell, cut):
    chosen, finer = ss_leakage[cell, "chosen"], ss_leakage[cell, cut]
    for state, watts in chosen.items():
        move = Move(cell, f"leakage {state}", watts, finer[state], floor.SHARE_LIMIT)
        assert move.holds, f"{cell} {state}: {watts:.4g} W moves {move.moved:.2%} at a tenth of {cut}"


def _shifted_supply_power(cell, state, folder):
    """A second simulation: node 0 at VPWR, where VPB's branch current is clean, and the power that VPWR,
    VPB and a high input give."""
    vdd = read_corners()["ss"].vdd
    high = state.vector[0] == 1
    lines = [f"* {cell} leakage with VPWR as node 0", *corner_setup(read_corners()["ss"], spice_options()).header,
             f".include {EXTRACTED / f'{cell}.spice'}",
             "vvpwr vpwr 0 0", "vvpb vpb 0 0", f"vvgnd vgnd 0 {-vdd:g}", f"vvnb vnb 0 {-vdd:g}",
             f"vin_a a 0 {0 if high else -vdd:g}",
             f"xdut a vgnd vnb vpb vpwr y {cell}",
             ".control", "op", "print i(vvpwr) i(vvpb) i(vin_a)", ".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text("\n".join(lines))
    log = run_ngspice(folder / "deck.spice", folder)
    values = printed_values(log, ["i(vvpwr)", "i(vvpb)", "i(vin_a)"], str(folder / "ngspice.log"))
    drawn = -values["i(vvpwr)"] - values["i(vvpb)"] - (values["i(vin_a)"] if high else 0.0)
    return vdd * drawn


def _liberty_leakage(cell):
    """Leakage of each state in the committed ss Liberty, in W, by its when condition."""
    library = read_liberty(ROOT / "lib" / "nelvet__ss_n40C_0v50.lib")
    (group,) = library.find("cell", cell)
    return {leak.attributes["when"].strip('"'): float(leak.attributes["value"]) * 1e-12
            for leak in group.find("leakage_power")}


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", ["nelvet__inv_1", "nelvet__stinv_1"])
def test_ss_liberty_leakage_agrees_with_a_run_whose_node_0_is_vpwr(cell, tmp_path):
    # Stands in for signoff's arcs check of ss leakage, whose sum over every source takes VPB's rounding
    # error with it (signoff/pending)
    logic = Logic(read_cell_table(ch.CELL_TABLE)[cell])
    committed = _liberty_leakage(cell)
    assert len(committed) == len(logic.leakage_states())
    for state in logic.leakage_states():
        second = _shifted_supply_power(cell, state, tmp_path / "".join(map(str, state.vector)))
        assert committed[logic.state_when(state)] == pytest.approx(second, rel=0.02, abs=0), state


# Near the period at which INV_1's ss doubling settles with today's options (45,462 s)
PERIOD_SS = 45460.0


@pytest.fixture(scope="module")
def ss_supply(tmp_path_factory):
    if not (EXTRACTED / "nelvet__inv_1.spice").is_file():
        pytest.fail(f"{EXTRACTED} has no extracted netlists; run 'make extract' in {ROOT} first")
    cell = runs.read_cell("nelvet__inv_1", EXTRACTED / "nelvet__inv_1.spice")
    found = {}
    for label, options in (("chosen", spice_options()), ("gmin", _tenth("gmin")), ("abstol", _tenth("abstol"))):
        folder = tmp_path_factory.mktemp(f"supply_{label}")
        config = floor.write_config(ROOT / "signoff" / "nelvet.toml", options, folder / "config.toml")
        run = runs.local_run("nelvet__inv_1", "ss", folder, config=config)
        run.folder.mkdir(parents=True)
        found[label] = su.figures(su.simulate(cell, run, PERIOD_SS, PERIOD_SS / su.STEPS_PER_PERIOD), 0)
    return found


@pytest.mark.ngspice
@pytest.mark.parametrize("cut", ["gmin", "abstol"])
def test_ss_supply_edges_hold_at_a_tenth_of_the_floor(ss_supply, cut):
    chosen, finer = ss_supply["chosen"], ss_supply[cut]
    for name in floor.SUPPLY_FIGURES:
        move = Move("nelvet__inv_1", name, chosen[name], finer[name], floor.SHARE_LIMIT)
        assert move.holds, f"{name}: {chosen[name]} moves {move.moved:.2%} at a tenth of {cut}"


@pytest.mark.ngspice
def test_ss_supply_charges_balance_at_the_chosen_floor(ss_supply):
    figures = ss_supply["chosen"]
    for name in ("rise_charge_ratio", "fall_charge_ratio"):
        assert figures[name] == pytest.approx(1.0, rel=0.02, abs=0), name
    # the well ties carry next to nothing once VPB is read from KCL, and the rise peak holds INV_1's row
    for name in floor.WELL_FIGURES:
        assert abs(figures[name]) < 0.01, name
    assert 0.95 <= figures["rise_peak_ratio"] <= 1.05


# The command and the supply pair, with the runs stood in for

def test_command_exit_status_follows_the_verdict(tmp_path, monkeypatch, capsys):
    held = Move("nelvet__inv_1", "leakage", 1.0, 1.005, floor.SHARE_LIMIT)
    moved = Move("nelvet__inv_1", "energy", 1.0, 1.05, floor.SHARE_LIMIT)
    for moves, status in (([held], 0), ([held, moved], 2)):
        monkeypatch.setattr(floor, "study", lambda *args, found=moves: (OPTIONS, OPTIONS, found))
        assert floor.main(["--floor", "gmin", "--run-dir", str(tmp_path)]) == status
    assert capsys.readouterr().out.splitlines()[-1] == "floor: gmin moves"

    def broken(*args):
        raise BenchError("ngspice failed on deck.spice with exit status 1")
    monkeypatch.setattr(floor, "study", broken)
    assert floor.main(["--floor", "gmin", "--run-dir", str(tmp_path)]) == 1
    assert "exit status 1" in capsys.readouterr().err


def test_supply_pair_repeats_the_chosen_period_with_the_finer_options(tmp_path, monkeypatch):
    configs = tuple(floor.write_config(ROOT / "signoff" / "nelvet.toml", options, tmp_path / f"{name}.toml")
                    for name, options in (("chosen", spice_options()), ("finer", _tenth("gmin"))))
    chosen = dict.fromkeys(floor.SUPPLY_FIGURES + floor.WELL_FIGURES, 1.0) | {"period_s": 4.0, "doublings": 3}
    simulated = []
    monkeypatch.setattr(su, "measure", lambda cell, run: dict(chosen))
    monkeypatch.setattr(su, "simulate", lambda cell, run, period, step: simulated.append((run, period, step)))
    monkeypatch.setattr(su, "figures", lambda trial, doublings: dict(chosen, rise_charge_ratio=1.02))
    moves = floor.supply_pair("nelvet__inv_1", configs, tmp_path / "run")
    ((run, period, step),) = simulated
    assert period == 4.0 and step == 4.0 / su.STEPS_PER_PERIOD
    assert "gmin=1e-19" in run.setup.header[-2]
    assert [move.figure for move in moves if not move.holds] == ["supply at 4 s: rise_charge_ratio"]

    monkeypatch.setattr(su, "measure", lambda cell, run: dict(chosen, period_s=None))
    with pytest.raises(FloorError, match="found no period"):
        floor.supply_pair("nelvet__inv_1", configs, tmp_path / "run")
