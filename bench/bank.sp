* =============================================================================
* bank.sp  The other 63 rows of the bank as one aggregate
* =============================================================================
* The aggregate's gates copy the QP and QN of the row that they are given, so
* with the live row's they switch on its strobe. The dependent sources stand
* in for shifters identical to that row's and belong to the bench, not to the
* macro.

.include wells.sp

.subckt bank qp qn VTOP VBOT VISO VPP HVGND rows=63 scale=1
eqp   qp63 HVGND qp HVGND 1
eqn   qn63 HVGND qn HVGND 1
xout  qp63 qn63 VTOP VBOT VISO VPP HVGND wl63 output_stage rows={rows}
xload wl63 wl63_far HVGND row_load rows={rows} scale={scale}
xwell VBOT VPP HVGND bank_wells rows={rows}
.ends bank
