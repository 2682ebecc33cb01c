Word-line driver write power bench
* =============================================================================
* dynamic.sp  Driver power writing at 1 MHz into 2 pF
* =============================================================================

.include harness.sp
.include sensed.sp

* ---------------------------------------------------------------- supplies
vdd   VDD   0 {vdd}
vpp   VPP   0 pwl(0 0 2.5u 0 3.5u {vpp})
vrd   VRD   0 pwl(0 0 2.5u 0 3.5u {vrd})
vnn   VNN   0 pwl(0 0 2.5u 0 3.5u {vnn})

* ---------------------------------------------------------------- inputs
vclk  clk_src 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst  rst_src 0 pwl(0 0 4u 0 4.001u {vdd})
vm1   m1_src 0 0
vm0   m0_src 0 pwl(0 0 4.0u 0 4.001u {vdd})

* write at 1 MHz from 6 us, 500 ns high
vstb  stb_src 0 pulse(0 {vdd} 6u 1n 1n 499n 1u)

.tran 2n 10u
* The power step charges VTOP and VISO at VPP, the rail the bank switches
* them to in write, so the row pays for its share of the switch loss. VBOT
* sits at HVGND. The average is taken over three whole periods, after the
* first one.
.control
save v(VDD) v(VPP) v(VNN) v(VMID) v(WL_FAR)
+ i(v.xwl.vs_vdd) i(v.xwl.vs_vpp) i(v.xwl.vs_vnn) i(v.xwl.vs_vmid)
+ i(v.xwl.vs_vtop) i(v.xwl.vs_vbot) i(v.xwl.vs_viso)
run
set wr_singlescale
set wr_vecnames
wrdata pins.dat v(VDD) v(VPP) v(VNN) v(VMID) i(v.xwl.vs_vdd) i(v.xwl.vs_vpp)
+ i(v.xwl.vs_vnn) i(v.xwl.vs_vmid) i(v.xwl.vs_vtop) i(v.xwl.vs_viso)
meas tran swing max v(WL_FAR) from=7u to=10u
let cv2f_uw = 1e6 * 2p * swing * swing * 1e6
echo "cv2f_uw = $&cv2f_uw"
.endc
.end
