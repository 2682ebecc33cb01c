Drawn driver delay bench
* =============================================================================
* driver.sp  One driver row alone into its row load
* =============================================================================

.include ../circuit/driver.sp
.include row_load.sp
.include wells.sp

.param vmid_level = {(vpp + vnn) / 2}

* ---------------------------------------------------------------- supplies
vdd   VDD   0 {vdd}
vpp   VPP   0 pwl(0 0 0.2u 0 0.7u {vpp})
vnn   VNN   0 pwl(0 0 0.2u 0 0.7u {vnn})

* ---------------------------------------------------------------- bank rails
* Mode levels of the architecture's mode table, moved in the order of its step
* table: write from 1.7 us, read from 3.6 us, erase from 5.6 us.
* VTOP and VBOT come through 15 Ohm, the ceiling set for one bank switch leg
* at ss_hot, so the row sees the weakest rail the bank may give it. VISO only
* charges isolation gates and gets 100 Ohm. VMID comes through the protection
* divider's 2.25 MOhm Thevenin resistance with its two 10 pF capacitors.
vtop  top_src 0 pwl(0 0 1.7u 0 1.8u {vpp} 3.6u {vpp} 3.7u {vrd} 5.6u {vrd} 5.7u 0)
rtop  top_src VTOP 15
vbot  bot_src 0 pwl(0 0 6.6u 0 6.8u {vnn})
rbot  bot_src VBOT 15
viso  iso_src 0 pwl(0 0 0.2u 0 0.7u {vpp} 6.2u {vpp} 6.4u {vnn})
riso  iso_src VISO 100
vmid  mid_src 0 pwl(0 0 0.2u 0 0.7u {vmid_level})
rmid  mid_src VMID 2.25meg
cmid  VMID 0 20p

* ---------------------------------------------------------------- controls
* Each through a kit buffer, 1 ns source edges. QN is parked from 1.5 us to
* 5.9 us, en_pos is high in write and read, QP is parked from 7.0 us and
* en_neg is high in erase.
vstb  stb_src 0 pwl(0 0 2.5u 0 2.501u {vdd} 3.0u {vdd} 3.001u 0
+ 4.5u 0 4.501u {vdd} 5.0u {vdd} 5.001u 0 7.8u 0 7.801u {vdd} 8.3u {vdd} 8.301u 0)
ven_p enp_src 0 pwl(0 0 2.0u 0 2.001u {vdd} 3.5u {vdd} 3.501u 0 4.0u 0 4.001u {vdd}
+ 5.5u {vdd} 5.501u 0)
vpk_p pkp_src 0 pwl(0 0 7.0u 0 7.001u {vdd})
ven_n enn_src 0 pwl(0 0 7.3u 0 7.301u {vdd})
vpk_n pkn_src 0 pwl(0 0 1.5u 0 1.501u {vdd} 5.9u {vdd} 5.901u 0)

xbstb stb_src 0 0 VDD VDD strobe   sky130_fd_sc_hd__buf_2
xbenp enp_src 0 0 VDD VDD en_pos   sky130_fd_sc_hd__buf_2
xbpkp pkp_src 0 0 VDD VDD park_pos sky130_fd_sc_hd__buf_2
xbenn enn_src 0 0 VDD VDD en_neg   sky130_fd_sc_hd__buf_2
xbpkn pkn_src 0 0 VDD VDD park_neg sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- row
xrow  strobe en_pos park_pos en_neg park_neg VDD VPP VNN VMID 0 VTOP VBOT VISO WL
+ driver
xwells VBOT VNN VPP 0 wells
xload WL WL_FAR 0 row_load

.tran 1n 8.8u
.control
save v(strobe) v(WL_FAR) v(VPP) v(VNN) v(VTOP) v(VBOT)
run

let half    = 0.5 * vecmax(v(strobe))
let vpp_end = v(VPP)[length(v(VPP)) - 1]
let vnn_end = v(VNN)[length(v(VNN)) - 1]

* ---------------------------------------------------------------- write
* Each strobe edge to 90 % of its own transition at the far end
meas tran top_write find v(VTOP) at=2.4u
let high = 0.9 * top_write
let low  = 0.1 * top_write
meas tran write_work trig v(strobe) val=$&half rise=1 td=2.4u targ v(WL_FAR) val=$&high rise=1 td=2.4u
meas tran write_back trig v(strobe) val=$&half fall=1 td=2.9u targ v(WL_FAR) val=$&low  fall=1 td=2.9u

* ---------------------------------------------------------------- read
meas tran top_read find v(VTOP) at=4.4u
let high = 0.9 * top_read
let low  = 0.1 * top_read
meas tran read_work  trig v(strobe) val=$&half rise=1 td=4.4u targ v(WL_FAR) val=$&high rise=1 td=4.4u
meas tran read_back  trig v(strobe) val=$&half fall=1 td=4.9u targ v(WL_FAR) val=$&low  fall=1 td=4.9u

* ---------------------------------------------------------------- erase
meas tran bot_erase find v(VBOT) at=7.7u
let high = 0.9 * bot_erase
let low  = 0.1 * bot_erase
meas tran erase_work trig v(strobe) val=$&half rise=1 td=7.7u targ v(WL_FAR) val=$&high fall=1 td=7.7u
meas tran erase_back trig v(strobe) val=$&half fall=1 td=8.2u targ v(WL_FAR) val=$&low  rise=1 td=8.2u

* ---------------------------------------------------------------- figures
let delay_write_ns = 1e9 * (write_work + write_back + abs(write_work - write_back)) / 2
let delay_read_ns  = 1e9 * (read_work  + read_back  + abs(read_work  - read_back))  / 2
let delay_erase_ns = 1e9 * (erase_work + erase_back + abs(erase_work - erase_back)) / 2
let delay_pair     = (delay_write_ns + delay_read_ns + abs(delay_write_ns - delay_read_ns)) / 2
let delay_max_ns   = (delay_pair + delay_erase_ns + abs(delay_pair - delay_erase_ns)) / 2
let write_work_ns  = 1e9 * write_work
let write_back_ns  = 1e9 * write_back
let read_work_ns   = 1e9 * read_work
let read_back_ns   = 1e9 * read_back
let erase_work_ns  = 1e9 * erase_work
let erase_back_ns  = 1e9 * erase_back

echo "delay_max_ns = $&delay_max_ns"
echo "delay_write_ns = $&delay_write_ns"
echo "delay_read_ns = $&delay_read_ns"
echo "delay_erase_ns = $&delay_erase_ns"
echo "write_work_ns = $&write_work_ns"
echo "write_return_ns = $&write_back_ns"
echo "read_work_ns = $&read_work_ns"
echo "read_return_ns = $&read_back_ns"
echo "erase_work_ns = $&erase_work_ns"
echo "erase_return_ns = $&erase_back_ns"
.endc
.end
