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
level (section Creep).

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

A split bench of this kind once read a high of 0.647 at ss for the previous size (six nfet fingers),
against 0.665 in the shared bench. We tried each bench choice alone, starting from the shared bench.
The table gives the levels of the drawn size on the study schematic and on the extracted netlist, as
``python3 benches/study/slpinv_swing.py --choices`` prints them (60 ngspice runs, 109 s on 3 workers,
with the hand-written schematic as a third netlist).

====================  ======  =======  ======  =======  ======  =======  ======  =======
choice                schematic                         extracted
--------------------  --------------------------------  --------------------------------
bench                 tt low  tt high  ss low  ss high  tt low  tt high  ss low  ss high
====================  ======  =======  ======  =======  ======  =======  ======  =======
shared                0.205   0.721    0.208   0.693    0.213   0.714    0.219   0.682
loads on own VPWR     0.205   0.721    0.208   0.693    0.213   0.714    0.219   0.682
split                 0.205   0.721    0.208   0.693    0.213   0.714    0.219   0.682
VPB and VNB sources   0.205   0.721    0.208   0.693    0.213   0.714    0.219   0.682
loads' own SLP, SLPB  0.205   0.721    0.208   0.693    0.213   0.714    0.219   0.682
loaded load outputs   0.209   0.718    0.212   0.694    0.219   0.710    0.225   0.688
ramp of 10 ps         0.205   0.721    0.208   0.693    0.213   0.714    0.219   0.682
ramp of 500 ps        0.205   0.721    0.208   0.692    0.214   0.714    0.220   0.681
A every 12 ns         0.205   0.721    0.208   0.692    0.214   0.714    0.220   0.682
A every 100 ns        0.204   0.721    0.206   0.694    0.212   0.715    0.217   0.682
read at 6 ns          0.218   0.708    0.224   0.678    0.229   0.700    0.239   0.671
====================  ======  =======  ======  =======  ======  =======  ======  =======

Every source in these benches is ideal, so which source feeds the loads, the wells or the loads' sleep
pins cannot change any node of the cell under test. The first five rows agree to the last printed digit,
and they did for the previous size too (0.228 low and 0.665 high at ss after extraction in both
benches). What does move the levels is the read time, by far (reading at 6 ns raises the extracted ss
low by 0.020 and lowers the ss high by 0.011), and a second rank of loads on the load outputs (the
extracted ss low and ss high both rise by 0.006). The ramp and the toggle rate move a level by 0.002 at
most. None of these choices reproduces the 0.647 reading. The same command on the previous layout gave
0.655 as the lowest extracted ss high of any choice, at the 6 ns read time.

Note that the drawn size keeps 0.03 of margin in the shared and split benches only. With a second rank
of loads its extracted ss low is 0.225, which keeps 0.025.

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

Going from the previous inverter of 0.64/1.00 um to 0.42/0.50 um is worth about as much at ss as four
more header fingers. Extraction takes 0.005 to 0.013 from each margin, a little more for the small
inverter, whose wiring is then a larger part of the load, so the schematic only narrows the search and
trial layouts decide. Each trial sets the sizes in ``cells/slpinv/recipe.py``, the schematic and
``sites``, and runs ``make extract && python3 benches/study/extracted_check.py`` (6 ngspice runs, about
20 s with the extraction). The shared and split benches read the same levels in every trial.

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

Chosen sizes
------------

We draw eight header fingers, two footer fingers of 1.09 um and a 0.42/0.50 um inverter, which keeps the
cell at 14 sites (6.72 um), as ``hushqa draw`` prints it. The 0.42/0.42 um inverter holds the low by
0.001 more, but its tt edge ratio is 2.56 against 2.19 on the schematic. The inverter devices now lie in
the models' narrowest bins (0.42 to 0.55 um).

===========  ===============  ====================  ====================
device       model            previous              drawn
===========  ===============  ====================  ====================
inverter n   nfet_01v8        1 x 0.64 / 0.15       1 x 0.42 / 0.15
inverter p   pfet_01v8        1 x 1.00 / 0.15       1 x 0.50 / 0.15
header       nfet_01v8_lvt    6 x 0.68 / 0.15       8 x 0.68 / 0.15
footer       pfet_01v8_lvt    3 x 1.00 / 0.35       2 x 1.09 / 0.35
===========  ===============  ====================  ====================

Sizes are fingers x W / L in um. The levels and margins of both sizes after extraction, in both
benches, as ``make extract && python3 benches/study/extracted_check.py`` prints them (6 ngspice runs,
11 s on 3 workers), are given below.

======  ==========  ==================  ==================  ==================
corner  bench       previous low/high   drawn low/high      drawn margins
======  ==========  ==================  ==================  ==================
tt      shared      0.219 / 0.702       0.213 / 0.714       0.037 / 0.064
tt      split       0.219 / 0.702       0.213 / 0.714       0.037 / 0.064
ss      shared      0.228 / 0.665       0.219 / 0.682       0.031 / 0.032
ss      split       0.228 / 0.665       0.219 / 0.682       0.031 / 0.032
======  ==========  ==================  ==================  ==================

On the study schematic the drawn size reads 0.205 / 0.721 at tt and 0.208 / 0.693 at ss, and on the
hand-written schematic, which has no junction areas, 0.203 / 0.726 and 0.206 / 0.702 (the
``handwritten`` rows of ``--choices``). The ss margins after extraction are thin, 0.001 and 0.002 beyond
the 0.03 that we ask for. More margin costs width. A third footer finger (16 sites) keeps 0.042 and
0.032 at ss, and nine header fingers with three footer fingers of 1.00 um (17 sites) keep 0.039 and
0.035. The 16-site size also keeps 0.03 with a second rank of loads (ss low 0.213 and high 0.687 after
extraction, from ``--choices`` on that layout, 60 runs, 129 s).

The specification also holds tpLH/tpHL of slpinv_1 between 0.8 and 1.25 at tt after extraction. That
row is still open, because the slpinv_1 bench of sign-off is not written. On the schematic the ratio is
2.19 for the drawn size and was 2.46 for the previous one, and no size of the sweep comes below 1.58.
The rising edge through the weak header is the slow one.

Creep
-----

After an edge the levels keep moving long past the 10 ns reading. The table holds one rising and one
falling edge, each held for 1 us, read 10 ns, 100 ns and 1 us after the edge, and the operating point
with A held low or high, as ``python3 benches/study/slpinv_swing.py --creep`` prints them (8 ngspice
runs, 208 s on 3 workers).

=========  ======  =====  ======  =====  =====  =====  ======  =====  =====
drawn      corner  low                          high
---------  ------  ---------------------------  ---------------------------
netlist            10 ns  100 ns  1 us   DC     10 ns  100 ns  1 us   DC
=========  ======  =====  ======  =====  =====  =====  ======  =====  =====
schematic  tt      0.204  0.160   0.074  0.066  0.721  0.770   0.815  0.880
schematic  ss      0.206  0.151   0.059  0.038  0.693  0.763   0.824  0.902
extracted  tt      0.211  0.164   0.084  0.066  0.715  0.765   0.811  0.880
extracted  ss      0.216  0.157   0.070  0.040  0.683  0.757   0.819  0.909
=========  ======  =====  ======  =====  =====  =====  ======  =====  =====

At tt the extracted low falls from 0.211 of the supply 10 ns after the edge to 0.084 by 1 us and 0.066
at DC, and the high rises from 0.715 to 0.811 and 0.880. The 10 ns readings here follow a single edge
from the operating point, so they are a little kinder than the worst of the toggling bench. The previous
size moved the same way on the schematic (tt low 0.214, 0.083 at 1 us and 0.067 at DC; tt high 0.707,
0.803 and 0.879).

Reproducing
-----------

The tables were made from the repository root with the commands below, on the shared 8-core machine with
at most three ngspice runs at once, and the trial layouts as described in section Sizing.

.. code-block:: sh

   python3 benches/study/slpinv_swing.py --workers 3             # size sweep, shared bench
   python3 benches/study/slpinv_swing.py --workers 3 --bench split
   python3 benches/study/slpinv_swing.py --workers 3 --choices   # needs make extract
   python3 benches/study/slpinv_swing.py --workers 3 --creep     # needs make extract
   make extract && python3 benches/study/extracted_check.py --workers 3

The decks and logs go to ``build/study/slpinv_swing/`` and ``build/study/extracted/``, one folder a
case. The sweep exits with a non-zero code when a run fails, a reading is missing or the drawn size does
not hold on the schematic. ``extracted_check.py`` exits with a non-zero code and prints a ``miss`` line
for a level past a locked limit and a ``short`` line for one that keeps less than 0.03 of margin, in
either bench.
