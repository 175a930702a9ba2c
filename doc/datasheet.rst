nelvet datasheet
================

nelvet cells run from 0.5 V to 0.6 V on the 2.38 um ``nelvet7t`` row (``doc/template.rst``).
Every logic cell switches through the Al-Sarawi Schmitt core, so every input has
voltage hysteresis. The signed-off operating points are below. The skewed cold
corners carry no Liberty, but logic and the static benches must hold there too.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature
     - supply
     - Liberty
   * - tt
     - tt
     - 25 C
     - 0.50 V
     - ``lib/nelvet__tt_025C_0v50.lib``
   * - ss
     - ss
     - -40 C
     - 0.50 V
     - ``lib/nelvet__ss_n40C_0v50.lib``
   * - sf_n40
     - sf
     - -40 C
     - 0.50 V
     - none
   * - fs_n40
     - fs
     - -40 C
     - 0.50 V
     - none

Devices
-------

Every n device is ``sky130_fd_pr__nfet_01v8_lvt`` and every p device is
``sky130_fd_pr__pfet_01v8``, all with L = 0.15 um. The smallest n device is 0.42 um
wide, because nfet_01v8_lvt has no model bin below that width, although the rule deck
allows 0.36 um of diffusion under areaid.standardc. Every simulation uses the models
in ``libs.tech/combined/sky130.lib.spice`` and the options of ``[spice]`` in
``signoff/nelvet.toml`` (gmin 1e-15 and gear integration with tight charge control).

INV_1
-----

``nelvet__inv_1`` computes Y = !A through the six-transistor core of Fig. 1(c) of
"Analysis of a Low Power Inverting CMOS Schmitt Trigger Operating in Weak Inversion".
M1 and M2 form the input inverter, M3 and M4 drive the feedback node g from Y, and M5
and M6 connect the inner nodes vmp and vmn to the rails under the control of g. The
output is the core output itself.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - A
     - input
     - data
   * - Y
     - output
     - !A, with hysteresis
   * - VPWR, VGND
     - supply
     - rails
   * - VPB, VNB
     - body
     - nwell and substrate

.. list-table:: INV_1 device sizes (``cells/nelvet__inv_1.spice``)
   :header-rows: 1

   * - device
     - type
     - between
     - gate
     - W (um)
   * - M1
     - p
     - vmp, Y
     - A
     - 0.65
   * - M2
     - n
     - Y, vmn
     - A
     - 0.50
   * - M3
     - p
     - vmp, g
     - Y
     - 0.42
   * - M4
     - n
     - g, vmn
     - Y
     - 0.42
   * - M5
     - p
     - VPWR, vmp
     - g
     - 0.42
   * - M6
     - n
     - vmn, VGND
     - g
     - 0.42

The core (M3 to M6) is kept at the smallest width. M1 and M2 were sized on all four
corners, because the all-minimum cell passes tt and ss but not the skewed cold
corners: there its V_down falls to 45.5 mV at sf -40 C and its V_up rises to 465.5 mV
at fs -40 C. Widening M3 or M4 widens the hysteresis at fs and pushes V_up past the
limit, and widening M5 or M6 gains at most 1 mV of margin. The chosen sizes leave
8.5 mV of margin, at V_up at fs -40 C.

The thresholds below are from DC sweeps of A in 1 mV steps on the schematic, with Y
crossing 0.25 V interpolated, one cell per sweep. V_up is taken with A rising (the
reference's V_HL) and V_down with A falling (V_LH). The limits are at least 50 mV of
hysteresis, and both thresholds inside 50 mV to 450 mV.

.. list-table:: INV_1 thresholds at 0.50 V, schematic
   :header-rows: 1

   * - corner
     - V_up (mV)
     - V_down (mV)
     - V_up - V_down (mV)
   * - tt, 25 C
     - 411.4
     - 220.8
     - 190.7
   * - ss, -40 C
     - 357.3
     - 203.8
     - 153.6
   * - sf, -40 C
     - 219.8
     - 69.5
     - 150.3
   * - fs, -40 C
     - 441.5
     - 349.2
     - 92.3

These figures come from
``python3 benches/core_sweep.py cells/nelvet__inv_1.spice --corners tt ss sf fs --run-dir build/sizing/final``.
A slow triangle on A (0.5 s ramps) at tt gives 411.8 mV and 220.6 mV, within 0.4 mV
of the DC sweeps (the same command with ``--corners tt --method both``), and the
``ngspice`` test in ``tests/test_core_sweep.py`` holds that agreement to 5 mV.
The same rows on the extracted layout wait for the hysteresis bench.

Speed
~~~~~

The core starts every output edge through a diode-connected M5 or M6, so INV_1 is
slow, and the cold corners are slower still by three orders of magnitude. Every time
axis at a corner is therefore set from a step response measured there. The table
gives INV_1 unloaded, on its extracted layout, with 1 ns input edges. Delay runs from
the input's 50% point to Y crossing 0.25 V, and the transition from 10% to 90% of
the swing.

.. list-table:: INV_1 step response, unloaded, extracted
   :header-rows: 1

   * - corner
     - Y rise delay
     - Y rise transition
     - Y fall delay
     - Y fall transition
   * - tt
     - 2.62 us
     - 4.8 us
     - 9.61 us
     - 7.84 us
   * - ss
     - 7.55 ms
     - 9.24 ms
     - 14.3 ms
     - 14.8 ms
   * - sf_n40
     - 6.43 ms
     - 1.29 ms
     - 67.5 us
     - 367 us
   * - fs_n40
     - 10.1 us
     - 55.1 us
     - 630 us
     - 150 us

These come from
``python3 char/step_probe.py nelvet__inv_1 --corners tt ss sf_n40 fs_n40 --run-dir build/probe/inv_1``.
At sf_n40 the falling edge drops quickly to about 0.35 V and then creeps down before
it snaps to ground, so its transition is longer than its delay. The slowest edge at
the corners without Liberty, Y rising at sf_n40, sets the ``step_ns`` of INV_1 in
``signoff/nelvet.toml`` to ten times its delay (65 ms).

Timing and power
~~~~~~~~~~~~~~~~

The Liberty tables come from ``make lib`` (``char/characterise.py``) on the extracted
netlist. Each corner has its own slew index, because a grid that suits tt would never
let the cell switch at ss. The probe gives the step response at 1 fF and 50 fF, and
the index runs in six geometric steps from a twentieth of the fastest unloaded output
transition to the slowest output transition at 50 fF. The load index is the same at
both corners, and 50 fF is the stated max_capacitance. Delays are measured from the
input's 50% point to the output's, and transitions between 20% and 80% of the swing,
with a straight input ramp.

.. list-table:: INV_1 index grids
   :header-rows: 1

   * - corner
     - probe, fastest edge at 1 fF
     - probe, slowest edge at 50 fF
     - slew index
     - load index (fF)
   * - tt
     - 5.71 us
     - 44.2 us
     - 0.286, 0.783, 2.15, 5.88, 16.1, 44.2 us
     - 1, 2, 5, 10, 20, 50
   * - ss
     - 10.6 ms
     - 77.8 ms
     - 0.531, 1.44, 3.9, 10.6, 28.7, 77.8 ms
     - 1, 2, 5, 10, 20, 50

.. list-table:: INV_1 at 5 fF and the fastest slew of each grid (0.286 us at tt, 0.531 ms at ss)
   :header-rows: 1

   * - corner
     - Y rise delay
     - Y rise transition
     - Y fall delay
     - Y fall transition
     - rise and fall energy
   * - tt
     - 6.23 us
     - 6.75 us
     - 19.0 us
     - 6.31 us
     - 0.472 fJ, 0.301 fJ
   * - ss
     - 11.9 ms
     - 10.1 ms
     - 27.4 ms
     - 14.1 ms
     - 0.464 fJ, 0.237 fJ

The input capacitance of A is 1.43 fF at tt and 1.33 fF at ss. Leakage is 1.25 pW with
A low and 1.29 pW with A high at tt, and about 0.53 fW at ss. The rise energy leaves out
the load's own C Vdd^2, which the supply gives on the rising edge. The Verilog model's
specify delays are the tt tables' middle entries (5.88 us slew, 10 fF), 12.6 us rising
and 29.8 us falling.

Layout
~~~~~~

The layout is six sites wide, 2.76 um by 2.38 um, or 6.57 um2, against 3.75 um2 for
the kit's sky130_fd_sc_hd__inv_1. The extra area holds four more devices and a
diffusion break. M3 and M4 sit on their own strip, and the two vm nodes are joined on
met1 tracks 1 and 5, so tracks 2 to 4 stay free over the cell. A is on li1 at column 4,
track 3, and Y at column 2, track 4.

TAP
---

``nelvet__tap_1`` is one site wide and ties the nwell to VPWR and the substrate to
VGND. Its ports VPB and VNB are the same nets as VPWR and VGND. Logic cells have no
taps of their own, so the block flow places TAP to keep every cell within 15 um of a
tap of each well. Its Liberty entry gives its area and power pins only. In place of
logic and arcs, ``benches/cells_without_logic.py`` holds the static current of each of
its four supply ports to within 1 pA and their total power below 1 pW at every corner,
and its extracted netlist (one 0.30 fF capacitor between VPWR and VGND) gives 0 for
each.

Build
-----

``make check`` prints the time of each stage. The times below are from ``.ci/run`` on
a clean clone of the commit that added the characteriser's one-thread start-up file,
held to two cores with ``taskset -c 0,1``. The characterisation stage probes and
characterises INV_1 at tt and ss, two ngspice processes at once, in 87 s of wall time.
Run alone the same way, ``python -m char.characterise --corners tt ss`` took 70 s of wall time and
109 s of CPU.

.. list-table::
   :header-rows: 1

   * - stage
     - time (s)
     - budget (s)
   * - environment
     - 32
     - 120
   * - layout, LEF
     - 23
     - 180 (with extraction)
   * - extraction
     - 3
     -
   * - characterisation
     - 87
     - 600
   * - pytest
     - 121
     - 240
   * - signoff run
     - 20
     - 1,320
   * - whole run
     - 286
     - 2,700
