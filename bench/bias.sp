bias testbench: protect_bias current, settled level and ramp tracking
* =============================================================================
* bias.sp  Protection bias current and midpoint tracking
* =============================================================================
* Every rail starts at 0 V and ramps up in the transient, so no operating
* point is solved with the rails up. The kit's xhigh_po model can settle at a
* false operating point of hundreds of volts, and it has no temperature
* coefficient in ngspice, so the current is the same at both ss corners.

.param tr = 1u

* ---------------------------------------------------------------- rails
* VNN comes up first, then VPP ramps with VNN up. After the settled reading
* VNN drops and ramps again with VPP up.
vpp vpp_src 0 pwl(0 0  10u 0  {10u+tr} {vpp})
vnn VNN     0 pwl(0 0  1u 0  {1u+tr} {vnn}  300u {vnn}  {300u+tr} 0  310u 0  {310u+tr} {vnn})
vsense vpp_src VPP 0

xdut VPP VNN VMID 0 protect_bias

* ---------------------------------------------------------------- figures
.tran 20n 340u

.meas tran i_settled    avg i(vsense) from=280u to=300u
.meas tran vmid_settled avg v(VMID)   from=280u to=300u
.meas tran vpp_settled  avg v(VPP)    from=280u to=300u
.meas tran vnn_settled  avg v(VNN)    from=280u to=300u
.meas tran err_vpp_ramp max par('abs(v(VMID)-(v(VPP)+v(VNN))/2)') from=10u  to=30u
.meas tran err_vnn_ramp max par('abs(v(VMID)-(v(VPP)+v(VNN))/2)') from=310u to=330u

.meas tran current_ua     param='i_settled*1e6'
.meas tran vmid_error_mv  param='(vmid_settled-(vpp_settled+vnn_settled)/2)*1e3'
.meas tran ramp_error_v   param='max(err_vpp_ramp, err_vnn_ramp)'

.end
