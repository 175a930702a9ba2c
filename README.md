# nelvet

nelvet is an open standard-cell library for clockless null-convention logic (NCL) on SKY130, built to run from 0.5 V to 0.6 V. Its row is 2.38 um high (seven 0.34 um tracks) on a site of its own, `nelvet7t`. Every logic cell switches through the six-transistor inverting Schmitt trigger by Al-Sarawi, so each gate has voltage hysteresis as well as the logic hysteresis of NCL threshold gates. The trigger's weak-inversion thresholds follow the closed forms of "Analysis of a Low Power Inverting CMOS Schmitt Trigger Operating in Weak Inversion" (Section II). The library so far holds INV_1 (the compact Schmitt inverter), STINV_1 (the Schmitt inverter with wide feedback), the threshold gates TH22_1 (the C-element) and TH23W2_1 (set on A + BC), TAP and FILL1. The routed block in `block/` places and routes them with OpenROAD. Everything still to be built is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | sets up `.venv` from `requirements.txt`, builds every view into `build/` (GDS, LEF, extracted netlists, Liberty, Verilog) and the routed block, which needs OpenROAD-flow-scripts |
| `make lib` | characterises every cell at the corners that carry Liberty, `CORES` ngspice processes at once (default 2) |
| `make check` | the test command: runs `make`, pytest and `signoff run signoff/nelvet.toml`, then prints `signoff/pending` |
| `make block` | assembles the OpenROAD-flow-scripts platform in `build/platform/nelvet/` (`make platform`) and places and routes the block into `build/block/`, with its figures in `build/block/figures.txt` |
| `make block-picture` | redraws the datasheet's picture of the routed block, `doc/block/nelvet_block.png` |
| `make views` | copies the built LEF, Liberty and Verilog into the committed `lef/`, `lib/` and `verilog/` |
| `make cell CELL=<cell>` | remakes one cell's GDS, LEF and extracted netlist; `make cell-layout` stops before the extraction, for a planted layout fault that the extraction would refuse |

The Python tools are run as modules from the repository root, for example
`.venv/bin/python -m char.step_probe nelvet__inv_1 --corners tt --run-dir build/probe --load 1f 50f`.
Code that several tools share (the cell table and schematic readers, the sign-off configuration reader, the
ngspice runner and the Liberty reader) is in the package `nelvet/`.

CI runs `.ci/run`, which installs what the machine image lacks, checks the tools below and calls `make check` with an empty HOME. It prints the time of each stage.

## Tools

The build needs these from the machine: ngspice with its shared library (libngspice), Magic, Netgen, KLayout, OpenROAD and OpenSTA, OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), Yosys, Icarus Verilog, GNU make, Python 3.11 or newer, the SKY130 PDK under `PDK_ROOT` (sky130A), and `signoff`. `signoff` is the project's sign-off command. It runs DRC, abutment, LVS, extraction, LEF, logic, Liberty, arcs, the specification rows and the faults, and its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`.

The Python packages are pinned in `requirements.txt` and come from PyPI.

## Layout generation

Each cell has a generator, `layout/<cell>.py`, that reads the device sizes from the cell's schematic in `cells/`. A schematic gives fingers with `m` (for example `w=0.78 l=0.15 m=10`), and the generator draws one gate per finger. The generators use laygo2 for the design database and for the row's routing grid (li1 columns at 0.46 um and met1 tracks at 0.34 um), on which every pin is placed and checked. laygo2 ships no SKY130 transistor templates, and its GDS export goes through gdspy, which we do not install, so the transistors, contacts and row background are drawn as laygo2 rectangles by our own helpers (`layout/draw.py`) and the GDS is written with gdstk. LEF is written by Magic's `lef write` from that GDS (`layout/lef.tcl`). The threshold gates are drawn from hand plans instead (`layout/plan_th22_1.py`, `layout/plan_th23w2_1.py`) on shared group code (`layout/gate_groups.py`): each plan lists the columns, the gate of every finger, the pads and the track of every net, and the code draws it and checks it against the schematic and the spacing rules. A plan is tied to the finger counts of its schematic, so a new sizing needs a new plan. Over the input groups every met1 track is taken, so a few stack nodes (h0, h1, h2, s1) and part of vmp in TH22_1 run on met2 inside the cell, under OBS in the LEF. The plans leave every input pin room on met1 for the router's contact and a way out to the router's own layers (design review L24).

## Routed block

`block/nelvet_block.v` is a mapped netlist of our cells, written directly rather than synthesised, and `block/README.md` gives its ports, function and handshake. `make block` builds an OpenROAD-flow-scripts platform in `build/platform/nelvet/` from our own files in `block/platform/` (flow settings, tap and power grid scripts), the track file written from the row template (`layout/platform_tracks.py`), the cells as now built (one merged LEF, the tt Liberty and the GDS) and, from `$FLOW_HOME/platforms/sky130hd`, the kit's technology LEF, RC settings and KLayout layer map. It then runs the flow on `block/config.mk` in `build/block/work/` and copies `6_final.odb`, `6_final.gds` and `6_final.v` to `build/block/`, where signoff's `routed` check reads them. The platform takes any mapped netlist of our cells, because the library has no buffer or tie cell for synthesis yet. For the block itself, from the repository's root:

    make platform
    mkdir -p build/flow && make -C build/flow -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/block/config.mk \
        PLATFORM_DIR=$PWD/build/platform/nelvet

The flow writes its logs, reports and results under the folder it runs in (`build/flow/` here). On 7625792 this gave the same `6_final.v` and the same figures as `make block`.

The netlist is not synthesised, and nothing in it may be buffered, resized or removed, because the gates hold their state through their own feedback. Every instance and signal net is dont_touch from the power grid on (`block/dont_touch.tcl`). The library has no buffer yet, and the flow's resizer and clock tree steps stop at once without one, so `block/as_written.tcl` replaces the repair steps with a check that no net breaks its slew or capacitance limit, and `block/no_clock.tcl` replaces clock tree synthesis with a message. Taps are placed at the kit's latch-up distance and FILL1 closes every gap in the rows. A detailed route that leaves a violation stops the build (`nelvet/route_report.py`), and so does a pin of the routed database on no net, supply pins included (`nelvet/block_figures.py`, which writes the figures in `build/block/figures.txt`).

`benches/block_netlist.py` compares the routed netlist with the written one, and `benches/handshake.py` runs the routed netlist in Icarus Verilog with the cells' models through every input value under the four-phase handshake, against the written netlist evaluated gate by gate and against the block's function (`block/function.toml`).

## Characterisation

`char/characterise.py` writes `build/lib/nelvet__tt_025C_0v50.lib` and `build/lib/nelvet__ss_n40C_0v50.lib` from the extracted netlists that signoff simulates. For each cell and corner it first probes the step response at 1 fF and 50 fF (`char/step_probe.py`), because the Schmitt core's edges take microseconds at tt and milliseconds at ss. The slew index runs from a twentieth of the fastest unloaded output edge to the slowest output edge at 50 fF, and the load index from 1 fF to 50 fF, the stated max_capacitance. One ngspice process per cell and corner then runs every arc, side state, slew and load in its `.control` block, with the largest time step at a twentieth of the expected edge, followed by one operating point per input state for leakage. A threshold gate reaches the state before an arc by moving one input at a time, and each move is held for 40 expected edges before the next one, because the stack nodes that a move shares charge with keep the core's nodes moving for tens of edges. Delays use the 50% points and slews the 20% and 80% points with a straight input ramp, as signoff does, and the Verilog models take their specify delays from the tt Liberty.

## Benches

signoff runs the benches in `benches/` at every corner on the extracted netlists, with the corner, models and netlist in its `SIGNOFF_` variables, and holds their printed figures to the `[[spec]]` rows of `signoff/nelvet.toml`. Each bench also runs on its own, for example
`.venv/bin/python -m benches.hysteresis --cell nelvet__inv_1 --run-dir build/hysteresis --corner ss`,
and `--seed N` gives one mismatch sample as signoff numbers them. Every time axis comes from the cell's own step response at the corner:

- `hysteresis.py` ramps the inputs up and down over 16,000 step delays, one cell per simulation, and prints V_up, V_down and their difference. A threshold gate is also swept one input at a time outside the mismatch samples.
- `swing.py` walks through every static and hold state and prints the greatest distance of the output from its rail, in % of Vdd.
- `supply.py` puts 1 pF on the output and a triangle on the tied inputs, doubles the period until both VPWR peaks move by less than 2%, and prints the peaks and the charge of each rail over each edge.
- `ncl.py` runs a threshold gate through every DATA/NULL sequence: from NULL, every set of inputs is raised in every order and lowered again in every order, one input at a time (52 sequences and 271 steps for TH23W2_1). The netlist runs in ngspice's shared library, which lets the bench start each step as soon as Y and the core's nodes (yb, g, vmp, vmn) have stopped moving, with ten times the tied step response as the bound, and Y is compared after each step with the cell's Verilog model run in Icarus Verilog on the same steps. It prints the number of disagreements, of steps that reached the bound, and the first disagreement.
- `kit_comparison.py` runs a library cell (`--cell`, INV_1 by default), the kit's cell of the nearest function (read from `PDK_ROOT` at run time) and a plain static cell with the same input devices on one deck for the datasheet. An inverter is set beside sky130_fd_sc_hd__inv_1 and a two-device inverter of its M1 and M2. A threshold gate is set beside the kit cell that sets on the same inputs (sky130_fd_sc_hd__maj3_1 with C tied to X for TH22, sky130_fd_sc_hd__a21o_1 wired as A + BC for TH23W2) and beside its own schematic without the Schmitt core, which is the usual static NCL gate. Its rise and fall are the slowest arcs of its Liberty when the corner's library holds the cell, and the table's note names them.
- `floor.py` cuts gmin or abstol of `[spice] options` tenfold and compares every Liberty figure at ss, the supply bench's figures at ss at the period found with today's options, the thresholds at every corner and the swing at ss, for example `.venv/bin/python -m benches.floor --floor gmin --run-dir build/floor/gmin`. It chose today's gmin and abstol.
- `device_choice.py` runs a cell's schematic core three ways at tt and ss for the datasheet: as drawn, with every pfet_01v8 replaced by pfet_01v8_hvt, and with the hvt devices given the fingers that restore the tt on-current. It prints V_up, V_down, the step delays at 2 fF, leakage and the switching point of M1 and M2 alone, for example `.venv/bin/python -m benches.device_choice --run-dir build/device_choice`.

The characteriser and the supply bench take VPB's current from KCL, as what the cell draws from every other source and the load, because ngspice's own branch current of VPB carries a rounding error from the models' body resistors that is as large as a cell's leakage at ss. The tools include the kit section's model files directly (`nelvet.ngspice.model_lines`), which loads in about 0.5 s, where a `.lib` line on `sky130.lib.spice` takes 8 to 10 s because ngspice reads every section.

## Folders

| folder | contents |
|---|---|
| `cells/` | the cell table `cells.toml` and one schematic per cell |
| `layout/` | the row template, drawing helpers and one generator per cell |
| `char/` | step-response probe, characteriser, Liberty writer and the Verilog model writer |
| `nelvet/` | readers, the ngspice runner and the binding to ngspice's shared library (`ngshared.py`), shared by `layout/`, `char/` and `benches/` |
| `block/` | the routed block's netlist, function, flow configuration and platform files |
| `benches/` | bench programs: `hysteresis.py`, `swing.py` and `supply.py` for every logic cell, `ncl.py` for the threshold gates, `cells_without_logic.py` for TAP and FILL1, `block_netlist.py` and `handshake.py` for the routed block, `kit_comparison.py` and `device_choice.py` for the datasheet, `floor.py` for the simulator options and `core_sweep.py` for sizing |
| `lef/`, `lib/`, `verilog/` | committed views, copied from `build/` by `make views` |
| `signoff/` | `nelvet.toml` and the pending list |
| `doc/` | template, datasheet, the design review table and the floor study's reports (`doc/floor/`) |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
