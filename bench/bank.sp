* =============================================================================
* bank.sp  The other 63 rows of the bank as one aggregate
* =============================================================================
* The aggregate's gates copy the live row's QP and QN, so every row of the bank
* switches on the same strobe. The dependent sources stand in for 63 shifters
* identical to the live one and belong to the bench, not to the macro.

.include wells.sp

.subckt bank qp qn VTOP VBOT VISO VPP HVGND
eqp   qp63 HVGND qp HVGND 1
eqn   qn63 HVGND qn HVGND 1
xout  qp63 qn63 VTOP VBOT VISO VPP HVGND wl63 output_stage rows=63
xload wl63 wl63_far HVGND row_load rows=63
xwell VBOT VPP HVGND bank_wells rows=63
.ends bank
