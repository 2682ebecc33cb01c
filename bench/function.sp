Word-line macro function bench
* =============================================================================
* function.sp  Macro function bench, sequencer in d_cosim
* =============================================================================

.include ../circuit/wordline.sp
.include control.sp
.include row_load.sp
.include bank.sp

* ---------------------------------------------------------------- supplies
* VDD first. The high rails ramp once reset has walked the rail selects to
* idle, as the datasheet requires.
vdd   VDD   0 {vdd}
vpp   VPP   0 pwl(0 0 2.5u 0 3.5u {vpp})
vrd   VRD   0 pwl(0 0 2.5u 0 3.5u {vrd})
vnn   VNN   0 pwl(0 0 2.5u 0 3.5u {vnn})

* ---------------------------------------------------------------- clock and inputs
vclk  clk_src 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
rclk  clk_src clk 1k

* rst_n: released 4.0, asserted in erase (45.5 strobe low, 52.5 strobe high),
* in write with strobe high (59.0) and mid-change (62.8)
vrst  rst_src 0 pwl(0 0 4u 0 4.001u {vdd}
+ 45.5u {vdd} 45.501u 0 47.5u 0 47.501u {vdd}
+ 52.5u {vdd} 52.501u 0 54.5u 0 54.501u {vdd}
+ 59.0u {vdd} 59.001u 0 61.0u 0 61.001u {vdd}
+ 62.8u {vdd} 62.801u 0 65.0u 0 65.001u {vdd})
rrst  rst_src rst_n 1k

* mode[1:0]: 00 idle, 01 write, 10 read, 11 erase
vm1   m1_src 0 pwl(0 0 9.5u 0 9.501u {vdd} 13.5u {vdd} 13.501u 0
+ 21.5u 0 21.501u {vdd} 25.5u {vdd} 25.501u 0 29.5u 0 29.501u {vdd} 37.5u {vdd} 37.501u 0
+ 41.5u 0 41.501u {vdd} 45.5u {vdd} 45.501u 0 49.0u 0 49.001u {vdd} 52.5u {vdd} 52.501u 0
+ 62.0u 0 62.001u {vdd} 62.8u {vdd} 62.801u 0 66.5u 0 66.501u {vdd})
vm0   m0_src 0 pwl(0 0 5.5u 0 5.501u {vdd} 9.5u {vdd} 9.501u 0 13.5u 0 13.501u {vdd}
+ 17.5u {vdd} 17.501u 0 21.5u 0 21.501u {vdd} 29.5u {vdd} 29.501u 0 33.5u 0 33.501u {vdd}
+ 37.5u {vdd} 37.501u 0 41.5u 0 41.501u {vdd} 45.5u {vdd} 45.501u 0 49.0u 0 49.001u {vdd}
+ 52.5u {vdd} 52.501u 0 55.5u 0 55.501u {vdd} 59.0u {vdd} 59.001u 0 62.0u 0 62.001u {vdd}
+ 62.8u {vdd} 62.801u 0 66.5u 0 66.501u {vdd} 66.7u {vdd} 66.701u 0)
rm1   m1_src mode1 1k
rm0   m0_src mode0 1k

* strobe through a kit buffer, 1 ns source edges
vstb  stb_src 0 pwl(0 0
+ 4.5u 0 4.501u {vdd} 5.0u {vdd} 5.001u 0   8.5u 0 8.501u {vdd} 9.0u {vdd} 9.001u 0
+ 12.5u 0 12.501u {vdd} 13.0u {vdd} 13.001u 0   16.5u 0 16.501u {vdd} 17.0u {vdd} 17.001u 0
+ 20.5u 0 20.501u {vdd} 21.0u {vdd} 21.001u 0   24.5u 0 24.501u {vdd} 25.0u {vdd} 25.001u 0
+ 28.5u 0 28.501u {vdd} 29.0u {vdd} 29.001u 0   32.5u 0 32.501u {vdd} 33.0u {vdd} 33.001u 0
+ 36.5u 0 36.501u {vdd} 37.0u {vdd} 37.001u 0   40.5u 0 40.501u {vdd} 41.0u {vdd} 41.001u 0
+ 44.5u 0 44.501u {vdd} 45.0u {vdd} 45.001u 0   48.0u 0 48.001u {vdd} 48.5u {vdd} 48.501u 0
+ 52.0u 0 52.001u {vdd} 54.5u {vdd} 54.501u 0   58.5u 0 58.501u {vdd} 61.0u {vdd} 61.001u 0
+ 65.5u 0 65.501u {vdd} 66.0u {vdd} 66.001u 0   71.0u 0 71.001u {vdd} 71.5u {vdd} 71.501u 0)
xstb  stb_src 0 0 VDD VDD strobe sky130_fd_sc_hd__buf_4

* ---------------------------------------------------------------- macro
xctl  clk rst_n mode1 mode0 strobe VDD 0 en_pos en_neg park_pos park_neg
+ sel_top_vpp sel_top_vrd sel_top_gnd sel_iso_vpp sel_bot_vnn sel_bot_gnd sel_iso_vnn
+ ready control
xwl   strobe en_pos park_pos en_neg park_neg sel_top_vpp sel_top_vrd sel_top_gnd
+ sel_iso_vpp sel_bot_vnn sel_bot_gnd sel_iso_vnn VDD VPP VRD VNN 0 VTOP VBOT VISO
+ VMID WL wordline
xrow  WL WL_FAR 0 row_load
xbank xwl.xrow.qp xwl.xrow.qn VTOP VBOT VISO VPP 0 bank

* ---------------------------------------------------------------- expectations
* check: WL within 0.1 V of expect and ready high. hold: WL within 0.5 V of
* HVGND, from 0.3 us after each request or reset until the mode is in force.
vexp  expect 0 pwl(0 0 8.8u 0 8.801u {vpp} 9.0u {vpp} 9.001u 0
+ 12.8u 0 12.801u {vrd} 13.0u {vrd} 13.001u 0  16.8u 0 16.801u {vpp} 17.0u {vpp} 17.001u 0
+ 24.8u 0 24.801u {vnn} 25.0u {vnn} 25.001u 0  28.8u 0 28.801u {vpp} 29.0u {vpp} 29.001u 0
+ 32.8u 0 32.801u {vrd} 33.0u {vrd} 33.001u 0  36.8u 0 36.801u {vnn} 37.0u {vnn} 37.001u 0
+ 44.8u 0 44.801u {vnn} 45.0u {vnn} 45.001u 0  52.3u 0 52.301u {vnn} 52.5u {vnn} 52.501u 0
+ 58.8u 0 58.801u {vpp} 59.0u {vpp} 59.001u 0  71.3u 0 71.301u {vrd} 71.5u {vrd} 71.501u 0)
vchk  check 0 pwl(0 0
+ 4.8u 0 4.801u 1 5.0u 1 5.001u 0     5.3u 0 5.301u 1 5.4u 1 5.401u 0
+ 8.8u 0 8.801u 1 9.0u 1 9.001u 0     9.3u 0 9.301u 1 9.4u 1 9.401u 0
+ 12.8u 0 12.801u 1 13.0u 1 13.001u 0 13.3u 0 13.301u 1 13.4u 1 13.401u 0
+ 16.8u 0 16.801u 1 17.0u 1 17.001u 0 17.3u 0 17.301u 1 17.4u 1 17.401u 0
+ 20.8u 0 20.801u 1 21.0u 1 21.001u 0 21.3u 0 21.301u 1 21.4u 1 21.401u 0
+ 24.8u 0 24.801u 1 25.0u 1 25.001u 0 25.3u 0 25.301u 1 25.4u 1 25.401u 0
+ 28.8u 0 28.801u 1 29.0u 1 29.001u 0 29.3u 0 29.301u 1 29.4u 1 29.401u 0
+ 32.8u 0 32.801u 1 33.0u 1 33.001u 0 33.3u 0 33.301u 1 33.4u 1 33.401u 0
+ 36.8u 0 36.801u 1 37.0u 1 37.001u 0 37.3u 0 37.301u 1 37.4u 1 37.401u 0
+ 40.8u 0 40.801u 1 41.0u 1 41.001u 0 41.3u 0 41.301u 1 41.4u 1 41.401u 0
+ 44.8u 0 44.801u 1 45.0u 1 45.001u 0 48.3u 0 48.301u 1 48.5u 1 48.501u 0
+ 52.3u 0 52.301u 1 52.5u 1 52.501u 0 55.0u 0 55.001u 1 55.1u 1 55.101u 0
+ 58.8u 0 58.801u 1 59.0u 1 59.001u 0 61.5u 0 61.501u 1 61.6u 1 61.601u 0
+ 65.8u 0 65.801u 1 66.0u 1 66.001u 0 71.3u 0 71.301u 1 71.5u 1 71.501u 0)
vhold hold 0 pwl(0 0 4.0u 0 4.001u 1 4.4u 1 4.401u 0
+ 5.8u 0 5.801u 1 8.3u 1 8.301u 0    9.8u 0 9.801u 1 12.3u 1 12.301u 0
+ 13.8u 0 13.801u 1 16.3u 1 16.301u 0 17.8u 0 17.801u 1 20.3u 1 20.301u 0
+ 21.8u 0 21.801u 1 24.3u 1 24.301u 0 25.8u 0 25.801u 1 28.3u 1 28.301u 0
+ 29.8u 0 29.801u 1 32.3u 1 32.301u 0 33.8u 0 33.801u 1 36.3u 1 36.301u 0
+ 37.8u 0 37.801u 1 40.3u 1 40.301u 0 41.8u 0 41.801u 1 44.3u 1 44.301u 0
+ 45.8u 0 45.801u 1 47.9u 1 47.901u 0 52.8u 0 52.801u 1 54.9u 1 54.901u 0
+ 55.8u 0 55.801u 1 58.3u 1 58.301u 0 59.3u 0 59.301u 1 61.4u 1 61.401u 0
+ 62.3u 0 62.301u 1 65.4u 1 65.401u 0 66.8u 0 66.801u 1 70.8u 1 70.801u 0)

.tran 5n 72u
.control
save v(WL_FAR) v(ready) v(expect) v(check) v(hold) v(VTOP) v(VBOT) v(VISO) v(VMID) v(strobe)
+ i(vpp) i(vrd) i(vnn)
run

* rail currents after power-up, a shoot-through between bank switches shows here
let rail_current = abs(i(vpp)) + abs(i(vrd)) + abs(i(vnn))
meas tran rail_peak max rail_current from=4u to=72u
let rail_peak_ma = 1000 * rail_peak
echo "rail_peak_ma = $&rail_peak_ma"
set wr_singlescale
set wr_vecnames
wrdata function.dat v(WL_FAR) v(ready) v(expect) v(check) v(hold) v(VTOP) v(VBOT) v(VISO) v(VMID) v(strobe)
.endc
.end
