* hierarchy.sp  Nested subcircuits for the netlist reader test

.subckt inner a b vdd vss
xn  b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xp  b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5
+ w=2 l=0.5 ad=0.58 as=0.58
r1  a b 1k
.ends inner

.subckt outer in out vdd vss rows=1
x1 in mid vdd vss inner
x2 mid out vdd vss inner  $ second stage
.ends outer

xtop input output supply 0 outer rows=2
xcell input 0 0 supply supply other sky130_fd_sc_hd__buf_2
.end
