Word-line macro rail current and delay bench through a supply impedance
* =============================================================================
* rails.sp  Rail currents and delay through a supply impedance
* =============================================================================

.include harness.sp
.include macro.sp

* ---------------------------------------------------------------- supply path
* Board and package path of each high rail, and the decoupling capacitor at
* the macro's rail pin with its series resistance. The HVGND return and VDD
* stay ideal. The capacitor's mounting inductance is left at 0, because
* 0.5 nH rings with the rails' own capacitance and doubles the run time, and
* it moves the delay by under 0.1 ns at tt.
.param rsource   = 1
.param lsource   = 5n
.param cdecouple = 100n
.param resr      = 20m
.param lesl      = 0

.subckt supply_path source pin HVGND
rpath   source  path     {rsource}
lpath   path    pin      {lsource}
rdec    pin     dec_esl  {resr}
ldec    dec_esl dec_cap  {lesl}
cdec    dec_cap HVGND    {cdecouple}
.ends supply_path

* ---------------------------------------------------------------- supplies
vdd   VDD      0 {vdd}
vpp   vpp_src  0 pwl(0 0 2.5u 0 3.5u {vpp})
vrd   vrd_src  0 pwl(0 0 2.5u 0 3.5u {vrd})
vnn   vnn_src  0 pwl(0 0 2.5u 0 3.5u {vnn})

xpvpp vpp_src  vpp_pin 0 supply_path
xpvrd vrd_src  vrd_pin 0 supply_path
xpvnn vnn_src  vnn_pin 0 supply_path

* Pin senses, each positive for the current that its supply delivers
vs_vpp vpp_pin VPP     0
vs_vrd vrd_pin VRD     0
vs_vnn VNN     vnn_pin 0

* ---------------------------------------------------------------- inputs
vclk  clk_src 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst  rst_src 0 pwl(0 0 4u 0 4.001u {vdd})

* write from 4.0, read from 6.2, erase from 8.3, each strobed once 500 ns
* high and then left a whole 1 us period before the next change
vm1   m1_src 0 pwl(0 0 6.2u 0 6.201u {vdd})
vm0   m0_src 0 pwl(0 0 4.0u 0 4.001u {vdd} 6.2u {vdd} 6.201u 0 8.3u 0 8.301u {vdd})

vstb  stb_pulse 0 pwl(0 0 5.0u 0 5.001u {vdd} 5.5u {vdd} 5.501u 0
+ 7.2u 0 7.201u {vdd} 7.7u {vdd} 7.701u 0 10.6u 0 10.601u {vdd} 11.1u {vdd} 11.101u 0)
rstb  stb_pulse stb_src 1k

* =============================================================================
* Run and figures
* =============================================================================

.tran 2n 11.7u
.control
save v(strobe) v(WL_FAR) v(VDD) v(VPP) v(VRD) v(VNN)
+ i(vs_vpp) i(vs_vrd) i(vs_vnn) e.xbank.eqp#branch e.xbank.eqn#branch
run

let half    = v(VDD)[length(v(VDD)) - 1] / 2
let vpp_end = v(VPP)[length(v(VPP)) - 1]
let vrd_end = v(VRD)[length(v(VRD)) - 1]
let vnn_end = v(VNN)[length(v(VNN)) - 1]

* ---------------------------------------------------------------- delay
* Strobe edge to 90 % of each transition at the far end, as in the edges bench
let high = 0.9 * vpp_end
let low  = 0.1 * vpp_end
meas tran write_work trig v(strobe) val=$&half rise=1 td=4.9u  targ v(WL_FAR) val=$&high rise=1 td=4.9u
meas tran write_back trig v(strobe) val=$&half fall=1 td=5.4u  targ v(WL_FAR) val=$&low  fall=1 td=5.4u

let high = 0.9 * vrd_end
let low  = 0.1 * vrd_end
meas tran read_work  trig v(strobe) val=$&half rise=1 td=7.1u  targ v(WL_FAR) val=$&high rise=1 td=7.1u
meas tran read_back  trig v(strobe) val=$&half fall=1 td=7.6u  targ v(WL_FAR) val=$&low  fall=1 td=7.6u

let high = 0.9 * vnn_end
let low  = 0.1 * vnn_end
meas tran erase_work trig v(strobe) val=$&half rise=1 td=10.5u targ v(WL_FAR) val=$&high fall=1 td=10.5u
meas tran erase_back trig v(strobe) val=$&half fall=1 td=11.0u targ v(WL_FAR) val=$&low  rise=1 td=11.0u

let delay_write_ns = 1e9 * (write_work + write_back + abs(write_work - write_back)) / 2
let delay_read_ns  = 1e9 * (read_work  + read_back  + abs(read_work  - read_back))  / 2
let delay_erase_ns = 1e9 * (erase_work + erase_back + abs(erase_work - erase_back)) / 2
let delay_pair     = (delay_write_ns + delay_read_ns + abs(delay_write_ns - delay_read_ns)) / 2
let delay_max_ns   = (delay_pair + delay_erase_ns + abs(delay_pair - delay_erase_ns)) / 2
let write_work_ns   = 1e9 * write_work
let write_return_ns = 1e9 * write_back
let read_work_ns    = 1e9 * read_work
let read_return_ns  = 1e9 * read_back
let erase_work_ns   = 1e9 * erase_work
let erase_return_ns = 1e9 * erase_back

* ---------------------------------------------------------------- windows
* One 1 us strobe period from each work edge, and its work half
meas tran write_edge when v(strobe)=$&half rise=1 td=4.9u
meas tran read_edge  when v(strobe)=$&half rise=1 td=7.1u
meas tran erase_edge when v(strobe)=$&half rise=1 td=10.5u
let write_half = write_edge + 500n
let write_end  = write_edge + 1u
let read_half  = read_edge + 500n
let read_end   = read_edge + 1u
let erase_half = erase_edge + 500n
let erase_end  = erase_edge + 1u

* ---------------------------------------------------------------- rail currents
* Peaks are magnitudes, averages keep the sign of the delivered current
let vpp_ma = 1e3 * abs(i(vs_vpp))
let vrd_ma = 1e3 * abs(i(vs_vrd))
let vnn_ma = 1e3 * abs(i(vs_vnn))
let vpp_ua = 1e6 * i(vs_vpp)
let vrd_ua = 1e6 * i(vs_vrd)
let vnn_ua = 1e6 * i(vs_vnn)

meas tran vpp_write_peak_ma max vpp_ma from=$&write_edge to=$&write_end
meas tran vpp_write_avg_ua  avg vpp_ua from=$&write_edge to=$&write_end
meas tran vpp_write_work_ua avg vpp_ua from=$&write_edge to=$&write_half
meas tran vrd_write_peak_ma max vrd_ma from=$&write_edge to=$&write_end
meas tran vrd_write_avg_ua  avg vrd_ua from=$&write_edge to=$&write_end
meas tran vrd_write_work_ua avg vrd_ua from=$&write_edge to=$&write_half
meas tran vnn_write_peak_ma max vnn_ma from=$&write_edge to=$&write_end
meas tran vnn_write_avg_ua  avg vnn_ua from=$&write_edge to=$&write_end
meas tran vnn_write_work_ua avg vnn_ua from=$&write_edge to=$&write_half

meas tran vpp_read_peak_ma max vpp_ma from=$&read_edge to=$&read_end
meas tran vpp_read_avg_ua  avg vpp_ua from=$&read_edge to=$&read_end
meas tran vpp_read_work_ua avg vpp_ua from=$&read_edge to=$&read_half
meas tran vrd_read_peak_ma max vrd_ma from=$&read_edge to=$&read_end
meas tran vrd_read_avg_ua  avg vrd_ua from=$&read_edge to=$&read_end
meas tran vrd_read_work_ua avg vrd_ua from=$&read_edge to=$&read_half
meas tran vnn_read_peak_ma max vnn_ma from=$&read_edge to=$&read_end
meas tran vnn_read_avg_ua  avg vnn_ua from=$&read_edge to=$&read_end
meas tran vnn_read_work_ua avg vnn_ua from=$&read_edge to=$&read_half

meas tran vpp_erase_peak_ma max vpp_ma from=$&erase_edge to=$&erase_end
meas tran vpp_erase_avg_ua  avg vpp_ua from=$&erase_edge to=$&erase_end
meas tran vpp_erase_work_ua avg vpp_ua from=$&erase_edge to=$&erase_half
meas tran vrd_erase_peak_ma max vrd_ma from=$&erase_edge to=$&erase_end
meas tran vrd_erase_avg_ua  avg vrd_ua from=$&erase_edge to=$&erase_end
meas tran vrd_erase_work_ua avg vrd_ua from=$&erase_edge to=$&erase_half
meas tran vnn_erase_peak_ma max vnn_ma from=$&erase_edge to=$&erase_end
meas tran vnn_erase_avg_ua  avg vnn_ua from=$&erase_edge to=$&erase_end
meas tran vnn_erase_work_ua avg vnn_ua from=$&erase_edge to=$&erase_half

* ---------------------------------------------------------------- aggregate gates
* The 63 rows' QP and QN follow the live row through bench sources, so the
* gate charge that their shifters would draw from VPP, or return to VNN, is
* not in the pin currents. It is read from those sources and printed apart.
let qp_out     = -e.xbank.eqp#branch
let qn_out     = -e.xbank.eqn#branch
let qp_up_ua   = 1e6 * (qp_out + abs(qp_out)) / 2
let qn_down_ua = 1e6 * (abs(qn_out) - qn_out) / 2
meas tran gate_vpp_write_ua avg qp_up_ua   from=$&write_edge to=$&write_end
meas tran gate_vpp_read_ua  avg qp_up_ua   from=$&read_edge  to=$&read_end
meas tran gate_vnn_erase_ua avg qn_down_ua from=$&erase_edge to=$&erase_end

* ---------------------------------------------------------------- pin droop
meas tran vpp_write_min  min v(VPP) from=$&write_edge to=$&write_end
meas tran vrd_read_min   min v(VRD) from=$&read_edge  to=$&read_end
meas tran vnn_erase_max  max v(VNN) from=$&erase_edge to=$&erase_end
let vpp_write_droop_mv = 1000 * (vpp_end - vpp_write_min)
let vrd_read_droop_mv  = 1000 * (vrd_end - vrd_read_min)
let vnn_erase_droop_mv = 1000 * (vnn_erase_max - vnn_end)

* ---------------------------------------------------------------- print
echo "delay_write_ns = $&delay_write_ns"
echo "delay_read_ns = $&delay_read_ns"
echo "delay_erase_ns = $&delay_erase_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "write_work_ns = $&write_work_ns"
echo "write_return_ns = $&write_return_ns"
echo "read_work_ns = $&read_work_ns"
echo "read_return_ns = $&read_return_ns"
echo "erase_work_ns = $&erase_work_ns"
echo "erase_return_ns = $&erase_return_ns"

echo "vpp_write_droop_mv = $&vpp_write_droop_mv"
echo "vrd_read_droop_mv = $&vrd_read_droop_mv"
echo "vnn_erase_droop_mv = $&vnn_erase_droop_mv"
.endc
.end
