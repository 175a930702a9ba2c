import pytest

from nelvet.config import ConfigError, spice_options


# Simulator options come from the sign-off configuration

def test_options_are_read_from_the_signoff_configuration():
    assert "gmin=1e-15" in spice_options()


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
