Word-line driver write power bench
* =============================================================================
* dynamic.sp  Driver power writing at 1 MHz into 2 pF
* =============================================================================

.include sensed.sp
.include control.sp
.include row_load.sp
.include bank.sp

* ---------------------------------------------------------------- supplies
vdd   VDD   0 {vdd}
vpp   VPP   0 pwl(0 0 2.5u 0 3.5u {vpp})
vrd   VRD   0 pwl(0 0 2.5u 0 3.5u {vrd})
vnn   VNN   0 pwl(0 0 2.5u 0 3.5u {vnn})

* ---------------------------------------------------------------- inputs
vclk  clk_src 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
rclk  clk_src clk 1k
vrst  rst_src 0 pwl(0 0 4u 0 4.001u {vdd})
rrst  rst_src rst_n 1k
vm1   m1_src 0 0
vm0   m0_src 0 pwl(0 0 4.0u 0 4.001u {vdd})
rm1   m1_src mode1 1k
rm0   m0_src mode0 1k

* write at 1 MHz from 6 us, 500 ns high
vstb  stb_src 0 pulse(0 {vdd} 6u 1n 1n 499n 1u)
xstb  stb_src 0 0 VDD VDD strobe sky130_fd_sc_hd__buf_4

* ---------------------------------------------------------------- macro and bank
xctl  clk rst_n mode1 mode0 strobe VDD 0 en_pos en_neg park_pos park_neg
+ sel_top_vpp sel_top_vrd sel_top_gnd sel_iso_vpp sel_bot_vnn sel_bot_gnd sel_iso_vnn
+ ready control
xmac  strobe en_pos park_pos en_neg park_neg sel_top_vpp sel_top_vrd sel_top_gnd
+ sel_iso_vpp sel_bot_vnn sel_bot_gnd sel_iso_vnn VDD VPP VRD VNN 0 VTOP VBOT VISO
+ VMID WL sensed
xrow  WL WL_FAR 0 row_load
xbank xmac.xrow.qp xmac.xrow.qn VTOP VBOT VISO VPP 0 bank

.tran 2n 10u
* The power step charges VTOP and VISO at VPP, the rail the bank switches
* them to in write, so the row pays for its share of the switch loss. VBOT
* sits at HVGND. The average is taken over three whole periods, after the
* first one.
.control
save v(VDD) v(VPP) v(VNN) v(VMID) v(WL_FAR)
+ i(v.xmac.vs_vdd) i(v.xmac.vs_vpp) i(v.xmac.vs_vnn) i(v.xmac.vs_vmid)
+ i(v.xmac.vs_vtop) i(v.xmac.vs_vbot) i(v.xmac.vs_viso)
run
set wr_singlescale
set wr_vecnames
wrdata pins.dat v(VDD) v(VPP) v(VNN) v(VMID) i(v.xmac.vs_vdd) i(v.xmac.vs_vpp)
+ i(v.xmac.vs_vnn) i(v.xmac.vs_vmid) i(v.xmac.vs_vtop) i(v.xmac.vs_viso)
meas tran swing max v(WL_FAR) from=7u to=10u
let cv2f_uw = 1e6 * 2p * swing * swing * 1e6
echo "cv2f_uw = $&cv2f_uw"
.endc
.end
