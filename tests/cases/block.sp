* block.sp  A block run for the stress post step: two copies and a bench device

.subckt stage in out vpp vss
xn  out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xc  out vpp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends stage

xfirst  a b vpp 0 stage
xsecond c d vpp 0 stage
xload   b g vpp 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
cload   b 0 1p
.end
