Bank rail selector leakage bench
* =============================================================================
* bank_leakage.sp  Bank leakage in each settled mode
* =============================================================================

.include ../circuit/rail_select.sp
.include row_load.sp
.include bank.sp

* ---------------------------------------------------------------- settings
* Each mode is held 100 us, because floating nodes of the switches and rows
* settle as 1/t. The power step judges the last 2 us before each change and
* compares them with 2 us near the middle of the mode.
.param t_write = 100u
.param t_read  = 200u
.param t_erase = 300u
.param t_idle  = 400u
.param t_end   = 500u

* ---------------------------------------------------------------- sensed bank
* The output senses are oriented into the bank, so their terms take off the
* power that the bank passes on to the rows, which the driver's own static
* power already counts.
.subckt bank_sensed sel_top_vpp sel_top_vrd sel_top_gnd sel_iso_vpp sel_bot_vnn
+ sel_bot_gnd sel_iso_vnn VDD VPP VRD VNN VMID HVGND VTOP VBOT VISO
vs_vdd  VDD  bank_vdd  0
vs_vpp  VPP  bank_vpp  0
vs_vrd  VRD  bank_vrd  0
vs_vnn  VNN  bank_vnn  0
vs_vmid VMID bank_vmid 0
vs_vtop VTOP bank_vtop 0
vs_vbot VBOT bank_vbot 0
vs_viso VISO bank_viso 0
xrail sel_top_vpp sel_top_vrd sel_top_gnd sel_iso_vpp sel_bot_vnn sel_bot_gnd
+ sel_iso_vnn bank_vdd bank_vpp bank_vrd bank_vnn bank_vmid HVGND bank_vtop
+ bank_vbot bank_viso rail_select
.ends bank_sensed

* ---------------------------------------------------------------- supplies
vdd   VDD   0 {vdd}
vpp   VPP   0 pwl(0 0 2.5u 0 3.5u {vpp})
vrd   VRD   0 pwl(0 0 2.5u 0 3.5u {vrd})
vnn   VNN   0 pwl(0 0 2.5u 0 3.5u {vnn})

* ---------------------------------------------------------------- rail selects
* The sequencer's steps at 50 MHz: 80 ns of dead time from one switch open to
* the next closed, 320 ns for a rail to settle, 80 ns for a shifter.
vtop_gnd top_gnd_src 0 pwl(0 {vdd} {t_write+200n} {vdd} {t_write+201n} 0
+ {t_erase+280n} 0 {t_erase+281n} {vdd})
vtop_vpp top_vpp_src 0 pwl(0 0 {t_write+280n} 0 {t_write+281n} {vdd}
+ {t_read+200n} {vdd} {t_read+201n} 0)
vtop_vrd top_vrd_src 0 pwl(0 0 {t_read+280n} 0 {t_read+281n} {vdd}
+ {t_erase+200n} {vdd} {t_erase+201n} 0)
viso_vpp iso_vpp_src 0 pwl(0 {vdd} {t_erase+680n} {vdd} {t_erase+681n} 0
+ {t_idle+760n} 0 {t_idle+761n} {vdd})
viso_vnn iso_vnn_src 0 pwl(0 0 {t_erase+760n} 0 {t_erase+761n} {vdd}
+ {t_idle+680n} {vdd} {t_idle+681n} 0)
vbot_gnd bot_gnd_src 0 pwl(0 {vdd} {t_erase+1080n} {vdd} {t_erase+1081n} 0
+ {t_idle+360n} 0 {t_idle+361n} {vdd})
vbot_vnn bot_vnn_src 0 pwl(0 0 {t_erase+1160n} 0 {t_erase+1161n} {vdd}
+ {t_idle+280n} {vdd} {t_idle+281n} 0)

rtop_gnd top_gnd_src top_gnd_in 1k
rtop_vpp top_vpp_src top_vpp_in 1k
rtop_vrd top_vrd_src top_vrd_in 1k
riso_vpp iso_vpp_src iso_vpp_in 1k
riso_vnn iso_vnn_src iso_vnn_in 1k
rbot_gnd bot_gnd_src bot_gnd_in 1k
rbot_vnn bot_vnn_src bot_vnn_in 1k

xb_top_gnd top_gnd_in 0 0 VDD VDD sel_top_gnd sky130_fd_sc_hd__buf_2
xb_top_vpp top_vpp_in 0 0 VDD VDD sel_top_vpp sky130_fd_sc_hd__buf_2
xb_top_vrd top_vrd_in 0 0 VDD VDD sel_top_vrd sky130_fd_sc_hd__buf_2
xb_iso_vpp iso_vpp_in 0 0 VDD VDD sel_iso_vpp sky130_fd_sc_hd__buf_2
xb_iso_vnn iso_vnn_in 0 0 VDD VDD sel_iso_vnn sky130_fd_sc_hd__buf_2
xb_bot_gnd bot_gnd_in 0 0 VDD VDD sel_bot_gnd sky130_fd_sc_hd__buf_2
xb_bot_vnn bot_vnn_in 0 0 VDD VDD sel_bot_vnn sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- row gates
* QP and QN of the 64 rows with the strobe low: QP at stop and QN parked, QN
* unparked to stop on the way into erase and QP parked once VBOT is at VNN.
vqp QP 0 pwl(0 0 2.5u 0 3.5u {vpp} {t_erase+1480n} {vpp} {t_erase+1481n} 0
+ {t_idle+200n} 0 {t_idle+201n} {vpp})
vqn QN 0 pwl(0 0 {t_erase+600n} 0 {t_erase+601n} {vnn}
+ {t_idle+1080n} {vnn} {t_idle+1081n} 0)

* ---------------------------------------------------------------- bank
* The protection bias feeds VMID outside the senses, because its current has
* its own row.
xbias  VPP VNN VMID 0 protect_bias
xbank  sel_top_vpp sel_top_vrd sel_top_gnd sel_iso_vpp sel_bot_vnn sel_bot_gnd
+ sel_iso_vnn VDD VPP VRD VNN VMID 0 VTOP VBOT VISO bank_sensed

* ---------------------------------------------------------------- 64 rows
xrows  QP QN VTOP VBOT VISO VPP 0 bank rows=64

* =============================================================================
* Run
* =============================================================================

* Gear integration, because the trapezoidal rule rings by hundreds of
* microamperes on the big rail capacitances once the steps grow long.
.options method=gear
.tran 50n {t_end}
.control
save v(VDD) v(VPP) v(VRD) v(VNN) v(VMID) v(VTOP) v(VBOT) v(VISO)
+ i(v.xbank.vs_vdd) i(v.xbank.vs_vpp) i(v.xbank.vs_vrd) i(v.xbank.vs_vnn)
+ i(v.xbank.vs_vmid) i(v.xbank.vs_vtop) i(v.xbank.vs_vbot) i(v.xbank.vs_viso)
run
set wr_singlescale
set wr_vecnames
wrdata pins.dat v(VDD) v(VPP) v(VRD) v(VNN) v(VMID) v(VTOP) v(VBOT) v(VISO)
+ i(v.xbank.vs_vdd) i(v.xbank.vs_vpp) i(v.xbank.vs_vrd) i(v.xbank.vs_vnn)
+ i(v.xbank.vs_vmid) i(v.xbank.vs_vtop) i(v.xbank.vs_vbot) i(v.xbank.vs_viso)
.endc
.end
