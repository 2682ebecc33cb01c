* =============================================================================
* bank.sp  The other rows of the bank as one aggregate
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

* ---------------------------------------------------------------- rows off the strobe
* Rows that take the sequencer's gating but never the strobe sit behind one
* idle driver of their own, whose QP and QN set the gates of the rest. rows
* counts that driver, and must be at least 2.
.subckt idle_rows en_pos park_pos en_neg park_neg VDD VPP VNN VMID VTOP VBOT VISO
+ HVGND rows=63 scale=1
xstb   HVGND HVGND HVGND VDD VDD strobe sky130_fd_sc_hd__buf_2
xrow   strobe en_pos park_pos en_neg park_neg VDD VPP VNN VMID HVGND VTOP VBOT VISO WL
+ driver
xwells VBOT VNN VPP HVGND wells
xload  WL WL_FAR HVGND row_load scale={scale}
xbank  xrow.qp xrow.qn VTOP VBOT VISO VPP HVGND bank rows={rows-1} scale={scale}
.ends idle_rows
