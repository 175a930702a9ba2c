"""A stand-in simulator and a run without models, for the bench tests."""

from benches.runs import Run
from nelvet.ngspice import Setup
from tests.paths import ROOT

VDD = 0.5
NETLIST = ROOT / "build" / "extracted" / "nelvet__inv_1.spice"


def fake_simulator(folder, script):
    path = folder / "fake_ngspice"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    return str(path)


def fake_run(tmp_path):
    return Run(Setup("tt", VDD, ("* no models",)), NETLIST, tmp_path / "run")
