hushqa_hs leakage session (written by python3 -m hushqa.leakage write)
* Leakage of every cell in each of its modes, beside sky130_fd_sc_hs__inv_1 and xor2_1 in the active
* mode. Each instance holds one mode and one input vector, with its own VPWR and VPB source and Y open.
* An operating point gives the settled state, which a transient of 1 us does not reach after a mode
* change. Y starts from its active level (.nodeset), as if the mode had been entered from active.
* Leakage is the current drawn from VPWR and VPB. The inputs come from two shared sources, low and high.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/build/kitref/sky130_fd_sc_hs__inv_1.spice
.include $ROOT/build/kitref/sky130_fd_sc_hs__xor2_1.spice

vlow low 0 0
vhigh high 0 {vdd}

* hushqa_hs__slpinv_1 (A SLP SLPB VGND VNB VPB VPWR Y)
vslpinv_1_active_a0 slpinv_1_active_a0 0 {vdd}
xslpinv_1_active_a0 low low high 0 0 slpinv_1_active_a0 slpinv_1_active_a0 y_slpinv_1_active_a0 hushqa_hs__slpinv_1
.nodeset v(y_slpinv_1_active_a0)={vdd}
vslpinv_1_active_a1 slpinv_1_active_a1 0 {vdd}
xslpinv_1_active_a1 high low high 0 0 slpinv_1_active_a1 slpinv_1_active_a1 y_slpinv_1_active_a1 hushqa_hs__slpinv_1
.nodeset v(y_slpinv_1_active_a1)=0
vslpinv_1_sleep_a0 slpinv_1_sleep_a0 0 {vdd}
xslpinv_1_sleep_a0 low high low 0 0 slpinv_1_sleep_a0 slpinv_1_sleep_a0 y_slpinv_1_sleep_a0 hushqa_hs__slpinv_1
.nodeset v(y_slpinv_1_sleep_a0)={vdd}
vslpinv_1_sleep_a1 slpinv_1_sleep_a1 0 {vdd}
xslpinv_1_sleep_a1 high high low 0 0 slpinv_1_sleep_a1 slpinv_1_sleep_a1 y_slpinv_1_sleep_a1 hushqa_hs__slpinv_1
.nodeset v(y_slpinv_1_sleep_a1)=0

* hushqa_hs__srinv_1 (A SLP SLPB VGND VNB VPB VPWR Y)
vsrinv_1_active_a0 srinv_1_active_a0 0 {vdd}
xsrinv_1_active_a0 low low high 0 0 srinv_1_active_a0 srinv_1_active_a0 y_srinv_1_active_a0 hushqa_hs__srinv_1
.nodeset v(y_srinv_1_active_a0)={vdd}
vsrinv_1_active_a1 srinv_1_active_a1 0 {vdd}
xsrinv_1_active_a1 high low high 0 0 srinv_1_active_a1 srinv_1_active_a1 y_srinv_1_active_a1 hushqa_hs__srinv_1
.nodeset v(y_srinv_1_active_a1)=0
vsrinv_1_sleep_a0 srinv_1_sleep_a0 0 {vdd}
xsrinv_1_sleep_a0 low high low 0 0 srinv_1_sleep_a0 srinv_1_sleep_a0 y_srinv_1_sleep_a0 hushqa_hs__srinv_1
.nodeset v(y_srinv_1_sleep_a0)={vdd}
vsrinv_1_sleep_a1 srinv_1_sleep_a1 0 {vdd}
xsrinv_1_sleep_a1 high high low 0 0 srinv_1_sleep_a1 srinv_1_sleep_a1 y_srinv_1_sleep_a1 hushqa_hs__srinv_1
.nodeset v(y_srinv_1_sleep_a1)=0
vsrinv_1_retain1_a0 srinv_1_retain1_a0 0 {vdd}
xsrinv_1_retain1_a0 low low low 0 0 srinv_1_retain1_a0 srinv_1_retain1_a0 y_srinv_1_retain1_a0 hushqa_hs__srinv_1
.nodeset v(y_srinv_1_retain1_a0)={vdd}
vsrinv_1_retain0_a1 srinv_1_retain0_a1 0 {vdd}
xsrinv_1_retain0_a1 high high high 0 0 srinv_1_retain0_a1 srinv_1_retain0_a1 y_srinv_1_retain0_a1 hushqa_hs__srinv_1
.nodeset v(y_srinv_1_retain0_a1)=0

* hushqa_hs__srinv_2 (A SLP SLPB VGND VNB VPB VPWR Y)
vsrinv_2_active_a0 srinv_2_active_a0 0 {vdd}
xsrinv_2_active_a0 low low high 0 0 srinv_2_active_a0 srinv_2_active_a0 y_srinv_2_active_a0 hushqa_hs__srinv_2
.nodeset v(y_srinv_2_active_a0)={vdd}
vsrinv_2_active_a1 srinv_2_active_a1 0 {vdd}
xsrinv_2_active_a1 high low high 0 0 srinv_2_active_a1 srinv_2_active_a1 y_srinv_2_active_a1 hushqa_hs__srinv_2
.nodeset v(y_srinv_2_active_a1)=0
vsrinv_2_sleep_a0 srinv_2_sleep_a0 0 {vdd}
xsrinv_2_sleep_a0 low high low 0 0 srinv_2_sleep_a0 srinv_2_sleep_a0 y_srinv_2_sleep_a0 hushqa_hs__srinv_2
.nodeset v(y_srinv_2_sleep_a0)={vdd}
vsrinv_2_sleep_a1 srinv_2_sleep_a1 0 {vdd}
xsrinv_2_sleep_a1 high high low 0 0 srinv_2_sleep_a1 srinv_2_sleep_a1 y_srinv_2_sleep_a1 hushqa_hs__srinv_2
.nodeset v(y_srinv_2_sleep_a1)=0
vsrinv_2_retain1_a0 srinv_2_retain1_a0 0 {vdd}
xsrinv_2_retain1_a0 low low low 0 0 srinv_2_retain1_a0 srinv_2_retain1_a0 y_srinv_2_retain1_a0 hushqa_hs__srinv_2
.nodeset v(y_srinv_2_retain1_a0)={vdd}
vsrinv_2_retain0_a1 srinv_2_retain0_a1 0 {vdd}
xsrinv_2_retain0_a1 high high high 0 0 srinv_2_retain0_a1 srinv_2_retain0_a1 y_srinv_2_retain0_a1 hushqa_hs__srinv_2
.nodeset v(y_srinv_2_retain0_a1)=0

* hushqa_hs__srxor2_1 (A B SLP SLPB VGND VNB VPB VPWR Y)
vsrxor2_1_active_a0b0 srxor2_1_active_a0b0 0 {vdd}
xsrxor2_1_active_a0b0 low low low high 0 0 srxor2_1_active_a0b0 srxor2_1_active_a0b0 y_srxor2_1_active_a0b0 hushqa_hs__srxor2_1
.nodeset v(y_srxor2_1_active_a0b0)=0
vsrxor2_1_active_a0b1 srxor2_1_active_a0b1 0 {vdd}
xsrxor2_1_active_a0b1 low high low high 0 0 srxor2_1_active_a0b1 srxor2_1_active_a0b1 y_srxor2_1_active_a0b1 hushqa_hs__srxor2_1
.nodeset v(y_srxor2_1_active_a0b1)={vdd}
vsrxor2_1_active_a1b0 srxor2_1_active_a1b0 0 {vdd}
xsrxor2_1_active_a1b0 high low low high 0 0 srxor2_1_active_a1b0 srxor2_1_active_a1b0 y_srxor2_1_active_a1b0 hushqa_hs__srxor2_1
.nodeset v(y_srxor2_1_active_a1b0)={vdd}
vsrxor2_1_active_a1b1 srxor2_1_active_a1b1 0 {vdd}
xsrxor2_1_active_a1b1 high high low high 0 0 srxor2_1_active_a1b1 srxor2_1_active_a1b1 y_srxor2_1_active_a1b1 hushqa_hs__srxor2_1
.nodeset v(y_srxor2_1_active_a1b1)=0
vsrxor2_1_sleep_a0b0 srxor2_1_sleep_a0b0 0 {vdd}
xsrxor2_1_sleep_a0b0 low low high low 0 0 srxor2_1_sleep_a0b0 srxor2_1_sleep_a0b0 y_srxor2_1_sleep_a0b0 hushqa_hs__srxor2_1
.nodeset v(y_srxor2_1_sleep_a0b0)=0
vsrxor2_1_sleep_a0b1 srxor2_1_sleep_a0b1 0 {vdd}
xsrxor2_1_sleep_a0b1 low high high low 0 0 srxor2_1_sleep_a0b1 srxor2_1_sleep_a0b1 y_srxor2_1_sleep_a0b1 hushqa_hs__srxor2_1
.nodeset v(y_srxor2_1_sleep_a0b1)={vdd}
vsrxor2_1_sleep_a1b0 srxor2_1_sleep_a1b0 0 {vdd}
xsrxor2_1_sleep_a1b0 high low high low 0 0 srxor2_1_sleep_a1b0 srxor2_1_sleep_a1b0 y_srxor2_1_sleep_a1b0 hushqa_hs__srxor2_1
.nodeset v(y_srxor2_1_sleep_a1b0)={vdd}
vsrxor2_1_sleep_a1b1 srxor2_1_sleep_a1b1 0 {vdd}
xsrxor2_1_sleep_a1b1 high high high low 0 0 srxor2_1_sleep_a1b1 srxor2_1_sleep_a1b1 y_srxor2_1_sleep_a1b1 hushqa_hs__srxor2_1
.nodeset v(y_srxor2_1_sleep_a1b1)=0
vsrxor2_1_retain1_a0b1 srxor2_1_retain1_a0b1 0 {vdd}
xsrxor2_1_retain1_a0b1 low high low low 0 0 srxor2_1_retain1_a0b1 srxor2_1_retain1_a0b1 y_srxor2_1_retain1_a0b1 hushqa_hs__srxor2_1
.nodeset v(y_srxor2_1_retain1_a0b1)={vdd}
vsrxor2_1_retain1_a1b0 srxor2_1_retain1_a1b0 0 {vdd}
xsrxor2_1_retain1_a1b0 high low low low 0 0 srxor2_1_retain1_a1b0 srxor2_1_retain1_a1b0 y_srxor2_1_retain1_a1b0 hushqa_hs__srxor2_1
.nodeset v(y_srxor2_1_retain1_a1b0)={vdd}
vsrxor2_1_retain0_a0b0 srxor2_1_retain0_a0b0 0 {vdd}
xsrxor2_1_retain0_a0b0 low low high high 0 0 srxor2_1_retain0_a0b0 srxor2_1_retain0_a0b0 y_srxor2_1_retain0_a0b0 hushqa_hs__srxor2_1
.nodeset v(y_srxor2_1_retain0_a0b0)=0
vsrxor2_1_retain0_a1b1 srxor2_1_retain0_a1b1 0 {vdd}
xsrxor2_1_retain0_a1b1 high high high high 0 0 srxor2_1_retain0_a1b1 srxor2_1_retain0_a1b1 y_srxor2_1_retain0_a1b1 hushqa_hs__srxor2_1
.nodeset v(y_srxor2_1_retain0_a1b1)=0

* hushqa_hs__srxnor2_1 (A B SLP SLPB VGND VNB VPB VPWR Y)
vsrxnor2_1_active_a0b0 srxnor2_1_active_a0b0 0 {vdd}
xsrxnor2_1_active_a0b0 low low low high 0 0 srxnor2_1_active_a0b0 srxnor2_1_active_a0b0 y_srxnor2_1_active_a0b0 hushqa_hs__srxnor2_1
.nodeset v(y_srxnor2_1_active_a0b0)={vdd}
vsrxnor2_1_active_a0b1 srxnor2_1_active_a0b1 0 {vdd}
xsrxnor2_1_active_a0b1 low high low high 0 0 srxnor2_1_active_a0b1 srxnor2_1_active_a0b1 y_srxnor2_1_active_a0b1 hushqa_hs__srxnor2_1
.nodeset v(y_srxnor2_1_active_a0b1)=0
vsrxnor2_1_active_a1b0 srxnor2_1_active_a1b0 0 {vdd}
xsrxnor2_1_active_a1b0 high low low high 0 0 srxnor2_1_active_a1b0 srxnor2_1_active_a1b0 y_srxnor2_1_active_a1b0 hushqa_hs__srxnor2_1
.nodeset v(y_srxnor2_1_active_a1b0)=0
vsrxnor2_1_active_a1b1 srxnor2_1_active_a1b1 0 {vdd}
xsrxnor2_1_active_a1b1 high high low high 0 0 srxnor2_1_active_a1b1 srxnor2_1_active_a1b1 y_srxnor2_1_active_a1b1 hushqa_hs__srxnor2_1
.nodeset v(y_srxnor2_1_active_a1b1)={vdd}
vsrxnor2_1_sleep_a0b0 srxnor2_1_sleep_a0b0 0 {vdd}
xsrxnor2_1_sleep_a0b0 low low high low 0 0 srxnor2_1_sleep_a0b0 srxnor2_1_sleep_a0b0 y_srxnor2_1_sleep_a0b0 hushqa_hs__srxnor2_1
.nodeset v(y_srxnor2_1_sleep_a0b0)={vdd}
vsrxnor2_1_sleep_a0b1 srxnor2_1_sleep_a0b1 0 {vdd}
xsrxnor2_1_sleep_a0b1 low high high low 0 0 srxnor2_1_sleep_a0b1 srxnor2_1_sleep_a0b1 y_srxnor2_1_sleep_a0b1 hushqa_hs__srxnor2_1
.nodeset v(y_srxnor2_1_sleep_a0b1)=0
vsrxnor2_1_sleep_a1b0 srxnor2_1_sleep_a1b0 0 {vdd}
xsrxnor2_1_sleep_a1b0 high low high low 0 0 srxnor2_1_sleep_a1b0 srxnor2_1_sleep_a1b0 y_srxnor2_1_sleep_a1b0 hushqa_hs__srxnor2_1
.nodeset v(y_srxnor2_1_sleep_a1b0)=0
vsrxnor2_1_sleep_a1b1 srxnor2_1_sleep_a1b1 0 {vdd}
xsrxnor2_1_sleep_a1b1 high high high low 0 0 srxnor2_1_sleep_a1b1 srxnor2_1_sleep_a1b1 y_srxnor2_1_sleep_a1b1 hushqa_hs__srxnor2_1
.nodeset v(y_srxnor2_1_sleep_a1b1)={vdd}
vsrxnor2_1_retain1_a0b0 srxnor2_1_retain1_a0b0 0 {vdd}
xsrxnor2_1_retain1_a0b0 low low low low 0 0 srxnor2_1_retain1_a0b0 srxnor2_1_retain1_a0b0 y_srxnor2_1_retain1_a0b0 hushqa_hs__srxnor2_1
.nodeset v(y_srxnor2_1_retain1_a0b0)={vdd}
vsrxnor2_1_retain1_a1b1 srxnor2_1_retain1_a1b1 0 {vdd}
xsrxnor2_1_retain1_a1b1 high high low low 0 0 srxnor2_1_retain1_a1b1 srxnor2_1_retain1_a1b1 y_srxnor2_1_retain1_a1b1 hushqa_hs__srxnor2_1
.nodeset v(y_srxnor2_1_retain1_a1b1)={vdd}
vsrxnor2_1_retain0_a0b1 srxnor2_1_retain0_a0b1 0 {vdd}
xsrxnor2_1_retain0_a0b1 low high high high 0 0 srxnor2_1_retain0_a0b1 srxnor2_1_retain0_a0b1 y_srxnor2_1_retain0_a0b1 hushqa_hs__srxnor2_1
.nodeset v(y_srxnor2_1_retain0_a0b1)=0
vsrxnor2_1_retain0_a1b0 srxnor2_1_retain0_a1b0 0 {vdd}
xsrxnor2_1_retain0_a1b0 high low high high 0 0 srxnor2_1_retain0_a1b0 srxnor2_1_retain0_a1b0 y_srxnor2_1_retain0_a1b0 hushqa_hs__srxnor2_1
.nodeset v(y_srxnor2_1_retain0_a1b0)=0

* sky130_fd_sc_hs__inv_1 (VNB VPB VPWR VGND Y A)
vhs_inv_1_a0 hs_inv_1_a0 0 {vdd}
xhs_inv_1_a0 0 hs_inv_1_a0 hs_inv_1_a0 0 y_hs_inv_1_a0 low sky130_fd_sc_hs__inv_1
.nodeset v(y_hs_inv_1_a0)={vdd}
vhs_inv_1_a1 hs_inv_1_a1 0 {vdd}
xhs_inv_1_a1 0 hs_inv_1_a1 hs_inv_1_a1 0 y_hs_inv_1_a1 high sky130_fd_sc_hs__inv_1
.nodeset v(y_hs_inv_1_a1)=0

* sky130_fd_sc_hs__xor2_1 (VNB VPB VPWR VGND A B X)
vhs_xor2_1_a0b0 hs_xor2_1_a0b0 0 {vdd}
xhs_xor2_1_a0b0 0 hs_xor2_1_a0b0 hs_xor2_1_a0b0 0 low low y_hs_xor2_1_a0b0 sky130_fd_sc_hs__xor2_1
.nodeset v(y_hs_xor2_1_a0b0)=0
vhs_xor2_1_a0b1 hs_xor2_1_a0b1 0 {vdd}
xhs_xor2_1_a0b1 0 hs_xor2_1_a0b1 hs_xor2_1_a0b1 0 low high y_hs_xor2_1_a0b1 sky130_fd_sc_hs__xor2_1
.nodeset v(y_hs_xor2_1_a0b1)={vdd}
vhs_xor2_1_a1b0 hs_xor2_1_a1b0 0 {vdd}
xhs_xor2_1_a1b0 0 hs_xor2_1_a1b0 hs_xor2_1_a1b0 0 high low y_hs_xor2_1_a1b0 sky130_fd_sc_hs__xor2_1
.nodeset v(y_hs_xor2_1_a1b0)={vdd}
vhs_xor2_1_a1b1 hs_xor2_1_a1b1 0 {vdd}
xhs_xor2_1_a1b1 0 hs_xor2_1_a1b1 hs_xor2_1_a1b1 0 high high y_hs_xor2_1_a1b1 sky130_fd_sc_hs__xor2_1
.nodeset v(y_hs_xor2_1_a1b1)=0

.control
set num_threads=1
option itl1=500
option gmin=1e-18
op
let g18_slpinv_1_active_a0 = -i(vslpinv_1_active_a0)
echo reading g18_slpinv_1_active_a0 $&g18_slpinv_1_active_a0
let g18_slpinv_1_active_a1 = -i(vslpinv_1_active_a1)
echo reading g18_slpinv_1_active_a1 $&g18_slpinv_1_active_a1
let g18_slpinv_1_sleep_a0 = -i(vslpinv_1_sleep_a0)
echo reading g18_slpinv_1_sleep_a0 $&g18_slpinv_1_sleep_a0
let g18_slpinv_1_sleep_a1 = -i(vslpinv_1_sleep_a1)
echo reading g18_slpinv_1_sleep_a1 $&g18_slpinv_1_sleep_a1
let g18_srinv_1_active_a0 = -i(vsrinv_1_active_a0)
echo reading g18_srinv_1_active_a0 $&g18_srinv_1_active_a0
let g18_srinv_1_active_a1 = -i(vsrinv_1_active_a1)
echo reading g18_srinv_1_active_a1 $&g18_srinv_1_active_a1
let g18_srinv_1_sleep_a0 = -i(vsrinv_1_sleep_a0)
echo reading g18_srinv_1_sleep_a0 $&g18_srinv_1_sleep_a0
let g18_srinv_1_sleep_a1 = -i(vsrinv_1_sleep_a1)
echo reading g18_srinv_1_sleep_a1 $&g18_srinv_1_sleep_a1
let g18_srinv_1_retain1_a0 = -i(vsrinv_1_retain1_a0)
echo reading g18_srinv_1_retain1_a0 $&g18_srinv_1_retain1_a0
let g18_srinv_1_retain0_a1 = -i(vsrinv_1_retain0_a1)
echo reading g18_srinv_1_retain0_a1 $&g18_srinv_1_retain0_a1
let g18_srinv_2_active_a0 = -i(vsrinv_2_active_a0)
echo reading g18_srinv_2_active_a0 $&g18_srinv_2_active_a0
let g18_srinv_2_active_a1 = -i(vsrinv_2_active_a1)
echo reading g18_srinv_2_active_a1 $&g18_srinv_2_active_a1
let g18_srinv_2_sleep_a0 = -i(vsrinv_2_sleep_a0)
echo reading g18_srinv_2_sleep_a0 $&g18_srinv_2_sleep_a0
let g18_srinv_2_sleep_a1 = -i(vsrinv_2_sleep_a1)
echo reading g18_srinv_2_sleep_a1 $&g18_srinv_2_sleep_a1
let g18_srinv_2_retain1_a0 = -i(vsrinv_2_retain1_a0)
echo reading g18_srinv_2_retain1_a0 $&g18_srinv_2_retain1_a0
let g18_srinv_2_retain0_a1 = -i(vsrinv_2_retain0_a1)
echo reading g18_srinv_2_retain0_a1 $&g18_srinv_2_retain0_a1
let g18_srxor2_1_active_a0b0 = -i(vsrxor2_1_active_a0b0)
echo reading g18_srxor2_1_active_a0b0 $&g18_srxor2_1_active_a0b0
let g18_srxor2_1_active_a0b1 = -i(vsrxor2_1_active_a0b1)
echo reading g18_srxor2_1_active_a0b1 $&g18_srxor2_1_active_a0b1
let g18_srxor2_1_active_a1b0 = -i(vsrxor2_1_active_a1b0)
echo reading g18_srxor2_1_active_a1b0 $&g18_srxor2_1_active_a1b0
let g18_srxor2_1_active_a1b1 = -i(vsrxor2_1_active_a1b1)
echo reading g18_srxor2_1_active_a1b1 $&g18_srxor2_1_active_a1b1
let g18_srxor2_1_sleep_a0b0 = -i(vsrxor2_1_sleep_a0b0)
echo reading g18_srxor2_1_sleep_a0b0 $&g18_srxor2_1_sleep_a0b0
let g18_srxor2_1_sleep_a0b1 = -i(vsrxor2_1_sleep_a0b1)
echo reading g18_srxor2_1_sleep_a0b1 $&g18_srxor2_1_sleep_a0b1
let g18_srxor2_1_sleep_a1b0 = -i(vsrxor2_1_sleep_a1b0)
echo reading g18_srxor2_1_sleep_a1b0 $&g18_srxor2_1_sleep_a1b0
let g18_srxor2_1_sleep_a1b1 = -i(vsrxor2_1_sleep_a1b1)
echo reading g18_srxor2_1_sleep_a1b1 $&g18_srxor2_1_sleep_a1b1
let g18_srxor2_1_retain1_a0b1 = -i(vsrxor2_1_retain1_a0b1)
echo reading g18_srxor2_1_retain1_a0b1 $&g18_srxor2_1_retain1_a0b1
let g18_srxor2_1_retain1_a1b0 = -i(vsrxor2_1_retain1_a1b0)
echo reading g18_srxor2_1_retain1_a1b0 $&g18_srxor2_1_retain1_a1b0
let g18_srxor2_1_retain0_a0b0 = -i(vsrxor2_1_retain0_a0b0)
echo reading g18_srxor2_1_retain0_a0b0 $&g18_srxor2_1_retain0_a0b0
let g18_srxor2_1_retain0_a1b1 = -i(vsrxor2_1_retain0_a1b1)
echo reading g18_srxor2_1_retain0_a1b1 $&g18_srxor2_1_retain0_a1b1
let g18_srxnor2_1_active_a0b0 = -i(vsrxnor2_1_active_a0b0)
echo reading g18_srxnor2_1_active_a0b0 $&g18_srxnor2_1_active_a0b0
let g18_srxnor2_1_active_a0b1 = -i(vsrxnor2_1_active_a0b1)
echo reading g18_srxnor2_1_active_a0b1 $&g18_srxnor2_1_active_a0b1
let g18_srxnor2_1_active_a1b0 = -i(vsrxnor2_1_active_a1b0)
echo reading g18_srxnor2_1_active_a1b0 $&g18_srxnor2_1_active_a1b0
let g18_srxnor2_1_active_a1b1 = -i(vsrxnor2_1_active_a1b1)
echo reading g18_srxnor2_1_active_a1b1 $&g18_srxnor2_1_active_a1b1
let g18_srxnor2_1_sleep_a0b0 = -i(vsrxnor2_1_sleep_a0b0)
echo reading g18_srxnor2_1_sleep_a0b0 $&g18_srxnor2_1_sleep_a0b0
let g18_srxnor2_1_sleep_a0b1 = -i(vsrxnor2_1_sleep_a0b1)
echo reading g18_srxnor2_1_sleep_a0b1 $&g18_srxnor2_1_sleep_a0b1
let g18_srxnor2_1_sleep_a1b0 = -i(vsrxnor2_1_sleep_a1b0)
echo reading g18_srxnor2_1_sleep_a1b0 $&g18_srxnor2_1_sleep_a1b0
let g18_srxnor2_1_sleep_a1b1 = -i(vsrxnor2_1_sleep_a1b1)
echo reading g18_srxnor2_1_sleep_a1b1 $&g18_srxnor2_1_sleep_a1b1
let g18_srxnor2_1_retain1_a0b0 = -i(vsrxnor2_1_retain1_a0b0)
echo reading g18_srxnor2_1_retain1_a0b0 $&g18_srxnor2_1_retain1_a0b0
let g18_srxnor2_1_retain1_a1b1 = -i(vsrxnor2_1_retain1_a1b1)
echo reading g18_srxnor2_1_retain1_a1b1 $&g18_srxnor2_1_retain1_a1b1
let g18_srxnor2_1_retain0_a0b1 = -i(vsrxnor2_1_retain0_a0b1)
echo reading g18_srxnor2_1_retain0_a0b1 $&g18_srxnor2_1_retain0_a0b1
let g18_srxnor2_1_retain0_a1b0 = -i(vsrxnor2_1_retain0_a1b0)
echo reading g18_srxnor2_1_retain0_a1b0 $&g18_srxnor2_1_retain0_a1b0
let g18_hs_inv_1_a0 = -i(vhs_inv_1_a0)
echo reading g18_hs_inv_1_a0 $&g18_hs_inv_1_a0
let g18_hs_inv_1_a1 = -i(vhs_inv_1_a1)
echo reading g18_hs_inv_1_a1 $&g18_hs_inv_1_a1
let g18_hs_xor2_1_a0b0 = -i(vhs_xor2_1_a0b0)
echo reading g18_hs_xor2_1_a0b0 $&g18_hs_xor2_1_a0b0
let g18_hs_xor2_1_a0b1 = -i(vhs_xor2_1_a0b1)
echo reading g18_hs_xor2_1_a0b1 $&g18_hs_xor2_1_a0b1
let g18_hs_xor2_1_a1b0 = -i(vhs_xor2_1_a1b0)
echo reading g18_hs_xor2_1_a1b0 $&g18_hs_xor2_1_a1b0
let g18_hs_xor2_1_a1b1 = -i(vhs_xor2_1_a1b1)
echo reading g18_hs_xor2_1_a1b1 $&g18_hs_xor2_1_a1b1
let g18_inputs = -i(vhigh) - i(vlow)
echo reading g18_inputs $&g18_inputs
option gmin=1e-15
op
let g15_slpinv_1_active_a0 = -i(vslpinv_1_active_a0)
echo reading g15_slpinv_1_active_a0 $&g15_slpinv_1_active_a0
let g15_slpinv_1_active_a1 = -i(vslpinv_1_active_a1)
echo reading g15_slpinv_1_active_a1 $&g15_slpinv_1_active_a1
let g15_slpinv_1_sleep_a0 = -i(vslpinv_1_sleep_a0)
echo reading g15_slpinv_1_sleep_a0 $&g15_slpinv_1_sleep_a0
let g15_slpinv_1_sleep_a1 = -i(vslpinv_1_sleep_a1)
echo reading g15_slpinv_1_sleep_a1 $&g15_slpinv_1_sleep_a1
let g15_srinv_1_active_a0 = -i(vsrinv_1_active_a0)
echo reading g15_srinv_1_active_a0 $&g15_srinv_1_active_a0
let g15_srinv_1_active_a1 = -i(vsrinv_1_active_a1)
echo reading g15_srinv_1_active_a1 $&g15_srinv_1_active_a1
let g15_srinv_1_sleep_a0 = -i(vsrinv_1_sleep_a0)
echo reading g15_srinv_1_sleep_a0 $&g15_srinv_1_sleep_a0
let g15_srinv_1_sleep_a1 = -i(vsrinv_1_sleep_a1)
echo reading g15_srinv_1_sleep_a1 $&g15_srinv_1_sleep_a1
let g15_srinv_1_retain1_a0 = -i(vsrinv_1_retain1_a0)
echo reading g15_srinv_1_retain1_a0 $&g15_srinv_1_retain1_a0
let g15_srinv_1_retain0_a1 = -i(vsrinv_1_retain0_a1)
echo reading g15_srinv_1_retain0_a1 $&g15_srinv_1_retain0_a1
let g15_srinv_2_active_a0 = -i(vsrinv_2_active_a0)
echo reading g15_srinv_2_active_a0 $&g15_srinv_2_active_a0
let g15_srinv_2_active_a1 = -i(vsrinv_2_active_a1)
echo reading g15_srinv_2_active_a1 $&g15_srinv_2_active_a1
let g15_srinv_2_sleep_a0 = -i(vsrinv_2_sleep_a0)
echo reading g15_srinv_2_sleep_a0 $&g15_srinv_2_sleep_a0
let g15_srinv_2_sleep_a1 = -i(vsrinv_2_sleep_a1)
echo reading g15_srinv_2_sleep_a1 $&g15_srinv_2_sleep_a1
let g15_srinv_2_retain1_a0 = -i(vsrinv_2_retain1_a0)
echo reading g15_srinv_2_retain1_a0 $&g15_srinv_2_retain1_a0
let g15_srinv_2_retain0_a1 = -i(vsrinv_2_retain0_a1)
echo reading g15_srinv_2_retain0_a1 $&g15_srinv_2_retain0_a1
let g15_srxor2_1_active_a0b0 = -i(vsrxor2_1_active_a0b0)
echo reading g15_srxor2_1_active_a0b0 $&g15_srxor2_1_active_a0b0
let g15_srxor2_1_active_a0b1 = -i(vsrxor2_1_active_a0b1)
echo reading g15_srxor2_1_active_a0b1 $&g15_srxor2_1_active_a0b1
let g15_srxor2_1_active_a1b0 = -i(vsrxor2_1_active_a1b0)
echo reading g15_srxor2_1_active_a1b0 $&g15_srxor2_1_active_a1b0
let g15_srxor2_1_active_a1b1 = -i(vsrxor2_1_active_a1b1)
echo reading g15_srxor2_1_active_a1b1 $&g15_srxor2_1_active_a1b1
let g15_srxor2_1_sleep_a0b0 = -i(vsrxor2_1_sleep_a0b0)
echo reading g15_srxor2_1_sleep_a0b0 $&g15_srxor2_1_sleep_a0b0
let g15_srxor2_1_sleep_a0b1 = -i(vsrxor2_1_sleep_a0b1)
echo reading g15_srxor2_1_sleep_a0b1 $&g15_srxor2_1_sleep_a0b1
let g15_srxor2_1_sleep_a1b0 = -i(vsrxor2_1_sleep_a1b0)
echo reading g15_srxor2_1_sleep_a1b0 $&g15_srxor2_1_sleep_a1b0
let g15_srxor2_1_sleep_a1b1 = -i(vsrxor2_1_sleep_a1b1)
echo reading g15_srxor2_1_sleep_a1b1 $&g15_srxor2_1_sleep_a1b1
let g15_srxor2_1_retain1_a0b1 = -i(vsrxor2_1_retain1_a0b1)
echo reading g15_srxor2_1_retain1_a0b1 $&g15_srxor2_1_retain1_a0b1
let g15_srxor2_1_retain1_a1b0 = -i(vsrxor2_1_retain1_a1b0)
echo reading g15_srxor2_1_retain1_a1b0 $&g15_srxor2_1_retain1_a1b0
let g15_srxor2_1_retain0_a0b0 = -i(vsrxor2_1_retain0_a0b0)
echo reading g15_srxor2_1_retain0_a0b0 $&g15_srxor2_1_retain0_a0b0
let g15_srxor2_1_retain0_a1b1 = -i(vsrxor2_1_retain0_a1b1)
echo reading g15_srxor2_1_retain0_a1b1 $&g15_srxor2_1_retain0_a1b1
let g15_srxnor2_1_active_a0b0 = -i(vsrxnor2_1_active_a0b0)
echo reading g15_srxnor2_1_active_a0b0 $&g15_srxnor2_1_active_a0b0
let g15_srxnor2_1_active_a0b1 = -i(vsrxnor2_1_active_a0b1)
echo reading g15_srxnor2_1_active_a0b1 $&g15_srxnor2_1_active_a0b1
let g15_srxnor2_1_active_a1b0 = -i(vsrxnor2_1_active_a1b0)
echo reading g15_srxnor2_1_active_a1b0 $&g15_srxnor2_1_active_a1b0
let g15_srxnor2_1_active_a1b1 = -i(vsrxnor2_1_active_a1b1)
echo reading g15_srxnor2_1_active_a1b1 $&g15_srxnor2_1_active_a1b1
let g15_srxnor2_1_sleep_a0b0 = -i(vsrxnor2_1_sleep_a0b0)
echo reading g15_srxnor2_1_sleep_a0b0 $&g15_srxnor2_1_sleep_a0b0
let g15_srxnor2_1_sleep_a0b1 = -i(vsrxnor2_1_sleep_a0b1)
echo reading g15_srxnor2_1_sleep_a0b1 $&g15_srxnor2_1_sleep_a0b1
let g15_srxnor2_1_sleep_a1b0 = -i(vsrxnor2_1_sleep_a1b0)
echo reading g15_srxnor2_1_sleep_a1b0 $&g15_srxnor2_1_sleep_a1b0
let g15_srxnor2_1_sleep_a1b1 = -i(vsrxnor2_1_sleep_a1b1)
echo reading g15_srxnor2_1_sleep_a1b1 $&g15_srxnor2_1_sleep_a1b1
let g15_srxnor2_1_retain1_a0b0 = -i(vsrxnor2_1_retain1_a0b0)
echo reading g15_srxnor2_1_retain1_a0b0 $&g15_srxnor2_1_retain1_a0b0
let g15_srxnor2_1_retain1_a1b1 = -i(vsrxnor2_1_retain1_a1b1)
echo reading g15_srxnor2_1_retain1_a1b1 $&g15_srxnor2_1_retain1_a1b1
let g15_srxnor2_1_retain0_a0b1 = -i(vsrxnor2_1_retain0_a0b1)
echo reading g15_srxnor2_1_retain0_a0b1 $&g15_srxnor2_1_retain0_a0b1
let g15_srxnor2_1_retain0_a1b0 = -i(vsrxnor2_1_retain0_a1b0)
echo reading g15_srxnor2_1_retain0_a1b0 $&g15_srxnor2_1_retain0_a1b0
let g15_hs_inv_1_a0 = -i(vhs_inv_1_a0)
echo reading g15_hs_inv_1_a0 $&g15_hs_inv_1_a0
let g15_hs_inv_1_a1 = -i(vhs_inv_1_a1)
echo reading g15_hs_inv_1_a1 $&g15_hs_inv_1_a1
let g15_hs_xor2_1_a0b0 = -i(vhs_xor2_1_a0b0)
echo reading g15_hs_xor2_1_a0b0 $&g15_hs_xor2_1_a0b0
let g15_hs_xor2_1_a0b1 = -i(vhs_xor2_1_a0b1)
echo reading g15_hs_xor2_1_a0b1 $&g15_hs_xor2_1_a0b1
let g15_hs_xor2_1_a1b0 = -i(vhs_xor2_1_a1b0)
echo reading g15_hs_xor2_1_a1b0 $&g15_hs_xor2_1_a1b0
let g15_hs_xor2_1_a1b1 = -i(vhs_xor2_1_a1b1)
echo reading g15_hs_xor2_1_a1b1 $&g15_hs_xor2_1_a1b1
let g15_inputs = -i(vhigh) - i(vlow)
echo reading g15_inputs $&g15_inputs
.endc
.end
