* Plain deck of slpinv_1 at tt (1.8 V, 25 C), one instance a figure, each with its own sources.
* Every edge comes 10 ns after the opposite one. With slews between 30 % and 60 %, a 50 ps leading edge is a
* ramp of 166.6667 ps and a 10 ps measured edge one of 33.3333 ps; the measured edge starts at 10.2666667 ns.
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
* tight tolerances, so that this reference is finer than the characteriser
.option reltol=1e-5 chgtol=1e-16

* 1: Y rises; only the supplies are on p1
vp1 p1 0 1.8
vs1 s1 0 1.8
va1 a1 0 pwl(0 0 0.1n 0 0.2666667n 1.8 10.2666667n 1.8 10.3n 0)
x1 a1 0 s1 0 0 p1 p1 y1 hushqa_hs__slpinv_1

* 2: Y falls
vp2 p2 0 1.8
vs2 s2 0 1.8
va2 a2 0 pwl(0 1.8 0.1n 1.8 0.2666667n 0 10.2666667n 0 10.3n 1.8)
x2 a2 0 s2 0 0 p2 p2 y2 hushqa_hs__slpinv_1

* 3: active with A low, for leakage
vp3 p3 0 1.8
vs3 s3 0 1.8
x3 0 0 s3 0 0 p3 p3 y3 hushqa_hs__slpinv_1

.control
set num_threads=1
tran 1p 20.3n 0 5p
meas tran rise_charge integ i(vp1) from=10.2666667n to=20.3n
meas tran fall_charge integ i(vp2) from=10.2666667n to=20.3n
let rise_energy = -1.8 * rise_charge
let fall_energy = -1.8 * fall_charge
print rise_energy fall_energy
option gmin=1e-20
op
let leakage_gmin_20 = -1.8 * (i(vp3) + i(vs3))
print leakage_gmin_20
quit
.endc
.end
