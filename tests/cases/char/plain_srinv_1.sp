* Plain deck of srinv_1 at tt (1.8 V, 25 C), one instance a figure, each with its own sources.
* Inputs are straight ramps; a slew of 131.72 ps between 20 % and 80 % is a ramp of 219.5333 ps.
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
* tight tolerances, so that this reference is finer than the characteriser
.option reltol=1e-5 chgtol=1e-16

* 1: A rises at 1 ns and falls at 12 ns, with 18.54 fF on Y
vp1 p1 0 1.8
va1 a1 0 pwl(0 0 1n 0 1.2195333n 1.8 12n 1.8 12.2195333n 0)
x1 a1 0 p1 0 0 p1 p1 y1 hushqa_hs__srinv_1
c1 y1 0 18.54f

* 2: deep sleep entered at 1 ns with A high, Y held at half the supply
vp2 p2 0 1.8
vslp2 slp2 0 pwl(0 0 1n 0 1.2195333n 1.8)
vslpb2 slpb2 0 pwl(0 1.8 1n 1.8 1.2195333n 0)
vhold2 y2 0 0.9
x2 p2 slp2 slpb2 0 0 p2 p2 y2 hushqa_hs__srinv_1

* 8: as 2 with A low
vslp8 slp8 0 pwl(0 0 1n 0 1.2195333n 1.8)
vslpb8 slpb8 0 pwl(0 1.8 1n 1.8 1.2195333n 0)
vhold8 y8 0 0.9
x8 0 slp8 slpb8 0 0 p2 p2 y8 hushqa_hs__srinv_1

* 3: deep sleep entered at 1 ns with A high, Y free; only the supplies are on p3
vp3 p3 0 1.8
va3 a3 0 1.8
vslp3 slp3 0 pwl(0 0 1n 0 1.2195333n 1.8)
vslpb3 slpb3 0 pwl(0 1.8 1n 1.8 1.2195333n 0)
x3 a3 slp3 slpb3 0 0 p3 p3 y3 hushqa_hs__srinv_1

* 4 to 7: deep sleep with A low and high, Y driven up and down through 10 ps
vp4 p4 0 1.8
vy4 y4 0 pwl(0 0 1n 0 1.0166667n 1.8)
x4 0 p4 0 0 0 p4 p4 y4 hushqa_hs__srinv_1
vy5 y5 0 pwl(0 1.8 1n 1.8 1.0166667n 0)
x5 0 p4 0 0 0 p4 p4 y5 hushqa_hs__srinv_1
vy6 y6 0 pwl(0 0 1n 0 1.0166667n 1.8)
x6 p4 p4 0 0 0 p4 p4 y6 hushqa_hs__srinv_1
vy7 y7 0 pwl(0 1.8 1n 1.8 1.0166667n 0)
x7 p4 p4 0 0 0 p4 p4 y7 hushqa_hs__srinv_1

.control
set num_threads=1
tran 1p 24n 0 5p
meas tran y_fall_delay trig v(a1) val=0.9 rise=1 targ v(y1) val=0.9 fall=1
meas tran y_fall_slew trig v(y1) val=1.44 fall=1 targ v(y1) val=0.36 fall=1
meas tran y_rise_delay trig v(a1) val=0.9 fall=1 targ v(y1) val=0.9 rise=1
meas tran y_rise_slew trig v(y1) val=0.36 rise=1 targ v(y1) val=1.44 rise=1
meas tran held find i(vhold2) at=0.9n
let half = held / 2
meas tran cut when i(vhold2)=$&half cross=last
meas tran sleep_at when v(slp2)=0.9 rise=1
let disable = cut - sleep_at
meas tran held_low find i(vhold8) at=0.9n
let half_low = held_low / 2
meas tran cut_low when i(vhold8)=$&half_low cross=last
let disable_low = cut_low - sleep_at
meas tran entry_charge integ i(vp3) from=1n to=11.2195333n
let entry_energy = -1.8 * entry_charge
meas tran charge4 integ i(vy4) from=1n to=11.0166667n
meas tran charge5 integ i(vy5) from=1n to=11.0166667n
meas tran charge6 integ i(vy6) from=1n to=11.0166667n
meas tran charge7 integ i(vy7) from=1n to=11.0166667n
let y_cap = (abs(charge4) + abs(charge5) + abs(charge6) + abs(charge7)) / 4 / 1.8
print disable disable_low entry_energy y_cap
quit
.endc
.end
