Design review table
===================

The table holds each finding of the design review of the hopcoil plan, with the case that fails without the fix as the review gives it, its severity, the fix in hopcoil or the reason there is none yet, and the test or run that covers it. A finding whose part is not built yet says so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 22 25 25

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 1
     - The tank was sized on the paper's Rp, which is the substrate branch only
     - high
     - 3 turns, 250 µm, w = 10 µm at 2.4 GHz: the winding loss as a parallel resistance is 336 Ω against Rp ≥ 1.6 kΩ, so a pair sized on Rp never starts
     - ``hopcoil::model`` reports R_tank = Q ωLs from the full grounded-port Q, and the ``model`` bench prints it as ``rp_ohm``. Cs of the underpass is part of Q. The tank sizing that will use R_tank is not built yet (``unbuilt:tank_sizing``)
     - ``model-r-tank-*`` and ``bench-run-2`` in ``make test``. The ``startup`` bench and the test of the predicted gm·R_tank are not built yet, so no test covers the sizing itself
   * - 2
     - The MIM corner spread ignored the kit's edge term ``sw_cap_mim_dw``
     - high
     - a 3 µm unit grows 18% at the high corner (23.5 fF against 20.1 fF from ``sw_cap_mim_ca`` alone)
     - ``hopcoil::stack`` reads ``ca`` and ``dw`` at the three corners. The bank and its characterisation are not built yet
     - ``stack-mim-*`` cases of ``tests/stack.test`` for the values read. No test covers the unit's capacitance yet
   * - 3
     - The paper's 8 nH fixed-w, fixed-s case has no point inside the element bounds of its section 4
     - high
     - at w = 15 µm, Cs ≤ 30 fF allows N ≤ 3.86 and Cox ≤ 180 fF allows Ls ≤ 5.2 nH, so a feasibility-checked start draws forever
     - The section 4 bounds are the option ``-bounds paper``, which ``hopcoil paper`` uses for the free case only. The optimiser's start stops after a count of draws (``-draws``), and the grid stops when no point is feasible. Both errors name the constraint set
     - ``genetic-infeasible`` and ``grid-infeasible-bounds`` (the fixed case with the bounds switched on), ``genetic-cli-infeasible-genetic`` and ``genetic-cli-infeasible-grid`` (the same through the command line, which must exit non-zero), ``genetic-draws-bound``, and ``paper-within-1pct-*`` for the fixed case without the bounds
   * - 4
     - Calibration to 2.50 GHz missed at ss
     - high
     - with ``vtune`` at mid-rail the varactor sits near its maximum, and a 4-step search ending at code 0 never counts code 0
     - Not built yet (``unbuilt:band_select_fsm``, ``hopcoil:spec:cal_error``)
     - No test covers it yet
   * - 5
     - gm of one pair transistor on the extracted netlist reads one finger
     - medium
     - an nf = 4 device extracts as four devices, so a 10-finger pair at gm·R = 3 reports 0.3
     - Not built yet (``hopcoil:spec:gm_rp``)
     - No test covers it yet
   * - 6
     - A small MSB shrink is not caught by the overlap row
     - medium
     - shrinking bit 3 by 10% raises the 7-to-8 overlap to 84%
     - Not built yet (``unbuilt:fault_msb_cap_shrunk``)
     - No test covers it yet
   * - 7
     - The bench budget broke the 60-minute CI limit
     - high
     - cal 51 runs × 3 min and tune 7 × 5 min make 188 core-minutes
     - Every bench is a command bench on one thread. The ``model`` bench runs in about a second a corner, and the user guide keeps the measured time of ``make``, ``make test`` and the sign-off run. ``.ci/run`` prints its own total. The long benches are not built yet
     - The run times in the user guide and the total that ``.ci/run`` prints
   * - 8
     - The transcription prints t_eff = δ (1 − e^(−l/δ))
     - medium
     - for l = 2500 µm and δ = 1.7 µm this gives t_eff = δ, thicker than the 1.26 µm metal
     - ``hopcoil::model`` uses t_eff = δ (1 − e^(−t/δ))
     - ``model-rs-10ghz`` holds Rs at 10 GHz, where δ = 0.96 µm < t, against a hand value, and ``model-rs-not-transcribed`` shows that the transcribed form misses it
   * - 9
     - The transcription divides the last term of Q by Rs²
     - medium
     - ω² Ls (Cs + Cp)/Rs² has the unit 1/Ω², so Q would change with the unit of resistance
     - ``hopcoil::model`` uses ω² Ls (Cs + Cp)
     - ``model-q-spice-*`` hold Q against ngspice ``.ac`` within 1% at 1.6 GHz and 2.4 GHz, and ``model-q-not-transcribed`` shows that the transcribed form misses it
   * - 10
     - The transcription calls Pm a crossover probability in section 4 (6)
     - low
     - two crossover probabilities would leave mutation with no rate
     - ``-pm`` is the mutation probability (default 0.2) and ``-pc`` the crossover probability (default 0.3). The user guide gives every default of the optimiser
     - ``genetic-pm-drives-mutation`` and ``genetic-pc-drives-crossover`` (a run with Pm = 0 mutates nothing and one with Pc = 0 crosses nothing)
