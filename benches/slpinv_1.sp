slpinv_1 bench: swing and edge balance, shared bench of the swing study
* Input A: linear ramps of 62.5 ps (50 ps from 10 % to 90 % of the supply), starting low from the operating
* point, rising at 1 ns and toggling every 20 ns, six edges in all.
* Load: four slpinv_1 with A on Y, active, outputs open.
* Wiring is the shared bench of the swing study (Swing study of slpinv_1, section Testbench), its default
* and the bench of its size sweep: the cell under test and its loads on one VPWR source, VPB of every cell
* on VPWR, VNB on ground, and one pair of sleep sources, held in the active mode. The study's split bench
* reads the same levels, because every source is ideal.
* Y is read 10 ns after the middle of every input edge. The low is the greatest of the three readings
* after a rising edge and the high the least of the three after a falling edge, as shares of the supply.
* The delays are taken from A to Y at half the supply on the second cycle, away from the operating point.

.param vdd=1.8

vpwr vpwr 0 {vdd}
vslp slp 0 0
vslpb slpb 0 {vdd}
va a 0 pwl(0 0 1n 0 1.0625n {vdd} 21n {vdd} 21.0625n 0 41n 0 41.0625n {vdd} 61n {vdd} 61.0625n 0
+ 81n 0 81.0625n {vdd} 101n {vdd} 101.0625n 0)

* cell pins: A SLP SLPB VGND VNB VPB VPWR Y
xdut a slp slpb 0 0 vpwr vpwr y hushqa_hs__slpinv_1
xload1 y slp slpb 0 0 vpwr vpwr nc1 hushqa_hs__slpinv_1
xload2 y slp slpb 0 0 vpwr vpwr nc2 hushqa_hs__slpinv_1
xload3 y slp slpb 0 0 vpwr vpwr nc3 hushqa_hs__slpinv_1
xload4 y slp slpb 0 0 vpwr vpwr nc4 hushqa_hs__slpinv_1

.control
set num_threads=1
tran 10p 112n 0 50p
meas tran supply find v(vpwr) at=0.5n
let half = 0.5 * supply
meas tran tphl trig v(a) val=$&half rise=2 targ v(y) val=$&half fall=2
meas tran tplh trig v(a) val=$&half fall=2 targ v(y) val=$&half rise=2
meas tran low_1 find v(y) at=11.03125n
meas tran high_1 find v(y) at=31.03125n
meas tran low_2 find v(y) at=51.03125n
meas tran high_2 find v(y) at=71.03125n
meas tran low_3 find v(y) at=91.03125n
meas tran high_3 find v(y) at=111.03125n

let tp_ratio_min = tplh / tphl
let tp_ratio_max = tplh / tphl
let y_low = low_1
if low_2 > y_low
  let y_low = low_2
end
if low_3 > y_low
  let y_low = low_3
end
let y_high = high_1
if high_2 < y_high
  let y_high = high_2
end
if high_3 < y_high
  let y_high = high_3
end
let y_low_frac = y_low / supply
let y_high_frac = y_high / supply
print tp_ratio_min tp_ratio_max y_low_frac y_high_frac
.endc
.end
