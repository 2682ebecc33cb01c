* cell, extracted and flat
.subckt cell a b VDD HVGND
X0 n a VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 n a x1_mid HVGND sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 x1_mid a HVGND HVGND sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 b n VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 b n x2_mid HVGND sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 x2_mid n HVGND HVGND sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
C0 n HVGND 1.2e-15
C1 x1_mid VDD 0.3e-15
C2 VDD well_3_0_dw 2.1e-15
C3 HVGND w_7_2_nw 0.8e-15
.ends
