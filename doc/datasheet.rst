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
of the corner's section of ``libs.tech/combined/sky130.lib.spice`` (its own files,
included directly), the kit's ngspice start-up settings in ``libs.tech/ngspice/spinit``,
which also decide how each mismatch sample is drawn, and the options of ``[spice]`` in
``signoff/nelvet.toml``: gear integration with tight charge control, gmin 1e-18 S and
abstol 1e-17 A.

``[spice] init`` adds one start-up command, ``optran 1 1 1 1e-3 1 0``. When Newton's
method, gmin stepping and source stepping all fail to find an operating point, ngspice
falls back to a pseudo-transient, which by default stops after 10 us. The extracted
threshold gates need that fallback at the skewed cold corners, where their stack nodes
leak only a few aA, and after 10 us their cores were still between states (TH23W2_1
came up with Y at 0.12 V with every input low). Run to 1 s, the pseudo-transient
settles them. A circuit that converges by the first three methods never reaches it.

Simulator floors
~~~~~~~~~~~~~~~~

At ss -40 C a cell's own currents are tiny. INV_1 leaks 0.11 fA with A low, while gmin
1e-15 S carries 0.5 fA across every junction at 0.5 V, so with that gmin the ss leakage in
Liberty was mostly the simulator's, and over the supply bench's windows of hundreds of
seconds the gmin current carried more charge than the 1 pF load (``doc/design_review.rst``,
L7 and L10). Each floor is now the largest value at which a tenth of it moves no figure
at ss by more than 1% and no threshold by more than 0.5 mV. ``benches/floor.py`` judges
that for one floor at a time. It characterises every cell at ss with both options and
compares every Liberty number of every cell (leakage of each state, pin capacitance,
delays, transitions, energies, the index grids and max_transition), runs the supply bench at ss and repeats its last triangle at the period it
found with the finer option, and runs the hysteresis bench at every corner and the swing
bench at ss, 631 figures in all. The well ties' share of C dV is held to 0.01 C dV, and the
swing at ss (about 1e-5 % of Vdd, far below ngspice's voltage tolerance) to 1% of its
2% limit, because a share of a figure that small says nothing.

.. list-table:: Floor study at 0.50 V (``python -m benches.floor --floor gmin --run-dir build/floor/gmin``, and likewise for abstol)
   :header-rows: 1

   * - options
     - cut to
     - figures past their limit
     - largest move against its limit
   * - gmin 1e-18, abstol 1e-17
     - gmin 1e-19
     - 0 of 631
     - INV_1 rise energy at ss, 0.77%
   * - gmin 1e-18, abstol 1e-17
     - abstol 1e-18
     - 0 of 631
     - STINV_1 V_up at tt, 0.40 mV
   * - gmin 1e-17, abstol 1e-17
     - gmin 1e-18
     - 12 of 631
     - INV_1 leakage with A low at ss, 7.1%
   * - gmin 1e-18, abstol 1e-16
     - abstol 1e-17
     - 1 of 631
     - INV_1 rise energy at ss, 1.1%

The last two rows ran on copies of the configuration with those options (``--config``).
The reports of these four runs are in ``doc/floor/``. A lower abstol costs time and
convergence. Characterising both cells at ss on one core (``python -m char.characterise
--corners ss --cores 1`` on copies of the configuration) took 58 to 62 s with abstol 1e-17
against 52 to 56 s with 1e-15. With abstol 1e-19, STINV_1's step probe at ss stopped with
"timestep too small" at every gmin tried, and so did abstol 1e-18 with gmin 1e-19.

Two measurements had to change before a floor could be judged. The kit's transistors
have body resistor networks (rbodymod 1, 50 ohm each), and ngspice solves VPB's branch
current as a difference of terms of their conductance times Vdd, so it carries a
rounding error of about 0.03 fA in INV_1 and 1.2 fA in STINV_1, as large as the leakage.
With it, STINV_1's leakage with A high came out negative. The characteriser, the supply
bench, the device-choice bench and the kit comparison therefore take VPB's current from
KCL, as what the load takes less what the cell draws from every other source, with the
load behind a 0 V source of its own (``nelvet.ngspice.balance``). VNB sits at 0 V, where
the same terms vanish. A second simulation whose node 0 is VPWR, where VPB's current is
clean, gives the ss leakage of Liberty within 2% for every state of both cells
(``tests/test_floor.py``). The supply bench also took the steepest dV/dt of Y from the
secant between samples, and halving the time step moved STINV_1's rising peak ratio at
ss from 1.016 to 1.039 that way. It now takes C dV/dt from the load's own current at each
time point, which moved by 0.006% under the same halving.

Device choice
~~~~~~~~~~~~~

The high-threshold pfet_01v8_hvt leaks less than pfet_01v8, but it is too weak for the
core at 0.50 V. ``benches/device_choice.py`` runs INV_1's schematic core three ways at
tt and ss: as drawn, with every pfet_01v8 replaced by pfet_01v8_hvt at the same widths,
and with hvt devices given 18 times the fingers, which restores the p on-current at tt.
The figures below are from
``python -m benches.device_choice --run-dir build/device_choice`` (15 s).

.. table:: On-current of one p device, W 0.42 um, L 0.15 um, with \|VGS\| and \|VDS\| at Vdd (0.50 V)

   =========  ==============  ==================  =====
   corner     pfet_01v8 (nA)  pfet_01v8_hvt (nA)  ratio
   =========  ==============  ==================  =====
   tt, 25 C   19.8            1.102               17.96
   ss, -40 C  0.1641          0.0003287           499.2
   =========  ==============  ==================  =====

.. table:: nelvet__inv_1 schematic core with each p device model at 0.50 V, 2 fF on Y for the delays (``python -m benches.device_choice --run-dir build/device_choice``)

   =========  ===================================  =========  ===========  ===============  ============  ============  ====================  ===================  ==================  =========
   corner     p devices                            V_up (mV)  V_down (mV)  hysteresis (mV)  Y rise delay  Y fall delay  leakage, Y high (pW)  leakage, Y low (pW)  V_M of M1, M2 (mV)  V_M / Vdd
   =========  ===================================  =========  ===========  ===============  ============  ============  ====================  ===================  ==================  =========
   tt, 25 C   pfet_01v8 (ours)                     412.2      220.3        191.9            2.57 us       9.03 us       1.26                  1.3                  293.1               0.586
   tt, 25 C   pfet_01v8_hvt, same widths           243.6      62.1         181.4            369 us        18.6 us       0.0734                0.101                181.5               0.363
   tt, 25 C   pfet_01v8_hvt, 18 times the fingers  312.8      119.2        193.6            114 us        67 us         0.14                  0.216                232.4               0.465
   ss, -40 C  pfet_01v8 (ours)                     358.6      203.2        155.4            4.05 ms       8.28 ms       0.0101                0.0102               278.9               0.558
   ss, -40 C  pfet_01v8_hvt, same widths           136.5      132.6        3.9              28.6 ms       12.7 ms       0.01                  0.01                 136.4               0.273
   ss, -40 C  pfet_01v8_hvt, 18 times the fingers  436.7      254.1        182.6            3.8 ms        6.06 ms       0.095                 0.095                253.9               0.508
   =========  ===================================  =========  ===========  ===============  ============  ============  ====================  ===================  ==================  =========

Three figures decide for pfet_01v8:

- Speed of the pull-up. One hvt device carries 18 times less current than pfet_01v8
  at tt and 499 times less at ss. At the same widths the rising edge at 2 fF takes 369
  us instead of 2.57 us at tt, 143 times longer. Even with 18 times the fingers it
  takes 114 us, 44 times longer, because the large p devices load Y and vmp.
- Switching point. The hvt pull-up moves the switching point of M1 and M2 alone from
  0.59 Vdd to 0.36 Vdd at tt, and from 0.56 Vdd to 0.27 Vdd at ss. In the core this
  puts V_down at 62 mV at tt, 12 mV above its limit, before any skewed corner.
- Hysteresis at ss. At the same widths the hvt core keeps 3.9 mV of hysteresis at ss,
  against 155.4 mV for ours, so it no longer has the Schmitt action that every cell
  relies on. The 18-finger version gets it back, but its V_up at ss is 437 mV, 13 mV
  under its limit, and its p devices take 18 times the area.

The hvt core leaks 17 times less at tt (0.073 pW against 1.26 pW with Y high). At ss
ours and the hvt core at the same widths both leak 0.010 pW and the 18-finger core
0.095 pW, and that comes from the netlists rather than the devices. A schematic gives its
junctions no area, and BSIM4 then takes a saturation current of 1e-14 A for each, so
every reverse-biased junction leaks 10 fA, where the same p junction with the extracted
INV_1's areas leaks less than 0.1 fA (``tests/test_ngspice.py``). The leakage is
the power of every source, with VPB's current from KCL (Devices). These are schematic runs. At
ss the extracted INV_1 has thresholds 27 mV higher (V_up) and 19 mV lower (V_down)
than its schematic, because the drain junctions that the layout adds leak as much as
the core's subthreshold currents near its thresholds (``doc/design_review.rst``, L9).
All three versions are run the same way, without junction areas.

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
8.5 mV of margin, at V_up at fs -40 C. These sizing runs were DC sweeps of the
schematic with ``benches/core_sweep.py``, made before the tools took the kit's ngspice
start-up settings. Under those settings ngspice's DC sweep no longer starts each point
from the last, so the bistable core jumps between its states, and the sweep's
agreement test with a slow triangle is now a listed miss in ``tests/test_core_sweep.py``.
The nominal figures of the extracted cell below come from slow transient ramps instead.

Thresholds and swing
~~~~~~~~~~~~~~~~~~~~

``benches/hysteresis.py`` ramps A up and back down, one cell per simulation, and takes
each threshold where Y crosses 0.25 V. V_up is taken with A rising (the reference's
V_HL) and V_down with A falling (V_LH). Each ramp lasts 16,000 times the slower step
delay of the cell at the corner, so the input moves by 0.03 mV while the output
completes an edge. ``benches/swing.py`` walks through every static state and gives
the greatest distance of Y from its rail. The limits are at least 50 mV of
hysteresis, both thresholds inside 50 mV to 450 mV, and the swing within 2% of
each rail. Both benches ran on the extracted netlist under
``signoff run signoff/nelvet.toml`` in ``.ci/run`` on a clean clone of commit 62a2e3c
(``build/signoff/nelvet/spec/values.csv``).

.. list-table:: INV_1 thresholds and swing at 0.50 V, extracted
   :header-rows: 1

   * - corner
     - V_up (mV)
     - V_down (mV)
     - V_up - V_down (mV)
     - Y from VGND (% of Vdd)
     - Y from VPWR (% of Vdd)
   * - tt, 25 C
     - 412.3
     - 220.3
     - 192.0
     - 0.00193
     - 0.00590
   * - ss, -40 C
     - 385.5
     - 184.1
     - 201.5
     - 0.0000196
     - 0.0000140
   * - sf, -40 C
     - 220.8
     - 65.9
     - 154.8
     - 0.00197
     - 0.00441
   * - fs, -40 C
     - 442.5
     - 349.0
     - 93.5
     - 0.0320
     - 0.0634

Each row comes from one corner of the run, and a single corner can also be run on its
own, for example ``python -m benches.hysteresis --cell nelvet__inv_1 --run-dir build/hysteresis --corner sf_n40``.
At tt the thresholds lie within 0.7 mV of a second ramp, thirteen times slower, whose
crossings ngspice's own measure takes. Halving the ramp rate moves them by 0.35 mV or
less at tt and ss (``tests/test_hysteresis.py``).

Mismatch
~~~~~~~~

The thresholds are held in each of 30 fixed-seed samples of the kit's mismatch
models at every corner, because the devices are small and in weak inversion. The
samples come from the same bench in the same run (``SIGNOFF_SEED`` 1 to 30).

.. list-table:: INV_1 over 30 mismatch samples at 0.50 V, extracted
   :header-rows: 1

   * - corner
     - V_up (mV)
     - V_down (mV)
     - V_up - V_down (mV)
   * - tt, 25 C
     - 377.3 to 439.7
     - 176.0 to 252.3
     - 169.8 to 214.6
   * - ss, -40 C
     - 352.1 to 421.9
     - 137.4 to 218.7
     - 176.1 to 234.0
   * - sf, -40 C
     - 180.0 to 256.3
     - 13.3 to 106.3
     - 107.1 to 195.3
   * - fs, -40 C
     - 380.9 to 476.5
     - 305.2 to 381.8
     - 38.1 to 131.7

Seven samples put V_up above 450 mV at fs -40 C, seven put V_down below 50 mV at sf
-40 C, and one leaves 38 mV of hysteresis at fs -40 C, although every nominal figure
passes. The three mismatch rows therefore stay on ``signoff/pending``. A gate with
V_down near 13 mV can stay set when its driver only swings to within 2% of VGND.

The spread does not come from one device. A 10 mV offset in the gate voltage of M1 to
M4 moves V_up at fs by about 0.5 mV each, so M3 and M4 carry half the mismatch, and the
30-sample spread is about 20 mV (one sigma). The skewed corners also move the
thresholds further for narrow devices, because the kit's models scale the corner shift
of each device with 1/W. A sizing study tried the widths below, each at four corners
with 30 samples. The study used DC sweeps without the kit's start-up settings (P, its
own mismatch draws) or a slow triangle with them (S, the draws that signoff and the
benches take), on the schematic or on a generator variant that draws fingers. Least
spare is the smallest distance to any limit over the 120 samples, negative where a
limit is broken.

.. list-table:: INV_1 sizing study under mismatch, M1/M2/M3/M4/M5/M6 in um
   :header-rows: 1

   * - widths
     - netlist
     - least spare (mV)
   * - 0.65/0.50/0.42/0.42/0.42/0.42 (today)
     - extracted
     - -27.5 (P), -35.7 (S)
   * - 0.78/0.53/0.42/0.42/0.78/0.53 (widest single fingers of the template)
     - schematic
     - -12.7 (P), -11.3 (S)
   * - 0.71/0.53/0.42/0.42/0.63/0.53 (widest that the pad row allows)
     - extracted
     - -21.5 (P)
   * - 1.30/1.00/0.42/0.42/0.84/0.84, single devices
     - schematic
     - -4.1 (P), +0.9 (S, sf and fs only)
   * - 1.30/1.00/0.42/0.42/0.84/0.84, two fingers each of M1, M2, M5, M6
     - extracted
     - -18.5 (P)
   * - two fingers of 0.78/0.53/0.42/0.42/0.78/0.53 on every device
     - schematic
     - -5.5 (P), -0.5 (S)
   * - four fingers of the same on every device
     - schematic
     - +1.5 (P), -5.5 (S)
   * - six fingers of the same on every device
     - schematic
     - +3.5 (P), +6.5 (S)

Fingers do not move the nominal thresholds, because each finger keeps the corner shift
of its own narrow width, and they narrow the spread only as the square root of their
number. The first sizing that holds every sample needs six fingers of every device,
about 22 sites against today's 6, with a new pad row. We keep today's INV_1 and leave
the rows open until the template or the device rules change. Wider single devices
(a taller diffusion zone, or p devices turned along the row) and longer channels are
the levers left, and both need a change of the plan.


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
     - 7.62 ms
     - 9.33 ms
     - 14.4 ms
     - 15.2 ms
   * - sf_n40
     - 6.47 ms
     - 1.28 ms
     - 67.6 us
     - 368 us
   * - fs_n40
     - 10.1 us
     - 55.1 us
     - 630 us
     - 150 us

These come from
``python -m char.step_probe nelvet__inv_1 --corners tt ss sf_n40 fs_n40 --run-dir build/probe/inv_1``.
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

The figures of this section come from the Liberty of the CI run of 62a2e3c. Since then
the largest time step of each transient went from a hundredth to a twentieth of the
expected edge (``doc/design_review.rst``, L23), which moved INV_1's delays and slews by
at most 1.3% and STINV_1's by at most 0.85% (committed Liberty against that run's).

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
     - 11.1 ms
     - 78.5 ms
     - 0.555, 1.49, 4.02, 10.8, 29.2, 78.5 ms
     - 1, 2, 5, 10, 20, 50

.. list-table:: INV_1 at 5 fF and the fastest slew of each grid (0.286 us at tt, 0.555 ms at ss)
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
     - 12.3 ms
     - 10.6 ms
     - 27.7 ms
     - 14.5 ms
     - 0.465 fJ, 0.238 fJ

The input capacitance of A is 1.43 fF at tt and 1.33 fF at ss. Leakage is 1.25 pW with
A low and 1.29 pW with A high at tt, and 0.054 fW and 0.076 fW at ss, where gmin 1e-15
had made it 0.53 fW in both states. The rise energy leaves out
the load's own C Vdd^2, which the supply gives on the rising edge. The Verilog model's
specify delays are the tt tables' middle entries (5.88 us slew, 10 fF), 12.6 us rising
and 29.8 us falling.

Supply current
~~~~~~~~~~~~~~

``benches/supply.py`` follows Section IV of the reference: 1 pF on Y and a slow
triangle on A, with the current of each supply recorded. Each output edge is taken
over the window from 2% to 98% of the swing. The triangle must be slow enough that A
hardly moves while Y switches, so its period starts at 50 step delays with 1 pF and
doubles until both VPWR peaks move by less than 2%. A faster triangle gives larger
peaks, because it drives the input past the threshold during the edge. The charges
are integrated in Python over the samples that ngspice writes. The charge that VPWR
gives less the charge that VGND takes must equal 1 pF times the change of Y within
2%, with its sign, and the rising peak must lie within 5% of 1 pF times the steepest
slope of Y, which the bench takes from the load's own current at each time point
(Devices). The falling edge's VPWR charge is given without a bound. Its window
starts on the slow droop before the snap and so adds up the crowbar current near
V_up, which grows with the period.

.. list-table:: INV_1 supply edges with 1 pF at 0.50 V, extracted
   :header-rows: 1

   * - corner
     - period
     - VPWR peak, Y rising
     - VPWR peak, Y falling
     - charge / C dV, Y rising
     - charge / C dV, Y falling
     - peak / C max dV/dt, Y rising
     - VPWR charge, Y falling
   * - tt, 25 C
     - 17.9 s (8 doublings)
     - 548 pA
     - 52.8 pA
     - 0.997
     - 0.996
     - 1.021
     - 12.4 C dV
   * - ss, -40 C
     - 45,462 s (9 doublings)
     - 2.43 pA
     - 26.3 fA
     - 0.996
     - 0.996
     - 1.003
     - 10.3 C dV

These are from the same CI run, and both charge rows now pass at ss. With gmin 1e-15
they read -0.077 and -0.078 there, because over the 800 s windows the simulator's gmin
across the drain junctions carried more than C dV through VPB and VNB (``doc/design_review.rst``,
L7). The bench prints that share as ``rise_well_charge_ratio`` and
``fall_well_charge_ratio``, 0.0013 and -0.0009 now against 1.12 and 1.04 then.

Comparison with the kit
~~~~~~~~~~~~~~~~~~~~~~~

The table sets INV_1 beside the kit's sky130_fd_sc_hd__inv_1 at the same 0.50 V, and
beside a plain inverter made of INV_1's M1 and M2 alone, which shows what the core
costs. The kit's netlist is read from ``PDK_ROOT`` at run time. All three run on one
deck for each corner, with 1 ns input edges. The charge is that drawn from VPWR over
one cycle of A, less VPWR's standing current over the same time, and the leakage is the
power of every source at the operating point with A at each rail, with VPB's current
from KCL as in Liberty.

.. table:: INV_1, sky130_fd_sc_hd__inv_1 and plain_inv_1 at 0.50 V, 1 ns input edges (``python -m benches.kit_comparison --cell nelvet__inv_1 --run-dir build/kit_comparison``)

   =========  =========================  ====  ============  ============  ===========  ==============  ===================  ====================  ==========
   corner     cell                       load  Y fall delay  Y rise delay  charge (fC)  charge / C Vdd  leakage, A low (pW)  leakage, A high (pW)  area (um2)
   =========  =========================  ====  ============  ============  ===========  ==============  ===================  ====================  ==========
   tt, 25 C   nelvet__inv_1 (extracted)  2 fF  13.8 us       4.14 us       2.64                         1.25                 1.29                  6.57
   tt, 25 C   nelvet__inv_1 (extracted)  1 pF  1.4 ms        628 us        510          1.020           1.25                 1.29                  6.57
   tt, 25 C   sky130_fd_sc_hd__inv_1     2 fF  63.1 ns       502 ns        1.44                         0.0172               0.00557               3.75
   tt, 25 C   sky130_fd_sc_hd__inv_1     1 pF  20.7 us       166 us        501          1.001           0.0172               0.00557               3.75
   tt, 25 C   plain_inv_1 (M1, M2 only)  2 fF  13.7 ns       23.2 ns       1.31                         0.139                3.64                  not drawn
   tt, 25 C   plain_inv_1 (M1, M2 only)  1 pF  4.86 us       8.35 us       501          1.001           0.139                3.64                  not drawn
   ss, -40 C  nelvet__inv_1 (extracted)  2 fF  20.7 ms       8.81 ms       2.65                         5.41e-05             7.65e-05              6.57
   ss, -40 C  nelvet__inv_1 (extracted)  1 pF  1.79 s        625 ms        501          1.002           5.41e-05             7.65e-05              6.57
   ss, -40 C  sky130_fd_sc_hd__inv_1     2 fF  2.65 us       1.6 ms        1.38                         0.00501              0.005                 3.75
   ss, -40 C  sky130_fd_sc_hd__inv_1     1 pF  889 us        535 ms        487          0.974           0.00501              0.005                 3.75
   ss, -40 C  plain_inv_1 (M1, M2 only)  2 fF  1 us          2.25 us       1.28                         0.00503              0.00528               not drawn
   ss, -40 C  plain_inv_1 (M1, M2 only)  1 pF  378 us        848 us        501          1.001           0.00503              0.00528               not drawn
   =========  =========================  ====  ============  ============  ===========  ==============  ===================  ====================  ==========

The table comes from ``python -m benches.kit_comparison --cell nelvet__inv_1 --run-dir build/kit_comparison``
(18 s). The core costs INV_1 a factor of about 1,000 on the falling edge and 180
on the rising edge against the plain inverter with the same input devices, at tt and
2 fF, and about 21,000 and 3,900 at ss. That is the price of the hysteresis, because
every output edge starts through the diode-connected M5 or M6. At 2 fF INV_1 also
draws about twice the charge of either inverter, because current runs through the
core while it switches slowly. Against the kit's cell, INV_1 is 220 times slower on
the falling edge and 8 times slower on the rising edge at tt and 2 fF. With 1 pF the
rising edges differ by 3.8 times at tt and by 1.2 times at ss, where the kit's hvt
pull-up is slow too. At tt the kit's cell leaks 70 to 230 times less, because it uses
pfet_01v8_hvt and the standard nfet_01v8. At ss INV_1 leaks 0.054 fW and 0.077 fW, and
the kit's cell and the plain inverter about 5 fW, nearly all of it the 1e-14 A that BSIM4
gives a junction without area, because neither netlist gives its devices junction areas
(Device choice).

Layout
~~~~~~

The layout is six sites wide, 2.76 um by 2.38 um, or 6.57 um2, against 3.75 um2 for
the kit's sky130_fd_sc_hd__inv_1. The extra area holds four more devices and a
diffusion break. M3 and M4 sit on their own strip, and the two vm nodes are joined on
met1 tracks 1 and 5, so tracks 2 to 4 stay free over the cell. A is on li1 at column 4,
track 3, and Y at column 2, track 4.

STINV_1
-------

``nelvet__stinv_1`` is the same Y = !A core as INV_1, with wide feedback. M3, M5 and
M6 are several times wider than the input devices, so that M5 and M6 act as diodes
and M3 as a switch, which are the assumptions behind eqs. (7), (8), (11) and (12) of
the reference. It is the cell that the model tool will be compared with, and the
library's input for slow sensor signals, because it is the one cell whose thresholds
keep their limits in every mismatch sample. Its ports are those of INV_1.

.. list-table:: STINV_1 device sizes (``cells/nelvet__stinv_1.spice``), every L 0.15 um
   :header-rows: 1

   * - device
     - type
     - between
     - gate
     - fingers x W (um)
     - total W (um)
   * - M1
     - p
     - vmp, Y
     - A
     - 3 x 0.78
     - 2.34
   * - M2
     - n
     - Y, vmn
     - A
     - 2 x 0.53
     - 1.06
   * - M3
     - p
     - vmp, g
     - Y
     - 10 x 0.78
     - 7.80
   * - M4
     - n
     - g, vmn
     - Y
     - 2 x 0.42
     - 0.84
   * - M5
     - p
     - VPWR, vmp
     - g
     - 16 x 0.78
     - 12.48
   * - M6
     - n
     - vmn, VGND
     - g
     - 16 x 0.53
     - 8.48

Sizing
~~~~~~

The limits bind at the skewed cold corners: V_up at fs -40 C, V_down at sf -40 C and
the hysteresis at fs -40 C. Doubling one device of a schematic with two fingers of
0.78 um (p) or 0.53 um (n) on every device moves V_up at fs -40 C by +11.6 mV (M1),
-11.5 mV (M2), -9.6 mV (M3), +10.2 mV (M4), +0.1 mV (M5) and -2.2 mV (M6). With M3
and M4 in equal fingers and one finger width for every n device and one for every p
device, no drawable sizing kept V_up at fs under 450 mV (82 sizings, the best
452.8 mV at 15 sites, and 448.6 mV at 29 sites with 24 fingers of M5 and M6). M4
therefore has two fingers of 0.42 um under ten of M3, and the generator lets a device
have fewer fingers than its partner on the same gate columns. Every other finger is
as wide as the template allows, because the kit's models give a narrow finger a
larger corner shift, and at fs and sf that moves both thresholds towards their
limits (a sweep of the finger widths from 0.42 um to 0.78 um moved each threshold
monotonically, and the widest was best at both corners).

The sizes were then chosen on extracted layouts under mismatch. Each candidate below
was drawn by the generator, extracted with ``signoff extract`` and run through the
hysteresis bench at fs_n40 and sf_n40 with seeds 1 to 30
(``python -m benches.hysteresis --cell nelvet__stinv_1 --netlist <extracted candidate> --corner fs_n40 --seed N``).
Least spare is the smallest distance to any limit over the 60 samples.

.. list-table:: STINV_1 sizings under mismatch, fingers of M1/M2/M3/M4/M5/M6 (M4 0.42 um), extracted
   :header-rows: 1

   * - fingers
     - sites
     - least spare (mV)
   * - 1/1/4/1/8/8
     - 18
     - -22.3 (V_down 27.7 mV at sf)
   * - 1/1/4/2/12/12
     - 22
     - -27.2
   * - 2/1/6/1/12/12
     - 25
     - -20.9
   * - 2/2/8/2/16/16
     - 31
     - -8.5
   * - 4/2/8/2/16/16
     - 33
     - -5.5
   * - 3/2/10/2/16/16 (chosen)
     - 34
     - +4.2 (V_up 445.8 mV at fs)
   * - 4/2/12/2/16/16
     - 37
     - -0.5

The chosen sizing keeps 46.4 mV of spare at tt and 72.4 mV at ss over the same seeds.
Its 4.2 mV at fs -40 C is less than half a sigma of the spread there (9.5 mV over
the 30 samples), so the 30 fixed samples pass but another draw may not. These sizing
runs used the options of their time (gmin and abstol 1e-15). With today's, the chosen
cell keeps 4.5 mV at fs -40 C (V_up 445.5 mV).

Widening M3 to M6 together does not bring the full core closer to the simplified
circuits of Section III.C of the reference, in which M5 (for V_HL) or M6 (for V_LH)
is always a diode and the second inverter is left out. With two fingers of M1 and M2
and F fingers of each feedback device, V_up lay 22.3 mV below its simplified circuit at
tt for F = 2 and 0.1 mV above it for F = 12, but at ss it went from 7.9 mV below to
19.9 mV above, and V_down went from 3.9 mV above to 13.4 mV below at tt. In weak
inversion only the width ratios count: four, four and eight fingers gave the same
thresholds as two, two and four. These were schematic runs. The study of the model's
error against the feedback width waits for the model tool (``signoff/pending``,
plan:study:stinv_feedback).

Thresholds and swing
~~~~~~~~~~~~~~~~~~~~

The figures come from the same benches as INV_1's, on the extracted layout, under
``signoff run signoff/nelvet.toml`` in ``.ci/run`` on a clean clone of commit 62a2e3c
(``build/signoff/nelvet/spec/values.csv``).

.. list-table:: STINV_1 thresholds and swing at 0.50 V, extracted
   :header-rows: 1

   * - corner
     - V_up (mV)
     - V_down (mV)
     - V_up - V_down (mV)
     - Y from VGND (% of Vdd)
     - Y from VPWR (% of Vdd)
   * - tt, 25 C
     - 388.5
     - 252.3
     - 136.2
     - 0.00185
     - 0.00630
   * - ss, -40 C
     - 361.7
     - 209.7
     - 152.0
     - 0.0000122
     - 0.0000224
   * - sf, -40 C
     - 218.8
     - 66.2
     - 152.6
     - 0.0000158
     - 0.00118
   * - fs, -40 C
     - 427.5
     - 350.2
     - 77.4
     - 0.0103
     - 0.00886

.. list-table:: STINV_1 over 30 mismatch samples at 0.50 V, extracted
   :header-rows: 1

   * - corner
     - V_up (mV)
     - V_down (mV)
     - V_up - V_down (mV)
   * - tt, 25 C
     - 376.8 to 403.6
     - 239.5 to 271.5
     - 127.9 to 144.1
   * - ss, -40 C
     - 350.1 to 378.1
     - 197.0 to 229.5
     - 143.9 to 158.1
   * - sf, -40 C
     - 207.1 to 235.0
     - 54.8 to 85.3
     - 145.9 to 155.4
   * - fs, -40 C
     - 414.6 to 445.5
     - 336.4 to 372.3
     - 63.5 to 91.7

Every sample keeps every limit, so the three STINV_1 mismatch rows pass. Three fresh draws
of 30 at sf -40 C (``signoff sim signoff/nelvet.toml hysteresis_stinv_1 --corner sf_n40
--samples 30 --seed N`` with N from 101 to 103) put V_down between 49.5 mV and 87.2 mV,
with one sample below 50 mV, a mean of 67.4 mV and a sigma of 7.7 mV. The limit lies only
about 2.3 sigma below that mean, so a draw of 30 can miss it, and that row stays under
review on ``signoff/pending`` (``doc/design_review.rst``, L11).

Speed and timing
~~~~~~~~~~~~~~~~

.. list-table:: STINV_1 step response, unloaded, extracted
   :header-rows: 1

   * - corner
     - Y rise delay
     - Y rise transition
     - Y fall delay
     - Y fall transition
   * - tt
     - 185 ns
     - 2.62 us
     - 6.37 us
     - 5.56 us
   * - ss
     - 59.7 us
     - 3.13 ms
     - 6.43 ms
     - 6.67 ms
   * - sf_n40
     - 2.99 ms
     - 2.66 ms
     - 38.5 us
     - 301 us
   * - fs_n40
     - 1.7 us
     - 168 us
     - 888 us
     - 231 us

These come from
``python -m char.step_probe nelvet__stinv_1 --corners tt ss sf_n40 fs_n40 --run-dir build/probe/stinv_1``.
Y rising at sf_n40 sets the ``step_ns`` of STINV_1 to 30 ms. At tt and ss the rising
edge reaches mid-rail long before it completes its 10% to 90% transition. In the Liberty
tables at the fastest slew and 5 fF, Y rises in 532 ns and falls in 7.78 us at tt, and
rises in 418 us and falls in 9.08 ms at ss. The input capacitance of A is 3.79 fF at tt
and 3.53 fF at ss. Leakage is 28.7 pW with A low and 8.18 pW with A high at tt, 23 and 6
times INV_1's, and 2.0 fW and 0.48 fW at ss, where gmin 1e-15 had made it 4.3 fW and
2.4 fW.

.. table:: STINV_1, sky130_fd_sc_hd__inv_1 and plain_stinv_1 at 0.50 V, 1 ns input edges (``python -m benches.kit_comparison --cell nelvet__stinv_1 --run-dir build/kit_comparison_stinv``)

   =========  ===========================  ====  ============  ============  ===========  ==============  ===================  ====================  ==========
   corner     cell                         load  Y fall delay  Y rise delay  charge (fC)  charge / C Vdd  leakage, A low (pW)  leakage, A high (pW)  area (um2)
   =========  ===========================  ====  ============  ============  ===========  ==============  ===================  ====================  ==========
   tt, 25 C   nelvet__stinv_1 (extracted)  2 fF  7 us          982 ns        13.4                         28.7                 8.18                  37.22
   tt, 25 C   nelvet__stinv_1 (extracted)  1 pF  140 us        83.3 us       521          1.041           28.7                 8.18                  37.22
   tt, 25 C   sky130_fd_sc_hd__inv_1       2 fF  63.1 ns       502 ns        1.44                         0.0172               0.00557               3.75
   tt, 25 C   sky130_fd_sc_hd__inv_1       1 pF  20.7 us       166 us        501          1.001           0.0172               0.00557               3.75
   tt, 25 C   plain_stinv_1 (M1, M2 only)  2 fF  9.47 ns       10.1 ns       1.84                         0.294                12.1                  not drawn
   tt, 25 C   plain_stinv_1 (M1, M2 only)  1 pF  2.26 us       2.5 us        501          1.002           0.294                12.1                  not drawn
   ss, -40 C  nelvet__stinv_1 (extracted)  2 fF  7.62 ms       1.91 ms       13.3                         0.00199              0.000477              37.22
   ss, -40 C  nelvet__stinv_1 (extracted)  1 pF  177 ms        85.4 ms       511          1.023           0.00199              0.000477              37.22
   ss, -40 C  sky130_fd_sc_hd__inv_1       2 fF  2.65 us       1.6 ms        1.38                         0.00501              0.005                 3.75
   ss, -40 C  sky130_fd_sc_hd__inv_1       1 pF  889 us        535 ms        487          0.974           0.00501              0.005                 3.75
   ss, -40 C  plain_stinv_1 (M1, M2 only)  2 fF  630 ns        993 ns        1.77                         0.0101               0.0157                not drawn
   ss, -40 C  plain_stinv_1 (M1, M2 only)  1 pF  167 us        265 us        501          1.002           0.0101               0.0157                not drawn
   =========  ===========================  ====  ============  ============  ===========  ==============  ===================  ====================  ==========

The table comes from ``python -m benches.kit_comparison --cell nelvet__stinv_1 --run-dir build/kit_comparison_stinv``
(61 s). Against INV_1 the wide feedback makes the rising edge four times faster at 2 fF
and tt, and the falling edge two times faster, at about five times the charge per
cycle.

Supply current
~~~~~~~~~~~~~~

.. list-table:: STINV_1 supply edges with 1 pF at 0.50 V, extracted
   :header-rows: 1

   * - corner
     - period
     - VPWR peak, Y rising
     - VPWR peak, Y falling
     - charge / C dV, Y rising
     - charge / C dV, Y falling
     - peak / C max dV/dt, Y rising
   * - tt, 25 C
     - 1.80 s (8 doublings)
     - 2.22 nA
     - 0.895 nA
     - 1.001
     - 1.000
     - 1.542
   * - ss, -40 C
     - 36,241 s (12 doublings)
     - 6.06 pA
     - 0.705 pA
     - 0.981
     - 0.999
     - 1.052

The charges balance at both corners, but the rising VPWR peak is well above what 1 pF
takes at the steepest slope. Y rises while A is still at 0.25 V, where M1 and M2 both
conduct, and at the instant of the peak at tt the load takes 1.28 nA of the 2.22 nA and
0.93 nA leaves through VGND (read from the waveform that the bench wrote in
``build/signoff/nelvet/spec/supply_stinv_1/tt``). At ss the load takes 5.76 pA of the
6.06 pA. The ratio of 1.542 fails its row at tt and 1.052 fails it at ss, so that row
stays on ``signoff/pending``. With gmin 1e-15 the ss charge rows read -0.694 and 0.836
(``doc/design_review.rst``, L7). The rising charge of 0.981 now holds its limit by 0.1%:
over the 724 s window the junctions carry 1.7% of C dV through the well ties, and a tenth
of today's gmin brings that to 1.0% and the ratio to 0.989 (``doc/floor/gmin.txt``). The
period at ss settled at the bench's twelfth and last doubling.

Layout
~~~~~~

STINV_1 is 34 sites wide, 15.64 um by 2.38 um, or 37.22 um2. Its gate columns form
three groups: Y (M3 over M4) and g (M5 over M6) share a vm column, and A (M1 over M2)
follows after a gap of one column, so that the vm columns of M1 and M2 carry nothing
else. M4 sits under the first two of M3's ten gates, and the other eight gates stop
at the poly bar between the rows. Each group's gates are joined by a poly bar between
the n and p rows, with one contact pad on a vm or rail column. vmn and vmp run on met1
tracks 1 and 5, g on track 2 over the Y and g groups, and Y on track 3 from its pad to
the output columns, so track 4 stays free over the whole cell. A is on li1 at column
32, track 3, and Y at column 29, track 3.

The planted fault ``tests/faults/stinv_vmn_cut.patch`` stops the vmn track before the
A group in a copy of the generator, which leaves the sources of M2 floating. In CI
signoff catches it twice: LVS finds the extra net, and the hysteresis bench prints no
number for V_up at all four corners, which fails ``stinv_1_v_up``.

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
a clean clone of commit 62a2e3c, held to two cores with ``taskset -c 0,1``. The
characterisation stage probes and characterises INV_1 and STINV_1 at tt and ss, two
ngspice processes at once. Most of the sign-off stage is the specification rows
(559 s), and most of that the 240 mismatch runs of the hysteresis bench and STINV_1's
supply run at ss. A sampled run takes 1.6 to 1.7 s of CPU for INV_1 and 4.1 to 4.3 s
for STINV_1 (four runs at ss and fs_n40 timed outside signoff), and the supply runs at
ss take 29 s for INV_1 and 156 s for STINV_1, whose period needs twelve doublings there.

.. list-table::
   :header-rows: 1

   * - stage
     - time (s)
     - budget (s)
   * - environment
     - 29
     - 120
   * - layout, LEF
     - 32
     - 180 (with extraction)
   * - extraction
     - 4
     -
   * - characterisation
     - 74
     - 600
   * - pytest
     - 119
     - 240
   * - signoff run
     - 593
     - 1,320
   * - whole run
     - 852
     - 2,700
