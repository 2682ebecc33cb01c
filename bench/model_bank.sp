Model block run: the bank through the twelve mode changes, strobe low
* =============================================================================
* model_bank.sp  Supply energy of the bank over each mode change
* =============================================================================
* The model takes each change's energy from this run. The strobe stays low,
* so the row's own energy per strobe is the pull runs' alone.

.include ../circuit/wordline.sp
.include control.sp
.include row_load.sp
.include bank.sp

* ---------------------------------------------------------------- supplies
vdd   VDD   0 {vdd}
vpp   VPP   0 pwl(0 0 2.5u 0 3.5u {vpp})
vrd   VRD   0 pwl(0 0 2.5u 0 3.5u {vrd})
vnn   VNN   0 pwl(0 0 2.5u 0 3.5u {vnn})

* ---------------------------------------------------------------- clock and inputs
vclk  clk_src 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
rclk  clk_src clk 1k
vrst  rst_src 0 pwl(0 0 4u 0 4.001u {vdd})
rrst  rst_src rst_n 1k

* idle write read write erase read erase idle read idle erase write idle,
* a change every 2 us, and 3 us where erase is left or entered
vm1   m1_src 0 pwl(0 0   7.5u 0 7.501u {vdd}   9.5u {vdd} 9.501u 0
+ 11.5u 0 11.501u {vdd}   20.8u {vdd} 20.801u 0   23.9u 0 23.901u {vdd}
+ 25.9u {vdd} 25.901u 0   27.9u 0 27.901u {vdd}   31u {vdd} 31.001u 0)
vm0   m0_src 0 pwl(0 0   5.5u 0 5.501u {vdd}   7.5u {vdd} 7.501u 0
+ 9.5u 0 9.501u {vdd}   14.6u {vdd} 14.601u 0   17.7u 0 17.701u {vdd}
+ 20.8u {vdd} 20.801u 0   27.9u 0 27.901u {vdd}   34.1u {vdd} 34.101u 0)
rm1   m1_src mode1 1k
rm0   m0_src mode0 1k
vstb  stb_src 0 0
xstb  stb_src 0 0 VDD VDD strobe sky130_fd_sc_hd__buf_4

* ---------------------------------------------------------------- macro and bank
xctl  clk rst_n mode1 mode0 strobe VDD 0 en_pos en_neg park_pos park_neg
+ sel_top_vpp sel_top_vrd sel_top_gnd sel_iso_vpp sel_bot_vnn sel_bot_gnd sel_iso_vnn
+ ready control
xwl   strobe en_pos park_pos en_neg park_neg sel_top_vpp sel_top_vrd sel_top_gnd
+ sel_iso_vpp sel_bot_vnn sel_bot_gnd sel_iso_vnn VDD VPP VRD VNN 0 VTOP VBOT VISO
+ VMID WL wordline
xwells VBOT VNN VPP 0 wells
xrow  WL WL_FAR 0 row_load
xbank xwl.xrow.qp xwl.xrow.qn VTOP VBOT VISO VPP 0 bank

.tran 5n 36.1u
.control
save v(VDD) v(VPP) v(VRD) v(VNN) i(vdd) i(vpp) i(vrd) i(vnn) v(ready)
run

* energy drawn from the four supplies by the whole bank of 64 rows
let supply = -(v(VDD) * i(vdd) + v(VPP) * i(vpp) + v(VRD) * i(vrd) + v(VNN) * i(vnn))
meas tran e_idle_write  integ supply from=5.5u  to=7.5u
meas tran e_write_read  integ supply from=7.5u  to=9.5u
meas tran e_read_write  integ supply from=9.5u  to=11.5u
meas tran e_write_erase integ supply from=11.5u to=14.6u
meas tran e_erase_read  integ supply from=14.6u to=17.7u
meas tran e_read_erase  integ supply from=17.7u to=20.8u
meas tran e_erase_idle  integ supply from=20.8u to=23.9u
meas tran e_idle_read   integ supply from=23.9u to=25.9u
meas tran e_read_idle   integ supply from=25.9u to=27.9u
meas tran e_idle_erase  integ supply from=27.9u to=31u
meas tran e_erase_write integ supply from=31u   to=34.1u
meas tran e_write_idle  integ supply from=34.1u to=36.1u

* ready must be back before each window ends, or the window missed a step
meas tran ready_1 find v(ready) at=7.49u
meas tran ready_2 find v(ready) at=9.49u
meas tran ready_3 find v(ready) at=11.49u
meas tran ready_4 find v(ready) at=14.59u
meas tran ready_5 find v(ready) at=17.69u
meas tran ready_6 find v(ready) at=20.79u
meas tran ready_7 find v(ready) at=23.89u
meas tran ready_8 find v(ready) at=25.89u
meas tran ready_9 find v(ready) at=27.89u
meas tran ready_10 find v(ready) at=30.99u
meas tran ready_11 find v(ready) at=34.09u
meas tran ready_12 find v(ready) at=36.09u
let ready_low = (ready_1 lt 0.9) + (ready_2 lt 0.9) + (ready_3 lt 0.9) + (ready_4 lt 0.9) + (ready_5 lt 0.9) + (ready_6 lt 0.9) + (ready_7 lt 0.9) + (ready_8 lt 0.9) + (ready_9 lt 0.9) + (ready_10 lt 0.9) + (ready_11 lt 0.9) + (ready_12 lt 0.9)

* request to ready of each change
meas tran up_idle_write when v(ready)=0.9 rise=1 td=5.5u
meas tran up_write_read when v(ready)=0.9 rise=1 td=7.5u
meas tran up_read_write when v(ready)=0.9 rise=1 td=9.5u
meas tran up_write_erase when v(ready)=0.9 rise=1 td=11.5u
meas tran up_erase_read when v(ready)=0.9 rise=1 td=14.6u
meas tran up_read_erase when v(ready)=0.9 rise=1 td=17.7u
meas tran up_erase_idle when v(ready)=0.9 rise=1 td=20.8u
meas tran up_idle_read when v(ready)=0.9 rise=1 td=23.9u
meas tran up_read_idle when v(ready)=0.9 rise=1 td=25.9u
meas tran up_idle_erase when v(ready)=0.9 rise=1 td=27.9u
meas tran up_erase_write when v(ready)=0.9 rise=1 td=31u
meas tran up_write_idle when v(ready)=0.9 rise=1 td=34.1u
let bank_time_idle_write_ns = 1e9 * (up_idle_write - 5.5e-6)
let bank_time_write_read_ns = 1e9 * (up_write_read - 7.5e-6)
let bank_time_read_write_ns = 1e9 * (up_read_write - 9.5e-6)
let bank_time_write_erase_ns = 1e9 * (up_write_erase - 11.5e-6)
let bank_time_erase_read_ns = 1e9 * (up_erase_read - 14.6e-6)
let bank_time_read_erase_ns = 1e9 * (up_read_erase - 17.7e-6)
let bank_time_erase_idle_ns = 1e9 * (up_erase_idle - 20.8e-6)
let bank_time_idle_read_ns = 1e9 * (up_idle_read - 23.9e-6)
let bank_time_read_idle_ns = 1e9 * (up_read_idle - 25.9e-6)
let bank_time_idle_erase_ns = 1e9 * (up_idle_erase - 27.9e-6)
let bank_time_erase_write_ns = 1e9 * (up_erase_write - 31e-6)
let bank_time_write_idle_ns = 1e9 * (up_write_idle - 34.1e-6)

let bank_idle_write_pj  = 1e12 * e_idle_write
let bank_write_read_pj  = 1e12 * e_write_read
let bank_read_write_pj  = 1e12 * e_read_write
let bank_write_erase_pj = 1e12 * e_write_erase
let bank_erase_read_pj  = 1e12 * e_erase_read
let bank_read_erase_pj  = 1e12 * e_read_erase
let bank_erase_idle_pj  = 1e12 * e_erase_idle
let bank_idle_read_pj   = 1e12 * e_idle_read
let bank_read_idle_pj   = 1e12 * e_read_idle
let bank_idle_erase_pj  = 1e12 * e_idle_erase
let bank_erase_write_pj = 1e12 * e_erase_write
let bank_write_idle_pj  = 1e12 * e_write_idle
echo "bank_ready_low = $&ready_low"
echo "bank_idle_write_pj = $&bank_idle_write_pj"
echo "bank_write_read_pj = $&bank_write_read_pj"
echo "bank_read_write_pj = $&bank_read_write_pj"
echo "bank_write_erase_pj = $&bank_write_erase_pj"
echo "bank_erase_read_pj = $&bank_erase_read_pj"
echo "bank_read_erase_pj = $&bank_read_erase_pj"
echo "bank_erase_idle_pj = $&bank_erase_idle_pj"
echo "bank_idle_read_pj = $&bank_idle_read_pj"
echo "bank_read_idle_pj = $&bank_read_idle_pj"
echo "bank_idle_erase_pj = $&bank_idle_erase_pj"
echo "bank_erase_write_pj = $&bank_erase_write_pj"
echo "bank_write_idle_pj = $&bank_write_idle_pj"
echo "bank_time_idle_write_ns = $&bank_time_idle_write_ns"
echo "bank_time_write_read_ns = $&bank_time_write_read_ns"
echo "bank_time_read_write_ns = $&bank_time_read_write_ns"
echo "bank_time_write_erase_ns = $&bank_time_write_erase_ns"
echo "bank_time_erase_read_ns = $&bank_time_erase_read_ns"
echo "bank_time_read_erase_ns = $&bank_time_read_erase_ns"
echo "bank_time_erase_idle_ns = $&bank_time_erase_idle_ns"
echo "bank_time_idle_read_ns = $&bank_time_idle_read_ns"
echo "bank_time_read_idle_ns = $&bank_time_read_idle_ns"
echo "bank_time_idle_erase_ns = $&bank_time_idle_erase_ns"
echo "bank_time_erase_write_ns = $&bank_time_erase_write_ns"
echo "bank_time_write_idle_ns = $&bank_time_write_idle_ns"
.endc
