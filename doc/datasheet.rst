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

The hysteresis margin is signed off at these four corners only. It is smallest at fs
and 25 C, which is not among them. There STINV_1 keeps far less than 50 mV, and a
mismatch sample can lose its hysteresis altogether.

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
library's input for slow sensor signals. Its thresholds keep their limits in each of
the 30 fixed-seed mismatch samples at the four corners, but fresh draws can put V_up
above 450 mV at fs -40 C and V_down below 50 mV at sf -40 C. Its ports are those of
INV_1.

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
the hysteresis at fs -40 C, the least of any signed-off corner. Doubling one device of
a schematic with two fingers of 0.78 um (p) or 0.53 um (n) on every device moves V_up
at fs -40 C by +11.6 mV (M1), -11.5 mV (M2), -9.6 mV (M3), +10.2 mV (M4), +0.1 mV (M5)
and -2.2 mV (M6). With M3 and M4 in equal fingers and one finger width for every n
device and one for every p device, no drawable sizing kept V_up at fs under 450 mV (82
sizings, the best 452.8 mV at 15 sites, and 448.6 mV at 29 sites with 24 fingers of M5
and M6). M4 therefore has two fingers of 0.42 um under ten of M3, and the generator
lets a device have fewer fingers than its partner on the same gate columns. Every other
finger is as wide as the template allows, because the kit's models give a narrow finger
a larger corner shift, and at fs and sf that moves both thresholds towards their limits
(a sweep of the finger widths from 0.42 um to 0.78 um moved each threshold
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

TH22_1 and TH23W2_1
-------------------

``nelvet__th22_1`` (TH22, the C-element) and ``nelvet__th23w2_1`` (TH23W2) are the
library's first threshold gates. Each is the Schmitt core with its input devices
replaced by networks. The set network (n devices from the core output yb to vmn)
stands where M2 stands in INV_1 and conducts when the weighted inputs reach the
threshold. The reset network (p devices in series from vmp to yb) stands where M1
stands and conducts when every input is low. Two hold networks keep the state in
between: Hold1 (an n device for each input, in parallel, in series with an n device
on g) holds yb low, and Hold0 (p devices that conduct while the set condition is
false, in series with a p device on g) holds it high. g is the core's own inverted
output, so M3 to M6 give the hysteresis and the hold together. An output inverter
gives Y = !yb and keeps the load off the core.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - TH22_1
     - TH23W2_1
   * - A
     - input
     - input, weight 2
   * - B
     - input
     - input
   * - C
     - 
     - input
   * - Y
     - output
     - output
   * - VPWR, VGND, VPB, VNB
     - supplies and wells
     - supplies and wells

The function comes from the threshold and weights in ``cells/cells.toml``. Y rises
when the weighted inputs reach the threshold, falls when every input is low, and
holds its level otherwise, so a gate only changes on a complete DATA or a complete
NULL wavefront.

.. list-table:: Function, Y after the inputs settle (Y- is the level before)
   :header-rows: 1

   * - inputs
     - TH22_1 (A B)
     - TH23W2_1 (A B C)
   * - every input low
     - 0
     - 0
   * - every input high
     - 1
     - 1
   * - A high, others mixed
     - Y- (A B = 1 0)
     - 1
   * - B high, A low
     - Y- (A B = 0 1)
     - 1 if C is high, else Y-
   * - C high, A and B low
     - 
     - Y-

.. list-table:: Device sizes, every L 0.15 um (``cells/nelvet__th22_1.spice``, ``cells/nelvet__th23w2_1.spice``), fingers x W (um)
   :header-rows: 1

   * - network
     - devices
     - TH22_1
     - TH23W2_1
   * - set (n)
     - XS1, XS2 / XSA; XSB, XSC
     - 5 x 0.53 each
     - 4 x 0.53; 2 x 0.53 each
   * - reset (p)
     - XR1, XR2 / XRA, XRB, XRC
     - 4 x 0.78 each
     - 4 x 0.78 each
   * - Hold1 (n)
     - XH1G and one per input
     - 1 x 0.53 each
     - 1 x 0.53 each
   * - Hold0 (p)
     - XH0G and one per input
     - 1 x 0.78 each
     - 1 x 0.78 each
   * - feedback M3 (p), M4 (n)
     - XM3, XM4
     - 2 x 0.42, 2 x 0.42
     - 2 x 0.42, 4 x 0.42
   * - feedback M5 (p), M6 (n)
     - XM5, XM6
     - 2 x 0.78, 2 x 0.53
     - 2 x 0.78, 2 x 0.53
   * - output (p, n)
     - XO1, XO2
     - 1 x 0.42, 1 x 0.42
     - 1 x 0.42, 1 x 0.42

Sizing
~~~~~~

Both gates were sized on their schematics at all four corners with the hysteresis and
swing benches (tied and per-input sweeps). As in INV_1, the skewed cold corners bind:
V_up at fs -40 C and V_down at sf -40 C, tied and per input. Scaling every device
together leaves them almost where they are, because they follow current ratios. Two
ratios trade one corner against the other: the set network against the reset network,
and M3 against M4 (doubling M3 moved TH22_1's V_up at fs by -11 mV and V_down at sf by
-7 mV, doubling M4 by +10 mV and +8 mV). Growing the input networks against M3 and M4
raises both margins together, but levels off at four or five fingers, after which the
per-input hysteresis at fs shrinks. Every finger is as wide as the template allows.

.. list-table:: Sizings tried on the schematics, least nominal spare over sf_n40 and fs_n40 (mV)
   :header-rows: 1

   * - gate
     - sizing
     - least spare
   * - TH22_1
     - every device 1 x 0.42 um
     - -45 (V_up at fs)
   * - TH22_1
     - set 2 x 0.53, reset 2 x 0.78, Hold0 2 x 0.78
     - -9
   * - TH22_1
     - set and reset 3 fingers
     - +4.1
   * - TH22_1
     - set and reset 6 fingers
     - -15 (per-input hysteresis at fs)
   * - TH22_1
     - set 5, reset 4, M3 and M4 4 fingers
     - +6.6
   * - TH22_1
     - set 5, reset 4, M3, M4, M5 and M6 2 fingers (chosen)
     - +6.1 (per-input hysteresis at fs)
   * - TH23W2_1
     - every device 1 x 0.42 um
     - -41 (per-input V_up at fs)
   * - TH23W2_1
     - XSA 4, XSB and XSC 3, reset 4 fingers
     - -2.5
   * - TH23W2_1
     - XSA 3, XSB and XSC 3, reset 7, M3 and M4 4 fingers
     - +6.3 at sf and fs, fails at ss (V_up 497 mV)
   * - TH23W2_1
     - XSA 4, XSB and XSC 2, reset 4, M4 4 fingers (chosen)
     - +5.6 (per-input hysteresis at ss)

The extracted layouts then moved V_down at sf -40 C down by 12 to 16 mV, past the limit
for both gates (Thresholds and swing below), as the review of STINV_1 had warned
(``doc/design_review.rst``, L9 and L22). Halving the hold devices' width moved both
skewed thresholds the wrong way on the schematic (TH22_1: V_up at fs 454 mV, V_down at
sf 59.7 mV). The next sizing round will run on extracted candidates, and each new
sizing needs a new layout plan (Layout).

NCL behaviour
~~~~~~~~~~~~~

``benches/ncl.py`` checks each gate's truth and hold over every DATA/NULL sequence.
From NULL it raises every set of inputs in every order and lowers them again in every
order, one input at a time, so that the charge left on the stacks by each order is
exercised as well as every hold state: 7 sequences and 21 steps for TH22_1, 52
sequences and 271 steps for TH23W2_1 (each count includes the NULL state at power-up).
The extracted netlist runs in ngspice's shared library with 2 fF on Y, and the bench
starts each step as soon as Y and the core's nodes yb, g, vmp and vmn have settled
(moved less than 1 mV over half a step delay, or within 10% of a rail and moving towards
it), with ten tied step responses as the bound. After each step Y is compared with the
cell's Verilog model, run in Icarus Verilog on the same steps, within 10% of Vdd of the
model's level.

In the CI run of c62a489 the bench found no disagreement in any step at any corner.

.. list-table:: ncl bench (CI run of c62a489)
   :header-rows: 1

   * - gate
     - steps
     - disagreements (tt, ss, sf_n40, fs_n40)
     - steps that reached the bound
     - CPU per step (ms)
   * - TH22_1
     - 21
     - 0, 0, 0, 0
     - 0, 4, 0, 0
     - 166, 136, 97, 139
   * - TH23W2_1
     - 271
     - 0, 0, 0, 0
     - 0, 14, 0, 0
     - 84, 105, 83, 81

The steps that reach the bound are counted but not judged. In them Y has long settled,
but g, vmp or vmn is still creeping to a level off the rail through a device in weak
inversion (``doc/design_review.rst``, L21). At 81 to 105 ms of CPU per step on the
extracted TH23W2_1, TH34W2_1's 5,577 steps will need about 17 minutes of two cores over
the four corners, which the CI plan cannot carry as it stands.

Thresholds and swing
~~~~~~~~~~~~~~~~~~~~

The hysteresis bench sweeps the tied inputs, as for INV_1, and then each input alone
(review case S2): every side state that lets the input set the gate on its rise and
reset it on its fall is swept, and the bench gives the least V_up - V_down of any one
input and the lowest and highest threshold of all. The figures below are signoff's, on
the extracted layouts, from the CI run of a7f37f3 (3290dcc gave the same). Swing is the
greatest distance of Y from its rail over every static and hold state, in % of Vdd.

.. list-table:: TH22_1, mV (limits: hysteresis at least 50, thresholds 50 to 450, swing at most 2%)
   :header-rows: 1

   * - corner
     - V_up
     - V_down
     - V_up - V_down
     - least per-input hysteresis
     - per-input thresholds
     - swing low / high (%)
   * - tt
     - 423.2
     - 205.4
     - 217.8
     - 123.1
     - 257.9 to 385.5
     - 0.0008 / 0.0001
   * - ss
     - 386.7
     - 171.7
     - 215.1
     - 143.5
     - 208.7 to 354.9
     - 0.000004 / 0.000005
   * - sf_n40
     - 236.5
     - **49.4**
     - 187.1
     - 117.3
     - 71.8 to 202.6
     - 0.00000006 / 0.0056
   * - fs_n40
     - 440.9
     - 307.8
     - 133.1
     - 58.0
     - 348.8 to 416.1
     - 0.038 / 0.0000003

.. list-table:: TH23W2_1, mV (same limits)
   :header-rows: 1

   * - corner
     - V_up
     - V_down
     - V_up - V_down
     - least per-input hysteresis
     - per-input thresholds
     - swing low / high (%)
   * - tt
     - 396.2
     - 181.9
     - 214.3
     - 147.8
     - 210.7 to 422.7
     - 0.0008 / 0.0001
   * - ss
     - 364.1
     - 153.7
     - 210.4
     - 156.4
     - 175.1 to 386.3
     - 0.000003 / 0.000002
   * - sf_n40
     - 208.4
     - **40.8**
     - 167.6
     - 123.4
     - 57.6 to 233.6
     - 0.00000001 / 0.0057
   * - fs_n40
     - 425.7
     - 287.2
     - 138.5
     - 91.7
     - 310.6 to 448.4
     - 0.038 / 0.0000008

V_down at sf -40 C misses its limit in both gates (bold), and stays on
``signoff/pending``. The least per-input hysteresis is far above the limit at every
corner, and lowest at fs -40 C (58.0 mV for TH22_1). TH23W2_1's highest per-input
threshold at fs -40 C, 448.4 mV, is A rising alone, 1.6 mV inside the limit.

Mismatch
~~~~~~~~

Thirty fixed-seed samples at each corner, from the tied sweep as for INV_1 (CI run of
a7f37f3; 3290dcc gave the same):

.. list-table:: Range over 30 samples (mV) and samples outside the limit
   :header-rows: 1

   * - gate
     - corner
     - V_up
     - V_down
     - V_up - V_down
   * - TH22_1
     - tt
     - 409.8 to 434.6
     - 188.5 to 214.6
     - 198.2 to 233.5
   * - TH22_1
     - ss
     - 372.3 to 399.4
     - 153.9 to 182.7
     - 193.5 to 235.4
   * - TH22_1
     - sf_n40
     - 219.9 to 249.3
     - 28.2 to 64.0, 23 below 50
     - 162.0 to 212.2
   * - TH22_1
     - fs_n40
     - 418.0 to 457.1, 2 above 450
     - 288.3 to 316.7
     - 110.5 to 148.1
   * - TH23W2_1
     - tt
     - 370.2 to 409.5
     - 164.1 to 189.3
     - 206.0 to 230.5
   * - TH23W2_1
     - ss
     - 339.1 to 378.7
     - 136.8 to 160.9
     - 199.8 to 229.1
   * - TH23W2_1
     - sf_n40
     - 183.6 to 220.0
     - 11.8 to 58.0, 25 below 50
     - 143.6 to 195.6
   * - TH23W2_1
     - fs_n40
     - 396.0 to 445.8
     - 267.4 to 295.8
     - 115.4 to 161.0

The hysteresis holds in every sample. The threshold rows that fail are listed on
``signoff/pending``. TH22_1's samples moved from the CI run of c62a489 (V_down at sf -40 C
40.3 to 76.0 mV, 16 below 50; V_up at fs -40 C 420.3 to 465.3 mV, 8 above 450) although its
nominal thresholds moved by less than 0.5 mV with the wider layout, and TH23W2_1's, whose
layout changed only in its met2, moved by less than 0.5 mV. We have not traced which
device's draw changed.

Timing and power
~~~~~~~~~~~~~~~~

Liberty gives each gate a statetable and arcs with their side states (``when``), plus a
default arc for each input that takes, at each grid point, the slowest side state. The
characteriser reaches the state before each arc by moving one input at a time from a
state that the inputs alone decide, and holds each move for the cell's ``step_ns`` of
``signoff/nelvet.toml`` (120 ms for TH22_1, 160 ms for TH23W2_1), the same hold that
signoff's arcs check gives each vector. The hold matters: the stack nodes that a move
shares charge with keep the core moving long after Y has settled, so at ss the delay of
TH22_1's A rising with B high falls from 16.3 ms after a hold of 0.1 s to 10.5 ms after
2.9 s (``doc/design_review.rst``, L23). A design that changes a gate's inputs faster than
that sees delays up to that much longer than Liberty's at ss.

.. list-table:: Default arcs at the fastest slew of each grid, 1 fF and 50 fF (committed Liberty)
   :header-rows: 1

   * - gate
     - input
     - tt rise (us)
     - tt fall (us)
     - ss rise (ms)
     - ss fall (ms)
   * - TH22_1
     - A
     - 13.1, 14.7
     - 6.66, 8.04
     - 16.1, 16.8
     - 7.32, 7.88
   * - TH22_1
     - B
     - 20.3, 21.8
     - 6.38, 7.80
     - 18.3, 19.0
     - 10.1, 10.7
   * - TH23W2_1
     - A
     - 21.7, 23.3
     - 8.32, 9.94
     - 24.9, 25.7
     - 9.89, 10.6
   * - TH23W2_1
     - B
     - 17.8, 19.1
     - 7.70, 9.32
     - 15.0, 15.6
     - 10.4, 11.1
   * - TH23W2_1
     - C
     - 26.7, 28.1
     - 6.54, 8.15
     - 20.4, 21.0
     - 8.91, 9.61

The cell leakage is 4.35 pW (TH22_1) and 3.77 pW (TH23W2_1) at tt, averaged over the
leakage states, and 0.41 fW and 0.31 fW at ss. signoff's arcs check fails on the arcs
that ``signoff/pending`` lists with their figures. At tt that is the energy of TH22_1's
Y when A rises with B high and Y held high (``nelvet:arcs:nelvet__th22_1/tt/energy/Y``).
At ss it is four held leakage states of a fraction of an aW, A&!B&Y and !A&B&!Y of
TH22_1 and A&B&C and A&!B&C of TH23W2_1.

Supply current
~~~~~~~~~~~~~~

The supply bench puts 1 pF on Y and a triangle on the tied inputs, as for INV_1. The
output inverter drives the load and keeps it off the core, so the periods that the
doubling settles on are far shorter than STINV_1's (CI run of c62a489).

.. list-table:: Supply bench, 1 pF on Y
   :header-rows: 1

   * - gate
     - corner
     - period (s)
     - rise peak (nA)
     - fall peak (nA)
     - charge ratio rise / fall
     - rise peak ratio
   * - TH22_1
     - tt
     - 0.0141
     - 19.3
     - 1.52
     - 1.003 / 1.000
     - 1.006
   * - TH22_1
     - ss
     - 66.5
     - 0.154
     - 0.0060
     - 1.002 / 1.000
     - 1.001
   * - TH23W2_1
     - tt
     - 0.00672
     - 19.3
     - 1.62
     - 1.003 / 1.000
     - 1.005
   * - TH23W2_1
     - ss
     - 2.05
     - 0.153
     - 0.0066
     - 1.001 / 0.999
     - 1.001

Comparison with the kit
~~~~~~~~~~~~~~~~~~~~~~~

``benches/kit_comparison.py`` sets each gate beside the kit's cell of the nearest
function at the same 0.50 V, and beside the plain static NCL gate made of the cell's own
networks without the Schmitt core (vmp on VPWR, vmn on VGND, g replaced by Y, M3 to M6
removed). TH22_1 meets sky130_fd_sc_hd__maj3_1 with its C input tied to its output, the
usual C-element from a majority cell. TH23W2_1 meets sky130_fd_sc_hd__a21o_1 wired as
A + BC, its set function, which has no hold. The kit's netlists are read from
``PDK_ROOT`` at run time, and the figures below were run on the extracted gates and the
committed Liberty of a7f37f3, with the layouts of the routed block (design review L24).

.. table:: TH22_1, sky130_fd_sc_hd__maj3_1 (C tied to X) and plain_th22_1 at 0.50 V, 1 ns input edges (``python -m benches.kit_comparison --cell nelvet__th22_1 --run-dir build/kit_comparison_th22_1``)

   =========  =====================================  ====  ============  ============  ===========  ==============  ===================  ====================  ==========
   corner     cell                                   load  Y rise delay  Y fall delay  charge (fC)  charge / C Vdd  leakage, Y low (pW)  leakage, Y high (pW)  area (um2)
   =========  =====================================  ====  ============  ============  ===========  ==============  ===================  ====================  ==========
   tt, 25 C   nelvet__th22_1 (extracted)             2 fF  20.2 us       6.89 us       12.1                         3.96                 2.62                  33.94
   tt, 25 C   nelvet__th22_1 (extracted)             1 pF  35 us         14 us         511          1.021           3.96                 2.62                  33.94
   tt, 25 C   sky130_fd_sc_hd__maj3_1 (C tied to X)  2 fF  1.54 us       2.76 us       3.66                         0.0275               0.0335                10.01
   tt, 25 C   sky130_fd_sc_hd__maj3_1 (C tied to X)  1 pF  167 us        23.9 us       503          1.006           0.0275               0.0335                10.01
   tt, 25 C   plain_th22_1 (static NCL)              2 fF  76.3 ns       79.3 ns       5.08                         1.81                 4.87                  not drawn
   tt, 25 C   plain_th22_1 (static NCL)              1 pF  14.2 us       6.2 us        505          1.010           1.81                 4.87                  not drawn
   ss, -40 C  nelvet__th22_1 (extracted)             2 fF  18.8 ms       10 ms         10.5                         0.000172             0.00017               33.94
   ss, -40 C  nelvet__th22_1 (extracted)             1 pF  21.1 ms       11.1 ms       505          1.009           0.000172             0.00017               33.94
   ss, -40 C  sky130_fd_sc_hd__maj3_1 (C tied to X)  2 fF  2.61 ms       7.35 ms       3.02                         0.02                 0.02                  10.01
   ss, -40 C  sky130_fd_sc_hd__maj3_1 (C tied to X)  1 pF  540 ms        11.1 ms       296          0.593           0.02                 0.02                  10.01
   ss, -40 C  plain_th22_1 (static NCL)              2 fF  7.87 us       6.22 us       3.71                         0.0353               0.0364                not drawn
   ss, -40 C  plain_th22_1 (static NCL)              1 pF  1.71 ms       570 us        503          1.006           0.0353               0.0364                not drawn
   =========  =====================================  ====  ============  ============  ===========  ==============  ===================  ====================  ==========

At tt, Y rises as B rises with A high and falls as A falls with B low, in the input cycle A up, B up, B down, A down from every input low. These are the slowest arcs at the fastest slew and largest load of nelvet__tt_025C_0v50.lib. At ss, Y rises as B rises with A high and falls as B falls with A low, in the input cycle A up, B up, A down, B down from every input low. These are the slowest arcs at the fastest slew and largest load of nelvet__ss_n40C_0v50.lib. Delays run from that input's 50% point to Y's. The charge is drawn from VPWR over the whole cycle, less the standing current of each state, from its operating point or, in a held state, at the end of its dwell. Leakage is the power of every source at the operating point with every input low (Y low) and every input high (Y high).

.. table:: TH23W2_1, sky130_fd_sc_hd__a21o_1 (B1 on A, A1 on B, A2 on C) and plain_th23w2_1 at 0.50 V, 1 ns input edges (``python -m benches.kit_comparison --cell nelvet__th23w2_1 --run-dir build/kit_comparison_th23w2_1``)

   =========  ===================================================  ====  ============  ============  ===========  ==============  ===================  ====================  ==========
   corner     cell                                                 load  Y rise delay  Y fall delay  charge (fC)  charge / C Vdd  leakage, Y low (pW)  leakage, Y high (pW)  area (um2)
   =========  ===================================================  ====  ============  ============  ===========  ==============  ===================  ====================  ==========
   tt, 25 C   nelvet__th23w2_1 (extracted)                         2 fF  26.7 us       8.6 us        14.4                         3.97                 1.94                  39.41
   tt, 25 C   nelvet__th23w2_1 (extracted)                         1 pF  41.3 us       16 us         513          1.025           3.97                 1.94                  39.41
   tt, 25 C   sky130_fd_sc_hd__a21o_1 (B1 on A, A1 on B, A2 on C)  2 fF  842 ns        1.48 us       2.93                         0.034                0.0228                7.51
   tt, 25 C   sky130_fd_sc_hd__a21o_1 (B1 on A, A1 on B, A2 on C)  1 pF  166 us        22.3 us       502          1.004           0.034                0.0228                7.51
   tt, 25 C   plain_th23w2_1 (static NCL)                          2 fF  102 ns        115 ns        5.53                         2.24                 2.76                  not drawn
   tt, 25 C   plain_th23w2_1 (static NCL)                          1 pF  14.2 us       6.24 us       505          1.011           2.24                 2.76                  not drawn
   ss, -40 C  nelvet__th23w2_1 (extracted)                         2 fF  25.4 ms       10.3 ms       13.6                         0.000185             0.000156              39.41
   ss, -40 C  nelvet__th23w2_1 (extracted)                         1 pF  27.7 ms       11.5 ms       512          1.024           0.000185             0.000156              39.41
   ss, -40 C  sky130_fd_sc_hd__a21o_1 (B1 on A, A1 on B, A2 on C)  2 fF  1.6 ms        3.73 ms       2.51                         0.015                0.01                  7.51
   ss, -40 C  sky130_fd_sc_hd__a21o_1 (B1 on A, A1 on B, A2 on C)  1 pF  535 ms        6.16 ms       488          0.976           0.015                0.01                  7.51
   ss, -40 C  plain_th23w2_1 (static NCL)                          2 fF  7.25 us       10.4 us       5.26                         0.0403               0.0364                not drawn
   ss, -40 C  plain_th23w2_1 (static NCL)                          1 pF  1.71 ms       575 us        505          1.009           0.0403               0.0364                not drawn
   =========  ===================================================  ====  ============  ============  ===========  ==============  ===================  ====================  ==========

At tt, Y rises as C rises with B high, A low and falls as A falls with B and C low, in the input cycle B up, C up, A up, B down, C down, A down from every input low. These are the slowest arcs at the fastest slew and largest load of nelvet__tt_025C_0v50.lib. At ss, Y rises as A rises with B and C low and falls as A falls with B and C low, in the input cycle A up, A down from every input low. These are the slowest arcs at the fastest slew and largest load of nelvet__ss_n40C_0v50.lib. Delays run from that input's 50% point to Y's. The charge is drawn from VPWR over the whole cycle, less the standing current of each state, from its operating point or, in a held state, at the end of its dwell. Leakage is the power of every source at the operating point with every input low (Y low) and every input high (Y high). sky130_fd_sc_hd__a21o_1 has no hold, so only arcs where both cells switch from the same input state are compared. For area, sky130_fd_sc_hd__maj3_1 takes 10.01 um2.

The core costs TH22_1 a factor of about 260 on the rising edge and 86 on the falling
edge at tt and 2 fF against the plain NCL gate with the same networks, and about 2,400
and 1,600 at ss, the same price that INV_1 pays for its hysteresis. Against maj3_1 as a
C-element TH22_1 is 13 times slower on the rising edge at tt and 2 fF, but with 1 pF
its output inverter makes it faster than maj3_1 on the rising edge at both corners
(34.7 us against 167 us at tt), because maj3_1's output stage is weaker at 0.50 V. At tt
the gates leak 100 times more than the kit's cells, which use hvt pull-ups and standard
n devices. At ss they leak 0.16 to 0.19 fW against 10 to 40 fW for the kit's cells and
the plain gates, most of which is the 1e-14 A that BSIM4 gives a junction without area
(Device choice). TH22_1 takes 3.4 times the area of maj3_1 and TH23W2_1 5.2 times that
of a21o_1 (3.9 times that of maj3_1). Note that the charge of maj3_1 at ss with 1 pF came
out at 296 fC (0.59 C Vdd) in this run and at 489 fC in the run on c62a489, with the same
kit netlist, and TH22_1's at ss with 2 fF went from 5.98 fC to 10.5 fC after a change of
layout that moved its delays by 1%. We have not found the cause, so the charges at ss
are not to be trusted until it is found.

Layout
~~~~~~

.. list-table:: Size against the kit's sky130_fd_sc_hd__maj3_1 (10.0 um2), which has neither hold nor hysteresis
   :header-rows: 1

   * - cell
     - sites
     - size (um)
     - area (um2)
     - against maj3_1
   * - TH22_1
     - 31
     - 14.26 x 2.38
     - 33.94
     - 3.4 times
   * - TH23W2_1
     - 36
     - 16.56 x 2.38
     - 39.41
     - 3.9 times

Each gate is drawn from a hand plan (``layout/plan_th22_1.py``, ``layout/plan_th23w2_1.py``)
on shared code (``layout/gate_groups.py``). The plan lists, column by column, the node
that each n and p contact carries, the gate net and fingers of each gate slot, the pads,
and the track of each net. The code checks the plan against the schematic (every finger
placed once, neighbouring fingers sharing a node and a width), against li.3 and the mcon
spacing in each column and against met1 and met2 spacing, and then draws it. Left to
right, the groups are yb (the output inverter, then M3 over M4), g (M5 over M6, then the
hold devices on g) and one group per input, each holding that input's set, reset and
hold fingers. All gates of an input share one poly bar and one pad, which is also the
pin, so A, B and C each have one pin on li1. Fingers of 0.42 um and of 0.53 or 0.78 um
cannot share a diffusion strip at this gate pitch (poly.7), so the yb and g groups stand
apart, which costs width.

Over the input groups every met1 track is taken, so the stack nodes that only pass over
them run on horizontal met2 inside the cell (h0, h1 and part of vmp in TH22_1; h1, h2 and
s1 in TH23W2_1). The LEF covers that met2 with OBS, which takes met2 from the block router
over the middle of each cell; that and the area are listed on ``signoff/pending``. A placer
and router on li1 and met1 alone (branch ``threshold-router``) draws both gates at
today's sizes without met2, in 31 and 41 sites, and is not in the build yet.

The routed block showed that the router needs room at each input pin (design review
L24). The pin's column must carry no contact of another net on the tracks just above and
below the pin, so that the router's contact fits on met1, and the met2 above the pin must
leave 0.54 um between the cell's own wires for the router's via, which fits the kit's
M1M2_PR_M (0.26 um of met2 across the row) that the platform makes the router's first
choice. TH22_1's B pad therefore sits on a bare column of its own between the B and A
groups, which made the cell two sites wider, and TH23W2_1 runs h2 on met2 track 5 so
that B can take its via on track 4.
The pins sit on li1 at x = 12.65 um (A, track 2), 9.43 um (B, track 3) and 0.69 um (Y)
in TH22_1, and at 9.89 um (A, track 3), 12.65 um (B, track 4), 15.41 um (C, track 2) and
0.69 um (Y) in TH23W2_1.

Planted fault
~~~~~~~~~~~~~

``tests/faults/th23w2_inputs_swapped.patch`` exchanges A and B in a copy of TH23W2_1's
schematic and in its hand plan together, so that the copy sets on B + AC and still
passes LVS. The copy is rebuilt alone (``make cell CELL=nelvet__th23w2_1``), and
signoff must then fail both its logic check (``logic:nelvet__th23w2_1/tt/verilog/Y``)
and the ncl row ``th23w2_1_ncl_disagreements``.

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

FILL1
-----

``nelvet__fill1`` is one site of the row's background: the wells, the implants (nsdm,
psdm and lvtn, as in a logic cell) and the rails, with no device. Its LEF class is
``CORE SPACER``, and the block flow places it in every gap that placement leaves, because
a gap of one to three sites would leave the nwells of its neighbours 0.08 to 1.00 um
apart (nwell.2a asks 1.27 um) and a wider one an nwell island with no tap (design review
L12). Its Liberty entry gives its area and power pins only. ``benches/cells_without_logic.py``
holds its four supply currents within 1 pA and their total power below 1 pW at every
corner, as for TAP. Its extracted netlist has only the capacitances between the rails and
the wells, so each figure is 0.

Routed block
------------

The block in ``block/`` is placed and routed by OpenROAD-flow-scripts on the
``nelvet7t`` rows, so that every row cell is shown to abut, tap, fill and route in a
real layout. Its first stage is the adder's input register: a 2-bit dual-rail NCL
register of four TH22_1, per-bit completion by TH23W2_1 with B and C tied (A + B), a
TH22_1 joining the two bits, INV_1 giving the acknowledge out and STINV_1 conditioning
the acknowledge that comes in. ``block/README.md`` gives its ports, function and
handshake. The figures below are ``build/block/figures.txt`` (``nelvet/block_figures.py``)
from the CI run of 3290dcc. ``make block`` on a7f37f3 gave the same figures.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - logic cells
     - 9 (5 TH22_1, 2 TH23W2_1, 1 STINV_1, 1 INV_1)
   * - taps, fillers
     - 20 TAP, 681 FILL1
   * - die, core
     - 60.26 x 23.80 um (1,434 um2), 55.66 x 19.04 um (8 rows of 121 sites, 1,060 um2)
   * - utilisation of the core
     - 27.6% by the logic cells (292.3 um2), 29.7% with the taps
   * - wire length
     - 303 um: 0 on li1, 165 on met1, 107 on met2, 30 on met3, 0 on met4 and met5
   * - vias
     - 80
   * - detailed router's violations
     - 0

The die is sized for the taps rather than for the cells (design review L25). The kit's
tap distance gives the first and last rows a tap every 30 sites, and the eight wide cells
(31 to 36 sites) fit only between the taps of the inner rows. signoff's routed check runs
Magic's and KLayout's DRC on the merged GDS and LVS of all 132 devices.

.. figure:: block/nelvet_block.png

   The routed block (``layout/block_picture.py``, as ``make block-picture`` runs it), from
   the GDS of a run of the flow on the cells of a7f37f3 whose figures are the ones above.
   The met4 power straps run across the rows. The cells' outline layer (areaid.standardc)
   is hidden, because it would frame each of the 681 fillers.

Build
-----

``make check`` prints the time of each stage. The times below are from ``.ci/run`` on
a clean clone of commit 3290dcc, held to two cores with ``taskset -c 0,1``. The
characterisation stage probes and characterises the four logic cells at tt and ss, two
ngspice processes at once. The block stage assembles the platform and runs the flow, of
which detailed routing takes most. Most of the sign-off stage is the specification rows
(1,438 s), and most of that the 480 mismatch runs of the hysteresis bench: the runs of
each cell spanned 213 s (INV_1), 389 s (STINV_1), 315 s (TH22_1) and 479 s (TH23W2_1).
The nine planted faults take 138 s and the routed check 34 s. The sign-off stage is past
its budget of 22 minutes, and the whole run takes 35 of the planned 45 minutes.

.. list-table::
   :header-rows: 1

   * - stage
     - time (s)
     - budget (s)
   * - environment
     - 34
     - 120
   * - layout, LEF
     - 66
     - 180 (with extraction)
   * - extraction
     - 4
     -
   * - characterisation
     - 192
     - 600
   * - block
     - 76
     - 240
   * - pytest
     - 170
     - 240
   * - signoff run
     - 1,578
     - 1,320
   * - whole run
     - 2,120
     - 2,700
