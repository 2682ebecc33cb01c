Word-line macro power-up bench
* =============================================================================
* startup.sp  Word line while the high rails come and go
* =============================================================================

.include harness.sp
.include macro.sp

* ---------------------------------------------------------------- supplies
* VDD first, rst_n low with the clock running, then one mode-change time (at
* this clock) before any high rail moves. Each cycle brings the rails up in
* one order and takes them down in the same order.
*
*   cycle  from us  order            ramp
*   1       20      VPP VNN VRD      1 us
*   2       31      VPP VRD VNN      1 us
*   3       42      VNN VPP VRD      1 us
*   4       53      VNN VRD VPP      1 us
*   5       64      VRD VPP VNN      1 us
*   6       75      VRD VNN VPP      1 us
*   7       86      VRD VNN VPP      100 us, 10 us apart
vdd   VDD   0 pwl(0 0 100n {vdd})
vpp   VPP   0 pwl(0 0 20u 0 21u {vpp} 26u {vpp} 27u 0 31u 0
+ 32u {vpp} 37u {vpp} 38u 0 43.5u 0 44.5u {vpp} 49.5u {vpp}
+ 50.5u 0 56u 0 57u {vpp} 62u {vpp} 63u 0 65.5u 0
+ 66.5u {vpp} 71.5u {vpp} 72.5u 0 78u 0 79u {vpp} 84u {vpp}
+ 85u 0 106u 0 206u {vpp} 214u {vpp} 215u 0)
vnn   VNN   0 pwl(0 0 21.5u 0 22.5u {vnn} 27.5u {vnn} 28.5u 0 34u 0
+ 35u {vnn} 40u {vnn} 41u 0 42u 0 43u {vnn} 48u {vnn}
+ 49u 0 53u 0 54u {vnn} 59u {vnn} 60u 0 67u 0
+ 68u {vnn} 73u {vnn} 74u 0 76.5u 0 77.5u {vnn} 82.5u {vnn}
+ 83.5u 0 96u 0 196u {vnn} 212.5u {vnn} 213.5u 0)
vrd   VRD   0 pwl(0 0 23u 0 24u {vrd} 29u {vrd} 30u 0 32.5u 0
+ 33.5u {vrd} 38.5u {vrd} 39.5u 0 45u 0 46u {vrd} 51u {vrd}
+ 52u 0 54.5u 0 55.5u {vrd} 60.5u {vrd} 61.5u 0 64u 0
+ 65u {vrd} 70u {vrd} 71u 0 75u 0 76u {vrd} 81u {vrd}
+ 82u 0 86u 0 186u {vrd} 211u {vrd} 212u 0)

* ---------------------------------------------------------------- inputs
* A 5 MHz clock: the reset walk takes 18 us before the first rail moves, and
* the 200 us of ramps cost a tenth of the time steps of a 50 MHz clock.
vclk  clk_src 0 pulse(0 {vdd} 110n 1n 1n 99n 200n)
vrst  rst_src 0 0
vm1   m1_src 0 0
vm0   m0_src 0 0
vstb  stb_src 0 0

.tran 20n 216u
.control
save v(WL) v(WL_FAR) v(VTOP) v(VBOT) v(VMID) i(vpp) i(vnn) i(vrd)
run
let wl_abs = abs(v(WL))
meas tran wl_peak max wl_abs from=0.2u to=216u
let supply = abs(i(vpp)) + abs(i(vnn)) + abs(i(vrd))
meas tran supply_peak max supply
* VRD into the VPP net while VPP is held at 0 V (cycle 6, VRD and VNN up and
* settled).
* A supply that takes current in, rather than giving it, is back-fed.
meas tran backfeed_vpp max i(vpp) from=77.6u to=77.95u
let wl_peak_v = wl_peak
let supply_peak_ma = 1000 * supply_peak
let vrd_to_vpp_ua = 1e6 * backfeed_vpp
echo "wl_peak_v = $&wl_peak_v"
echo "supply_peak_ma = $&supply_peak_ma"
echo "vrd_to_vpp_ua = $&vrd_to_vpp_ua"
.endc
.end
