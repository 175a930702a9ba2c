Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the
specification followed. This table keeps every finding in our own words, with what
we changed and the test or run that now covers it. "Not built yet" means the part
that carries the fix is still on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Exchanging n_n and n_p in the model code moves the STINV_1 thresholds by only
       2 to 6% of Vdd, so every AE/Vdd figure stays under 10% and the swap goes
       unnoticed. Only the supply gain of V_LH tells the two apart.
     - blocks a requirement
     - Spec rows hold the supply-gain error of each threshold to 20%, and the
       slope-factor fault points at the model rows. A unit test evaluates eqs. (8) and
       (12) with unequal slope factors in both orders against hand values.
     - Not built yet (model tool, model bench, ``model_slope_swapped``). See also S3.
   * - R2
     - A long channel in STINV_1 starves pfet_01v8 at ss -40 C (0.47 pA/um at
       L = 0.35 um), removes the hysteresis there, empties the fit window and makes
       n_n equal to n_p.
     - blocks a requirement
     - Every device has L = 0.15 um, and the feedback study sweeps W only.
     - INV_1 has L = 0.15 um throughout, and its generator refuses any other length
       (``tests/test_generators.py``). STINV_1 and the study are not built yet.
   * - R3
     - V_HL was called the falling threshold in one place and the rising one in
       another, which would compare eq. (8) with the wrong sweep.
     - fails a check
     - V_up (input rising, output falling) is the reference's V_HL, and V_down is V_LH.
     - ``benches/core_sweep.py`` takes V_up from the rising sweep as the falling
       crossing of Y, tested on made-up curves in ``tests/test_core_sweep.py``. The
       model bench is not built yet.
   * - R4
     - ``make`` wrote the committed views in place, so the rebuilt check compared a
       file with itself and a stale view could pass.
     - fails a check
     - ``make`` writes only into ``build/``. ``make views`` copies LEF and Verilog into
       ``lef/`` and ``verilog/``, and each ``[[rebuilt]]`` pair names both folders.
     - The rebuilt check of every CI run, which pairs ``lef/``, ``lib/`` and ``verilog/``
       with ``build/lef``, ``build/lib`` and ``build/verilog``. ``make`` writes only into
       ``build/``, and ``make views`` copies the three folders.
   * - R5
     - The Schmitt core is slow (microseconds at tt, milliseconds at ss for 2 fF), and
       ss delays are 600 to 1,400 times tt. A time axis scaled from tt never lets the
       cell switch.
     - fails a check
     - Every time axis at a corner comes from a measured step response there.
     - ``char/step_probe.py`` measures the step response at each corner, and the
       ``step_ns`` of INV_1 at the skewed corners is set from it. Its ``ngspice`` tests
       hold the tt falling delay to a half-step rerun (1%) and to ngspice's own
       ``.meas`` in a separate deck (2%). ``char/characterise.py`` probes every cell at
       1 fF and 50 fF at each corner and sets the slew index, the settle time and the
       largest time step of each transient from it, so INV_1's slews run from 0.286 us
       to 44.2 us at tt and from 0.531 ms to 77.8 ms at ss
       (``tests/test_characterise.py`` holds the grid and time-axis rules). The arcs
       check of every CI run compares the tables with its own ngspice runs at both
       corners. The hysteresis, swing and supply benches take their time axes from a
       step response of the cell at the corner of each run (``benches/runs.py``), and
       the supply bench doubles its triangle period from there (L2). The speed cost is
       in the datasheet's comparison with the kit, from ``benches/kit_comparison.py``.
   * - R6
     - With only gmin added, ngspice's step control idles at nanoamp currents and
       slews and supply peaks come out wrong by factors of 2 to 5.
     - fails a check
     - ``[spice] options`` in ``signoff/nelvet.toml`` carries gmin and the integration
       controls, and every project tool reads them from there.
     - Every tool reads the options through ``nelvet/config.py`` (tested). The
       ``ngspice`` tests in ``tests/test_characterise.py`` rerun one INV_1 arc at tt
       (10 fF, 5.88 us slew) and one supply edge (Y rising into 1 pF on a 10 ms slew)
       at half the largest time step, and hold delay, slew and peak VPWR current to 1%.
       The same supply edge's peak is held to 1 pF times its steepest dV/dt within 5%,
       and its signed charge to 1 pF times 0.5 V within 2%.
   * - R7
     - The supply check accepted a doubled charge, failed a correct cell with a
       10%-90% window and let a swapped edge pass through crowbar charge.
     - blocks a requirement
     - Edge windows run from 2% to 98% of the swing. The signed charge must equal
       C dV_out within 2% on both edges, and the rising peak is held to C max(dV/dt).
       The bound on the falling edge's VPWR charge was dropped (L2).
     - ``benches/supply.py`` integrates each supply's current over the windows in Python
       and prints the signed charge over C dV_out for both edges and the rising peak
       over 1 pF times the steepest slope of Y (L18). In CI, ``inv_1_rise_peak`` passes
       at tt and ss (1.021 and 1.003), and the charge rows pass at both (0.997 and 0.996
       at tt, 0.996 and 0.996 at ss, L7). ``tests/test_supply.py`` holds one charge and
       one peak to hand values and catches a swapped or doubled current. STINV_1's charge
       rows pass at tt (1.001 and 1.000) and ss (0.981 and 0.999), and its rising peak
       comes out at 1.542 at tt and 1.052 at ss, because at the peak 0.93 nA of the
       2.22 nA from VPWR leaves through VGND at tt while A is still at 0.25 V. That row
       stays on ``signoff/pending``.
   * - R8
     - With the Vm,n cut at tt the output never crosses mid-rail. A bench that exits
       with an error there is counted as broken, so the fault is not caught.
     - fails a check
     - A threshold that is never crossed is printed as no number, which fails the row,
       and the bench exits non-zero only when ngspice fails.
     - ``benches/hysteresis.py`` prints ``v_up_mv = no number`` where Y never crosses
       0.25 V, and signoff reports such a row as not measured. A ``tests/cases`` copy
       of the extracted INV_1 with M2's source cut off from vmn prints no number for
       V_up at tt and exits 0 (``tests/test_hysteresis.py``). In CI the
       ``stinv_vmn_cut_v_up`` fault, which leaves the sources of STINV_1's M2 floating,
       prints no number for V_up at all four corners, ss included, and is caught by
       ``stinv_1_v_up``. STINV_1 was sized against its limits alone and was not
       weakened for the fault.
   * - R9
     - The case against pfet_01v8_hvt used a current that was mostly gmin leak. At
       gmin 1e-15 an hvt inverter does switch at ss.
     - blocks a requirement
     - The datasheet argues from speed, switching point and hysteresis, each from a
       bench of ours at gmin 1e-15.
     - ``benches/device_choice.py`` runs INV_1's schematic core with pfet_01v8, with
       pfet_01v8_hvt at the same widths and with 18 times the hvt fingers, at tt and
       ss. With gmin 1e-18 (L10) the hvt device carries 499 times less current than
       pfet_01v8 at ss, the hvt core's rising edge is 143 times slower at tt, its M1/M2
       switching point falls to 0.27 Vdd at ss, and its hysteresis at ss falls to
       3.9 mV (datasheet, Device choice). ``tests/test_device_choice.py`` holds the
       on-current ratio to a direct operating point, the switching point to a
       bisection of operating points and the leakage to a deck that sums the supplies.
   * - R10
     - Timing-driven placement deletes BUF_2 and puts a buffer in front of STINV_1.
     - degrades a figure
     - The block is placed as written, every instance dont_touch, and its routed
       netlist is compared with the written one.
     - The block's first stage (issue 15). Timing-driven placement and port buffering are
       off (``GPL_TIMING_DRIVEN = 0``, ``DONT_BUFFER_PORTS = 1``), the resizer's repair
       steps are replaced by ``block/as_written.tcl``, and ``block/dont_touch.tcl`` marks
       every instance and net dont_touch from the power grid on. In CI,
       ``tests/test_block_netlist.py`` compares ``build/block/6_final.v``, written from the
       final odb, with ``block/nelvet_block.v`` instance by instance and net by net. BUF_2 is
       not drawn yet, so the deletion itself has not been tried on this flow.
   * - R11
     - Two bistable cells in one DC sweep disturb each other when ngspice restarts at
       one cell's jump.
     - degrades a figure
     - One cell under test per sweep.
     - ``benches/hysteresis.py`` writes one deck for each sweep with exactly one cell
       in it, and ramps the input slowly in a transient, so there is no restart. The
       ramp takes 16,000 times the slower step delay at the corner. Halving its rate
       moves each INV_1 threshold by 0.35 mV or less at tt and ss, and the tt
       thresholds lie within 0.7 mV of a second, thirteen times slower ramp whose
       crossings ngspice's own measure takes
       (``tests/test_hysteresis.py``).
   * - R12
     - The 2-core CI budget added up to 58 minutes.
     - degrades a figure
     - One ngspice session per cell and corner, stage times printed, 15 minutes in hand.
     - ``.ci/run`` prints the time of every stage. The datasheet's build section gives
       the times of the run that made them. The characteriser runs one ngspice process
       per cell and corner, two at once by default. ngspice starts two OpenMP threads
       per process unless its start-up file sets ``num_threads``, and on two cores that
       made the characterisation stage take 578 s instead of about 70 s, so
       ``nelvet/ngspice.py`` writes ``set num_threads=1`` into every run folder
       (``tests/test_ngspice.py``). A ``.lib`` line on ``sky130.lib.spice`` makes
       ngspice read every section of the library, 8 to 10 s for each process. Every tool
       now includes its section's files directly (``nelvet.ngspice.model_lines``, the
       same files that signoff's header includes), about 0.5 s. ``make lib`` with two
       processes reported 79 s before and 10 s after, with the same Liberty.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A core that passes tt and ss can stick or fail to set at the skewed cold
       corners, where the n/p current ratio reaches 3,600. The all-minimum INV_1 shows
       it: V_down is 45.5 mV at sf -40 C and V_up 465.5 mV at fs -40 C, both outside
       0.1 Vdd to 0.9 Vdd, while tt and ss pass.
     - blocks a requirement
     - INV_1 is sized on all four corners (M1 0.65 um, M2 0.50 um). The configuration
       has the corners sf_n40 and fs_n40, where logic and the hysteresis and swing rows
       must hold too, and the ncl bench will run there.
     - The sizing run of ``benches/core_sweep.py`` (datasheet). signoff's logic check
       passes at sf_n40 and fs_n40 for every logic cell, and the hysteresis, swing and
       ncl rows run there. TH22_1 and TH23W2_1 still miss V_down at sf_n40 (L22).
   * - S2
     - Sweeping a threshold gate with its inputs tied counts the contention of the set
       network against the hold network as hysteresis. One input moving alone against
       the others sees a window of only about 15 mV at tt.
     - blocks a requirement
     - The hysteresis bench also sweeps each input alone, with the others at levels
       that let it set and reset the gate, and holds the least V_up - V_down and every
       threshold to the same limits.
     - The rows ``th22_1_input_hysteresis``, ``th22_1_input_threshold_low`` and
       ``th22_1_input_threshold_high`` and their TH23W2_1 twins, at every corner, take
       their figures from the per-input sweeps of ``benches/hysteresis.py``. They pass
       in CI; the least per-input hysteresis is given in the datasheet.
   * - S3
     - The 20% supply-gain rows cannot tell exchanged slope factors apart when they
       are close. With n_n = 1.30 and n_p = 1.39 the gains of eqs. (8) and (12) are
       0.683 and 0.281, and exchanged they are 0.719 and 0.317, changes of 5% and 13%.
     - blocks a requirement
     - A further row runs the model code with fixed factors n_n = 1.2 and n_p = 1.6
       and holds both gains within 1% of the hand values 0.6226 and 0.2239. Exchanged,
       they become 0.7761 and 0.3774, so the slope-factor fault points at this row.
     - Not built yet (model tool).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - Thirty mismatch samples of the extracted INV_1 put V_down below 50 mV at sf -40 C
       and V_up above 450 mV at fs -40 C, although every nominal figure passes. Such a
       gate can stay set when its driver swings only to within 2% of a rail.
     - fails a check
     - Threshold and hysteresis rows with 30 samples at every corner. Sizing fixes the
       cause, and a row that still fails stays listed with its figures.
     - The rows ``inv_1_v_up_mismatch``, ``inv_1_v_down_mismatch`` and
       ``inv_1_hysteresis_mismatch`` run in CI at all four corners and fail as L1 says:
       V_up reaches 476.6 mV at fs -40 C, V_down falls to 13.9 mV at sf -40 C and the
       hysteresis to 38.1 mV at fs -40 C. They stay on ``signoff/pending`` with their
       ranges. A sizing study of single devices up to the template's zones, two to six
       fingers and the sizes named here found no cell under about 22 sites that holds
       every sample (datasheet, Mismatch), so INV_1 keeps its sizes. The schematic
       sizing named here (1.30/1.00/0.84/0.84 um) kept 0.9 mV to spare on signoff's
       draws, not 7.6 mV, and needs two fingers per device in the template, where it
       keeps the thresholds of today's cell.
   * - L2
     - The bound of 0.05 CV on the falling edge's VPWR charge fails a correct INV_1,
       because the 2% point sits on the slow droop before the snap and the window adds
       up the static crowbar current near V_up. A fixed triangle period measures the
       input ramp, not the cell.
     - fails a check
     - The bound is dropped and the charge is printed. Each corner's period doubles
       until both VPWR peaks move by less than 2%, and is printed with them.
     - ``benches/supply.py`` starts at 50 step delays with 1 pF and doubles, at most 12
       times. In CI INV_1's period settles at 17.9 s at tt (8 doublings) and 45,462 s
       at ss (9 doublings), and the falling edge's VPWR charge is 12.4 CV at tt and
       10.3 CV at ss. STINV_1's settles at ss only at the twelfth and last doubling
       (36,241 s). ``tests/test_supply.py`` covers the doubling, its count limit and the
       2% test in both orders.
   * - L3
     - signoff runs a command bench once for each corner and sample, so per-input
       sweeps in every sampled run would cost more than the whole CI budget.
     - blocks a requirement
     - Sampled rows take their figures from one sweep per cell (tied inputs for a
       threshold gate), and per-input sweeps run in the unsampled run at each corner.
     - ``benches/hysteresis.py`` runs the per-input sweeps only where ``SIGNOFF_SEED``
       is empty (``tests/test_hysteresis.py``). Each run takes one step response and
       one sweep, 2.3 to 2.7 s of CPU for INV_1 (twelve sampled runs timed outside
       signoff, three at each corner), so the 120 sampled runs cost about 5 minutes of
       CPU.
   * - L4
     - A row with samples and no ``corners`` key runs at tt alone, where INV_1 passes,
       so the failures at sf -40 C and fs -40 C would not show.
     - fails a check
     - Every samples row names all four corners, and a test rejects one that does not.
     - The three INV_1 mismatch rows name tt, ss, sf_n40 and fs_n40.
       ``nelvet.config.sampled_rows_missing_corners`` finds a samples row without
       every corner, and ``tests/test_config.py`` runs it on ``signoff/nelvet.toml`` and
       on a case with a row that lacks the key and one that names tt alone.
   * - L5
     - A layout fault whose entry has no ``build`` leaves the old GDS in the copy, so
       LVS passes and the Vm,n cut is not caught.
     - fails a check
     - Each layout fault builds the patched cell alone through a per-cell make target.
     - ``make cell-layout CELL=...`` deletes the cell's GDS, LEF and extracted netlist and
       remakes the GDS and LEF. It stops before ``signoff extract``, which refuses a
       layout that does not match its schematic, so a cut cell would fail its build
       and be no catch; signoff extracts the patched GDS itself (``make cell`` adds the
       extraction for normal use). The two ``stinv_vmn_cut`` entries of
       ``signoff/nelvet.toml`` build with it, and in CI the cut is caught by
       ``lvs:nelvet__stinv_1`` (an extra net on M2's sources) and by
       ``spec:stinv_1_v_up``.
   * - L6
     - The ncl bench over every order of TH34W2_1's inputs at a fixed step of ten
       delays would take about 24 minutes of two cores.
     - blocks a requirement
     - Each step ends when the output and inner nodes settle, with an upper bound from
       the step response, and the cost per step is measured on TH23W2_1 first.
     - ``benches/ncl.py`` runs the netlist in ngspice's shared library and starts each
       step once Y, yb, g, vmp and vmn have settled, with ten tied step responses as the
       bound. On the extracted TH23W2_1 a step costs 81 to 105 ms of CPU over the four
       corners (271 steps each, CI run of c62a489), so TH34W2_1's 5,577 steps would take
       about 17 minutes of two cores. That still breaks the plan, and the projection is
       carried to the TH34W2_1 issue.
   * - L7
     - At ss -40 C the supply triangle settles at a period of 44,900 s, and the 2-98%
       windows last about 800 s. Over that time the gmin leak of the drain junctions
       (1e-15 S each, about 0.5 fA at 0.5 V) carries 1.12 C dV_out through VPB and VNB
       instead of VPWR and VGND, so Q_VPWR - Q_VGND comes out at -0.08 C dV_out on
       both edges. The cell is not at fault.
     - fails a check
     - gmin is set by measurement (L10), and abstol with it.
     - Closed. In CI on the final commit the four ss charge rows pass: INV_1 0.996 and
       0.996 (period 45,462 s) and STINV_1 0.981 and 0.999 (36,241 s), and they have
       left ``signoff/pending``. The well ties carry 0.0013 and -0.0009 C dV_out for
       INV_1, against 1.12 and 1.04 before. ``tests/test_floor.py`` reruns INV_1's ss
       edges at a fixed period of 45,460 s at a tenth of gmin and of abstol and holds
       both charge ratios, both peaks, the peak ratio and the falling VPWR charge to 1%,
       and the charge ratios to 1 within 2%.
   * - L8
     - signoff's decks run with the kit's ngspice start-up settings
       (``libs.tech/ngspice/spinit``: ``ngbehavior=hsa`` and ``ng_nomodcheck``), and
       the project's runs did not. The nominal figures agree, but the same seed draws
       other mismatch values, so the benches' samples were not the ones the kit's
       settings give (least V_down at sf -40 C 26.4 mV without them, 13.9 mV with
       them). Under the same settings ngspice's DC sweep does not start each point
       from the last, so a bistable cell's DC sweep jumps between its states.
     - fails a check
     - ``nelvet.ngspice.single_thread`` writes the kit's start-up lines, read from
       ``PDK_ROOT`` at run time, with ``num_threads=1`` into every run folder. The
       hysteresis bench ramps in a transient, never a DC sweep.
     - ``tests/test_ngspice.py`` (the start-up file, and a missing or garbled kit
       file). Liberty is unchanged by the settings (``make lib``, rebuilt check).
       The DC agreement test of ``benches/core_sweep.py`` is now a listed miss
       (strict xfail), and the hysteresis bench's second estimate is a slower
       transient ramp measured by ngspice.
   * - L9
     - At ss -40 C the currents of the core near its thresholds are a few fA, as small
       as the leakage of the drain junctions. The extracted INV_1 has V_up 384.6 mV and
       V_down 184.7 mV at ss, its schematic 357.9 mV and 203.5 mV. Dropping the
       junction areas (ad, as, pd, ps) from the extracted netlist gives the
       schematic's figures again, and lowering gmin to 1e-18 moves neither by more
       than 1.8 mV, so the cause is the junctions' own leakage in the models. At tt and
       at the skewed corners the two agree within 4 mV.
     - degrades a figure
     - Sizes are judged on the extracted layout, never on the schematic alone at ss.
       Benches that run schematics (the device choice) say so beside their figures.
     - STINV_1's sizes were chosen on extracted layouts of each candidate, under
       mismatch at fs and sf -40 C (datasheet, STINV_1, Sizing). The device-choice
       figures are marked as schematic runs.
   * - L10
     - gmin 1e-15 was larger than the cells' own leakage at ss -40 C. In the
       characteriser's ss deck the extracted INV_1 drew 0.60 fA from VPWR with A low at
       gmin 1e-15 and 0.11 fA at 1e-18, so the ss Liberty leakage was about ten times the
       cell's, and signoff's arcs check agreed only because it ran with the same options.
     - degrades a figure
     - gmin is the largest value at which a tenth of it moves no reported ss figure by
       more than 1% and no threshold by more than 0.5 mV, with the supply bench held at
       the period found at the candidate (L15). abstol is chosen the same way.
     - ``benches/floor.py`` compares 631 figures: every Liberty number at ss, the
       supply bench at ss, thresholds at every corner and the swing at ss. gmin 1e-18
       and abstol 1e-17 hold (worst moves 0.77% and 0.40 mV), gmin 1e-17 moves INV_1's
       ss leakage by 7.1% and abstol 1e-16 its ss energy by 1.1% (datasheet, Simulator
       floors; reports in ``doc/floor/``). ``tests/test_floor.py`` reruns the ss leakage
       of INV_1 and STINV_1 in every state and one ss supply triangle at a tenth of each
       floor and requires every figure to move less than 1%, and its unit tests fail a
       move just past 1% (0.5 mV for a threshold) in either direction. INV_1's ss leakage
       went from 0.526 and 0.531 fW to 0.054 and 0.076 fW, STINV_1's from 4.32 and
       2.35 fW to 1.99 and 0.48 fW.
   * - L11
     - A fresh draw of 30 mismatch samples at review (seed held back) put STINV_1's V_down
       at 49.85 mV at sf -40 C, while the fixed seeds pass with 55.1 mV (both with gmin
       1e-15; 54.8 mV with today's options). Nominal 66.5 mV and sigma 7.1 mV leave about
       2.3 sigma, so a draw of 30 passes about three times in four.
     - degrades a figure
     - The fresh draw is a score, not a gate. Its miss stands on ``signoff/pending``
       under a ``review:`` key and leaves when three draws of our own (90 samples) give
       a mean less three sigma of at least 50 mV.
     - Open, as ``review:stinv_1_v_down_fresh_draw``. Seeds 101 to 103 with today's
       options give a mean of 67.4 mV, a sigma of 7.7 mV and a mean less three sigma of
       44.4 mV, with one sample at 49.5 mV (datasheet, STINV_1). It waits for the
       STINV_1 feedback study.
   * - L12
     - With no filler the flow leaves gaps in the rows. Every cell's nwell reaches 0.19 um
       past its side edges, so a gap of one to three sites leaves the nwells of its
       neighbours closer than nwell.2a, and a wider gap leaves an nwell island with no tap.
     - fails a check
     - FILL1 (one site of the row's wells, implants and rails) is drawn with the block's
       first stage and is the platform's ``FILL_CELLS``. The netlist comparison leaves
       taps and fillers out.
     - signoff's routed check in CI: Magic's and KLayout's DRC of the block's GDS, and LVS
       of all 132 devices. FILL1's own drc, abutment, lvs, lef and leakage rows.
   * - L15
     - The supply bench's period stops on a 2% test and the falling edge's VPWR charge
       grows with the period, so a change of gmin that moves the stop by one doubling
       moves those figures by about 100% for a correct cell.
     - fails a check
     - The floor comparison runs the bench at the candidate and repeats its last
       triangle at the period found there with the finer option.
     - ``benches/floor.py`` (``supply_pair``) and the fixed period of
       ``tests/test_floor.py``. At gmin 1e-17 the doubling stopped at 90,860 s for INV_1,
       at 1e-18 at 45,462 s, one doubling apart, as the finding says.
   * - L16
     - A review row that leaves after three passing draws of 30 leaves by chance about
       40% of the time with no change to the cell.
     - degrades a figure
     - Exit by mean less three sigma over 90 samples (L11).
     - The reason of ``review:stinv_1_v_down_fresh_draw`` states that exit and the
       figures of the three draws.
   * - L17
     - (found in the project, issue 14) The kit's transistors carry body resistor networks
       (rbodymod 1, 50 ohm), and ngspice solves VPB's branch current as a difference of
       terms of their conductance times Vdd. Its rounding error is about 0.03 fA in
       INV_1 and 1.2 fA in STINV_1, as large as the leakage at ss, so with gmin 1e-18
       STINV_1's ss leakage with A high summed to -0.13 fW. With node 0 at VPWR the
       error moves to VNB, which shows where it comes from.
     - fails a check
     - The characteriser, the supply bench, the device-choice bench and the kit
       comparison take VPB's current from KCL over every other source and the load,
       which sits behind a 0 V source of its own (``nelvet.ngspice.balance``).
     - ``tests/test_floor.py`` holds every ss leakage state of the committed Liberty to
       a second simulation whose node 0 is VPWR, where VPB's current is clean, within 2%.
       Unit tests in ``tests/test_characterise.py``, ``test_supply.py``,
       ``test_device_choice.py`` and ``test_kit_comparison.py`` give VPB a wrong current
       of its own and hold the result to KCL. signoff's arcs check sums every source's
       branch current itself and fails STINV_1's ss leakage with A high (0.99 fW against
       0.48 fW), so that item is on ``signoff/pending`` with a ``tool:`` reason and the
       test above stands in for it.
   * - L18
     - (found in the project, issue 14) The supply bench took the steepest dV/dt of Y from
       the secant between samples. At ss the output snaps in steps of about 1 ms, and
       halving the largest time step moved STINV_1's rising peak ratio from 1.016 to
       1.039, and a tenth of gmin moved it by 1.7%.
     - degrades a figure
     - C dV/dt comes from the load's own current at each time point.
     - The same halving now moves it by 0.006% (1.0519 to 1.0518), and the floor study
       by at most 0.13%. ``tests/test_supply.py`` gives the load a current 10% off the
       samples of Y and holds the slope to the load, and its tt ngspice test still holds
       the peak to a secant taken from the waveform within 5%. STINV_1's ss ratio is
       now 1.052, over the 1.05 limit, and the row stays on ``signoff/pending``.
   * - L19
     - (found in the project, issue 14) A netlist that gives its devices no junction areas
       (our schematics, the kit's cell netlists) gets BSIM4's saturation current of
       1e-14 A for each junction, so at ss every reverse-biased junction leaks 10 fA,
       against less than 0.1 fA with the extracted areas. The device-choice and kit
       comparison leakage at ss is mostly that.
     - degrades a figure
     - The datasheet says so beside those figures. Liberty, the signoff rows and sizing
       use the extracted netlists, which carry their areas.
     - ``tests/test_ngspice.py`` runs one p device with and without the extracted
       areas at ss and holds the first to 1e-14 A within 5% and the second under 0.1 fA.
   * - L20
     - (found in the project, issue 9) Newton, gmin stepping and source stepping find
       no operating point for the extracted TH22_1 at fs -40 C and TH23W2_1 at sf -40 C,
       because the junctions of their stack nodes leak only a few aA there. ngspice's
       last resort, a pseudo-transient, stopped after 10 us with the core between its
       states: TH23W2_1 came up with Y at 0.12 V with every input low and at 0 V with
       every input high.
     - fails a check
     - ``[spice] init`` runs that pseudo-transient for 1 s (``optran 1 1 1 1e-3 1 0``),
       which settles both gates. Every tool writes it into its runs' start-up file and
       the ncl bench sends it to the shared library. A circuit that converges by Newton,
       gmin or source stepping never reaches it.
     - ``tests/test_ngspice.py`` starts both extracted gates at sf_n40 and fs_n40 with
       every input low and high and holds Y within 10 mV of its rail.
   * - L21
     - (found in the project, issue 9) In a set or reset threshold gate g, vmp and vmn
       come to rest through a device in weak inversion, away from the rails and slowly:
       with every input of TH23W2_1 high at sf -40 C, g sits near 0.37 V and still moves
       after ten step responses. A bench step that waits for every node to stop would
       always run to its bound there.
     - degrades a figure
     - The ncl bench takes a node within 10% of a rail and moving towards it as settled,
       and counts the steps that reach the bound as ``unsettled`` without judging them;
       Y is compared with the model at the end of every step either way.
     - ``tests/test_ncl.py`` (settling cases in both directions). The count is printed
       in every ncl run.
   * - L22
     - (found in the project, issue 9) The threshold gates were sized on their
       schematics, with about 6 mV of nominal margin at the skewed corners. The extracted
       layouts move V_down at sf -40 C down by 12 to 16 mV, to 49.4 mV (TH22_1) and
       40.8 mV (TH23W2_1), as L9 warned for STINV_1.
     - fails a check
     - The rows stay on ``signoff/pending`` with their figures. Weaker hold devices moved
       both skewed thresholds the wrong way on the schematic. The next sizing round runs
       on extracted candidates, as STINV_1's did.
     - ``th22_1_v_down`` and ``th23w2_1_v_down`` at sf_n40, listed.
   * - L23
     - (found in the project, issue 9) The characteriser moved the measured input one
       twentieth of an edge after the last move of its path. For a threshold gate that
       move shares charge with the stack nodes, and the core is still settling: TH22_1's
       A rising with B high at tt came out at 18.7 us against 14.0 us after a long wait,
       and signoff's arcs check failed 44 items by up to 37%.
     - fails a check
     - Every move of a path, the last one too, is held for the cell's ``step_ns``
       (120 ms for TH22_1, 160 ms for TH23W2_1), the hold that signoff's own arcs runs
       give each vector, with the largest step of a held path at a twentieth of the hold.
       At tt a hold of 4 edges gave 15.4 us, 12 edges 14.3 us and 40 edges 14.0 us; at ss
       the delay still falls with the hold (16.3 ms after 0.1 s, 10.5 ms after 2.9 s). The
       largest step of every transient went from a hundredth to a twentieth of an edge.
     - signoff's arcs check in CI (c62a489, 48a1d8e): every tt arc passes; the ss misses
       that remain are listed on ``signoff/pending``.
   * - L24
     - (found in the project, issue 15) The block router could not reach two input pins of
       the hand-planned gates. OpenROAD found no access point on TH22_1's B (DRT-0073): the
       pin's column carried contacts of other nets on the tracks above and below it, which
       leaves 0.215 um of met1 where the router's contact needs 0.23 um. TH23W2_1's B sat
       under the cell's own met2 on three tracks, so the detailed router still shorted q0_f
       to the cell's met1 after eleven iterations, and once B had room, the router's via put
       0.32 um of met2 across the row between the cell's met2 wires, 0.11 um from each.
     - blocks a requirement
     - TH22_1's B pad moved to a bare column of its own between the B and A groups, which
       widens the cell from 29 to 31 sites. TH23W2_1's h2 runs on met2 track 5 and its B pin
       on track 4, which leaves met2 free above B. The platform sets the kit's M1M2_PR_M
       (met2 along the row) as the router's default via1.
     - ``make block`` in CI, which stops on a detailed route with any violation
       (``nelvet/route_report.py``, ``tests/test_route_report.py``), and signoff's routed
       check.
   * - L25
     - (found in the project, issue 15) The kit's tap distance, in OpenROAD's checkerboard,
       puts a tap every 13.8 um (30 sites) in the first and last rows, narrower than
       TH22_1, STINV_1 and TH23W2_1 (31 to 36 sites), so detailed placement failed. Taps
       every 27.6 um placed them, but left cells farther than 15 um from a tap, which
       Magic's LU.2 and LU.3 rules refused (45 errors).
     - fails a check
     - The kit's distance stays, and the die is 8 rows of 121 sites, so that the inner rows
       hold the eight wide cells between their taps.
     - signoff's routed check in CI (Magic's DRC, LU rules included).
   * - L26
     - (found in the project, issue 15) The flow's resizer (repair_design, repair_timing)
       and clock tree synthesis stop at once on a library with no buffer (RSZ-0022,
       RSZ-0110). global_connect skips every dont_touch instance (ODB-0383), which would
       leave the cells' supply pins off the grid, and every dont_touch net (ODB-0379),
       which left all 681 fillers' supply pins open in the odb while the GDS still passed
       DRC and LVS, because a filler has no device.
     - blocks a requirement
     - ``block/as_written.tcl`` replaces the repair steps with a check that no net breaks
       its slew or capacitance limit, ``block/no_clock.tcl`` replaces clock tree synthesis
       (and refuses an SDC with a clock), and dont_touch is set after the power grid, on the
       instances and the signal nets only.
     - LVS of the routed block in signoff's routed check, which matches the supply pins
       of every device, and the netlist comparison. The fillers' supply pins were read
       from ``build/block/6_final.odb`` with openroad once (0 of 681 open); no test holds
       them.
   * - L27
     - (found in the project, issue 27) The datasheet overstated STINV_1's mismatch margin
       and least hysteresis, and named stale arc misses.
     - degrades a figure
     - Corrected.
     - The arcs and spec checks in CI on 9aacd04. No test holds the text.
