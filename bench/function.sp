Word-line macro function bench
* =============================================================================
* function.sp  Macro function bench, sequencer in d_cosim
* =============================================================================

.include harness.sp
.include macro.sp

* ---------------------------------------------------------------- supplies
* VDD first. The high rails ramp once reset has walked the rail selects to
* idle, as the datasheet requires.
vdd   VDD   0 {vdd}
vpp   VPP   0 pwl(0 0 2.5u 0 3.5u {vpp})
vrd   VRD   0 pwl(0 0 2.5u 0 3.5u {vrd})
vnn   VNN   0 pwl(0 0 2.5u 0 3.5u {vnn})

* ---------------------------------------------------------------- clock and inputs
vclk  clk_src 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)

* rst_n: released at 4.0, then asserted in erase with the strobe low (39.2)
* and high (45.3), in write with the strobe high (49.8) and in the middle of a
* change into erase (53.6)
vrst  rst_src 0 pwl(0 0 4u 0 4.001u {vdd}
+ 39.2u {vdd} 39.201u 0 41.2u 0 41.201u {vdd}
+ 45.3u {vdd} 45.301u 0 47.3u 0 47.301u {vdd}
+ 49.8u {vdd} 49.801u 0 51.8u 0 51.801u {vdd}
+ 53.6u {vdd} 53.601u 0 55.8u 0 55.801u {vdd})

* mode[1:0]: 00 idle, 01 write, 10 read, 11 erase. From 5.5 us the walk takes
* each of the twelve ordered changes once (idle write read write erase read
* erase idle read idle erase write idle), then sets up the resets, and last
* asks for erase at 57.3 and moves the request to read at 57.5.
vm1   m1_src 0 pwl(0 0   7.5u 0 7.501u {vdd}   9.5u {vdd} 9.501u 0
+ 11.5u 0 11.501u {vdd}   20.8u {vdd} 20.801u 0   23.9u 0 23.901u {vdd}
+ 25.9u {vdd} 25.901u 0   27.9u 0 27.901u {vdd}   31u {vdd} 31.001u 0
+ 36.1u 0 36.101u {vdd}   39.2u {vdd} 39.201u 0   42.7u 0 42.701u {vdd}
+ 45.3u {vdd} 45.301u 0   52.8u 0 52.801u {vdd}   53.6u {vdd} 53.601u 0
+ 57.3u 0 57.301u {vdd})
vm0   m0_src 0 pwl(0 0   5.5u 0 5.501u {vdd}   7.5u {vdd} 7.501u 0
+ 9.5u 0 9.501u {vdd}   14.6u {vdd} 14.601u 0   17.7u 0 17.701u {vdd}
+ 20.8u {vdd} 20.801u 0   27.9u 0 27.901u {vdd}   34.1u {vdd} 34.101u 0
+ 36.1u 0 36.101u {vdd}   39.2u {vdd} 39.201u 0   42.7u 0 42.701u {vdd}
+ 45.3u {vdd} 45.301u 0   48.3u 0 48.301u {vdd}   49.8u {vdd} 49.801u 0
+ 52.8u 0 52.801u {vdd}   53.6u {vdd} 53.601u 0   57.3u 0 57.301u {vdd}
+ 57.5u {vdd} 57.501u 0)

* strobe through a kit buffer, 1 ns source edges, one pulse in every mode
vstb  stb_src 0 pwl(0 0   4.5u 0 4.501u {vdd} 5u {vdd} 5.001u 0
+ 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0   8.5u 0 8.501u {vdd} 9u {vdd} 9.001u 0
+ 10.5u 0 10.501u {vdd} 11u {vdd} 11.001u 0   13.6u 0 13.601u {vdd} 14.1u {vdd} 14.101u 0
+ 16.7u 0 16.701u {vdd} 17.2u {vdd} 17.201u 0   19.8u 0 19.801u {vdd} 20.3u {vdd} 20.301u 0
+ 22.9u 0 22.901u {vdd} 23.4u {vdd} 23.401u 0   24.9u 0 24.901u {vdd} 25.4u {vdd} 25.401u 0
+ 26.9u 0 26.901u {vdd} 27.4u {vdd} 27.401u 0   30u 0 30.001u {vdd} 30.5u {vdd} 30.501u 0
+ 33.1u 0 33.101u {vdd} 33.6u {vdd} 33.601u 0   35.1u 0 35.101u {vdd} 35.6u {vdd} 35.601u 0
+ 38.2u 0 38.201u {vdd} 38.7u {vdd} 38.701u 0   41.7u 0 41.701u {vdd} 42.2u {vdd} 42.201u 0
+ 44.8u 0 44.801u {vdd} 47.3u {vdd} 47.301u 0   49.3u 0 49.301u {vdd} 51.8u {vdd} 51.801u 0
+ 56.3u 0 56.301u {vdd} 56.8u {vdd} 56.801u 0   61.8u 0 61.801u {vdd} 62.3u {vdd} 62.301u 0)

* ---------------------------------------------------------------- expectations
* check: WL within 0.1 V of expect and ready high. hold: WL within 0.5 V of
* HVGND, from 0.3 us after each request or reset until 0.2 us before the
* strobe of the new mode.
vexp  expect 0 pwl(0 0   6.8u 0 6.801u {vpp} 7u {vpp} 7.001u 0
+ 8.8u 0 8.801u {vrd} 9u {vrd} 9.001u 0   10.8u 0 10.801u {vpp} 11u {vpp} 11.001u 0
+ 13.9u 0 13.901u {vnn} 14.1u {vnn} 14.101u 0   17u 0 17.001u {vrd} 17.2u {vrd} 17.201u 0
+ 20.1u 0 20.101u {vnn} 20.3u {vnn} 20.301u 0   25.2u 0 25.201u {vrd} 25.4u {vrd} 25.401u 0
+ 30.3u 0 30.301u {vnn} 30.5u {vnn} 30.501u 0   33.4u 0 33.401u {vpp} 33.6u {vpp} 33.601u 0
+ 38.5u 0 38.501u {vnn} 38.7u {vnn} 38.701u 0   45.1u 0 45.101u {vnn} 45.3u {vnn} 45.301u 0
+ 49.6u 0 49.601u {vpp} 49.8u {vpp} 49.801u 0   62.1u 0 62.101u {vrd} 62.3u {vrd} 62.301u 0)
vchk  check 0 pwl(0 0   4.8u 0 4.801u 1 5u 1 5.001u 0
+ 5.3u 0 5.301u 1 5.4u 1 5.401u 0   6.8u 0 6.801u 1 7u 1 7.001u 0
+ 7.3u 0 7.301u 1 7.4u 1 7.401u 0   8.8u 0 8.801u 1 9u 1 9.001u 0
+ 9.3u 0 9.301u 1 9.4u 1 9.401u 0   10.8u 0 10.801u 1 11u 1 11.001u 0
+ 11.3u 0 11.301u 1 11.4u 1 11.401u 0   13.9u 0 13.901u 1 14.1u 1 14.101u 0
+ 14.4u 0 14.401u 1 14.5u 1 14.501u 0   17u 0 17.001u 1 17.2u 1 17.201u 0
+ 17.5u 0 17.501u 1 17.6u 1 17.601u 0   20.1u 0 20.101u 1 20.3u 1 20.301u 0
+ 20.6u 0 20.601u 1 20.7u 1 20.701u 0   23.2u 0 23.201u 1 23.4u 1 23.401u 0
+ 23.7u 0 23.701u 1 23.8u 1 23.801u 0   25.2u 0 25.201u 1 25.4u 1 25.401u 0
+ 25.7u 0 25.701u 1 25.8u 1 25.801u 0   27.2u 0 27.201u 1 27.4u 1 27.401u 0
+ 27.7u 0 27.701u 1 27.8u 1 27.801u 0   30.3u 0 30.301u 1 30.5u 1 30.501u 0
+ 30.8u 0 30.801u 1 30.9u 1 30.901u 0   33.4u 0 33.401u 1 33.6u 1 33.601u 0
+ 33.9u 0 33.901u 1 34u 1 34.001u 0   35.4u 0 35.401u 1 35.6u 1 35.601u 0
+ 35.9u 0 35.901u 1 36u 1 36.001u 0   38.5u 0 38.501u 1 38.7u 1 38.701u 0
+ 42u 0 42.001u 1 42.2u 1 42.201u 0   45.1u 0 45.101u 1 45.3u 1 45.301u 0
+ 47.8u 0 47.801u 1 47.9u 1 47.901u 0   49.6u 0 49.601u 1 49.8u 1 49.801u 0
+ 52.3u 0 52.301u 1 52.4u 1 52.401u 0   56.6u 0 56.601u 1 56.8u 1 56.801u 0
+ 62.1u 0 62.101u 1 62.3u 1 62.301u 0)
vhold hold 0 pwl(0 0   4u 0 4.001u 1 4.4u 1 4.401u 0
+ 5.8u 0 5.801u 1 6.3u 1 6.301u 0   7.8u 0 7.801u 1 8.3u 1 8.301u 0
+ 9.8u 0 9.801u 1 10.3u 1 10.301u 0   11.8u 0 11.801u 1 13.4u 1 13.401u 0
+ 14.9u 0 14.901u 1 16.5u 1 16.501u 0   18u 0 18.001u 1 19.6u 1 19.601u 0
+ 21.1u 0 21.101u 1 22.7u 1 22.701u 0   24.2u 0 24.201u 1 24.7u 1 24.701u 0
+ 26.2u 0 26.201u 1 26.7u 1 26.701u 0   28.2u 0 28.201u 1 29.8u 1 29.801u 0
+ 31.3u 0 31.301u 1 32.9u 1 32.901u 0   34.4u 0 34.401u 1 34.9u 1 34.901u 0
+ 36.4u 0 36.401u 1 38u 1 38.001u 0   39.5u 0 39.501u 1 41.6u 1 41.601u 0
+ 43u 0 43.001u 1 44.6u 1 44.601u 0   45.6u 0 45.601u 1 47.7u 1 47.701u 0
+ 48.6u 0 48.601u 1 49.1u 1 49.101u 0   50.1u 0 50.101u 1 52.2u 1 52.201u 0
+ 53.1u 0 53.101u 1 56.2u 1 56.201u 0   57.6u 0 57.601u 1 61.6u 1 61.601u 0)

.tran 5n 62.8u
.control
save v(WL_FAR) v(ready) v(expect) v(check) v(hold) v(VTOP) v(VBOT) v(VISO) v(VMID) v(strobe)
+ i(vpp) i(vrd) i(vnn)
run

* rail currents after power-up, a shoot-through between bank switches shows here
let rail_current = abs(i(vpp)) + abs(i(vrd)) + abs(i(vnn))
meas tran rail_peak max rail_current from=4u to=62.8u
let rail_peak_ma = 1000 * rail_peak
echo "rail_peak_ma = $&rail_peak_ma"
set wr_singlescale
set wr_vecnames
wrdata function.dat v(WL_FAR) v(ready) v(expect) v(check) v(hold) v(VTOP) v(VBOT) v(VISO) v(VMID) v(strobe)
.endc
.end
