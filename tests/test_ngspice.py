import pytest

from nelvet.ngspice import NgspiceError, check_log, parse_table, read_table, run_ngspice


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


def test_ngspice_failure_raises(tmp_path):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: could not find include file cell.spice'\nexit 1\n")
    fake.chmod(0o755)
    deck = tmp_path / "deck.spice"
    deck.write_text("* deck\n.end\n")
    with pytest.raises(NgspiceError, match="exit status 1"):
        run_ngspice(deck, tmp_path, ngspice=str(fake))


def test_every_run_is_held_to_one_thread(tmp_path):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\ncat .spiceinit\n")
    fake.chmod(0o755)
    deck = tmp_path / "deck.spice"
    deck.write_text("* deck\n.end\n")
    log = run_ngspice(deck, tmp_path, ngspice=str(fake))
    assert log.strip() == "set num_threads=1"
