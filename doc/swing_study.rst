Swing study of slpinv_1
=======================

hushqa_hs__slpinv_1 is the novel sleepy inverter of Rajani and Kulkarni ("Novel Sleep Transistor
Techniques for Low Leakage Power Peripheral Circuits", section 3.2). The inverter sits between the
virtual rails VVPWR and VVGND. VVPWR is fed from VPWR by an nfet whose gate is SLPB, and VVGND is tied to
VGND by a pfet whose gate is SLP. In the active mode (SLP low, SLPB high) both sleep devices pass only
their weak level, so VVPWR sits about one body-biased nfet threshold below VPWR and VVGND about one pfet
threshold above VGND. Y never reaches either rail and keeps creeping towards them for tens of
nanoseconds after each edge, through the sleep devices in weak inversion.

The specification holds the low output of slpinv_1 at no more than 0.25 of the supply and the high
output at no less than 0.65, read 10 ns after the input edge with four of its own inputs as load, at
tt_025C_1v80 and ss_100C_1v60. The question is how large the two sleep devices must be to hold both
limits at ss with a margin of 0.02 of the supply, and whether low-threshold inverter devices help.

Testbench
---------

The schematic is simulated in ngspice with the combined sky130A models. Every finger is a separate
instance with 0.29 um of diffusion on each side (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)). We keep
the junctions because the creep rate depends on the charge that the sleep devices must move.

========================  ==========================================================================
item                      setting
========================  ==========================================================================
inverter                  nfet_01v8 1 x 0.64 um and pfet_01v8 1 x 1.00 um, L = 0.15 um
sleep nfet (VPWR, VVPWR)  nfet_01v8_lvt, 1 to 8 fingers of 0.64 um and 6 fingers of 0.68 um as drawn,
                          L = 0.15 um
sleep pfet (VVGND, VGND)  pfet_01v8_lvt, 1 to 4 fingers of 1.00 um, L = 0.35 um
mode                      active (SLP = 0, SLPB = VPWR)
input A                   linear ramp of 50 ps from 10 % to 90 % (62.5 ps in all), starting low from the
                          operating point and toggling every 20 ns for three cycles
load                      four slpinv_1 with A on Y, active, outputs open
readings                  Y 6 ns and 10 ns after the 50 % point of every input edge
========================  ==========================================================================

The low level is the greatest reading over the three rising input edges and the high level the least
over the three falling ones. The worst low follows the first edge, which starts from the operating
point, and the worst high follows a later one. Every level is a share of the supply.

Results
-------

The table lists the sizes with the kit's standard inverter, in the order that
``python3 benches/study/slpinv_swing.py`` prints them, without its tt readings at 6 ns. A size is given
as fingers x finger width in um and the threshold type, and the svt row uses L = 0.15 um for both sleep
devices. Width is an estimate of the cell width that the four devices take, at 0.45 um a finger for
L = 0.15 um and 0.65 um for L = 0.35 um, so it does not change with the finger width. A size holds when
both limits are met at tt and both are met with the 0.02 margin at ss (low at most 0.23, high at least
0.67).

==========  ==========  ========  ============  =============  ===========  ============  ============  =============  =====
sleep n     sleep p     width um  tt low 10 ns  tt high 10 ns  ss low 6 ns  ss low 10 ns  ss high 6 ns  ss high 10 ns  holds
==========  ==========  ========  ============  =============  ===========  ============  ============  =============  =====
1x0.64 lvt  1x1.00 lvt  2.00      0.253         0.666          0.272        0.262         0.620         0.631          no
1x0.64 lvt  2x1.00 lvt  2.65      0.234         0.669          0.251        0.242         0.617         0.627          no
1x0.64 lvt  3x1.00 lvt  3.30      0.222         0.670          0.240        0.233         0.615         0.624          no
1x0.64 lvt  4x1.00 lvt  3.95      0.215         0.671          0.233        0.225         0.613         0.623          no
2x0.64 lvt  1x1.00 lvt  2.45      0.252         0.682          0.274        0.264         0.638         0.647          no
2x0.64 lvt  2x1.00 lvt  3.10      0.230         0.684          0.253        0.244         0.634         0.643          no
2x0.64 lvt  3x1.00 lvt  3.75      0.219         0.685          0.242        0.231         0.632         0.641          no
2x0.64 lvt  4x1.00 lvt  4.40      0.212         0.686          0.235        0.221         0.630         0.641          no
3x0.64 lvt  1x1.00 lvt  2.90      0.249         0.690          0.275        0.265         0.647         0.656          no
3x0.64 lvt  2x1.00 lvt  3.55      0.228         0.693          0.254        0.241         0.644         0.652          no
3x0.64 lvt  3x1.00 lvt  4.20      0.217         0.694          0.243        0.227         0.641         0.653          no
3x0.64 lvt  4x1.00 lvt  4.85      0.210         0.694          0.236        0.218         0.640         0.654          no
4x0.64 lvt  1x1.00 lvt  3.35      0.247         0.696          0.275        0.263         0.654         0.662          no
4x0.64 lvt  2x1.00 lvt  4.00      0.226         0.698          0.254        0.238         0.650         0.660          no
4x0.64 lvt  3x1.00 lvt  4.65      0.216         0.699          0.244        0.225         0.648         0.661          no
4x0.64 lvt  4x1.00 lvt  5.30      0.209         0.700          0.235        0.216         0.647         0.662          no
4x0.64 svt  4x1.00 svt  4.50      0.338         0.647          0.336        0.317         0.609         0.622          no
5x0.64 lvt  3x1.00 lvt  5.10      0.215         0.703          0.242        0.223         0.653         0.667          no
5x0.64 lvt  4x1.00 lvt  5.75      0.208         0.704          0.233        0.214         0.652         0.669          no
6x0.64 lvt  3x1.00 lvt  5.55      0.214         0.706          0.240        0.221         0.657         0.672          yes
6x0.64 lvt  4x1.00 lvt  6.20      0.207         0.707          0.231        0.213         0.655         0.674          yes
7x0.64 lvt  3x1.00 lvt  6.00      0.213         0.709          0.238        0.219         0.660         0.676          yes
7x0.64 lvt  4x1.00 lvt  6.65      0.207         0.710          0.229        0.212         0.659         0.678          yes
8x0.64 lvt  3x1.00 lvt  6.45      0.212         0.711          0.236        0.218         0.663         0.680          yes
8x0.64 lvt  4x1.00 lvt  7.10      0.206         0.712          0.227        0.211         0.662         0.681          yes
6x0.68 lvt  3x1.00 lvt  5.55      0.214         0.708          0.239        0.220         0.659         0.675          yes
==========  ==========  ========  ============  =============  ===========  ============  ============  =============  =====

The low level is set mostly by the sleep pfet and the high level by the sleep nfet, and each improves by
about 0.015 to 0.02 of the supply for every doubling of its width. The ss high is the hard limit. Four
nfet fingers reach only 0.662, so no size of up to four fingers holds the margin, and the sweep was
extended to eight nfet fingers with three and four pfet fingers. Between 6 ns and 10 ns the ss levels
still move by about 0.01 to 0.02, which is the creep that the fixed 10 ns reading point is there to pin
down.

Low-threshold inverter devices (nfet_01v8_lvt 0.64 um and pfet_01v8_lvt 1.00 um at L = 0.35 um) do
not help. At every sleep size of up to four fingers each they lower the ss high by 0.001 to 0.009, they
move the ss low by at most 0.009 (upwards in most rows), and the longer pfet costs 0.2 um of width.
Standard-threshold sleep devices (nfet_01v8 and pfet_01v8, four fingers each) miss the low limit at
both corners (0.338 at tt and 0.317 at ss).

Chosen sizes
------------

The smallest size that holds is six sleep nfet fingers with three sleep pfet fingers. The layout draws
the nfet fingers 0.68 um wide, which is the most that an lvt nfet can take in the n row. The n diffusion
hangs from y = 1.05 um, and its lvtn must stay 0.19 um (half the 0.38 um lvtn spacing) clear of the
VGND rail's centre line, where the lvtn of a flipped neighbour may lie. Among sizes of equal width the
script picks the one whose smaller ss margin is the larger, which is the drawn size.

===========  ==================  =======  ============  ======
device       model               fingers  finger W um   L um
===========  ==================  =======  ============  ======
inverter n   nfet_01v8           1        0.64          0.15
inverter p   pfet_01v8           1        1.00          0.15
sleep n      nfet_01v8_lvt       6        0.68          0.15
sleep p      pfet_01v8_lvt       3        1.00          0.35
===========  ==================  =======  ============  ======

At ss it gives a low of 0.220 and a high of 0.675 of the supply 10 ns after the edge, and 0.214 and
0.708 at tt, as the last row that ``python3 benches/study/slpinv_swing.py`` prints. The high margin at
ss is 0.025, against 0.022 with 0.64 um fingers. We asked for 0.02 at ss because the wiring on Y and
VVPWR was expected to slow the creep further. The drawn cell is 14 sites (6.72 um) wide, as
``hushqa draw`` prints it, against 3 sites for sky130_fd_sc_hs__inv_1 in the kit's LEF. Note that the
combined models have no bin for a finger narrower than 0.42 um at L = 0.15 um, so the layout minimum of
0.36 um for an nfet cannot be simulated.

After extraction
----------------

The same bench was run on the netlist that ``signoff extract signoff/hushqa.toml`` writes from the
layout, for the cell under test and for its four loads. The sign-off configuration sets
``parasitics = "rc"``, so the netlist has the drawn junction areas, the capacitance between nets and
the resistance of the wiring. The levels below come from this RC extraction, and the last two columns
keep the earlier run on the extraction with capacitance only for comparison. Each margin is the distance
from the RC level to its limit.

.. code-block:: sh

   make extract && python3 benches/study/extracted_check.py

======  =========  ==========  ==========  ===========  ===========  ============
corner  low 10 ns  high 10 ns  low margin  high margin  low, C only  high, C only
======  =========  ==========  ==========  ===========  ===========  ============
tt      0.219      0.702       0.031       0.052        0.219        0.702
ss      0.228      0.665       0.022       0.015        0.228        0.665
======  =========  ==========  ==========  ===========  ===========  ============

Wire resistance leaves both levels the same to three decimals at both corners. Both limits hold at both
corners, but the high level at ss keeps only 0.015 of margin over the 0.65 row, less than the 0.02 that
the schematic study aimed for. Against the schematic of the drawn size, extraction lowers the ss high by
0.010 and raises the ss low by 0.008. These are the study benches on the extracted netlist, not the
slpinv_1 bench of sign-off, which is not written yet.

The check takes about 8 s after the extraction and also runs the srinv_1 bench (Sizing of srinv_1,
section After extraction). It stops with an error when an extracted netlist is missing or a run fails.
It exits with a non-zero code and a line for each miss when a level lies past a locked limit.

Reproducing the table
---------------------

The table was produced with the following command, run from the repository root.

.. code-block:: sh

   python3 benches/study/slpinv_swing.py

It runs 84 ngspice transients (42 sizes at two corners), at most six at a time, and takes about 1.5
minutes on the shared 8-core machine. The decks and logs are written to ``build/study/slpinv_swing/``,
one folder a case. The script prints every row, including the low-threshold inverter rows, and exits
with a non-zero code when an ngspice run fails, a reading is missing, or the drawn size does not hold.
