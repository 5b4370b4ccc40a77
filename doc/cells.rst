Datasheet of slpinv_1 and srinv_1
=================================

hushqa_hs__slpinv_1 and hushqa_hs__srinv_1 are the first two cells of hushqa_hs. Both are inverters (Y = !A)
between the virtual rails VVPWR and VVGND, which sleep devices on SLP and SLPB join to VPWR and VGND as in
"Novel Sleep Transistor Techniques for Low Leakage Power Peripheral Circuits" (Rajani and Kulkarni, sections
3.2 and 4). slpinv_1 is the novel sleepy inverter, whose output never reaches either rail. srinv_1 has the
retention network and swings rail to rail. This page gives their figures at tt_025C_1v80 beside the kit's
sky130_fd_sc_hs__inv_1, and the levels that the sign-off benches read at both corners.

Pins and modes
--------------

======  =========  =================================================================
pin     direction  function
======  =========  =================================================================
A       input      logic input
SLP     input      sleep, high to cut VVGND (slpinv_1) or to weaken VVPWR (srinv_1)
SLPB    input      sleep, low to cut VVPWR (slpinv_1) or to weaken VVGND (srinv_1)
Y       output     !A, three-state: it floats in deep sleep
======  =========  =================================================================

VPWR, VGND, VPB and VNB are the supplies and the wells. SLP and SLPB switch as a pair in the active and deep
sleep modes. The two retention modes hold Y at the value that it had when the mode was entered from the
active mode, and only srinv_1 has them.

===========  ===  ====  ======================  ==============================
mode         SLP  SLPB  slpinv_1                srinv_1
===========  ===  ====  ======================  ==============================
active       0    1     !A, reduced swing       !A, full swing
deep sleep   1    0     floats                  floats
retain 1     0    0     not a mode of the cell  holds a high, with a weak low
retain 0     1    1     not a mode of the cell  holds a low, with a weak high
===========  ===  ====  ======================  ==============================

Figures at tt_025C_1v80
-----------------------

Every timing figure is taken at one point for each cell: an input ramp of 62.5 ps from 0 to 100 % of the
supply (the benches' ramp, 50 ps from 10 % to 90 %), which each library measures between its own slew
thresholds, and a load of four of the cell's own A inputs, at the capacitance that its Liberty gives for A.
Delays run from 50 % to 50 % of the supply. Slews run from 20 % to 80 %, except for slpinv_1, whose library
(hushqa_hs_rs) measures them from 30 % to 60 % because Y never reaches 20 % or 80 %. Leakage is the mean over
the values of A (inv_1 has no modes, so its figure is the mean of its two states). The run column names the
command below that made each figure.

==========================  ========  =======  =====  ===
figure                      slpinv_1  srinv_1  inv_1  run
==========================  ========  =======  =====  ===
area (um2)                  38.36     14.39    4.795  L
input slew (ps)             18.75     37.5     37.5   L
load (fF)                   7.96      7.71     11.8   L
A capacitance (fF)          1.989     1.927    2.95   L
SLP capacitance (fF)        2.753     3.883           L
SLPB capacitance (fF)       8.499     1.338           L
rise delay (ps)             147.8     108.6    73.56  L
fall delay (ps)             218.7     103.5    51.34  L
rise slew (ps)              266.0     132.0    80.56  L
fall slew (ps)              701.0     113.7    44.98  L
leakage, active (pW)        2.902     185.9    156.3  L
leakage, deep sleep (pW)    0.0348    0.08198         L
tpHL in the bench (ps)      208.6     92.0            B
tpLH in the bench (ps)      238.8     101.2           B
tpLH / tpHL in the bench    1.145     1.099           B
==========================  ========  =======  =====  ===

The bench and the Liberty do not load Y alike. The bench drives four real inputs, and the Liberty's load is a
capacitor of four times their charge over swing. They also start each edge differently. The bench reads the
second cycle of an input that toggles every 20 ns, and the characteriser starts each edge one 10 ns step after
the opposite one. For srinv_1 the bench delays are lower (92.0 ps against 103.5 ps falling). For slpinv_1 the two
differ more (238.8 ps against 147.8 ps rising, 208.6 ps against 218.7 ps falling). Its delays depend on how
earlier edges left the virtual rails, and the characteriser starts each edge from a settled state, one 10 ns step
after the opposite change, where the rails are fuller than in a cell that keeps toggling. The slpinv_1 Liberty is
therefore optimistic for a cell in use. ``.venv/bin/python -m pytest tests/test_bench_liberty.py`` holds srinv_1's
bench delays to the Liberty's within 25 % and keeps slpinv_1's disagreement as a listed miss, which is also open
in the pending list.

Both cells hold the edge balance of the specification (tpLH/tpHL from 0.8 to 1.25 at tt), slpinv_1 with 1.145
and srinv_1 with 1.099. slpinv_1 needs sixteen header nfets and a logic pfet of two 0.55 um fingers for it, which
makes it 24 sites wide, eight times the area of inv_1 (Swing study of slpinv_1, section Sizing).

Levels
------

The levels are shares of the supply, read by the sign-off benches after extraction with four of the cell's own
inputs as load.

==============================================  ============  ============  ===================  ===
figure                                          tt_025C_1v80  ss_100C_1v60  limit                run
==============================================  ============  ============  ===================  ===
slpinv_1 low, 10 ns after the edge              0.210         0.214         at most 0.25         B
slpinv_1 high, 10 ns after the edge             0.720         0.691         at least 0.65        B
srinv_1 retain 1, 10 ns after entry             1.000         1.000         at least 0.9         S
srinv_1 retain 0, 10 ns after entry             0.000         0.000         at most 0.1          S
srinv_1 retain 1, 20 ns after a 30 % pulse      1.000         1.000         at least 0.9         S
srinv_1 retain 0, 20 ns after a 30 % pulse      0.000         0.000         at most 0.1          S
srinv_1 deep sleep, shift kept after the pulse  0.299         0.297         none (floats)        S
==============================================  ============  ============  ===================  ===

A floating Y reads as well as a held one 10 ns after the mode is entered, so the srinv_1 bench also pulls each
output towards the other rail with a current pulse that moves a floating Y by 30 % of the supply. The pulse is
sized on the two deep-sleep outputs in the same run (6.07 fC down and 5.51 fC up at tt, 5.49 fC and 4.93 fC at
ss). In deep sleep Y keeps the shift, which shows that it floats, and in both retention modes the cell drives
it back to the rail within 20 ns.

The swing of slpinv_1 is a reading 10 ns after the edge, not a settled level. Its levels keep moving towards
the rails for microseconds (Swing study of slpinv_1, section Creep).

Not yet given
-------------

The leakage of srinv_1 in its two retention modes is not in the Liberty, which holds the legal states only, and
the leakage bench that measures every mode beside inv_1 is not built yet. The kit has no Liberty of the hs
library at ss_100C_1v60 on the platform, so inv_1 is compared at tt only.

Runs
----

Each run starts in the repository root after ``make extract`` and ``make lib``.

===  ==========================================================================================================
run  command
===  ==========================================================================================================
L    ``.venv/bin/python -m hushqa.views.datasheet --lib views/lib/*__tt_025C_1v80.lib --
     hushqa_hs__slpinv_1 hushqa_hs__srinv_1`` (inv_1 from the platform's
     sky130_fd_sc_hs__tt_025C_1v80 Liberty)
B    ``signoff sim signoff/hushqa.toml slpinv_1 --corner CORNER``, and for srinv_1 the same with ``srinv_1``,
     figures tphl, tplh, tp_ratio_min, y_low_frac and y_high_frac
S    ``signoff sim signoff/hushqa.toml srinv_1 --corner CORNER``, figures retain1_high_frac,
     retain0_low_frac, retain1_disturbed_high_frac, retain0_disturbed_low_frac, sleep_kept_frac,
     pulse_down_fc and pulse_up_fc
===  ==========================================================================================================
