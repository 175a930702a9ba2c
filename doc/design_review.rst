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
       corners. The supply bench and the speed-cost figure are not built yet.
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
       C dV_out within 2% on both edges, the VPWR charge on the falling edge stays
       under 0.05 CV, and the rising peak is held to C max(dV/dt).
     - The rows ``inv_1_rise_charge``, ``inv_1_fall_charge``, ``inv_1_fall_vpwr_charge``
       and ``inv_1_rise_peak`` are written. The supply bench is not built yet.
   * - R8
     - With the Vm,n cut at tt the output never crosses mid-rail. A bench that exits
       with an error there is counted as broken, so the fault is not caught.
     - fails a check
     - A threshold that is never crossed is printed as no number, which fails the row,
       and the bench exits non-zero only when ngspice fails.
     - ``benches/core_sweep.py`` reports "no number" for a curve that never crosses
       (tested). The hysteresis bench and the ``stinv_vmn_cut`` fault are not built yet.
   * - R9
     - The case against pfet_01v8_hvt used a current that was mostly gmin leak. At
       gmin 1e-15 an hvt inverter does switch at ss.
     - blocks a requirement
     - The datasheet argues from speed, switching point and hysteresis, each from a
       bench of ours at gmin 1e-15.
     - Not built yet (device-choice bench).
   * - R10
     - Timing-driven placement deletes BUF_2 and puts a buffer in front of STINV_1.
     - degrades a figure
     - The block is placed as written, every instance dont_touch, and its routed
       netlist is compared with the written one.
     - Not built yet (routed adder).
   * - R11
     - Two bistable cells in one DC sweep disturb each other when ngspice restarts at
       one cell's jump.
     - degrades a figure
     - One cell under test per sweep.
     - ``benches/core_sweep.py`` puts exactly one cell in each deck. The hysteresis
       bench is not built yet.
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
       (``tests/test_ngspice.py``).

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
       passes at sf_n40 and fs_n40. The hysteresis, swing and ncl benches are not built
       yet.
   * - S2
     - Sweeping a threshold gate with its inputs tied counts the contention of the set
       network against the hold network as hysteresis. One input moving alone against
       the others sees a window of only about 15 mV at tt.
     - blocks a requirement
     - The hysteresis bench also sweeps each input alone, with the others at levels
       that let it set and reset the gate, and holds the least V_up - V_down and every
       threshold to the same limits.
     - Not built yet (hysteresis bench, TH22_1).
   * - S3
     - The 20% supply-gain rows cannot tell exchanged slope factors apart when they
       are close. With n_n = 1.30 and n_p = 1.39 the gains of eqs. (8) and (12) are
       0.683 and 0.281, and exchanged they are 0.719 and 0.317, changes of 5% and 13%.
     - blocks a requirement
     - A further row runs the model code with fixed factors n_n = 1.2 and n_p = 1.6
       and holds both gains within 1% of the hand values 0.6226 and 0.2239. Exchanged,
       they become 0.7761 and 0.3774, so the slope-factor fault points at this row.
     - Not built yet (model tool).
