Leakage by device width
=======================

The combined sky130A models are binned in width. At the lengths we draw, each device has one parameter
set for fingers from 0.42 um to 0.55 um, a second up to 1.00 um and a third up to 3.00 um (the lvt nfet
has a single set up to 1.00 um), and inside a bin the parameters move with 1/W. The leakage per um of
an off finger therefore changes a lot over the widths that the row holds, and can jump at a bin edge,
while its drive per um changes far less. This study gives the off-state leakage and the on-current of one finger of every device that our
primitives draw, at every finger width that the row holds, so that a cell designer can pick widths
whose leakage per unit of drive is low.

Testbench
---------

Each device and corner is one ngspice session. Its deck holds an off finger and an on finger of every
width, each with a 0 V source in its drain so that its current can be read, and runs one ``.op`` at each
of three gmin values. Every width is an instance of its own, so each one picks its model bin when the
deck is read.

============  ==========================================================================================
item          setting
============  ==========================================================================================
devices       nfet_01v8, nfet_01v8_lvt and pfet_01v8 at L = 0.15 um, pfet_01v8_lvt at L = 0.35 um (its
              least length), pfet_01v8_hvt at L = 0.15, 0.25, 0.35 and 0.50 um
widths        every 0.01 um from 0.42 um to the widest finger of the row: 0.81 um for nfet_01v8, 0.68 um
              for nfet_01v8_lvt, 1.22 um for pfet_01v8 and 1.09 um for the lvt and hvt pfets
finger        one instance with 0.29 um of diffusion on each side (ad = as = 0.29 W, pd = ps = 2 (W + 0.29))
off finger    gate and body at the source, drain at the other rail (abs(Vds) = vdd)
on finger     abs(Vgs) = abs(Vds) = vdd, body at the source
corners       tt_025C_1v80 (tt, 1.8 V, 25 C) and ss_100C_1v60 (ss, 1.6 V, 100 C)
readings      drain current of the off finger and the part of it that leaves by the body, drain current
              of the on finger
gmin          1e-18 S for the figures, then 1e-15 S and ngspice's default of 1e-12 S in the same session
options       ``set num_threads=1``, ngspice's check of the model parameters left on
============  ==========================================================================================

The row holds an n finger of up to 0.81 um and a p finger of up to 1.22 um, as in the other schematic
studies. A threshold implant encloses the gate by 0.18 um and must stay 0.19 um (half its spacing) clear
of the rail's centre line, where a flipped neighbour's implant may lie. This holds the lvt nfet to
0.68 um, as in the Swing study of slpinv_1 (section Chosen sizes), and the lvt and hvt pfets to
1.09 um, since the p diffusion stands on y = 1.87 um and VPWR lies at 3.33 um.

We take 0.1 pA as the numerical floor of these figures. A leakage under it is printed as ``< 0.1``, and
the figures derived from it (per um, per unit of drive) are printed as bounds. When widths are ranked, a
finger at the floor counts as leaking 0.1 pA.

The other studies turn ngspice's model check off (``ng_nomodcheck``). Here it stays on, because it
refuses some widths of the hvt pfet at ss (see Refused models below), and with the check off those
widths run and give figures of no meaning. ngspice stops at the first refused instance, so the script
sets that width aside and runs the session again without it.

Results
-------

Every table in this section was printed by ``python3 benches/study/leakage_bins.py``. Run with
``--workers 3``, it made 20 ngspice runs (16 sessions, and 4 reruns after refused widths) in 54.8 s on
the shared 8-core machine, and it ends with exit status 2 because of the refused widths. By default it
prints the key widths: the bin edges (0.54 and 0.55 um, 0.99 and 1.00 um), the widths that our cells
and the kit's inv_1 use, and the widest finger. ``--full`` prints every width.

Each row gives the leakage (off pA) and the on-current (on uA) of one finger, each also per um of
width, and the leakage per unit of drive (pA/uA), at tt and ss.

nfet_01v8, L = 0.15 um:

====  =========  ========  ========  ========  ==========  =========  ========  ========  ========  ========
W um  tt off pA  tt pA/um  tt on uA  tt uA/um  tt pA/uA    ss off pA  ss pA/um  ss on uA  ss uA/um  ss pA/uA
====  =========  ========  ========  ========  ==========  =========  ========  ========  ========  ========
0.42  < 0.1      < 0.238   185.4     441.4     < 0.000539  1.12       2.66      99.6      237.2     0.0112
0.54  < 0.1      < 0.185   238.1     441.0     < 0.00042   2.55       4.73      137.2     254.0     0.0186
0.55  < 0.1      < 0.182   242.3     440.5     < 0.000413  4.09       7.43      140.2     255.0     0.0292
0.64  0.11       0.172     290.8     454.4     0.000379    4.19       6.55      169.7     265.2     0.0247
0.68  0.124      0.183     312.0     458.9     0.000398    4.2        6.17      182.5     268.4     0.023
0.74  0.143      0.194     343.4     464.1     0.000418    4.2        5.68      201.5     272.3     0.0208
0.81  0.163      0.201     379.7     468.8     0.000429    4.2        5.19      223.3     275.7     0.0188
====  =========  ========  ========  ========  ==========  =========  ========  ========  ========  ========

nfet_01v8_lvt, L = 0.15 um:

====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========
W um  tt off pA  tt pA/um  tt on uA  tt uA/um  tt pA/uA  ss off pA  ss pA/um  ss on uA  ss uA/um  ss pA/uA
====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========
0.42  0.83       1.98      216.0     514.4     0.00384   6.29       15        119.7     285.1     0.0526
0.54  1.25       2.31      284.5     526.9     0.00438   10.1       18.7      163.8     303.3     0.0616
0.55  1.28       2.33      290.2     527.6     0.00442   10.4       18.9      167.5     304.5     0.0622
0.64  1.6        2.5       341.2     533.1     0.00469   13.5       21        200.6     313.4     0.0671
0.68  1.74       2.56      363.8     535.1     0.00479   14.9       21.8      215.3     316.6     0.069
====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========

pfet_01v8, L = 0.15 um:

====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========
W um  tt off pA  tt pA/um  tt on uA  tt uA/um  tt pA/uA  ss off pA  ss pA/um  ss on uA  ss uA/um  ss pA/uA
====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========
0.42  12.6       30.1      75.9      180.7     0.166     121        288       47.8      113.9     2.53
0.54  55         102       98.6      182.7     0.558     515        954       64.6      119.6     7.97
0.55  59.5       108       100.4     182.5     0.593     582        1.06e+03  64.6      117.5     9.01
0.64  108        169       119.5     186.7     0.905     883        1.38e+03  78.1      122.0     11.3
0.68  130        191       127.4     187.3     1.02      1e+03      1.47e+03  83.8      123.2     12
0.74  162        219       138.8     187.5     1.17      1.16e+03   1.57e+03  92.0      124.4     12.6
0.86  220        256       160.1     186.1     1.38      1.43e+03   1.67e+03  108.0     125.5     13.3
0.99  276        279       181.4     183.2     1.52      1.67e+03   1.69e+03  124.6     125.9     13.4
1.00  280        280       183.0     183.0     1.53      1.76e+03   1.76e+03  125.6     125.6     14
1.12  291        260       205.8     183.7     1.41      1.77e+03   1.58e+03  141.4     126.2     12.5
1.13  292        258       207.7     183.8     1.4       1.77e+03   1.57e+03  142.7     126.2     12.4
1.22  299        245       224.7     184.2     1.33      1.78e+03   1.46e+03  154.3     126.5     11.5
====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========

pfet_01v8_lvt, L = 0.35 um:

====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========
W um  tt off pA  tt pA/um  tt on uA  tt uA/um  tt pA/uA  ss off pA  ss pA/um  ss on uA  ss uA/um  ss pA/uA
====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========
0.42  3.11e+03   7.4e+03   69.9      166.4     44.5      4.99e+03   1.19e+04  39.8      94.8      125
0.54  2.34e+03   4.34e+03  89.1      164.9     26.3      5.99e+03   1.11e+04  54.2      100.4     110
0.55  2.3e+03    4.17e+03  90.6      164.7     25.3      5.63e+03   1.02e+04  55.2      100.4     102
0.64  2.47e+03   3.87e+03  105.4     164.8     23.5      6.7e+03    1.05e+04  65.2      101.9     103
0.68  2.54e+03   3.74e+03  111.9     164.5     22.7      7.14e+03   1.05e+04  69.5      102.3     103
0.74  2.64e+03   3.57e+03  121.4     164.1     21.7      7.75e+03   1.05e+04  75.9      102.6     102
0.86  2.82e+03   3.27e+03  140.2     163.1     20.1      8.89e+03   1.03e+04  88.5      102.9     100
0.99  2.99e+03   3.02e+03  160.3     161.9     18.7      1e+04      1.01e+04  101.9     102.9     98.3
1.00  3.01e+03   3.01e+03  161.9     161.9     18.6      9.75e+03   9.75e+03  102.6     102.6     95
1.09  3.41e+03   3.13e+03  177.0     162.4     19.2      1.12e+04   1.03e+04  112.5     103.2     99.4
====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========

pfet_01v8_hvt, L = 0.15 um:

====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========
W um  tt off pA  tt pA/um  tt on uA  tt uA/um  tt pA/uA  ss off pA  ss pA/um  ss on uA  ss uA/um  ss pA/uA
====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========
0.42  2.25       5.36      55.4      132.0     0.0406    1.77       4.21      30.6      72.7      0.0579
0.54  1.48       2.75      70.9      131.3     0.0209    1.94       3.59      42.8      79.2      0.0453
0.55  1.42       2.58      72.1      131.1     0.0197    1.97       3.58      42.4      77.2      0.0464
0.64  1.43       2.24      85.2      133.1     0.0168    2.09       3.27      51.8      81.0      0.0404
0.68  1.44       2.12      90.9      133.6     0.0159    2.14       3.15      55.8      82.1      0.0383
0.74  1.45       1.96      99.2      134.0     0.0147    2.2        2.98      61.6      83.2      0.0358
0.86  1.48       1.72      115.3     134.1     0.0128    2.32       2.7       72.7      84.5      0.0319
0.99  1.5        1.52      132.4     133.8     0.0113    2.44       2.47      84.3      85.2      0.029
1.00  1.5        1.5       133.7     133.7     0.0112    2.43       2.43      84.9      84.9      0.0287
1.09  1.48       1.36      146.3     134.2     0.0101    2.55       2.34      93.5      85.8      0.0273
====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========

pfet_01v8_hvt, L = 0.25 um:

====  =========  ========  ========  ========  =========  =========  ========  ========  ========  ========
W um  tt off pA  tt pA/um  tt on uA  tt uA/um  tt pA/uA   ss off pA  ss pA/um  ss on uA  ss uA/um  ss pA/uA
====  =========  ========  ========  ========  =========  =========  ========  ========  ========  ========
0.42  1.8        4.28      39.5      94.0      0.0456     1.6        3.82      21.1      50.1      0.0761
0.54  1.44       2.67      43.9      81.3      0.0329     1.65       3.05      28.1      51.9      0.0587
0.55  1.41       2.57      44.2      80.3      0.032      1.84       3.35      28.3      51.4      0.0651
0.64  0.626      0.977     50.8      79.4      0.0123     1.6        2.49      32.5      50.8      0.0491
0.68  0.453      0.666     53.9      79.2      0.00841    1.57       2.31      34.1      50.2      0.0461
0.74  0.286      0.387     58.5      79.0      0.00489    1.58       2.13      36.4      49.2      0.0434
0.86  0.113      0.131     67.8      78.9      0.00167    1.66       1.92      40.9      47.6      0.0404
0.99  < 0.1      < 0.101   78.3      79.1      < 0.00128  1.77       1.79      45.9      46.3      0.0387
1.00  < 0.1      < 0.1     79.2      79.2      < 0.00126  1.78       1.78      45.8      45.8      0.0388
1.09  < 0.1      < 0.0917  86.1      79.0      < 0.00116  1.88       1.72      50.1      46.0      0.0375
====  =========  ========  ========  ========  =========  =========  ========  ========  ========  ========

pfet_01v8_hvt, L = 0.35 um:

====  =========  ========  ========  ========  =========  =========  ========  ========  ========  ========
W um  tt off pA  tt pA/um  tt on uA  tt uA/um  tt pA/uA   ss off pA  ss pA/um  ss on uA  ss uA/um  ss pA/uA
====  =========  ========  ========  ========  =========  =========  ========  ========  ========  ========
0.42  1.14       2.7       27.3      65.0      0.0416     1.55       3.68      19.8      47.2      0.0781
0.54  1.04       1.93      32.4      59.9      0.0322     1.51       2.8       19.1      35.3      0.0793
0.55  1.03       1.88      32.8      59.6      0.0315     1.59       2.89      19.7      35.9      0.0805
0.64  0.663      1.04      36.9      57.7      0.018      1.56       2.43      22.2      34.7      0.0702
0.68  0.552      0.811     38.8      57.0      0.0142     1.57       2.3       23.3      34.2      0.0674
0.74  0.421      0.569     41.6      56.2      0.0101     1.59       2.15      24.9      33.6      0.064
0.86  0.238      0.277     47.3      54.9      0.00503    1.67       1.95      28.2      32.8      0.0594
0.99  0.104      0.105     53.6      54.1      0.00194    1.78       1.8       31.9      32.2      0.0559
1.00  < 0.1      < 0.1     54.1      54.1      < 0.00185  1.78       1.78      32.2      32.2      0.0553
1.09  < 0.1      < 0.0917  58.6      53.7      < 0.00171  1.88       1.73      34.8      32.0      0.054
====  =========  ========  ========  ========  =========  =========  ========  ========  ========  ========

pfet_01v8_hvt, L = 0.50 um:

====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========
W um  tt off pA  tt pA/um  tt on uA  tt uA/um  tt pA/uA  ss off pA  ss pA/um  ss on uA  ss uA/um  ss pA/uA
====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========
0.42  0.615      1.46      18.8      44.8      0.0327    no model
0.54  0.726      1.35      23.1      42.8      0.0314    1.42       2.63      13.0      24.0      0.109
0.55  0.736      1.34      23.5      42.8      0.0313    1.46       2.65      13.7      24.9      0.106
0.64  0.643      1         26.4      41.2      0.0244    1.53       2.39      15.2      23.8      0.101
0.68  0.602      0.885     27.7      40.7      0.0218    1.56       2.3       16.1      23.6      0.0973
0.74  0.541      0.732     29.6      40.0      0.0183    1.61       2.18      17.3      23.4      0.0931
0.86  0.421      0.49      33.4      38.9      0.0126    1.72       2         19.9      23.1      0.0863
0.99  0.292      0.295     38.3      38.7      0.00764   1.83       1.85      22.8      23.0      0.0804
1.00  0.283      0.283     38.7      38.7      0.00729   1.84       1.84      23.7      23.7      0.0774
1.09  0.241      0.221     41.3      37.9      0.00584   1.92       1.76      24.9      22.8      0.0772
====  =========  ========  ========  ========  ========  =========  ========  ========  ========  ========

Inside a bin the leakage of pfet_01v8 rises smoothly with width, and no width leaks ten times as much
as its neighbour. What changes by a factor of nine is the leakage per um, from 30 pA/um at 0.42 um to
280 pA/um at 1.00 um at tt, while the drive stays between 181 and 187 uA/um. At 0.86, 1.12 and 1.13 um
(the logic pfet of srinv_1, the pfet of the kit's inv_1 and the sleep pfets of srinv_1) a pfet_01v8
finger leaks 220, 291 and 292 pA at tt.

gmin
----

The table gives the leakage in pA at the three gmin values, for the least and the widest finger of each
device, and the share of the leakage at 1e-18 S that leaves by the body (the drain junction and the
gate-induced drain leakage). It is printed by the same command.

====================  ====  ========  ========  ========  =======  =========  =========  =========  =======
device                W um  tt 1e-18  tt 1e-15  tt 1e-12  tt body  ss 1e-18   ss 1e-15   ss 1e-12   ss body
====================  ====  ========  ========  ========  =======  =========  =========  =========  =======
nfet_01v8 L 0.15      0.42  0.03072   0.03251   1.831     floor    1.119      1.121      2.719      92%
nfet_01v8 L 0.15      0.81  0.163     0.1648    1.963     1%       4.201      4.203      5.801      39%
nfet_01v8_lvt L 0.15  0.42  0.8303    0.8321    2.63      0%       6.295      6.296      7.895      17%
nfet_01v8_lvt L 0.15  0.68  1.743     1.745     3.543     0%       14.86      14.86      16.46      10%
pfet_01v8 L 0.15      0.42  12.62     12.62     14.42     9%       120.9      120.9      122.5      1%
pfet_01v8 L 0.15      1.22  299.3     299.3     301.1     0%       1776       1776       1777       0%
pfet_01v8_lvt L 0.35  0.42  3109      3109      3110      0%       4987       4987       4989       0%
pfet_01v8_lvt L 0.35  1.09  3407      3407      3409      0%       1.119e+04  1.119e+04  1.119e+04  0%
pfet_01v8_hvt L 0.15  0.42  2.251     2.253     4.051     100%     1.77       1.772      3.37       96%
pfet_01v8_hvt L 0.15  1.09  1.48      1.482     3.28      100%     2.555      2.556      4.155      82%
pfet_01v8_hvt L 0.25  0.42  1.799     1.801     3.599     100%     1.602      1.604      3.202      99%
pfet_01v8_hvt L 0.25  1.09  0.02886   0.03066   1.829     floor    1.879      1.881      3.479      99%
pfet_01v8_hvt L 0.35  0.42  1.135     1.137     2.935     100%     1.548      1.549      3.148      90%
pfet_01v8_hvt L 0.35  1.09  0.09832   0.1001    1.898     floor    1.881      1.883      3.481      100%
pfet_01v8_hvt L 0.50  0.42  0.615     0.6168    2.415     100%     no model   no model   no model
pfet_01v8_hvt L 0.50  1.09  0.2412    0.243     2.041     100%     1.921      1.923      3.521      100%
====================  ====  ========  ========  ========  =======  =========  =========  =========  =======

ngspice's default gmin lifts every leakage by 1.8 pA at tt and 1.6 pA at ss, which is gmin times the
drain voltage. It swamps the nfet_01v8 figures at tt and doubles most hvt pfet figures. At 1e-15 S
the lift is 0.0018 pA, and at 1e-18 S it is a thousand times less again. The script requires every leakage of at least 0.1 pA,
and every on-current, to agree within 2 % between 1e-18 S and 1e-15 S, and fails otherwise. The largest
change is 1.80 % (nfet_01v8, 0.61 um, tt), which is that 0.0018 pA on a figure just under 0.1 pA.

Almost all of the hvt pfet's figure leaves by the body: all of it at tt and 82 % or more at ss. In a
header that current flows from the nwell (VPWR) to the drain (VVPWR), so it counts just as channel
leakage would.

Which widths to use
-------------------

The table gives, for each device, the finger width with the least leakage per unit of drive and the
width with the most, with that figure in pA/uA, from the last table that the command prints. A bound
(``<``) marks a leakage at the floor.

=====================  =================  =================  =============  =============
device                 best at tt         worst at tt        best at ss     worst at ss
=====================  =================  =================  =============  =============
nfet_01v8, L 0.15      0.61 (< 0.000364)  0.42 (< 0.000539)  0.42 (0.0112)  0.55 (0.0292)
nfet_01v8_lvt, L 0.15  0.42 (0.00384)     0.68 (0.00479)     0.42 (0.0526)  0.68 (0.069)
pfet_01v8, L 0.15      0.42 (0.166)       1.00 (1.53)        0.42 (2.53)    1.00 (14)
pfet_01v8_lvt, L 0.35  1.00 (18.6)        0.42 (44.5)        1.00 (95)      0.42 (125)
pfet_01v8_hvt, L 0.15  1.09 (0.0101)      0.42 (0.0406)      1.09 (0.0273)  0.42 (0.0579)
pfet_01v8_hvt, L 0.25  1.09 (< 0.00116)   0.42 (0.0456)      1.09 (0.0375)  0.42 (0.0761)
pfet_01v8_hvt, L 0.35  1.09 (< 0.00171)   0.42 (0.0416)      1.09 (0.054)   0.45 (0.088)
pfet_01v8_hvt, L 0.50  1.09 (0.00584)     0.43 (0.0331)      1.09 (0.0772)  0.47 (0.116)
=====================  =================  =================  =============  =============

In words, for a cell designer:

- nfet_01v8 leaks less than 0.17 pA at tt at every width, so ss decides. Use 0.42 to 0.54 um. A 0.55 um
  finger is the first of the next bin and leaks 4.09 pA at ss against 2.55 pA at 0.54 um, for 2 % more
  drive, and every width from 0.55 to 0.81 um leaks about 4.2 pA. A finger wider than 0.54 um should
  therefore be as wide as the row allows (0.81 um, 0.0188 pA/uA at ss).
- nfet_01v8_lvt has one bin over the whole row. Its leakage per unit of drive rises by a quarter to a
  third from 0.42 to 0.68 um, so narrow fingers are a little better. At 0.64 um it leaks 1.6 pA at tt
  where nfet_01v8 leaks 0.11 pA.
- pfet_01v8 should have narrow fingers. At 0.42 um it leaks 0.166 pA/uA at tt, and at 1.00 um nine
  times as much. Two 0.42 um fingers drive 152 uA and leak 25 pA at tt, where one 0.86 um finger drives
  160 uA and leaks 220 pA, at the cost of one more gate in the row. Above 1.00 um the leakage per unit
  of drive falls again, so a finger that must be wider than 1.00 um should be as wide as the row allows
  (1.22 um, 1.33 pA/uA).
- pfet_01v8_lvt at L = 0.35 um leaks 2.3 to 3.4 nA a finger at tt (``--full``). Its best width is
  1.00 um at both corners, which is the width of the sleep pfet of slpinv_1, and 0.42 um is worst.
- pfet_01v8_hvt is best at the widest finger at every length. At L = 0.15 um and 1.09 um it leaks
  1.48 pA at tt. At 1.00 um it leaks 1.5 pA where pfet_01v8 leaks 280 pA, for 27 % less drive per um
  (134 against 183 uA/um). Longer hvt pfets leak less at tt (under the floor at 1.09 um for L = 0.25
  and 0.35 um) but not at ss, where every length leaks 1.3 to 2.6 pA a finger (``--full``), most of
  it by the body. At ss the leakage per unit of drive is therefore least at L = 0.15 um and grows with
  L, as the drive at 1.09 um falls from 86 to 23 uA/um.
- pfet_01v8_hvt at L = 0.50 um must not be narrower than 0.46 um (see below).

Refused models
--------------

At ss, ngspice refuses the hvt pfet at L = 0.50 um and 0.42 to 0.45 um wide, and the table marks these
widths ``no model``. The parameters that its bin (phighvt_model.45, L from 0.50 to 1.00 um, W from 0.42
to 0.55 um) gives at these widths are out of range, as the script lists them:

====  ===============================================================
W um  fatal parameters
====  ===============================================================
0.42  Dsub = -0.0586198 is negative, Pclm = -0.145303 is not positive
0.43  Pclm = -0.0967287 is not positive
0.44  Pclm = -0.0507361 is not positive
0.45  Pclm = -0.00712492 is not positive
====  ===============================================================

L = 0.50 um is also the edge between two length bins. The study covers tt and ss only, so an hvt pfet
of 0.50 um or longer must be checked at any other corner before it is used.

Checking the figures
--------------------

``.venv/bin/python -m pytest tests/test_leakage_bins.py`` runs the study's session for pfet_01v8 at tt
and compares its 0.86 um finger with a second simulation: a fresh deck that holds that one transistor
and runs ``.op`` with the gate at the source and then at ground. The leakage and the on-current must
agree within 2 %, which catches a factor of two or a swapped polarity. The same tests hold the parser,
the sense of every current, the handling of refused widths, the ranking and the gmin limit.
