.. Written by doc/datasheet.tcl from doc/datasheet.rst.in and the CI run of 2026-12-26 on commit 9804ba3.
.. Edit those and run make datasheet rather than this file.

hopcoil_vco datasheet
=====================

``hopcoil_vco`` is a 2.4 GHz LC VCO on SKY130, sized to cover 2.30 GHz to 2.50 GHz at every corner of its specification. An NMOS cross-coupled pair with a tail current source drives a tank of two mirrored met5 spirals. A 4-bit binary-weighted MIM bank selects one of 16 bands, and two inversion-mode varactors tune within a band from ``vtune``. A self-biased inverter and a second inverter buffer ``outp`` onto ``clk``. The block contains no divider and no calibration logic. You set the band with the band-select FSM and an external prescaler, as described under Calibration.

The figures after extraction are from the CI run of 2026-12-26 on commit 9804ba3. Every row is held on the extraction of the layout with the spirals replaced by their model at the corner.

Pins
----

====================  =========  ==========================================================  ==========
Pin                   Direction  Function                                                    Load
====================  =========  ==========================================================  ==========
``vdd``               supply     1.8 V, spiral cold ends, core and bias
``vdd_buf``           supply     1.8 V, clock buffer only
``vss``               ground     ground and substrate
``vtune``             input      fine tuning from 0.9 V to 1.8 V
``band[3:0]``         input      band code, 1.8 V CMOS, band 0 has the least capacitance
``outp``, ``outn``    inout      tank nodes                                                  50 fF each
``clk``               output     buffered clock for an external prescaler                    20 fF
====================  =========  ==========================================================  ==========

The loads stand for the next stage and its wiring. The sizing counts them, and every bench places them on the pins, so the figures below hold with these loads. Keep ``vtune`` within 0.9 V to 1.8 V, because the low end keeps the varactor within the kit's 1.95 V rating at the largest swing. During calibration ``vtune`` is held at 1.12 V, the voltage of mid-capacitance of the varactor at tt.

Sizes
-----

The sizes are those of the size file that ``make`` writes (``build/sizes.tcl``). The spiral is a met5 spiral whose inner end leaves on a met4 underpass. The figures below are the paper's model at the nominal corner and 27 °C.

==================  =====================
Figure              Value
==================  =====================
N, Z                5, 23
outer size          196.27 µm × 198.42 µm
w, s                7.79 µm, 1.6 µm
centre-line length  3325.79 µm
Ls (paper's model)  6.860 nH
Rs at 2.4 GHz       16.62 Ω
Q                   3.76
R_tank = Q ωLs      389 Ω
==================  =====================

The substrate conductance Gsub is derived rather than read from the kit (see the user guide), so the table gives the Q of the same spiral with Gsub halved and doubled (``bin/hopcoil model -gsub-scale``).

==========  =======  ======  ====
Gsub        RSi (Ω)  Rp (Ω)  Q
==========  =======  ======  ====
halved      1544     2120    4.42
as derived  772      1361    3.76
doubled     386      1284    3.45
==========  =======  ======  ====

The VCO's devices are sized by ``bin/hopcoil tank``.

===================  ======================================================================================
Group                Sizes
===================  ======================================================================================
pair M1, M2          W 66 µm in 22 fingers, L 0.15 µm
tail M3, mirror M4   W 140 µm in 28 fingers and 5 µm, L 0.5 µm, a ratio of 28
bias R1              res_high_po 1.41 µm × 37.64 µm
bank unit            MIM 2.9 µm × 2.9 µm, switch 8.34 µm × 0.15 µm, 1, 2, 4, 8 units per bit
bank bias            res_xhigh_po 0.35 µm × 1.36 µm per bottom plate, divider 0.35 µm × 3.31 µm over 2.8 µm
gate resistors       res_xhigh_po 0.35 µm × 8.03, 4.02, 2.01 and 1 µm for bits 0 to 3
varactor M5, M6      W 35 µm in 7 fingers, L 0.5 µm
clamp M7, M8         nfet_01v8_lvt, W 30 µm in 6 fingers, L 0.15 µm
fixed MIMs C40, C41  1 µm × 1 µm each
clock buffer         MIM 4 µm × 4 µm, feedback 0.35 µm × 20 µm, inverters 2/1 µm and 4/2 µm, L 0.15 µm
spiral gap           50 µm between the facing outer edges
===================  ======================================================================================

Performance
-----------

signoff holds every row of the specification (``signoff/hopcoil.limits.toml``) at each of its corners. Every corner runs at 1.8 V.

=======  =======  ==========  ===========  =====
Corner   Process  res, cap    Temperature  vdd
=======  =======  ==========  ===========  =====
tt       tt       nom, nom    27 °C        1.8 V
tt_cold  tt       nom, nom    -40 °C       1.8 V
tt_hot   tt       nom, nom    125 °C       1.8 V
ss_cold  ss       high, high  -40 °C       1.8 V
ss_hot   ss       high, high  125 °C       1.8 V
ff_cold  ff       low, low    -40 °C       1.8 V
ff_hot   ff       low, low    125 °C       1.8 V
=======  =======  ==========  ===========  =====

The table gives each row's figure at each corner. The figure of least margin in each row is in bold, and the last column gives the least margin of each line as a share of the limit, or in points where the limit is 0. A stretch row gates nothing.

==========================  =================  ========  ========  ========  ========  ===========  ============  ========  ===============
Row                         Limit              tt        tt_cold   tt_hot    ss_cold   ss_hot       ff_cold       ff_hot    Least margin
==========================  =================  ========  ========  ========  ========  ===========  ============  ========  ===============
band_low                    at most 2.30 GHz   2.1588    2.1637    2.1384    2.1195    2.0127       **2.1801**    2.1796    5.2%
band_high                   at least 2.50 GHz  2.6587    2.6545    2.6657    2.6730    2.6692       **2.6296**    2.6322    5.2%
band_overlap                at least 20%       80.649    78.189    81.061    72.222    **72.109**   83.224        84.438    260.5%
core_current                at most 4 mA       2.8605    2.8939    2.7553    2.5569    2.4278       **3.3783**    3.1795    15.5%
gm_rp                       at least 2         3.7569    4.5242    2.9410    3.6017    **2.2286**   5.3766        3.7878    11.4%
swing                       at least 0.6 V     1.2363    1.4071    1.0261    0.97484   **0.68896**  1.7124        1.4288    14.8%
stress                      at most 1.95 V     1.8398    1.8508    1.8245    1.8328    1.8000       **1.8756**    1.8382    3.8%
body_forward                at most 0.3 V      0.039784  0.050777  0.024551  0.032843  0            **0.053410**  0.038213  82.2%
cal_error, target_ghz=2.30  at most 1.5%       0.52117   0.29599   0.16136   0.43793   0.39567      0.44202       0.31215   65.3%
cal_error, target_ghz=2.40  at most 1.5%       0.12919   0.17960   0.075411  0.34186   **0.58132**  0.38426       0.40910   61.2%
cal_error, target_ghz=2.50  at most 1.5%       0.14414   0.15165   0.29729   0.092851  0.017568     0.038208      0.047129  80.2%
cal_reach, target_ghz=2.30  at least 0%        1.1459    1.2140    1.6591    1.6644    2.7651       **0.88100**   1.7315    0.88100 points
cal_reach, target_ghz=2.40  at least 0%        1.5478    1.7066    1.7763    2.3789    3.0250       1.0287        1.1096    1.0287 points
cal_reach, target_ghz=2.50  at least 0%        1.5722    1.7345    1.6098    1.8816    2.4723       1.5186        1.6495    1.5186 points
spiral_q (stretch)          at least 6         3.7470    4.3778    3.1182    3.6113    **2.5342**   5.4416        3.9902    -57.8% (missed)
==========================  =================  ========  ========  ========  ========  ===========  ============  ========  ===============

The stretch row ``phase_noise`` (at most -110 dBc/Hz) has no figure in this run.

====  ==================  =========  ======
Row   Limit               Figure     Margin
====  ==================  =========  ======
area  at most 250000 µm²  87809 µm²  64.9%
====  ==================  =========  ======

The crossings of the corner ranges (slow transistors with low passives and fast transistors with high ones) are not corners of the specification. They were run once, outside CI, by ``make crossings`` at commit 6352fb1 with the changes of commit 8d5af0e in place. Each cell gives the figure of the ``tune`` bench, of ``startup`` for gm_rp and of ``model`` for Q.

==============  ==========  ==========  =========  ========  =========  ==========  ========  =======  ====
Crossing        f low       f high      overlap    idd       swing      stress      forward   gm_rp    Q
==============  ==========  ==========  =========  ========  =========  ==========  ========  =======  ====
ss_lowrc_cold   2.216 GHz   2.636 GHz   81.6%      3.25 mA   1.788 V    2.014 V     0.049 V   5.36     5.44
ss_lowrc_hot    2.211 GHz   2.641 GHz   84.3%      3.07 mA   1.422 V    1.820 V     0.020 V   3.75     3.99
ff_highrc_cold  2.079 GHz   2.648 GHz   76.5%      2.64 mA   1.117 V    1.847 V     0.047 V   3.84     3.61
ff_highrc_hot   2.003 GHz   2.649 GHz   73.8%      2.52 mA   0.732 V    1.824 V     0.024 V   2.32     2.53
==============  ==========  ==========  =========  ========  =========  ==========  ========  =======  ====

Every binding row holds at three crossings. At ss_lowrc_cold the ``stress`` row misses, at 2.014 V against 1.95 V, on the drain to source voltage of a pair device. That crossing stands in ``signoff/pending`` with its figure.

.. figure:: datasheet_bands.png

   Frequency of every band at both ends of ``vtune`` at each corner, from the CI run of 2026-12-26 on commit 9804ba3. Band 15 at the foot of ``vtune`` must lie under the ``band_low`` limit, and band 0 at its top over the ``band_high`` limit.

Calibration
-----------

The band-select FSM (``rtl/band_select.v``) picks the band code for a target frequency. It counts edges of the VCO's clock over a window of reference cycles and runs a 4-step binary search on ``band``. It then counts the code it found and that code's neighbour over the full window and keeps the one whose count lies nearer the target, so code 0 and code 15 can both be chosen. During calibration ``vtune`` must be held at 1.12 V, as a PLL's reset voltage would hold it.

================  =========  =====  ==================================================================================================================================
Port              Direction  Width  Function
================  =========  =====  ==================================================================================================================================
``clk``           input      1      clock to be counted, divided by RATIO inside the FSM
``refclk``        input      1      reference clock, whose cycles time every step and window
``rst_n``         input      1      reset, active low, which acts at once and is released through two flops on refclk, sets band to 8 and clears done and out_of_range
``start``         input      1      a rising edge, passed through two flops on refclk, starts a search
``target``        input      12     edge count that the target frequency gives over the full window
``band``          output     4      band code to the VCO's band[3:0] pins
``done``          output     1      high once the code has settled, until the next start
``out_of_range``  output     1      high with done when the search settled on code 0 or 15 and the target lies beyond that band's count
================  =========  =====  ==================================================================================================================================

The FSM has two settings. Silicon uses the Verilog's defaults except RATIO, which is 1 because the external prescaler divides by 16. The ``cal`` bench uses the short setting of ``rtl/band_select.tcl`` to keep the transistor transient short.

===============  ==============================================  =========  =====================================
Parameter        Meaning                                         cal bench  silicon
===============  ==============================================  =========  =====================================
``RATIO``        division of clk before counting (1 or even)     1          1 (behind the divide-by-16 prescaler)
``BOTH_EDGES``   count both edges (1) or rising edges only (0)   1          0
``WINDOW``       full window, in reference cycles                25         400
``SHORT``        window of the first SHORT_STEPS search steps    10         160
``SHORT_STEPS``  search steps that use the short window          4          4
``SETTLE``       cycles from a band change to the window         1          16
``CLOSE``        cycles from the end of a window to its reading  1          16
``WIDTH``        bits of target and of each count                12         12
reference        rate of refclk                                  500 MHz    250 MHz
===============  ==============================================  =========  =====================================

The bench's setting counts 240 edges for 2.40 GHz over its full window, and silicon's 240, because silicon's prescaler divides by 16, and silicon counts one edge instead of two and runs 16 times as many cycles of a reference at half the rate. A search takes 104 reference cycles from the start edge, 208 ns in the bench and 6.54 µs in silicon.

In silicon ``clk`` must reach the FSM through a divide-by-16 prescaler outside the synthesised logic, for example a current-mode divider, because a SKY130 standard-cell flip-flop cannot toggle at 2.5 GHz. The FSM's counters then run at about 150 MHz. Neither this block nor this release contains that prescaler. ``CLOSE`` must also span three periods of the divided clock, 20 ns in silicon against the 64 ns that 16 cycles of 4 ns give.

Do not combine the prescaler with RATIO 16. The clock is then divided by 256, and every search ends on code 0 with ``out_of_range`` high.

The ``cal`` bench joins the FSM to the extracted VCO through ngspice's ``d_cosim`` and settles at each corner and target. Each cell gives the settled code, the frequency's offset from the target at 1.12 V and ``reach_pct``, the smaller distance by which the two ends of ``vtune`` bracket the target.

=======  =================  ================  ================
Corner   target_ghz=2.30    target_ghz=2.40   target_ghz=2.50
=======  =================  ================  ================
tt       9, +0.52%, 1.15%   5, +0.13%, 1.55%  1, +0.14%, 1.57%
tt_cold  9, +0.30%, 1.21%   5, -0.18%, 1.71%  1, -0.15%, 1.73%
tt_hot   9, +0.16%, 1.66%   5, +0.08%, 1.78%  1, +0.30%, 1.61%
ss_cold  9, +0.44%, 1.66%   6, -0.34%, 2.38%  2, +0.09%, 1.88%
ss_hot   7, -0.40%, 2.77%   4, -0.58%, 3.02%  1, -0.02%, 2.47%
ff_cold  9, +0.44%, 0.88%   4, +0.38%, 1.03%  0, -0.04%, 1.52%
ff_hot   10, -0.31%, 1.73%  4, +0.41%, 1.11%  0, -0.05%, 1.65%
=======  =================  ================  ================

In the 30 mismatch samples of ``cal_error_mc`` at tt and target_ghz=2.40, the error runs from 0.026260% to 0.91437% (sample 3) against a limit of at most 1.5%, a margin of 39.0%. The loop settled on code 4 in 2 samples and code 5 in 28 samples.

.. figure:: datasheet_cal.png

   Settled frequency error over the targets at every corner, and over the mismatch samples, from the CI run of 2026-12-26 on commit 9804ba3.

Layout
------

.. image:: hopcoil_vco.png

The picture is the user guide's, drawn by ``make picture`` from the top cell built on commit 8d5af0e. The top cell's bounding box is that of the two spirals and the gap between them, 442.54 µm × 198.42 µm, or 87809 µm². Every block of the core sits in the strip between the spirals, at least 8 µm from each spiral's outer edge. Every pin of the pin table is labelled on metal in the top cell.
