* =============================================================================
* sensed.sp  Macro with 0 V sense sources on the driver's pins
* =============================================================================
* The sense sources sit between the bank nets and the row, so their currents
* are the driver's own. The protection bias is counted apart. The well models
* come with harness.sp.

.include ../circuit/driver.sp
.include ../circuit/rail_select.sp

.subckt sensed strobe en_pos park_pos en_neg park_neg sel_top_vpp sel_top_vrd
+ sel_top_gnd sel_iso_vpp sel_bot_vnn sel_bot_gnd sel_iso_vnn VDD VPP VRD VNN
+ HVGND VTOP VBOT VISO VMID WL
xbias VPP VNN VMID HVGND protect_bias
xrail sel_top_vpp sel_top_vrd sel_top_gnd sel_iso_vpp sel_bot_vnn sel_bot_gnd
+ sel_iso_vnn VDD VPP VRD VNN VMID HVGND VTOP VBOT VISO rail_select

* ---------------------------------------------------------------- sense sources
vs_vdd  VDD  row_vdd  0
vs_vpp  VPP  row_vpp  0
vs_vnn  VNN  row_vnn  0
vs_vmid VMID row_vmid 0
vs_vtop VTOP row_vtop 0
vs_vbot VBOT row_vbot 0
vs_viso VISO row_viso 0

xrow strobe en_pos park_pos en_neg park_neg row_vdd row_vpp row_vnn row_vmid HVGND
+ row_vtop row_vbot row_viso WL driver
xwells row_vbot row_vnn row_vpp HVGND wells
.ends sensed

* ---------------------------------------------------------------- macro
xwl   strobe en_pos park_pos en_neg park_neg sel_top_vpp sel_top_vrd sel_top_gnd
+ sel_iso_vpp sel_bot_vnn sel_bot_gnd sel_iso_vnn VDD VPP VRD VNN 0 VTOP VBOT VISO
+ VMID WL sensed
