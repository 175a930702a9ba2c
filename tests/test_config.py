import pytest

from nelvet import config
from nelvet.config import ConfigError, spice_options
from tests.paths import CASES


# Simulator options come from the sign-off configuration

def test_options_are_read_from_the_signoff_configuration():
    assert "gmin=1e-18" in spice_options() and "abstol=1e-17" in spice_options()


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(ConfigError):
        spice_options(tmp_path / "absent.toml")


def test_configuration_without_options_fails(tmp_path):
    config = tmp_path / "nelvet.toml"
    config.write_text('kind = "cells"\n[spice]\ninclude = []\n')
    with pytest.raises(ConfigError):
        spice_options(config)


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "nelvet.toml"
    config.write_text("[spice\noptions = 'gmin=1e-15'\n")
    with pytest.raises(ConfigError):
        spice_options(config)


# Mismatch rows

def test_every_samples_row_names_every_corner():
    assert config.sampled_rows_missing_corners() == []


def test_samples_row_without_every_corner_is_rejected():
    problems = config.sampled_rows_missing_corners(CASES / "config_samples_tt_only.toml")
    assert problems == ["v_up_mismatch: samples without corners",
                        "v_down_mismatch: samples at tt, not at sf_n40"]


def test_samples_check_fails_on_a_missing_configuration(tmp_path):
    with pytest.raises(config.ConfigError, match="cannot read"):
        config.sampled_rows_missing_corners(tmp_path / "none.toml")


# Step times of the cells

def test_cell_steps_are_read_in_seconds():
    steps = config.cell_steps()
    assert steps["nelvet__th22_1"] == pytest.approx(120e-3)
    assert "nelvet__tap_1" not in steps


@pytest.mark.parametrize("value", ['"96e6"', "0", "-1", "true"])
def test_cell_step_that_is_no_time_fails(tmp_path, value):
    path = tmp_path / "nelvet.toml"
    path.write_text(f'[[cell]]\nname = "x"\nstep_ns = {value}\n')
    with pytest.raises(ConfigError, match="step_ns"):
        config.cell_steps(path)
