Sizing of srinv_1 and srinv_2
=============================

hushqa_hs__srinv_1 is the state retention inverter of Rajani and Kulkarni ("Novel Sleep Transistor
Techniques for Low Leakage Power Peripheral Circuits", sections 3.2 and 4). The inverter sits between
VVPWR and VVGND like slpinv_1, and each virtual rail has a pair of sleep devices. We call the pair on the
supply side the header and the pair on the ground side the footer.

==========  ======  ==============  ====  ==================================================
device      type    between         gate  role
==========  ======  ==============  ====  ==================================================
logic_p     pfet    VVPWR and Y     A     pull-up
logic_n     nfet    Y and VVGND     A     pull-down
head_p      pfet    VPWR and VVPWR  SLP   full VPWR in active and retain 1
head_n      nfet    VPWR and VVPWR  SLPB  weak VPWR in active and retain 0
foot_n      nfet    VVGND and VGND  SLPB  full VGND in active and retain 0
foot_p      pfet    VVGND and VGND  SLP   weak VGND in active and retain 1
==========  ======  ==============  ====  ==================================================

In the active mode all four sleep devices are on, so Y swings rail to rail, but every edge goes
through a sleep device in series with the logic device. The specification asks for tpLH/tpHL between
0.8 and 1.25 at tt_025C_1v80 after extraction, with four of the cell's own inputs as load. We size the
schematic for 0.9 to 1.1 to leave room for extraction. The sizing also aims at an active leakage no
higher than that of sky130_fd_sc_hs__inv_1, a deep-sleep leakage of at most 1/100 of it, a cell no
wider than 9 sites, and delay and energy as near inv_1 as these allow, in that order.

The drawn sizing is the one below. Against the previous sizing, the foot pfet is now a high-threshold
device of 0.25 um length and the logic pfet is 0.03 um narrower.

===========  =============  ====================  ====================
device       model          previous (W x L um)   drawn (W x L um)
===========  =============  ====================  ====================
logic_n      nfet_01v8      0.42 x 0.15           0.42 x 0.15
logic_p      pfet_01v8      0.86 x 0.15           0.83 x 0.15
head_p       pfet_01v8      2 x 1.13 x 0.15       2 x 1.13 x 0.15
head_n       nfet_01v8      0.42 x 0.15           0.42 x 0.15
foot_n       nfet_01v8      0.42 x 0.15           0.42 x 0.15
foot_p       pfet_01v8      1.13 x 0.15           1.09 x 0.25, hvt
===========  =============  ====================  ====================

The cell stays 9 sites (4.32 um) wide, as ``hushqa draw`` prints it, against 3 sites for inv_1 in the
kit's LEF.

Comparison bench
----------------

``python3 benches/study/srinv_compare.py`` puts srinv_1 and inv_1 into one ngspice session for each
corner, so every ratio to inv_1 comes from the same run. inv_1 is the netlist that ``make kitref``
extracts with Magic from the platform's GDS (devices and capacitance, no wire resistance). srinv_1 is
the hand-written schematic unless ``--extracted`` or ``--netlist`` names another netlist.

==============  ========================================================================================
item            setting
==============  ========================================================================================
input A         linear ramp of 100 ps from 10 % to 90 %, rising at 1 ns and falling at 6 ns
load            four inputs of the same cell (srinv_1 kept active, or inv_1), outputs open
delays          from A to Y at 50 % of the supply, and their mean
energy          charge drawn from the cell's own VPWR and VPB source over the 4 ns after the input edge
                starts, times the supply; it includes the charge of the load inputs, and the leakage is
                left in (under 0.01 fJ)
retention       from active with Y high, SLPB falls at 11 ns (retain 1); from active with Y low, SLP
                rises at 30 ns (retain 0); Y is read 10 ns after each mode edge
leakage         ``.op`` with the mode's static inputs and Y open, one cell for each mode and level of A,
                each on its own supply; mean over A at gmin 1e-18, and again at gmin 1e-15
area            sites x 0.48 x 3.33 um for srinv_1, SIZE from the platform's merged LEF for inv_1
==============  ========================================================================================

The ``.op`` gives the settled state. A transient is not used for leakage because the retention modes
settle slowly after they are entered. The energy of a falling output edge is negative for
both cells, because the rising input pushes charge back into VPWR through the pfet gate, and its ratio
to inv_1 is therefore a ratio of two returned charges. The sum of the rising and falling energies is the
energy of a full cycle.

Leakage figures below 0.1 pA are at the numerical floor and are printed as such. ngspice's default gmin
of 1e-12 would add its own current at every node, which is why the bench lowers it, and the two gmins of
the bench agree within 1 % above 1 pA.

The bench exits with a non-zero code and a line for each goal that a corner misses (balance at tt,
both retention levels, and the two leakage goals), and stops with an error on a missing netlist, a
missing or garbled reading or an ngspice run that does not finish.

Where the leakage goes
----------------------

Only one device of the inverter is off in the active mode, so the active leakage is half the leakage
of the off logic pfet (A high) plus a negligible share from the off logic nfet. With the combined
models the logic pfet of the previous sizing already kept srinv_1 at 0.75 of inv_1, whose own pfet is
1.12 um wide. The combined models are continuous in width, and the leakage of a pfet grows smoothly
with it, so a narrower logic pfet leaks less but slows the rising edge.

In deep sleep the header and footer cut both rails, so the stack leaks very little. The previous
deep-sleep figure (1.41 pA at tt, 0.0096 of inv_1) came almost entirely from the foot pfet, whose
gate sits at the full supply on SLP while its drain is at VGND. That is gate-induced drain leakage from
the n-well into VGND, and it does not depend on the stack. A high-threshold foot pfet of the minimum
length leaks a little more, but at 0.25 um or 0.35 um the figure drops by more than ten times. Every
nfet stays at 0.42 um, the narrowest width that the models bin, except where the search widens the foot
nfet.

The search runs in two steps. It first chooses the foot pfet with the other devices as drawn before,
by the least deep-sleep leakage at tt among the candidates that meet every goal. It then tries the
logic pfet, the foot nfet and the header type with that foot pfet, and keeps the narrowest sizing that
meets every goal, then the one with the mean delay nearest inv_1's. Every candidate is drawn by the
srinv_1 recipe to find its width, and a candidate that the generator refuses is listed with the reason.
The goals include tpLH/tpHL within 0.9 and 1.1 on both the 100 ps bench and the 50 ps edge bench of
``extracted_check.py``.

The first table of ``python3 benches/study/srinv_sizing.py`` (ratios to inv_1, schematic netlists with
0.29 um of diffusion on each side of a finger):

===============  ============  ==============  ==================  =====================  =====================
foot pfet        tt tpLH/tpHL  tt tp / inv_1   tt active / inv_1   tt deep sleep / inv_1  ss deep sleep / inv_1
===============  ============  ==============  ==================  =====================  =====================
1.13/0.15 svt    1.065         1.191           0.753               0.0093                 0.0079
1.09/0.15 hvt    1.065         1.191           0.753               0.0102                 0.0081
1.09/0.25 hvt    1.065         1.191           0.753               0.0003                 0.0078
1.09/0.35 hvt    1.065         1.191           0.753               0.0008                 0.0078
===============  ============  ==============  ==================  =====================  =====================

The foot pfet is not wider than 1.09 um because its hvtp would then come within 0.19 um of the VPWR
rail's centre line, and the row above is flipped across that rail, so the two boxes would be closer
than the 0.38 um implant spacing (sign-off's abutment check reports hvtp.2 for a 1.13 um foot pfet). The
generator refuses such a box. At ss the deep-sleep figure hardly moves, because there it is the
junction leakage of the diffusions at 100 C. The hand-written schematic has no junction areas and reads
0.1 pA there.

In the second table the logic pfet runs from 0.86 um (the widest that the SLP strap passes) down to
0.55 um, the foot nfet from 0.42 um to 0.48 um, and the headers are 1.13 um standard-threshold or
1.09 um high-threshold pfets. These rows have the 0.42 um foot nfet and standard-threshold headers.

=======  =======  =======  ============  ===============  =============  =================  =================
logic p  tt tpLH  tt tpHL  tt tpLH/tpHL  50 ps tpLH/tpHL  tt tp / inv_1  tt energy / inv_1  tt active / inv_1
=======  =======  =======  ============  ===============  =============  =================  =================
0.86     93.8     88.1     1.065         1.074            1.191          0.562              0.753
0.83     93.9     86.8     1.082         1.094            1.183          0.550              0.705
0.80     94.1     85.5     1.101         1.115            1.176          0.538              0.656
0.74     94.6     82.7     1.144         1.165            1.162          0.514              0.553
0.64     96.7     78.0     1.239         1.277            1.145          0.473              0.369
0.55     100.8    73.8     1.365         1.431            1.144          0.437              0.203
=======  =======  =======  ============  ===============  =============  =================  =================

The rising edge changes little with the logic pfet, because the two header fingers in series with it
set much of its speed and a narrower pfet also lightens the load. The falling edge gets faster as the
load shrinks, so the balance limits how narrow the logic pfet can be. A wider foot nfet speeds the
falling edge and moves the ratio up by about 0.02 for each 0.03 um. High-threshold headers slow the
rising edge by about 3 ps and cannot be 1.13 um wide, so they leave only logic pfets of 0.80 um or
less, which are all outside the window. The pick is the 0.83 um logic pfet, the fastest sizing inside
the window. The search made 104 ngspice runs in 231 s with ``--workers 3``.

Results
-------

The rows below come from ``python3 benches/study/srinv_compare.py`` on the hand-written schematic (2
ngspice runs, 6 s to 10 s each on 2 workers). The previous schematic is the one at commit fce2405, run
with ``git show fce2405:cells/srinv/hushqa_hs__srinv_1.spice > build/srinv_old.spice`` and
``python3 benches/study/srinv_compare.py --netlist build/srinv_old.spice --sites 9``. Every ratio is
srinv_1 over inv_1 from the same run, and every leakage ratio is over inv_1's active leakage.

======  ==================  =============  ========  ==========  ========  =======
corner  figure              previous       ratio     drawn       ratio     inv_1
======  ==================  =============  ========  ==========  ========  =======
tt      area um2            14.39          3.000     14.39       3.000     4.80
tt      tpLH ps             91.2           0.932     91.3        0.933     97.9
tt      tpHL ps             85.3           1.556     84.0        1.532     54.8
tt      mean tp ps          88.2           1.156     87.6        1.148     76.3
tt      tpLH/tpHL           1.070                    1.087                 1.786
tt      energy rise fJ      25.38          0.556     24.81       0.543     45.65
tt      energy fall fJ      -1.69          1.564     -1.63       1.508     -1.08
tt      energy cycle fJ     23.68          0.531     23.17       0.520     44.57
tt      active pA           110            0.7531    103         0.7055    146
tt      deep sleep pA       1.41           0.0096    0.10        0.0007
tt      retain 1 pA         49.9           0.3405    19.8        0.1352
tt      retain 0 pA         5.76           0.0394    3.13        0.0214
ss      area um2            14.39          3.000     14.39       3.000     4.80
ss      tpLH ps             108.8          0.957     109.0       0.958     113.8
ss      tpHL ps             134.8          1.819     132.4       1.786     74.1
ss      mean tp ps          121.8          1.297     120.7       1.285     93.9
ss      tpLH/tpHL           0.808                    0.824                 1.535
ss      energy rise fJ      19.81          0.552     19.36       0.540     35.88
ss      energy fall fJ      -1.24          1.716     -1.20       1.656     -0.72
ss      energy cycle fJ     18.57          0.528     18.16       0.517     35.16
ss      active pA           716            0.8020    685         0.7672    893
ss      deep sleep pA       0.412          0.0005    0.106       0.0001
ss      retain 1 pA         455            0.5091    263         0.2943
ss      retain 0 pA         123            0.1375    122         0.1362
======  ==================  =============  ========  ==========  ========  =======

Both retention levels are full (1.000 and 0.000 of the supply) at both corners for both sizings. At
gmin 1e-15 the drawn sizing reads 103 pA active and 0.109 pA in deep sleep at tt, and 685 pA and
0.114 pA at ss.

The same bench on the extracted netlists (``make extract`` and ``python3
benches/study/srinv_compare.py --extracted``, 2 ngspice runs in 8 s; the previous layout's netlist was
extracted at commit fce2405 and run with ``--netlist``):

======  ==================  =============  ========  ==========  ========  =======
corner  figure              previous       ratio     drawn       ratio     inv_1
======  ==================  =============  ========  ==========  ========  =======
tt      tpLH ps             115.0          1.175     115.2       1.177     97.9
tt      tpHL ps             106.4          1.942     104.9       1.915     54.8
tt      mean tp ps          110.7          1.450     110.1       1.442     76.3
tt      tpLH/tpHL           1.081                    1.098                 1.786
tt      energy rise fJ      31.44          0.689     30.84       0.676     45.65
tt      energy fall fJ      -0.53          0.490     -0.51       0.468     -1.08
tt      active pA           110            0.7528    103         0.7052    146
tt      deep sleep pA       1.36           0.0093    < 0.1       0.0003
tt      retain 1 pA         49.8           0.3402    19.7        0.1348
tt      retain 0 pA         5.71           0.0390    3.08        0.0210
ss      tpLH ps             139.9          1.230     140.5       1.235     113.8
ss      tpHL ps             171.4          2.313     168.8       2.278     74.1
ss      mean tp ps          155.6          1.657     154.6       1.646     93.9
ss      tpLH/tpHL           0.816                    0.832                 1.535
ss      energy rise fJ      24.67          0.687     24.20       0.675     35.88
ss      energy fall fJ      -0.21          0.293     -0.20       0.275     -0.72
ss      active pA           723            0.8102    693         0.7757    893
ss      deep sleep pA       7.43           0.0083    6.79        0.0076
ss      retain 1 pA         462            0.5172    270         0.3027
ss      retain 0 pA         131            0.1462    130         0.1452
======  ==================  =============  ========  ==========  ========  =======

The extracted srinv_1 carries wire resistance and inv_1's netlist does not, so the extracted delay
ratios overstate the difference somewhat.

Goals
-----

============================  ============================================================  ============
goal                          drawn sizing                                                  state
============================  ============================================================  ============
tpLH/tpHL at tt, 0.9 to 1.1   1.087 (100 ps) and 1.094 (50 ps) on the schematic             met
tpLH/tpHL at tt, 0.8 to 1.25  1.098 (100 ps) and 1.121 (50 ps) after extraction             met
retention levels              1.000 and 0.000 at both corners, schematic and extracted      met
active leakage                0.71 of inv_1 at tt and 0.77 at ss (0.71 and 0.78 extracted)  met
deep-sleep leakage            0.0007 at tt and 0.0001 at ss (0.0003 and 0.0076 extracted)   met
width                         9 sites, as before                                            not narrower
delay and energy              mean delay 1.15 of inv_1 at tt, cycle energy 0.52             best found
============================  ============================================================  ============

The cell is no narrower. The recipe needs 4.04 um of the 4.32 um for its six gate columns, three of
which carry the gate contacts of A, SLP and SLPB at 0.68 um pitch, and both rows need a diffusion
break. Eight sites (3.84 um) would need one column fewer, which this arrangement of the rows cannot
give, so a narrower srinv_1 needs another arrangement, which this study did not try.

The mean delay stays about 15 % above inv_1's at tt on the schematic. inv_1's falling edge is fast (a
0.74 um low-threshold nfet alone), and its edges differ by 1.79. srinv_1 must keep its edges within
the window, and its rising edge is set by the two header fingers in series with the logic pfet. The
headers are already as wide as the SLP strap allows, and the search found no balanced sizing with a
faster rising edge in this layout.

Original models
---------------

The kit also ships its original ngspice models, which are binned by device size rather than
continuous. Figures made with them differ from ours, and ``python3 benches/study/srinv_compare.py
--models original`` reproduces them (2 ngspice runs in 18 s). With these models the previous schematic
leaks 259 pA against inv_1's 66 pA at tt (3.92), and 1.12 pA in deep sleep (0.0169). The drawn
schematic leaks 283 pA (4.29) in the active mode and under 0.1 pA (0.0014) in deep sleep. On the same
netlists these models give the previous 0.86 um logic pfet about 2.4 times the leakage that the combined
models give (259 pA against 110 pA), and inv_1 with its 1.12 um pfet less than half (66 pA against
146 pA). The project's benches use the combined models, and the goals above are judged with them.
With the original models the active goal would need a logic pfet well below 0.83 um, and the second
table shows that the edges leave the window below about 0.8 um, with nfets that are already at their
narrowest binned width.

After extraction
----------------

The 50 ps edge and retention bench of the sizing study (four srinv_1 as load) was run again on the
netlist that ``signoff extract signoff/hushqa.toml`` writes from the layout, for the cell under test and
for its four loads. The sign-off configuration sets ``parasitics = "rc"``.

.. code-block:: sh

   make extract && python3 benches/study/extracted_check.py

==============  =======  =======  =========  ==============  ==============
corner          tpHL ps  tpLH ps  tpLH/tpHL  retain 1 level  retain 0 level
==============  =======  =======  =========  ==============  ==============
tt_025C_1v80    91.6     102.7    1.121      1.000           0.000
ss_100C_1v60    154.7    127.3    0.823      1.000           0.000
==============  =======  =======  =========  ==============  ==============

The same bench gives 1.094 at tt on the schematic (74.4 ps and 81.4 ps, the last table of
``python3 benches/study/srinv_sizing.py``), so extraction adds about 0.03 to the ratio, which stays
inside the 0.8 to 1.25 row of the specification. At ss the ratio is 0.823, where the specification has
no row. The check makes 4 ngspice runs in about 13 s after the extraction and also runs the slpinv_1
bench (Swing study of slpinv_1, section After extraction). It stops with an error when an extracted
netlist is missing or a run fails, and it exits with a non-zero code and a line for each miss when a
figure lies past a locked limit.

Retention disturbance
---------------------

The retention rows read Y 10 ns after the mode is entered. In deep sleep (SLP high, SLPB low) both
virtual rails are cut and Y floats, yet it still holds its level after 10 ns. The level row alone
therefore cannot tell a driven Y from a floating one. We check this with
``python3 benches/study/retention_disturb.py`` at ss_100C_1v60, with the drawn sizing and the same load,
entering each mode from active with the matching output. After the 10 ns reading, a current pulse
pulls Y towards the other rail. It starts 0.5 ns after the reading and has 50 ps edges and a 0.45 ns
top, so it delivers its peak current for 0.5 ns in effect.

The pulse is sized from the capacitance of the floating Y in deep sleep, which includes the four load
inputs and, through the on logic device, the cut virtual rail. We measure it as charge over swing in
two rounds, starting from a 5 fC trial. It comes to 9.51 fF with Y high and 8.51 fF with Y low, so
the pulse that moves the floating node by 30 % of the 1.6 V supply is 4.56 fC (9.13 uA) downwards and
4.09 fC (8.17 uA) upwards. We read Y at the peak of its excursion, 20 ns after the pulse ends, and at
the same time in a run without the pulse. The study makes 12 ngspice runs in about 28 s.

==========  ============  =====  ==========  ===========  =====================  =====================
mode        entered with  10 ns  pulse peak  20 ns later  20 ns later, no pulse  row after the pulse
==========  ============  =====  ==========  ===========  =====================  =====================
deep sleep  Y high        1.056  0.756       0.759        1.053                  misses retain1 >= 0.9
retain 1    Y high        1.000  0.954       1.000        1.000                  holds
retain 0    Y low         0.000  0.042       0.000        0.000                  holds
deep sleep  Y low         0.006  0.306       0.312        0.016                  misses retain0 <= 0.1
==========  ============  =====  ==========  ===========  =====================  =====================

Without the pulse, deep sleep passes the retain 1 row with 1.053 although nothing drives Y. Y reads
above the supply because the edges of SLP and SLPB couple into the floating Y and VVPWR as the mode is
entered. With the pulse, the floating Y stays where it was pushed, while the two retention modes dip by
0.046 and 0.042 of the supply and are driven back to the rail. A bench that judges the retention rows
needs such a disturbance to tell the two apart.

srinv_2
-------

hushqa_hs__srinv_2 is srinv_1 at twice the drive. Its logic pair has two fingers of each of srinv_1's logic
devices, and its header pfet and foot nfet have twice the fingers of srinv_1's, so that both edges keep the
balance of srinv_1. The head nfet and the foot pfet only pass the weak level in the retention modes, so they
stay as in srinv_1.

===========  =============  =======  ===========
device       model          fingers  W x L um
===========  =============  =======  ===========
logic_n      nfet_01v8      2        0.42 x 0.15
logic_p      pfet_01v8      2        0.83 x 0.15
head_p       pfet_01v8      4        1.13 x 0.15
head_n       nfet_01v8      1        0.42 x 0.15
foot_n       nfet_01v8      2        0.42 x 0.15
foot_p       pfet_01v8_hvt  1        1.09 x 0.25
===========  =============  =======  ===========

The cell is 10 sites (4.80 um) wide, one site more than srinv_1, against 3 sites for inv_2 in the kit's
LEF. The recipe (``recipe_2`` in ``cells/srinv/recipe.py``) puts the logic pair on the right, with Y between
its two fingers. Its A gates are strapped beside both rails, so the SLP strap of the four header fingers and
the foot pfet and the SLPB strap of the foot and head nfets stay to the left of it. The SLP contact is a high
pad over the foot pfet, so the SLPB contact can sit in the next slot and the columns need 4.80 um. With the
SLP contact among the header gates they need 4.89 um (11 sites).

Sizing
~~~~~~

The nfets keep the 0.42 um fingers of the first bin, where they leak least at ss (Leakage by device width,
section Which widths to use). A logic pfet of the first bin (0.54 um or less) gives only 1.3 times srinv_1's
pull-up in two fingers, so two fingers of twice srinv_1's strength must come from the second bin (0.55 to
1.00 um). The logic pfet keeps srinv_1's 0.83 um, and the search also tries narrower fingers down to the
first bin to show what they cost.

``python3 benches/study/srinv2_sizing.py --workers 3`` draws every candidate with the srinv_2 recipe and runs
it beside inv_2 on the comparison bench at both corners, and on the 50 ps edge bench at tt. On top of the
goals of srinv_1, each edge at tt must come within 1.05 of srinv_1's delay on the same bench, since a cell
of twice the drive with four of its own inputs as load should be as fast as srinv_1 with four of srinv_1's.
srinv_1 reads 93.9 ps rising and 86.8 ps falling there. Every candidate has a 1x0.42 um head nfet and a
1x1.09/0.25 um hvt foot pfet. The study made 51 ngspice runs in 134 s and picks the sizing above.

===========  ======  ======  =====  =======  =======  =========  ==========  =======  ==========  ===========  ===========  ==================
logic p      head p  foot n  sites  tt tpLH  tt tpHL  tpLH/tpHL  50 ps       tp /     active /    tpLH /       tpHL /       goals
                                    ps       ps                  tpLH/tpHL   inv_2    inv_2       srinv_1      srinv_1
===========  ======  ======  =====  =======  =======  =========  ==========  =======  ==========  ===========  ===========  ==================
2x0.54       4x1.13  1x0.42  10     100.9    94.2     1.071      1.038       1.365    0.188       1.075        1.086        drive
2x0.54       4x1.13  2x0.42  10     101.1    73.6     1.373      1.441       1.222    0.188       1.077        0.848        balance, drive
2x0.64       3x1.13  1x0.42  10     101.8    101.7    1.001      0.973       1.423    0.369       1.084        1.172        drive
2x0.64       4x1.13  1x0.42  10     96.7     101.7    0.950      0.923       1.388    0.369       1.029        1.172        drive
2x0.64       4x1.13  2x0.42  10     96.7     78.3     1.235      1.272       1.225    0.369       1.030        0.903        balance
2x0.74       4x1.13  2x0.42  10     94.6     83.0     1.140      1.161       1.243    0.553       1.008        0.957        balance
2x0.83       3x1.13  2x0.42  10     100.1    87.0     1.151      1.165       1.309    0.705       1.066        1.002        balance, drive
2x0.83       4x1.13  1x0.42  10     93.9     114.6    0.819      0.771       1.459    0.705       1.000        1.321        balance, drive
2x0.83       4x1.13  2x0.42  10     93.9     87.0     1.079      1.090       1.266    0.705       1.000        1.003        met
===========  ======  ======  =====  =======  =======  =========  ==========  =======  ==========  ===========  ===========  ==================

The table holds 9 of the 16 candidates, and the study prints all of them. With a single foot nfet the falling
edge is too slow for twice the drive, and with three header fingers the rising edge is. The first-bin
logic pfets leak a fifth of inv_2's active leakage, but with one foot nfet both edges are 7 % to 9 % slower
than srinv_1's, and with two foot nfets the edges fall outside the balance window.

Results
~~~~~~~

The rows below come from ``python3 benches/study/srinv_compare.py --drive 2``, which puts srinv_2 and inv_2
in one ngspice session for each corner, on the hand-written schematic (2 ngspice runs in 7.4 s) and with
``--extracted`` on the netlist of ``make extract`` (2 ngspice runs in 16 s). inv_2 is the netlist that ``make
kitref`` extracts from the platform's GDS (two 1.12 um pfet and two 0.74 um lvt nfet fingers). The bench is
the one of srinv_1, with four srinv_2 or four inv_2 as load. Every ratio is srinv_2 over inv_2, and every
leakage ratio is over inv_2's active leakage.

======  ==================  =========  ========  =========  ========  =======
corner  figure              schematic  ratio     extracted  ratio     inv_2
======  ==================  =========  ========  =========  ========  =======
tt      area um2            15.98      3.333     15.98      3.333     4.80
tt      tpLH ps             91.3       0.995     114.2      1.245     91.7
tt      tpHL ps             84.1       1.642     107.1      2.091     51.2
tt      mean tp ps          87.7       1.227     110.6      1.548     71.5
tt      tpLH/tpHL           1.085                1.066                1.791
tt      energy rise fJ      49.62      0.593     60.30      0.721     83.61
tt      energy fall fJ      -3.26      0.967     -2.49      0.736     -3.38
tt      energy cycle fJ     46.35      0.578     57.82      0.721     80.23
tt      active pA           207        0.7054    207        0.7052    293
tt      deep sleep pA       0.139      0.0005    < 0.1      0.0002
tt      retain 1 pA         37.8       0.1290    37.7       0.1288
tt      retain 0 pA         6.17       0.0211    6.09       0.0208
ss      area um2            15.98      3.333     15.98      3.333     4.80
ss      tpLH ps             109.1      1.027     137.2      1.293     106.2
ss      tpHL ps             132.6      1.918     168.8      2.442     69.1
ss      mean tp ps          120.8      1.379     153.0      1.746     87.6
ss      tpLH/tpHL           0.823                0.813                1.536
ss      energy rise fJ      38.72      0.592     47.18      0.722     65.38
ss      energy fall fJ      -2.39      0.958     -1.68      0.675     -2.49
ss      energy cycle fJ     36.33      0.578     45.49      0.723     62.88
ss      active pA           1370       0.7682    1377       0.7720    1783
ss      deep sleep pA       0.174      0.0001    7.83       0.0044
ss      retain 1 pA         507        0.2844    514        0.2882
ss      retain 0 pA         243        0.1364    251        0.1408
======  ==================  =========  ========  =========  ========  =======

Both retention levels are full (1.000 and 0.000 of the supply) at both corners, on the schematic and after
extraction. The active leakage is twice srinv_1's (207 pA against 103 pA at tt) and 0.71 of inv_2's, whose
A-high figure of 582 pA is that of its two 1.12 um pfets (291 pA each in Leakage by device width). As for
srinv_1, the extracted srinv_2 carries wire resistance and inv_2's netlist does not.

The sign-off bench ``benches/srinv_2.sp`` is the srinv_1 bench with srinv_2 as cell and load. On the
extracted netlist, ``signoff run signoff/hushqa.toml`` reads:

==============  =======  =======  =========  ==============  ==============  ==================  ==================
corner          tpHL ps  tpLH ps  tpLH/tpHL  retain 1 level  retain 0 level  retain 1 disturbed  retain 0 disturbed
==============  =======  =======  =========  ==============  ==============  ==================  ==================
tt_025C_1v80    94.2     100.2    1.064      1.000           0.000           1.000               0.000
ss_100C_1v60    154.3    122.7    0.796      1.000           0.000           1.000               0.000
==============  =======  =======  =========  ==============  ==============  ==================  ==================

The edge balance of 1.064 at tt lies inside the 0.8 to 1.25 of the specification, as do both retention
rows at both corners, with the charge pulse too (11.2 fC down and 10.6 fC up at tt).

Two entries of the Liberty depend on a history that the characteriser does not yet state. At ss, with no load
and a 288.1 ps input slew, the table gives a rising slew of 48.92 ps for the enabling edge on SLP and on SLPB,
and a shorter hold of Y before the wake, as sign-off's arcs deck uses, gives 7 % more. With A low in deep sleep
the logic pfet is on, so whatever holds Y at 0 V before the wake also drains the cut VVPWR. ``python3 benches/study/srinv2_wake.py`` wakes the extracted
srinv_2 after each way of holding Y (1 ngspice run in 7 s):

=======  ======================================================================  =======  =====  =======
hold     before the wake                                                         VVPWR V  Y V    slew ps
=======  ======================================================================  =======  =====  =======
entered  deep sleep from 0.1 ns, Y held through 1 mS until 0.2 ns before         0.493    0.004  48.3
settled  deep sleep at the operating point, held as above                        0.493    0.004  48.0
signoff  deep sleep at the operating point, Y held through 0.154 mS for 1.5 ns,  0.598    0.037  52.3
         until 0.28 ns before
=======  ======================================================================  =======  =====  =======

The first row is the characteriser's hold and the last one sign-off's, and each gives its own figure
within 1.5 %. How long the cell has slept makes no difference, but how far the hold has drained VVPWR does.
The open item stands in ``signoff/pending``, and ``tests/test_srinv2_wake.py`` holds the first row to the
Liberty and the last one to more than 5 % above it.

Reproducing the tables
----------------------

Every study runs from the repository root, after ``make kitref`` for inv_1 and inv_2 and ``make extract``
for the extracted rows. Decks and logs go to ``build/study/``.

.. code-block:: sh

   python3 benches/study/srinv_sizing.py --workers 3
   python3 benches/study/srinv_compare.py
   python3 benches/study/srinv_compare.py --extracted
   python3 benches/study/retention_disturb.py
   python3 benches/study/srinv2_sizing.py --workers 3
   python3 benches/study/srinv_compare.py --drive 2
   python3 benches/study/srinv_compare.py --drive 2 --extracted
   python3 benches/study/srinv2_wake.py

The sizing study exits with a non-zero code if no candidate meets every goal, if its pick differs from
``CHOSEN`` in ``benches/study/srinv_cell.py`` (which the disturbance study uses), if a run fails or a
reading is missing, or if the pick misses a retention row. The srinv_2 study does the same against
``CHOSEN`` in ``benches/study/srinv2_sizing.py``, which the srinv_2 recipe draws.
