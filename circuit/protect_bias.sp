* =============================================================================
* protect_bias.sp  Compensated mid-rail divider for the row bank
* =============================================================================

.subckt protect_bias VPP VNN VMID HVGND

* ---------------------------------------------------------------- upper string
* Six 0.35 x 101.7 um segments of about 750 kOhm each, 4.5 MOhm per side, so
* the bank draws 1 uA at typical.
xru1 VPP  up1  HVGND sky130_fd_pr__res_xhigh_po w=0.35 l=101.7
xru2 up1  up2  HVGND sky130_fd_pr__res_xhigh_po w=0.35 l=101.7
xru3 up2  up3  HVGND sky130_fd_pr__res_xhigh_po w=0.35 l=101.7
xru4 up3  up4  HVGND sky130_fd_pr__res_xhigh_po w=0.35 l=101.7
xru5 up4  up5  HVGND sky130_fd_pr__res_xhigh_po w=0.35 l=101.7
xru6 up5  VMID HVGND sky130_fd_pr__res_xhigh_po w=0.35 l=101.7

* ---------------------------------------------------------------- lower string
xrl1 VMID lo1  HVGND sky130_fd_pr__res_xhigh_po w=0.35 l=101.7
xrl2 lo1  lo2  HVGND sky130_fd_pr__res_xhigh_po w=0.35 l=101.7
xrl3 lo2  lo3  HVGND sky130_fd_pr__res_xhigh_po w=0.35 l=101.7
xrl4 lo3  lo4  HVGND sky130_fd_pr__res_xhigh_po w=0.35 l=101.7
xrl5 lo4  lo5  HVGND sky130_fd_pr__res_xhigh_po w=0.35 l=101.7
xrl6 lo5  VNN  HVGND sky130_fd_pr__res_xhigh_po w=0.35 l=101.7

* ---------------------------------------------------------------- compensation
* Equal capacitors to both rails make the divider's two RC products equal, so
* VMID follows the midpoint while either rail ramps. Six 30 x 30 um plates a
* side (about 10.9 pF) keep every plate within the generator's size.
xcu1 VPP  VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcu2 VPP  VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcu3 VPP  VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcu4 VPP  VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcu5 VPP  VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcu6 VPP  VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl1 VMID VNN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2 VMID VNN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl3 VMID VNN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl4 VMID VNN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl5 VMID VNN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl6 VMID VNN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* ---------------------------------------------------------------- VMID clamp
* With VPP absent the divider leaves VMID at VNN/2, and the shifter_neg
* cascodes gated by it let go of their idle drains in the last 2 V of a VNN
* power-down. This NMOS in the bank's VNN p-well holds VMID within a threshold
* of HVGND instead. It is off with both rails up, where VMID is within 0.225 V
* of HVGND. 1/0.5 um carries the 0.5 uA that the lower string then draws.
xclamp HVGND HVGND VMID VNN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends protect_bias
