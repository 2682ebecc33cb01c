Word-line driver static power bench
* =============================================================================
* static.sp  Driver static power in each of the seven states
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

* idle to 8.0, write to 16.5, read to 25.0, then erase
vm1   m1_src 0 pwl(0 0 16.5u 0 16.501u {vdd})
vm0   m0_src 0 pwl(0 0 8.0u 0 8.001u {vdd} 16.5u {vdd} 16.501u 0 25.0u 0 25.001u {vdd})

vstb  stb_src 0 pwl(0 0 12.0u 0 12.001u {vdd} 16.0u {vdd} 16.001u 0
+ 20.5u 0 20.501u {vdd} 24.5u {vdd} 24.501u 0 30.5u 0 30.501u {vdd})

.tran 5n 60.5u
* The power step averages the pin power over the last microsecond of each of
* the seven states. HVGND carries no power. Erase is held 30 us, because node
* y of output_stage returns the charge of the erase edge into VBOT through a
* subthreshold path, which falls only as about 1/t.
.control
save v(VDD) v(VPP) v(VNN) v(VMID) v(VTOP) v(VBOT) v(VISO)
+ i(v.xwl.vs_vdd) i(v.xwl.vs_vpp) i(v.xwl.vs_vnn) i(v.xwl.vs_vmid)
+ i(v.xwl.vs_vtop) i(v.xwl.vs_vbot) i(v.xwl.vs_viso)
run
set wr_singlescale
set wr_vecnames
wrdata pins.dat v(VDD) v(VPP) v(VNN) v(VMID) v(VTOP) v(VBOT) v(VISO)
+ i(v.xwl.vs_vdd) i(v.xwl.vs_vpp) i(v.xwl.vs_vnn) i(v.xwl.vs_vmid)
+ i(v.xwl.vs_vtop) i(v.xwl.vs_vbot) i(v.xwl.vs_viso)
.endc
.end
