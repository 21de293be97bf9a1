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
     - ``hopcoil tank`` takes the spiral's loss as the real part of the admittance of its grounded port, with Cs and the oxide branch of the hot end, and adds the bank, varactor, clamp and buffer losses. It sizes the pair for gm·R_tank at every corner at band 0 and band 15
     - ``model-r-tank-*`` and ``bench-run-2``; ``second-gm-rp`` in ``tests/vco_second.test`` holds the predicted gm·R_tank at tt against the ``startup`` bench within 30%; ``gm_rp/schematic`` in the sign-off run at every corner
   * - 2
     - The MIM corner spread ignored the kit's edge term ``sw_cap_mim_dw``
     - high
     - a 3 µm unit grows 18% at the high corner (23.5 fF against 20.1 fF from ``sw_cap_mim_ca`` alone)
     - ``hopcoil::stack`` reads ``ca`` and ``dw`` at the three corners, and ``hopcoil tank`` takes every MIM by the kit's own expression at each corner, with each switch characterised by ngspice at every corner
     - ``characterise-mim-kit`` (a 3 × 5 µm unit at ss_cold against ca·(w + dw)(l + dw)); ``band_low/schematic``, ``band_high/schematic`` and ``band_overlap/schematic`` in the sign-off run at every corner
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
     - ``vtune`` is held at ``vco(vtune_cal)``, the varactor's mid-capacitance at tt, and ``hopcoil tank`` sizes band 0 and band 15 at that voltage to reach 2.50 GHz and 2.30 GHz at every corner. After the search, ``rtl/band_select.v`` counts the found code and its neighbour over the full window and keeps the nearer, so code 0 and code 15 can be chosen
     - ``band-select-above-band-0``, ``band-select-just-inside-band-0``, ``band-select-just-outside-band-0`` and the same three for band 15, and ``band-select-neighbour-of-0`` and ``-of-15`` in ``tests/band_select.test``; ``cal-band0_inside``, ``cal-band0_outside`` and ``cal-band15_outside`` in ``tests/cal.test`` on the transistor VCO (``cal-band15_inside`` is a listed miss, since one count there is wider than the target's distance from its nearest band); ``cal_error/schematic`` at 2.30, 2.40 and 2.50 GHz at every corner in the sign-off run, with ss_hot at 2.50 GHz settling on code 1 at −0.16%
   * - 5
     - gm of one pair transistor on the extracted netlist reads one finger
     - medium
     - an nf = 4 device extracts as four devices, so a 10-finger pair at gm·R = 3 reports 0.3
     - The ``startup`` bench sums gm over every MOS device whose drain, gate and source are that side's nets, with ``NET__*`` pieces folded
     - ``bench-vco-startup-flat`` (the stand-in netlist split into fingers with pieces of net names, within 5% of the hierarchical form). The VCO is not laid out yet, so no extracted netlist has been summed
   * - 6
     - A small MSB shrink is not caught by the overlap row
     - medium
     - shrinking bit 3 by 10% raises the 7-to-8 overlap to 84%
     - The planted fault ``tests/faults/msb_quarter.patch`` draws bit 3 with a quarter of its units in the bank generator and the schematic, so bands 7 and 8 lie 5 unit steps apart, and ``tests/faults/msb_halved.patch`` halves it as a second case. The threshold stands in the opening lines of each patch
     - the ``msb_quarter`` and ``msb_halved`` fault entries on ``spec:band_overlap``. In the sign-off run of the CI run of 2026-12-26 on commit dbbf874, ``band_overlap`` fell to 2.7% at ss_hot under the quarter fault, which is caught, and stayed at 45.8% or more under the halved one, which stands in ``signoff/pending``
   * - 7
     - The bench budget broke the 60-minute CI limit
     - high
     - cal 51 runs × 3 min and tune 7 × 5 min make 188 core-minutes
     - Every bench is a command bench on one thread. The ``model`` bench runs in about a second a corner and the ``tune`` bench in about 29 s a corner on the schematic, and the user guide keeps the measured time of ``make``, ``make test``, the sign-off run and each bench run. ``.ci/run`` prints its own total. The ``cal`` bench simulates 226 ns a run, more than the 140 ns that the plan budgets, as finding 17 explains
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

Second round
------------

The second round read the plan again before the VCO was designed. Findings 11 to 15 are the cases of the open issue "Cases from a second review of the plan", each of which held for the plan when it was worked through. Findings 16 to 21 came from a further reader and from the sign-off command's description of its LVS. When the second round was written, every one of them concerned a part that was not built yet, except 21. The table now names the test or run that covers each, or the pending row that carries it.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 22 25 25

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 11
     - The varactor's gate oxide is overstressed
     - high
     - the tank sits at ``vdd`` and swings A on each side, so with ``vtune`` at 0 V the ``nfet_01v8`` varactor sees 1.8 V + A across its oxide, 2.1 V at the least swing the swing row allows and 2.4 V at a 1.2 V differential peak, while ngspice models no wear
     - ``hopcoil tank`` sets the low end of ``vtune`` from the largest predicted swing, biases the bank's bottom plates at 0.825 V, the middle of the window from A − 0.3 V to 1.95 V − A, and clamps the swing with two diode-connected low-threshold devices to ``vdd``. The ``tune`` bench reports the largest device voltage
     - ``stress/schematic`` and ``body_forward/schematic`` in the sign-off run at every corner; ``second-stress`` in ``tests/vco_second.test`` against vdd + A − vtune_low; ``tank-built-vtune``
   * - 12
     - Calibration can keep a band that ``vtune`` cannot pull to the target
     - high
     - codes that truly give 200.1 and 198.15 counts can both read as a tie, and keeping the lower leaves the loop 0.93% low on a band whose varactor reaches only about ±0.61% at a 0.975% step with 20% overlap
     - ``hopcoil tank`` sizes the varactor so that each side of ``vco(vtune_cal)`` reaches half the largest predicted band step plus the resolution of a 150-edge window, with 10% margin, at every corner, and prints the reach and the need. After ``done`` the ``cal`` bench steps ``vtune`` to both ends at the settled code and prints ``reach_pct``
     - ``cal_reach/schematic`` in the sign-off run at every corner and target; ``cal-second-reach`` in ``tests/cal.test`` holds ``reach_pct`` at 2.40 GHz against the ``tune`` bench's two ends of the same band; ``bench-vco-reach-*`` hold the reach by hand in both orders of the ends
   * - 13
     - The band-select counter cannot run at the VCO frequency
     - high
     - the kit's Liberty of ``sky130_fd_sc_hd__dfxtp_1`` gives 0.27 ns from clock to Q at the lightest load and 0.05 ns of setup at tt (``tt_025C_1v80``), and 0.61 ns and 0.12 ns at ss (``ss_n40C_1v60``), read at the smallest slew and load of each table. The kit has no ss Liberty at 1.8 V, so the 1.60 V figures overstate the ss delay somewhat. A toggle stage needs 0.32 ns and 0.73 ns before any counter logic, against 0.40 ns at 2.5 GHz
     - The divide ratio, the edges counted and every window are Verilog parameters. In silicon the divide-by-16 must be a prescaler outside the synthesised logic, and the FSM takes the Verilog's defaults except the ratio, which is 1: rising edges, every time 16 times longer and a reference at half the bench's rate. The cal bench's short setting (ratio 1, both edges) serves the transistor transient only. The user guide gives both settings and says that the VCO block holds no divider
     - ``band-select-silicon-*`` in ``tests/band_select.test`` (the Verilog's defaults on the undivided clock, whose ratio of 16 stands in for the prescaler, against the bench setting on the same band tables, window by window), ``band-select-counts-silicon``, ``cosim-silicon-counts`` and ``cosim-silicon-defaults`` in ``tests/cosim.test``. No test puts the FSM behind a separate prescaler, and no gate-level timing of the counter was run
   * - 14
     - The output pins have no load
     - medium
     - 50 fF on each side of a tank of about 1.47 pF lowers f by 1.7%, so a top band signed off unloaded at 2.50 GHz reaches about 2.46 GHz
     - ``hopcoil tank`` counts 50 fF on each tank node and 20 fF on ``clk`` (in the buffer's input admittance), and the ``startup`` and ``tune`` benches place them as capacitors on the pins. The datasheet's pin table prints them, and the testbench of the symbol places them
     - the ``tune`` rows ``band_low/schematic`` and ``band_high/schematic`` at every corner; ``second-band-frequency`` counts the load in its hand sum
   * - 15
     - The two spirals' mutual inductance is ignored
     - medium
     - a coupling of k = M/Ls ≈ 0.017 between two 4-turn spirals 50 µm apart moves the differential inductance by 1.7% and f by about 0.9%, up or down with the winding senses
     - ``hopcoil::greenhouse::coupling`` sums M over the segments of both spirals, with the underpass, as the top cell places them mirrored 50 µm apart, and ``hopcoil tank`` sizes on Ls − M per side. The benches couple the two model inductors by k = M/Ls inside one subcircuit
     - ``mutual-dipole-*`` (two closed turns ten sides apart against −μ0 A²/(4π d³) within 5%, and the sign flipped by a mirror), ``mutual-grover-*``, ``bench-vco-startup-coupling``
   * - 16
     - A stress bound between every two terminals can't be met
     - high
     - a pair drain at ``vdd`` + A over a body at ``vss`` exceeds 1.95 V for any A above 0.15 V
     - The ``stress`` row holds the kit's ratings (VDS, VGS and VGD at most 1.95 V, reverse VBS at most 1.95 V), and forward junction bias has its own row, both printed by the ``tune`` bench
     - ``bench-vco-stress-*`` (hand voltages in both orders); ``stress/schematic`` and ``body_forward/schematic`` in the sign-off run
   * - 17
     - The CI budget was 1.7 to 2.5 times over
     - high
     - 51 ``cal`` runs with 200-count windows at ratio 2 need several hundred ns each before the slowdown of the extracted netlist
     - The ``tune`` run simulates 165 ns in about 29 s on the schematic, 0.17 s per simulated ns, written in the user guide with its run. The ``cal`` run counts both edges at ratio 1 with short first windows, but the smallest band step of 0.43% forces coarse windows of 10 cycles against a full window of 25, so a run simulates 222 ns, not 140 ns. The window study in the user guide gives the error of each shorter pair. The slowdown k of the extracted netlist was measured once the VCO was laid out (finding 24), and the whole CI run took 1051 s on commit 01f4771
     - the run times in the user guide and the total that ``.ci/run`` prints; ``cal-windows-any-target`` in ``tests/cal.test`` holds the chosen windows over every target between bands 15 and 0 at tt. The budget is not met
   * - 18
     - The pair fault may not fail ``gm_rp``
     - medium
     - a pair in moderate inversion loses less than a third of its gm when its width is halved, so gm·Rp can stay above 2
     - The fault is the patch ``tests/faults/pair_width_halved.patch``, planted by ``signoff``. The design was not changed for it
     - the ``pair_width_halved`` fault entry, which ``gm_rp/schematic`` caught at ss_hot before the layout; the patch now also turns half of the pair's twins into dummies in the layout, and ``gm_rp`` on the extraction catches it (1.57 at ss_hot in the sign-off run of the CI run of 2026-12-26 on commit dbbf874)
   * - 19
     - Starting the oscillator from ``.ic`` near its settled amplitude
     - low
     - an initial tank voltage away from the operating point forces a step of inductor current at the first time point
     - The ``tune`` and ``cal`` benches start from the operating point with a 0.5 mA differential current pulse of 1 ns and measure nothing in the first 5 ns. The FSM's first window opens at 9 ns
     - ``bench-vco-tune-standin``, every ``tune`` row and every ``cal`` row on the schematic
   * - 20
     - The calibration voltage had no defined source
     - low
     - a voltage read per corner from the ``tune`` sweep is one that a PLL's reset cannot know
     - ``hopcoil tank`` picks ``vco(vtune_cal)`` at mid-capacitance of the varactor's small-signal C-V at tt, with its gate at ``vdd``, and writes it to the size file. The ``startup`` bench runs at it, and the ``cal`` bench holds ``vtune`` at it at every corner until ``done``
     - ``tank-built-cal``; ``cal_error/schematic`` and ``cal_reach/schematic`` at every corner with that one value
   * - 21
     - LVS does not hold the spiral's width and length
     - medium
     - the sign-off command's LVS does not compare resistor bodies, so a spiral drawn one turn short still matches its schematic resistor
     - ``hopcoil check-layout`` holds turns, segments, width, spacing and outer size, and the documents claim only the nets for LVS
     - the ``turn_dropped`` fault, which ``signoff`` plants and ``check-layout`` must catch

Third round
-----------

The third round read the plan again before the VCO was laid out, with the VCO as built and the layout, floorplan and post-layout sections added. Findings 22 to 26 came from one reader who had no part in the plan. The layout issue covers 22, 24 and 25. Finding 23 and the second calculation of finding 26 belong to the next issue, and their parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 22 25 25

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 22
     - The spiral's body net counts Cs twice after extraction
     - medium
     - Magic puts the met5 body on its own net with its coupling to the met4 underpass, the tank node. Tied off beside the model copy, which already holds Cs, the tank node carries about 1.9 Cs and every band moves down 1.8 to 3.3% in the benches. Left floating, the net has no DC path
     - The substitution finds each spiral's body net as the net that carries nothing but capacitors and signoff's float tie and couples to that spiral's tank net, deletes every capacitor on it and its float tie, and stops the bench when any node is left without a DC path. The float ties do not count as a DC path
     - ``bench-vco-extracted-body``, ``-body-extra``, ``-body-pieces``, ``-body-both``, ``-no-body``, ``-body-uncoupled`` and ``-body-busy``, and the ``bench-vco-dc-*`` cases in ``tests/bench_vco.test``; the log of every VCO bench run in the sign-off run, which names each deleted body net with its capacitors (three of 247.7 fF in all on each side at tt in the CI run on commit 01f4771) and the DC check. The second calculation of an extracted band's frequency is not built yet
   * - 23
     - Halving bit 3 may not fail ``band_overlap``
     - medium
     - a band W steps wide overlaps its neighbour by (W − d)/W at d steps apart, so halving bit 3 (d = 3) leaves about 20% at ss_cold and passes
     - bit 3 is planted with a quarter of its units (d = 5) in ``tests/faults/msb_quarter.patch``, with W and (W − d)/W at every corner in its opening lines, which ``tests/faults/msb_threshold.tcl`` writes from the ``tune`` bench's band edges. The halved case is ``tests/faults/msb_halved.patch``
     - ``tests/msb_threshold.test``; the ``msb_quarter`` fault, caught at ss_hot (2.7%) and ss_cold (17.0%), and the ``msb_halved`` fault, not caught (45.8% at ss_hot) and listed in ``signoff/pending``, in the sign-off run of the CI run of 2026-12-26 on commit dbbf874
   * - 24
     - The time fallback cannot absorb a likely slowdown
     - medium
     - Magic writes every finger as its own device, so the extracted netlist was expected to run 5 to 8 times slower than the schematic, which would take the CI run to about 50 minutes
     - k was measured on the first extraction of the whole VCO, before any block was tuned, as the user guide gives under run times with its run. It is 2.27 for ``tune`` and 2.06 for ``cal``, so neither the cal windows, the tune states nor the start had to be shortened
     - the measured k and run times in the user guide; ``.ci/run`` prints the time of each step and its total
   * - 25
     - Lead resistance and a closed tap ring escape RC extraction
     - low
     - extracted wire resistors are at nominal and 27 °C, 1.4 to 1.6 times low at ss_hot, and a closed p-tap ring in the strip between the spirals is a lossy shorted turn
     - Every tap ring of the top cell is broken by a gap through the diffusion and every metal, and ``hopcoil check-layout`` fails on any closed loop in the tap or in li1 to met5. The substitution scales every extracted wire resistor by the corner's met5 sheet factor and temperature. Magic 8.3.629 crashes in its resistance extraction on any metal resistor device, and each spiral is one, so the VCO is extracted with ``parasitics = "c"`` and no wire resistor reaches the benches yet
     - ``layout-vco-tap-closed``, ``layout-vco-met1-closed`` and ``layout-vco-ring-open`` in ``tests/layout.test`` and ``layout-built-top`` on the built cell (``loops = 0``); ``bench-vco-wire-factor-ss-hot`` (1.663 against the hand value) and ``bench-vco-wire-scaled``. The lead resistance is not in any bench figure
   * - 26
     - Some bench figures had no second calculation in the plan
     - low
     - a swing bench that returned peak-to-peak would report twice the peak and pass the row
     - The plan lists every figure with its second calculation. gm summed over the extracted fingers is held against the schematic's device at full width. The device held forward by sources for ``forward_max_v`` comes with the next issue
     - ``extracted-gm-p`` and ``extracted-gm-n`` in ``tests/extracted.test`` (13.77 mS over 20 extracted fingers against 14.17 mS at tt in a run on commit 75bdcd2); the existing tests of ``tests/vco_second.test``
