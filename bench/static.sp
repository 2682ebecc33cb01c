Word-line driver static power bench
* =============================================================================
* static.sp  Driver static power in each of the seven states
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

* idle to 8.0, write to 16.5, read to 25.0, then erase
vm1   m1_src 0 pwl(0 0 16.5u 0 16.501u {vdd})
vm0   m0_src 0 pwl(0 0 8.0u 0 8.001u {vdd} 16.5u {vdd} 16.501u 0 25.0u 0 25.001u {vdd})
rm1   m1_src mode1 1k
rm0   m0_src mode0 1k

vstb  stb_src 0 pwl(0 0 12.0u 0 12.001u {vdd} 16.0u {vdd} 16.001u 0
+ 20.5u 0 20.501u {vdd} 24.5u {vdd} 24.501u 0 30.5u 0 30.501u {vdd})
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

.tran 5n 34.5u
* The power step averages the pin power over the last microsecond of each of
* the seven states. HVGND carries no power.
.control
save v(VDD) v(VPP) v(VNN) v(VMID) v(VTOP) v(VBOT) v(VISO)
+ i(v.xmac.vs_vdd) i(v.xmac.vs_vpp) i(v.xmac.vs_vnn) i(v.xmac.vs_vmid)
+ i(v.xmac.vs_vtop) i(v.xmac.vs_vbot) i(v.xmac.vs_viso)
run
set wr_singlescale
set wr_vecnames
wrdata pins.dat v(VDD) v(VPP) v(VNN) v(VMID) v(VTOP) v(VBOT) v(VISO)
+ i(v.xmac.vs_vdd) i(v.xmac.vs_vpp) i(v.xmac.vs_vnn) i(v.xmac.vs_vmid)
+ i(v.xmac.vs_vtop) i(v.xmac.vs_vbot) i(v.xmac.vs_viso)
.endc
.end
