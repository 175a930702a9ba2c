# nelvet

nelvet is an open standard-cell library for clockless null-convention logic (NCL) on SKY130, built to run from 0.5 V to 0.6 V. Its row is 2.38 um high (seven 0.34 um tracks) on a site of its own, `nelvet7t`. Every logic cell switches through the six-transistor inverting Schmitt trigger by Al-Sarawi, so each gate has voltage hysteresis as well as the logic hysteresis of NCL threshold gates. The trigger's weak-inversion thresholds follow the closed forms of "Analysis of a Low Power Inverting CMOS Schmitt Trigger Operating in Weak Inversion" (Section II). The library so far holds INV_1 (the compact Schmitt inverter) and TAP. Everything still to be built is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | sets up `.venv` from `requirements.txt` and builds every view into `build/` (GDS, LEF, extracted netlists, Liberty, Verilog) |
| `make lib` | characterises every cell at the corners that carry Liberty, `CORES` ngspice processes at once (default 2) |
| `make check` | the test command: runs `make`, pytest and `signoff run signoff/nelvet.toml`, then prints `signoff/pending` |
| `make views` | copies the built LEF, Liberty and Verilog into the committed `lef/`, `lib/` and `verilog/` |

The Python tools are run as modules from the repository root, for example
`.venv/bin/python -m char.step_probe nelvet__inv_1 --corners tt --run-dir build/probe --load 1f 50f`.
Code that several tools share (the cell table and schematic readers, the sign-off configuration reader, the
ngspice runner and the Liberty reader) is in the package `nelvet/`.

CI runs `.ci/run`, which installs what the machine image lacks, checks the tools below and calls `make check` with an empty HOME. It prints the time of each stage.

## Tools

The build needs these from the machine: ngspice, Magic, Netgen, KLayout, OpenROAD and OpenSTA, Yosys, Icarus Verilog, GNU make, Python 3.11 or newer, the SKY130 PDK under `PDK_ROOT` (sky130A), and `signoff`. `signoff` is the project's sign-off command. It runs DRC, abutment, LVS, extraction, LEF, logic, Liberty, arcs, the specification rows and the faults, and its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`.

The Python packages are pinned in `requirements.txt` and come from PyPI.

## Layout generation

Each cell has a generator, `layout/<cell>.py`, that reads the device sizes from the cell's schematic in `cells/`. The generators use laygo2 for the design database and for the row's routing grid (li1 columns at 0.46 um and met1 tracks at 0.34 um), on which every pin is placed and checked. laygo2 ships no SKY130 transistor templates, and its GDS export goes through gdspy, which we do not install, so the transistors, contacts and row background are drawn as laygo2 rectangles by our own helpers (`layout/draw.py`) and the GDS is written with gdstk. LEF is written by Magic's `lef write` from that GDS (`layout/lef.tcl`).

## Characterisation

`char/characterise.py` writes `build/lib/nelvet__tt_025C_0v50.lib` and `build/lib/nelvet__ss_n40C_0v50.lib` from the extracted netlists that signoff simulates. For each cell and corner it first probes the step response at 1 fF and 50 fF (`char/step_probe.py`), because the Schmitt core's edges take microseconds at tt and milliseconds at ss. The slew index runs from a twentieth of the fastest unloaded output edge to the slowest output edge at 50 fF, and the load index from 1 fF to 50 fF, the stated max_capacitance. One ngspice process per cell and corner then runs every arc, side state, slew and load in its `.control` block, with the largest time step at a hundredth of the expected edge, followed by one operating point per input state for leakage. Delays use the 50% points and slews the 20% and 80% points with a straight input ramp, as signoff does, and the Verilog models take their specify delays from the tt Liberty.

## Folders

| folder | contents |
|---|---|
| `cells/` | the cell table `cells.toml` and one schematic per cell |
| `layout/` | the row template, drawing helpers and one generator per cell |
| `char/` | step-response probe, characteriser, Liberty writer and the Verilog model writer |
| `nelvet/` | readers and the ngspice runner shared by `layout/`, `char/` and `benches/` |
| `benches/` | bench programs; `core_sweep.py` sizes the Schmitt core, `cells_without_logic.py` holds TAP |
| `lef/`, `lib/`, `verilog/` | committed views, copied from `build/` by `make views` |
| `signoff/` | `nelvet.toml` and the pending list |
| `doc/` | template, datasheet and the design review table |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
