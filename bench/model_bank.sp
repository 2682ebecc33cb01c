Model block run: the bank through the twelve mode changes, strobe low
* =============================================================================
* model_bank.sp  Supply energy of the bank over each mode change
* =============================================================================
* The model takes each change's energy from this run. The strobe stays low,
* so the row's own energy per strobe is the pull runs' alone.

.include harness.sp
.include macro.sp

* ---------------------------------------------------------------- supplies
vdd   VDD   0 {vdd}
vpp   VPP   0 pwl(0 0 2.5u 0 3.5u {vpp})
vrd   VRD   0 pwl(0 0 2.5u 0 3.5u {vrd})
vnn   VNN   0 pwl(0 0 2.5u 0 3.5u {vnn})

* ---------------------------------------------------------------- clock and inputs
vclk  clk_src 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst  rst_src 0 pwl(0 0 4u 0 4.001u {vdd})

* idle write read write erase read erase idle read idle erase write idle,
* a change every 1.2 us, and 2.3 us where erase is left or entered. Each
* window ends at least 0.4 us after ready.
vm1   m1_src 0 pwl(0 0   6.7u 0 6.701u {vdd}   7.9u {vdd} 7.901u 0
+ 9.1u 0 9.101u {vdd}   16u {vdd} 16.001u 0   18.3u 0 18.301u {vdd}
+ 19.5u {vdd} 19.501u 0   20.7u 0 20.701u {vdd}   23u {vdd} 23.001u 0)
vm0   m0_src 0 pwl(0 0   5.5u 0 5.501u {vdd}   6.7u {vdd} 6.701u 0
+ 7.9u 0 7.901u {vdd}   11.4u {vdd} 11.401u 0   13.7u 0 13.701u {vdd}
+ 16u {vdd} 16.001u 0   20.7u 0 20.701u {vdd}   25.3u {vdd} 25.301u 0)
vstb  stb_src 0 0

.tran 5n 26.5u
.control
save v(VDD) v(VPP) v(VRD) v(VNN) i(vdd) i(vpp) i(vrd) i(vnn) v(ready)
run

* energy drawn from the four supplies by the whole bank of 64 rows
let supply = -(v(VDD) * i(vdd) + v(VPP) * i(vpp) + v(VRD) * i(vrd) + v(VNN) * i(vnn))
meas tran e_idle_write integ supply from=5.5u to=6.7u
meas tran e_write_read integ supply from=6.7u to=7.9u
meas tran e_read_write integ supply from=7.9u to=9.1u
meas tran e_write_erase integ supply from=9.1u to=11.4u
meas tran e_erase_read integ supply from=11.4u to=13.7u
meas tran e_read_erase integ supply from=13.7u to=16u
meas tran e_erase_idle integ supply from=16u to=18.3u
meas tran e_idle_read integ supply from=18.3u to=19.5u
meas tran e_read_idle integ supply from=19.5u to=20.7u
meas tran e_idle_erase integ supply from=20.7u to=23u
meas tran e_erase_write integ supply from=23u to=25.3u
meas tran e_write_idle integ supply from=25.3u to=26.5u

* ready must be back before each window ends, or the window missed a step
meas tran ready_1 find v(ready) at=6.69u
meas tran ready_2 find v(ready) at=7.89u
meas tran ready_3 find v(ready) at=9.09u
meas tran ready_4 find v(ready) at=11.39u
meas tran ready_5 find v(ready) at=13.69u
meas tran ready_6 find v(ready) at=15.99u
meas tran ready_7 find v(ready) at=18.29u
meas tran ready_8 find v(ready) at=19.49u
meas tran ready_9 find v(ready) at=20.69u
meas tran ready_10 find v(ready) at=22.99u
meas tran ready_11 find v(ready) at=25.29u
meas tran ready_12 find v(ready) at=26.49u
let ready_low = (ready_1 lt 0.9) + (ready_2 lt 0.9) + (ready_3 lt 0.9) + (ready_4 lt 0.9) + (ready_5 lt 0.9) + (ready_6 lt 0.9) + (ready_7 lt 0.9) + (ready_8 lt 0.9) + (ready_9 lt 0.9) + (ready_10 lt 0.9) + (ready_11 lt 0.9) + (ready_12 lt 0.9)

* request to ready of each change
meas tran up_idle_write when v(ready)=0.9 rise=1 td=5.5u
meas tran up_write_read when v(ready)=0.9 rise=1 td=6.7u
meas tran up_read_write when v(ready)=0.9 rise=1 td=7.9u
meas tran up_write_erase when v(ready)=0.9 rise=1 td=9.1u
meas tran up_erase_read when v(ready)=0.9 rise=1 td=11.4u
meas tran up_read_erase when v(ready)=0.9 rise=1 td=13.7u
meas tran up_erase_idle when v(ready)=0.9 rise=1 td=16u
meas tran up_idle_read when v(ready)=0.9 rise=1 td=18.3u
meas tran up_read_idle when v(ready)=0.9 rise=1 td=19.5u
meas tran up_idle_erase when v(ready)=0.9 rise=1 td=20.7u
meas tran up_erase_write when v(ready)=0.9 rise=1 td=23u
meas tran up_write_idle when v(ready)=0.9 rise=1 td=25.3u
let bank_time_idle_write_ns = 1e9 * (up_idle_write - 5.5e-6)
let bank_time_write_read_ns = 1e9 * (up_write_read - 6.7e-6)
let bank_time_read_write_ns = 1e9 * (up_read_write - 7.9e-6)
let bank_time_write_erase_ns = 1e9 * (up_write_erase - 9.1e-6)
let bank_time_erase_read_ns = 1e9 * (up_erase_read - 11.4e-6)
let bank_time_read_erase_ns = 1e9 * (up_read_erase - 13.7e-6)
let bank_time_erase_idle_ns = 1e9 * (up_erase_idle - 16e-6)
let bank_time_idle_read_ns = 1e9 * (up_idle_read - 18.3e-6)
let bank_time_read_idle_ns = 1e9 * (up_read_idle - 19.5e-6)
let bank_time_idle_erase_ns = 1e9 * (up_idle_erase - 20.7e-6)
let bank_time_erase_write_ns = 1e9 * (up_erase_write - 23e-6)
let bank_time_write_idle_ns = 1e9 * (up_write_idle - 25.3e-6)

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
