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
.ends protect_bias
