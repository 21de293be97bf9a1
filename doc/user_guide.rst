hopcoil user guide
==================

hopcoil sizes a square met5 spiral on SKY130 from a lumped physical model and draws it, and then sizes the tank and devices of a 2.4 GHz LC VCO around two such spirals. You give it a frequency, a target inductance and the largest side the spiral may take. It reads the metal stack from the kit, searches the spiral of best Q that meets the target and the rules with the genetic algorithm of its reference paper, and writes the result to ``build/sizes.tcl``. A brute-force grid over the same model is kept as a second method and as the yardstick of the optimiser. The xschem schematics and the Magic layouts of the spiral and of the VCO are generated from that file, and the ``signoff`` command checks both layouts in DRC, LVS and extraction, measures the model of the drawn spiral at every corner and runs the VCO's benches on its extraction.

The model is the one of "An Optimization Technique for Planar Spiral Inductor Based on the Inductor's Physical Model and Genetic Algorithm" (Lin, Li and Chen), section 3.1, which in turn follows Yue and Wong. The optimiser is the genetic algorithm of section 4 of the same paper, and ``bin/hopcoil paper`` runs the paper's own 8 nH study with both searches.

Running hopcoil
---------------

Two commands cover normal use::

    make        # size the default spiral and the VCO, netlist and draw them into build/
    make test   # run every test; the last line is "N passed, N failed"

``make`` runs ``bin/hopcoil spiral -freq 2.4e9 -inductance 7e-9 -max-side 250`` and then ``bin/hopcoil tank`` on the same size file, netlists ``design/hopcoil_spiral.sch`` and ``design/hopcoil_vco.sch`` with xschem into ``build/spice/`` and draws ``build/gds/hopcoil_spiral.gds`` with ``layout/spiral.tcl`` and the VCO's top cell ``build/gds/hopcoil_vco.gds`` with ``layout/vco.tcl`` in Magic. A ``tank`` run whose prediction misses a row stops ``make`` and leaves no size file. ``signoff run signoff/hopcoil.toml`` is the sign-off, and only a run that ends in ``SIGNOFF PASS`` is signed off.

``make`` stops before any step when ``PDK`` names no kit folder under ``PDK_ROOT``, or when that folder holds no Magic startup file or xschem startup file, and the message names the folder it looked in. It keeps ``FREQ``, ``INDUCTANCE``, ``MAX_SIDE``, ``PDK`` and the kit folder in ``build/sizes.values``, and a change of any of them sizes again and remakes everything drawn from the size file (for example ``make INDUCTANCE=3e-9 MAX_SIDE=150 FREQ=5e9``). The record is rewritten as soon as ``make`` reads other values, so that ``make -n`` and ``make -q`` report the sizing too. Note that such a run leaves the size file out of date for the earlier values as well. Every file that ``make`` writes goes to a temporary name and is renamed only when it passes its checks, so a failed step leaves the earlier file as it was.

The subcommands of ``bin/hopcoil`` are listed below. Each prints its options with ``-help``.

=================  ================================================================
Command            Purpose
=================  ================================================================
``spiral``         Size a spiral by the genetic optimiser (``-method grid`` for the grid) and write the size file
``paper``          Run the paper's 8 nH study with both searches beside the paper's Table 1
``model``          Print the model elements and Q of the spiral in a size file
``netlist``        Write that model as a SPICE subcircuit with ports ``a b sub``
``stack``          Print the values that the model reads from the kit
``check-layout``   Rebuild the spiral, or both spirals of the VCO, from the GDS and check them
``tank``           Size the VCO's tank and devices from the spiral and write the ``vco`` block
``cosim-flags``    Print the Verilator parameters of the band-select FSM from its settings file
=================  ================================================================

Every command checks all its options before it starts work. An unknown option, an option without a value and a value of the wrong kind (a word for a number, a negative substrate scale, a temperature at or below −273.15 °C, a subcircuit name with a space) stop the command with exit status 2, and the message names each bad option with its value. ``spiral``, ``netlist`` and ``tank`` also check that their output file can be written, so a missing folder, a parent that is a file or a read-only folder is reported at once rather than after the search or the sizing. Every file is written to a temporary name and renamed when whole. The commands that read the kit (``spiral`` without ``-stack``, ``model``, ``netlist``, ``stack``, ``check-layout`` and ``tank``) take it from ``PDK`` as the Makefile does, and ``-kit`` takes precedence. ``paper`` runs on its stack file and ``cosim-flags`` reads no kit, so they ignore ``PDK``.

A size file ends with the line ``# end of sizes``, and a file without it is refused as cut short, so that a size file cut inside a number is never read as a smaller value. ``model`` and ``netlist`` take the frequency of the size file's ``spiral(freq)`` unless ``-freq`` is given. ``spiral`` refuses a design frequency at which the best spiral it finds has a Q at or below zero or lies above its self-resonance, which it takes as the frequency where the model's Q falls to zero with Cp held at the design frequency. ``spiral`` and ``paper`` print a progress line on standard error at most every two seconds of a search.

Spiral geometry
---------------

A spiral is described by its whole turns N, its segment count Z, its outer sides L1 and L2, the trace width w and the spacing s (all in µm). The pitch is p = w + s. The outer end sits at the upper right corner and the trace runs left, down, right and up. On the centre line, with A = L1 − w and B = L2 − w, the segments are A, B, A, B − p, A − p, B − 2p, A − 2p and so on, so the first three are full length and each later pair steps in by one pitch. Z lies between 4N and 4N + 3.

The inner end drops through via4 to a met4 underpass that leaves to the right, under the right-hand sides of the outer turns, and ends on the cell's right edge. Both ports are therefore on the right edge.

=====  =======  ==========================================================
Port   Layer    Position
=====  =======  ==========================================================
``a``  met5     outer end, the w × w square at the upper right corner
``b``  met4     end of the underpass on the right edge
=====  =======  ==========================================================

The trace between the two end squares is one continuous ``rm5`` body, so Magic extracts it as a ``sky130_fd_pr__res_generic_m5`` of width w and length equal to the centre-line length less w (the body length). The schematic holds the same resistor with the same width and body length.

Process stack
-------------

``hopcoil::stack`` reads every value from the kit's files under ``$PDK_ROOT/sky130A``. A kit name other than ``sky130A``, a missing file and a value that is not a number each stop the run with an error naming the file or the kit.

==========================================  =========================================  ===============================
Quantity                                    Source                                     Value (nominal, high, low)
==========================================  =========================================  ===============================
met5 thickness                              ``height allm5`` in the Magic tech file    1.26 µm
met5 sheet resistance                       ``resist (allm5)/metal5``                  0.029, 0.036, 0.021 Ω/sq
met5 to substrate capacitance               ``defaultareacap allm5``                   6.32, 7.76, 5.56 aF/µm²
met5 to met4 capacitance                    ``defaultoverlap allm5 metal5 allm4``      68.33, 115.0, 48.7 aF/µm²
met5 fringe capacitance to substrate        ``defaultperimeter allm5``                 38.85, 44.91, 34.65 aF/µm
reach of the fringe shielding               ``sidehalo`` of the extraction style       8 µm
fringe shielding multiplier m               0.02 × the met5 area capacitance           0.1264, 0.1552, 0.1112 per µm
met5 temperature coefficients               ``tc1``, ``tc2``, ``tref`` of the model    3.5e-3, −7.5e-7, 30 °C
met5 width and spacing rules                met5.1, met5.2 in the DRC section          1.6 µm, 1.6 µm
MIM area capacitance and edge growth        ``sw_cap_mim_ca``, ``sw_cap_mim_dw``       2.0, 2.23, 1.78 fF/µm²; 0.15, 0.245, 0.055 µm
==========================================  =========================================  ===============================

The values in the last column are those printed by ``bin/hopcoil stack`` on this machine's kit. The shielding multiplier is not a line of the tech file. Magic derives it from the area capacitance in aF/µm² in its own source, and hopcoil does the same. The resistivity is the sheet resistance times the thickness. Note that the kit's SPICE model of the met5 resistor uses 0.0275 Ω/sq, a little below Magic's 0.029 Ω/sq. hopcoil takes Magic's value because the sign-off extraction does too, and the met5 resistor is replaced by the model before any simulation.

Model
-----

The elements follow the table below. f is the frequency, ω = 2πf, l the centre-line length, t the met5 thickness and ρ the resistivity at the temperature, ρ = ρ0 [1 + tc1 (T − tref) + tc2 (T − tref)²].

=========  ====================================================================================
Element    Expression
=========  ====================================================================================
Ls         Greenhouse sum of the segments' self inductance and the signed mutual inductance of every parallel pair
Rs         ρl / (w t_eff), with t_eff = δ (1 − e^(−t/δ)) and δ = √(ρ / (π μ0 f))
Cs         n w² C_45, with n the turns the underpass passes under and C_45 the met5 to met4 capacitance per area
Cox        ½ (l w C_5 + C_f P), with C_5 the met5 to substrate capacitance per area, C_f the met5 fringe per length and P the fringe length of the outline (below)
CSi        ½ l w Csub
RSi        2 / (l w Gsub)
Rp         1 / (ω² Cox² RSi) + RSi (Cox + CSi)² / Cox²
Cp         Cox [1 + ω² (Cox + CSi) CSi RSi²] / [1 + ω² (Cox + CSi)² RSi²]
Q          (ωLs/Rs) · Rp / (Rp + [(ωLs/Rs)² + 1] Rs) · [1 − Rs² (Cs + Cp)/Ls − ω² Ls (Cs + Cp)]
R_tank     Q ωLs, the equivalent parallel resistance of the grounded port
=========  ====================================================================================

The transcription of the paper prints e^(−l/δ) in t_eff and divides the last term of Q by Rs². The first makes t_eff equal to δ for any real spiral and the second is not dimensionless, so hopcoil uses t and ω² Ls (Cs + Cp). Q is that of the paper's Fig. 3, the spiral with one port grounded. The paper's Rp is the substrate branch alone, so the tank sizing must use R_tank, which also holds the winding loss.

The paper takes n in Cs as the complete turns, which is the count of turns its underpass crosses. In hopcoil's geometry the underpass leaves to the right and passes under N − 1 turns when Z = 4N, and hopcoil counts the crossings from the drawn segments.

``hopcoil::netlist::spiral`` writes the model as the subcircuit of the paper's Fig. 1 with ports ``a``, ``b`` and ``sub``. Each end carries Cox in series with CSi ∥ RSi to ``sub``, and Cs spans the series Ls and Rs.

Fringe capacitance
~~~~~~~~~~~~~~~~~~

On SKY130 Cox also carries the fringe capacitance of the trace's edges, taken as Magic's extractor takes it. Every edge of the drawn met5 outline has the kit's fringe C_f per length to the substrate. An edge that faces other met5 across a gap d smaller than the side halo is partly shielded and keeps the fraction 0.6366 atan(m d) of its fringe (0.6366 is Magic's value of 2/π). An edge that faces metal at the halo or beyond, or faces nothing, keeps its whole fringe. The fringe length P is the sum of each edge's length times the fraction it keeps, so

    Cox = ½ (l w C_5 + C_f P)

Neighbouring turns 1.6 µm apart keep 12.7% of their fringe at the nominal corner, so most of P comes from the free edges: the outside of the outer turn, the inside of the inner turn and the trace ends. ``hopcoil::geometry::edges`` finds the gap that each piece of the outline faces, looking straight out from the metal, and ``hopcoil::model::fringe_length`` weighs the pieces. The area term keeps the paper's l w, which is one w × w square less than the drawn outline covers.

The rule was found by extracting simple met5 shapes with the kit's Magic 8.3.629 on 2026-12-25, in a one-off series of runs not kept in the project. An isolated 100 µm × 10 µm trace gave exactly its area and full perimeter terms. Two such bars lost the same share of their facing fringe whether they were one net or two, at gaps from 0.8 µm to 7.9 µm and at the nominal, high and low capacitance corners, and lost none at 8.1 µm and 12 µm. Two bars of different nets also couple by ``defaultsidewall`` (155 aF/µm divided by the gap plus 0.5 µm at the nominal corner), which Magic does not add between parts of one net, so the turns of a spiral do not couple to each other by it. A copy of the tech file with ``sidehalo`` set to 4 µm no longer shielded bars 5 µm apart, and one with ``fringeshieldhalo`` set to 2 µm changed nothing, so ``sidehalo`` sets the reach. Five spirals drawn as plain met5 (one node, no underpass) matched C_5 times their drawn area plus C_f P within 0.01%.

``tests/fringe.test`` repeats part of this in one Magic run of its own. It holds 2·Cox against Magic within 0.1% for the isolated trace, for bar pairs 1.6 µm, 7.99 µm and 8.01 µm apart and for the built spiral drawn as plain met5, and within 5% against the body capacitance of the built spiral. The body capacitance is what Magic puts from the two nodes of met5 alone, the ``rm5`` body and the outer terminal ``a``, to the substrate. The inner end square shares node ``b`` with the met4 underpass and is left out. In the run of ``tclsh tests/all.tcl fringe.test`` on 2026-12-25 on the 4 nH spiral of that day (Z = 17), 2·Cox was 300.96 fF (227.78 fF of area term) against 288.87 fF in Magic, 4.2% above. The trace drawn as plain met5, without the underpass and with the terminals joined to the body, gave 302.09 fF in Magic, so the rest of the difference is met5 over the met4 underpass, which Magic counts as capacitance to met4, and the inner end square. On the 8 nH spiral that was the default before the layout allowances, a run of ``tclsh tests/fringe.test`` on 2026-12-25 gave 2·Cox of 221.06 fF (147.65 fF of area term) against a body capacitance of 217.51 fF in Magic, 1.6% above, and 221.35 fF in Magic for the trace drawn as plain met5.

The paper's stack file has no fringe, so the paper's study keeps Cox = ½ l w C_ox exactly.

Substrate conductance and capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's files give no substrate resistivity, so Gsub and Csub are derived. Under the spiral the substrate is taken as a uniform slab of resistivity ρ_sub that returns the displacement current to ground over an effective depth d. Per unit area its conductance and capacitance are then

    Gsub = 1 / (ρ_sub d),    Csub = ε_Si / d

and their ratio is the dielectric relaxation time ρ_sub ε_Si, which does not depend on d. hopcoil takes ρ_sub = 10 Ω·cm, the substrate of the reference paper's process in section 3.2.2, and d = 100 µm, about half the side of a 230 µm spiral, because the substrate current spreads from under the trace to the taps around the cell over a path of that order. With ε_Si = 11.9 ε0 this gives Gsub = 1.0e-7 S/µm² and Csub = 1.05e-3 fF/µm², which set RSi = 772 Ω and CSi = 13.6 fF for the default 7 nH spiral.

Both numbers are assumptions, so the Q of the default spiral is shown with Gsub halved and doubled. The figures are from ``bin/hopcoil model -sizes build/sizes.tcl -gsub-scale K`` at the nominal corner and 27 °C on the size file of the 7 nH spiral that ``make`` wrote on commit 3d3f019 (below).

=====================  =======  ========  ========
Gsub                   RSi (Ω)  Rp (Ω)    Q
=====================  =======  ========  ========
halved                 1544     2120      4.42
as derived             772      1361      3.76
doubled                386      1284      3.45
=====================  =======  ========  ========

Halving Gsub raises Q by 18% and doubling it lowers Q by 8%.

Searching the spiral
--------------------

Both searches maximise the grounded-port Q at the design frequency under one constraint set. A spiral is feasible when its Ls lies within the tolerance of the target, both outer sides are at most the largest side, w and s meet the width and spacing rules, it fits its turns (every segment at least twice the width), and, when ``-bounds paper`` is given, Rs, Cs, CSi, Cox and RSi stay within the element bounds of section 4 of the reference paper (15 Ω, 30 fF, 80 fF, 180 fF and 500 Ω). On SKY130 the rules are met5.1 and met5.2 from the kit. The cheap tests come first, so the Greenhouse sum runs only for a spiral that passes them. Each such sum counts as one model evaluation, in both searches.

The genetic optimiser
~~~~~~~~~~~~~~~~~~~~~

``hopcoil::genetic`` is the algorithm of section 4 of the reference paper. A chromosome holds the free genes among N, Z, L1, L2, w and s. The others are fixed, and ``-square 1`` holds L2 equal to L1.

1. The start population is drawn at random inside the gene ranges and each point is kept only if it is feasible. Z is drawn among 4N to 4N + 3 of the drawn N. The start stops with an error that names the constraint set when it has not found a full population within ``-draws`` draws.
2. Each generation is ranked by Q together with the best chromosome so far, which is kept apart. Rank i (0 for the best) gets the fitness a(1 − a)^i with a = 0.05.
3. A population of copies is drawn by the cumulative roulette over those fitness values.
4. For each member, with probability Pc, two members are drawn and crossed arithmetically, X = C·V1 + (1 − C)·V2 and Y = C·V2 + (1 − C)·V1 with C drawn in (0, 1), and the children replace the parents.
5. For each member, with probability Pm, a direction D is drawn with each component uniform over ± the span of its gene. The member moves to V + M·D with M = 1, and M is halved until the result is feasible. After ``-halvings`` halvings, or once the rounded step no longer moves it, the member is left unchanged and the mutation is counted as unchanged.
6. After crossover and mutation N and Z are rounded to whole numbers and, when ``-step`` is set, the lengths to that step. A child that breaks any constraint is rejected, and its parent stays.

The best chromosome after the last generation is the result. The random source is splitmix64 in Tcl's exact integer arithmetic inside the package, so one seed gives the same draws on every machine. Two runs with one seed agree to the last digit (test ``genetic-same-seed``).

==============================  ===========  =========================================
Option                          Default      Meaning
==============================  ===========  =========================================
``-population``                 50           members of each generation
``-generations``                150          generations after the start
``-pc``                         0.3          crossover probability
``-pm``                         0.2          mutation probability
``-seed``                       1            seed of the random source
``-draws``                      100000       most draws for the start population
``-halvings``                   20           most halvings of a mutation step
``-step``                       0.01 µm      grid of the lengths (0 in ``hopcoil paper``)
==============================  ===========  =========================================

The paper's section 4 (6) calls Pm a crossover probability. That is a transcription error, since it would leave mutation with no rate, and hopcoil uses Pm as the mutation probability. The paper shrinks M to a random value below M on each failed try. hopcoil halves it, which shrinks the step by the same factor on average and bounds the count of tries. The transcription also draws the crossover test number from [1, pop_size], which makes R < Pc never true, so hopcoil draws it from (0, 1) as the mutation step does. On SKY130 the lengths are rounded to 0.01 µm, so that every centre line of the drawn spiral lies on the 0.005 µm layout grid.

The grid
~~~~~~~~

``hopcoil::grid`` evaluates the same model on a regular grid of square spirals (L1 = L2) and keeps the feasible point of best Q. It takes Z = 4N by default and, with ``-segments {0 1 2 3}``, every count from 4N to 4N + 3. A grid with no feasible point stops with an error that names the constraint set. ``bin/hopcoil spiral -method grid`` builds the grid from its options.

======================  ===========================================
Grid axis               Default
======================  ===========================================
turns N                 1 to 6
outer side              100 µm to the largest side, in 2 µm steps
width w                 from the met5 width rule to 40 µm, in 1 µm steps
spacing s               from the met5 spacing rule to 4 µm, in 0.8 µm steps
inductance tolerance    2%
======================  ===========================================

Sizing the default spiral
-------------------------

The default target is 7 nH in at most 250 µm × 250 µm at 2.4 GHz. The VCO places two single-ended spirals side by side with the core, the band bank, the bias and the buffer between them, and the whole cell must stay within 0.25 mm². The inductance sets the tank resistance, and with it the tail current that the swing row needs at ss_hot. It also sets the capacitance left for the bank, the varactor and the devices. The grid's best spirals at the nominal corner show the trade. Each line is from ``bin/hopcoil spiral -method grid -inductance L -max-side 250 -out build/trade/L.tcl`` on the default axes, run on 2026-12-25 with the fringe in Cox and before Z = 4N + 1 was refused (below).

=======  ====  ========  ======  ======  =====  =========
Target   N     side      w       s       Q      R_tank
=======  ====  ========  ======  ======  =====  =========
2 nH     3     250 µm    24.6    1.6     6.33   189 Ω
3 nH     4     228 µm    17.6    1.6     5.38   240 Ω
4 nH     4     230 µm    13.6    1.6     4.80   288 Ω
5 nH     5     206 µm    10.6    1.6     4.36   324 Ω
=======  ====  ========  ======  ======  =====  =========

The earlier default of 4 nH does not leave a tank that holds both the swing and the core current rows at every corner. The tank resistance at ss_hot in the lowest band is about a third of the one at ff_cold in the highest band, and the reference current of the tail mirror is 1.4 times larger at ff_cold than at ss_hot. At 4 nH the spiral's R_tank at ss_hot and 2.1 GHz is 174 Ω (``bin/hopcoil model -res high -cap high -temp 125 -freq 2.1e9`` on the 4 nH size file of 2026-12-25, before the fringe). Allowing 10% for the other losses, 0.6 V of swing needs 3.0 mA there, and 1.4 times that at ff_cold is about 4.3 mA with the bias branch, over the 4 mA row. In development runs of ``bin/hopcoil tank`` on 2026-12-25, made before the gate resistors and the final voltage margin were added, a 6 nH spiral needed 3.85 mA at ff_cold and the 8 nH spiral 3.25 mA, so 8 nH was chosen first.

The layout then put about 100 fF of wiring on each tank node, and the tank is now sized with that allowance (see Sizing the tank). A larger inductance leaves less capacitance to everything on the tank, and band 0 at ``vco(vtune_cal)`` must still reach 2.50 GHz at ss_hot for calibration to the top of the range. The table gives, for the optimiser's spiral at each target, what the sizing predicts with 112 fF of wiring on each node: the least frequency of band 0 at ``vco(vtune_cal)`` over the corners (always at ss_hot), the least top of the range (``band_high``), the core current at ff_cold and gm·R_tank at ss_hot. Each line is from a development run of the sizing of commit b1848e6 on 2026-12-25, with a lead allowance of 1.5 Ω, on the size file of ``bin/hopcoil spiral -inductance L -max-side 250``. Every fixed capacitor is at its least size.

=======  ====  ====  =================  ==============  ==============  ===============  =========
Target   N     Z     outer size (µm)    band 0 at cal   f high (GHz)    idd ff_cold      gm·R_tank
=======  ====  ====  =================  ==============  ==============  ===============  =========
6 nH     5     20    214.36 × 210.37    2.512 GHz       2.670           4.08 mA (over)   2.23
6.5 nH   6     24    194.45 × 178.34    2.455 GHz       2.602           3.96 mA          2.24
7 nH     5     23    196.27 × 198.42    2.460 GHz       2.601           3.49 mA          2.22
8 nH     6     26    177.84 × 196.00    2.408 GHz       2.519           3.13 mA          2.27
9 nH     5     23    204.42 × 202.05    2.334 GHz       2.447 (under)   3.01 mA          2.24
10 nH    6     26    206.38 × 181.62    2.269 GHz       2.366 (under)   2.54 mA          2.22
=======  ====  ====  =================  ==============  ==============  ===============  =========

Below 7 nH the pair and tail grow for the lower tank resistance, so band 0 gains little while the core current approaches its row, and above it band 0 falls. The same runs with 100 fF of wiring gave 2.475 GHz at 6.75 nH (3.61 mA at ff_cold), 2.480 GHz at 7 nH, 2.438 GHz at 7.25 nH and 2.440 GHz at 7.5 nH, so 7 nH is the default. Its inner end lies on the bottom turn, and the met4 underpass continues the last segment on one line to the spiral's edge (Z = 4N + 3).

The chosen spiral
~~~~~~~~~~~~~~~~~

``make`` sizes the spiral with the genetic optimiser at its defaults, with N from 1 to 6, both sides from 100 µm to 250 µm, w from 1.6 µm to 40 µm and s from 1.6 µm to 4 µm. The figures below are from the ``make`` step of the CI run of 2026-12-26 on commit dbbf874 (``.ci/run`` on a clean clone of main with an empty HOME), which ran ``bin/hopcoil spiral -freq 2.4e9 -inductance 7e-9 -max-side 250``. They are taken at the nominal corner and 27 °C.

====================  ===================
Figure                Value
====================  ===================
N, Z                  5, 23
outer size            196.27 µm × 198.42 µm
w, s                  7.79 µm, 1.6 µm
centre-line length    3325.79 µm
Ls                    6.860 nH
Rs at 2.4 GHz         16.62 Ω
Cox                   119.0 fF
Q at 2.4 GHz          3.76
Rp at 2.4 GHz         1361 Ω
R_tank = Q ωLs        389 Ω
====================  ===================

The optimiser spent 13948 model evaluations (18136 draws for its start) in 21.6 s.

The table is the paper's model, whose Ls is the Greenhouse sum over the met5 turns. The spiral's current also flows through via4 and the met4 underpass on its way to ``b``. The underpass of the default spiral continues the last segment on its line for 47 µm of centre line to the spiral's edge, and both it and the bottom turns below it carry current in the same direction, so the Greenhouse sum over the whole drawn path, underpass included, is 6.961 nH, 1.5% above the paper's 6.860 nH (``hopcoil::tank::drawn_inductance`` and ``hopcoil::greenhouse::inductance`` on the size file of the same run). ``hopcoil tank`` and the benches' substituted model use the drawn path, and the paper's study and the ``model`` bench keep the paper's model as written.

A spiral with Z = 4N + 1 ends with a segment that runs left into the inner end, so the met4 underpass, which leaves the inner end to the right, would run back beneath the whole last segment. The model counts that overlap neither in Cs nor, through the opposite current in the underpass, in Ls. In the extraction of ``tests/fringe.test`` on 2026-12-25, Magic put 131 fF between the body and ``b`` of such a 4 nH spiral, where the model's Cs held 37 fF. ``hopcoil::geometry::spiral`` therefore refuses Z = 4N + 1, and both searches treat it as infeasible. The paper's free case gives its start four times the draws, since the bounds and the refused segment counts leave few feasible points.

The optimiser's seed study below was run at 4 nH with the fringe in Cox, before Z = 4N + 1 was refused. It is kept as the record of how the result depends on the seed.

The result depends on the seed, because the feasible set is a thin shell around the target Ls and the search does not always leave a local optimum. The table shows seeds 1 to 5 and the grid at 4 nH, each from ``bin/hopcoil spiral -freq 2.4e9 -inductance 4e-9 -max-side 250 -seed K`` (or ``-method grid``) run on this machine on 2026-12-25 with the fringe in Cox.

=======  ====  ====  =================  ======  ======  =======  ===========
Search   N     Z     outer size (µm)    w       s       Q        evaluations
=======  ====  ====  =================  ======  ======  =======  ===========
seed 1   4     17    208.53 × 235.75    13.42   1.74    4.82276  15085
seed 2   4     17    218.92 × 226.02    13.63   1.67    4.84332  15765
seed 3   3     14    244.79 × 244.18    13.66   1.61    4.83065  15240
seed 4   4     17    220.97 × 219.32    13.42   1.60    4.85344  14544
seed 5   4     17    217.23 × 227.36    13.65   1.60    4.85314  14087
grid     4     16    230 × 230          13.6    1.6     4.80052  35360
=======  ====  ====  =================  ======  ======  =======  ===========

Every seed beats the grid's square spiral, by 0.5% to 1.1%, with 0.40 to 0.45 times its model evaluations. The default seed 1 is the lowest of the five, 0.6% below seeds 4 and 5. It stays the default, since the seed is not chosen by its result.

The paper's 8 nH study
----------------------

``bin/hopcoil paper`` runs the study of section 3.2.2 of the reference paper on the paper's own process. That process is not a kit on this machine, so it is read from the stack file ``tests/cases/paper.stack`` with ``-stack``. The file gives t = 2 µm, t_ox = 5 µm, t_ox12 = 1 µm and a 10 Ω·cm substrate as the paper does. It assumes the resistivity of bulk aluminium (2.65e-8 Ω·m), the same 100 µm substrate depth as the SKY130 derivation, and a least width and spacing of 1 µm for the free case, because the paper gives none of these. A stack file must hold every one of its keys, and a missing, repeated, unknown or garbled key stops the run.

The fixed case holds w = 15 µm and s = 5 µm, a square outer size of at most 400 µm and 8 nH within 2%, and searches N from 1 to 10, Z from 4N to 4N + 3 and the side from 100 µm to 400 µm. The grid steps the side by 1 µm. Both searches run at 0.6, 1.0, 1.6 and 3.0 GHz. The figures are from ``build/tests/paper/paper.txt`` of the CI run of 2026-12-25 on commit 96faa56 (``.ci/run`` on a clean clone of main with an empty HOME), which ``tests/paper.test`` writes.

=======  ========  ===========  =================  ====================  ========================
f        grid Q    genetic Q    grid evaluations   genetic evaluations   genetic within 1% after
=======  ========  ===========  =================  ====================  ========================
0.6 GHz  5.14589   5.14613      5884               16073                 3924
1.0 GHz  6.39049   6.39611      5884               16743                 3924
1.6 GHz  5.25141   5.25664      5884               16841                 3924
3.0 GHz  2.08607   2.09075      5884               16764                 3987
=======  ========  ===========  =================  ====================  ========================

The optimiser reaches the grid's best Q within 1% at every frequency and ends slightly above it, because its side is continuous while the grid's steps by 1 µm. Over a whole run it spends 2.7 to 2.9 times the grid's model evaluations. It is within 1% of the grid already after its start population at three of the four frequencies and after the first generation at 3.0 GHz, at 0.67 to 0.68 times the grid's count. This case has a single continuous gene, which a grid covers cheaply, so it does not show the saving that section 3.2.1 of the paper claims. The saving appears when every gene is free. A grid of the free case at 1 µm steps of both sides and 0.1 µm steps of w and s would hold 10 × 4 × 301² × 291 × 91 ≈ 9.6e10 points, where the optimiser spends 11766 evaluations.

``hopcoil paper`` then prints Table 1 of the paper beside hopcoil's points, as a comparison only. The paper's figures come from ``tests/fixtures/paper_table1.csv``, which ``tests/extract_paper.tcl`` extracted from the reference text.

=======  =========================  =========================  ==========  =====================
f        paper's optimiser          paper's contour plot       measured    hopcoil (genetic)
=======  =========================  =========================  ==========  =====================
0.6 GHz  370 µm, Q 4.67             390 µm, Q 4.9              4.41        350.0 µm, Q 5.146
1.0 GHz  345 µm, Q 5.51             370 µm, Q 5.6              5.28        343.0 µm, Q 6.396
1.6 GHz  300 µm, Q 5.24             320 µm, Q 5.3              5.02        353.8 µm, Q 5.257
3.0 GHz  250 µm, Q 4.99             270 µm, Q 5.0              4.65        353.8 µm, Q 2.091
=======  =========================  =========================  ==========  =====================

At 1.6 GHz hopcoil's Q is within 0.3% of the paper's optimiser, but at 354 µm instead of 300 µm. The paper's side falls with frequency and hopcoil's does not, and hopcoil's Q at 3.0 GHz is less than half the paper's. At 3.0 GHz hopcoil's point loses most of its Q in the substrate. Rp falls to 551 Ω against (ωLs/Rs)² Rs ≈ 2950 Ω, which keeps 16% of ωLs/Rs, and the capacitive term ω² Ls (Cs + Cp) = 0.33 takes a third of the rest (``hopcoil::model::evaluate`` on that point at 3.0 GHz). The paper's values must rest on a smaller oxide capacitance or a different substrate than the stack file assumes. The transcribed form of Q, which divides the capacitive term by Rs², does not reproduce the table either. A one-off script on the same grid, not kept in the project, gave 6.12 at 1.6 GHz and 3.11 at 3.0 GHz with it on 2026-12-25.

The free case frees N, Z, L1, L2, w (1 µm to 30 µm) and s (1 µm to 10 µm) at 1.6 GHz and switches on the element bounds of section 4. The figures are from the same run.

=====  ===============  ================
Gene   paper's optimum  hopcoil
=====  ===============  ================
N      4                4
Z      16               18
L1     344.7 µm         233.2 µm
L2     328.3 µm         305.5 µm
w      12.2 µm          10.25 µm
s      3.2 µm           1 µm
Q      5.8              6.15
=====  ===============  ================

hopcoil's free optimum sits at the least spacing the search allows and just inside RSi ≤ 500 Ω (494.8 Ω), which sets the least trace area. The paper's s = 3.2 µm suggests a spacing rule that the paper does not state. Without the element bounds the fixed case has no feasible point at all, since Cs ≤ 30 fF and Cox ≤ 180 fF allow at most 3.86 turns and 5.2 nH at w = 15 µm. ``hopcoil spiral -bounds paper`` on that case, by either search, stops with an error that names the constraint set.

The VCO
-------

The VCO is an NMOS cross-coupled pair with a tail current source, loaded by two single-ended spirals whose cold ends (``a``) sit on ``vdd``. The tail is mirrored from a reference that a ``res_high_po`` resistor sets from ``vdd``. A 4-bit binary-weighted bank of ``cap_mim_m3_1`` units sets the band. Each bit has one MIM on each side, with an ``nfet_01v8`` switch that floats between the two bottom plates, so the switch sees the differential swing and no DC current. The bottom plates are held at ``vb`` (0.825 V from a ``res_xhigh_po`` divider) through their own resistors, and each switch's gate is driven from its ``band`` pin through a resistor. Two inversion-mode ``nfet_01v8`` varactors, gates on the tank and source and drain on ``vtune``, tune inside each band. A fixed pair of MIMs across the tank sets the top band, and two diode-connected ``nfet_01v8_lvt`` devices from each tank node to ``vdd`` clamp the top of the swing at the fast corners. A self-biased inverter on ``vdd_buf``, coupled to ``outp`` by a MIM, drives a second inverter onto ``clk``. The schematic is ``design/hopcoil_vco.sch`` with its symbol ``views/hopcoil_vco.sym``. Every size comes from the ``vco`` block of ``build/sizes.tcl``.

====================  =========  ========================================================  ==========
Pin                   Direction  Function                                                  Load
====================  =========  ========================================================  ==========
``vdd``               supply     1.8 V, spiral cold ends, core and bias
``vdd_buf``           supply     1.8 V, clock buffer only
``vss``               ground     ground and substrate
``vtune``             input      fine tuning from ``vco(vtune_low)`` to 1.8 V
``band[3:0]``         input      band code, 1.8 V CMOS, band 0 has the least capacitance
``outp``, ``outn``    inout      tank nodes                                                50 fF each
``clk``               output     buffered clock for an external prescaler                  20 fF
====================  =========  ========================================================  ==========

The loads stand for the next stage and its wiring. ``hopcoil tank`` counts them, and the ``startup`` and ``tune`` benches place them as capacitors on the pins.

Every MOS device must stay within the kit's rating for 1.8 V devices, with VDS, VGS and VGD at most 1.95 V in magnitude and a reverse VBS of at most 1.95 V, with no source or drain junction forward biased by more than 0.3 V. The pair sees 2A from gate to drain and the varactor sees vdd + A − vtune, where A is the single-ended swing. The clamp keeps 2A under the rating at ff_cold, and ``vco(vtune_low)`` is set so that the varactor stays within it at the largest swing.

Sizing the tank
~~~~~~~~~~~~~~~

``bin/hopcoil tank`` reads the spiral from the size file and the corners and row bounds from ``signoff/hopcoil.limits.toml``. It characterises the kit's devices with ngspice at every corner, one thread a run, and keeps every result in ``build/characterise/CORNER/``, keyed by the corner, the sizes, the biases and a checksum of the deck. A result file with a missing, garbled or non-finite value is run again once, and a result that is still bad stops the run with the file and line. The characterisation covers one pair finger over its source voltage, with its terminal current at 2.4 GHz when its drain is driven at +1 and its gate at −1, one pair finger at the peak of the swing over source voltage and amplitude, the bias branch with one tail finger over its drain voltage, one clamp finger over its excursion above ``vdd``, the switch at ``vb`` on and off, one varactor finger over gate and tuning voltage, the resistors and the input admittance of the clock buffer with its 20 fF load. MIMs are taken by the kit's own expression ca·(w + dw)(l + dw) at each corner.

Ls is the Greenhouse sum over the drawn path, underpass included. The mutual inductance M of the two spirals is summed over the segments of both, with the underpass, as the top cell will place them, mirror images with their facing outer edges 50 µm apart (``-gap``). Each side of the tank then sees Ls − M.

The layout adds wiring capacitance on each tank node and lead resistance in series with each spiral, which the extraction shows and the schematic does not. The sizing never reads an extraction, so ``make`` stays one pass, and takes both as allowances instead:

==============  =========  ==================================================================================
Option          Default    Meaning
==============  =========  ==================================================================================
``-wire-cap``   110 fF     wiring capacitance on each tank node to AC ground, with any coupling to the other
                           tank node counted twice, added to the node beside the pin load
``-lead-ohm``   1.0 Ω      lead resistance in series with each spiral at the nominal sheet resistance and 27 °C,
                           scaled at each corner by the met5 sheet and temperature factor that the benches use
==============  =========  ==================================================================================

``tests/allowance.test`` holds both against the built top cell. It extracts ``hopcoil_vco`` with ``signoff extract``, substitutes the spirals at ss_hot as the benches do, and sums every capacitor on each tank node by the net at its other end. In a run of ``tclsh tests/allowance.test`` in the clone of the CI run of 2026-12-26 on commit dbbf874 (``.ci/run`` on a clean clone of main with an empty HOME) after it, ``outp`` carried 101.44 fF over 18 capacitors (33.5 fF to ``vss``, 18.1 fF for the 9.0 fF to ``outn`` counted twice, 16.5 fF to the tail, 19.4 fF to the bottom plates of bits 1 to 3 and 6.2 fF to ``vdd``) and ``outn`` 100.45 fF, against the 110 fF allowance, and an allowance 0.5% under either figure is breached. The extraction holds no wire resistance (see Sign-off), so the lead is summed by hand from the drawn path instead: the met4 underpass from the inner via and the lead on to the core's axis, 79.7 µm at 7.79 µm wide, all taken as met4 although met5 runs beside it over the gap, gives at most 0.77 Ω at ss_hot against the allowance of 1.65 Ω there.

The sizing reads the corners of the specification and any corner that ``signoff/hopcoil.toml`` adds (``-config``), since signoff holds the rows at both. Each state of the VCO, a band code and a tuning voltage at one corner, is solved as follows.

- The resonance is where the susceptance of the spiral's grounded port and of everything else on the side crosses zero.
- The spiral's loss is the real part of its grounded-port admittance, with Cs and the oxide and substrate branch of the hot end. The bank, varactor, clamp and buffer add their own loss, and the pin load its capacitance.
- The single-ended swing A solves A = ((2/π) I_tail − I_clamp(A)) R(A), with the varactor's capacitance averaged over the swing. The pair loads only the small signal, because each device is off for half of every period.
- The pair's small-signal load on one side is its gm less the real part of that terminal current. BSIM4 reports gm and gds at the channel's own nodes, inside the kit's series source and drain resistance (rsh·nrs with rsh = 89.1·nf/w + 443.5 Ω per square), so the load holds the output conductance and the transconductance lost in that resistance. The ``startup`` bench adds back the gm that BSIM4 reports, so it counts the same load in R_tank. The pair finger is netlisted as the extraction writes it, with no nrd or nrs, so the kit's default of 0.14/w squares applies, half of the 0.29/w that xschem writes.
- gm·R_tank takes gm of one side at its operating point and R_tank at the small signal, at band 0 and band 15 with ``vtune`` at ``vco(vtune_cal)``.

The sizing repeats until the sizes stop changing: the fixed MIMs and the bank unit for band 0 at 2.50 GHz and band 15 at 2.30 GHz at every corner with a 1% edge margin, the tail for the swing row with 10% margin at ss_hot, the pair for gm·R_tank with 10% margin, the clamp for the device ratings with 0.12 V margin, and the varactor so that each side of ``vco(vtune_cal)`` reaches half the largest band step plus the count resolution of a 150-edge window, with 10% margin, and keeps the band overlap. Where band 0 misses 2.50 GHz with the edge margin even with the least fixed MIMs (1 µm), they stay at that size, since nothing else the sizing sets raises band 0, and ``bin/hopcoil tank`` prints a note with the shortfall. Where the passes repeat in a cycle, every size takes its largest value of the cycle. ``vco(vtune_cal)`` is the voltage of mid-capacitance in the varactor's small-signal C-V at tt with its gate at ``vdd``, and every corner uses it. The bank switch's width follows from a quality factor of 8 of the unit at tt, and each gate resistor gives that bit's switch a gate time constant of 0.7 ns. The options that set the margins are printed by ``bin/hopcoil tank -help``. A row that the prediction cannot meet at some corner ends the run with an error that names the row and the corner.

The sizes below are from ``build/sizes.tcl`` of the ``make`` step of the CI run of 2026-12-26 on commit dbbf874 (``.ci/run`` on a clean clone of main with an empty HOME).

======================  ===========================================================
Group                   Sizes
======================  ===========================================================
pair M1, M2             W 66 µm in 22 fingers, L 0.15 µm
tail M3, mirror M4      W 140 µm in 28 fingers and 5 µm, L 0.5 µm, so a ratio of 28
bias R1                 ``res_high_po`` 1.41 µm × 37.64 µm, about 100 µA at tt
bank unit               MIM 2.90 µm × 2.90 µm, switch 8.34 µm × 0.15 µm, 1, 2, 4, 8 units per bit
bank bias               ``res_xhigh_po`` 0.35 µm × 1.36 µm per bottom plate, divider 0.35 µm × 3.31 µm over 2.80 µm
gate resistors          ``res_xhigh_po`` 0.35 µm × 8.03, 4.02, 2.01 and 1.00 µm for bits 0 to 3
varactor M5, M6         W 35 µm in 7 fingers, L 0.5 µm
clamp M7, M8            ``nfet_01v8_lvt``, W 30 µm in 6 fingers, L 0.15 µm
fixed MIMs C40, C41     1 µm × 1 µm each, the least size
clock buffer            MIM 4 µm × 4 µm, feedback 0.35 µm × 20 µm, inverters 2/1 µm and 4/2 µm
vtune                   0.90 V to 1.80 V, calibration voltage 1.12 V
M, k                    47.7 pH, 0.0069
======================  ===========================================================

The passes of that run cycled between 20 and 22 pair fingers, so every size took its largest value of the cycle. The same run printed the predicted least margins below, and a note that band 0 at ``vco(vtune_cal)`` reaches only 2.436 GHz at ss_hot, 2.55% under 2.50 GHz.

================  ==================  =========
Row               Least margin        at
================  ==================  =========
band_low          2.219 GHz (3.5%)    ff_cold
band_high         2.572 GHz (2.9%)    ss_hot
band_overlap      75.8%               ss_cold
core_current      3.49 mA (12.7%)     ff_cold
gm_rp             2.24 (12.1%)        ss_hot
swing             0.675 V (12.4%)     ss_hot
stress            1.833 V (0.117 V)   ff_cold
body_forward      0 V                 every corner
================  ==================  =========

Benches
~~~~~~~

The kit has no inductor model, so every VCO bench (``startup``, ``tune`` and ``cal``) reads ``$SIGNOFF_NETLIST`` and puts a model of the spirals in place of their met5 resistors. signoff hands over the flat extraction of ``hopcoil_vco``, and ``signoff sim --schematic`` the xschem netlist, whose ``hopcoil_spiral`` instances the bench first expands to their resistors. A netlist that defines no ``hopcoil_spiral`` subcircuit is taken as an extraction. The substitution runs these steps and prints each one in the bench's log:

1. It reads both spirals back from ``build/gds/hopcoil_vco.gds`` as ``check-layout`` does (``HOPCOIL_SPIRAL=sizes`` takes them from the size file instead). The two must agree in every size. The model is evaluated at the corner's resistance, capacitance and temperature, and the two copies are coupled by k = M/Ls, with M summed over the drawn pair at the gap read back (0.006857 for the default spiral in the ``tune`` run at tt of the CI run of 2026-12-26 on commit dbbf874 (``.ci/run`` on a clean clone of main with an empty HOME), the same as the size file's ``vco(k)``). Ls is taken over the drawn path, underpass included, as the sizing takes it (6.961 nH in that run).
2. It finds the spiral of each side as the one ``res_generic_m5`` from ``vdd`` to ``outp`` (or ``outn``) whose width and length lie within 1% of the drawn spiral, with nets folded over signoff's ``NET__*`` pieces. No match, or more than one, stops the run, and so does a resistor of the spiral's size on neither side.
3. It replaces both by one subcircuit that holds the two model copies, because ngspice cannot couple inductors in two different subcircuit instances. The models' substrate node is the cell's ``vss``.
4. Magic puts each spiral's ``rm5`` body on a net of its own, which carries the body's capacitance to the substrate and its coupling to the met4 underpass. The model copies already hold Cs, Cox and the fringe, so the bench finds each body net (the one net that carries nothing but capacitors and signoff's float tie and couples to that side's tank net) and deletes its capacitors and its float tie. On the default layout each body net holds three capacitors of 265.6 fF in all (the ``tune`` run at tt of the CI run of 2026-12-26 on commit dbbf874 (``.ci/run`` on a clean clone of main with an empty HOME)).
5. It scales every extracted wire resistor by the corner's met5 sheet resistance over the nominal one and by the met5 resistivity at the corner's temperature over that at 27 °C, at which Magic extracts. The VCO is extracted without wire resistance (see Sign-off), so the log of every run says ``scaled 0 wire resistors``.
6. It stops the bench when any node of the cell reaches neither a driven pin nor ground through resistors, sources, MOS channels and junctions or the model copies. signoff's float ties do not count, since they would hide an open.

``startup`` runs ``.op`` and ``.ac`` at band 0 and band 15 with ``vtune`` at ``vco(vtune_cal)``. It sums gm of one side over every device whose drain, gate and source are that side's nets, which is every extracted finger of that side, and logs how many it summed. It finds the resonance where the imaginary part of the differential admittance rises through zero, takes the tank's conductance as its real part plus gm/2, and prints ``gm_rp``, the least of the two bands. ``tune`` runs one transient from the operating point with a 1 ns differential current pulse of 0.5 mA. It then steps every band code, each with ``vtune`` at ``vco(vtune_low)`` and at 1.8 V for 5 ns a state, and reads each state's frequency, swing and current over its last 2 ns. The device voltages are taken over the whole run after the first 5 ns, band switching included.

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

Before the VCO was laid out, signoff held each row on the schematic netlist (the ``ROW/schematic`` items). Once the top cell has a layout, signoff holds the rows on its extraction only (see Results after extraction). The figures below are of the earlier 8 nH design, sized without layout allowances, from the sign-off run of the CI run of 2026-12-25 on commit 96faa56 (``.ci/run`` on a clean clone of main with an empty HOME) (``build/signoff/hopcoil/spec/``), beside the prediction that ``bin/hopcoil tank`` printed in the ``make`` step of the same run.

========  ===============  ===============  ============  ===============  ============  ==============  ==========
Corner    f low (GHz)      f high (GHz)     overlap %     swing (V)        idd (mA)      gm_rp           stress (V)
========  ===============  ===============  ============  ===============  ============  ==============  ==========
tt        2.096 (2.080)    2.750 (2.784)    78.9 (78.1)   1.213 (1.217)    2.79 (2.74)   3.45 (3.98)     1.854
tt_cold   2.107 (2.101)    2.752 (2.793)    75.5 (76.7)   1.396 (1.430)    2.84 (2.78)   4.08 (4.93)     1.864
tt_hot    2.066 (2.047)    2.748 (2.769)    81.0 (79.9)   0.990 (0.980)    2.67 (2.64)   2.75 (3.05)     1.843
ss_cold   2.024 (1.980)    2.732 (2.696)    73.4 (74.2)   0.968 (0.955)    2.51 (2.44)   3.32 (3.81)     1.849
ss_hot    1.913 (1.903)    2.709 (2.653)    75.6 (78.1)   0.654 (0.663)    2.37 (2.33)   2.10 (2.26)     1.823
ff_cold   2.160 (2.213)    2.748 (2.870)    82.2 (79.5)   1.719 (1.708)    3.29 (3.25)   4.75 (6.06)     1.936
ff_hot    2.151 (2.185)    2.747 (2.860)    84.0 (81.1)   1.417 (1.416)    3.08 (3.06)   3.51 (4.03)     1.848
========  ===============  ===============  ============  ===============  ============  ==============  ==========

Each cell gives the simulated figure and, in parentheses, the predicted one. The stress column is simulated only, since the prediction holds the clamp's own reverse VBS of 1.8 V as its largest term at most corners. Every row holds at every corner. The least margins are the stress row at ff_cold (1.936 V against 1.95 V), where the gate of a pair device rises over its source at the top of the clamped swing, gm_rp at ss_hot and the swing row at ss_hot. The prediction puts gm·R_tank 8% (ss_hot) to 28% (ff_cold) higher than the startup bench, through a higher tank resistance, because the prediction of that run left the pair's transconductance lost in the kit's series source and drain resistance out of R_tank (see Sizing the tank). It puts the pair's peak gate to source voltage about 0.1 V low at ff_cold, which the 0.12 V margin covers. ``body_forward`` stays under 0.07 V at every corner, and the largest device voltage at most corners is the 1.85 V of the clock buffer's output, which rings above ``vdd_buf``.

Without the gate resistors, a bank switch that opened mid-period left its bottom plates at the sampled tank voltage, and for under a nanosecond the switch saw up to 2.3 V across it and a junction forward bias of 0.48 V at ff_cold (development sign-off runs on 2026-12-25). Its settled voltages stayed under 1.45 V.

The pair fault ``tests/faults/pair_width_halved.patch`` draws both pair devices at half the width with the same fingers. In that sign-off run, ``gm_rp`` fell to 1.57 at ss_hot under it, so ``gm_rp/schematic`` fails and the fault is caught.

One ``startup`` run, both bands, took 0.8 s, and one ``tune`` run, 165 ns of simulated time, took 28.7 s at tt, about 0.17 s per simulated ns (a run of ``tclsh tests/vco_second.test`` on this machine on 2026-12-25, with no other job running). The sign-off run of the CI run above, which runs the seven corners of both benches in parallel, took 40 s in all.

Layout
~~~~~~

``make`` draws the VCO's top cell ``hopcoil_vco`` into ``build/gds/hopcoil_vco.gds`` with ``layout/vco.tcl`` in Magic, from the same size file as the schematic. Every device comes from the kit's Magic device generators (``magic::gencell_makecell``), with their own guard rings left off, and no kit cell is instantiated or copied. Each block is a cell of its own, drawn by its own script in ``layout/`` and built on its own by ``make build/gds/hopcoil_vco_BLOCK.gds``, and the top cell draws the same cells again and places them.

.. image:: hopcoil_vco.png

The picture was drawn by ``make picture`` (``klayout -zz -r doc/picture.py``) from the top cell built on commit 8d5af0e. The two spirals are mirror images about the axis of the core, the left one as ``layout/spiral.tcl`` draws it and the right one flipped, with their facing outer edges exactly ``vco(gap_um)`` (50 µm) apart, the gap that M was computed for. Both port pairs face the core. Every block sits in the strip between the spirals, at least 8 µm from each spiral's outer edge, which leaves 34 µm of width. The bounding box of the top cell is that of the two spirals, 442.54 µm × 198.42 µm, or 87809 µm² against the ``area`` row's 250000 µm² (``hopcoil_vco.area_um2`` in the sign-off run of the CI run of 2026-12-26 on commit dbbf874 (``.ci/run`` on a clean clone of main with an empty HOME)).

==========  ===========================================================================  ===========================================
Cell        Drawn as                                                                     Placement
==========  ===========================================================================  ===========================================
pair        M1 and M2 as one row of two-finger cells that share their drains, ordered    on the axis, centred on the tank leads
            BAAB, with a dummy twin at each end on the tail; drains on met2 straps,
            outp above the tail and outn below, gates on met1 rails outside the pads
tail        M3 in two halves with the mirror M4 between them, one gate rail on nbias     below the pair
varactor    M5 and M6, each one cell, gates to the trunks, every diffusion on vtune      above the pair
bank        per bit, 2^k MIM units on each side in a column under that side's trunk,     above the varactors, bit 3 lowest
            the switch floating between the bottom plates, the plate resistors from vb
            and the gate resistor from ``band[k]``
fixcap      C40 and C41, each under its top plate's trunk with its top-plate contacts    above the bank
            on the trunk's inner edge, bottom plates crossing on met3
clamp       M7 and M8, each one ``nfet_01v8_lvt`` cell, sources rising to met5 vdd      below the vdd strap
bias        R1 folded into three ``res_high_po`` segments of 12.55, 12.55 and 12.54     on the floor of the strip, right
            µm in series, and the divider R2, R3
buffer      the coupling MIM, the feedback resistor and both inverters, the pfets in    on the floor of the strip, left
            their own n-well with an n-tap ring open on its left side, on vdd_buf
==========  ===========================================================================  ===========================================

Each spiral's ``b`` port, the end of its met4 underpass, joins the pair's tank terminal by a lead on met4 and met5 together, as wide as the spiral's trace (7.79 µm) and mirrored exactly. The met5 of each lead keeps 1.6 µm from the spiral's outer turn. From each lead a met4 trunk runs up the side of the strip over the MIM top plates to the clamps, and every tank device reaches it by a via stack at its outer end. The trunk of ``outp`` also runs down to the buffer's coupling MIM. The spirals' outer ends ``a`` join a met5 strap across the top of the strip, and a met5 ``vdd`` trunk runs down the axis to the clamps and the bias. ``vtune``, ``vb`` and ``band[3:0]`` rise on met4 from the floor of the strip. A p-tap ring with li1 and met1 on it surrounds the strip and is open in the middle of its floor, and each block's taps join it on one side only, so that no tap or supply forms a closed loop in the spirals' return flux. Every pin of the pin table is labelled on metal in the top cell: ``vdd`` on the met5 strap, ``outp`` and ``outn`` on the met5 of the leads, ``vss`` on the ring and the rest on the floor of the strip.

Each generator reads its sizes through the strict size-file reader and stops with an error that names the size on a missing, garbled or non-positive value, and on a size its devices cannot take (an odd ``vco(pair_nf)``, which cannot pair the fingers on shared drains, or a resistor width that the kit's generator lacks). ``make`` writes every layout to a temporary name, checks with ``layout/has_cell.tcl`` that the file holds its cell, and only then renames it, so a Magic run that fails or writes no cell never leaves a file that the next ``make`` takes as good.

Symbol and LEF
~~~~~~~~~~~~~~

The symbol ``views/hopcoil_vco.sym`` carries every pin of the pin table. xschem takes the port order of the ``.subckt hopcoil_vco`` line in ``build/spice/hopcoil_vco.spice`` from this symbol, which the Makefile's netlist rule finds through ``XSCHEM_USER_LIBRARY_PATH``. The testbench ``design/tb_hopcoil_vco.sch`` places the symbol with the pin table's loads, 1.8 V on both supplies, 0.9 V on ``vtune``, band code 8 and the kit's tt models. To netlist it, put ``design/`` and ``views/`` on ``XSCHEM_USER_LIBRARY_PATH`` and set ``search_schematic`` to 1 (the option that searches every path for the schematic of a symbol), so that xschem finds ``design/hopcoil_vco.sch`` for the symbol in ``views/``. ``tests/views.test`` netlists it in this way with the kit's xschemrc. The test fails when the instance line does not list the ports of that ``.subckt`` line in their order, each on the net of the same name, or when a load or a source is missing. Note that the schematic's spirals are their met5 resistors, so the testbench gives an operating point and no oscillation.

``make`` writes the LEF abstract ``build/lef/hopcoil_vco.lef`` from ``build/gds/hopcoil_vco.gds`` with ``layout/lef.tcl``, which runs Magic's ``lef write -hide``. Each pin is the labelled metal of its own net, and the rest of the cell, spirals included, is obstruction on every layer. The script stops when the layout is missing, holds no cell ``hopcoil_vco`` or lacks a port of the pin table. It gives each pin its direction and use again, because GDS does not keep them (``USE POWER`` on ``vdd`` and ``vdd_buf``, ``USE GROUND`` on ``vss``). ``outp`` and ``outn`` lie inside the met5 obstruction in the middle of the cell with obstruction on met4 below them, so a router cannot reach them and you must connect them by hand. ``vdd`` reaches the top edge of the cell, and every other pin ends less than 1 µm from its bottom edge.

The committed view is ``views/hopcoil_vco.lef``. After a change of the layout, run ``make lef``, which copies the new abstract over it, and commit the file. signoff's ``rebuilt`` check fails while the committed view differs from the one that ``make`` has just built, and its ``lef`` check holds the committed view to the layout: the size, each pin on its own net's metal, and every piece of metal under a pin or an obstruction.

Results after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

Once the top cell has a layout, signoff holds every row of the VCO on the extraction of ``hopcoil_vco``. The figures are from the sign-off run of the CI run of 2026-12-26 on commit dbbf874 (``.ci/run`` on a clean clone of main with an empty HOME), and the prediction that ``bin/hopcoil tank`` printed in the ``make`` step of the same run stands beside them in parentheses.

========  ===============  ===============  ============  ===============  ============  ============  ==========
Corner    f low (GHz)      f high (GHz)     overlap %     swing (V)        idd (mA)      gm_rp         stress (V)
========  ===============  ===============  ============  ===============  ============  ============  ==========
tt        2.159 (2.109)    2.659 (2.672)    80.6 (79.4)   1.236 (1.228)    2.86 (2.94)   3.76 (3.78)   1.840
tt_cold   2.164 (2.128)    2.655 (2.681)    78.2 (77.9)   1.407 (1.448)    2.89 (2.99)   4.52 (4.55)   1.851
tt_hot    2.138 (2.077)    2.666 (2.656)    81.1 (81.1)   1.026 (0.986)    2.76 (2.83)   2.94 (2.95)   1.825
ss_cold   2.119 (2.025)    2.673 (2.616)    72.2 (75.8)   0.975 (0.978)    2.56 (2.62)   3.60 (3.65)   1.833
ss_hot    2.013 (1.952)    2.669 (2.572)    72.1 (79.5)   0.689 (0.675)    2.43 (2.50)   2.23 (2.24)   1.800
ff_cold   2.180 (2.219)    2.630 (2.727)    83.2 (80.2)   1.712 (1.741)    3.38 (3.49)   5.38 (5.37)   1.876
ff_hot    2.180 (2.191)    2.632 (2.715)    84.4 (81.8)   1.429 (1.427)    3.18 (3.28)   3.79 (3.80)   1.838
========  ===============  ===============  ============  ===============  ============  ============  ==========

Every row holds at every corner, ``body_forward`` (at most 0.053 V, at ff_cold), ``area`` and the calibration rows included. ``cal_error`` is at most 0.79% over the 21 targets (tt_cold at 2.40 GHz), and 0.02% at ss_hot and 2.50 GHz. The 30 mismatch samples at tt and 2.40 GHz give ``cal_error_mc`` from 0.03% to 0.80%, and ``cal_reach`` is at least 0.77% (tt_cold at 2.40 GHz). The least margin of each row is below.

==============  ============================  ===============  =============
Row             Least figure                  at               Margin
==============  ============================  ===============  =============
band_low        2.180 GHz (at most 2.30)      ff_cold          5.2%
band_high       2.630 GHz (at least 2.50)     ff_cold          5.2%
band_overlap    72.1% (at least 20)           ss_hot           261%
core_current    3.38 mA (at most 4)           ff_cold          15.5%
gm_rp           2.23 (at least 2)             ss_hot           11.4%
swing           0.689 V (at least 0.6)        ss_hot           14.8%
stress          1.876 V (at most 1.95)        ff_cold          0.074 V
body_forward    0.053 V (at most 0.3)         ff_cold          82%
area            87809 µm² (at most 250000)    the cell         64.9%
cal_error       0.79% (at most 1.5)           tt_cold, 2.40    47.1%
cal_error_mc    0.80% (at most 1.5)           sample 10        46.9%
cal_reach       0.77% (at least 0)            tt_cold, 2.40    0.77 points
==============  ============================  ===============  =============

The FSM's synchronisers of ``start`` and ``rst_n`` move the counting windows of the ``cal`` bench by two reference cycles, so the calibration rows moved in the CI run of 2026-12-26 on commit 9804ba3, which has them. Every other row gave the same figures there as in the run on dbbf874. The least figures of the calibration rows in that run are these:

==============  ============================  ===============  =============
Row             Least figure                  at               Margin
==============  ============================  ===============  =============
cal_error       0.58% (at most 1.5)           ss_hot, 2.40     61.2%
cal_error_mc    0.91% (at most 1.5)           sample 3         39.0%
cal_reach       0.88% (at least 0)            ff_cold, 2.30    0.88 points
==============  ============================  ===============  =============

Two rows hold with less than the 10% aimed at, ``band_low`` and ``band_high``, and neither can gain without the other losing. They share the bank's span: band 0 at ``vco(vtune_cal)`` sets the top and must reach 2.50 GHz at ss_hot for calibration, band 15 sets the bottom at ff_cold, and any span added for margin widens every band step (see Band step), which the varactor must then cover. ``stress`` holds 0.074 V, more than the 0.05 V aimed at. The prediction puts gm·R_tank within 1.4% of the ``startup`` bench at every corner (it ran 3% to 14% high before the pair's series resistance was counted, see Sizing the tank), and the top of the range within 3.7%, under the bench at the ss corners and over it at the ff corners.

The bank fault ``tests/faults/switch_shorted.patch`` joins the drain and source of the switch of bit 0 on met1 in the bank generator, which merges ``bp0`` with ``bn0``, and ``lvs`` fails under it in the same sign-off run. The pair fault ``tests/faults/pair_width_halved.patch`` turns the second half of the pair's twins into dummies in the layout, and halves the width and fingers of both pair devices in the schematic. ``gm_rp`` falls to 1.57 at ss_hot under it in the same sign-off run, so the fault is caught.

The bank MSB faults ``tests/faults/msb_quarter.patch`` and ``tests/faults/msb_halved.patch`` draw bit 3 with 2 and with 4 of its 8 units on each side, and its switch with as many fingers, in the bank generator and in the schematic alike, so both still match in ``lvs``. Their opening lines give the threshold: W, the width of a band in steps, and the overlap (W − d)/W expected at d = 5 and d = 3, at every corner. After a change to the design, run ``signoff sim signoff/hopcoil.toml tune --samples 0`` and then ``tclsh tests/faults/msb_threshold.tcl -write`` to write them again. In the sign-off run of the CI run of 2026-12-26 on commit dbbf874 (``.ci/run`` on a clean clone of main with an empty HOME), the quarter fault took ``band_overlap`` to 2.7% at ss_hot and 17.0% at ss_cold, so it is caught. Under the halved fault the least overlap was 45.8%, at ss_hot, so that fault is not caught and stands in ``signoff/pending``. The measured figures lie above the (W − d)/W that the patches' opening lines expect at the ss corners, because the bank's steps are not even, so the formula is a guide only and the fault run decides. Note that ``signoff run --only faults`` alone first runs every row of the clean design again on one core and met its time-out in a development run, so run the faults with ``--only spec,faults``.

Band calibration
----------------

The band-select FSM in ``rtl/band_select.v`` picks the band code for a target frequency. It counts edges of the VCO's clock over a window of reference cycles and runs a 4-step binary search on ``band``. It then counts the code it found and that code's neighbour over the full window and keeps the one whose count lies nearer the target, so code 0 and code 15 can both be chosen. During calibration ``vtune`` is held at ``vco(vtune_cal)`` from the size file, the same voltage at every corner, as a PLL's reset voltage would be. The VCO block itself contains no divider and no FSM.

=================  =========  =====  =====================================================================
Port               Direction  Width  Function
=================  =========  =====  =====================================================================
``clk``            input      1      clock to be counted, divided by ``RATIO`` inside the FSM
``refclk``         input      1      reference clock; every step and window is a count of its cycles
``rst_n``          input      1      active-low reset that acts at once and is released through two flops on ``refclk``, setting ``band`` to 8 and clearing ``done`` and ``out_of_range``
``start``          input      1      a rising edge, sampled on ``refclk`` through two flops, starts a search
``target``         input      12     edge count that the target frequency gives over the full window
``band``           output     4      band code to the VCO's ``band[3:0]`` pins
``done``           output     1      high once the code has settled, until the next start
``out_of_range``   output     1      high with ``done`` when the target lies beyond the settled end band (see below)
=================  =========  =====  =====================================================================

A search runs six counts. The first four try codes 8, then 4 or 12, and so on, and step k keeps its bit when count × ``WINDOW`` > ``target`` × window. Because a higher code adds capacitance, a count above the target means the code is still too fast. The found code is then counted over the full window, and its neighbour is the next code up when that count lies above the target and the next code down otherwise (14 for code 15 and 1 for code 0). The nearer of the two counts wins, and on a tie the lower code is kept. Each count waits ``SETTLE`` reference cycles after the band changes and is read ``CLOSE`` cycles after the window shuts. Both edge counters have their own two-flop synchroniser of the gate, so the rising and the falling count cover the same span and counting both edges doubles the resolution. Both counters are cleared at once when a window is due, without waiting for an edge of ``clk``. An oscillator that has stopped therefore reads zero and not the count of the last window.

``start`` and the release of ``rst_n`` each pass through two flops on ``refclk``. A search begins two reference cycles after the edge that first samples ``start`` high. When ``start`` is already high as the reset is released, as in the cal bench, the search begins on the third reference edge after the release. Hold ``start`` high for at least two reference cycles. A reset in the middle of a search returns the FSM to code 8 at once.

``out_of_range`` rises with ``done`` in two cases. The search settled on code 0 and the target count lies above band 0's count, or it settled on code 15 and the target count lies below band 15's count. A target equal to that count is in range. ``out_of_range`` stays low in every other case, and it falls at reset and when the next search starts. An oscillator that never runs reads zero in every window, so the search ends on code 0 with ``out_of_range`` high. Note that an oscillator that stops in the middle of a search reads zero from the next window on, and the search can then end on a code from 1 to 14 with ``out_of_range`` low.

The parameters have two settings. The cal bench uses the short one to keep the transistor transient short. Silicon uses the Verilog's defaults except ``RATIO``, which is 1 because the external prescaler divides by 16.

=================  ===================================================  =========  =====================================
Parameter          Meaning                                              cal bench  silicon
=================  ===================================================  =========  =====================================
``RATIO``          division of ``clk`` before counting (1 or even)      1          1 (behind the divide-by-16 prescaler)
``BOTH_EDGES``     count both edges (1) or rising edges only (0)        1          0
``WINDOW``         full window, in reference cycles                     25         400
``SHORT``          window of the first ``SHORT_STEPS`` search steps     10         160
``SHORT_STEPS``    search steps that use the short window               4          4
``SETTLE``         cycles from a band change to the window              1          16
``CLOSE``          cycles from the end of a window to its reading       1          16
``WIDTH``          bits of ``target`` and of each count                 12         12
reference          rate of ``refclk``                                   500 MHz    250 MHz
=================  ===================================================  =========  =====================================

The target count is f × (2 with both edges, else 1) / (``RATIO`` × P) × ``WINDOW`` × T_ref, rounded, where P is the prescaler's division, 1 in the cal bench and 16 in silicon. Both settings give 240 for 2.40 GHz, because silicon's prescaler divides by 16, and silicon counts one edge instead of two and runs 16 times as many cycles of a reference at half the rate. A search takes 104 reference cycles from the edge that first samples ``start``, two of them in the synchroniser, so 208 ns in the cal bench and 6.5 µs in silicon. The bench's settings are in ``rtl/band_select.tcl``, which ``make`` turns into Verilator parameters (``bin/hopcoil cosim-flags``).

In silicon the divide-by-16 must be a prescaler outside the synthesised logic, for example a current-mode divider, because a SKY130 standard-cell flip-flop cannot toggle at 2.5 GHz. The FSM's counters then run at about 150 MHz. Neither the VCO block nor this release contains that prescaler. ``CLOSE`` must also span three periods of the divided clock, 20 ns in silicon against the 64 ns that 16 cycles of 4 ns give.

Do not combine the prescaler with ``RATIO`` 16. The clock is then divided by 256, and every search ends on code 0 with ``out_of_range`` high.

The cal bench
~~~~~~~~~~~~~

``make`` builds the FSM with the bench's settings into ``build/cosim/band_select.so`` through ngspice's ``vlnggen`` script, which runs Verilator. It stops with an error when Verilator is missing or builds no library, and writes the parameters beside the library in ``band_select.flags``. The ``cal`` bench refuses a library whose flags differ from ``rtl/band_select.tcl``, and it first runs the FSM alone for 4 ns and checks that reset leaves code 8, because ngspice runs on without the model when ``d_cosim`` cannot load it.

The bench substitutes the spirals and places the pin loads as the ``tune`` bench does. It takes the target from the row's ``at`` (``SIGNOFF_TARGET_GHZ``) and ties the target count's bits to ``vdd`` or ground. ``clk``, ``refclk``, ``rst_n``, ``start`` and the target reach ``d_cosim`` through an ``adc_bridge`` at ``vdd``/2, and ``band``, ``done`` and ``out_of_range`` come back through a ``dac_bridge`` with 50 ps edges. The transient starts from the operating point with the same 1 ns kick as the ``tune`` bench. Reset is released and ``start`` rises at 2 ns. Both pass their synchronisers on the reference edges at 3 and 5 ns, the search begins at 7 ns and the first window opens at 9 ns. The bench checks that ``done`` rises at the time that the settings give (211 ns) and that ``out_of_range`` is low before it and does not change after it. It holds the settled code at ``vco(vtune_cal)`` for 5 ns, then steps ``vtune`` to ``vco(vtune_low)`` and to ``vco(vtune_high)`` for 5 ns each. Each state is read over its last 2 ns. It prints the following figures.

=====================  ======================================================================
Figure                 Meaning
=====================  ======================================================================
``code``               settled band code
``out_of_range``       the FSM's ``out_of_range`` after ``done`` (1 or 0), printed for the log only
``f_cal_ghz``          frequency at the settled code with ``vtune`` at ``vco(vtune_cal)``
``offset_pct``         that frequency's signed distance from the target, in % of the target
``error_pct``          the magnitude of ``offset_pct``
``reach_pct``          the smaller distance by which the two ends of ``vtune`` bracket the target, in % of the target, negative when the target lies outside
=====================  ======================================================================

Choosing the windows
~~~~~~~~~~~~~~~~~~~~

A count reads one edge above or below its mean, depending on the phase of the clock at the window's ends. ``hopcoil::cosim::outcomes`` follows both readings of every count through the search and the final comparison and returns every code that the FSM can settle on, and ``doc/window_study.tcl`` takes the worst error over those codes. Its search time includes the two cycles of the ``start`` synchroniser. The band tables came from the ``tune`` bench in its ``cal`` mode (``tclsh benches/tune.tcl cal``, every band at ``vco(vtune_cal)``) at the seven corners, in development runs of 2026-12-25 on commit 6285412. At ``vco(vtune_cal)`` the band step runs from 0.43% (bands 7 to 8 at tt_cold, where bit 3 is short of 8 units) to 2.04% (ss_hot).

=================  ===============  ===================  ===============
WINDOW, SHORT      Search (ns)      At 2.30, 2.40, 2.50  Any target
=================  ===============  ===================  ===============
17, 6              144              2.21%                2.21%
17, 8              160              1.44%                1.63%
21, 8              176              0.98%                1.61%
23, 10             200              1.07%                1.47%
25, 8              192              0.98%                1.52%
25, 10             208              1.07%                1.32%
27, 10             216              0.98%                1.32%
=================  ===============  ===================  ===============

No line fits the plan's 140 ns of simulated time for a whole run, which also holds the 3 ns start and the 15 ns after ``done``. The first line's search alone takes 144 ns, and it can miss the 1.5% row at 2.30 GHz. A coarse window must resolve the smallest band step to move the result by no more than one code, and at 0.43% that step leaves the coarse windows little shorter than the full one. The bench uses 25 and 10, the shortest pair in the study that keeps every target from 2.30 to 2.50 GHz within 1.5% with some margin, and a run simulates 226 ns.

Band step
~~~~~~~~~

The design target is that half the largest band step at ``vco(vtune_cal)`` plus the count resolution (one edge in the 150 of a final window, 0.67%) stays under 1.0% at every corner, which would leave 0.5% of the 1.5% row as margin. The bank is already trimmed to what the rows need: the sizing sets it so that band 15 just reaches 2.30 GHz less the 1% edge margin at the fastest corner, and the fixed MIMs are at their least size. A 4-bit bank cannot reach the target for two reasons.

- The count resolution leaves 0.33% for half a step, so no step may exceed 0.67%. Fifteen steps of 0.67% span a ratio of 1.105, while bands 0 and 15 must span 2.525/2.277 = 1.109 at one corner even if no corner moved the bands.
- The corners do move them. In the prediction of the ``make`` step of the CI run of 2026-12-26 on commit dbbf874 (``.ci/run`` on a clean clone of main with an empty HOME), band 0 at ``vco(vtune_cal)`` runs from 2.433 GHz (ss_hot) to 2.634 GHz (ff_cold) and band 15 from 1.991 to 2.274 GHz, so each corner's bank spans 1.16 (ff_cold) to 1.22 (ss_hot).

The same prediction gives half the largest step plus the count resolution as 1.27% at ff_cold to 1.46% at ss_hot, the best figure this bank reaches. Reaching 1.0% would take both a fifth bit and a longer final window, and a longer window lengthens every ``cal`` run.

Calibration on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures are from the sign-off run of the CI run of 2026-12-25 on commit 0737122 (``.ci/run`` on a clean clone of main with an empty HOME), whose ``values.csv`` was identical to that of the CI run on commit 1607c91. Each cell gives the settled code, ``offset_pct`` and ``reach_pct``.

========  =====================  =====================  =====================
Corner    2.30 GHz               2.40 GHz               2.50 GHz
========  =====================  =====================  =====================
tt        9, −0.34%, 2.30%       5, +0.48%, 1.55%       2, +0.58%, 1.52%
tt_cold   9, −0.24%, 2.00%       5, +0.42%, 1.39%       2, +0.56%, 1.36%
tt_hot    8, +0.22%, 2.09%       5, −0.05%, 2.29%       2, +0.25%, 2.10%
ss_cold   8, −0.55%, 2.98%       5, −0.30%, 2.68%       2, +0.31%, 2.05%
ss_hot    5, +0.40%, 2.48%       3, −0.01%, 2.94%       1, −0.16%, 3.16%
ff_cold   10, +0.09%, 1.41%      6, +0.17%, 1.45%       3, −0.32%, 2.03%
ff_hot    10, −0.11%, 1.82%      6, −0.04%, 1.84%       3, −0.54%, 2.41%
========  =====================  =====================  =====================

``cal_error`` is at most 0.58% (tt at 2.50 GHz) against 1.5%, and ``cal_reach`` at least 1.36% (tt_cold at 2.50 GHz) against 0. In the 30 mismatch samples at tt and 2.40 GHz the loop settled on code 5 in 26 and on code 6 in 4, with ``offset_pct`` from −0.64% to +0.83% (``cal_error_mc`` at most 0.83%, sample 11) and ``reach_pct`` at least 1.26%. Every calibration row holds on the schematic.

A count reads one edge either side of its mean, 0.47% at 2.14 GHz, so the final comparison cannot separate two codes whose distances from the target differ by less than about two counts. In ``tests/cal.test`` (the ``make test`` step of the same CI run) a target 0.2% above band 15 at tt settled on code 14, 0.76% away, because the two final windows read 215 and 213 edges against a target of 214 and the tie went to the lower code. That case was a listed miss until the 22-finger design, on which it settles on code 15.

One ``cal`` run at tt and 2.40 GHz simulates 222 ns, and ngspice took 36.3 s of the bench's 37.3 s, about 0.16 s per simulated ns (``benches/cal.tcl`` in the sign-off environment on commit 4fe7fef on 2026-12-25, with no other job running). The plan budgets 140 ns a run. At the measured rate, 51 runs take about 32 core-minutes on the schematic, and the sign-off run above took 291 s for its spec group on 8 cores. The extracted netlist runs about twice as slowly, as the run times give.

Verilog-A model
---------------

``views/hopcoil_vco.va`` is a behavioural model of ``hopcoil_vco`` for simulations of the block inside a larger design, such as a PLL. It has the cell's pins in the cell's order, with ``band`` as four scalar pins ``band3`` to ``band0``. It reads the band code from the band pins against vdd/2 and looks up the frequency, the differential swing (``swing_vpk``, the peak of v(outp) − v(outn)) and the core current (``idd_ma``) that the ``tune`` bench measured on the extraction at its corner. Between the tabulated values of ``vtune`` (0.9 V, ``vco(vtune_cal)`` at 1.12 V and 1.8 V) it interpolates linearly, and beyond the ends it holds the end values. ``outp`` and ``outn`` swing about ``vdd`` in antiphase, the core current is drawn from ``vdd`` to ``vss``, and ``clk`` switches between ``vdd_buf`` and ``vss`` at the output frequency, in phase with ``outp``.

=====================  =======  ====================================================================
Parameter              Default  Meaning
=====================  =======  ====================================================================
``corner``             ``tt``   a corner of ``signoff/hopcoil.limits.toml``, and any other name stops the simulation
``clk_resistance``     100      resistance in ohms of each of the two switches that drive ``clk``
=====================  =======  ====================================================================

The model leaves out phase noise, start-up (the outputs swing in full from the first time point), amplitude dynamics, the settling of the bank after a band change, the delay of the clock buffer, and any dependence on vdd and temperature within a corner. The band and ``vtune`` pins draw no current, and ``vdd_buf`` feeds only the load on ``clk``. Note that ``band`` is not a bus, because OpenVAF gave a bus declared ``[3:0]`` its terminals from ``band[0]`` up, the reverse of the cell's order.

``make`` compiles the model with OpenVAF into ``build/veriloga/hopcoil_vco.osdi``. ngspice loads that file with ``osdi`` in ``.spiceinit`` or ``pre_osdi`` in the control block, and an N element places the model through a ``.model`` card. A subcircuit that maps the cell's pins lets the model stand where a deck expects the cell:

::

    .subckt hopcoil_vco vdd vdd_buf vss vtune band[3] band[2] band[1] band[0] outp outn clk
    Nvco vdd vdd_buf vss vtune band[3] band[2] band[1] band[0] outp outn clk hopcoil_vco_va
    .model hopcoil_vco_va hopcoil_vco corner="tt"
    .ends

The model integrates its frequency into a phase and bounds its time step to a fiftieth of a period, so the outputs keep their shape at any step that you give ``tran``. ``benches/cal.tcl`` takes such a subcircuit in place of the netlist when ``HOPCOIL_VCO_MODEL`` names its file, and then substitutes no spiral. signoff never sets that variable.

Tables
~~~~~~

The tables lie in ``views/hopcoil_vco_tables.vams``, which the model includes. ``views/va_tables.tcl`` writes that file, and its first line names the runs that it was written from. ``make va-tables`` refreshes it outside CI. It runs ``signoff sim signoff/veriloga.toml tune tune_cal --samples 0 -j 3`` into ``build/va_runs/``, which runs the ``tune`` bench at both ends of ``vtune`` and in its ``cal`` mode at ``vco(vtune_cal)`` at every corner of the specification, and then runs the generator on those runs. ``signoff/veriloga.toml`` adds the bench ``tune_cal`` (``tclsh benches/tune.tcl cal``) to ``signoff/hopcoil.toml``. Commit the new include after a change to the design. The generator stops with a message that names the file, and the line where there is one, on a missing run folder of a corner, a missing or empty table, a wrong header, a row with a field missing, a word or a non-finite or non-positive figure, a state out of order, a band past 15 or missing, a value of ``vtune`` other than the first corner's, a calibration voltage not strictly between the ends, and a log that does not name the corner or the extraction. It then writes nothing, and an earlier include stays as it was.

The committed tables come from ``signoff sim signoff/veriloga.toml tune tune_cal`` on commit e5b0fd0 on 2026-12-26. Its ``tune`` tables are byte for byte those of the sign-off run of the CI run on commit a79b3e0, and ``make va-tables`` on commit b1fea0a wrote the same include but for its first two lines, in 225 s on 3 cores.

Checks of the model
~~~~~~~~~~~~~~~~~~~

``tests/veriloga.test`` runs the compiled model in a transient deck of its own at tt, 10 ns a state, and measures each state over its last 8 ns from the rising zero crossings of v(outp) − v(outn), as the ``tune`` bench does. At bands 0, 7 and 15 at both ends of ``vtune`` the frequency must lie within 0.5% of the tune bench's figure as the include holds it, and the swing and the mean current from ``vdd`` within 1%. ``clk`` must run at the same frequency and reach below 5% and above 95% of ``vdd_buf``. Band 7 at 1.0 V and 1.5 V must lie within 0.05% of the straight line between the tabulated points. The test then writes hand tables for every corner, runs the generator on them and compiles a model of its own. Band 3 at tt there lies at 2.2, 2.3 and 2.5 GHz, so 1.01 V must give 2.25 GHz, and 0.5 V and 2.0 V the end values, and band 3 at ss_hot lies at 2.34 GHz at 1.12 V and 2.54 GHz at 1.8 V, so 1.46 V must give 2.44 GHz.

The ``cal`` bench then runs at tt with the model in place of the transistor VCO, and must settle on the code that the transistor VCO settled on in the sign-off run of the CI run on commit a79b3e0. The figures below are from ``tclsh tests/all.tcl veriloga.test`` on 2026-12-26 on the committed tables. Each model frequency at bands 0, 7 and 15 equalled the tune bench's to the six digits that the bench prints, and each swing and current agreed to the four digits that the test prints.

==========  ===============  =============
Target      Transistor VCO   Model
==========  ===============  =============
2.30 GHz    code 9           code 9
2.40 GHz    code 5           code 5
2.50 GHz    code 1           code 1
==========  ===============  =============

The 2.30 GHz case is narrow. Before the synchronisers of ``start`` and ``rst_n`` moved the counting windows by two reference cycles, the model settled on code 10 there, and the case was a listed miss. With them it counts codes 8, 12, 10, 9, 8 and 9 and settles on 9 (``tclsh tests/all.tcl veriloga.test`` on 2026-12-26 after the FSM repairs). The tune bench gives band 9 at ``vco(vtune_cal)`` as 2.3196 GHz and band 10 as 2.29331 GHz, and the transistor ``cal`` run measured 2.31253 GHz and 2.28899 GHz over its counting windows. The tune bench reads each state 3 to 5 ns after a band change, and band 9 still falls by about 0.04% a ns there, so its figure stands 0.31% above the ``cal`` bench's. ``cal-second-code`` in ``tests/cal.test`` shows a gap of the same size on the schematic. The model is only as close to the transistor VCO as the ``tune`` bench's tables are.

The generator's own cases cover every refusal listed under Tables, each of which must leave no include, a calibration voltage just below the high end (taken), ends tables with each band's high end first (the same include), and an earlier include that a refused run must leave as it was. ``make`` must stop clearly when OpenVAF rejects the model or is missing from ``PATH``, a corner that the tables lack must stop ngspice, and the ``cal`` bench must stop on a missing model file and on a model whose pins differ from the cell's. The whole file takes about 12 s.

Layout check
------------

``bin/hopcoil check-layout`` reads the GDS with KLayout's Python module (``hopcoil/layoutread.py`` under ``python3``) and flattens the named cell. Each connected piece of ``rm5`` (met5 under the kit's resistor marker) is one spiral. For each spiral it casts a ray from the centre of the bounding box to each side and merges the ``rm5`` it crosses into strips. The strips on each ray give the turns, the segment count, every width and every spacing, and the bounding box gives the outer size. The check fails when N or Z differs from the size file, or when any width, spacing or side differs by more than the 0.005 µm layout grid. ``-grid`` sets that grid, and it must lie above 0 and under 0.01 µm. The spiral command writes lengths on a 0.01 µm step, so a grid of a whole step would pass a spiral drawn one step off its size file. The corner of the outer end and the direction in which the trace leaves it give the winding sense.

On ``hopcoil_vco`` (``-cell hopcoil_vco``, where ``-spirals`` is 2) it also holds the pair to what the sizing assumed:

- the left spiral has the generator's orientation and the right one is its mirror image,
- the gap between their facing outer edges equals ``vco(gap_um)``,
- the right spiral's ``rm5`` equals the left one's mirrored about the line halfway across the gap, and the two are aligned at top and bottom.

Gap, mirror error and alignment are held to half a grid step (0.0025 µm), so a spiral moved by one grid step fails. The check also fails on any closed loop in the tap or in li1 to met5 (a merged shape with a hole), and on any diffusion, tap, n-well, poly or MIM shape closer than 8 µm to a spiral's bounding box. A missing, third, translated or rotated spiral fails, and so do a missing, empty or garbled GDS, a cell that the GDS does not hold (the message lists the cells it does hold) and a garbled size file. On the built top cell it prints a gap of 50.0000 µm, a mirror error of 0, no loops and the nearest tap at 8.0000 µm (the ring), and passes.

Sign-off
--------

``signoff/hopcoil.toml`` includes the specification table, lists ``hopcoil_spiral`` and ``hopcoil_vco`` with their layouts, and defines the command benches ``model``, ``startup``, ``tune`` and ``cal``. Both cells pass DRC on the kit's KLayout deck and Magic's full rules, and LVS. Netgen matches ``hopcoil_vco`` uniquely, with 56 devices and 28 nets on each side, each spiral compared as its met5 resistor. signoff's LVS does not compare resistor bodies, so ``check-layout`` holds the spirals' sizes and placement.

Both cells are extracted with ``parasitics = "c"``, without wire resistance. Magic 8.3.629 crashes with a segmentation fault in ``extresist all`` on any cell that holds a metal resistor device, and each spiral is one. A single met5 bar 20 µm × 2 µm drawn as ``rm5`` between two plain met5 ends crashes the same way, and so do bars drawn as ``rm4`` and ``rmetal1`` (one-off runs of signoff's resistance-extraction script on 2026-12-25, not kept in the project). The benches' wire scaling therefore finds nothing to scale, and the resistance between each spiral and the pair is in no figure. Most of it is the met4 underpass, about 0.9 Ω by hand (18.6 squares at 0.047 Ω/sq), and the pair's met2 drain straps.

The VCO's benches are described under the VCO and under band calibration. The ``model`` bench of ``hopcoil_spiral`` reads the GDS back as ``check-layout`` does, rebuilds the geometry, and replaces the one ``sky130_fd_pr__res_generic_m5`` whose width and length lie within 1% of the drawn spiral by the model subcircuit at the corner's resistance, capacitance and temperature. It stops with an error when no resistor or more than one matches. The rest of the extraction is kept, with the body's own capacitance on its separate tied-off net. The bench grounds ``b``, drives ``a`` with an AC current at 2.4 GHz in ngspice and prints the following figures.

==========  ==============================================================
Figure      Meaning
==========  ==============================================================
``q``       Im(Z)/Re(Z) of the port at 2.4 GHz from ``.ac``
``ls_nh``   Greenhouse Ls of the drawn spiral
``rp_ohm``  q ωLs, the equivalent parallel resistance used for the tank
==========  ==============================================================

The stretch row ``spiral_q`` asks for a Q of at least 6. The sign-off run of the CI run of 2026-12-26 on commit dbbf874 (``.ci/run`` on a clean clone of main with an empty HOME) gave the values below for the 7 nH spiral, which ``.ci/run`` prints from ``build/signoff/hopcoil/spec/values.csv``.

=========  ================  =========
Corner     res, cap, temp    ``q``
=========  ================  =========
tt         nom, nom, 27      3.747
tt_cold    nom, nom, −40     4.378
tt_hot     nom, nom, 125     3.118
ss_cold    high, high, −40   3.611
ss_hot     high, high, 125   2.534
ff_cold    low, low, −40     5.442
ff_hot     low, low, 125     3.990
=========  ================  =========

The row is met at no corner. A 7 nH spiral in 250 µm has a long, narrow trace, and the model's Q at tt is 3.76. A Q of 6 needs a smaller inductance (the 2 nH spiral reaches 6.33 at the nominal corner with the fringe), which the tank cannot use within the core current row, and even then falls below 6 at ss_hot (4.19 from ``bin/hopcoil model -res high -cap high -temp 125`` on the 2 nH size file of 2026-12-25).

Runs at the crossings
~~~~~~~~~~~~~~~~~~~~~

The specification pairs slow transistors with high-resistance, high-capacitance passives and fast transistors with low ones. Its ranges also allow the crossings below, which ``signoff/crossings.toml`` adds to the project's configuration as corners of its own. They are run once by hand, outside CI, and are held to no sign-off.

==============  =======  ==========  ====  =====
Corner          Process  res, cap    Temp  vdd
==============  =======  ==========  ====  =====
ss_lowrc_cold   ss       low, low    −40   1.8
ss_lowrc_hot    ss       low, low    125   1.8
ff_highrc_cold  ff       high, high  −40   1.8
ff_highrc_hot   ff       high, high  125   1.8
==============  =======  ==========  ====  =====

``make crossings`` builds the design and runs ``signoff/crossings.py``, which runs the ``model``, ``startup`` and ``tune`` benches at each crossing with ``signoff sim signoff/crossings.toml BENCH --corner NAME --samples 0 -j 1``, two runs at a time. It writes ``build/crossings/table.txt`` with the commit it ran on, the passives each crossing's benches took, each row's figure beside its limit and signoff's verdict, and the devices and band codes that set the ``tune`` figures. Every printed figure goes to ``build/crossings/figures.txt``, and each run keeps its folder under ``build/crossings/CORNER/BENCH/``. ``python3 signoff/crossings.py --table-only`` writes the table again from those folders.

The script checks that each bench took the crossing's passives, because the benches fall back on the nominal passives when ``SIGNOFF_RES`` is unset: the bench's log must name the crossing's res and cap for the spiral model. A missed row is a result and ends the script with status 0. A run that fails, a row that signoff could not measure, a missing or garbled log and a bench that took other passives end it with status 1, and the table lists each one.

The table below is from ``make crossings`` in the main checkout at commit 6352fb1 with the changes of commit 8d5af0e in place, 118 s for the 12 runs. Each cell gives the figure of the ``tune`` bench, or of ``startup`` for gm_rp and of ``model`` for Q.

==============  ==========  ==========  =========  ========  =========  ==========  ========  =======  ====
Crossing        f low       f high      overlap    idd       swing      stress      forward   gm_rp    Q
==============  ==========  ==========  =========  ========  =========  ==========  ========  =======  ====
ss_lowrc_cold   2.216 GHz   2.636 GHz   81.6%      3.25 mA   1.788 V    2.014 V     0.049 V   5.36     5.44
ss_lowrc_hot    2.211 GHz   2.641 GHz   84.3%      3.07 mA   1.422 V    1.820 V     0.020 V   3.75     3.99
ff_highrc_cold  2.079 GHz   2.648 GHz   76.5%      2.64 mA   1.117 V    1.847 V     0.047 V   3.84     3.61
ff_highrc_hot   2.003 GHz   2.649 GHz   73.8%      2.52 mA   0.732 V    1.824 V     0.024 V   2.32     2.53
==============  ==========  ==========  =========  ========  =========  ==========  ========  =======  ====

Every binding row holds at three crossings. At ss_lowrc_cold the ``stress`` row misses, at 2.014 V against 1.95 V, on the drain to source voltage of a pair device (``xdut.x2``). In the same run on the 20-finger design of commit f202ebe it missed at 2.031 V, on the gate of a pair device 160 ps after the bench steps ``vtune`` from 0.9 V to 1.8 V in band 0, and bands 0 and 1 reached 1.955 V in steady oscillation at ``vco(vtune_low)``. Three things add up there, by the logs of those runs and by a rerun of the ``tune`` deck at ss_lowrc_cold that saved the clamp currents. The reference resistor is at its low corner, so the tail carries 3.26 mA against 2.55 mA at ss_cold. The tank resistance is higher than at ss_cold (336 Ω against 295 Ω in band 0 by the ``startup`` bench). And the ``nfet_01v8_lvt`` clamp, sized at ff_cold, conducts less at ss and −40 °C (0.19 mA at a tank node of 2.747 V against 0.27 mA at 2.651 V at ff_cold). The crossing is listed in ``signoff/pending`` with its figure.

One repair was tried. With ss_lowrc_cold added as a corner of ``signoff/hopcoil.toml``, ``hopcoil tank`` sized the clamp for it at 24 fingers instead of 7. ``signoff sim`` on that design gave 1.872 V at ss_lowrc_cold, but the clamp's extra 47 fF on each tank node lowered band 0 at ``vco(vtune_cal)`` to 2.452 GHz at ss_hot, and ``cal_error`` at 2.50 GHz rose to 1.92% against the 1.5% row (development runs on commit 3d3f019 with the corner added). The corner was taken out again, since it broke a row of the specification's own corners. A tail whose current does not follow the reference resistor's corner, or amplitude control, would treat the cause, and neither is in this release.

The datasheet and mismatch runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``doc/datasheet.rst`` and its plots ``doc/datasheet_bands.png`` and ``doc/datasheet_cal.png`` are written by ``make datasheet`` from a sign-off run. ``doc/datasheet.tcl`` fills the template ``doc/datasheet.rst.in`` from the run's ``spec/values.csv``, its ``tune`` tables and its ``cal`` logs, the size file and the FSM's Verilog and settings, and gnuplot draws the plots. ``RUN`` sets the run's folder (default ``build/signoff/hopcoil``), ``RUN_NAME`` the name that the text and plots give the run (by default the date of its ``values.csv`` and the commit of its checkout) and ``DATASHEET_OUT`` the folder written (default ``doc``), for example ``make datasheet RUN=../clone/build/signoff/hopcoil RUN_NAME="the CI run of 2026-12-26 on commit a79b3e0"``. A missing or garbled file stops it with the file and line, and so do a binding row without a figure, a tune table whose band edges differ from ``values.csv`` by more than 0.01% and a size file whose spiral is not the one the run read back. Nothing is renamed into place until every file is whole. ``.ci/run`` runs it into ``build/datasheet`` after the sign-off, which leaves the committed datasheet as it is.

``make cal-mc SAMPLES=N`` runs the ``cal`` bench outside CI over N fixed-seed mismatch samples at tt and 2.40 GHz on the extraction, with ``signoff sim signoff/hopcoil.toml cal --corner tt --at target_ghz=2.4 --samples N`` into ``build/cal_mc/``, which also runs the nominal case once. ``signoff/cal_mc.tcl`` then reads every sample's log and prints the worst error with its sample and code, the count of samples over the ``cal_error_mc`` row and a histogram of the settled codes. A missing log, a garbled figure and a count of runs other than N stop it. ``CAL_MC_JOBS`` (default 3) sets how many samples run at a time, one core each. The seeds are signoff's, and samples 1 to 3 of a run with ``SAMPLES=3`` gave the errors of samples 1 to 3 of the sign-off run of the CI run of 2026-12-26 on commit a79b3e0.

``make cal-mc SAMPLES=300 CAL_MC_JOBS=8`` on commit a9f2b2b on 2026-12-26 (after the FSM repairs) took 3219 s on 8 cores, part of it beside the start of a CI run. Every sample settled within the 1.5% of ``cal_error_mc``:

=======================================  ==============================================
Figure                                   Result over 300 samples at tt and 2.40 GHz
=======================================  ==============================================
worst settled error                      0.9585% (sample 278, code 4, offset +0.9585%)
samples over 1.5%                        0
settled code                             4 in 12, 5 in 279, 6 in 9
``offset_pct``                           −0.404% to +0.959% (σ 0.239%)
``reach_pct``                            0.733% to 2.123%, never below 0
``out_of_range``                         0 in every sample
=======================================  ==============================================

The nominal run of the same command settled on code 5 with an error of 0.129%. The samples use signoff's fixed seeds, so the first 30 are those of the sign-off run. The worst of those 30 in the CI run on commit 9804ba3, which has the same design and FSM, is 0.914% (sample 3), and sample 3 gave the same figure here. Ten times the samples moved the worst error from 0.914% to 0.959%, 0.54 points inside the row.

Run times
---------

Times are wall-clock seconds from the CI run of 2026-12-26 on commit dbbf874 (``.ci/run`` on a clean clone of main with an empty HOME), on this machine, where nproc reports 8 cores. Its sign-off run holds every row on the extracted VCO, and its faults took 397 s of it, most of that the ``tune`` runs of the two MSB faults at seven corners each.

==============================================  =======
Step                                            Time
==============================================  =======
``make``                                        188 s
``make test``                                   400 s
``signoff run signoff/hopcoil.toml``            968 s
whole ``.ci/run``                               1556 s
==============================================  =======

The extracted VCO runs about twice as slowly as its schematic, because Magic writes each finger as its own device and adds about 200 wiring capacitors. The slowdown k was measured on the first extraction of the whole VCO, before any block was tuned, with one run of each kind at tt by ``signoff sim signoff/hopcoil.toml BENCH --corner tt --samples 0`` (``--schematic`` for the schematic, and ``--at target_ghz=2.40`` for ``cal``) on commit 3f4e883, one run at a time with no other job running. The time is what the bench's log gives for ngspice.

=========  ==============  ==========  ===========  =====
Bench      Simulated (ns)  Schematic   Extraction   k
=========  ==============  ==========  ===========  =====
``tune``   165             21.4 s      48.6 s       2.27
``cal``    222             32.5 s      66.8 s       2.06
=========  ==============  ==========  ===========  =====

One ``startup`` run, both bands, took 2.0 s on the extraction and 0.9 s on the schematic (``tclsh tests/extracted.test`` on commit 75bdcd2). At about 0.30 s per simulated ns on the extraction, the 51 ``cal`` runs of a sign-off run take about 57 core-minutes and the seven ``tune`` runs about 6, so neither the cal windows, the tune states nor the start had to be shortened.

Most of ``make`` is ``bin/hopcoil tank``, which characterises the seven corners and then repeats its passes, each of which solves the swing of many states at every corner. The Verilator build of the FSM takes about 8 s of it. Most of ``make test`` is the full optimiser runs of ``tests/genetic.test``, the one run of ``bin/hopcoil paper`` in ``tests/paper.test`` and the benches of ``tests/vco_second.test`` and ``tests/cal.test``. Most of the sign-off run is the 51 ``cal`` runs.

Tests
-----

``make test`` runs the tcltest files in ``tests/`` and ends with ``N passed, N failed``. ``tests/genetic.test`` holds the optimiser's hand cases (rank fitness, roulette, crossover, rounding and mutation), a full run of the paper's fixed case at 1.6 GHz whose every generation is checked for a falling best Q and every individual against every constraint by its own code, the same for the free case with the element bounds, two runs of one seed, the infeasible constraint sets and garbled options. ``tests/paper.test`` runs ``bin/hopcoil paper`` once and holds the optimiser within 1% of the grid at each frequency. ``tests/extract.test`` covers the extraction of Table 1. ``tests/fringe.test`` holds Cox against one Magic run of its own, as described under the fringe capacitance. ``tests/mutual.test`` holds M of two closed square turns ten sides apart against the dipole value within 5%, with the sign flipped by a mirror, and two straight filaments against Grover's formula. ``tests/characterise.test`` covers the corner reader, the model headers, the cache (a garbled result is run again, and one that stays bad stops the run) and hand checks of the characterised devices. ``tests/tank.test`` holds every row the sizing enforces just inside and just past its bound, the worst corner and the least overlap in both orders, garbled options, a size file with no spiral and an infeasible load that must name ``band_high``. It also holds the pair finger's terminal conductance at tt within 1% of (gds − gm)/(1 + (gm + gmb) r + 2 gds r), with r the kit's series resistance of 0.14/w squares. ``tests/allowance.test`` holds the layout allowances of the tank sizing against the substituted extraction of the built top cell at ss_hot, with an allowance 0.5% under each extracted figure, a garbled and a negative allowance, a node without capacitors and a capacitor without a value. ``tests/schematic.test`` netlists the VCO from a size file in ``tests/cases/`` and checks every device, net and size, and that no ideal element is in the block. ``tests/bench_vco.test`` covers the spiral substitution, the parsers and the pickers of the benches on a stand-in netlist. ``tests/vco_second.test`` runs ``startup`` and ``tune`` at tt on the built schematic and holds them to second calculations: the predicted gm·R_tank within 30%, the frequency of band 15 at 1.8 V within 10% of 1/(2π√(LC)) from the characterised capacitances, the predicted swing within 5% of (4/π) I_tail R_tank where the clamp is off and within 20% of the bench, ``idd_ma`` within 10% of the mirror ratio times the reference current, and the varactor's largest VGS within 0.1 V of vdd + A − vtune_low. It also runs kit nfets in a stand-in ``hopcoil_vco`` whose pins ideal sources hold, through the ``tune`` bench's device list, stress lines and picker: a drain junction and a source junction held 0.4 V forward must give ``forward_max_v`` of 0.4 V within 1 mV, junctions held 0.2 V reverse must give −0.2 V, the larger of two forward junctions must win in either order, and a missing or garbled forward figure must fail. ``tests/cosim.test`` covers the FSM's settings file (garbled, missing and unknown keys, an odd ratio, a target one count past the counter's width), the target count of 2.40 GHz by hand, the cycle count of a search, the silicon setting's counts and the Verilog's defaults, each with the prescaler's division by 16 taken as ``RATIO`` 16 on the undivided clock, and ``hopcoil::cosim::outcomes`` and ``worst`` on band tables whose counts come out whole, with a tie and the worst target in both orders. ``tests/band_select.test`` runs the FSM in Icarus against a behavioural oscillator whose band counts are given: targets that end on code 0 and code 15 just inside and just outside the range, a target exactly between bands 7 and 8 found from either side by the phase of the oscillator (both end on 7), a coarse decision that drops bit 3 on a band above the target and is corrected by the final comparison, a reset during step 2 followed by a new start that repeats the clean run window by window, the Verilog's defaults on the undivided clock, whose ``RATIO`` of 16 stands in for the prescaler, against the bench setting on the same tables, garbled targets and band files, a ratio of 3 and a window past the FSM's 16-bit timer, which must stop at the start of simulation. ``tests/cal.test`` runs the ``tune`` bench in both modes and five ``cal`` runs at tt. It holds the code at 2.40 GHz to one that the ``tune`` bench's band table allows and its frequency to that band's within 0.25%, ``offset_pct`` and its sign and ``reach_pct`` to the ``tune`` bench's figures, the chosen windows over every target between bands 15 and 0 to 1.5%, on the schematic's band table and on one from a ``tune`` run at ``vco(vtune_cal)`` on the extraction, and targets just inside and just outside bands 0 and 15 to codes 0 and 15. It also makes the bench fail on a garbled target, a target count past 12 bits and a missing, stale or unloadable FSM model, and makes ``make`` fail without Verilator on ``PATH`` and on Verilog that Verilator rejects. ``tests/generators.test`` runs every layout generator (the spiral, the eight blocks and the top cell) in Magic on a size file with one size it reads left out and with that size garbled, and on an odd pair finger count, a bias width that the kit lacks and a negative size. Each must stop with an error that names the size and write no GDS. It also holds ``layout/has_cell.tcl`` on the built top cell, on a GDS without the cell, an empty file, a text file, a GDS cut short and a missing file, and makes a block into a scratch folder from a broken size file and with no Magic technology, neither of which may leave a GDS, and from the built size file, which must. ``tests/layout.test`` holds ``check-layout`` on top cells that it writes with KLayout from the built spiral: the correct pair, the gap one grid step too wide or too narrow, each spiral moved by one grid step in x and y and by 0.002 µm, a translated, a rotated, a missing and a third spiral, a closed tap ring, a met1 ring closed over an open tap ring and the open ring, each keep-out layer at 7.99 µm and 8.01 µm, and unreadable or wrong files. It also checks the built ``hopcoil_vco``. ``tests/bench_vco.test`` holds the substitution on a stand-in extraction in ``tests/cases/vco_extracted.spice``: no spiral, three spirals, a body net with its capacitors deleted and logged, a body net that cannot be told, a node left without a DC path, the substrate on ``vss``, the wire factor at ss_hot against the hand value, and which resistors are scaled. ``tests/extracted.test`` extracts the built top cell with ``signoff extract`` and runs the ``startup`` bench at tt on the extraction and on the schematic. It holds gm summed over the extracted fingers of each side within 5% of the schematic's device at full width (13.77 mS over 20 fingers against 14.17 mS in its run on commit 75bdcd2). It runs ``startup`` at ff_cold on the extraction too and holds the predicted gm·R_tank within 10% of it, and prints the predicted and simulated gm and R_tank apart. It also holds band 15 at ``vco(vtune_cal)`` from the ``startup`` bench within 3% of 1/(2π√(LC)) by hand (``tests/second.tcl``). L is Ls − M of the size file's spiral, taken in parallel with the model's Rs at the frequency, and C is the mean of both tank nodes plus the spiral model's capacitances. Each node's C holds these parts:

- every capacitor of the extraction from the node to a net other than the other tank node and ``bin``, with the bank's MIMs apart, since the bottom plates are AC grounds while every switch is on
- twice every capacitor to the other tank node (the fixed MIMs and the wiring between the nodes)
- the MIM and wiring into the clock buffer's input ``bin`` in series with ``bin``'s own capacitance and its gates, without the first inverter's Miller gain
- every device on the node by its BSIM4 capacitance matrix, overlap and junction capacitances at the operating point of an ``.op`` on the bench's cells, with the node at +1 and the other tank node at −1
- the 50 fF pin load
- for the spiral, Cs and the hot end's Cox in series with Csi and Rsi

The capacitors of the spirals' body nets are left out, as the benches delete them. A garbled capacitor or MIM, an extraction without the two body nets, a missing device capacitance and a missing or garbled gm·R_tank must fail.

``tests/crossings.test`` runs ``signoff/crossings.py`` with a stand-in for ``signoff sim`` on a scratch configuration with two crossings. It checks that no more than two runs overlap (one with ``--jobs 1``), that every run asks for one core, one thread and no samples, and the table's rows, verdicts and commit. A missed binding row with exit status 1 must end the script with status 0. It then breaks one file of a copy of the runs at a time: exit status 1 with no missed binding row, exit status 2 beside a missed row, a row not measured, judged twice, not judged or not expected, a garbled, non-finite or repeated figure, a missing log, a bench that took other passives or names none, and a missing or garbled record and configuration. Each must end the script with status 1. ``tests/msb_threshold.test`` holds ``tests/faults/msb_threshold.tcl``, which writes the threshold into the opening lines of both MSB patches, on hand band tables: W and the expected and measured overlaps by hand, an expected overlap of 19.9% and 20.1% against the 20% row, the corner of least overlap in both orders, and a missing, garbled, doubled, non-tuning, reversed, stale or schematic tune log, which must fail. The ``tests/input_*.test`` files hold bad input, one row of bad input a file. ``input_options.test`` gives every command an unknown option, an option without a value, an option followed by another option and ``-help``. ``input_kit.test`` runs every command that reads the kit with ``PDK=nokit`` and holds ``-kit`` above it. ``input_output_path.test`` gives ``spiral``, ``netlist`` and ``tank`` an output in a missing folder, under a file and in a read-only folder, and each must stop within seconds. The read-only case of ``tank`` runs as an unprivileged user with ``setpriv``, because root can write into any folder. ``input_spiral_freq.test`` asks ``spiral`` for 1e15 Hz, ``input_model_values.test`` gives ``model`` substrate scales of −1 and 0 and temperatures of −500 °C, −273 °C and ``hot``, ``input_size_cut.test`` cuts a size file inside a number, ``input_model_freq.test`` reads a size file made at 5 GHz without ``-freq``, ``input_netlist_name.test`` names a subcircuit with an empty name and with a space, ``input_paper_fixture.test`` puts a word and a wrong column into the paper's fixtures, and ``input_paper_options.test`` holds ``paper`` to the options it uses. In each, a refused input must leave the earlier output file as it was. The files ``input_make_kit.test``, ``input_make_values.test``, ``input_grid.test`` and ``input_gds.test`` give ``make`` and ``check-layout`` bad input on scratch copies of the built tree under ``build/tests/``: ``PDK=nokit``, a ``PDK_ROOT`` without the kit and kit folders without one of the startup files, a failed step of every rule (a missing size in each netlist, Verilog that Verilator rejects, a paper study that stops, a picture script that fails or writes no PNG, a layout step that writes an empty GDS or one without its cell), each sizing value changed alone, another kit and a garbled or missing record of the values, a grid of 1e6, −1, 0, 0.01 and abc and one of 0.0099 µm, and an empty file, a text file, a folder and a GDS without the named cell. A case that fails and stays in is listed with its reason in ``tests/misses``, and is reported as a listed miss without failing the run. The planted faults are patches in ``tests/faults/`` that ``signoff`` applies to a copy of the project: ``turn_dropped.patch`` drops the innermost turn, which ``check-layout`` must catch, ``met5_spacing.patch`` cuts a met5 spacing to 0.8 µm, which DRC must catch, and ``pair_width_halved.patch`` halves the width of the cross-coupled pair, which ``gm_rp`` must catch, and ``switch_shorted.patch`` shorts the switch of bit 0 in the bank's layout, which ``lvs`` must catch, and ``msb_quarter.patch`` and ``msb_halved.patch`` draw bit 3 of the bank with a quarter and with half of its units, which ``band_overlap`` must catch.

``tests/band_select.test`` also holds the FSM's repairs in Icarus: an oscillator that never runs ends on code 0 with ``out_of_range`` high, one that stops after the first step reads zero from the next window on, targets one count either side of band 0's and band 15's counts set ``out_of_range`` only beyond them, two searches in one run (band 0 then band 15, the reverse, out of range then in range and the reverse) clear and set it again, and a ``start`` edge one reference cycle after the release of reset is taken. ``tests/views.test`` netlists ``design/tb_hopcoil_vco.sch`` with the symbol and holds the instance's pins to the ``.subckt`` line of the built netlist, in order and each on its own net, with every load and source. Scratch symbols with ``clk`` dropped and with ``outp`` and ``outn`` swapped must fail, and so must a load 0.2% off. It also makes the LEF rule fail on a missing, wrong or garbled layout and on a renamed label, each leaving the earlier LEF as it was. ``tests/veriloga.test`` is described under Checks of the model. ``tests/datasheet.test`` runs ``doc/datasheet.tcl`` on small runs in ``tests/cases/datasheet/``: a missing, garbled or cut ``values.csv``, a figure from the schematic, missing and garbled tune tables, a tune table 0.009% and 0.011% off the band rows, a missing cal log, another size file, an FSM port that the datasheet does not describe, no ``gnuplot`` on ``PATH``, and the least-margin mark on two unequal corners in both orders, each of which must fail or mark the right corner and leave the earlier datasheet as it was. ``tests/cal_mc.test`` holds ``signoff/cal_mc.tcl`` on a missing log, a garbled figure, a missing code, the worst of two unequal errors in both orders and errors of 1.5% and 1.501% against the 1.5% row.
