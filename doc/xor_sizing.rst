Sizing of srxor2_1 and srxnor2_1
================================

hushqa_hs__srxor2_1 (Y = A ^ B) and hushqa_hs__srxnor2_1 (Y = !(A ^ B)) are static complementary gates
between VVPWR and VVGND, fed by the retention network of srinv_1 (see the srinv_1 sizing study). Two input
inverters make AN and BN, and a stage of four series pairs makes Y. A and B see the same structure: each
input drives one inverter, one pfet and one nfet of the stage, and its complement drives one pfet and one
nfet as well. The XNOR is the XOR with A and AN exchanged in the stage, so both cells share every column
of the layout.

=======  ====  =====================================  ===========================================
device   type  srxor2_1                               srxnor2_1
=======  ====  =====================================  ===========================================
PU1/PU2  pfet  VVPWR, A, UP1, BN, Y                   VVPWR, AN, UP1, BN, Y
PU3/PU4  pfet  Y, AN, UP2, B, VVPWR                   Y, A, UP2, B, VVPWR
ND1/ND2  nfet  Y, A, DN1, B, VVGND                    Y, AN, DN1, B, VVGND
ND3/ND4  nfet  Y, BN, DN2, AN, VVGND                  Y, BN, DN2, A, VVGND
=======  ====  =====================================  ===========================================

Each row lists a series pair from one end to the other, with the gate of each device between the nets
that it joins. In the XOR pull-up, A and B stand at the rail and BN and AN at Y, so the pull-up is the
same for both inputs. A series pair of two like inputs can't be mirrored that way, so in the XOR pull-down
A stands at Y and B at the rail, while among the complements BN stands at Y and AN at the rail. Every
input therefore has one device next to Y and one next to the rail. In the XNOR the pull-down is the
mirrored one and the pull-up has the two like pairs.

The drawn sizes are below. Every device has L = 0.15 um except the foot pfet.

==============  ===================  ==========  ===============================================
device          model                W um        why
==============  ===================  ==========  ===============================================
inverter nfet   nfet_01v8            0.42        least bin, which leaks least at ss
inverter pfet   pfet_01v8            0.64        balances the inverter's own edges
stage nfet      nfet_01v8            0.42        least bin
stage pfet      pfet_01v8            1.22        two pfets in series; above 1.00 um the widest
head pfet       pfet_01v8            2 x 1.13    as srinv_1
head nfet       nfet_01v8            0.42        as srinv_1
foot nfet       nfet_01v8            0.42        as srinv_1
foot pfet       pfet_01v8_hvt        1.09        L = 0.25 um, as srinv_1
==============  ===================  ==========  ===============================================

The stage pfet follows the leakage bins: a finger wider than 1.00 um should be 1.22 um, where the leakage
per unit of drive falls again (see the leakage bins study).

Layout
------

Both cells are 17 sites (8.16 um) wide, as ``hushqa draw`` prints it. The retention network stands on the
left, with the foot pfet at the cell's edge and the header nfet under the second header pfet. A break
separates it from the logic, which holds the A inverter, the stage and the B inverter, in that order. The
stage's gates are not in the same order in both rows, because the two series pairs of the pull-up and the
pull-down can't all share diffusion. Each slot of the logic holds one gate net (or none) in each row, so
every gate gets a poly contact in its own slot, and the contacts of one net are joined in met1 on a track
of their own.

=====  =========================  =========================
track  srxor2_1                   srxnor2_1
=====  =========================  =========================
0.555  VVGND                      VVGND
0.925  A, then BN                 AN, then BN
1.295  SLPB, SLP (pins), Y        SLPB, SLP (pins), Y
1.665  Y (pin)                    Y (pin)
2.035  B                          B
2.405  AN                         A
2.775  VVPWR                      VVPWR
=====  =========================  =========================

The generator joins several contacts of one gate net when the recipe lists them and names a track for
the net, and it refuses two joins on one track that come within the met1 spacing. A gate net that a
column drives (AN and BN) gets no pin label.

Schematic study
---------------

``python3 benches/study/xor_sizing.py --workers 3`` runs the XOR schematic at tt_025C_1v80 with the
retention network of srinv_1 and the inverter nfet at 0.42 um, over the inverter pfet, the stage nfet,
the stage pfet and two or three header fingers (48 ngspice runs in 362 s). The deck drives A and B with
50 ps ramps (10 % to 90 %), one input at a time 10 ns apart, so that each of the eight arcs (two inputs,
two edges, the other input low or high) is taken once, with four of the cell's own A inputs as load. The
ratio is tpLH/tpHL of each input at each level of the other, and the skew is the greatest spread between
the A and B delays of the same output edge at the same level of the other input, over the smaller one.
The rows with the 0.42 um stage nfet and two header fingers:

=====  =======  =========  =========  ======  =========  =========
inv p  stack p  ratio min  ratio max  skew %  tp min ps  tp max ps
=====  =======  =========  =========  ======  =========  =========
0.42   0.64     1.398      1.721      10.6    154.7      282.6
0.42   0.84     1.142      1.372      8.9     174.9      251.1
0.42   1.00     1.021      1.209      7.8     191.0      238.6
0.42   1.22     0.896      1.032      6.8     210.2      245.5
0.64   0.64     1.543      1.738      9.6     167.9      307.7
0.64   0.84     1.260      1.389      8.4     188.0      271.5
0.64   1.00     1.122      1.216      7.5     204.6      257.2
0.64   1.22     0.985      1.040      6.2     225.8      240.8
0.84   0.64     1.624      1.765      9.3     178.9      330.8
0.84   0.84     1.324      1.404      7.7     199.4      289.4
0.84   1.00     1.179      1.231      7.0     215.8      272.5
0.84   1.22     1.031      1.051      5.9     231.9      255.8
=====  =======  =========  =========  ======  =========  =========

Two series pfets need about three times the width of the series nfets, so only the 1.22 um stage pfet
brings the ratio near 1. A 0.54 um stage nfet raises every ratio by 0.1 to 0.35 and the skew by 1.7 to 2.7
points. A third header finger lowers the ratios by 0.02 to 0.09 but costs a column, and the 0.64 um
inverter pfet keeps the spread of the ratios smallest (0.985 to 1.040). Every row held both retention
levels (1.000 and 0.000 of the supply).

The chosen sizing on both schematics (``python3 benches/study/xor_sizing.py --chosen --kind xor`` and
``--kind xnor``, 2 ngspice runs each):

=========  ============  =========  =========  ======  =========  =========
cell       corner        ratio min  ratio max  skew %  tp min ps  tp max ps
=========  ============  =========  =========  ======  =========  =========
srxor2_1   tt_025C_1v80  0.985      1.040      6.2     225.8      240.8
srxor2_1   ss_100C_1v60  0.692      0.785      5.5     304.0      446.6
srxnor2_1  tt_025C_1v80  0.941      0.995      15.4    212.0      260.4
srxnor2_1  ss_100C_1v60  0.640      0.791      19.4    265.4      487.3
=========  ============  =========  =========  ======  =========  =========

The XNOR's schematic misses the 10 % skew goal, and its drawn cell meets it (see below). Its greatest
spread is between the falling edges with the other input low: 225.2 ps when A rises and 260.0 ps when B
rises. When B rises with A low, the B pfet turns off at the rail end of its pair while the A pfet stays
on, so the pull-down must also discharge UP2 and its 1.22 um of diffusion. When A rises, the pfet next
to Y turns off and UP2 stays behind it. The XOR has the same kind of pair only in the pull-down, where
the shared node has the diffusion of a 0.42 um nfet.

Results
-------

The sign-off benches ``benches/srxor2_1.sp`` and ``benches/srxnor2_1.sp`` run on the extracted netlists
with RC parasitics (``signoff sim signoff/hushqa.toml srxor2_1`` and ``srxnor2_1``, about 2 minutes a
corner). Their deck takes the same eight arcs with 62.5 ps ramps (50 ps from 10 % to 90 %) and four of
the cell's own A inputs as load, and reads both retention modes 10 ns after entry.

======  =====================  ===========  ===========
corner  figure                 srxor2_1     srxnor2_1
======  =====================  ===========  ===========
tt      tpLH/tpHL least        0.936        0.925
tt      tpLH/tpHL greatest     1.025        0.964
tt      input skew %           9.28         8.64
tt      retain 1               1.000        1.000
tt      retain 0               0.000        0.000
tt      retain 1 disturbed     1.000        1.000
tt      retain 0 disturbed     0.000        0.000
ss      tpLH/tpHL least        0.702        0.639
ss      tpLH/tpHL greatest     0.781        0.762
ss      input skew %           8.95         10.08
ss      retain 1               1.000        1.000
ss      retain 0               0.000        0.000
======  =====================  ===========  ===========

The balance and the skew are specified at tt only, where both cells meet them (0.8 to 1.25 and 10 %).
At ss the pfets lose more drive than the nfets, so every ratio falls below 0.8 and the XNOR's skew
reaches 10.08 %. The delays at tt lie between 313 and 351 ps for srxor2_1 and between 336 and 403 ps
for srxnor2_1. Both retention levels read as full rails within 1e-4 of the supply at both corners, also
20 ns after the charge pulse.

The skew of srxor2_1 comes from the A input's inverted arcs (343 ps against 313 ps for B when Y rises
with the other input low). The A inverter sits at the left end of the logic, so AN runs on met1 across
four slots to its stage gates, and the AN nfet stands at the rail in the pull-down, so only 0.7 points
of margin are left at tt.

Enabling delays
---------------

The characterised enabling rise of srxnor2_1 at no load depends on how long the cell slept before the
edge, as ``python3 benches/study/enable_history.py`` shows on the extracted netlist (A and B low, 1500 ps
slew on SLP and SLPB):

=============  ================
deep sleep ns  SLP to Y rise ps
=============  ================
3.2            160.4
10             189.9
20             200.8
40             209.8
80             217.0
=============  ================

``make lib`` sleeps at least 10 ns before each enabling edge, while the sign-off's arcs deck sleeps about
3.2 ns, so at 1500 ps the table's 207.4 ps lies 22.7 % above a cell that slept 3.2 ns. The history is not yet
stated in the Liberty, and the open item stands in ``signoff/pending``.
