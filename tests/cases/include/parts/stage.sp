* stage.sp  Included subcircuit with a root-relative model path
.model logic d_cosim sim_args=["$ROOT/build/rtl/model.vvp"]
.subckt stage a b
xn b a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends stage
