Word-line macro delay and edge bench
* =============================================================================
* edges.sp  Delay, edges and read level with the bank live
* =============================================================================

.include harness.sp
.include macro.sp

* ---------------------------------------------------------------- supplies
* Ideal rail sources with no decoupling. The rails bench repeats the delay
* through a stated supply impedance.
vdd   VDD   0 {vdd}
vpp   VPP   0 pwl(0 0 2.5u 0 3.5u {vpp})
vrd   VRD   0 pwl(0 0 2.5u 0 3.5u {vrd})
vnn   VNN   0 pwl(0 0 2.5u 0 3.5u {vnn})

* ---------------------------------------------------------------- inputs
vclk  clk_src 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst  rst_src 0 pwl(0 0 4u 0 4.001u {vdd})

* write from 4.0, read from 6.7, erase from 8.7
vm1   m1_src 0 pwl(0 0 6.7u 0 6.701u {vdd})
vm0   m0_src 0 pwl(0 0 4.0u 0 4.001u {vdd} 6.7u {vdd} 6.701u 0 8.7u 0 8.701u {vdd})

vstb  stb_src 0 pwl(0 0 6.0u 0 6.001u {vdd} 6.5u {vdd} 6.501u 0
+ 8.0u 0 8.001u {vdd} 8.5u {vdd} 8.501u 0 11.0u 0 11.001u {vdd} 11.5u {vdd} 11.501u 0)

.tran 2n 12u
.control
save v(strobe) v(WL_FAR) v(VDD) v(VPP) v(VRD) v(VNN) v(ready)
run

let half   = v(VDD)[length(v(VDD)) - 1] / 2
let vpp_end = v(VPP)[length(v(VPP)) - 1]
let vrd_end = v(VRD)[length(v(VRD)) - 1]
let vnn_end = v(VNN)[length(v(VNN)) - 1]

* write, both strobe edges, each to 90 % of its own transition
let high = 0.9 * vpp_end
let low  = 0.1 * vpp_end
meas tran write_work  trig v(strobe) val=$&half rise=1 td=5.9u targ v(WL_FAR) val=$&high rise=1 td=5.9u
meas tran write_back  trig v(strobe) val=$&half fall=1 td=6.4u targ v(WL_FAR) val=$&low fall=1 td=6.4u
meas tran write_rise  trig v(WL_FAR) val=$&low rise=1 td=5.9u targ v(WL_FAR) val=$&high rise=1 td=5.9u
meas tran write_fall  trig v(WL_FAR) val=$&high fall=1 td=6.4u targ v(WL_FAR) val=$&low fall=1 td=6.4u

* read
let high = 0.9 * vrd_end
let low  = 0.1 * vrd_end
meas tran read_work   trig v(strobe) val=$&half rise=1 td=7.9u targ v(WL_FAR) val=$&high rise=1 td=7.9u
meas tran read_back   trig v(strobe) val=$&half fall=1 td=8.4u targ v(WL_FAR) val=$&low fall=1 td=8.4u
meas tran read_rise   trig v(WL_FAR) val=$&low rise=1 td=7.9u targ v(WL_FAR) val=$&high rise=1 td=7.9u
meas tran read_fall   trig v(WL_FAR) val=$&high fall=1 td=8.4u targ v(WL_FAR) val=$&low fall=1 td=8.4u

* erase, WL moves down and back up
let high = 0.9 * vnn_end
let low  = 0.1 * vnn_end
meas tran erase_work  trig v(strobe) val=$&half rise=1 td=10.9u targ v(WL_FAR) val=$&high fall=1 td=10.9u
meas tran erase_back  trig v(strobe) val=$&half fall=1 td=11.4u targ v(WL_FAR) val=$&low rise=1 td=11.4u
meas tran erase_fall  trig v(WL_FAR) val=$&low fall=1 td=10.9u targ v(WL_FAR) val=$&high fall=1 td=10.9u
meas tran erase_rise  trig v(WL_FAR) val=$&high rise=1 td=11.4u targ v(WL_FAR) val=$&low rise=1 td=11.4u

* read level 200 ns after the work edge
meas tran read_edge when v(strobe)=$&half rise=1 td=7.9u
let sample = read_edge + 200n
meas tran read_wl find v(WL_FAR) at=$&sample

* figures, each delay the worse of its two strobe edges
let delay_write_ns = 1e9 * (write_work + write_back + abs(write_work - write_back)) / 2
let delay_read_ns  = 1e9 * (read_work  + read_back  + abs(read_work  - read_back))  / 2
let delay_erase_ns = 1e9 * (erase_work + erase_back + abs(erase_work - erase_back)) / 2
let edge_write_ns  = 1e9 * (write_rise + write_fall + abs(write_rise - write_fall)) / 2
let edge_read_ns   = 1e9 * (read_rise  + read_fall  + abs(read_rise  - read_fall))  / 2
let edge_erase_ns  = 1e9 * (erase_rise + erase_fall + abs(erase_rise - erase_fall)) / 2
let delay_pair     = (delay_write_ns + delay_read_ns + abs(delay_write_ns - delay_read_ns)) / 2
let delay_max_ns   = (delay_pair + delay_erase_ns + abs(delay_pair - delay_erase_ns)) / 2
let read_error_mv  = 1000 * abs(read_wl - vrd_end)
let write_work_ns  = 1e9 * write_work
let write_back_ns  = 1e9 * write_back
let read_work_ns   = 1e9 * read_work
let read_back_ns   = 1e9 * read_back
let erase_work_ns  = 1e9 * erase_work
let erase_back_ns  = 1e9 * erase_back

echo "delay_write_ns = $&delay_write_ns"
echo "delay_read_ns = $&delay_read_ns"
echo "delay_erase_ns = $&delay_erase_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "edge_write_ns = $&edge_write_ns"
echo "edge_read_ns = $&edge_read_ns"
echo "edge_erase_ns = $&edge_erase_ns"
echo "read_error_mv = $&read_error_mv"
echo "write_work_ns = $&write_work_ns"
echo "write_return_ns = $&write_back_ns"
echo "read_work_ns = $&read_work_ns"
echo "read_return_ns = $&read_back_ns"
echo "erase_work_ns = $&erase_work_ns"
echo "erase_return_ns = $&erase_back_ns"

* waveforms for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(strobe) v(WL_FAR)
.endc
.end
