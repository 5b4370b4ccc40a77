Datasheet of the first release
==============================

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
sleep modes. Only srinv_1 has the two retention modes, in which one virtual rail stays strong and the other is
weak. Y follows A wherever the strong rail drives it, a high in retain 1 and a low in retain 0, so a level that
was entered from the active mode is kept. Where only the weak rail holds Y its level is not a logic level: 20 ns
after A moves, the weak low reads 0.72 of the supply and the weak high 0.61, and settled the weak low stays at
0.40 (run M, at tt). The Verilog view gives x there. slpinv_1 has no retention mode. With SLP equal to SLPB
one of its virtual rails is cut and the other joined, so Y no longer follows A (with both high, Y reads 0.83 of
the supply 20 ns after A rises, run M at tt), and its view gives x.

===========  ===  ====  ======================  ===================================
mode         SLP  SLPB  slpinv_1                srinv_1
===========  ===  ====  ======================  ===================================
active       0    1     !A, reduced swing       !A, full swing
deep sleep   1    0     floats                  floats
retain 1     0    0     no mode, unknown        a high where A is low, else unknown
retain 0     1    1     no mode, unknown        a low where A is high, else unknown
===========  ===  ====  ======================  ===================================

Figures at tt_025C_1v80
-----------------------

Every timing figure is taken at one point for each cell: an input ramp of 62.5 ps from 0 to 100 % of the
supply (the benches' ramp, 50 ps from 10 % to 90 %), which each library measures between its own slew
thresholds, and a load of four of the cell's own A inputs, at the capacitance that its Liberty gives for A, on a
net that also carries the capacitance that the Liberty gives for Y, as STA counts it, for the Liberty rows
(run L); the bench rows (run B) drive four real inputs. Delays run from 50 % to 50 % of the supply. Slews run
from 20 % to 80 %, except for slpinv_1, whose library (hushqa_hs_rs) measures them from 30 % to 60 % because Y
never reaches 20 % or 80 %. Leakage is the mean over the values of A (inv_1 has no modes, so its figure is the
mean of its two states). The run column names the command below that made each figure.

==========================  ========  =======  =====  ===
figure                      slpinv_1  srinv_1  inv_1  run
==========================  ========  =======  =====  ===
area (um2)                  38.36     14.39    4.795  L
input slew (ps)             18.75     37.5     37.5   L
load (fF)                   14.4      10.7     11.8   L
A capacitance (fF)          1.988     1.927    2.95   L
SLP capacitance (fF)        2.773     3.953           L
SLPB capacitance (fF)       8.501     1.389           L
rise delay (ps)             147.8     108.6    73.56  L
fall delay (ps)             218.8     103.6    51.34  L
rise slew (ps)              266.2     132.2    80.56  L
fall slew (ps)              700.7     113.7    44.98  L
leakage, active (pW)        2.898     185.9    156.3  L
leakage, deep sleep (pW)    0.0340    0.08014         L
tpHL in the bench (ps)      208.8     92.0            B
tpLH in the bench (ps)      238.8     101.2           B
tpLH / tpHL in the bench    1.144     1.099           B
==========================  ========  =======  =====  ===

The bench and the Liberty do not load Y alike. The bench drives four real inputs, and the Liberty's load is a
capacitor of four times their charge over swing. They also start each edge differently. The bench reads the
second cycle of an input that toggles every 20 ns, and the characteriser starts each edge one 10 ns step after
the opposite one. For srinv_1 the bench delays are lower (92.0 ps against 103.6 ps falling). For slpinv_1 the two
differ more (238.8 ps against 147.8 ps rising, 208.8 ps against 218.8 ps falling). Its delays depend on how
earlier edges left the virtual rails, and the characteriser starts each edge from a settled state, one 10 ns step
after the opposite change, where the rails are fuller than in a cell that keeps toggling. The slpinv_1 Liberty is
therefore optimistic for a cell in use. ``.venv/bin/python -m pytest tests/test_bench_liberty.py`` holds srinv_1's
bench delays to the Liberty's within 25 % and keeps slpinv_1's disagreement as a listed miss, which is also open
in the pending list.

Both cells hold the edge balance of the specification (tpLH/tpHL from 0.8 to 1.25 at tt), slpinv_1 with 1.144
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

The library is characterised, and its levels are stated, at tt_025C_1v80 and ss_100C_1v60 only. At a slow corner
at -40 C and 1.6 V, slpinv_1 fails its stated swing 10 ns after an edge.

The swing of slpinv_1 is a reading 10 ns after the edge, not a settled level. Its levels keep moving towards
the rails for microseconds (Swing study of slpinv_1, section Creep).

srinv_2, srxor2_1 and srxnor2_1 beside the kit
---------------------------------------------

srinv_2 is srinv_1 at twice the drive, and srxor2_1 and srxnor2_1 (Y = A ^ B and Y = !(A ^ B)) put the retention
network of srinv_1 in front of two input inverters and a four-plus-four stage (Sizing of srxor2_1 and
srxnor2_1). The table sets each beside its kit equivalent at tt_025C_1v80, from the Liberty files, with the
benches' 62.5 ps input ramp and a load of four of the cell's own A inputs and Y's own capacitance (run K). The delay is the mean of
the rise and fall delays. Our cells' deep-sleep leakage is set against the kit cell's mean leakage, since the
kit cell has no sleep mode. Each figure is a ratio, ours over the kit's.

=========================================  =============  ===============  =================  ===
figure                                     srinv_2/inv_2  srxor2_1/xor2_1  srxnor2_1/xnor2_1  run
=========================================  =============  ===============  =================  ===
area                                       3.33           2.13             2.43               K
delay at fanout of four                    1.80           1.69             2.10               K
leakage, active, from the Liberty files    2.51           7.49             8.22               K
leakage, deep sleep, from the Liberty      0.0007         0.0013           0.0013             K
leakage, active, in one ngspice run        0.705          1.38                                C, S
leakage, deep sleep, in one ngspice run    0.0002         0.00023                             C, S
=========================================  =============  ===============  =================  ===

The figures behind the ratios, in the same run:

=================  =========  ===============  ==============  ================  ===================
cell               area um2   rise delay ps    fall delay ps   active leak. pW   deep-sleep leak. pW
=================  =========  ===============  ==============  ================  ===================
srinv_2            15.98      107.7            106.8           371.7             0.100
inv_2              4.795      71.99            47.23           147.9
srxor2_1           27.17      352.5            413.0           576.0             0.096
xor2_1             12.79      285.6            167.9           76.87
srxnor2_1          27.17      408.9            444.7           576.0             0.091
xnor2_1            11.19      276.9            128.9           70.04
=================  =========  ===============  ==============  ================  ===================

The kit's Liberty was not made with the model files that we simulate, and it gives the kit cells far less
leakage than our simulation of the same cells extracted from the platform GDS (inv_1 reads 146 pA in the
leakage session, where its Liberty gives 156 pW, about 87 pA). The leakage ratios from one ngspice run are
therefore the ones to compare: srinv_2 against inv_2 from the sizing study (run C), srxor2_1 against xor2_1
from the leakage session (run S, 320 pA against 233 pA active, 0.053 pA in deep sleep). The leakage session
holds no xnor2_1 yet, so srxnor2_1 has no ratio from one run (it reads 320 pA active and 0.049 pA in deep
sleep there). The XOR cells lose on area, delay and active leakage. Their stage pfets of 1.22 um are the only
width that balances their edges, and those pfets and the 0.64 um pfets of the input inverters sit in leaky
bins (Leakage by device width). Deep sleep cuts their leakage to a thousandth of the kit cell's or less.

The input inverters of srxor2_1 and srxnor2_1 sit on the virtual rails too, so in a retention mode their outputs
are weak at one level, and that level gates the stage. Once an input moves inside a retention mode, Y comes back
to even the strong rail slowly: with B low in retain 1, srxor2_1's Y reads 0.87 of the supply 20 ns after A
returns high (0.88 at ss, run M). The XOR cells therefore keep only the strong level that they were entered
with from the active mode, while the inputs stay, and their Verilog views give x in a retention mode otherwise.
A level entered in this way holds within 10 % of its rail (Sizing of srxor2_1 and srxnor2_1).

Retention leakage
-----------------

The Liberty holds the legal states only, so the leakage of the two retention modes comes from the leakage
session (run S). At tt srinv_1 draws 0.0071 pA in retain 1 and 6.06 pA in retain 0, srinv_2 0.0067 pA and
12.1 pA, srxor2_1 26.7 pA and 12.9 pA, and srxnor2_1 25.7 pA and 13.2 pA. The kit has no Liberty of the hs
library at ss_100C_1v60 on the platform, so the kit cells are compared at tt only.

Runs
----

Each run starts in the repository root after ``make extract`` and ``make lib``.

===  ==========================================================================================================
run  command
===  ==========================================================================================================
C    ``python3 benches/study/srinv_compare.py --drive 2 --extracted`` (srinv_2 beside inv_2, tt)
S    ``signoff run signoff/hushqa.toml``, bench leakage, figures in build/signoff/hushqa/spec/values.csv (tt)
K    ``.venv/bin/python -m hushqa.views.datasheet --lib views/lib/hushqa_hs__tt_025C_1v80.lib --kit
     sky130_fd_sc_hs__inv_2 sky130_fd_sc_hs__xor2_1 sky130_fd_sc_hs__xnor2_1 -- hushqa_hs__srinv_2
     hushqa_hs__srxor2_1 hushqa_hs__srxnor2_1``
L    ``.venv/bin/python -m hushqa.views.datasheet --lib views/lib/*__tt_025C_1v80.lib --
     hushqa_hs__slpinv_1 hushqa_hs__srinv_1`` (inv_1 from the platform's
     sky130_fd_sc_hs__tt_025C_1v80 Liberty)
B    ``signoff sim signoff/hushqa.toml slpinv_1 --corner CORNER``, and for srinv_1 the same with ``srinv_1``,
     figures tphl, tplh, tp_ratio_min, y_low_frac and y_high_frac
S    ``signoff sim signoff/hushqa.toml srinv_1 --corner CORNER``, figures retain1_high_frac,
     retain0_low_frac, retain1_disturbed_high_frac, retain0_disturbed_low_frac, sleep_kept_frac,
     pulse_down_fc and pulse_up_fc
M    ``signoff sim signoff/hushqa.toml modes --corner CORNER``, each cell's Y in
     ``build/signoff/hushqa.sim.modes/spec/modes/CORNER/modes/CELL/modes.log`` and ``settled.log``
===  ==========================================================================================================
