* passives.sp  Kit and plain passives beside bench elements for the netlist reader test

.subckt divider top mid HVGND
xru  top  mid  HVGND sky130_fd_pr__res_xhigh_po w=0.35 l=101.7
xcu  top  mid  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cdpw top  HVGND 240f
rtie mid  tap  r = 10
.ends divider

.subckt row_load near far HVGND rows=1
rwire1 near far {400/rows}
cwire1 far  HVGND {80f*rows}
.ends row_load

xbias vpp vmid 0 divider
xrow  vmid wl_far 0 row_load
rsrc  src vpp 1k
csrc  src 0 1p
.end
