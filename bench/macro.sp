* =============================================================================
* macro.sp  The macro in a bench, with its row's well junctions
* =============================================================================
* The well models come with harness.sp.

.include ../circuit/wordline.sp

xwl    strobe en_pos park_pos en_neg park_neg sel_top_vpp sel_top_vrd sel_top_gnd
+ sel_iso_vpp sel_bot_vnn sel_bot_gnd sel_iso_vnn VDD VPP VRD VNN 0 VTOP VBOT VISO
+ VMID WL wordline
xwells VBOT VNN VPP 0 wells
