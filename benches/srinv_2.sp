srinv_2 bench: edge balance, the four modes, and retention under a charge pulse
* Input A and the sleep pins switch with linear ramps of 62.5 ps (50 ps from 10 % to 90 % of the supply).
* Load: every cell under test drives the A inputs of four srinv_2, kept active, with their outputs open.
* Five cells run side by side in one transient, each entering its mode at 2 ns from the active mode:
*   xedge    active; A rises at 2 ns and falls at 12 ns, delays at half the supply
*   xret1    retain 1 (SLP low, SLPB falls) with Y high
*   xret0    retain 0 (SLPB high, SLP rises) with Y low
*   xsleep1  deep sleep (SLP rises, SLPB falls) with Y high
*   xsleep0  deep sleep with Y low
* Levels are read 10 ns after the middle of the mode edge, as a share of the supply. Then a current pulse
* (50 ps edges, 0.45 ns top, so 0.5 ns at its peak in effect) pulls each Y towards the other rail, and Y
* is read again 20 ns after the pulse ends.
* The pulse moves a floating Y by 30 % of the supply. Its charge is set from the capacitance of the
* floating Y of the two deep-sleep cells, measured as charge over swing in two transients before the one
* that is read: a 5 fC trial, then one correction.
* Deep sleep is judged by the same pulse. A floating Y stays where the pulse left it, so sleep_kept_frac,
* the lesser shift that the two deep-sleep cells keep 20 ns after the pulse, is near 0.3, where a driven
* Y would be pulled back to its rail and read near 0. Y counts as floating when it keeps at least half of
* the shift. Where it does not, no pulse can be sized on it, and the two disturbed rows are not printed,
* so they fail.

.param vdd=1.8
.param pull_down=10u
.param pull_up=10u

vpwr vpwr 0 {vdd}
vload_slp load_slp 0 0
vload_slpb load_slpb 0 {vdd}

* cell pins: A SLP SLPB VGND VNB VPB VPWR Y
va_edge a_edge 0 pwl(0 0 2n 0 2.0625n {vdd} 12n {vdd} 12.0625n 0)
vslp_on slp_on 0 0
vslpb_on slpb_on 0 {vdd}
xedge a_edge slp_on slpb_on 0 0 vpwr vpwr y_edge hushqa_hs__srinv_2
xedge_l1 y_edge load_slp load_slpb 0 0 vpwr vpwr nc_edge1 hushqa_hs__srinv_2
xedge_l2 y_edge load_slp load_slpb 0 0 vpwr vpwr nc_edge2 hushqa_hs__srinv_2
xedge_l3 y_edge load_slp load_slpb 0 0 vpwr vpwr nc_edge3 hushqa_hs__srinv_2
xedge_l4 y_edge load_slp load_slpb 0 0 vpwr vpwr nc_edge4 hushqa_hs__srinv_2

va_low a_low 0 0
va_high a_high 0 {vdd}
vslp_rise slp_rise 0 pwl(0 0 2n 0 2.0625n {vdd})
vslpb_fall slpb_fall 0 pwl(0 {vdd} 2n {vdd} 2.0625n 0)

xret1 a_low slp_on slpb_fall 0 0 vpwr vpwr y_ret1 hushqa_hs__srinv_2
xret1_l1 y_ret1 load_slp load_slpb 0 0 vpwr vpwr nc_ret1_1 hushqa_hs__srinv_2
xret1_l2 y_ret1 load_slp load_slpb 0 0 vpwr vpwr nc_ret1_2 hushqa_hs__srinv_2
xret1_l3 y_ret1 load_slp load_slpb 0 0 vpwr vpwr nc_ret1_3 hushqa_hs__srinv_2
xret1_l4 y_ret1 load_slp load_slpb 0 0 vpwr vpwr nc_ret1_4 hushqa_hs__srinv_2
iret1 y_ret1 0 pulse(0 {pull_down} 12.5n 50p 50p 0.45n 1)

xret0 a_high slp_rise slpb_on 0 0 vpwr vpwr y_ret0 hushqa_hs__srinv_2
xret0_l1 y_ret0 load_slp load_slpb 0 0 vpwr vpwr nc_ret0_1 hushqa_hs__srinv_2
xret0_l2 y_ret0 load_slp load_slpb 0 0 vpwr vpwr nc_ret0_2 hushqa_hs__srinv_2
xret0_l3 y_ret0 load_slp load_slpb 0 0 vpwr vpwr nc_ret0_3 hushqa_hs__srinv_2
xret0_l4 y_ret0 load_slp load_slpb 0 0 vpwr vpwr nc_ret0_4 hushqa_hs__srinv_2
iret0 0 y_ret0 pulse(0 {pull_up} 12.5n 50p 50p 0.45n 1)

xsleep1 a_low slp_rise slpb_fall 0 0 vpwr vpwr y_sleep1 hushqa_hs__srinv_2
xsleep1_l1 y_sleep1 load_slp load_slpb 0 0 vpwr vpwr nc_sleep1_1 hushqa_hs__srinv_2
xsleep1_l2 y_sleep1 load_slp load_slpb 0 0 vpwr vpwr nc_sleep1_2 hushqa_hs__srinv_2
xsleep1_l3 y_sleep1 load_slp load_slpb 0 0 vpwr vpwr nc_sleep1_3 hushqa_hs__srinv_2
xsleep1_l4 y_sleep1 load_slp load_slpb 0 0 vpwr vpwr nc_sleep1_4 hushqa_hs__srinv_2
isleep1 y_sleep1 0 pulse(0 {pull_down} 12.5n 50p 50p 0.45n 1)

xsleep0 a_high slp_rise slpb_fall 0 0 vpwr vpwr y_sleep0 hushqa_hs__srinv_2
xsleep0_l1 y_sleep0 load_slp load_slpb 0 0 vpwr vpwr nc_sleep0_1 hushqa_hs__srinv_2
xsleep0_l2 y_sleep0 load_slp load_slpb 0 0 vpwr vpwr nc_sleep0_2 hushqa_hs__srinv_2
xsleep0_l3 y_sleep0 load_slp load_slpb 0 0 vpwr vpwr nc_sleep0_3 hushqa_hs__srinv_2
xsleep0_l4 y_sleep0 load_slp load_slpb 0 0 vpwr vpwr nc_sleep0_4 hushqa_hs__srinv_2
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
tran 5p 34n 0 20p
meas tran supply find v(vpwr) at=1n
let half = 0.5 * supply
meas tran tphl trig v(a_edge) val=$&half rise=1 targ v(y_edge) val=$&half fall=1
meas tran tplh trig v(a_edge) val=$&half fall=1 targ v(y_edge) val=$&half rise=1
meas tran active_low find v(y_edge) at=11.9n
meas tran active_high find v(y_edge) at=22n
meas tran ret1_level find v(y_ret1) at=12.03125n
meas tran ret1_dip min v(y_ret1) from=12.5n to=13.15n
meas tran ret1_after find v(y_ret1) at=33.05n
meas tran ret0_level find v(y_ret0) at=12.03125n
meas tran ret0_dip max v(y_ret0) from=12.5n to=13.15n
meas tran ret0_after find v(y_ret0) at=33.05n
meas tran sleep1_level find v(y_sleep1) at=12.03125n
meas tran sleep1_peak min v(y_sleep1) from=12.5n to=13.15n
meas tran sleep1_after find v(y_sleep1) at=33.05n
meas tran sleep0_level find v(y_sleep0) at=12.03125n
meas tran sleep0_peak max v(y_sleep0) from=12.5n to=13.15n
meas tran sleep0_after find v(y_sleep0) at=33.05n

let tp_ratio_min = tplh / tphl
let tp_ratio_max = tplh / tphl
let active_low_frac = active_low / supply
let active_high_frac = active_high / supply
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
print tp_ratio_min tp_ratio_max active_low_frac active_high_frac retain1_high_frac retain0_low_frac
print sleep_pulse_high_frac sleep_pulse_low_frac sleep_kept_high_frac sleep_kept_low_frac sleep_kept_frac
print pulse_down_fc pulse_up_fc

* The disturbed rows are printed only when the pulse moved both deep-sleep outputs by 0.27 to 0.33 of the
* supply and both kept at least half of that 20 ns later. An output that is driven in deep sleep, or a
* sizing that went wrong, leaves them unmeasured.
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
