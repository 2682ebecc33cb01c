* junctions.sp  Well diodes at several depths for the netlist reader test

.subckt stage in out vpp vss
xn  out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xp  out in vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xdpw vss vpp sky130_fd_pr__model__parasitic__diode_pw2dn area=300p perim=70u
.ends stage

.subckt wells vpp hvgnd
xdsub hvgnd vpp sky130_fd_pr__model__parasitic__diode_ps2dn area=1200p perim=140u
cdsub hvgnd vpp 240f
.ends wells

xstage a b supply pwell stage
xwells supply 0 wells
X0 b a 0 0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 as=0.58 w=2 l=0.5
X1 pwell supply sky130_fd_pr__model__parasitic__diode_pw2dn area=100p perim=40u
D2 0 supply dnwell_model
.end
