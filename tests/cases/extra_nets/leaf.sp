* =============================================================================
* leaf.sp  Stacked inverter leaf for the extra-net tests
* =============================================================================

.subckt leaf in out VDD HVGND
XMP out in VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 out in mid HVGND sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 mid in HVGND HVGND sky130_fd_pr__nfet_01v8 w=1 l=0.5  $ rail side
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends leaf
