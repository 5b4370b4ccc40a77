Swing study of slpinv_1
=======================

hushqa_hs__slpinv_1 is the novel sleepy inverter of Rajani and Kulkarni ("Novel Sleep Transistor
Techniques for Low Leakage Power Peripheral Circuits", section 3.2). The inverter sits between the
virtual rails VVPWR and VVGND. VVPWR is fed from VPWR by nfets whose gate is SLPB, and VVGND is tied to
VGND by pfets whose gate is SLP. In the active mode (SLP low, SLPB high) both sleep devices pass only
their weak level, so VVPWR sits about one body-biased nfet threshold below VPWR and VVGND about one pfet
threshold above VGND. After each edge the sleep devices charge Y, the inverter's drains and the gates of
the load in weak inversion, so Y never reaches either rail and keeps creeping towards them for
microseconds.

The specification holds the low output at no more than 0.25 of the supply and the high output at no less
than 0.65, read 10 ns after the input edge with four of the cell's own inputs as load, at tt_025C_1v80
and ss_100C_1v60. We size the cell so that both levels keep 0.03 of margin at both corners on the
RC-extracted netlist, in both of the benches below: the low at most 0.22 and the high at least 0.68. The
stated swing (0.25 and 0.65 in the library manifest) is a reading 10 ns after the edge, not a settled
level (section Creep). The specification also holds the edge ratio tpLH/tpHL between 0.8 and 1.25 at tt
after extraction, with both delays taken at half the supply in the same bench. On the schematic we look
for a ratio between 0.9 and 1.15, which leaves room for extraction.

Testbench
---------

The schematic is simulated in ngspice with the combined sky130A models. Every finger is a separate
instance with 0.29 um of diffusion on each side (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)), because the
creep rate depends on the charge that the sleep devices must move. The extracted netlist is the one
that ``signoff extract signoff/hushqa.toml`` writes with ``parasitics = "rc"``, used for the cell under
test and for its four loads.

============  ==============================================================================================
item          setting
============  ==============================================================================================
mode          active (SLP = 0, SLPB = VPWR)
input A       linear ramp of 50 ps from 10 % to 90 % (62.5 ps in all), starting low from the operating point
              and toggling every 20 ns for three cycles
load          four slpinv_1 with A on Y, active, outputs open
readings      Y 6 ns and 10 ns after the 50 % point of every input edge, and the delays from A to Y at half
              the supply on the second cycle
============  ==============================================================================================

The low level is the greatest reading over the three rising input edges and the high level the least
over the three falling ones. Every level is a share of the supply.

The wiring of the supplies is a named option of ``benches/study/slpinv_swing.py`` (``--bench shared`` or
``--bench split``) and of the ``BENCHES`` table that ``benches/study/extracted_check.py`` runs. Every deck
names its bench and the choices in its title line, for example ``slpinv_1 swing, extracted,
ss_100C_1v60, split bench: loads on a VPWR source of their own, VPB of every cell on the DUT's VPWR,
...``.

======  ==================================================================================================
bench   wiring
======  ==================================================================================================
shared  the DUT and its loads on one VPWR source, VPB of each cell on VPWR, VNB on ground, one pair of
        sleep sources (the default, and the bench of the size sweep)
split   the loads on a VPWR source of their own, VPB of every cell on the DUT's VPWR, the rest as shared
======  ==================================================================================================

Bench choices
-------------

A split bench of this kind once read a high of 0.647 at ss for the first size (six nfet fingers),
against 0.665 in the shared bench. We tried each bench choice alone, starting from the shared bench.
The table gives the levels of the drawn size on the study schematic and on the extracted netlist, as
``python3 benches/study/slpinv_swing.py --choices`` prints them (60 ngspice runs, 164 s on 3 workers,
with the hand-written schematic as a third netlist).

====================  ======  =======  ======  =======  ======  =======  ======  =======
choice                schematic                         extracted
--------------------  --------------------------------  --------------------------------
bench                 tt low  tt high  ss low  ss high  tt low  tt high  ss low  ss high
====================  ======  =======  ======  =======  ======  =======  ======  =======
shared                0.206   0.725    0.208   0.699    0.210   0.720    0.214   0.691
loads on own VPWR     0.206   0.725    0.208   0.699    0.210   0.720    0.214   0.691
split                 0.206   0.725    0.208   0.699    0.210   0.720    0.214   0.691
VPB and VNB sources   0.206   0.725    0.208   0.699    0.210   0.720    0.214   0.691
loads' own SLP, SLPB  0.206   0.725    0.208   0.699    0.210   0.720    0.214   0.691
loaded load outputs   0.210   0.723    0.212   0.701    0.215   0.716    0.219   0.695
ramp of 10 ps         0.206   0.725    0.208   0.699    0.210   0.720    0.214   0.691
ramp of 500 ps        0.206   0.725    0.209   0.698    0.210   0.719    0.214   0.690
A every 12 ns         0.206   0.725    0.209   0.698    0.210   0.720    0.214   0.690
A every 100 ns        0.204   0.725    0.206   0.699    0.208   0.720    0.212   0.692
read at 6 ns          0.218   0.713    0.224   0.685    0.223   0.707    0.232   0.677
====================  ======  =======  ======  =======  ======  =======  ======  =======

Every source in these benches is ideal, so which source feeds the loads, the wells or the loads' sleep
pins cannot change any node of the cell under test. The first five rows agree to the last printed digit,
and they did for the first size too (0.228 low and 0.665 high at ss after extraction in both benches).
What does move the levels is the read time, by far (reading at 6 ns raises the extracted ss low by 0.018
and lowers the ss high by 0.014), and a second rank of loads on the load outputs (the extracted ss low
rises by 0.005 and the ss high by 0.004). The ramp and the toggle rate move a level by 0.002 at most.
None of these choices reproduces the 0.647 reading. The same command on the first layout gave 0.655 as
the lowest extracted ss high of any choice, at the 6 ns read time.

The drawn size keeps 0.03 of margin with a second rank of loads too (extracted ss low 0.219). The
14-site size before it did not (0.225).

Sizing
------

Three things set the levels at 10 ns. The header nfets (nfet_01v8_lvt, L = 0.15 um) lift the high, the
footer pfets (pfet_01v8_lvt at its least L of 0.35 um) pull down the low, and the inverter size moves
both, because the gates of the four loads and the inverter's own drains are the charge that the sleep
devices must move in weak inversion. The two-row layout holds an lvt nfet finger of 0.68 um and an lvt
pfet finger of 1.09 um at most, because their lvtn must stay 0.19 um clear of the rail centre lines.

``python3 benches/study/slpinv_swing.py`` sweeps the inverter (0.64/1.00 um, 0.42/0.50 um and 0.42/0.42
um for the nfet and the pfet), 6 to 10 header fingers of 0.68 um and 2 or 3 footer fingers of 1.00 or
1.09 um on the schematic, in the shared bench (120 ngspice runs, 214 s on 3 workers). With ``--bench
split`` it prints the same table to the last digit (120 runs, 188 s). A size holds when both levels keep
0.03 at both corners. Some of its rows are given below, with the tt edge ratio tpLH/tpHL. Width is the
script's estimate of the width that the four devices take (0.45 um a finger at L = 0.15 um and 0.65 um
at L = 0.35 um).

============  =======  ======  ========  ======  =======  ======  =======  ========  =====
inverter n/p  header   footer  width um  tt low  tt high  ss low  ss high  tt ratio  holds
============  =======  ======  ========  ======  =======  ======  =======  ========  =====
0.64/1.00     6x0.68   3x1.00  5.55      0.214   0.708    0.220   0.675    2.46      no
0.64/1.00     8x0.68   3x1.00  6.45      0.212   0.713    0.218   0.682    2.23      yes
0.64/1.00     10x0.68  3x1.00  7.35      0.211   0.716    0.216   0.688    2.04      yes
0.64/1.00     10x0.68  2x1.00  6.70      0.220   0.716    0.227   0.686    1.58      no
0.42/0.50     6x0.68   3x1.00  5.55      0.200   0.717    0.203   0.688    2.93      yes
0.42/0.50     8x0.68   2x1.00  5.80      0.207   0.721    0.211   0.692    2.08      yes
0.42/0.50     8x0.68   2x1.09  5.80      0.205   0.721    0.208   0.693    2.19      yes
0.42/0.50     8x0.68   3x1.09  6.45      0.197   0.722    0.198   0.695    2.79      yes
0.42/0.42     8x0.68   2x1.09  5.80      0.203   0.722    0.206   0.694    2.56      yes
============  =======  ======  ========  ======  =======  ======  =======  ========  =====

Going from the first inverter of 0.64/1.00 um to 0.42/0.50 um is worth about as much at ss as four
more header fingers. Extraction takes 0.005 to 0.013 from each margin, a little more for the small
inverter, whose wiring is then a larger part of the load, so the schematic only narrows the search and
trial layouts decide. Each trial sets the sizes in ``cells/slpinv/recipe.py``, the schematic and
``sites``, and runs ``make extract && python3 benches/study/extracted_check.py`` (6 ngspice runs, about
20 s with the extraction). The shared and split benches read the same levels in every trial. This sweep
ended at the 14-site size (0.42/0.50 um, eight header fingers, two footer fingers of 1.09 um), which the
next section replaces.

============  ======  ======  =====  ======  =======  ======  =======  =====
inverter n/p  header  footer  sites  tt low  tt high  ss low  ss high  holds
============  ======  ======  =====  ======  =======  ======  =======  =====
0.64/1.00     6x0.68  3x1.00  14     0.219   0.702    0.228   0.665    no
0.42/0.50     6x0.68  3x1.00  14     0.207   0.710    0.213   0.675    no
0.42/0.50     8x0.68  2x1.00  14     0.216   0.714    0.223   0.682    no
0.42/0.50     8x0.68  2x1.09  14     0.213   0.714    0.219   0.682    yes
0.42/0.42     8x0.68  2x1.09  14     0.212   0.715    0.218   0.682    yes
0.42/0.50     8x0.68  3x1.09  16     0.204   0.715    0.208   0.682    yes
0.42/0.50     9x0.68  3x1.00  17     0.206   0.717    0.211   0.685    yes
============  ======  ======  =====  ======  =======  ======  =======  =====

Edge balance
------------

The 14-site size reads tpLH/tpHL of 2.19 at tt on the schematic and 2.22 after extraction. The rise is
the slow edge, because the pfet of the inverter works from VVPWR, about one threshold below VPWR, through
a single 0.50 um finger, and the header must then refill VVPWR as a source follower. The swing sweep
varied only the sleep devices and the inverter as a whole, and no size of it came below 1.58.

``python3 benches/study/slpinv_swing.py --balance`` keeps the 0.42 um nfet and sweeps the logic pfet
together with the sleep devices: one pfet finger of 0.50 to 1.00 um in steps of 0.10 um or two fingers
of 0.42, 0.50 or 0.55 um (the models' narrowest bin), 8 to 18 header fingers of 0.68 um, and two or
three footer fingers of 1.09 um, in the shared bench (396 ngspice runs, 736 s on 3 workers). It prints
the tt and ss edge ratios beside the levels. A size is balanced when its tt ratio lies between 0.9 and
1.15, and holds when both levels keep 0.03 at both corners. Some rows are given below (pfet fingers x W
in um, width as in the swing sweep).

======  ======  ======  ========  ======  =======  ======  =======  ========  ========  =====  ========
pfet    header  footer  width um  tt low  tt high  ss low  ss high  tt ratio  ss ratio  holds  balanced
======  ======  ======  ========  ======  =======  ======  =======  ========  ========  =====  ========
0.50    8       2       5.80      0.205   0.721    0.208   0.693    2.190     1.920     yes    no
0.50    18      2       10.30     0.202   0.731    0.205   0.708    1.467     1.002     yes    no
0.70    18      2       10.30     0.206   0.729    0.210   0.705    1.148     0.761     yes    yes
1.00    13      2       8.05      0.213   0.723    0.217   0.695    1.126     0.837     yes    yes
2x0.42  15      2       9.40      0.210   0.726    0.214   0.700    1.145     0.902     yes    yes
2x0.50  12      2       8.05      0.214   0.722    0.218   0.693    1.107     0.906     yes    yes
2x0.55  8       2       6.25      0.216   0.715    0.221   0.684    1.213     1.131     no     no
1.00    18      3       10.95     0.203   0.727    0.206   0.702    1.188     0.836     yes    no
2x0.50  18      3       11.40     0.204   0.727    0.206   0.702    1.151     0.857     yes    no
2x0.55  15      3       10.05     0.206   0.725    0.209   0.698    1.169     0.960     yes    no
2x0.55  16      3       10.50     0.206   0.725    0.208   0.699    1.137     0.912     yes    yes
2x0.55  18      3       11.40     0.205   0.727    0.208   0.701    1.077     0.822     yes    yes
======  ======  ======  ========  ======  =======  ======  =======  ========  ========  =====  ========

Each header finger takes about 0.07 off the tt ratio of the 0.50 um pfet, which still reads 1.47 with 18
fingers, so the pfet must grow as well. A wider pfet lifts the low, because the pfet gates of the four
loads are part of the charge that the footer must move. A third footer finger pulls the low down by about
0.01 and raises the ratio by about a quarter. With two footer fingers the narrowest size that holds and
is balanced is two pfet fingers of 0.50 um with 12 header fingers, but its ss low of 0.218 leaves no room
for what extraction adds to it (0.006 to 0.011 in the trials below). With three footer fingers only two
pfet fingers of 0.55 um with 16 to 18 header fingers are balanced.

We drew the most promising sizes as trial layouts, as in the swing sweep (``make extract && python3
benches/study/extracted_check.py``, 6 ngspice runs and 12 to 22 s each, with the shared and split
benches reading the same figures in every trial). The single-finger trials keep the floorplan of the
14-site cell, and the two-finger ones the floorplan of section Chosen sizes.

======  ======  ======  =====  ======  =======  ======  =======  ========  =====
pfet    header  footer  sites  tt low  tt high  ss low  ss high  tt ratio  holds
======  ======  ======  =====  ======  =======  ======  =======  ========  =====
1.00    13      2       19     0.220   0.717    0.227   0.689    1.157     no
2x0.50  12      2       19     0.219   0.716    0.225   0.685    1.124     no
2x0.42  15      2       22     0.216   0.720    0.222   0.691    1.189     no
0.70    18      2       23     0.214   0.724    0.220   0.697    1.238     yes
2x0.55  16      3       24     0.210   0.720    0.214   0.691    1.145     yes
======  ======  ======  =====  ======  =======  ======  =======  ========  =====

Every size with two footer fingers but one loses the ss low after extraction. The 23-site size with a
0.70 um pfet and 18 header fingers holds its ss low at exactly 0.22 and reads 1.238 at tt, which leaves
0.012 to the limit of 1.25. Its extraction adds 0.09 to the ratio, against 0.008 for the 24-site size. We
take the 24-site size, which for one more site keeps 0.006 more on the ss low and 0.105 to the ratio
limit instead of 0.012.

Chosen sizes
------------

We draw sixteen header fingers, three footer fingers of 1.09 um and an inverter of one 0.42 um nfet and
two 0.55 um pfet fingers. ``hushqa draw`` reports 24 sites (11.52 um), against 14 sites (6.72 um) before.
Both pfet fingers lie in the models' narrowest bin. At tt they leak about 119 pA together, where a single
1.00 um finger leaks 280 pA (Leakage by device width, section Results). The wider header and the third
footer finger add off-state width in deep sleep, and what that does to the leakage of the cell is not
measured yet, because the leakage rows are still pending.

===========  ===============  ====================  ====================
device       model            14 sites              drawn, 24 sites
===========  ===============  ====================  ====================
inverter n   nfet_01v8        1 x 0.42 / 0.15       1 x 0.42 / 0.15
inverter p   pfet_01v8        1 x 0.50 / 0.15       2 x 0.55 / 0.15
header       nfet_01v8_lvt    8 x 0.68 / 0.15       16 x 0.68 / 0.15
footer       pfet_01v8_lvt    2 x 1.09 / 0.35       3 x 1.09 / 0.35
===========  ===============  ====================  ====================

Sizes are fingers x W / L in um. The two pfet fingers share their Y drain, and the nfet stands under the
second of them. Its VVGND column therefore lies under the pfets' outer VVPWR column, so VVPWR is joined in
met1 above the channel (on the 2.775 um track) and VVGND below it (0.555 um), and a break in the p row
keeps that VVPWR off the footer's diffusion. The second pfet finger costs about 0.43 um in all.

The table gives both sizes on the study schematic, from ``python3 benches/study/slpinv_swing.py
--balance`` (396 ngspice runs, 736 s on 3 workers), and on the extracted netlist, from ``make extract &&
python3 benches/study/extracted_check.py`` (6 ngspice runs on 3 workers, 13 s for the 14-site layout and
22 s for the 24-site one). Levels are shares of the supply, and the extracted figures are the same in
the shared and split benches.

============  ===========  ===========  ===========  ===========  =============
netlist       schematic                 extracted                 margin
------------  ------------------------  ------------------------  -------------
figure        14 sites     24 sites     14 sites     24 sites     24 sites
============  ===========  ===========  ===========  ===========  =============
tt low        0.205        0.206        0.213        0.210        0.040
tt high       0.721        0.725        0.714        0.720        0.070
ss low        0.208        0.208        0.219        0.214        0.036
ss high       0.693        0.699        0.682        0.691        0.041
tt tpLH ps                               393.6        238.8
tt tpHL ps                               177.5        208.6
tt ratio      2.190        1.137        2.217        1.145        0.105
ss ratio      1.920        0.912        2.047        0.954
============  ===========  ===========  ===========  ===========  =============

The margins are those to the locked limits (0.25, 0.65 and 1.25). Every level keeps at least 0.006
beyond the 0.03 that we ask for, the ss low being the tightest, and the tt ratio of 1.145 after
extraction lies 0.105 inside the limit. At tt the rise is now 155 ps faster and the fall 31 ps slower.
On the hand-written schematic, which has no junction areas, the drawn size reads 0.203 / 0.731 at tt and
0.205 / 0.708 at ss (the ``handwritten`` rows of ``--choices``).

Creep
-----

After an edge the levels keep moving long past the 10 ns reading. The table holds one rising and one
falling edge, each held for 1 us, read 10 ns, 100 ns and 1 us after the edge, and the operating point
with A held low or high, as ``python3 benches/study/slpinv_swing.py --creep`` prints them (8 ngspice
runs, 721 s on 3 workers).

=========  ======  =====  ======  =====  =====  =====  ======  =====  =====
drawn      corner  low                          high
---------  ------  ---------------------------  ---------------------------
netlist            10 ns  100 ns  1 us   DC     10 ns  100 ns  1 us   DC
=========  ======  =====  ======  =====  =====  =====  ======  =====  =====
schematic  tt      0.202  0.161   0.093  0.068  0.725  0.774   0.819  0.881
schematic  ss      0.205  0.152   0.078  0.046  0.698  0.767   0.829  0.903
extracted  tt      0.206  0.162   0.095  0.068  0.720  0.769   0.814  0.881
extracted  ss      0.212  0.154   0.079  0.047  0.692  0.761   0.823  0.911
=========  ======  =====  ======  =====  =====  =====  ======  =====  =====

At tt the extracted low falls from 0.206 of the supply 10 ns after the edge to 0.095 by 1 us and 0.068
at DC, and the high rises from 0.720 to 0.814 and 0.881. The 10 ns readings here follow a single edge
from the operating point, so they are a little kinder than the worst of the toggling bench. The first
size moved the same way on the schematic (tt low 0.214, 0.083 at 1 us and 0.067 at DC, tt high 0.707,
0.803 and 0.879). The settled levels are the same for both sizes, but the low of the drawn size creeps
a little more slowly (0.093 at 1 us on the schematic against 0.083).

Reproducing
-----------

The tables were made from the repository root with the commands below, on the shared 8-core machine with
at most three ngspice runs at once, and the trial layouts as described in sections Sizing and Edge
balance.

.. code-block:: sh

   python3 benches/study/slpinv_swing.py --workers 3             # size sweep, shared bench
   python3 benches/study/slpinv_swing.py --workers 3 --bench split
   python3 benches/study/slpinv_swing.py --workers 3 --balance   # logic pfet, header and footer
   python3 benches/study/slpinv_swing.py --workers 3 --choices   # needs make extract
   python3 benches/study/slpinv_swing.py --workers 3 --creep     # needs make extract
   make extract && python3 benches/study/extracted_check.py --workers 3

The decks and logs go to ``build/study/slpinv_swing/`` and ``build/study/extracted/``, one folder a
case. The sweeps exit with a non-zero code when a run fails, a reading is missing or the drawn size does
not hold on the schematic (and, with ``--balance``, is not balanced). ``extracted_check.py`` exits with a
non-zero code and prints a ``miss`` line for a level or a tt edge ratio past a locked limit and a
``short`` line for a level that keeps less than 0.03 of margin, in either bench.
