import subprocess

from tests.paths import ROOT


def _make(*arguments):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


def test_cell_targets_need_a_cell():
    for target in ("cell-layout", "cell"):
        result = _make(target)
        assert result.returncode != 0
        assert "needs CELL=<cell name>" in result.stdout + result.stderr


def test_cell_layout_remakes_one_cell_and_drops_its_netlist():
    result = _make("-n", "cell-layout", "CELL=nelvet__stinv_1")
    assert result.returncode == 0, result.stderr
    assert ("rm -f build/gds/nelvet__stinv_1.gds build/lef/nelvet__stinv_1.lef "
            "build/extracted/nelvet__stinv_1.spice") in result.stdout
    assert "build/gds/nelvet__stinv_1.gds build/lef/nelvet__stinv_1.lef" in result.stdout
    assert "signoff extract" not in result.stdout


def test_cell_adds_the_extraction_of_that_cell_alone():
    result = _make("-n", "cell", "CELL=nelvet__stinv_1")
    assert result.returncode == 0, result.stderr
    assert "signoff extract signoff/nelvet.toml nelvet__stinv_1" in result.stdout
