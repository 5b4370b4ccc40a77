srxnor2_1 bench: edge balance, input skew, the four modes, and retention under a charge pulse
* Inputs and the sleep pins switch with linear ramps of 62.5 ps (50 ps from 10 % to 90 % of the supply).
* Load: every cell under test drives the A inputs of four srxnor2_1, kept active with B low, outputs open.
* Six cells run side by side in one transient, each from the active mode:
*   xa       active; A rises at 2 ns and falls at 12 ns with B low, B rises at 17 ns, and A rises at 22 ns
*            and falls at 32 ns with B high
*   xb       the same with A and B exchanged
*   xret1    retain 1 (SLP low, SLPB falls at 2 ns) with A and B low, so Y high
*   xret0    retain 0 (SLPB high, SLP rises at 2 ns) with A high and B low, so Y low
*   xsleep1  deep sleep (SLP rises, SLPB falls) with Y high
*   xsleep0  deep sleep with Y low
* Delays are taken at half the supply. tpLH/tpHL is formed for each input at each level of the other, and
* input_skew_pct is the greatest spread between the A and the B delay of the same output edge at the same
* level of the other input, over the smaller of the two.
* Levels are read 10 ns after the middle of the mode edge, as a share of the supply. Then a current pulse
* (50 ps edges, 0.45 ns top, so 0.5 ns at its peak in effect) pulls Y of the retention and deep-sleep cells
* towards the other rail, and Y is read again 20 ns after the pulse ends. The pulse is sized, as in the
* srinv_1 bench, to move a floating Y by 30 % of the supply: a 5 fC trial on the deep-sleep cells, then one
* correction. The disturbed rows are printed only when both deep-sleep outputs float.

.param vdd=1.8
.param pull_down=10u
.param pull_up=10u

vpwr vpwr 0 {vdd}
vload_slp load_slp 0 0
vload_slpb load_slpb 0 {vdd}
vload_b load_b 0 0

* cell pins: A B SLP SLPB VGND VNB VPB VPWR Y
vedge edge 0 pwl(0 0 2n 0 2.0625n {vdd} 12n {vdd} 12.0625n 0 22n 0 22.0625n {vdd} 32n {vdd} 32.0625n 0)
vside side 0 pwl(0 0 17n 0 17.0625n {vdd})
vlow low 0 0
vhigh high 0 {vdd}
vslp_on slp_on 0 0
vslpb_on slpb_on 0 {vdd}
vslp_rise slp_rise 0 pwl(0 0 2n 0 2.0625n {vdd})
vslpb_fall slpb_fall 0 pwl(0 {vdd} 2n {vdd} 2.0625n 0)

xa edge side slp_on slpb_on 0 0 vpwr vpwr y_a hushqa_hs__srxnor2_1
xa_l1 y_a load_b load_slp load_slpb 0 0 vpwr vpwr nc_a_1 hushqa_hs__srxnor2_1
xa_l2 y_a load_b load_slp load_slpb 0 0 vpwr vpwr nc_a_2 hushqa_hs__srxnor2_1
xa_l3 y_a load_b load_slp load_slpb 0 0 vpwr vpwr nc_a_3 hushqa_hs__srxnor2_1
xa_l4 y_a load_b load_slp load_slpb 0 0 vpwr vpwr nc_a_4 hushqa_hs__srxnor2_1

xb side edge slp_on slpb_on 0 0 vpwr vpwr y_b hushqa_hs__srxnor2_1
xb_l1 y_b load_b load_slp load_slpb 0 0 vpwr vpwr nc_b_1 hushqa_hs__srxnor2_1
xb_l2 y_b load_b load_slp load_slpb 0 0 vpwr vpwr nc_b_2 hushqa_hs__srxnor2_1
xb_l3 y_b load_b load_slp load_slpb 0 0 vpwr vpwr nc_b_3 hushqa_hs__srxnor2_1
xb_l4 y_b load_b load_slp load_slpb 0 0 vpwr vpwr nc_b_4 hushqa_hs__srxnor2_1

xret1 low low slp_on slpb_fall 0 0 vpwr vpwr y_ret1 hushqa_hs__srxnor2_1
xret1_l1 y_ret1 load_b load_slp load_slpb 0 0 vpwr vpwr nc_ret1_1 hushqa_hs__srxnor2_1
xret1_l2 y_ret1 load_b load_slp load_slpb 0 0 vpwr vpwr nc_ret1_2 hushqa_hs__srxnor2_1
xret1_l3 y_ret1 load_b load_slp load_slpb 0 0 vpwr vpwr nc_ret1_3 hushqa_hs__srxnor2_1
xret1_l4 y_ret1 load_b load_slp load_slpb 0 0 vpwr vpwr nc_ret1_4 hushqa_hs__srxnor2_1
iret1 y_ret1 0 pulse(0 {pull_down} 12.5n 50p 50p 0.45n 1)

xret0 high low slp_rise slpb_on 0 0 vpwr vpwr y_ret0 hushqa_hs__srxnor2_1
xret0_l1 y_ret0 load_b load_slp load_slpb 0 0 vpwr vpwr nc_ret0_1 hushqa_hs__srxnor2_1
xret0_l2 y_ret0 load_b load_slp load_slpb 0 0 vpwr vpwr nc_ret0_2 hushqa_hs__srxnor2_1
xret0_l3 y_ret0 load_b load_slp load_slpb 0 0 vpwr vpwr nc_ret0_3 hushqa_hs__srxnor2_1
xret0_l4 y_ret0 load_b load_slp load_slpb 0 0 vpwr vpwr nc_ret0_4 hushqa_hs__srxnor2_1
iret0 0 y_ret0 pulse(0 {pull_up} 12.5n 50p 50p 0.45n 1)

xsleep1 low low slp_rise slpb_fall 0 0 vpwr vpwr y_sleep1 hushqa_hs__srxnor2_1
xsleep1_l1 y_sleep1 load_b load_slp load_slpb 0 0 vpwr vpwr nc_sleep1_1 hushqa_hs__srxnor2_1
xsleep1_l2 y_sleep1 load_b load_slp load_slpb 0 0 vpwr vpwr nc_sleep1_2 hushqa_hs__srxnor2_1
xsleep1_l3 y_sleep1 load_b load_slp load_slpb 0 0 vpwr vpwr nc_sleep1_3 hushqa_hs__srxnor2_1
xsleep1_l4 y_sleep1 load_b load_slp load_slpb 0 0 vpwr vpwr nc_sleep1_4 hushqa_hs__srxnor2_1
isleep1 y_sleep1 0 pulse(0 {pull_down} 12.5n 50p 50p 0.45n 1)

xsleep0 high low slp_rise slpb_fall 0 0 vpwr vpwr y_sleep0 hushqa_hs__srxnor2_1
xsleep0_l1 y_sleep0 load_b load_slp load_slpb 0 0 vpwr vpwr nc_sleep0_1 hushqa_hs__srxnor2_1
xsleep0_l2 y_sleep0 load_b load_slp load_slpb 0 0 vpwr vpwr nc_sleep0_2 hushqa_hs__srxnor2_1
xsleep0_l3 y_sleep0 load_b load_slp load_slpb 0 0 vpwr vpwr nc_sleep0_3 hushqa_hs__srxnor2_1
xsleep0_l4 y_sleep0 load_b load_slp load_slpb 0 0 vpwr vpwr nc_sleep0_4 hushqa_hs__srxnor2_1
isleep0 0 y_sleep0 pulse(0 {pull_up} 12.5n 50p 50p 0.45n 1)

.control
set num_threads=1

* Pulse sizing on the two floating outputs. Vectors belong to the plot of their transient, so the
* currents are carried from one transient to the next in variables.
let charge = 5f
tran 5p 14n 0 20p
meas tran cal_supply find v(vpwr) at=1n
meas tran cal_high_before find v(y_sleep1) at=12.03125n
meas tran cal_high_peak min v(y_sleep1) from=12.5n to=13.15n
meas tran cal_low_before find v(y_sleep0) at=12.03125n
meas tran cal_low_peak max v(y_sleep0) from=12.5n to=13.15n
let down = charge / abs(cal_high_before - cal_high_peak) * 0.3 * cal_supply / 0.5n
let up = charge / abs(cal_low_peak - cal_low_before) * 0.3 * cal_supply / 0.5n
set down = $&down
set up = $&up
alterparam pull_down = $down
alterparam pull_up = $up
reset

tran 5p 14n 0 20p
meas tran fix_supply find v(vpwr) at=1n
meas tran fix_high_before find v(y_sleep1) at=12.03125n
meas tran fix_high_peak min v(y_sleep1) from=12.5n to=13.15n
meas tran fix_low_before find v(y_sleep0) at=12.03125n
meas tran fix_low_peak max v(y_sleep0) from=12.5n to=13.15n
let down = $down * 0.3 * fix_supply / abs(fix_high_before - fix_high_peak)
let up = $up * 0.3 * fix_supply / abs(fix_low_peak - fix_low_before)
set down = $&down
set up = $&up
alterparam pull_down = $down
alterparam pull_up = $up
reset

* readings
tran 5p 42n 0 20p
meas tran supply find v(vpwr) at=1n
let half = 0.5 * supply
meas tran a0_hl trig v(edge) val=$&half rise=1 targ v(y_a) val=$&half fall=1
meas tran a0_lh trig v(edge) val=$&half fall=1 targ v(y_a) val=$&half rise=1
meas tran a1_lh trig v(edge) val=$&half rise=2 targ v(y_a) val=$&half rise=2
meas tran a1_hl trig v(edge) val=$&half fall=2 targ v(y_a) val=$&half fall=3
meas tran b0_hl trig v(edge) val=$&half rise=1 targ v(y_b) val=$&half fall=1
meas tran b0_lh trig v(edge) val=$&half fall=1 targ v(y_b) val=$&half rise=1
meas tran b1_lh trig v(edge) val=$&half rise=2 targ v(y_b) val=$&half rise=2
meas tran b1_hl trig v(edge) val=$&half fall=2 targ v(y_b) val=$&half fall=3
meas tran ret1_level find v(y_ret1) at=12.03125n
meas tran ret1_after find v(y_ret1) at=33.05n
meas tran ret0_level find v(y_ret0) at=12.03125n
meas tran ret0_after find v(y_ret0) at=33.05n
meas tran sleep1_level find v(y_sleep1) at=12.03125n
meas tran sleep1_peak min v(y_sleep1) from=12.5n to=13.15n
meas tran sleep1_after find v(y_sleep1) at=33.05n
meas tran sleep0_level find v(y_sleep0) at=12.03125n
meas tran sleep0_peak max v(y_sleep0) from=12.5n to=13.15n
meas tran sleep0_after find v(y_sleep0) at=33.05n

* edge balance of each input at each level of the other
let ratio_a0 = a0_lh / a0_hl
let ratio_a1 = a1_lh / a1_hl
let ratio_b0 = b0_lh / b0_hl
let ratio_b1 = b1_lh / b1_hl
let tp_ratio_min = ratio_a0
let tp_ratio_max = ratio_a0
foreach name ratio_a1 ratio_b0 ratio_b1
  if $name < tp_ratio_min
    let tp_ratio_min = $name
  end
  if $name > tp_ratio_max
    let tp_ratio_max = $name
  end
end

* spread of A against B for the same output edge and side level
let input_skew_pct = 0
foreach edge 0_lh 0_hl 1_lh 1_hl
  let slower = a$edge
  let faster = b$edge
  if b$edge > a$edge
    let slower = b$edge
    let faster = a$edge
  end
  let spread = 100 * (slower - faster) / faster
  if spread > input_skew_pct
    let input_skew_pct = spread
  end
end

let retain1_high_frac = ret1_level / supply
let retain0_low_frac = ret0_level / supply
let retain1_disturbed_high_frac = ret1_after / supply
let retain0_disturbed_low_frac = ret0_after / supply
let sleep_pulse_high_frac = (sleep1_level - sleep1_peak) / supply
let sleep_pulse_low_frac = (sleep0_peak - sleep0_level) / supply
let sleep_kept_high_frac = (sleep1_level - sleep1_after) / supply
let sleep_kept_low_frac = (sleep0_after - sleep0_level) / supply
let sleep_kept_frac = sleep_kept_high_frac
if sleep_kept_low_frac < sleep_kept_frac
  let sleep_kept_frac = sleep_kept_low_frac
end
let pulse_down_fc = $down * 0.5n / 1f
let pulse_up_fc = $up * 0.5n / 1f
print tp_ratio_min tp_ratio_max input_skew_pct retain1_high_frac retain0_low_frac
print ratio_a0 ratio_a1 ratio_b0 ratio_b1
print sleep_pulse_high_frac sleep_pulse_low_frac sleep_kept_high_frac sleep_kept_low_frac sleep_kept_frac
print pulse_down_fc pulse_up_fc

* The disturbed rows are printed only when the pulse moved both deep-sleep outputs by 0.27 to 0.33 of the
* supply and both kept at least half of that 20 ns later.
let sized = 1
if sleep_kept_frac < 0.15
  let sized = 0
end
if sleep_pulse_high_frac < 0.27
  let sized = 0
end
if sleep_pulse_high_frac > 0.33
  let sized = 0
end
if sleep_pulse_low_frac < 0.27
  let sized = 0
end
if sleep_pulse_low_frac > 0.33
  let sized = 0
end
if sized > 0.5
  print retain1_disturbed_high_frac retain0_disturbed_low_frac
else
  echo "disturbed rows withheld: the deep-sleep outputs did not float, or the pulse did not move them by 0.3 of the supply"
end
.endc
.end
