Model block run: noise of the read path at the far end of the row
* =============================================================================
* model_noise.sp  Read path noise from VRD to the far end, .noise
* =============================================================================
* The VRD leg of the bank switch, one drawn row in read with MPW on, and the
* row load. The 63 other rows are left out, so the row sees the leg alone.
* VMID comes from the protection divider, so its poly resistors are in the
* run and their noise can be checked.

.include ../circuit/driver.sp
.include row_load.sp
.include wells.sp

vdd   VDD   0 {vdd}
vpp   VPP   0 {vpp}
vrd   VRD   0 dc {vrd} ac 1
vnn   VNN   0 {vnn}
xbias VPP VNN VMID 0 protect_bias

* ---------------------------------------------------------------- bank switch in read
* A low VPP-domain select closes its leg, a high one opens it. The VNN-domain
* selects are closed at HVGND and open at VNN.
vsel_vpp  sel_vpp_src 0 {vpp}
vsel_on   sel_on_src  0 0
vsel_vnn  sel_vnn_src 0 {vnn}
rsel_top_vpp sel_vpp_src sel_top_vpp 1k
rsel_top_vrd sel_on_src  sel_top_vrd 1k
rsel_top_gnd sel_vpp_src sel_top_gnd 1k
rsel_iso_vpp sel_on_src  sel_iso_vpp 1k
rsel_bot_vnn sel_vnn_src sel_bot_vnn 1k
rsel_bot_gnd sel_on_src  sel_bot_gnd 1k
rsel_iso_vnn sel_vnn_src sel_iso_vnn 1k
xswitch sel_top_vpp sel_top_vrd sel_top_gnd sel_iso_vpp sel_bot_vnn sel_bot_gnd
+ sel_iso_vnn VPP VRD VNN VMID 0 VHI VTOP VBOT VISO rail_switch

* ---------------------------------------------------------------- row
* The drawn row with its strobe and gating held in read, each input through
* a kit buffer
vin_on  on_src  0 {vdd}
vin_off off_src 0 0
xbstb on_src  0 0 VDD VDD strobe   sky130_fd_sc_hd__buf_4
xbenp on_src  0 0 VDD VDD en_pos   sky130_fd_sc_hd__buf_2
xbpkp off_src 0 0 VDD VDD park_pos sky130_fd_sc_hd__buf_2
xbenn off_src 0 0 VDD VDD en_neg   sky130_fd_sc_hd__buf_2
xbpkn on_src  0 0 VDD VDD park_neg sky130_fd_sc_hd__buf_2
xrow  strobe en_pos park_pos en_neg park_neg VDD VPP VNN VMID 0 VTOP VBOT VISO WL
+ driver
xwells VBOT VNN VPP 0 wells
xload WL WL_FAR 0 row_load

.control
op
let qp_v = v(xrow.qp)
let qn_v = v(xrow.qn)
let wl_error_mv = 1000 * (v(WL_FAR) - v(VRD))
echo "noise_qp_v = $&qp_v"
echo "noise_qn_v = $&qn_v"
echo "noise_wl_error_mv = $&wl_error_mv"
set sqrnoise
noise v(WL_FAR) vrd dec 20 1k 100G 1
setplot noise2
let total_v2 = onoise_total
echo "noise_total_v2 = $&total_v2"
print all > noise_sources.txt
.endc
