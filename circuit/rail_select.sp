* =============================================================================
* rail_select.sp  Bank rail selector with its gate shifters
* =============================================================================

.subckt rail_select sel_top_vpp sel_top_vrd sel_top_gnd sel_iso_vpp sel_bot_vnn
+ sel_bot_gnd sel_iso_vnn VDD VPP VRD VNN VMID HVGND VTOP VBOT VISO

* ---------------------------------------------------------------- VHI precharge
* VDD is up before any high rail, so this follower leaves VHI near VDD minus a
* threshold. A rail that starts to ramp then finds VHI already above the
* selector's dead band, and its p+ sources in the VHI wells stay reverse
* biased. Once VHI passes VDD the device is off with Vgs = 0. 4/1 um charges
* the VHI plates within the reset walk and leaks picoamperes to VDD.
xvhi_pre VDD VDD VHI HVGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- VTOP gates
* Supplied from VHI, so a VRD that leads or outlives VPP finds the VRD switch
* off and the HVGND switch on.
xtop_vpp VDD sel_top_vpp HVGND VDD VHI HVGND gate_top_vpp shifter_pos
xtop_vrd VDD sel_top_vrd HVGND VDD VHI HVGND gate_top_vrd shifter_pos
xtop_gnd VDD sel_top_gnd HVGND VDD VHI HVGND gate_top_gnd shifter_pos

* ---------------------------------------------------------------- VISO and VBOT gates
xiso_vpp VDD sel_iso_vpp HVGND VDD VPP HVGND gate_iso_vpp shifter_pos
xbot_vnn VDD sel_bot_vnn HVGND VDD VPP VNN VMID HVGND gate_bot_vnn shifter_neg
xbot_gnd VDD sel_bot_gnd HVGND VDD VPP VNN VMID HVGND gate_bot_gnd shifter_neg
xiso_vnn VDD sel_iso_vnn HVGND VDD VPP VNN VMID HVGND gate_iso_vnn shifter_neg

* ---------------------------------------------------------------- p-wells of the VNN shifters
* Three VNN p-wells of about 16 x 16 um in the bank's deep n-well at VPP. Area
* is in m2, with the junction capacitance beside the diode, because the kit's
* well diode given in um2 has a series resistance near 1e-12 Ohm.
xdpw     VNN VPP sky130_fd_pr__model__parasitic__diode_pw2dn area=768p perim=192u
cdpw     VNN VPP 153f

* ---------------------------------------------------------------- switches
xswitch gate_top_vpp gate_top_vrd gate_top_gnd gate_iso_vpp gate_bot_vnn
+ gate_bot_gnd gate_iso_vnn VPP VRD VNN VMID HVGND VHI VTOP VBOT VISO rail_switch
.ends rail_select
