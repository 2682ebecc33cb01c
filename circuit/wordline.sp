* =============================================================================
* wordline.sp  Word-line driver macro, one row and bank parts
* =============================================================================
* VTOP, VBOT, VISO and VMID are pins because every row of the bank joins them.

.include driver.sp
.include rail_select.sp

.subckt wordline strobe en_pos park_pos en_neg park_neg sel_top_vpp sel_top_vrd
+ sel_top_gnd sel_iso_vpp sel_bot_vnn sel_bot_gnd sel_iso_vnn VDD VPP VRD VNN
+ HVGND VTOP VBOT VISO VMID WL
xbias VPP VNN VMID HVGND protect_bias
xrail sel_top_vpp sel_top_vrd sel_top_gnd sel_iso_vpp sel_bot_vnn sel_bot_gnd
+ sel_iso_vnn VDD VPP VRD VNN VMID HVGND VTOP VBOT VISO rail_select
xrow strobe en_pos park_pos en_neg park_neg VDD VPP VNN VMID HVGND VTOP VBOT
+ VISO WL driver
.ends wordline
