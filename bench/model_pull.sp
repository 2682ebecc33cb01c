Model block run: one driver row into two lumped loads
* =============================================================================
* model_pull.sp  Driver pull paths into lumped loads, one mode
* =============================================================================
* The model bench sets the mode's rail levels and gating below. Two drivers
* on the same strobe carry 1 pF and 3 pF, so the slope of delay against load
* gives the pull path's resistance and the intercept its turn-on time.

.include ../circuit/driver.sp
.include wells.sp

.param cload_small = 1p
.param cload_large = 3p
.param top_level   = {vpp}
.param bot_level   = 0
.param iso_level   = {vpp}
.param en_pos_on   = 1
.param park_pos_on = 0
.param en_neg_on   = 0
.param park_neg_on = 1
.param vmid_level  = {(vpp + vnn) / 2}

* ---------------------------------------------------------------- supplies
* The bank rails come through 1 Ohm, so the lumped runs see the row's own
* path. The bank's share is the legs run's.
vdd   VDD     0 {vdd}
vpp   VPP     0 pwl(0 0 0.2u 0 0.7u {vpp})
vnn   VNN     0 pwl(0 0 0.2u 0 0.7u {vnn})
vtop  top_src 0 pwl(0 0 0.2u 0 0.7u {top_level})
vbot  bot_src 0 pwl(0 0 0.2u 0 0.7u {bot_level})
viso  iso_src 0 pwl(0 0 0.2u 0 0.7u {iso_level})
vmid  mid_src 0 pwl(0 0 0.2u 0 0.7u {vmid_level})
rtop  top_src VTOP 1
rbot  bot_src VBOT 1
riso  iso_src VISO 100
rmid  mid_src VMID 2.25meg
cmid  VMID 0 20p

* ---------------------------------------------------------------- pin sense
vs_top_small VTOP top_small 0
vs_top_large VTOP top_large 0
vs_bot_small VBOT bot_small 0
vs_bot_large VBOT bot_large 0
vs_vpp_small VPP  vpp_small 0
vs_vpp_large VPP  vpp_large 0
vs_vnn_small VNN  vnn_small 0
vs_vnn_large VNN  vnn_large 0
vs_vdd_small VDD  vdd_small 0
vs_vdd_large VDD  vdd_large 0

* ---------------------------------------------------------------- controls
* Both shifters at stop until 1.5 us, then the mode's gating, then one strobe
* pulse from 2.0 to 2.5 us
vstb  stb_src 0 pwl(0 0 2.0u 0 2.001u {vdd} 2.5u {vdd} 2.501u 0)
ven_p enp_src 0 pwl(0 0 1.5u 0 1.501u {vdd * en_pos_on})
vpk_p pkp_src 0 pwl(0 0 1.5u 0 1.501u {vdd * park_pos_on})
ven_n enn_src 0 pwl(0 0 1.5u 0 1.501u {vdd * en_neg_on})
vpk_n pkn_src 0 pwl(0 0 1.5u 0 1.501u {vdd * park_neg_on})

xbstb stb_src 0 0 VDD VDD strobe   sky130_fd_sc_hd__buf_4
xbenp enp_src 0 0 VDD VDD en_pos   sky130_fd_sc_hd__buf_2
xbpkp pkp_src 0 0 VDD VDD park_pos sky130_fd_sc_hd__buf_2
xbenn enn_src 0 0 VDD VDD en_neg   sky130_fd_sc_hd__buf_2
xbpkn pkn_src 0 0 VDD VDD park_neg sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- rows
xsmall strobe en_pos park_pos en_neg park_neg vdd_small vpp_small vnn_small VMID 0
+ top_small bot_small VISO wl_small driver
xlarge strobe en_pos park_pos en_neg park_neg vdd_large vpp_large vnn_large VMID 0
+ top_large bot_large VISO wl_large driver
xwells_small bot_small vnn_small vpp_small 0 wells
xwells_large bot_large vnn_large vpp_large 0 wells
cl_small wl_small 0 {cload_small}
cl_large wl_large 0 {cload_large}

.tran 0.5n 3u
.control
save v(strobe) v(wl_small) v(wl_large) v(top_small) v(bot_small) v(VTOP) v(VBOT)
+ i(vs_top_small) i(vs_top_large) i(vs_bot_small) i(vs_bot_large)
+ i(vs_vpp_small) i(vs_vpp_large) i(vs_vnn_small) i(vs_vnn_large)
+ i(vs_vdd_small) i(vs_vdd_large) v(VDD) v(VPP) v(VNN)
run

let half = v(VDD)[length(v(VDD)) - 1] / 2
let work = v(VTOP)[length(v(VTOP)) - 1] + v(VBOT)[length(v(VBOT)) - 1]
let high = 0.9 * work
let low  = 0.1 * work

* work edge to 90 % and return edge to 10 % of the mode's level
if work > 0
  meas tran work_small trig v(strobe) val=$&half rise=1 td=1.9u targ v(wl_small) val=$&high rise=1 td=1.9u
  meas tran work_large trig v(strobe) val=$&half rise=1 td=1.9u targ v(wl_large) val=$&high rise=1 td=1.9u
  meas tran back_small trig v(strobe) val=$&half fall=1 td=2.4u targ v(wl_small) val=$&low fall=1 td=2.4u
  meas tran back_large trig v(strobe) val=$&half fall=1 td=2.4u targ v(wl_large) val=$&low fall=1 td=2.4u
  meas tran edge_work_small trig v(wl_small) val=$&low rise=1 td=1.9u targ v(wl_small) val=$&high rise=1 td=1.9u
  meas tran edge_work_large trig v(wl_large) val=$&low rise=1 td=1.9u targ v(wl_large) val=$&high rise=1 td=1.9u
  meas tran edge_back_small trig v(wl_small) val=$&high fall=1 td=2.4u targ v(wl_small) val=$&low fall=1 td=2.4u
  meas tran edge_back_large trig v(wl_large) val=$&high fall=1 td=2.4u targ v(wl_large) val=$&low fall=1 td=2.4u
else
  meas tran work_small trig v(strobe) val=$&half rise=1 td=1.9u targ v(wl_small) val=$&high fall=1 td=1.9u
  meas tran work_large trig v(strobe) val=$&half rise=1 td=1.9u targ v(wl_large) val=$&high fall=1 td=1.9u
  meas tran back_small trig v(strobe) val=$&half fall=1 td=2.4u targ v(wl_small) val=$&low rise=1 td=2.4u
  meas tran back_large trig v(strobe) val=$&half fall=1 td=2.4u targ v(wl_large) val=$&low rise=1 td=2.4u
  meas tran edge_work_small trig v(wl_small) val=$&low fall=1 td=1.9u targ v(wl_small) val=$&high fall=1 td=1.9u
  meas tran edge_work_large trig v(wl_large) val=$&low fall=1 td=1.9u targ v(wl_large) val=$&high fall=1 td=1.9u
  meas tran edge_back_small trig v(wl_small) val=$&high rise=1 td=2.4u targ v(wl_small) val=$&low rise=1 td=2.4u
  meas tran edge_back_large trig v(wl_large) val=$&high rise=1 td=2.4u targ v(wl_large) val=$&low rise=1 td=2.4u
end

* level left at the end of the work half, and the charge of one strobe cycle
meas tran level_small find v(wl_small) at=2.49u
meas tran top_small find v(top_small) at=2.49u
meas tran bot_small find v(bot_small) at=2.49u
let rail_small = i(vs_top_small) + i(vs_bot_small)
let rail_large = i(vs_top_large) + i(vs_bot_large)
meas tran q_rail_small integ rail_small from=1.99u to=2.99u
meas tran q_rail_large integ rail_large from=1.99u to=2.99u
meas tran q_vpp_small integ i(vs_vpp_small) from=1.99u to=2.99u
meas tran q_vpp_large integ i(vs_vpp_large) from=1.99u to=2.99u
meas tran q_vnn_small integ i(vs_vnn_small) from=1.99u to=2.99u
meas tran q_vnn_large integ i(vs_vnn_large) from=1.99u to=2.99u
meas tran q_vdd_small integ i(vs_vdd_small) from=1.99u to=2.99u
meas tran q_vdd_large integ i(vs_vdd_large) from=1.99u to=2.99u

let work_small_ns = 1e9 * work_small
let work_large_ns = 1e9 * work_large
let back_small_ns = 1e9 * back_small
let back_large_ns = 1e9 * back_large
let edge_work_small_ns = 1e9 * edge_work_small
let edge_work_large_ns = 1e9 * edge_work_large
let edge_back_small_ns = 1e9 * edge_back_small
let edge_back_large_ns = 1e9 * edge_back_large
let level_error_mv = 1000 * (level_small - top_small - bot_small)
let q_rail_small_pc = 1e12 * q_rail_small
let q_rail_large_pc = 1e12 * q_rail_large
let q_vpp_small_pc = 1e12 * q_vpp_small
let q_vpp_large_pc = 1e12 * q_vpp_large
let q_vnn_small_pc = 1e12 * q_vnn_small
let q_vnn_large_pc = 1e12 * q_vnn_large
let q_vdd_small_pc = 1e12 * q_vdd_small
let q_vdd_large_pc = 1e12 * q_vdd_large
echo "pull_work_small_ns = $&work_small_ns"
echo "pull_work_large_ns = $&work_large_ns"
echo "pull_back_small_ns = $&back_small_ns"
echo "pull_back_large_ns = $&back_large_ns"
echo "pull_edge_work_small_ns = $&edge_work_small_ns"
echo "pull_edge_work_large_ns = $&edge_work_large_ns"
echo "pull_edge_back_small_ns = $&edge_back_small_ns"
echo "pull_edge_back_large_ns = $&edge_back_large_ns"
echo "pull_level_error_mv = $&level_error_mv"
echo "pull_q_rail_small_pc = $&q_rail_small_pc"
echo "pull_q_rail_large_pc = $&q_rail_large_pc"
echo "pull_q_vpp_small_pc = $&q_vpp_small_pc"
echo "pull_q_vpp_large_pc = $&q_vpp_large_pc"
echo "pull_q_vnn_small_pc = $&q_vnn_small_pc"
echo "pull_q_vnn_large_pc = $&q_vnn_large_pc"
echo "pull_q_vdd_small_pc = $&q_vdd_small_pc"
echo "pull_q_vdd_large_pc = $&q_vdd_large_pc"
.endc
.end
