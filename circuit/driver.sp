* =============================================================================
* driver.sp  One word-line driver row
* =============================================================================
* The drawn cell holds exactly these three blocks. Its deep n-well junctions
* are a bench estimate (bench/wells.sp), and its wire loads come from extraction.

.include shifter_pos.sp
.include shifter_neg.sp
.include output_stage.sp

.subckt driver strobe en_pos park_pos en_neg park_neg VDD VPP VNN VMID HVGND
+ VTOP VBOT VISO WL
xpos strobe en_pos park_pos VDD VPP HVGND QP shifter_pos
xneg strobe en_neg park_neg VDD VPP VNN VMID HVGND QN shifter_neg
xout QP QN VTOP VBOT VISO VPP HVGND WL output_stage
.ends driver
