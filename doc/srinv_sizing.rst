Sizing of srinv_1
=================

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
through a sleep device in series with the logic device. The pull-up path is the weaker one. The
specification asks for tpLH/tpHL between 0.8 and 1.25 at tt_025C_1v80 after extraction, with four of
the cell's own inputs as load. We size the schematic for 0.9 to 1.1 to leave room for extraction, with
the smallest cell width.

Testbench
---------

The bench is the one of the slpinv_1 swing study (Swing study of slpinv_1, section Testbench), with
every finger a separate instance and 0.29 um of diffusion on each side, and these settings.

============  ==========================================================================================
item          setting
============  ==========================================================================================
input A       linear ramp of 50 ps from 10 % to 90 %, rising at 1 ns and falling at 6 ns
load          four srinv_1 of the same sizing with A on Y, kept active, outputs open
delays        from A to Y at 50 % of the supply, tpHL on the rising input and tpLH on the falling one
retain 1      from active with Y high, SLPB falls at 11 ns and Y is read 10 ns later
retain 0      from active with Y low, SLP rises at 30 ns and Y is read 10 ns later
============  ==========================================================================================

The first search has one finger for every nfet, a head nfet of 0.64 um and a foot pfet of 1.00 um. We
sweep the logic pfet (1 or 2 fingers of 1.00 um), the head pfet (1 to 3 fingers of 1.00 um), the sleep
pfet type (pfet_01v8 or pfet_01v8_hvt, both L = 0.15 um, used for head_p and foot_p), and one finger
width shared by logic_n and foot_n (0.64 down to 0.42 um). Narrowing the two series nfets slows the
falling edge and lightens the load, and it costs no width. The combined models have no bin below
0.42 um at L = 0.15 um, so the 0.36 um layout minimum is not used. A second search then tries the
sizings that the layout can draw.

Results
-------

With every device at one full-width finger, tpLH/tpHL is 1.94 at tt, so the pull-up needs a second
head pfet finger at least. The table gives the 19 of the 84 candidates that fall between 0.9 and 1.1
at tt, with their ratio at ss_100C_1v60, as ``python3 benches/study/srinv_sizing.py`` prints them in
its first table. Width is an estimate of the cell width that the six devices take, at 0.45 um a
finger.

=======  ======  =========  ==========  ========  ==========  ==========  ========  ========
logic p  head p  n finger   sleep pfet  width um  tt tpHL ps  tt tpLH ps  tt ratio  ss ratio
=======  ======  =========  ==========  ========  ==========  ==========  ========  ========
1x1.00   2x1.00  0.45       svt         3.15      79.0        85.8        1.086     0.820
1x1.00   2x1.00  0.42       svt         3.15      82.0        84.3        1.029     0.755
1x1.00   2x1.00  0.42       hvt         3.15      81.9        87.8        1.072     0.809
1x1.00   3x1.00  0.52       svt         3.60      74.1        81.4        1.099     0.859
1x1.00   3x1.00  0.48       svt         3.60      76.7        79.6        1.039     0.785
1x1.00   3x1.00  0.45       svt         3.60      79.1        78.2        0.989     0.728
1x1.00   3x1.00  0.42       svt         3.60      82.0        76.8        0.936     0.668
1x1.00   3x1.00  0.48       hvt         3.60      76.6        82.1        1.072     0.828
1x1.00   3x1.00  0.45       hvt         3.60      79.0        80.7        1.021     0.768
1x1.00   3x1.00  0.42       hvt         3.60      82.0        79.3        0.967     0.706
2x1.00   1x1.00  0.42       svt         3.15      124.8       135.9       1.089     0.786
2x1.00   2x1.00  0.60       svt         3.60      97.3        100.2       1.029     0.820
2x1.00   2x1.00  0.56       svt         3.60      104.0       98.5        0.947     0.752
2x1.00   2x1.00  0.56       hvt         3.60      104.0       107.6       1.035     0.834
2x1.00   2x1.00  0.52       hvt         3.60      109.2       105.9       0.970     0.777
2x1.00   2x1.00  0.48       hvt         3.60      114.5       104.1       0.910     0.709
2x1.00   3x1.00  0.64       svt         4.05      91.7        86.4        0.942     0.752
2x1.00   3x1.00  0.64       hvt         4.05      91.7        90.9        0.992     0.817
2x1.00   3x1.00  0.60       hvt         4.05      97.5        89.8        0.921     0.756
=======  ======  =========  ==========  ========  ==========  ==========  ========  ========

The best free sizing is the narrowest candidate and, among equal widths, the one whose tt ratio is
nearest to 1. It is the second row (1.029 at tt and 0.755 at ss), and its devices are listed beside
the drawn ones in the next section.

Sizings the layout can draw
---------------------------

The two-row layout can't draw that sizing. The SLP gates of the p row are joined by a poly strap just
above the sleep pfets, and the strap runs past the logic pfet, whose endcap it must clear by 0.21 um.
With the sleep pfets at 1.13 um, this leaves at most 0.865 um for the logic pfet. Every nfet is drawn at
0.42 um. The second table of ``python3 benches/study/srinv_sizing.py`` tries logic pfets of 0.86, 0.80
and 0.70 um with one or two head pfet fingers, all standard threshold.

=======  ======  ========  ==========  ========  ==========  ==========  ========  ========
logic p  head p  n finger  sleep pfet  width um  tt tpHL ps  tt tpLH ps  tt ratio  ss ratio
=======  ======  ========  ==========  ========  ==========  ==========  ========  ========
1x0.86   1x1.13  0.42      svt         2.70      75.6        99.9        1.322     -
1x0.86   2x1.13  0.42      svt         3.15      75.8        81.3        1.073     0.788
1x0.80   1x1.13  0.42      svt         2.70      72.9        99.1        1.359     -
1x0.80   2x1.13  0.42      svt         3.15      73.1        81.5        1.115     -
1x0.70   1x1.13  0.42      svt         2.70      68.3        98.4        1.441     -
1x0.70   2x1.13  0.42      svt         3.15      68.4        82.4        1.204     -
=======  ======  ========  ==========  ========  ==========  ==========  ========  ========

A single head pfet finger can't balance the edges (1.32 and above), because the pull-up is two pfets in
series. With two fingers only the widest logic pfet falls inside the window, and the same rule as above
picks it. The drawn cell is 9 sites (4.32 um) wide, as ``hushqa draw`` prints it, against 3 sites for
sky130_fd_sc_hs__inv_1 in the kit's LEF. The logic nfet and pfet share one poly column, and VVPWR and
VVGND each stand in two columns that met1 joins on the outer access tracks.

===========  ==========  =============  =============  ======
device       model       best free      drawn          L um
===========  ==========  =============  =============  ======
logic_n      nfet_01v8   1 x 0.42       1 x 0.42       0.15
logic_p      pfet_01v8   1 x 1.00       1 x 0.86       0.15
head_p       pfet_01v8   2 x 1.00       2 x 1.13       0.15
head_n       nfet_01v8   1 x 0.64       1 x 0.42       0.15
foot_n       nfet_01v8   1 x 0.42       1 x 0.42       0.15
foot_p       pfet_01v8   1 x 1.00       1 x 1.13       0.15
===========  ==========  =============  =============  ======

The drawn sizing has these delays and retention levels on the schematic, the levels as shares of the
supply, as the last table of ``python3 benches/study/srinv_sizing.py`` gives them.

==============  =======  =======  =========  ==============  ==============
corner          tpHL ps  tpLH ps  tpLH/tpHL  retain 1 level  retain 0 level
==============  =======  =======  =========  ==============  ==============
tt_025C_1v80    75.8     81.3     1.073      1.000           0.000
ss_100C_1v60    127.3    100.3    0.788      1.000           0.000
==============  =======  =======  =========  ==============  ==============

Both retention rows (retain 1 at least 0.9, retain 0 at most 0.1) hold at both corners with full
levels, because in each retention mode the good rail still drives Y.

The edges do not stay balanced at ss. The falling edge slows from 76 ps to 127 ps and the rising one
only from 81 ps to 100 ps, so the ratio drops to 0.788. Every candidate of the first search that is
balanced at tt lies between 0.67 and 0.86 at ss. The edge rows apply at tt only, so this is no miss,
but the Liberty views will show it. In the first search, hvt sleep pfets of the same width gave a
better balance at ss (1.072 at tt and 0.809 at ss, against 1.029 and 0.755). The layout table has no
hvt rows.

Retention disturbance
---------------------

The retention rows read Y 10 ns after the mode is entered. In deep sleep (SLP high, SLPB low) both
virtual rails are cut and Y floats, yet it still holds its level after 10 ns. The level row alone
therefore cannot tell a driven Y from a floating one. We check this with
``python3 benches/study/retention_disturb.py`` at ss_100C_1v60, with the drawn sizing and the same load,
entering each mode from active with the matching output. After the 10 ns
reading, a current pulse pulls Y towards the other rail. It starts 0.5 ns after the reading and has
50 ps edges and a 0.45 ns top, so it delivers its peak current for 0.5 ns in effect.

The pulse is sized from the capacitance of the floating Y in deep sleep, which includes the four load
inputs and, through the on logic device, the cut virtual rail. We measure it as charge over swing in
two rounds, starting from a 5 fC trial. It comes to 9.69 fF with Y high and 8.67 fF with Y low, so
the pulse that moves the floating node by 30 % of the 1.6 V supply is 4.65 fC (9.30 uA) downwards and
4.16 fC (8.32 uA) upwards. We read Y at the peak of its excursion, 20 ns after the pulse ends, and at
the same time in a run without the pulse.

==========  ============  =====  ==========  ===========  =====================  =====================
mode        entered with  10 ns  pulse peak  20 ns later  20 ns later, no pulse  row after the pulse
==========  ============  =====  ==========  ===========  =====================  =====================
deep sleep  Y high        1.056  0.756       0.758        1.053                  misses retain1 >= 0.9
retain 1    Y high        1.000  0.955       1.000        1.000                  holds
retain 0    Y low         0.000  0.042       0.000        0.000                  holds
deep sleep  Y low         0.007  0.307       0.312        0.016                  misses retain0 <= 0.1
==========  ============  =====  ==========  ===========  =====================  =====================

Without the pulse, deep sleep passes the retain 1 row with 1.053 although nothing drives Y. Y reads
above the supply because the edges of SLP and SLPB couple into the floating Y and VVPWR as the mode is
entered. With the pulse, the floating Y stays where it was pushed, while the two retention modes dip by
0.045 and 0.042 of the supply and are driven back to the rail. A bench that judges the retention rows
needs such a disturbance to tell the two apart.

After extraction
----------------

The edge and retention bench was run again on the netlist that ``signoff extract signoff/hushqa.toml``
writes from the layout, for the cell under test and for its four loads. The sign-off configuration sets
``parasitics = "rc"``, so the netlist has the drawn junction areas, the capacitance between nets and the
resistance of the wiring. The RC rows come from this extraction, and the C-only rows keep the earlier
run on the extraction with capacitance only for comparison.

.. code-block:: sh

   make extract && python3 benches/study/extracted_check.py

==============  ==========  =======  =======  =========  ==============  ==============
corner          extraction  tpHL ps  tpLH ps  tpLH/tpHL  retain 1 level  retain 0 level
==============  ==========  =======  =======  =========  ==============  ==============
tt_025C_1v80    RC          93.4     102.4    1.097      1.000           0.000
tt_025C_1v80    C only      88.9     94.8     1.067      1.000           0.000
ss_100C_1v60    RC          157.4    126.8    0.805      1.000           0.000
ss_100C_1v60    C only      151.9    120.3    0.792      1.000           0.000
==============  ==========  =======  =======  =========  ==============  ==============

At tt the RC ratio is 1.097, inside the 0.8 to 1.25 row of the specification. Against the schematic the
falling edge is about 18 ps slower and the rising edge about 21 ps, where capacitance alone cost both
edges about 13 ps, so the wire resistance slows the rising edge more. At ss the ratio is 0.805, where
the specification has no row. Both retention levels are full at both corners. These are the study
benches on the extracted netlist, not the srinv_1 bench of sign-off, which is not written yet. The
retention disturbance has not been run on the extracted netlist.

The check takes about 8 s after the extraction and also runs the slpinv_1 bench (Swing study of
slpinv_1, section After extraction). It stops with an error when an extracted netlist is missing or a
run fails, and it exits with a non-zero code and a line for each miss when a figure lies past a locked
limit (swing at both corners, edge balance at tt, retention at both corners).

Reproducing the tables
----------------------

Both studies run from the repository root.

.. code-block:: sh

   python3 benches/study/srinv_sizing.py
   python3 benches/study/retention_disturb.py

The sizing study runs the 84 candidates at tt and the 19 balanced ones at ss, then the six drawable
sizings at tt and the balanced one at ss, at most six ngspice processes at a time. It takes about
2 minutes on the shared 8-core machine. The disturbance study runs four calibration decks and eight
mode decks in about 17 s. Decks and logs go to ``build/study/srinv_sizing/`` and
``build/study/retention_disturb/``. The disturbance study takes the sizing from ``CHOSEN`` in
``benches/study/srinv_cell.py``. The sizing study exits with a non-zero code if its drawable pick
differs from ``CHOSEN``, if no candidate balances the edges, if a run fails or a reading is missing, or if the
pick misses a retention row.
